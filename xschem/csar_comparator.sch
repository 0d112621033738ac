v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -700 -420 -380 -420 {}
N -380 -420 220 -420 {}
N 220 -420 680 -420 {}
N 680 -420 1370 -420 {}
N 1370 -420 1620 -420 {}
N 1620 -420 1820 -420 {}
N 1820 -420 2070 -420 {}
N -700 540 220 540 {}
N 220 540 350 540 {}
N 350 540 480 540 {}
N 480 540 610 540 {}
N 610 540 740 540 {}
N 740 540 870 540 {}
N 870 540 1000 540 {}
N 1000 540 1130 540 {}
N 1130 540 1370 540 {}
N 1370 540 1820 540 {}
N -700 -350 -440 -350 {}
N -440 -350 620 -350 {}
N 620 -350 1560 -350 {}
N 1560 -350 2010 -350 {}
N 2010 -350 2140 -350 {}
N -700 460 160 460 {}
N 160 460 290 460 {}
N 290 460 420 460 {}
N 420 460 550 460 {}
N 550 460 680 460 {}
N 680 460 810 460 {}
N 810 460 940 460 {}
N 940 460 1070 460 {}
N 1070 460 1310 460 {}
N 1310 460 1760 460 {}
N 220 -420 220 -290 {}
N 220 -290 220 -270 {}
N 220 -240 240 -240 {}
N 240 -290 240 -240 {}
N 220 -290 240 -290 {}
N -700 -240 -380 -240 {}
N -380 -240 -320 -240 {}
N -320 -240 -100 -240 {}
N -100 -240 140 -240 {}
N 140 -240 180 -240 {}
N 220 370 220 390 {}
N 220 390 220 540 {}
N 220 340 240 340 {}
N 240 340 240 390 {}
N 220 390 240 390 {}
N 160 340 180 340 {}
N 160 340 160 460 {}
N 350 370 350 390 {}
N 350 390 350 540 {}
N 350 340 370 340 {}
N 370 340 370 390 {}
N 350 390 370 390 {}
N 290 340 310 340 {}
N 290 340 290 460 {}
N 480 370 480 390 {}
N 480 390 480 540 {}
N 480 340 500 340 {}
N 500 340 500 390 {}
N 480 390 500 390 {}
N 420 340 440 340 {}
N 420 340 420 460 {}
N 610 370 610 390 {}
N 610 390 610 540 {}
N 610 340 630 340 {}
N 630 340 630 390 {}
N 610 390 630 390 {}
N 550 340 570 340 {}
N 550 340 550 460 {}
N 740 370 740 390 {}
N 740 390 740 540 {}
N 740 340 760 340 {}
N 760 340 760 390 {}
N 740 390 760 390 {}
N 680 340 700 340 {}
N 680 340 680 460 {}
N 870 370 870 390 {}
N 870 390 870 540 {}
N 870 340 890 340 {}
N 890 340 890 390 {}
N 870 390 890 390 {}
N 810 340 830 340 {}
N 810 340 810 460 {}
N 1000 370 1000 390 {}
N 1000 390 1000 540 {}
N 1000 340 1020 340 {}
N 1020 340 1020 390 {}
N 1000 390 1020 390 {}
N 940 340 960 340 {}
N 940 340 940 460 {}
N 1130 370 1130 390 {}
N 1130 390 1130 540 {}
N 1130 340 1150 340 {}
N 1150 340 1150 390 {}
N 1130 390 1150 390 {}
N 1070 340 1090 340 {}
N 1070 340 1070 460 {}
N 220 -210 220 -160 {}
N 220 -160 220 40 {}
N 220 40 220 240 {}
N 220 240 220 310 {}
N 220 240 260 240 {}
N 260 240 350 240 {}
N 350 240 480 240 {}
N 480 240 610 240 {}
N 610 240 680 240 {}
N 680 240 740 240 {}
N 740 240 870 240 {}
N 870 240 1000 240 {}
N 1000 240 1130 240 {}
N 350 240 350 310 {}
N 480 240 480 310 {}
N 610 240 610 310 {}
N 740 240 740 310 {}
N 870 240 870 310 {}
N 1000 240 1000 310 {}
N 1130 240 1130 310 {}
N -320 -240 -320 -90 {}
N -100 -240 -100 -90 {}
N -320 -30 -320 40 {}
N -320 40 -100 40 {}
N -100 40 220 40 {}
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
N 1370 -420 1370 -290 {}
N 1370 -290 1370 -270 {}
N 1370 -240 1390 -240 {}
N 1390 -290 1390 -240 {}
N 1370 -290 1390 -290 {}
N 1370 370 1370 390 {}
N 1370 390 1370 540 {}
N 1370 340 1390 340 {}
N 1390 340 1390 390 {}
N 1370 390 1390 390 {}
N 1370 -210 1370 240 {}
N 1370 240 1370 310 {}
N 1310 340 1330 340 {}
N 1310 340 1310 460 {}
N 1820 -420 1820 -290 {}
N 1820 -290 1820 -270 {}
N 1820 -240 1840 -240 {}
N 1840 -290 1840 -240 {}
N 1820 -290 1840 -290 {}
N 1820 370 1820 390 {}
N 1820 390 1820 540 {}
N 1820 340 1840 340 {}
N 1840 340 1840 390 {}
N 1820 390 1840 390 {}
N 1820 -210 1820 240 {}
N 1820 240 1820 310 {}
N 1760 340 1780 340 {}
N 1760 340 1760 460 {}
N 680 -420 680 -290 {}
N 680 -290 680 -270 {}
N 680 -240 700 -240 {}
N 700 -290 700 -240 {}
N 680 -290 700 -290 {}
N 680 -210 680 240 {}
N 620 -240 640 -240 {}
N 620 -350 620 -240 {}
N 1620 -420 1620 -290 {}
N 1620 -290 1620 -270 {}
N 1620 -240 1640 -240 {}
N 1640 -290 1640 -240 {}
N 1620 -290 1640 -290 {}
N 1620 -210 1620 240 {}
N 1560 -240 1580 -240 {}
N 1560 -350 1560 -240 {}
N 2070 -420 2070 -290 {}
N 2070 -290 2070 -270 {}
N 2070 -240 2090 -240 {}
N 2090 -290 2090 -240 {}
N 2070 -290 2090 -290 {}
N 2070 -210 2070 240 {}
N 2010 -240 2030 -240 {}
N 2010 -350 2010 -240 {}
N 1130 240 1300 240 {}
N 1300 -240 1300 240 {}
N 1300 -240 1330 -240 {}
N 1370 240 1410 240 {}
N 1410 240 1620 240 {}
N 1620 240 1750 240 {}
N 1750 -240 1750 240 {}
N 1750 -240 1780 -240 {}
N 1820 240 1860 240 {}
N 1860 240 2070 240 {}
N 2070 240 2240 240 {}
N 2140 -350 2140 280 {}
N 2140 280 2240 280 {}
N 2360 260 2840 260 {}
N 2070 -420 3040 -420 {}
N 3040 -420 3240 -420 {}
N 3240 -420 3500 -420 {}
N 3500 -420 3660 -420 {}
N 3660 -420 3800 -420 {}
N 3800 -420 3980 -420 {}
N 1820 540 3240 540 {}
N 3240 540 3660 540 {}
N 3660 540 3980 540 {}
N 2980 -240 3000 -240 {}
N 3040 -240 3060 -240 {}
N 3060 -290 3060 -240 {}
N 3040 -290 3060 -290 {}
N 3040 -420 3040 -290 {}
N 3040 -290 3040 -270 {}
N 3040 -210 3040 365 {}
N 3040 365 3240 365 {}
N 3220 -340 3240 -340 {}
N 3280 -340 3300 -340 {}
N 3240 -310 3240 -300 {}
N 3240 -300 3240 -290 {}
N 3220 -260 3240 -260 {}
N 3280 -260 3300 -260 {}
N 3240 -230 3240 -220 {}
N 3240 -220 3240 -210 {}
N 3220 -180 3240 -180 {}
N 3280 -180 3300 -180 {}
N 3240 -150 3240 -140 {}
N 3240 -140 3240 -130 {}
N 3220 -100 3240 -100 {}
N 3280 -100 3300 -100 {}
N 3240 -70 3240 -60 {}
N 3240 -60 3240 -50 {}
N 3220 -20 3240 -20 {}
N 3280 -20 3300 -20 {}
N 3240 10 3240 20 {}
N 3240 20 3240 30 {}
N 3220 60 3240 60 {}
N 3280 60 3300 60 {}
N 3240 90 3240 100 {}
N 3240 100 3240 110 {}
N 3220 140 3240 140 {}
N 3280 140 3300 140 {}
N 3240 170 3240 180 {}
N 3240 180 3240 190 {}
N 3220 220 3240 220 {}
N 3280 220 3300 220 {}
N 3240 -420 3240 -390 {}
N 3240 -390 3240 -370 {}
N 3220 -390 3240 -390 {}
N 3220 -390 3220 -340 {}
N 3220 -340 3220 -260 {}
N 3220 -260 3220 -180 {}
N 3220 -180 3220 -100 {}
N 3220 -100 3220 -20 {}
N 3220 -20 3220 60 {}
N 3220 60 3220 140 {}
N 3220 140 3220 220 {}
N 3220 220 3220 310 {}
N 3300 -340 3300 -260 {}
N 3300 -260 3300 -180 {}
N 3300 -180 3300 -100 {}
N 3300 -100 3300 -20 {}
N 3300 -20 3300 60 {}
N 3300 60 3300 100 {}
N 3300 100 3300 140 {}
N 3300 140 3300 220 {}
N 3300 220 3300 265 {}
N 3240 250 3240 265 {}
N 3240 265 3240 280 {}
N 3240 265 3300 265 {}
N 3220 310 3240 310 {}
N 3240 340 3240 365 {}
N 3240 365 3240 390 {}
N 3280 310 3320 310 {}
N 3320 310 3620 310 {}
N 3320 310 3320 365 {}
N 3240 365 3320 365 {}
N 3240 420 3260 420 {}
N 3260 420 3260 470 {}
N 3240 470 3260 470 {}
N 3240 450 3240 470 {}
N 3240 470 3240 540 {}
N 3180 420 3200 420 {}
N 3180 420 3180 460 {}
N 1760 460 3180 460 {}
N 3440 -240 3460 -240 {}
N 3500 -240 3520 -240 {}
N 3520 -290 3520 -240 {}
N 3500 -290 3520 -290 {}
N 3500 -420 3500 -290 {}
N 3500 -290 3500 -270 {}
N 3500 -210 3500 100 {}
N 3300 100 3500 100 {}
N 3500 100 3620 100 {}
N 3660 100 3680 100 {}
N 3680 50 3680 100 {}
N 3660 50 3680 50 {}
N 3660 -420 3660 50 {}
N 3660 50 3660 70 {}
N 3660 130 3660 200 {}
N 3660 200 3660 280 {}
N 3660 310 3680 310 {}
N 3680 310 3680 380 {}
N 3660 340 3660 540 {}
N 3840 -240 3860 -240 {}
N 3780 -240 3800 -240 {}
N 3780 -290 3780 -240 {}
N 3780 -290 3800 -290 {}
N 3800 -420 3800 -290 {}
N 3800 -290 3800 -270 {}
N 3800 -210 3800 200 {}
N 3660 200 3800 200 {}
N 3800 200 3920 200 {}
N 140 -240 140 -190 {}
N 180 -160 220 -160 {}
N 140 -130 140 -90 {}
N 140 -160 120 -160 {}
N 120 -160 120 -90 {}
T {============================================================
csar_comparator  integrating current comparator and dump holder
============================================================} -700 -800 0 0 0.35 0.35 {}
T {COMP integrates the difference of held and DAC currents; DEC is high when COMP falls.} -700 -700 0 0 0.25 0.25 {}
T {Stage 1 runs at 256 nA in both phases, so its trip voltage does not move when RST falls.} -700 -680 0 0 0.25 0.25 {}
C {iopin.sym} -700 -240 0 1 {name=p1 lab=COMP}
C {iopin.sym} 3920 200 0 0 {name=p2 lab=DUMP}
C {ipin.sym} -700 -60 0 0 {name=p3 lab=RST}
C {ipin.sym} -700 -350 0 0 {name=p4 lab=EN}
C {opin.sym} 2840 260 0 0 {name=p5 lab=DEC}
C {ipin.sym} -700 460 0 0 {name=p6 lab=VBN}
C {iopin.sym} -700 -420 0 1 {name=p7 lab=VDDA}
C {iopin.sym} -700 -500 0 1 {name=p8 lab=VDDD}
C {iopin.sym} -700 540 0 1 {name=p9 lab=VSS}
T {logic supply of xir and xout} -640 -530 0 0 0.2 0.2 {}
T {stage 1, reset and clamp} -40 -600 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -240 0 0 {name=MP1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {input, trip at
VDDA less 0.41 V} 310 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 340 0 0 {name=MN1A l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 330 340 0 0 {name=MN1B l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 340 0 0 {name=MN1C l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 590 340 0 0 {name=MN1D l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 340 0 0 {name=MN1E l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 340 0 0 {name=MN1F l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 340 0 0 {name=MN1G l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1110 340 0 0 {name=MN1H l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {load, 8 x 32 nA} 1200 330 0 0 0.2 0.2 {}
C {lab_wire.sym} 260 240 0 0 {name=l1 sig_type=std_logic lab=N1}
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
T {standby ties} 600 -600 0 0 0.3 0.3 {layer=4}
T {With EN low the sources are off, so every stage node is pulled to VDDA.} 600 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -270 0 0 {name=MTC l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {long, little
leakage on COMP} -290 -310 0 0 0.2 0.2 {}
T {stages 2 and 3} 1300 -600 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 -240 0 0 {name=MP2 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 340 0 0 {name=MN2 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -240 0 0 {name=MP3 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 340 0 0 {name=MN3 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 -240 0 0 {name=MT1 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -240 0 0 {name=MT2 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2050 -240 0 0 {name=MT3 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_wire.sym} 1410 240 0 0 {name=l5 sig_type=std_logic lab=N2}
T {one eighth of
stage 1 density} 1460 -270 0 0 0.2 0.2 {}
T {load, 32 nA} 1460 330 0 0 0.2 0.2 {}
T {as stage 2} 1910 -260 0 0 0.2 0.2 {}
T {load, 32 nA} 1910 330 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 2300 260 0 0 {name=xout VDD=VDDD VSS=VSS prefix=sg13g2_ }
C {lab_wire.sym} 1860 240 0 0 {name=l6 sig_type=std_logic lab=N3}
T {output, low in standby} 2240 300 0 0 0.2 0.2 {}
T {dump holder} 3000 -600 0 0 0.3 0.3 {layer=4}
T {DUMP sits one PMOS drop above HG, at the trip voltage of stage 1.} 3000 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3020 -240 0 0 {name=MHTG l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2980 -240 0 0 {name=l7 sig_type=std_logic lab=EN}
C {sg13g2_pr/sg13_lv_pmos.sym} 3260 -340 0 1 {name=MHR1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_wire.sym} 3240 -300 0 1 {name=l8 sig_type=std_logic lab=HR1}
C {sg13g2_pr/sg13_lv_pmos.sym} 3260 -260 0 1 {name=MHR2 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_wire.sym} 3240 -220 0 1 {name=l9 sig_type=std_logic lab=HR2}
C {sg13g2_pr/sg13_lv_pmos.sym} 3260 -180 0 1 {name=MHR3 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_wire.sym} 3240 -140 0 1 {name=l10 sig_type=std_logic lab=HR3}
C {sg13g2_pr/sg13_lv_pmos.sym} 3260 -100 0 1 {name=MHR4 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_wire.sym} 3240 -60 0 1 {name=l11 sig_type=std_logic lab=HR4}
C {sg13g2_pr/sg13_lv_pmos.sym} 3260 -20 0 1 {name=MHR5 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_wire.sym} 3240 20 0 1 {name=l12 sig_type=std_logic lab=HR5}
C {sg13g2_pr/sg13_lv_pmos.sym} 3260 60 0 1 {name=MHR6 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_wire.sym} 3240 100 0 1 {name=l13 sig_type=std_logic lab=HR6}
C {sg13g2_pr/sg13_lv_pmos.sym} 3260 140 0 1 {name=MHR7 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_wire.sym} 3240 180 0 1 {name=l14 sig_type=std_logic lab=HR7}
C {sg13g2_pr/sg13_lv_pmos.sym} 3260 220 0 1 {name=MHR8 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {replica of MP1 in reset
at one eighth of its
current, eight in series
as one device eight
times as long} 3320 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3260 310 0 1 {name=MHG l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_wire.sym} 3540 310 0 0 {name=l15 sig_type=std_logic lab=HG}
T {drop from HT to HG} 3340 325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3220 420 0 0 {name=MHN l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {32 nA, as one
stage 1 load} 3340 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3480 -240 0 0 {name=MHTT l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3440 -240 0 0 {name=l16 sig_type=std_logic lab=EN}
C {lab_wire.sym} 3540 100 0 0 {name=l17 sig_type=std_logic lab=HT}
T {standby ties} 3540 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3640 100 0 0 {name=MHB l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {about 130 nA, so
the holder never
starves} 3680 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3640 310 0 0 {name=MHC l=0.5u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3680 380 0 1 {name=l18 sig_type=std_logic lab=VDDA}
T {common gate, takes
all the dump current} 3760 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3820 -240 0 1 {name=MHTD l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3860 -240 0 1 {name=l19 sig_type=std_logic lab=EN}
T {clamp, minimum width for
little load on COMP, 0.5 um
long for little leakage} 240 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -160 0 1 {name=MCL l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 -90 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 -90 0 0 {name=l21 sig_type=std_logic lab=VDDA}
