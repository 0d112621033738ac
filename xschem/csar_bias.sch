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
N 2070 -560 2420 -560 {}
N 2420 -560 2520 -560 {}
N 2520 -560 2840 -560 {}
N 2840 -560 2960 -560 {}
N 2960 -560 3110 -560 {}
N 3110 -560 3320 -560 {}
N 3320 -560 3620 -560 {}
N 3620 -560 3820 -560 {}
N 3820 -560 4170 -560 {}
N 4170 -560 4850 -560 {}
N -1250 580 -980 580 {}
N -980 580 -780 580 {}
N -780 580 -230 580 {}
N -230 580 20 580 {}
N 20 580 420 580 {}
N 420 580 1150 580 {}
N 1150 580 2070 580 {}
N 2070 580 3320 580 {}
N 3320 580 3620 580 {}
N 3620 580 4170 580 {}
N 4170 580 4370 580 {}
N 4370 580 4670 580 {}
N 4670 580 4850 580 {}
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
N 2070 0 2420 0 {}
N 2420 0 2520 0 {}
N 2520 0 2620 0 {}
N 2520 -560 2520 -350 {}
N 2520 -350 2520 -330 {}
N 2500 -300 2520 -300 {}
N 2500 -350 2500 -300 {}
N 2500 -350 2520 -350 {}
N 2520 -270 2520 0 {}
N 2560 -300 2580 -300 {}
N 4170 -560 4170 -350 {}
N 4170 -350 4170 -330 {}
N 4170 -300 4190 -300 {}
N 4190 -350 4190 -300 {}
N 4170 -350 4190 -350 {}
N 4170 -160 4190 -160 {}
N 4190 -300 4190 -160 {}
N 4170 -270 4170 -210 {}
N 4170 -210 4170 -190 {}
N 4110 -300 4130 -300 {}
N 4110 -160 4130 -160 {}
N 4170 -130 4170 100 {}
N 4170 100 4170 200 {}
N 4170 200 4170 360 {}
N 4170 360 4170 390 {}
N 4110 420 4130 420 {}
N 4110 360 4110 420 {}
N 4110 360 4170 360 {}
N 4170 450 4170 470 {}
N 4170 470 4170 580 {}
N 4170 420 4190 420 {}
N 4190 420 4190 470 {}
N 4170 470 4190 470 {}
N 4370 200 4370 270 {}
N 4170 200 4370 200 {}
N 4370 330 4370 365 {}
N 4370 365 4370 390 {}
N 4370 450 4370 470 {}
N 4370 470 4370 580 {}
N 4370 420 4390 420 {}
N 4390 420 4390 470 {}
N 4370 470 4390 470 {}
N 4370 300 4390 300 {}
N 4390 300 4390 420 {}
N 4310 300 4330 300 {}
N 4310 420 4330 420 {}
N 4170 100 4550 100 {}
N 4670 200 4670 270 {}
N 4670 200 4800 200 {}
N 4670 330 4670 365 {}
N 4670 365 4670 390 {}
N 4670 450 4670 470 {}
N 4670 470 4670 580 {}
N 4670 420 4690 420 {}
N 4690 420 4690 470 {}
N 4670 470 4690 470 {}
N 4670 300 4690 300 {}
N 4690 300 4690 420 {}
N 4610 300 4630 300 {}
N 4610 420 4630 420 {}
N 2420 -560 2420 -60 {}
N 2840 -560 2840 20 {}
N 2840 80 2960 80 {}
N 2960 80 3320 80 {}
N 2960 -560 2960 -350 {}
N 2960 -350 2960 -330 {}
N 2960 -300 2980 -300 {}
N 2980 -350 2980 -300 {}
N 2960 -350 2980 -350 {}
N 2960 -270 2960 80 {}
N 3110 -560 3110 -350 {}
N 3110 -350 3110 -330 {}
N 3110 -300 3130 -300 {}
N 3130 -350 3130 -300 {}
N 3110 -350 3130 -350 {}
N 3110 -270 3110 -110 {}
N 3110 -110 3320 -110 {}
N 3320 -270 3320 -110 {}
N 3620 -270 3620 -90 {}
N 3380 -300 3380 -90 {}
N 3320 -560 3320 -350 {}
N 3320 -350 3320 -330 {}
N 3300 -300 3320 -300 {}
N 3300 -350 3300 -300 {}
N 3300 -350 3320 -350 {}
N 3320 -110 3320 -90 {}
N 3320 -90 3320 -70 {}
N 3320 -70 3320 -50 {}
N 3300 -20 3320 -20 {}
N 3300 -70 3300 -20 {}
N 3300 -70 3320 -70 {}
N 3360 -300 3380 -300 {}
N 3380 -300 3580 -300 {}
N 3320 -90 3380 -90 {}
N 3360 -20 3380 -20 {}
N 3380 -20 3580 -20 {}
N 3380 -20 3380 40 {}
N 3320 40 3380 40 {}
N 3320 10 3320 40 {}
N 3320 40 3320 80 {}
N 3320 80 3320 150 {}
N 3320 210 3320 265 {}
N 3320 265 3320 270 {}
N 3320 330 3320 370 {}
N 3320 370 3320 390 {}
N 3320 450 3320 470 {}
N 3320 470 3320 580 {}
N 3320 420 3340 420 {}
N 3340 420 3340 470 {}
N 3320 470 3340 470 {}
N 3320 300 3340 300 {}
N 3340 300 3340 420 {}
N 3320 180 3340 180 {}
N 3340 180 3340 300 {}
N 3260 300 3280 300 {}
N 3260 300 3260 420 {}
N 3260 420 3260 520 {}
N 3260 420 3280 420 {}
N 2010 520 3260 520 {}
N 3620 -560 3620 -350 {}
N 3620 -350 3620 -330 {}
N 3620 -300 3640 -300 {}
N 3640 -350 3640 -300 {}
N 3620 -350 3640 -350 {}
N 3620 -90 3620 -70 {}
N 3620 -70 3620 -50 {}
N 3620 -20 3640 -20 {}
N 3640 -70 3640 -20 {}
N 3620 -70 3640 -70 {}
N 3620 10 3620 580 {}
N 3620 -90 3820 -90 {}
N 3820 -90 3960 -90 {}
N 3820 -560 3820 -350 {}
N 3820 -350 3820 -330 {}
N 3800 -300 3820 -300 {}
N 3800 -350 3800 -300 {}
N 3800 -350 3820 -350 {}
N 3820 -270 3820 -90 {}
N 3860 -300 3880 -300 {}
T {============================================================
csar_bias  gate lines from the unit current
============================================================} -1250 -900 0 0 0.35 0.35 {}
C {iopin.sym} 120 140 0 0 {name=p1 lab=IUNIT}
C {ipin.sym} -1250 340 0 0 {name=p2 lab=EN}
C {opin.sym} 1850 -150 0 0 {name=p3 lab=VBP}
C {opin.sym} 2620 0 0 0 {name=p4 lab=VBPC}
C {opin.sym} 3960 -90 0 0 {name=p9 lab=VBPCD}
C {opin.sym} 4550 100 0 0 {name=p5 lab=VBN}
C {opin.sym} 4800 200 0 0 {name=p6 lab=VBNC}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 2540 -300 0 1 {name=MPP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2580 -300 0 1 {name=l31 sig_type=std_logic lab=ENI}
C {sg13g2_pr/cap_cmim.sym} 2420 -30 2 1 {name=CPC model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
T {holds VBPC against the
kicks that COMP puts on it
through the memory's
cascodes} 2200 -150 0 0 0.2 0.2 {}
T {driver cascode line} 3120 -500 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 2840 50 2 1 {name=CG model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
T {holds VGC against the
gate-source capacitance
of MRF} 2620 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 -300 0 0 {name=MPP3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 -300 0 0 {name=l41 sig_type=std_logic lab=ENI}
C {sg13g2_pr/sg13_lv_pmos.sym} 3090 -300 0 0 {name=MPP4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3070 -300 0 0 {name=l42 sig_type=std_logic lab=ENI}
T {standby ties} 3000 -400 0 0 0.2 0.2 {}
C {lab_wire.sym} 3250 -110 0 0 {name=l43 sig_type=std_logic lab=VBPR}
C {lab_wire.sym} 3200 80 0 0 {name=l44 sig_type=std_logic lab=VGC}
C {sg13g2_pr/sg13_lv_pmos.sym} 3340 -300 0 1 {name=MRS l=25u w=0.15u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
T {VBPC stack replica, one device
as long as the stack, so no
node floats in standby; two
in parallel, 32 nA} 3400 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3340 -20 0 1 {name=MRG l=0.5u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {gate drop, at the
density of MRF} 3400 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 180 0 0 {name=MSRG l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3280 180 0 0 {name=l46 sig_type=std_logic lab=ENI}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 300 0 0 {name=MTRG l=1u w=1u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 420 0 0 {name=MBRG l=16u w=0.5u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 3320 370 0 0 {name=l47 sig_type=std_logic lab=NRGM}
C {lab_wire.sym} 3320 265 0 0 {name=l48 sig_type=std_logic lab=NRG}
T {32 nA} 3220 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -300 0 0 {name=MU l=25u w=0.15u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
T {MRS copy x8,
256 nA} 3670 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -20 0 0 {name=MRF l=0.5u w=20u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
T {shunt follower, sinks the
charge that the drivers
push into VBPCD} 3660 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3840 -300 0 1 {name=MPP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3880 -300 0 1 {name=l50 sig_type=std_logic lab=ENI}

T {standby tie} 3880 -360 0 0 0.2 0.2 {}
T {NMOS lines} 4100 -500 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4150 -300 0 0 {name=MPN l=16u w=1.5u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4150 -160 0 0 {name=MPNC l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4110 -300 0 0 {name=l32 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 4110 -160 0 0 {name=l33 sig_type=std_logic lab=VBPC}
C {lab_wire.sym} 4170 -210 0 0 {name=l34 sig_type=std_logic lab=NBL}
C {sg13g2_pr/sg13_lv_nmos.sym} 4150 420 0 0 {name=MNB l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {eight units, 32 nA} 4260 -330 0 0 0.2 0.2 {}
T {VBN diode} 4260 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4350 300 0 0 {name=MNP0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4350 420 0 0 {name=MNP1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 4370 365 0 0 {name=l35 sig_type=std_logic lab=NP0}
C {lab_pin.sym} 4310 300 0 0 {name=l36 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 4310 420 0 0 {name=l37 sig_type=std_logic lab=ENB}
T {pull-down} 4400 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4650 300 0 0 {name=MNP2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4650 420 0 0 {name=MNP3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 4670 365 0 0 {name=l38 sig_type=std_logic lab=NP2}
C {lab_pin.sym} 4610 300 0 0 {name=l39 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 4610 420 0 0 {name=l40 sig_type=std_logic lab=VDDA}
T {VBNC: held at VSS; the memory
regulates its own cascode} 4700 215 0 0 0.25 0.25 {}

