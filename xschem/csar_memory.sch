v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
csar_memory  class-A current memory with input steering
============================================================} 0 -300 0 0 0.35 0.35 {}
T {J and the input bias IA each reach SNODE in both phases, so both cancel at OUT.} 0 -200 0 0 0.25 0.25 {}
T {An amplifier holds the drain D a fixed step below the held gate G in both phases.} 0 -180 0 0 0.25 0.25 {}
T {A PMOS capacitor on SGB cancels the gate switch's charge; an NMOS dummy's gate current would charge G.} 0 -160 0 0 0.25 0.25 {}
T {The wake latch keeps the gate switch closed from standby until the first SAMPLE.} 0 -140 0 0 0.25 0.25 {}
T {VBNC is not used: the memory cascode is regulated.} 0 -120 0 0 0.25 0.25 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=IIN}
C {iopin.sym} -300 30 0 0 {name=p2 lab=SNODE}
C {iopin.sym} -300 60 0 0 {name=p3 lab=OUT}
C {ipin.sym} -300 90 0 0 {name=p4 lab=EN}
C {ipin.sym} -300 120 0 0 {name=p5 lab=SAMPLE}
C {ipin.sym} -300 150 0 0 {name=p6 lab=CONV}
C {ipin.sym} -300 180 0 0 {name=p7 lab=VBP}
C {ipin.sym} -300 210 0 0 {name=p8 lab=VBPC}
C {ipin.sym} -300 240 0 0 {name=p9 lab=VBNC}
C {iopin.sym} -300 270 0 0 {name=p10 lab=VDDA}
C {iopin.sym} -300 300 0 0 {name=p11 lab=VSS}
T {local logic} -40 -50 0 0 0.3 0.3 {layer=4}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 20 0 0 {name=xis VDD=VDDA VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 40 20 0 1 {name=l1 sig_type=std_logic lab=SAMPLEB}
C {lab_pin.sym} -40 20 0 0 {name=l2 sig_type=std_logic lab=SAMPLE}
T {sample inverse} 130 10 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 0 130 0 0 {name=xwake VDD=VDDA VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 60 130 0 1 {name=l3 sig_type=std_logic lab=WAKE}
C {lab_pin.sym} -60 110 0 0 {name=l4 sig_type=std_logic lab=EN}
C {lab_pin.sym} -60 150 0 0 {name=l5 sig_type=std_logic lab=WAKEB}
T {wake latch, set while EN is low} 130 120 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 0 240 0 0 {name=xwakeb VDD=VDDA VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 60 240 0 1 {name=l6 sig_type=std_logic lab=WAKEB}
C {lab_pin.sym} -60 220 0 0 {name=l7 sig_type=std_logic lab=SAMPLEB}
C {lab_pin.sym} -60 260 0 0 {name=l8 sig_type=std_logic lab=WAKE}
T {cleared by the first SAMPLE} 130 230 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 0 350 0 0 {name=xsg VDD=VDDA VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 60 350 0 1 {name=l9 sig_type=std_logic lab=SG}
C {lab_pin.sym} -60 330 0 0 {name=l10 sig_type=std_logic lab=SAMPLEB}
C {lab_pin.sym} -60 370 0 0 {name=l11 sig_type=std_logic lab=WAKEB}
T {gate switch drive} 130 340 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 460 0 0 {name=xsgb VDD=VDDA VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 40 460 0 1 {name=l12 sig_type=std_logic lab=SGB}
C {lab_pin.sym} -40 460 0 0 {name=l13 sig_type=std_logic lab=SG}
T {compensation drive} 130 450 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 570 0 0 {name=xic VDD=VDDA VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 40 570 0 1 {name=l14 sig_type=std_logic lab=CONVB}
C {lab_pin.sym} -40 570 0 0 {name=l15 sig_type=std_logic lab=CONV}
T {conversion inverse} 130 560 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 680 0 0 {name=xcd VDD=VDDA VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 40 680 0 1 {name=l16 sig_type=std_logic lab=CONVD}
C {lab_pin.sym} -40 680 0 0 {name=l17 sig_type=std_logic lab=CONVB}
T {delayed conversion} 130 670 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 790 0 0 {name=xcdn VDD=VDDA VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 40 790 0 1 {name=l18 sig_type=std_logic lab=CONVDN}
C {lab_pin.sym} -40 790 0 0 {name=l19 sig_type=std_logic lab=CONVD}
T {its inverse} 130 780 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 0 900 0 0 {name=xtie VDD=VDDA VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 60 900 0 1 {name=l20 sig_type=std_logic lab=TIE}
C {lab_pin.sym} -60 880 0 0 {name=l21 sig_type=std_logic lab=CONVDN}
C {lab_pin.sym} -60 920 0 0 {name=l22 sig_type=std_logic lab=EN}
T {hold tie after the diode switch opens, and in standby} 130 890 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 1010 0 0 {name=xtieb VDD=VDDA VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 40 1010 0 1 {name=l23 sig_type=std_logic lab=TIEB}
C {lab_pin.sym} -40 1010 0 0 {name=l24 sig_type=std_logic lab=TIE}
T {hold tie inverse} 130 1000 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 1120 0 0 {name=xie VDD=VDDA VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 40 1120 0 1 {name=l25 sig_type=std_logic lab=ENB}
C {lab_pin.sym} -40 1120 0 0 {name=l26 sig_type=std_logic lab=EN}
T {standby ties} 130 1110 0 0 0.2 0.2 {}
T {memory and its J} 480 -50 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 20 0 0 {name=MJ l=8u w=6u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -10 0 1 {name=l27 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 500 20 0 0 {name=l28 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 540 50 0 1 {name=l29 sig_type=std_logic lab=JS}
C {lab_pin.sym} 540 20 0 1 {name=l30 sig_type=std_logic lab=VDDA}
T {J, 256 nA, eight units} 650 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 900 0 0 {name=MJC l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 870 0 1 {name=l59 sig_type=std_logic lab=JS}
C {lab_pin.sym} 500 900 0 0 {name=l60 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 540 930 0 1 {name=l61 sig_type=std_logic lab=SNODE}
C {lab_pin.sym} 540 900 0 1 {name=l62 sig_type=std_logic lab=VDDA}
T {J cascode} 650 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1010 0 0 {name=MM l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 980 0 1 {name=l63 sig_type=std_logic lab=D}
C {lab_pin.sym} 500 1010 0 0 {name=l64 sig_type=std_logic lab=G}
C {lab_pin.sym} 540 1040 0 1 {name=l65 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 1010 0 1 {name=l66 sig_type=std_logic lab=VSS}
T {memory, 1 um2 of gate for low gate current} 650 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1120 0 0 {name=MMC l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1090 0 1 {name=l67 sig_type=std_logic lab=SNODE}
C {lab_pin.sym} 500 1120 0 0 {name=l68 sig_type=std_logic lab=CG}
C {lab_pin.sym} 540 1150 0 1 {name=l69 sig_type=std_logic lab=D}
C {lab_pin.sym} 540 1120 0 1 {name=l70 sig_type=std_logic lab=VSS}
T {cascode, gate from the regulator} 650 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 1230 0 0 {name=CH model=cap_cmim w=23u l=23u m=1 spiceprefix=X}
C {lab_pin.sym} 520 1200 0 1 {name=l71 sig_type=std_logic lab=G}
C {lab_pin.sym} 520 1260 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {hold 0.8 pF} 650 1220 0 0 0.2 0.2 {}
T {drain regulator} 1000 -50 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 20 0 0 {name=MAT l=8u w=6u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -10 0 1 {name=l73 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1020 20 0 0 {name=l74 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1060 50 0 1 {name=l75 sig_type=std_logic lab=AT}
C {lab_pin.sym} 1060 20 0 1 {name=l76 sig_type=std_logic lab=VDDA}
T {tail, 110 nA, four units: recovers in 0.1 to 0.2 us from COMP at VSS} 1170 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 460 0 0 {name=MAG l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 430 0 1 {name=l89 sig_type=std_logic lab=AT}
C {lab_pin.sym} 1020 460 0 0 {name=l90 sig_type=std_logic lab=G}
C {lab_pin.sym} 1060 490 0 1 {name=l91 sig_type=std_logic lab=AM}
C {lab_pin.sym} 1060 460 0 1 {name=l92 sig_type=std_logic lab=VDDA}
T {reference input on G} 1170 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 570 0 0 {name=MAD l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 540 0 1 {name=l93 sig_type=std_logic lab=AT}
C {lab_pin.sym} 1020 570 0 0 {name=l94 sig_type=std_logic lab=D}
C {lab_pin.sym} 1060 600 0 1 {name=l95 sig_type=std_logic lab=CG}
C {lab_pin.sym} 1060 570 0 1 {name=l96 sig_type=std_logic lab=VDDA}
T {drain input, a quarter of MAG: D sits 40 to 55 mV below G} 1170 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 680 0 0 {name=MAN l=8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 650 0 1 {name=l97 sig_type=std_logic lab=AM}
C {lab_pin.sym} 1020 680 0 0 {name=l98 sig_type=std_logic lab=AM}
C {lab_pin.sym} 1060 710 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 680 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {mirror} 1170 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 790 0 0 {name=MAO l=8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 760 0 1 {name=l101 sig_type=std_logic lab=CG}
C {lab_pin.sym} 1020 790 0 0 {name=l102 sig_type=std_logic lab=AM}
C {lab_pin.sym} 1060 820 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 790 0 1 {name=l104 sig_type=std_logic lab=VSS}
T {mirror output drives the cascode} 1170 780 0 0 0.2 0.2 {}
T {gate switch and hold tie} 1520 -50 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 20 0 0 {name=MS1 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -10 0 1 {name=l105 sig_type=std_logic lab=G}
C {lab_pin.sym} 1540 20 0 0 {name=l106 sig_type=std_logic lab=SG}
C {lab_pin.sym} 1580 50 0 1 {name=l107 sig_type=std_logic lab=M}
C {lab_pin.sym} 1580 20 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {gate switch} 1690 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 130 0 0 {name=MCP l=0.34u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 100 0 1 {name=l109 sig_type=std_logic lab=SGB}
C {lab_pin.sym} 1540 130 0 0 {name=l110 sig_type=std_logic lab=G}
C {lab_pin.sym} 1580 160 0 1 {name=l111 sig_type=std_logic lab=SGB}
C {lab_pin.sym} 1580 130 0 1 {name=l112 sig_type=std_logic lab=SGB}
T {compensation capacitor, no channel current into G} 1690 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 240 0 0 {name=MS2 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 210 0 1 {name=l113 sig_type=std_logic lab=M}
C {lab_pin.sym} 1540 240 0 0 {name=l114 sig_type=std_logic lab=CONVB}
C {lab_pin.sym} 1580 270 0 1 {name=l115 sig_type=std_logic lab=SNODE}
C {lab_pin.sym} 1580 240 0 1 {name=l116 sig_type=std_logic lab=VSS}
T {diode switch, opens with CONV} 1690 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 350 0 0 {name=MS3N l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 320 0 1 {name=l117 sig_type=std_logic lab=M}
C {lab_pin.sym} 1540 350 0 0 {name=l118 sig_type=std_logic lab=TIE}
C {lab_pin.sym} 1580 380 0 1 {name=l119 sig_type=std_logic lab=R}
C {lab_pin.sym} 1580 350 0 1 {name=l120 sig_type=std_logic lab=VSS}
T {hold tie to the replica} 1690 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 460 0 0 {name=MS3P l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 430 0 1 {name=l121 sig_type=std_logic lab=R}
C {lab_pin.sym} 1540 460 0 0 {name=l122 sig_type=std_logic lab=TIEB}
C {lab_pin.sym} 1580 490 0 1 {name=l123 sig_type=std_logic lab=M}
C {lab_pin.sym} 1580 460 0 1 {name=l124 sig_type=std_logic lab=VDDA}
T {hold tie to the replica} 1690 450 0 0 0.2 0.2 {}
T {replica} 2040 -50 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 20 0 0 {name=MRJ l=8u w=6u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 -10 0 1 {name=l125 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2060 20 0 0 {name=l126 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2100 50 0 1 {name=l127 sig_type=std_logic lab=JRS}
C {lab_pin.sym} 2100 20 0 1 {name=l128 sig_type=std_logic lab=VDDA}
T {replica J, eight units} 2210 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 900 0 0 {name=MRJC l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 870 0 1 {name=l157 sig_type=std_logic lab=JRS}
C {lab_pin.sym} 2060 900 0 0 {name=l158 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 2100 930 0 1 {name=l159 sig_type=std_logic lab=R}
C {lab_pin.sym} 2100 900 0 1 {name=l160 sig_type=std_logic lab=VDDA}
T {replica J cascode} 2210 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 1010 0 0 {name=MR l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 980 0 1 {name=l161 sig_type=std_logic lab=R}
C {lab_pin.sym} 2060 1010 0 0 {name=l162 sig_type=std_logic lab=R}
C {lab_pin.sym} 2100 1040 0 1 {name=l163 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2100 1010 0 1 {name=l164 sig_type=std_logic lab=VSS}
T {replica of the memory} 2210 1000 0 0 0.2 0.2 {}
T {input bias IA} 2560 -50 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 20 0 0 {name=MBA l=16u w=12u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -10 0 1 {name=l165 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2580 20 0 0 {name=l166 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2620 50 0 1 {name=l167 sig_type=std_logic lab=BSA}
C {lab_pin.sym} 2620 20 0 1 {name=l168 sig_type=std_logic lab=VDDA}
T {IA, 256 nA, eight units} 2730 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 900 0 0 {name=MBAC l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 870 0 1 {name=l197 sig_type=std_logic lab=BSA}
C {lab_pin.sym} 2580 900 0 0 {name=l198 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 2620 930 0 1 {name=l199 sig_type=std_logic lab=BA}
C {lab_pin.sym} 2620 900 0 1 {name=l200 sig_type=std_logic lab=VDDA}
T {IA cascode} 2730 890 0 0 0.2 0.2 {}
T {input bias IB} 3080 -50 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 3120 20 0 0 {name=MBB l=16u w=12u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3140 -10 0 1 {name=l201 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 3100 20 0 0 {name=l202 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 3140 50 0 1 {name=l203 sig_type=std_logic lab=BSB}
C {lab_pin.sym} 3140 20 0 1 {name=l204 sig_type=std_logic lab=VDDA}
T {IB, 256 nA, eight units} 3250 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3120 900 0 0 {name=MBBC l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3140 870 0 1 {name=l233 sig_type=std_logic lab=BSB}
C {lab_pin.sym} 3100 900 0 0 {name=l234 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 3140 930 0 1 {name=l235 sig_type=std_logic lab=BB}
C {lab_pin.sym} 3140 900 0 1 {name=l236 sig_type=std_logic lab=VDDA}
T {IB cascode} 3250 890 0 0 0.2 0.2 {}
T {input, steering and output} 3600 -50 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 3640 20 0 0 {name=MCG l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3660 -10 0 1 {name=l237 sig_type=std_logic lab=IIN}
C {lab_pin.sym} 3620 20 0 0 {name=l238 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3660 50 0 1 {name=l239 sig_type=std_logic lab=IX}
C {lab_pin.sym} 3660 20 0 1 {name=l240 sig_type=std_logic lab=VDDA}
T {common gate; the bias keeps gm up at zero input} 3770 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3640 130 0 0 {name=MSH l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3660 100 0 1 {name=l241 sig_type=std_logic lab=IIN}
C {lab_pin.sym} 3620 130 0 0 {name=l242 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 3660 160 0 1 {name=l243 sig_type=std_logic lab=SH}
C {lab_pin.sym} 3660 130 0 1 {name=l244 sig_type=std_logic lab=VSS}
T {standby shunt, stacked for low leakage} 3770 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3640 240 0 0 {name=MSHS l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3660 210 0 1 {name=l245 sig_type=std_logic lab=SH}
C {lab_pin.sym} 3620 240 0 0 {name=l246 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 3660 270 0 1 {name=l247 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3660 240 0 1 {name=l248 sig_type=std_logic lab=VSS}
T {standby shunt} 3770 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3640 350 0 0 {name=MSINN l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3660 320 0 1 {name=l249 sig_type=std_logic lab=IX}
C {lab_pin.sym} 3620 350 0 0 {name=l250 sig_type=std_logic lab=CONVB}
C {lab_pin.sym} 3660 380 0 1 {name=l251 sig_type=std_logic lab=SNODE}
C {lab_pin.sym} 3660 350 0 1 {name=l252 sig_type=std_logic lab=VSS}
T {input to memory} 3770 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3640 460 0 0 {name=MSINP l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3660 430 0 1 {name=l253 sig_type=std_logic lab=SNODE}
C {lab_pin.sym} 3620 460 0 0 {name=l254 sig_type=std_logic lab=CONV}
C {lab_pin.sym} 3660 490 0 1 {name=l255 sig_type=std_logic lab=IX}
C {lab_pin.sym} 3660 460 0 1 {name=l256 sig_type=std_logic lab=VDDA}
T {input to memory} 3770 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3640 570 0 0 {name=MSRN l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3660 540 0 1 {name=l257 sig_type=std_logic lab=IX}
C {lab_pin.sym} 3620 570 0 0 {name=l258 sig_type=std_logic lab=CONV}
C {lab_pin.sym} 3660 600 0 1 {name=l259 sig_type=std_logic lab=R}
C {lab_pin.sym} 3660 570 0 1 {name=l260 sig_type=std_logic lab=VSS}
T {input to replica} 3770 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3640 680 0 0 {name=MSRP l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3660 650 0 1 {name=l261 sig_type=std_logic lab=R}
C {lab_pin.sym} 3620 680 0 0 {name=l262 sig_type=std_logic lab=CONVB}
C {lab_pin.sym} 3660 710 0 1 {name=l263 sig_type=std_logic lab=IX}
C {lab_pin.sym} 3660 680 0 1 {name=l264 sig_type=std_logic lab=VDDA}
T {input to replica} 3770 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3640 790 0 0 {name=MSAIN l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3660 760 0 1 {name=l265 sig_type=std_logic lab=BA}
C {lab_pin.sym} 3620 790 0 0 {name=l266 sig_type=std_logic lab=CONVB}
C {lab_pin.sym} 3660 820 0 1 {name=l267 sig_type=std_logic lab=IIN}
C {lab_pin.sym} 3660 790 0 1 {name=l268 sig_type=std_logic lab=VSS}
T {IA biases the input while sampling} 3770 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3640 900 0 0 {name=MSAIP l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3660 870 0 1 {name=l269 sig_type=std_logic lab=IIN}
C {lab_pin.sym} 3620 900 0 0 {name=l270 sig_type=std_logic lab=CONV}
C {lab_pin.sym} 3660 930 0 1 {name=l271 sig_type=std_logic lab=BA}
C {lab_pin.sym} 3660 900 0 1 {name=l272 sig_type=std_logic lab=VDDA}
T {IA biases the input while sampling} 3770 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3640 1010 0 0 {name=MSASN l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3660 980 0 1 {name=l273 sig_type=std_logic lab=BA}
C {lab_pin.sym} 3620 1010 0 0 {name=l274 sig_type=std_logic lab=CONV}
C {lab_pin.sym} 3660 1040 0 1 {name=l275 sig_type=std_logic lab=SNODE}
C {lab_pin.sym} 3660 1010 0 1 {name=l276 sig_type=std_logic lab=VSS}
T {IA into SNODE in conversion} 3770 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3640 1120 0 0 {name=MSASP l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3660 1090 0 1 {name=l277 sig_type=std_logic lab=SNODE}
C {lab_pin.sym} 3620 1120 0 0 {name=l278 sig_type=std_logic lab=CONVB}
C {lab_pin.sym} 3660 1150 0 1 {name=l279 sig_type=std_logic lab=BA}
C {lab_pin.sym} 3660 1120 0 1 {name=l280 sig_type=std_logic lab=VDDA}
T {IA into SNODE in conversion} 3770 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3640 1230 0 0 {name=MSBRN l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3660 1200 0 1 {name=l281 sig_type=std_logic lab=BB}
C {lab_pin.sym} 3620 1230 0 0 {name=l282 sig_type=std_logic lab=CONVB}
C {lab_pin.sym} 3660 1260 0 1 {name=l283 sig_type=std_logic lab=R}
C {lab_pin.sym} 3660 1230 0 1 {name=l284 sig_type=std_logic lab=VSS}
T {IB into the replica while sampling} 3770 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3640 1340 0 0 {name=MSBRP l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3660 1310 0 1 {name=l285 sig_type=std_logic lab=R}
C {lab_pin.sym} 3620 1340 0 0 {name=l286 sig_type=std_logic lab=CONV}
C {lab_pin.sym} 3660 1370 0 1 {name=l287 sig_type=std_logic lab=BB}
C {lab_pin.sym} 3660 1340 0 1 {name=l288 sig_type=std_logic lab=VDDA}
T {IB into the replica while sampling} 3770 1330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3640 1450 0 0 {name=MSBIN l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3660 1420 0 1 {name=l289 sig_type=std_logic lab=BB}
C {lab_pin.sym} 3620 1450 0 0 {name=l290 sig_type=std_logic lab=CONV}
C {lab_pin.sym} 3660 1480 0 1 {name=l291 sig_type=std_logic lab=IIN}
C {lab_pin.sym} 3660 1450 0 1 {name=l292 sig_type=std_logic lab=VSS}
T {IB biases the input in conversion} 3770 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3640 1560 0 0 {name=MSBIP l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3660 1530 0 1 {name=l293 sig_type=std_logic lab=IIN}
C {lab_pin.sym} 3620 1560 0 0 {name=l294 sig_type=std_logic lab=CONVB}
C {lab_pin.sym} 3660 1590 0 1 {name=l295 sig_type=std_logic lab=BB}
C {lab_pin.sym} 3660 1560 0 1 {name=l296 sig_type=std_logic lab=VDDA}
T {IB biases the input in conversion} 3770 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3640 1670 0 0 {name=MSON l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3660 1640 0 1 {name=l297 sig_type=std_logic lab=SNODE}
C {lab_pin.sym} 3620 1670 0 0 {name=l298 sig_type=std_logic lab=CONV}
C {lab_pin.sym} 3660 1700 0 1 {name=l299 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 3660 1670 0 1 {name=l300 sig_type=std_logic lab=VSS}
T {output switch; NMOS alone keeps SNODE below VDDA} 3770 1660 0 0 0.2 0.2 {}
T {standby ties} 4120 -50 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 4160 20 0 0 {name=MTD l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4180 -10 0 1 {name=l301 sig_type=std_logic lab=D}
C {lab_pin.sym} 4140 20 0 0 {name=l302 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 4180 50 0 1 {name=l303 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4180 20 0 1 {name=l304 sig_type=std_logic lab=VSS}
T {standby tie} 4290 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4160 130 0 0 {name=MTCG l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4180 100 0 1 {name=l305 sig_type=std_logic lab=CG}
C {lab_pin.sym} 4140 130 0 0 {name=l306 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 4180 160 0 1 {name=l307 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4180 130 0 1 {name=l308 sig_type=std_logic lab=VSS}
T {standby tie} 4290 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4160 240 0 0 {name=MTAM l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4180 210 0 1 {name=l309 sig_type=std_logic lab=AM}
C {lab_pin.sym} 4140 240 0 0 {name=l310 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 4180 270 0 1 {name=l311 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4180 240 0 1 {name=l312 sig_type=std_logic lab=VSS}
T {standby tie} 4290 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4160 350 0 0 {name=MTAT l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4180 320 0 1 {name=l313 sig_type=std_logic lab=AT}
C {lab_pin.sym} 4140 350 0 0 {name=l314 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 4180 380 0 1 {name=l315 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4180 350 0 1 {name=l316 sig_type=std_logic lab=VSS}
T {standby tie} 4290 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4160 460 0 0 {name=MTR l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4180 430 0 1 {name=l317 sig_type=std_logic lab=R}
C {lab_pin.sym} 4140 460 0 0 {name=l318 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 4180 490 0 1 {name=l319 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4180 460 0 1 {name=l320 sig_type=std_logic lab=VSS}
T {standby tie} 4290 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4160 570 0 0 {name=MTJS l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4180 540 0 1 {name=l321 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 4140 570 0 0 {name=l322 sig_type=std_logic lab=EN}
C {lab_pin.sym} 4180 600 0 1 {name=l323 sig_type=std_logic lab=JS}
C {lab_pin.sym} 4180 570 0 1 {name=l324 sig_type=std_logic lab=VDDA}
T {standby tie} 4290 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4160 680 0 0 {name=MTJRS l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4180 650 0 1 {name=l325 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 4140 680 0 0 {name=l326 sig_type=std_logic lab=EN}
C {lab_pin.sym} 4180 710 0 1 {name=l327 sig_type=std_logic lab=JRS}
C {lab_pin.sym} 4180 680 0 1 {name=l328 sig_type=std_logic lab=VDDA}
T {standby tie} 4290 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4160 790 0 0 {name=MTBSA l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4180 760 0 1 {name=l329 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 4140 790 0 0 {name=l330 sig_type=std_logic lab=EN}
C {lab_pin.sym} 4180 820 0 1 {name=l331 sig_type=std_logic lab=BSA}
C {lab_pin.sym} 4180 790 0 1 {name=l332 sig_type=std_logic lab=VDDA}
T {standby tie} 4290 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4160 900 0 0 {name=MTBSB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4180 870 0 1 {name=l333 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 4140 900 0 0 {name=l334 sig_type=std_logic lab=EN}
C {lab_pin.sym} 4180 930 0 1 {name=l335 sig_type=std_logic lab=BSB}
C {lab_pin.sym} 4180 900 0 1 {name=l336 sig_type=std_logic lab=VDDA}
T {standby tie} 4290 890 0 0 0.2 0.2 {}
