v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -700 -420 -380 -420 {}
N -380 -420 20 -420 {}
N 20 -420 480 -420 {}
N 480 -420 1170 -420 {}
N 1170 -420 1420 -420 {}
N 1420 -420 1620 -420 {}
N 1620 -420 1870 -420 {}
N 1870 -420 2440 -420 {}
N -700 540 20 540 {}
N 20 540 150 540 {}
N 150 540 280 540 {}
N 280 540 410 540 {}
N 410 540 540 540 {}
N 540 540 670 540 {}
N 670 540 800 540 {}
N 800 540 930 540 {}
N 930 540 1170 540 {}
N 1170 540 1620 540 {}
N 1620 540 2420 540 {}
N 2420 540 2440 540 {}
N -700 -350 -440 -350 {}
N -440 -350 420 -350 {}
N 420 -350 1360 -350 {}
N 1360 -350 1810 -350 {}
N 1810 -350 1940 -350 {}
N -700 460 -40 460 {}
N -40 460 90 460 {}
N 90 460 220 460 {}
N 220 460 350 460 {}
N 350 460 480 460 {}
N 480 460 610 460 {}
N 610 460 740 460 {}
N 740 460 870 460 {}
N 870 460 1110 460 {}
N 1110 460 1560 460 {}
N 20 -420 20 -290 {}
N 20 -290 20 -270 {}
N 20 -240 40 -240 {}
N 40 -290 40 -240 {}
N 20 -290 40 -290 {}
N -700 -240 -380 -240 {}
N -380 -240 -320 -240 {}
N -320 -240 -100 -240 {}
N -100 -240 -20 -240 {}
N 20 370 20 390 {}
N 20 390 20 540 {}
N 20 340 40 340 {}
N 40 340 40 390 {}
N 20 390 40 390 {}
N -40 340 -20 340 {}
N -40 340 -40 460 {}
N 150 370 150 390 {}
N 150 390 150 540 {}
N 150 340 170 340 {}
N 170 340 170 390 {}
N 150 390 170 390 {}
N 90 340 110 340 {}
N 90 340 90 460 {}
N 280 370 280 390 {}
N 280 390 280 540 {}
N 280 340 300 340 {}
N 300 340 300 390 {}
N 280 390 300 390 {}
N 220 340 240 340 {}
N 220 340 220 460 {}
N 410 370 410 390 {}
N 410 390 410 540 {}
N 410 340 430 340 {}
N 430 340 430 390 {}
N 410 390 430 390 {}
N 350 340 370 340 {}
N 350 340 350 460 {}
N 540 370 540 390 {}
N 540 390 540 540 {}
N 540 340 560 340 {}
N 560 340 560 390 {}
N 540 390 560 390 {}
N 480 340 500 340 {}
N 480 340 480 460 {}
N 670 370 670 390 {}
N 670 390 670 540 {}
N 670 340 690 340 {}
N 690 340 690 390 {}
N 670 390 690 390 {}
N 610 340 630 340 {}
N 610 340 610 460 {}
N 800 370 800 390 {}
N 800 390 800 540 {}
N 800 340 820 340 {}
N 820 340 820 390 {}
N 800 390 820 390 {}
N 740 340 760 340 {}
N 740 340 740 460 {}
N 930 370 930 390 {}
N 930 390 930 540 {}
N 930 340 950 340 {}
N 950 340 950 390 {}
N 930 390 950 390 {}
N 870 340 890 340 {}
N 870 340 870 460 {}
N 20 -210 20 40 {}
N 20 40 20 240 {}
N 20 240 20 310 {}
N 20 240 60 240 {}
N 60 240 150 240 {}
N 150 240 280 240 {}
N 280 240 410 240 {}
N 410 240 480 240 {}
N 480 240 540 240 {}
N 540 240 670 240 {}
N 670 240 800 240 {}
N 800 240 930 240 {}
N 150 240 150 310 {}
N 280 240 280 310 {}
N 410 240 410 310 {}
N 540 240 540 310 {}
N 670 240 670 310 {}
N 800 240 800 310 {}
N 930 240 930 310 {}
N -320 -240 -320 -90 {}
N -100 -240 -100 -90 {}
N -320 -30 -320 40 {}
N -320 40 -100 40 {}
N -100 40 20 40 {}
N -100 -30 -100 40 {}
N -320 -60 -300 -60 {}
N -300 -60 -300 -10 {}
N -100 -60 -80 -60 {}
N -80 -60 -80 -10 {}
N -700 -60 -600 -60 {}
N -600 -60 -360 -60 {}
N -600 -60 -600 140 {}
N -600 140 -520 140 {}
N -440 140 -380 140 {}
N -380 140 -200 140 {}
N -200 -60 -200 140 {}
N -200 -60 -140 -60 {}
N -380 -420 -380 -320 {}
N -380 -320 -380 -300 {}
N -380 -270 -360 -270 {}
N -360 -320 -360 -270 {}
N -380 -320 -360 -320 {}
N -440 -270 -420 -270 {}
N -440 -350 -440 -270 {}
N 1170 -420 1170 -290 {}
N 1170 -290 1170 -270 {}
N 1170 -240 1190 -240 {}
N 1190 -290 1190 -240 {}
N 1170 -290 1190 -290 {}
N 1170 370 1170 390 {}
N 1170 390 1170 540 {}
N 1170 340 1190 340 {}
N 1190 340 1190 390 {}
N 1170 390 1190 390 {}
N 1170 -210 1170 240 {}
N 1170 240 1170 310 {}
N 1110 340 1130 340 {}
N 1110 340 1110 460 {}
N 1620 -420 1620 -290 {}
N 1620 -290 1620 -270 {}
N 1620 -240 1640 -240 {}
N 1640 -290 1640 -240 {}
N 1620 -290 1640 -290 {}
N 1620 370 1620 390 {}
N 1620 390 1620 540 {}
N 1620 340 1640 340 {}
N 1640 340 1640 390 {}
N 1620 390 1640 390 {}
N 1620 -210 1620 240 {}
N 1620 240 1620 310 {}
N 1560 340 1580 340 {}
N 1560 340 1560 460 {}
N 480 -420 480 -290 {}
N 480 -290 480 -270 {}
N 480 -240 500 -240 {}
N 500 -290 500 -240 {}
N 480 -290 500 -290 {}
N 480 -210 480 240 {}
N 420 -240 440 -240 {}
N 420 -350 420 -240 {}
N 1420 -420 1420 -290 {}
N 1420 -290 1420 -270 {}
N 1420 -240 1440 -240 {}
N 1440 -290 1440 -240 {}
N 1420 -290 1440 -290 {}
N 1420 -210 1420 240 {}
N 1360 -240 1380 -240 {}
N 1360 -350 1360 -240 {}
N 1870 -420 1870 -290 {}
N 1870 -290 1870 -270 {}
N 1870 -240 1890 -240 {}
N 1890 -290 1890 -240 {}
N 1870 -290 1890 -290 {}
N 1870 -210 1870 240 {}
N 1810 -240 1830 -240 {}
N 1810 -350 1810 -240 {}
N 930 240 1100 240 {}
N 1100 -240 1100 240 {}
N 1100 -240 1130 -240 {}
N 1170 240 1210 240 {}
N 1210 240 1420 240 {}
N 1420 240 1550 240 {}
N 1550 -240 1550 240 {}
N 1550 -240 1580 -240 {}
N 1620 240 1660 240 {}
N 1660 240 1870 240 {}
N 1870 240 2040 240 {}
N 1940 -350 1940 280 {}
N 1940 280 2040 280 {}
N 2160 260 2640 260 {}
N 2420 450 2420 470 {}
N 2420 470 2420 540 {}
N 2420 420 2440 420 {}
N 2440 420 2440 470 {}
N 2420 470 2440 470 {}
N 2420 360 2640 360 {}
N 2420 360 2420 370 {}
N 2420 370 2420 390 {}
N 2360 420 2380 420 {}
N 2360 370 2360 420 {}
N 2360 370 2420 370 {}
T {============================================================
csar_comparator  integrating current comparator and dump sink
============================================================} -700 -800 0 0 0.35 0.35 {}
T {COMP integrates the difference of held and DAC currents; DEC is high when COMP falls.} -700 -700 0 0 0.25 0.25 {}
T {Stage 1 runs at 256 nA in both phases, so its trip voltage does not move when RST falls.} -700 -680 0 0 0.25 0.25 {}
C {iopin.sym} -700 -240 0 1 {name=p1 lab=COMP}
C {iopin.sym} 2640 360 0 0 {name=p2 lab=DUMP}
C {ipin.sym} -700 -60 0 0 {name=p3 lab=RST}
C {ipin.sym} -700 -350 0 0 {name=p4 lab=EN}
C {opin.sym} 2640 260 0 0 {name=p5 lab=DEC}
C {ipin.sym} -700 460 0 0 {name=p6 lab=VBN}
C {iopin.sym} -700 -420 0 1 {name=p7 lab=VDDA}
C {iopin.sym} -700 -500 0 1 {name=p8 lab=VDDD}
C {iopin.sym} -700 540 0 1 {name=p9 lab=VSS}
T {logic supply of xir and xout} -640 -530 0 0 0.2 0.2 {}
T {stage 1 and reset} -40 -600 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -240 0 0 {name=MP1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {input, trip at
VDDA less 0.41 V} 110 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 340 0 0 {name=MN1A l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 130 340 0 0 {name=MN1B l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 340 0 0 {name=MN1C l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 390 340 0 0 {name=MN1D l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 340 0 0 {name=MN1E l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 340 0 0 {name=MN1F l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 340 0 0 {name=MN1G l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 910 340 0 0 {name=MN1H l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {load, 8 x 32 nA} 1000 330 0 0 0.2 0.2 {}
C {lab_wire.sym} 60 240 0 0 {name=l1 sig_type=std_logic lab=N1}
C {sg13g2_pr/sg13_lv_nmos.sym} -340 -60 0 0 {name=MRN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -120 -60 2 1 {name=MRP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -300 -10 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -80 -10 0 1 {name=l3 sig_type=std_logic lab=VDDA}
T {reset switch, minimum: its channel
charge lands on COMP when RST falls} -600 -180 0 0 0.2 0.2 {}
T {reset switch,
minimum, as MRN} -20 -60 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -480 140 0 0 {name=xir VDD=VDDD VSS=VSS prefix=sg13g2_ }
C {lab_wire.sym} -380 140 0 0 {name=l4 sig_type=std_logic lab=RSTB}
T {reset inverse} -520 180 0 0 0.2 0.2 {}
T {standby ties} 400 -600 0 0 0.3 0.3 {layer=4}
T {With EN low the sources are off, so every stage node is pulled to VDDA.} 400 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -270 0 0 {name=MTC l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {long, little
leakage on COMP} -290 -310 0 0 0.2 0.2 {}
T {stages 2 and 3} 1100 -600 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1150 -240 0 0 {name=MP2 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 340 0 0 {name=MN2 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -240 0 0 {name=MP3 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 340 0 0 {name=MN3 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -240 0 0 {name=MT1 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -240 0 0 {name=MT2 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1850 -240 0 0 {name=MT3 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_wire.sym} 1210 240 0 0 {name=l5 sig_type=std_logic lab=N2}
T {one eighth of
stage 1 density} 1260 -270 0 0 0.2 0.2 {}
T {load, 32 nA} 1260 330 0 0 0.2 0.2 {}
T {as stage 2} 1710 -260 0 0 0.2 0.2 {}
T {load, 32 nA} 1710 330 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 2100 260 0 0 {name=xout VDD=VDDD VSS=VSS prefix=sg13g2_ }
C {lab_wire.sym} 1660 240 0 0 {name=l6 sig_type=std_logic lab=N3}
T {output, low in standby} 2040 300 0 0 0.2 0.2 {}
T {dump sink} 2300 -600 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 420 0 0 {name=MD l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {keeps the off
switches saturated} 2510 420 0 0 0.2 0.2 {}
