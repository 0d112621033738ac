v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -1250 -560 -980 -560 {}
N -980 -560 -780 -560 {}
N -780 -560 -420 -560 {}
N -420 -560 420 -560 {}
N 420 -560 850 -560 {}
N 850 -560 1020 -560 {}
N 1020 -560 1280 -560 {}
N 1280 -560 1520 -560 {}
N 1520 -560 1730 -560 {}
N 1730 -560 2070 -560 {}
N 2070 -560 2320 -560 {}
N 2320 -560 2670 -560 {}
N 2670 -560 3350 -560 {}
N -1250 580 -980 580 {}
N -980 580 -780 580 {}
N -780 580 -230 580 {}
N -230 580 20 580 {}
N 20 580 420 580 {}
N 420 580 1150 580 {}
N 1150 580 2070 580 {}
N 2070 580 2670 580 {}
N 2670 580 2870 580 {}
N 2870 580 3170 580 {}
N 3170 580 3350 580 {}
N -980 -560 -980 210 {}
N -980 210 -980 230 {}
N -980 260 -960 260 {}
N -960 210 -960 260 {}
N -980 210 -960 210 {}
N -980 450 -980 470 {}
N -980 470 -980 580 {}
N -980 420 -960 420 {}
N -960 420 -960 470 {}
N -980 470 -960 470 {}
N -980 290 -980 340 {}
N -980 340 -980 390 {}
N -1040 260 -1020 260 {}
N -1040 260 -1040 340 {}
N -1040 340 -1040 420 {}
N -1040 420 -1020 420 {}
N -780 -560 -780 210 {}
N -780 210 -780 230 {}
N -780 260 -760 260 {}
N -760 210 -760 260 {}
N -780 210 -760 210 {}
N -780 450 -780 470 {}
N -780 470 -780 580 {}
N -780 420 -760 420 {}
N -760 420 -760 470 {}
N -780 470 -760 470 {}
N -780 290 -780 340 {}
N -780 340 -780 390 {}
N -840 260 -820 260 {}
N -840 260 -840 340 {}
N -840 340 -840 420 {}
N -840 420 -820 420 {}
N -1250 340 -1040 340 {}
N -980 340 -880 340 {}
N -880 340 -840 340 {}
N -780 340 -680 340 {}
N -420 -560 -420 110 {}
N -420 170 -420 220 {}
N -420 220 -420 520 {}
N -440 140 -420 140 {}
N -440 140 -440 190 {}
N -230 330 -230 370 {}
N -230 370 -230 390 {}
N -230 450 -230 470 {}
N -230 470 -230 580 {}
N -230 420 -210 420 {}
N -210 420 -210 470 {}
N -230 470 -210 470 {}
N -230 300 -210 300 {}
N -210 300 -210 420 {}
N -290 300 -270 300 {}
N -290 300 -290 420 {}
N -290 420 -290 520 {}
N -290 420 -270 420 {}
N -230 220 -230 270 {}
N -420 220 -230 220 {}
N 20 330 20 370 {}
N 20 370 20 390 {}
N 20 450 20 470 {}
N 20 470 20 580 {}
N 20 420 40 420 {}
N 40 420 40 470 {}
N 20 470 40 470 {}
N 20 300 40 300 {}
N 40 300 40 420 {}
N -40 300 -20 300 {}
N -40 300 -40 420 {}
N -40 420 -40 520 {}
N -40 420 -20 420 {}
N 20 140 20 270 {}
N -380 140 20 140 {}
N 20 140 120 140 {}
N -420 520 -290 520 {}
N -290 520 -120 520 {}
N -120 520 -40 520 {}
N -40 520 360 520 {}
N 360 520 1090 520 {}
N 1090 520 2010 520 {}
N 420 330 420 370 {}
N 420 370 420 390 {}
N 420 450 420 470 {}
N 420 470 420 580 {}
N 420 420 440 420 {}
N 440 420 440 470 {}
N 420 470 440 470 {}
N 420 300 440 300 {}
N 440 300 440 420 {}
N 360 300 380 300 {}
N 360 300 360 420 {}
N 360 420 360 520 {}
N 360 420 380 420 {}
N 420 -560 420 -500 {}
N 420 -500 420 -480 {}
N 420 -450 440 -450 {}
N 440 -500 440 -450 {}
N 420 -500 440 -500 {}
N 420 -310 440 -310 {}
N 440 -450 440 -310 {}
N 420 -420 420 -380 {}
N 420 -380 420 -340 {}
N 360 -450 380 -450 {}
N 360 -310 380 -310 {}
N 420 -280 420 -200 {}
N 420 -200 420 -40 {}
N 420 -40 420 270 {}
N 850 -560 850 -150 {}
N 850 -90 850 -40 {}
N 420 -40 850 -40 {}
N 850 -40 900 -40 {}
N 900 -40 900 60 {}
N 900 60 980 60 {}
N 1320 60 1340 60 {}
N 1020 90 1020 120 {}
N 1020 120 1120 120 {}
N 1120 120 1150 120 {}
N 1150 120 1280 120 {}
N 1280 90 1280 120 {}
N 1020 60 1040 60 {}
N 1040 60 1040 100 {}
N 1260 60 1280 60 {}
N 1260 60 1260 100 {}
N 1150 120 1150 180 {}
N 1090 210 1110 210 {}
N 1150 330 1150 370 {}
N 1150 370 1150 390 {}
N 1150 450 1150 470 {}
N 1150 470 1150 580 {}
N 1150 420 1170 420 {}
N 1170 420 1170 470 {}
N 1150 470 1170 470 {}
N 1150 300 1170 300 {}
N 1170 300 1170 420 {}
N 1090 300 1110 300 {}
N 1090 300 1090 420 {}
N 1090 420 1090 520 {}
N 1090 420 1110 420 {}
N 1150 240 1150 265 {}
N 1150 265 1150 270 {}
N 1150 210 1170 210 {}
N 1170 210 1170 300 {}
N 1020 -560 1020 -290 {}
N 1020 -290 1020 -270 {}
N 1020 -240 1040 -240 {}
N 1040 -290 1040 -240 {}
N 1020 -290 1040 -290 {}
N 1020 -100 1040 -100 {}
N 1040 -150 1040 -100 {}
N 1020 -150 1040 -150 {}
N 1020 -210 1020 -190 {}
N 1020 -190 1020 -150 {}
N 1020 -150 1020 -130 {}
N 960 -100 980 -100 {}
N 960 -100 960 -50 {}
N 960 -50 1020 -50 {}
N 960 -240 980 -240 {}
N 960 -240 960 -190 {}
N 960 -190 1020 -190 {}
N 1280 -560 1280 -290 {}
N 1280 -290 1280 -270 {}
N 1260 -240 1280 -240 {}
N 1260 -290 1260 -240 {}
N 1260 -290 1280 -290 {}
N 1260 -100 1280 -100 {}
N 1260 -150 1260 -100 {}
N 1260 -150 1280 -150 {}
N 1280 -210 1280 -190 {}
N 1280 -190 1280 -150 {}
N 1280 -150 1280 -130 {}
N 1320 -100 1340 -100 {}
N 1340 -100 1340 -50 {}
N 1280 -50 1340 -50 {}
N 1320 -240 1340 -240 {}
N 1340 -240 1340 -190 {}
N 1280 -190 1340 -190 {}
N 1020 -70 1020 -50 {}
N 1020 -50 1020 0 {}
N 1020 0 1020 30 {}
N 1280 -70 1280 -50 {}
N 1280 -50 1280 0 {}
N 1280 0 1280 30 {}
N 1280 0 1480 0 {}
N 1520 30 1520 60 {}
N 1520 60 1520 90 {}
N 1460 120 1480 120 {}
N 1520 150 1520 180 {}
N 1520 120 1540 120 {}
N 1540 120 1540 180 {}
N 1520 180 1540 180 {}
N 1520 0 1540 0 {}
N 1540 -50 1540 0 {}
N 1520 -50 1540 -50 {}
N 1520 -560 1520 -350 {}
N 1520 -350 1520 -330 {}
N 1520 -300 1540 -300 {}
N 1540 -350 1540 -300 {}
N 1520 -350 1540 -350 {}
N 1460 -300 1480 -300 {}
N 1460 -300 1460 -250 {}
N 1460 -250 1520 -250 {}
N 1520 -270 1520 -250 {}
N 1520 -250 1520 -150 {}
N 1520 -150 1520 -50 {}
N 1520 -50 1520 -30 {}
N 1520 -150 1730 -150 {}
N 1730 -150 1850 -150 {}
N 1730 -560 1730 -350 {}
N 1730 -350 1730 -330 {}
N 1710 -300 1730 -300 {}
N 1710 -350 1710 -300 {}
N 1710 -350 1730 -350 {}
N 1730 -270 1730 -150 {}
N 1770 -300 1790 -300 {}
N 2070 -560 2070 -350 {}
N 2070 -350 2070 -330 {}
N 2070 -300 2090 -300 {}
N 2090 -350 2090 -300 {}
N 2070 -350 2090 -350 {}
N 2070 -160 2090 -160 {}
N 2090 -300 2090 -160 {}
N 2070 -270 2070 -200 {}
N 2070 -200 2070 -190 {}
N 2010 -300 2030 -300 {}
N 2010 -300 2010 -160 {}
N 2010 -160 2010 -60 {}
N 2010 -60 2070 -60 {}
N 2010 -160 2030 -160 {}
N 2070 -130 2070 -60 {}
N 2070 -60 2070 0 {}
N 2070 0 2070 150 {}
N 2010 180 2030 180 {}
N 2070 330 2070 370 {}
N 2070 370 2070 390 {}
N 2070 450 2070 470 {}
N 2070 470 2070 580 {}
N 2070 420 2090 420 {}
N 2090 420 2090 470 {}
N 2070 470 2090 470 {}
N 2070 300 2090 300 {}
N 2090 300 2090 420 {}
N 2010 300 2030 300 {}
N 2010 300 2010 420 {}
N 2010 420 2010 520 {}
N 2010 420 2030 420 {}
N 2070 210 2070 265 {}
N 2070 265 2070 270 {}
N 2070 180 2090 180 {}
N 2090 180 2090 300 {}
N 2070 0 2320 0 {}
N 2320 0 2420 0 {}
N 2320 -560 2320 -350 {}
N 2320 -350 2320 -330 {}
N 2300 -300 2320 -300 {}
N 2300 -350 2300 -300 {}
N 2300 -350 2320 -350 {}
N 2320 -270 2320 0 {}
N 2360 -300 2380 -300 {}
N 2670 -560 2670 -350 {}
N 2670 -350 2670 -330 {}
N 2670 -300 2690 -300 {}
N 2690 -350 2690 -300 {}
N 2670 -350 2690 -350 {}
N 2670 -160 2690 -160 {}
N 2690 -300 2690 -160 {}
N 2670 -270 2670 -210 {}
N 2670 -210 2670 -190 {}
N 2610 -300 2630 -300 {}
N 2610 -160 2630 -160 {}
N 2670 -130 2670 100 {}
N 2670 100 2670 200 {}
N 2670 200 2670 360 {}
N 2670 360 2670 390 {}
N 2610 420 2630 420 {}
N 2610 360 2610 420 {}
N 2610 360 2670 360 {}
N 2670 450 2670 470 {}
N 2670 470 2670 580 {}
N 2670 420 2690 420 {}
N 2690 420 2690 470 {}
N 2670 470 2690 470 {}
N 2870 200 2870 270 {}
N 2670 200 2870 200 {}
N 2870 330 2870 365 {}
N 2870 365 2870 390 {}
N 2870 450 2870 470 {}
N 2870 470 2870 580 {}
N 2870 420 2890 420 {}
N 2890 420 2890 470 {}
N 2870 470 2890 470 {}
N 2870 300 2890 300 {}
N 2890 300 2890 420 {}
N 2810 300 2830 300 {}
N 2810 420 2830 420 {}
N 2670 100 3050 100 {}
N 3170 200 3170 270 {}
N 3170 200 3300 200 {}
N 3170 330 3170 365 {}
N 3170 365 3170 390 {}
N 3170 450 3170 470 {}
N 3170 470 3170 580 {}
N 3170 420 3190 420 {}
N 3190 420 3190 470 {}
N 3170 470 3190 470 {}
N 3170 300 3190 300 {}
N 3190 300 3190 420 {}
N 3110 300 3130 300 {}
N 3110 420 3130 420 {}
T {============================================================
csar_bias  gate lines from the unit current
============================================================} -1250 -900 0 0 0.35 0.35 {}
C {iopin.sym} 120 140 0 0 {name=p1 lab=IUNIT}
C {ipin.sym} -1250 340 0 0 {name=p2 lab=EN}
C {opin.sym} 1850 -150 0 0 {name=p3 lab=VBP}
C {opin.sym} 2420 0 0 0 {name=p4 lab=VBPC}
C {opin.sym} 3050 100 0 0 {name=p5 lab=VBN}
C {opin.sym} 3300 200 0 0 {name=p6 lab=VBNC}
C {iopin.sym} -1250 -560 0 1 {name=p7 lab=VDDA}
C {iopin.sym} -1250 580 0 1 {name=p8 lab=VSS}
T {enable} -1100 -420 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1000 260 0 0 {name=MPE0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 420 0 0 {name=MNE0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 260 0 0 {name=MPE1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 420 0 0 {name=MNE1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} -880 340 0 0 {name=l1 sig_type=std_logic lab=ENB}
C {lab_wire.sym} -680 340 0 0 {name=l2 sig_type=std_logic lab=ENI}
T {EN inverse and
its copy ENI} -1100 480 0 0 0.2 0.2 {}
T {IUNIT input} -460 -420 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 140 0 1 {name=MF l=4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -440 190 0 0 {name=l3 sig_type=std_logic lab=VSS}
T {follower from IUNIT
to NG, 16 nA} -660 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -250 300 0 0 {name=MTIB l=1u w=1u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -250 420 0 0 {name=MBIB l=16u w=0.5u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} -230 370 0 0 {name=l4 sig_type=std_logic lab=NIBM}
T {follower bias, 16 nA} -330 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MT0 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 420 0 0 {name=MB0 l=16u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 20 370 0 0 {name=l5 sig_type=std_logic lab=NM0}
T {composite diode,
MT0 on MB0} -80 600 0 0 0.2 0.2 {}
C {lab_wire.sym} -120 520 0 0 {name=l6 sig_type=std_logic lab=NG}
T {1:16 copy} 470 160 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=MT1 l=1u w=1u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 420 0 0 {name=MB1 l=16u w=0.5u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 420 370 0 0 {name=l7 sig_type=std_logic lab=NR}
T {sixteen copies} 320 600 0 0 0.2 0.2 {}
T {PMOS reference} 560 -500 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -450 0 0 {name=MPU l=16u w=1.5u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -310 0 0 {name=MPC l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 360 -450 0 0 {name=l8 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 360 -310 0 0 {name=l9 sig_type=std_logic lab=VBPC}
T {sixteen DAC
unit replicas} 510 -470 0 0 0.2 0.2 {}
T {reference cascode,
as bit 4} 510 -330 0 0 0.2 0.2 {}
C {lab_wire.sym} 420 -200 1 0 {name=l10 sig_type=std_logic lab=REF}
C {lab_wire.sym} 420 -380 0 0 {name=l11 sig_type=std_logic lab=RB}
C {sg13g2_pr/cap_cmim.sym} 850 -120 2 1 {name=CC[4:0] model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
T {compensation, 12 pF:
REF dominant} 560 -100 0 0 0.2 0.2 {}
T {gate-line helper} 940 -500 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 60 0 0 {name=MH0 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 60 0 1 {name=MH1 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 60 0 1 {name=l12 sig_type=std_logic lab=IUNIT}
C {lab_pin.sym} 1040 100 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1260 100 0 0 {name=l14 sig_type=std_logic lab=VSS}
T {helper pair, 8 nA tail} 1040 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1130 210 0 0 {name=MSHT l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1090 210 0 0 {name=l15 sig_type=std_logic lab=ENI}
C {lab_wire.sym} 1120 120 0 0 {name=l16 sig_type=std_logic lab=HS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1130 300 0 0 {name=MTHT l=1u w=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1130 420 0 0 {name=MBHT l=16u w=0.5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 1150 370 0 0 {name=l17 sig_type=std_logic lab=NHTM}
C {lab_wire.sym} 1150 265 0 0 {name=l18 sig_type=std_logic lab=NHT}
T {tail, 8 nA} 1050 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -100 0 0 {name=MLA0 l=0.6u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -240 0 0 {name=MLA1 l=16u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -100 0 1 {name=MLF0 l=0.6u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -240 0 1 {name=MLF1 l=16u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_wire.sym} 1020 0 0 0 {name=l19 sig_type=std_logic lab=HA}
C {lab_wire.sym} 1280 0 0 0 {name=l20 sig_type=std_logic lab=F}
C {lab_wire.sym} 1020 -150 0 0 {name=l21 sig_type=std_logic lab=HAM}
C {lab_wire.sym} 1280 -150 0 0 {name=l22 sig_type=std_logic lab=FM}
T {unit device and follower replica
in series on each side} 1060 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MPF l=0.6u w=0.15u ng=1 m=24 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 120 0 0 {name=MSP l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 1520 60 0 0 {name=l23 sig_type=std_logic lab=NF}
C {lab_pin.sym} 1460 120 0 0 {name=l24 sig_type=std_logic lab=ENI}
C {lab_pin.sym} 1520 180 0 1 {name=l25 sig_type=std_logic lab=VSS}
T {gate-line follower,
24 replicas,
body on VBP} 1610 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -300 0 0 {name=MPD l=16u w=6u ng=1 m=6 model=sg13_lv_pmos spiceprefix=X}
T {pull-up, 24
unit areas} 1560 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 -300 0 1 {name=MPP0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1790 -300 0 1 {name=l26 sig_type=std_logic lab=ENI}
T {cascode line} 1990 -500 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2050 -300 0 0 {name=MCB0 l=12.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2050 -160 0 0 {name=MCB1 l=12.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_wire.sym} 2070 -200 0 0 {name=l27 sig_type=std_logic lab=NCB}
C {sg13g2_pr/sg13_lv_nmos.sym} 2050 180 0 0 {name=MSVC l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2010 180 0 0 {name=l28 sig_type=std_logic lab=ENI}
C {sg13g2_pr/sg13_lv_nmos.sym} 2050 300 0 0 {name=MTVC l=1u w=1u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2050 420 0 0 {name=MBVC l=16u w=0.5u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 2070 370 0 0 {name=l29 sig_type=std_logic lab=NVCM}
C {lab_wire.sym} 2070 265 0 0 {name=l30 sig_type=std_logic lab=NVC}
T {diode stack,
16 nA} 2110 -250 0 0 0.2 0.2 {}
T {16 nA} 1970 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 -300 0 1 {name=MPP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 -300 0 1 {name=l31 sig_type=std_logic lab=ENI}
T {NMOS lines} 2600 -500 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2650 -300 0 0 {name=MPN l=16u w=1.5u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2650 -160 0 0 {name=MPNC l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2610 -300 0 0 {name=l32 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2610 -160 0 0 {name=l33 sig_type=std_logic lab=VBPC}
C {lab_wire.sym} 2670 -210 0 0 {name=l34 sig_type=std_logic lab=NBL}
C {sg13g2_pr/sg13_lv_nmos.sym} 2650 420 0 0 {name=MNB l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {eight units, 32 nA} 2760 -330 0 0 0.2 0.2 {}
T {VBN diode} 2760 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2850 300 0 0 {name=MNP0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2850 420 0 0 {name=MNP1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 2870 365 0 0 {name=l35 sig_type=std_logic lab=NP0}
C {lab_pin.sym} 2810 300 0 0 {name=l36 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2810 420 0 0 {name=l37 sig_type=std_logic lab=ENB}
T {pull-down} 2900 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3150 300 0 0 {name=MNP2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3150 420 0 0 {name=MNP3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 3170 365 0 0 {name=l38 sig_type=std_logic lab=NP2}
C {lab_pin.sym} 3110 300 0 0 {name=l39 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 3110 420 0 0 {name=l40 sig_type=std_logic lab=VDDA}
T {VBNC: held at VSS; the memory
regulates its own cascode} 3200 215 0 0 0.25 0.25 {}
