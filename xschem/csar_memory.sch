v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
csar_memory  class-A current memory with input steering
============================================================} 0 -260 0 0 0.35 0.35 {}
T {J (512 nA) comes from the same devices in both phases, so it cancels at OUT.} 0 -160 0 0 0.25 0.25 {}
T {S1 opens one gate delay before S2, so its charge splits against a held node.} 0 -140 0 0 0.25 0.25 {}
T {In hold, M is tied to the replica, whose gate carries the same current, so S1 sees no voltage.} 0 -120 0 0 0.25 0.25 {}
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
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 130 0 0 {name=xisd VDD=VDDA VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 40 130 0 1 {name=l3 sig_type=std_logic lab=SAMPLED}
C {lab_pin.sym} -40 130 0 0 {name=l4 sig_type=std_logic lab=SAMPLEB}
T {delayed sample for S2} 130 120 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 240 0 0 {name=xic VDD=VDDA VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 40 240 0 1 {name=l5 sig_type=std_logic lab=CONVB}
C {lab_pin.sym} -40 240 0 0 {name=l6 sig_type=std_logic lab=CONV}
T {conversion inverse} 130 230 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 350 0 0 {name=xie VDD=VDDA VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 40 350 0 1 {name=l7 sig_type=std_logic lab=ENB}
C {lab_pin.sym} -40 350 0 0 {name=l8 sig_type=std_logic lab=EN}
T {standby shunt drive} 130 340 0 0 0.2 0.2 {}
T {memory and its J} 480 -50 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 20 0 0 {name=MJ1 l=4u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 50 0 1 {name=l9 sig_type=std_logic lab=JS}
C {lab_pin.sym} 500 20 0 0 {name=l10 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 540 -10 0 1 {name=l11 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 540 20 0 1 {name=l12 sig_type=std_logic lab=VDDA}
T {J, 64 units in eight} 650 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 130 0 0 {name=MJ2 l=4u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 160 0 1 {name=l13 sig_type=std_logic lab=JS}
C {lab_pin.sym} 500 130 0 0 {name=l14 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 540 100 0 1 {name=l15 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 540 130 0 1 {name=l16 sig_type=std_logic lab=VDDA}
T {J} 650 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 240 0 0 {name=MJ3 l=4u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 270 0 1 {name=l17 sig_type=std_logic lab=JS}
C {lab_pin.sym} 500 240 0 0 {name=l18 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 540 210 0 1 {name=l19 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 540 240 0 1 {name=l20 sig_type=std_logic lab=VDDA}
T {J} 650 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 350 0 0 {name=MJ4 l=4u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 380 0 1 {name=l21 sig_type=std_logic lab=JS}
C {lab_pin.sym} 500 350 0 0 {name=l22 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 540 320 0 1 {name=l23 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 540 350 0 1 {name=l24 sig_type=std_logic lab=VDDA}
T {J} 650 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 460 0 0 {name=MJ5 l=4u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 490 0 1 {name=l25 sig_type=std_logic lab=JS}
C {lab_pin.sym} 500 460 0 0 {name=l26 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 540 430 0 1 {name=l27 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 540 460 0 1 {name=l28 sig_type=std_logic lab=VDDA}
T {J} 650 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 570 0 0 {name=MJ6 l=4u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 600 0 1 {name=l29 sig_type=std_logic lab=JS}
C {lab_pin.sym} 500 570 0 0 {name=l30 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 540 540 0 1 {name=l31 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 540 570 0 1 {name=l32 sig_type=std_logic lab=VDDA}
T {J} 650 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 680 0 0 {name=MJ7 l=4u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 710 0 1 {name=l33 sig_type=std_logic lab=JS}
C {lab_pin.sym} 500 680 0 0 {name=l34 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 540 650 0 1 {name=l35 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 540 680 0 1 {name=l36 sig_type=std_logic lab=VDDA}
T {J} 650 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 790 0 0 {name=MJ8 l=4u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 820 0 1 {name=l37 sig_type=std_logic lab=JS}
C {lab_pin.sym} 500 790 0 0 {name=l38 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 540 760 0 1 {name=l39 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 540 790 0 1 {name=l40 sig_type=std_logic lab=VDDA}
T {J} 650 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 900 0 0 {name=MJC l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 930 0 1 {name=l41 sig_type=std_logic lab=SNODE}
C {lab_pin.sym} 500 900 0 0 {name=l42 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 540 870 0 1 {name=l43 sig_type=std_logic lab=JS}
C {lab_pin.sym} 540 900 0 1 {name=l44 sig_type=std_logic lab=VDDA}
T {J cascode} 650 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1010 0 0 {name=MM l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 980 0 1 {name=l45 sig_type=std_logic lab=D}
C {lab_pin.sym} 500 1010 0 0 {name=l46 sig_type=std_logic lab=G}
C {lab_pin.sym} 540 1040 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 1010 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {memory, gm 13 to 25 uS; long for low gds} 650 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1120 0 0 {name=MMC l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1090 0 1 {name=l49 sig_type=std_logic lab=SNODE}
C {lab_pin.sym} 500 1120 0 0 {name=l50 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 540 1150 0 1 {name=l51 sig_type=std_logic lab=D}
C {lab_pin.sym} 540 1120 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {cascode, long for gain: D moves 15 mV} 650 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 1230 0 0 {name=CH model=cap_cmim w=23u l=23u m=1 spiceprefix=X}
C {lab_pin.sym} 520 1200 0 1 {name=l53 sig_type=std_logic lab=G}
C {lab_pin.sym} 520 1260 0 1 {name=l54 sig_type=std_logic lab=VSS}
T {hold 0.8 pF: kT/C 0.2 LSB rms at 70 C} 650 1220 0 0 0.2 0.2 {}
T {gate switch} 1000 -50 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 20 0 0 {name=MS1 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -10 0 1 {name=l55 sig_type=std_logic lab=G}
C {lab_pin.sym} 1020 20 0 0 {name=l56 sig_type=std_logic lab=SAMPLE}
C {lab_pin.sym} 1060 50 0 1 {name=l57 sig_type=std_logic lab=M}
C {lab_pin.sym} 1060 20 0 1 {name=l58 sig_type=std_logic lab=VSS}
T {gate switch, G below 0.45 V} 1170 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 130 0 0 {name=MD1 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 100 0 1 {name=l59 sig_type=std_logic lab=G}
C {lab_pin.sym} 1020 130 0 0 {name=l60 sig_type=std_logic lab=SAMPLEB}
C {lab_pin.sym} 1060 160 0 1 {name=l61 sig_type=std_logic lab=G}
C {lab_pin.sym} 1060 130 0 1 {name=l62 sig_type=std_logic lab=VSS}
T {half-size dummy} 1170 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 240 0 0 {name=MS2 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 210 0 1 {name=l63 sig_type=std_logic lab=M}
C {lab_pin.sym} 1020 240 0 0 {name=l64 sig_type=std_logic lab=SAMPLED}
C {lab_pin.sym} 1060 270 0 1 {name=l65 sig_type=std_logic lab=SNODE}
C {lab_pin.sym} 1060 240 0 1 {name=l66 sig_type=std_logic lab=VSS}
T {diode switch, opens late} 1170 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 350 0 0 {name=MS3N l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 320 0 1 {name=l67 sig_type=std_logic lab=M}
C {lab_pin.sym} 1020 350 0 0 {name=l68 sig_type=std_logic lab=CONV}
C {lab_pin.sym} 1060 380 0 1 {name=l69 sig_type=std_logic lab=R}
C {lab_pin.sym} 1060 350 0 1 {name=l70 sig_type=std_logic lab=VSS}
T {hold tie to replica} 1170 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 460 0 0 {name=MS3P l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 490 0 1 {name=l71 sig_type=std_logic lab=M}
C {lab_pin.sym} 1020 460 0 0 {name=l72 sig_type=std_logic lab=CONVB}
C {lab_pin.sym} 1060 430 0 1 {name=l73 sig_type=std_logic lab=R}
C {lab_pin.sym} 1060 460 0 1 {name=l74 sig_type=std_logic lab=VDDA}
T {hold tie to replica} 1170 450 0 0 0.2 0.2 {}
T {replica} 1520 -50 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 20 0 0 {name=MRJ1 l=4u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 50 0 1 {name=l75 sig_type=std_logic lab=JRS}
C {lab_pin.sym} 1540 20 0 0 {name=l76 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1580 -10 0 1 {name=l77 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1580 20 0 1 {name=l78 sig_type=std_logic lab=VDDA}
T {replica J} 1690 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 130 0 0 {name=MRJ2 l=4u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 160 0 1 {name=l79 sig_type=std_logic lab=JRS}
C {lab_pin.sym} 1540 130 0 0 {name=l80 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1580 100 0 1 {name=l81 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1580 130 0 1 {name=l82 sig_type=std_logic lab=VDDA}
T {replica J} 1690 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 240 0 0 {name=MRJ3 l=4u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 270 0 1 {name=l83 sig_type=std_logic lab=JRS}
C {lab_pin.sym} 1540 240 0 0 {name=l84 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1580 210 0 1 {name=l85 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1580 240 0 1 {name=l86 sig_type=std_logic lab=VDDA}
T {replica J} 1690 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 350 0 0 {name=MRJ4 l=4u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 380 0 1 {name=l87 sig_type=std_logic lab=JRS}
C {lab_pin.sym} 1540 350 0 0 {name=l88 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1580 320 0 1 {name=l89 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1580 350 0 1 {name=l90 sig_type=std_logic lab=VDDA}
T {replica J} 1690 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 460 0 0 {name=MRJ5 l=4u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 490 0 1 {name=l91 sig_type=std_logic lab=JRS}
C {lab_pin.sym} 1540 460 0 0 {name=l92 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1580 430 0 1 {name=l93 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1580 460 0 1 {name=l94 sig_type=std_logic lab=VDDA}
T {replica J} 1690 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 570 0 0 {name=MRJ6 l=4u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 600 0 1 {name=l95 sig_type=std_logic lab=JRS}
C {lab_pin.sym} 1540 570 0 0 {name=l96 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1580 540 0 1 {name=l97 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1580 570 0 1 {name=l98 sig_type=std_logic lab=VDDA}
T {replica J} 1690 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 680 0 0 {name=MRJ7 l=4u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 710 0 1 {name=l99 sig_type=std_logic lab=JRS}
C {lab_pin.sym} 1540 680 0 0 {name=l100 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1580 650 0 1 {name=l101 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1580 680 0 1 {name=l102 sig_type=std_logic lab=VDDA}
T {replica J} 1690 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 790 0 0 {name=MRJ8 l=4u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 820 0 1 {name=l103 sig_type=std_logic lab=JRS}
C {lab_pin.sym} 1540 790 0 0 {name=l104 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1580 760 0 1 {name=l105 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1580 790 0 1 {name=l106 sig_type=std_logic lab=VDDA}
T {replica J} 1690 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 900 0 0 {name=MRJC l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 930 0 1 {name=l107 sig_type=std_logic lab=R}
C {lab_pin.sym} 1540 900 0 0 {name=l108 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1580 870 0 1 {name=l109 sig_type=std_logic lab=JRS}
C {lab_pin.sym} 1580 900 0 1 {name=l110 sig_type=std_logic lab=VDDA}
T {replica J cascode} 1690 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1010 0 0 {name=MR l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 980 0 1 {name=l111 sig_type=std_logic lab=DR}
C {lab_pin.sym} 1540 1010 0 0 {name=l112 sig_type=std_logic lab=R}
C {lab_pin.sym} 1580 1040 0 1 {name=l113 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 1010 0 1 {name=l114 sig_type=std_logic lab=VSS}
T {replica of memory} 1690 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1120 0 0 {name=MRC l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1090 0 1 {name=l115 sig_type=std_logic lab=R}
C {lab_pin.sym} 1540 1120 0 0 {name=l116 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 1580 1150 0 1 {name=l117 sig_type=std_logic lab=DR}
C {lab_pin.sym} 1580 1120 0 1 {name=l118 sig_type=std_logic lab=VSS}
T {replica cascode} 1690 1110 0 0 0.2 0.2 {}
T {input bias, 256 nA} 2040 -50 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 20 0 0 {name=MB1 l=16u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 50 0 1 {name=l119 sig_type=std_logic lab=BS}
C {lab_pin.sym} 2060 20 0 0 {name=l120 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2100 -10 0 1 {name=l121 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2100 20 0 1 {name=l122 sig_type=std_logic lab=VDDA}
T {input bias, 8 units each} 2210 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 130 0 0 {name=MB2 l=16u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 160 0 1 {name=l123 sig_type=std_logic lab=BS}
C {lab_pin.sym} 2060 130 0 0 {name=l124 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2100 100 0 1 {name=l125 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2100 130 0 1 {name=l126 sig_type=std_logic lab=VDDA}
T {input bias} 2210 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 240 0 0 {name=MB3 l=16u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 270 0 1 {name=l127 sig_type=std_logic lab=BS}
C {lab_pin.sym} 2060 240 0 0 {name=l128 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2100 210 0 1 {name=l129 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2100 240 0 1 {name=l130 sig_type=std_logic lab=VDDA}
T {input bias} 2210 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 350 0 0 {name=MB4 l=16u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 380 0 1 {name=l131 sig_type=std_logic lab=BS}
C {lab_pin.sym} 2060 350 0 0 {name=l132 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2100 320 0 1 {name=l133 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2100 350 0 1 {name=l134 sig_type=std_logic lab=VDDA}
T {input bias} 2210 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 460 0 0 {name=MB5 l=16u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 490 0 1 {name=l135 sig_type=std_logic lab=BS}
C {lab_pin.sym} 2060 460 0 0 {name=l136 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2100 430 0 1 {name=l137 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2100 460 0 1 {name=l138 sig_type=std_logic lab=VDDA}
T {input bias} 2210 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 570 0 0 {name=MB6 l=16u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 600 0 1 {name=l139 sig_type=std_logic lab=BS}
C {lab_pin.sym} 2060 570 0 0 {name=l140 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2100 540 0 1 {name=l141 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2100 570 0 1 {name=l142 sig_type=std_logic lab=VDDA}
T {input bias} 2210 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 680 0 0 {name=MB7 l=16u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 710 0 1 {name=l143 sig_type=std_logic lab=BS}
C {lab_pin.sym} 2060 680 0 0 {name=l144 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2100 650 0 1 {name=l145 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2100 680 0 1 {name=l146 sig_type=std_logic lab=VDDA}
T {input bias} 2210 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 790 0 0 {name=MB8 l=16u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 820 0 1 {name=l147 sig_type=std_logic lab=BS}
C {lab_pin.sym} 2060 790 0 0 {name=l148 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2100 760 0 1 {name=l149 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2100 790 0 1 {name=l150 sig_type=std_logic lab=VDDA}
T {input bias} 2210 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 900 0 0 {name=MBC l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 930 0 1 {name=l151 sig_type=std_logic lab=IIN}
C {lab_pin.sym} 2060 900 0 0 {name=l152 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 2100 870 0 1 {name=l153 sig_type=std_logic lab=BS}
C {lab_pin.sym} 2100 900 0 1 {name=l154 sig_type=std_logic lab=VDDA}
T {input bias cascode} 2210 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 1010 0 0 {name=MCG l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 1040 0 1 {name=l155 sig_type=std_logic lab=IX}
C {lab_pin.sym} 2060 1010 0 0 {name=l156 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2100 980 0 1 {name=l157 sig_type=std_logic lab=IIN}
C {lab_pin.sym} 2100 1010 0 1 {name=l158 sig_type=std_logic lab=VDDA}
T {common gate; bias keeps gm up at zero input} 2210 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 1120 0 0 {name=MSH l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 1090 0 1 {name=l159 sig_type=std_logic lab=IIN}
C {lab_pin.sym} 2060 1120 0 0 {name=l160 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2100 1150 0 1 {name=l161 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2100 1120 0 1 {name=l162 sig_type=std_logic lab=VSS}
T {standby shunt, short for low leakage} 2210 1110 0 0 0.2 0.2 {}
T {bias copy and sink} 2560 -50 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 20 0 0 {name=MK1 l=16u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 50 0 1 {name=l163 sig_type=std_logic lab=KT}
C {lab_pin.sym} 2580 20 0 0 {name=l164 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2620 -10 0 1 {name=l165 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2620 20 0 1 {name=l166 sig_type=std_logic lab=VDDA}
T {copy of input bias} 2730 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 130 0 0 {name=MK2 l=16u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 160 0 1 {name=l167 sig_type=std_logic lab=KT}
C {lab_pin.sym} 2580 130 0 0 {name=l168 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2620 100 0 1 {name=l169 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2620 130 0 1 {name=l170 sig_type=std_logic lab=VDDA}
T {copy} 2730 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 240 0 0 {name=MK3 l=16u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 270 0 1 {name=l171 sig_type=std_logic lab=KT}
C {lab_pin.sym} 2580 240 0 0 {name=l172 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2620 210 0 1 {name=l173 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2620 240 0 1 {name=l174 sig_type=std_logic lab=VDDA}
T {copy} 2730 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 350 0 0 {name=MK4 l=16u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 380 0 1 {name=l175 sig_type=std_logic lab=KT}
C {lab_pin.sym} 2580 350 0 0 {name=l176 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2620 320 0 1 {name=l177 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2620 350 0 1 {name=l178 sig_type=std_logic lab=VDDA}
T {copy} 2730 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 460 0 0 {name=MK5 l=16u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 490 0 1 {name=l179 sig_type=std_logic lab=KT}
C {lab_pin.sym} 2580 460 0 0 {name=l180 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2620 430 0 1 {name=l181 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2620 460 0 1 {name=l182 sig_type=std_logic lab=VDDA}
T {copy} 2730 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 570 0 0 {name=MK6 l=16u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 600 0 1 {name=l183 sig_type=std_logic lab=KT}
C {lab_pin.sym} 2580 570 0 0 {name=l184 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2620 540 0 1 {name=l185 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2620 570 0 1 {name=l186 sig_type=std_logic lab=VDDA}
T {copy} 2730 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 680 0 0 {name=MK7 l=16u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 710 0 1 {name=l187 sig_type=std_logic lab=KT}
C {lab_pin.sym} 2580 680 0 0 {name=l188 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2620 650 0 1 {name=l189 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2620 680 0 1 {name=l190 sig_type=std_logic lab=VDDA}
T {copy} 2730 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 790 0 0 {name=MK8 l=16u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 820 0 1 {name=l191 sig_type=std_logic lab=KT}
C {lab_pin.sym} 2580 790 0 0 {name=l192 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2620 760 0 1 {name=l193 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2620 790 0 1 {name=l194 sig_type=std_logic lab=VDDA}
T {copy} 2730 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 900 0 0 {name=MKT l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 930 0 1 {name=l195 sig_type=std_logic lab=KS}
C {lab_pin.sym} 2580 900 0 0 {name=l196 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 2620 870 0 1 {name=l197 sig_type=std_logic lab=KT}
C {lab_pin.sym} 2620 900 0 1 {name=l198 sig_type=std_logic lab=VDDA}
T {copy cascode} 2730 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 1010 0 0 {name=MKG l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 1040 0 1 {name=l199 sig_type=std_logic lab=KY}
C {lab_pin.sym} 2580 1010 0 0 {name=l200 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2620 980 0 1 {name=l201 sig_type=std_logic lab=KS}
C {lab_pin.sym} 2620 1010 0 1 {name=l202 sig_type=std_logic lab=VDDA}
T {replica common gate} 2730 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1120 0 0 {name=MKD l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 1090 0 1 {name=l203 sig_type=std_logic lab=KD}
C {lab_pin.sym} 2580 1120 0 0 {name=l204 sig_type=std_logic lab=KY}
C {lab_pin.sym} 2620 1150 0 1 {name=l205 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2620 1120 0 1 {name=l206 sig_type=std_logic lab=VSS}
T {sink mirror input} 2730 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1230 0 0 {name=MKC l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 1200 0 1 {name=l207 sig_type=std_logic lab=KY}
C {lab_pin.sym} 2580 1230 0 0 {name=l208 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 2620 1260 0 1 {name=l209 sig_type=std_logic lab=KD}
C {lab_pin.sym} 2620 1230 0 1 {name=l210 sig_type=std_logic lab=VSS}
T {its cascode} 2730 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 20 0 0 {name=MSK l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3140 -10 0 1 {name=l211 sig_type=std_logic lab=SD}
C {lab_pin.sym} 3100 20 0 0 {name=l212 sig_type=std_logic lab=KY}
C {lab_pin.sym} 3140 50 0 1 {name=l213 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3140 20 0 1 {name=l214 sig_type=std_logic lab=VSS}
T {sink removes the bias at IX} 3250 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 130 0 0 {name=MSC l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3140 100 0 1 {name=l215 sig_type=std_logic lab=IX}
C {lab_pin.sym} 3100 130 0 0 {name=l216 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 3140 160 0 1 {name=l217 sig_type=std_logic lab=SD}
C {lab_pin.sym} 3140 130 0 1 {name=l218 sig_type=std_logic lab=VSS}
T {sink cascode} 3250 120 0 0 0.2 0.2 {}
T {steering and output} 3600 -50 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 3640 20 0 0 {name=MSIN l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3660 -10 0 1 {name=l219 sig_type=std_logic lab=IX}
C {lab_pin.sym} 3620 20 0 0 {name=l220 sig_type=std_logic lab=CONVB}
C {lab_pin.sym} 3660 50 0 1 {name=l221 sig_type=std_logic lab=SNODE}
C {lab_pin.sym} 3660 20 0 1 {name=l222 sig_type=std_logic lab=VSS}
T {input to memory} 3770 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3640 130 0 0 {name=MSIP l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3660 160 0 1 {name=l223 sig_type=std_logic lab=IX}
C {lab_pin.sym} 3620 130 0 0 {name=l224 sig_type=std_logic lab=CONV}
C {lab_pin.sym} 3660 100 0 1 {name=l225 sig_type=std_logic lab=SNODE}
C {lab_pin.sym} 3660 130 0 1 {name=l226 sig_type=std_logic lab=VDDA}
T {input to memory} 3770 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3640 240 0 0 {name=MSRN l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3660 210 0 1 {name=l227 sig_type=std_logic lab=IX}
C {lab_pin.sym} 3620 240 0 0 {name=l228 sig_type=std_logic lab=CONV}
C {lab_pin.sym} 3660 270 0 1 {name=l229 sig_type=std_logic lab=R}
C {lab_pin.sym} 3660 240 0 1 {name=l230 sig_type=std_logic lab=VSS}
T {input to replica} 3770 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3640 350 0 0 {name=MSRP l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3660 380 0 1 {name=l231 sig_type=std_logic lab=IX}
C {lab_pin.sym} 3620 350 0 0 {name=l232 sig_type=std_logic lab=CONVB}
C {lab_pin.sym} 3660 320 0 1 {name=l233 sig_type=std_logic lab=R}
C {lab_pin.sym} 3660 350 0 1 {name=l234 sig_type=std_logic lab=VDDA}
T {input to replica} 3770 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3640 460 0 0 {name=MSON l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3660 430 0 1 {name=l235 sig_type=std_logic lab=SNODE}
C {lab_pin.sym} 3620 460 0 0 {name=l236 sig_type=std_logic lab=CONV}
C {lab_pin.sym} 3660 490 0 1 {name=l237 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 3660 460 0 1 {name=l238 sig_type=std_logic lab=VSS}
T {output switch} 3770 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3640 570 0 0 {name=MSOP l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3660 600 0 1 {name=l239 sig_type=std_logic lab=SNODE}
C {lab_pin.sym} 3620 570 0 0 {name=l240 sig_type=std_logic lab=CONVB}
C {lab_pin.sym} 3660 540 0 1 {name=l241 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 3660 570 0 1 {name=l242 sig_type=std_logic lab=VDDA}
T {output switch} 3770 560 0 0 0.2 0.2 {}
