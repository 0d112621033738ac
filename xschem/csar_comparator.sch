v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
csar_comparator  integrating current comparator and dump sink
============================================================} 0 -260 0 0 0.35 0.35 {}
T {COMP integrates the difference of held and DAC currents; DEC is high when COMP falls.} 0 -160 0 0 0.25 0.25 {}
T {Stage 1 runs at 256 nA in both phases, so its trip voltage does not move when RST falls.} 0 -140 0 0 0.25 0.25 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=COMP}
C {iopin.sym} -300 30 0 0 {name=p2 lab=DUMP}
C {ipin.sym} -300 60 0 0 {name=p3 lab=RST}
C {ipin.sym} -300 90 0 0 {name=p4 lab=EN}
C {opin.sym} -300 120 0 0 {name=p5 lab=DEC}
C {ipin.sym} -300 150 0 0 {name=p6 lab=VBN}
C {iopin.sym} -300 180 0 0 {name=p7 lab=VDDA}
C {iopin.sym} -300 210 0 0 {name=p8 lab=VDDD}
C {iopin.sym} -300 240 0 0 {name=p9 lab=VSS}
T {stage 1 and reset} -40 -50 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 20 0 0 {name=MP1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 50 0 1 {name=l1 sig_type=std_logic lab=N1}
C {lab_pin.sym} -20 20 0 0 {name=l2 sig_type=std_logic lab=COMP}
C {lab_pin.sym} 20 -10 0 1 {name=l3 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 20 0 1 {name=l4 sig_type=std_logic lab=VDDA}
T {input, trip at VDDA less 0.41 V} 130 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 130 0 0 {name=MN1A l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 100 0 1 {name=l5 sig_type=std_logic lab=N1}
C {lab_pin.sym} -20 130 0 0 {name=l6 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 160 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 130 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {load, 8 x 32 nA} 130 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=MN1B l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l9 sig_type=std_logic lab=N1}
C {lab_pin.sym} -20 240 0 0 {name=l10 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 270 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 240 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {load} 130 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 350 0 0 {name=MN1C l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 320 0 1 {name=l13 sig_type=std_logic lab=N1}
C {lab_pin.sym} -20 350 0 0 {name=l14 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 380 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 350 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {load} 130 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 460 0 0 {name=MN1D l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l17 sig_type=std_logic lab=N1}
C {lab_pin.sym} -20 460 0 0 {name=l18 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 490 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 460 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {load} 130 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 570 0 0 {name=MN1E l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 540 0 1 {name=l21 sig_type=std_logic lab=N1}
C {lab_pin.sym} -20 570 0 0 {name=l22 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 600 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 570 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {load} 130 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 680 0 0 {name=MN1F l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 650 0 1 {name=l25 sig_type=std_logic lab=N1}
C {lab_pin.sym} -20 680 0 0 {name=l26 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 710 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 680 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {load} 130 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 790 0 0 {name=MN1G l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 760 0 1 {name=l29 sig_type=std_logic lab=N1}
C {lab_pin.sym} -20 790 0 0 {name=l30 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 820 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 790 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {load} 130 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=MN1H l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l33 sig_type=std_logic lab=N1}
C {lab_pin.sym} -20 900 0 0 {name=l34 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 930 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 900 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {load} 130 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1010 0 0 {name=MRN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 980 0 1 {name=l37 sig_type=std_logic lab=COMP}
C {lab_pin.sym} -20 1010 0 0 {name=l38 sig_type=std_logic lab=RST}
C {lab_pin.sym} 20 1040 0 1 {name=l39 sig_type=std_logic lab=N1}
C {lab_pin.sym} 20 1010 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {reset switch, minimum: its channel charge lands on COMP when RST falls} 130 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1120 0 0 {name=MRP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1150 0 1 {name=l41 sig_type=std_logic lab=COMP}
C {lab_pin.sym} -20 1120 0 0 {name=l42 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 20 1090 0 1 {name=l43 sig_type=std_logic lab=N1}
C {lab_pin.sym} 20 1120 0 1 {name=l44 sig_type=std_logic lab=VDDA}
T {reset switch, minimum, as MRN} 130 1110 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 1230 0 0 {name=xir VDD=VDDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 40 1230 0 1 {name=l45 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} -40 1230 0 0 {name=l46 sig_type=std_logic lab=RST}
T {reset inverse} 130 1220 0 0 0.2 0.2 {}
T {stages 2 and 3} 480 -50 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 20 0 0 {name=MP2 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 50 0 1 {name=l47 sig_type=std_logic lab=N2}
C {lab_pin.sym} 500 20 0 0 {name=l48 sig_type=std_logic lab=N1}
C {lab_pin.sym} 540 -10 0 1 {name=l49 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 540 20 0 1 {name=l50 sig_type=std_logic lab=VDDA}
T {one eighth of stage 1 density} 650 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 130 0 0 {name=MN2 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 100 0 1 {name=l51 sig_type=std_logic lab=N2}
C {lab_pin.sym} 500 130 0 0 {name=l52 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 540 160 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 130 0 1 {name=l54 sig_type=std_logic lab=VSS}
T {load, 32 nA} 650 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 240 0 0 {name=MP3 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 270 0 1 {name=l55 sig_type=std_logic lab=N3}
C {lab_pin.sym} 500 240 0 0 {name=l56 sig_type=std_logic lab=N2}
C {lab_pin.sym} 540 210 0 1 {name=l57 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 540 240 0 1 {name=l58 sig_type=std_logic lab=VDDA}
T {as stage 2} 650 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 350 0 0 {name=MN3 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 320 0 1 {name=l59 sig_type=std_logic lab=N3}
C {lab_pin.sym} 500 350 0 0 {name=l60 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 540 380 0 1 {name=l61 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 350 0 1 {name=l62 sig_type=std_logic lab=VSS}
T {load, 32 nA} 650 340 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 520 460 0 0 {name=xout VDD=VDDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 580 460 0 1 {name=l63 sig_type=std_logic lab=DEC}
C {lab_pin.sym} 460 440 0 0 {name=l64 sig_type=std_logic lab=N3}
C {lab_pin.sym} 460 480 0 0 {name=l65 sig_type=std_logic lab=EN}
T {output, low in standby} 650 450 0 0 0.2 0.2 {}
T {dump sink} 1000 -50 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 20 0 0 {name=MD l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -10 0 1 {name=l66 sig_type=std_logic lab=DUMP}
C {lab_pin.sym} 1020 20 0 0 {name=l67 sig_type=std_logic lab=DUMP}
C {lab_pin.sym} 1060 50 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 20 0 1 {name=l69 sig_type=std_logic lab=VSS}
T {keeps the off switches saturated} 1170 10 0 0 0.2 0.2 {}
T {standby ties} 1000 160 0 0 0.3 0.3 {layer=4}
T {With EN low the sources are off, so every stage node is pulled to VDDA.} 1000 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 260 0 0 {name=MTC l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 290 0 1 {name=l70 sig_type=std_logic lab=COMP}
C {lab_pin.sym} 1020 260 0 0 {name=l71 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1060 230 0 1 {name=l72 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1060 260 0 1 {name=l73 sig_type=std_logic lab=VDDA}
T {long, little leakage on COMP} 1170 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 370 0 0 {name=MT1 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 400 0 1 {name=l74 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1020 370 0 0 {name=l75 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1060 340 0 1 {name=l76 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1060 370 0 1 {name=l77 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 480 0 0 {name=MT2 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 510 0 1 {name=l78 sig_type=std_logic lab=N2}
C {lab_pin.sym} 1020 480 0 0 {name=l79 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1060 450 0 1 {name=l80 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1060 480 0 1 {name=l81 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 590 0 0 {name=MT3 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 620 0 1 {name=l82 sig_type=std_logic lab=N3}
C {lab_pin.sym} 1020 590 0 0 {name=l83 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1060 560 0 1 {name=l84 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1060 590 0 1 {name=l85 sig_type=std_logic lab=VDDA}
