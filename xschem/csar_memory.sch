v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -2000 -700 -1430 -700 {}
N -1430 -700 -880 -700 {}
N -880 -700 -680 -700 {}
N -680 -700 -280 -700 {}
N -280 -700 -80 -700 {}
N -80 -700 920 -700 {}
N 920 -700 1120 -700 {}
N 1120 -700 1520 -700 {}
N 1520 -700 1720 -700 {}
N 1720 -700 2100 -700 {}
N -2000 720 -1790 720 {}
N -1790 720 -1590 720 {}
N -1590 720 -1270 720 {}
N -1270 720 -1060 720 {}
N -1060 720 -860 720 {}
N -860 720 -680 720 {}
N -680 720 -320 720 {}
N -320 720 1720 720 {}
N 1720 720 1980 720 {}
N 1980 720 2100 720 {}
N -3050 -400 -2790 -400 {}
N -2710 -400 -2620 -400 {}
N -2620 -400 -2580 -400 {}
N -2580 -400 -2210 -400 {}
N -2580 -400 -2580 -320 {}
N -2580 -320 -2510 -320 {}
N -2390 -300 -2350 -300 {}
N -2350 -300 -2350 -230 {}
N -2540 -230 -2350 -230 {}
N -2540 -230 -2540 -140 {}
N -2540 -140 -2510 -140 {}
N -2350 -360 -2350 -330 {}
N -2350 -330 -2350 -300 {}
N -2350 -360 -2210 -360 {}
N -2390 -160 -2335 -160 {}
N -2335 -160 -2330 -160 {}
N -2330 -250 -2330 -160 {}
N -2560 -250 -2330 -250 {}
N -2560 -280 -2560 -250 {}
N -2560 -280 -2510 -280 {}
N -2090 -380 -2050 -380 {}
N -2050 -380 -2000 -380 {}
N -2000 -380 -1990 -380 {}
N -1910 -380 -1870 -380 {}
N -2050 -440 -2050 -380 {}
N -2050 -440 -1870 -440 {}
N -3050 -60 -2850 -60 {}
N -2850 -60 -2790 -60 {}
N -2850 -180 -2850 -100 {}
N -2850 -100 -2850 -60 {}
N -2850 -180 -2510 -180 {}
N -2850 -100 -2210 -100 {}
N -2210 -100 -2210 -40 {}
N -2210 -40 -2190 -40 {}
N -2710 -60 -2670 -60 {}
N -3050 0 -2790 0 {}
N -2710 0 -2690 0 {}
N -2690 0 -2600 0 {}
N -2600 0 -2590 0 {}
N -2510 0 -2400 0 {}
N -2400 0 -2390 0 {}
N -2310 0 -2215 0 {}
N -2215 0 -2190 0 {}
N -2070 -20 -2030 -20 {}
N -2030 -20 -1995 -20 {}
N -1995 -20 -1990 -20 {}
N -1910 -20 -1870 -20 {}
N -2690 0 -2690 160 {}
N -2690 160 -1870 160 {}
N -2030 -20 -2030 220 {}
N -2030 220 -1870 220 {}
N -1430 -700 -1430 -640 {}
N -1430 -640 -1430 -620 {}
N -1430 -590 -1410 -590 {}
N -1410 -640 -1410 -590 {}
N -1430 -640 -1410 -640 {}
N -1490 -590 -1470 -590 {}
N -1590 -360 -1590 -330 {}
N -1590 -360 -1510 -360 {}
N -1510 -360 -1430 -360 {}
N -1430 -360 -1270 -360 {}
N -1270 -360 -1270 -330 {}
N -1430 -560 -1430 -360 {}
N -1650 -300 -1630 -300 {}
N -1230 -300 -1210 -300 {}
N -1590 -300 -1570 -300 {}
N -1570 -300 -1570 -240 {}
N -1290 -300 -1270 -300 {}
N -1290 -300 -1290 -240 {}
N -1590 510 -1590 530 {}
N -1590 530 -1590 720 {}
N -1610 480 -1590 480 {}
N -1610 480 -1610 530 {}
N -1610 530 -1590 530 {}
N -1270 510 -1270 530 {}
N -1270 530 -1270 720 {}
N -1270 480 -1250 480 {}
N -1250 480 -1250 530 {}
N -1270 530 -1250 530 {}
N -1550 480 -1310 480 {}
N -1550 430 -1550 480 {}
N -1590 430 -1550 430 {}
N -1590 -270 -1590 100 {}
N -1590 100 -1590 400 {}
N -1590 400 -1590 430 {}
N -1590 430 -1590 450 {}
N -1270 -270 -1270 100 {}
N -1270 100 -1270 400 {}
N -1270 400 -1270 450 {}
N -1430 -360 -1430 -230 {}
N -1490 -200 -1470 -200 {}
N -1430 -170 -1430 -150 {}
N -1430 -150 -1430 -140 {}
N -1430 -200 -1410 -200 {}
N -1410 -200 -1410 -150 {}
N -1430 -150 -1410 -150 {}
N -1790 400 -1790 450 {}
N -1790 400 -1590 400 {}
N -1850 480 -1830 480 {}
N -1790 510 -1790 530 {}
N -1790 530 -1790 720 {}
N -1790 480 -1770 480 {}
N -1770 480 -1770 530 {}
N -1790 530 -1770 530 {}
N -1270 400 -1060 400 {}
N -1060 400 -720 400 {}
N -1060 400 -1060 590 {}
N -1120 620 -1100 620 {}
N -1060 650 -1060 670 {}
N -1060 670 -1060 720 {}
N -1060 620 -1040 620 {}
N -1040 620 -1040 670 {}
N -1060 670 -1040 670 {}
N -680 -700 -680 -640 {}
N -680 -640 -680 -620 {}
N -680 -590 -660 -590 {}
N -660 -640 -660 -590 {}
N -680 -640 -660 -640 {}
N -680 -450 -660 -450 {}
N -660 -590 -660 -450 {}
N -680 -560 -680 -520 {}
N -680 -520 -680 -480 {}
N -740 -590 -720 -590 {}
N -740 -450 -720 -450 {}
N -880 -700 -880 -600 {}
N -880 -600 -880 -580 {}
N -880 -550 -860 -550 {}
N -860 -600 -860 -550 {}
N -880 -600 -860 -600 {}
N -880 -520 -740 -520 {}
N -740 -520 -680 -520 {}
N -940 -550 -920 -550 {}
N -680 -420 -680 -330 {}
N -680 -330 -680 -190 {}
N -680 -190 -680 -120 {}
N -680 -120 -680 -20 {}
N -680 -20 -680 180 {}
N -680 180 -680 350 {}
N -680 350 -680 370 {}
N -680 430 -680 460 {}
N -680 460 -680 490 {}
N -680 400 -660 400 {}
N -660 400 -660 440 {}
N -680 550 -680 570 {}
N -680 570 -680 720 {}
N -700 520 -680 520 {}
N -700 520 -700 570 {}
N -700 570 -680 570 {}
N -860 460 -680 460 {}
N -920 490 -900 490 {}
N -860 520 -860 540 {}
N -860 540 -860 720 {}
N -860 490 -840 490 {}
N -840 490 -840 540 {}
N -860 540 -840 540 {}
N -560 -120 -560 -90 {}
N -680 -120 -560 -120 {}
N -560 -30 -560 0 {}
N -560 0 -420 0 {}
N -620 -60 -600 -60 {}
N -560 -60 -540 -60 {}
N -540 -60 -540 -20 {}
N -820 -20 -680 -20 {}
N -320 520 -320 610 {}
N -320 670 -320 720 {}
N -540 330 -540 350 {}
N -680 350 -540 350 {}
N -600 300 -580 300 {}
N -540 300 -520 300 {}
N -520 300 -520 340 {}
N -400 430 -400 520 {}
N -640 520 -440 520 {}
N -440 520 -400 520 {}
N -460 400 -440 400 {}
N -400 400 -380 400 {}
N -380 400 -380 440 {}
N -540 250 -540 270 {}
N -540 250 -460 250 {}
N -460 250 -400 250 {}
N -400 250 -400 370 {}
N -400 520 -320 520 {}
N -320 520 -260 520 {}
N -220 460 -220 490 {}
N -220 460 -180 460 {}
N -180 460 -180 520 {}
N -180 520 -180 580 {}
N -220 580 -180 580 {}
N -220 550 -220 580 {}
N -220 520 -180 520 {}
N -180 580 -180 600 {}
N -80 -700 -80 -640 {}
N -80 -640 -80 -620 {}
N -80 -590 -60 -590 {}
N -60 -640 -60 -590 {}
N -80 -640 -60 -640 {}
N -80 -450 -60 -450 {}
N -60 -590 -60 -450 {}
N -80 -560 -80 -520 {}
N -80 -520 -80 -480 {}
N -140 -590 -120 -590 {}
N -140 -450 -120 -450 {}
N -280 -700 -280 -600 {}
N -280 -600 -280 -580 {}
N -280 -550 -260 -550 {}
N -260 -600 -260 -550 {}
N -280 -600 -260 -600 {}
N -280 -520 -140 -520 {}
N -140 -520 -80 -520 {}
N -340 -550 -320 -550 {}
N -80 -420 -80 -380 {}
N -80 -380 -80 -310 {}
N 1120 -700 1120 -640 {}
N 1120 -640 1120 -620 {}
N 1120 -590 1140 -590 {}
N 1140 -640 1140 -590 {}
N 1120 -640 1140 -640 {}
N 1120 -450 1140 -450 {}
N 1140 -590 1140 -450 {}
N 1120 -560 1120 -520 {}
N 1120 -520 1120 -480 {}
N 1060 -590 1080 -590 {}
N 1060 -450 1080 -450 {}
N 920 -700 920 -600 {}
N 920 -600 920 -580 {}
N 920 -550 940 -550 {}
N 940 -600 940 -550 {}
N 920 -600 940 -600 {}
N 920 -520 1060 -520 {}
N 1060 -520 1120 -520 {}
N 860 -550 880 -550 {}
N 1120 -420 1120 -380 {}
N 1120 -380 1120 -310 {}
N -540 -310 -540 -280 {}
N -540 -310 -340 -310 {}
N -340 -310 -340 -280 {}
N -540 -220 -540 -190 {}
N -540 -190 -340 -190 {}
N -340 -220 -340 -190 {}
N -600 -250 -580 -250 {}
N -400 -250 -380 -250 {}
N -540 -250 -520 -250 {}
N -520 -250 -520 -200 {}
N -340 -250 -320 -250 {}
N -320 -250 -320 -200 {}
N -340 -310 -80 -310 {}
N -680 -190 -540 -190 {}
N 60 -310 60 -280 {}
N 60 -310 260 -310 {}
N 260 -310 260 -280 {}
N 60 -220 60 -190 {}
N 60 -190 260 -190 {}
N 260 -220 260 -190 {}
N 0 -250 20 -250 {}
N 200 -250 220 -250 {}
N 60 -250 80 -250 {}
N 80 -250 80 -200 {}
N 260 -250 280 -250 {}
N 280 -250 280 -200 {}
N -80 -310 60 -310 {}
N 260 -190 520 -190 {}
N 660 -310 660 -280 {}
N 660 -310 860 -310 {}
N 860 -310 860 -280 {}
N 660 -220 660 -190 {}
N 660 -190 860 -190 {}
N 860 -220 860 -190 {}
N 600 -250 620 -250 {}
N 800 -250 820 -250 {}
N 660 -250 680 -250 {}
N 680 -250 680 -200 {}
N 860 -250 880 -250 {}
N 880 -250 880 -200 {}
N 860 -310 1120 -310 {}
N 520 -190 660 -190 {}
N 1260 -310 1260 -280 {}
N 1260 -310 1460 -310 {}
N 1460 -310 1460 -280 {}
N 1260 -220 1260 -190 {}
N 1260 -190 1460 -190 {}
N 1460 -220 1460 -190 {}
N 1200 -250 1220 -250 {}
N 1400 -250 1420 -250 {}
N 1260 -250 1280 -250 {}
N 1280 -250 1280 -200 {}
N 1460 -250 1480 -250 {}
N 1480 -250 1480 -200 {}
N 1120 -310 1260 -310 {}
N 1460 -190 1720 -190 {}
N 520 -190 520 -150 {}
N 520 -150 520 -100 {}
N 520 -100 520 -60 {}
N 520 -60 520 -50 {}
N 520 10 520 50 {}
N 520 50 520 60 {}
N 460 -20 480 -20 {}
N 520 -20 540 -20 {}
N 540 -20 540 20 {}
N 400 -100 520 -100 {}
N 520 -150 820 -150 {}
N 820 -90 820 -70 {}
N 820 -70 820 -50 {}
N 760 -120 780 -120 {}
N 760 -20 780 -20 {}
N 820 10 820 30 {}
N 820 -20 840 -20 {}
N 840 -20 840 30 {}
N 820 30 840 30 {}
N 820 -120 840 -120 {}
N 840 -120 840 -20 {}
N -340 60 -340 90 {}
N -340 60 -140 60 {}
N -140 60 -140 90 {}
N -340 150 -340 180 {}
N -340 180 -140 180 {}
N -140 150 -140 180 {}
N -400 120 -380 120 {}
N -200 120 -180 120 {}
N -340 120 -320 120 {}
N -320 120 -320 170 {}
N -140 120 -120 120 {}
N -120 120 -120 170 {}
N -140 60 520 60 {}
N -680 180 -340 180 {}
N 1320 60 1320 90 {}
N 1320 60 1520 60 {}
N 1520 60 1520 90 {}
N 1320 150 1320 180 {}
N 1320 180 1520 180 {}
N 1520 150 1520 180 {}
N 1260 120 1280 120 {}
N 1460 120 1480 120 {}
N 1320 120 1340 120 {}
N 1340 120 1340 170 {}
N 1520 120 1540 120 {}
N 1540 120 1540 170 {}
N 520 60 1320 60 {}
N 1520 180 1720 180 {}
N 1720 -700 1720 -640 {}
N 1720 -640 1720 -620 {}
N 1720 -590 1740 -590 {}
N 1740 -640 1740 -590 {}
N 1720 -640 1740 -640 {}
N 1720 -450 1740 -450 {}
N 1740 -590 1740 -450 {}
N 1720 -560 1720 -520 {}
N 1720 -520 1720 -480 {}
N 1660 -590 1680 -590 {}
N 1660 -450 1680 -450 {}
N 1520 -700 1520 -600 {}
N 1520 -600 1520 -580 {}
N 1520 -550 1540 -550 {}
N 1540 -600 1540 -550 {}
N 1520 -600 1540 -600 {}
N 1520 -520 1660 -520 {}
N 1660 -520 1720 -520 {}
N 1460 -550 1480 -550 {}
N 1720 -420 1720 -380 {}
N 1720 -380 1720 -190 {}
N 1720 -190 1720 180 {}
N 1720 180 1720 370 {}
N 1720 370 1720 480 {}
N 1720 480 1720 500 {}
N 1720 500 1720 530 {}
N 1660 560 1680 560 {}
N 1660 500 1660 560 {}
N 1660 500 1720 500 {}
N 1720 590 1720 610 {}
N 1720 610 1720 720 {}
N 1720 560 1740 560 {}
N 1740 560 1740 610 {}
N 1720 610 1740 610 {}
N 1320 250 1320 280 {}
N 1320 250 1520 250 {}
N 1520 250 1520 280 {}
N 1320 340 1320 370 {}
N 1320 370 1520 370 {}
N 1520 340 1520 370 {}
N 1260 310 1280 310 {}
N 1460 310 1480 310 {}
N 1320 310 1340 310 {}
N 1340 310 1340 360 {}
N 1520 310 1540 310 {}
N 1540 310 1540 360 {}
N 1520 370 1720 370 {}
N 1980 480 1980 530 {}
N 1720 480 1980 480 {}
N 1920 560 1940 560 {}
N 1980 590 1980 610 {}
N 1980 610 1980 720 {}
N 1980 560 2000 560 {}
N 2000 560 2000 610 {}
N 1980 610 2000 610 {}
N -400 250 1320 250 {}
T {============================================================
csar_memory  class-A current memory with input steering
============================================================} -3050 -1060 0 0 0.35 0.35 {}
T {J and the input bias IA each reach SNODE in both phases, so both cancel at OUT.} -3050 -960 0 0 0.25 0.25 {}
T {An amplifier holds the drain D a fixed step below the held gate G in both phases.} -3050 -940 0 0 0.25 0.25 {}
T {A PMOS capacitor on SGB cancels the gate switch's charge; an NMOS dummy's gate current would charge G.} -3050 -920 0 0 0.25 0.25 {}
T {The wake latch keeps the gate switch closed from standby until the first SAMPLE.} -3050 -900 0 0 0.25 0.25 {}
T {VBNC is not used: the memory cascode is regulated.} -3050 -880 0 0 0.25 0.25 {}
C {iopin.sym} 400 -100 0 1 {name=p1 lab=IIN}
C {iopin.sym} -820 -20 0 1 {name=p2 lab=SNODE}
C {iopin.sym} -420 0 0 0 {name=p3 lab=OUT}
C {ipin.sym} -3050 -60 0 0 {name=p4 lab=EN}
C {ipin.sym} -3050 -400 0 0 {name=p5 lab=SAMPLE}
C {ipin.sym} -3050 0 0 0 {name=p6 lab=CONV}
C {ipin.sym} -3050 -640 0 0 {name=p7 lab=VBP}
C {ipin.sym} -3050 -600 0 0 {name=p8 lab=VBPC}
C {ipin.sym} -3050 -560 0 0 {name=p9 lab=VBNC}
C {iopin.sym} -2000 -700 0 1 {name=p10 lab=VDDA}
C {iopin.sym} -2000 720 0 1 {name=p11 lab=VSS}
T {bias lines, by name at the gates} -2890 -650 0 0 0.2 0.2 {}
T {local logic} -3050 -500 0 0 0.3 0.3 {layer=4}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -2750 -400 0 0 {name=xis VDD=VDDA VSS=VSS prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_nand2_1.sym} -2450 -160 0 0 {name=xwake VDD=VDDA VSS=VSS prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_nand2_1.sym} -2450 -300 0 0 {name=xwakeb VDD=VDDA VSS=VSS prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_nand2_1.sym} -2150 -380 0 0 {name=xsg VDD=VDDA VSS=VSS prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_inv_1.sym} -1950 -380 0 0 {name=xsgb VDD=VDDA VSS=VSS prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_inv_1.sym} -2750 0 0 0 {name=xic VDD=VDDA VSS=VSS prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_inv_1.sym} -2550 0 0 0 {name=xcd VDD=VDDA VSS=VSS prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_inv_1.sym} -2350 0 0 0 {name=xcdn VDD=VDDA VSS=VSS prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_nand2_1.sym} -2130 -20 2 1 {name=xtie VDD=VDDA VSS=VSS prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_inv_1.sym} -1950 -20 0 0 {name=xtieb VDD=VDDA VSS=VSS prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_inv_1.sym} -2750 -60 0 0 {name=xie VDD=VDDA VSS=VSS prefix=sg13g2_ }
C {lab_wire.sym} -2620 -400 0 0 {name=l1 sig_type=std_logic lab=SAMPLEB}
C {lab_wire.sym} -2350 -330 1 0 {name=l2 sig_type=std_logic lab=WAKEB}
C {lab_wire.sym} -2335 -160 0 0 {name=l3 sig_type=std_logic lab=WAKE}
C {lab_wire.sym} -2000 -380 0 0 {name=l4 sig_type=std_logic lab=SG}
C {lab_pin.sym} -1870 -380 0 1 {name=l5 sig_type=std_logic lab=SGB}
C {lab_pin.sym} -1870 -440 0 1 {name=l6 sig_type=std_logic lab=SG}
C {lab_pin.sym} -2670 -60 0 1 {name=l7 sig_type=std_logic lab=ENB}
C {lab_wire.sym} -2600 0 0 0 {name=l8 sig_type=std_logic lab=CONVB}
C {lab_wire.sym} -2400 0 0 0 {name=l9 sig_type=std_logic lab=CONVD}
C {lab_wire.sym} -2215 0 0 0 {name=l10 sig_type=std_logic lab=CONVDN}
C {lab_wire.sym} -1995 -20 0 0 {name=l11 sig_type=std_logic lab=TIE}
C {lab_pin.sym} -1870 -20 0 1 {name=l12 sig_type=std_logic lab=TIEB}
C {lab_pin.sym} -1870 160 0 1 {name=l13 sig_type=std_logic lab=CONVB}
C {lab_pin.sym} -1870 220 0 1 {name=l14 sig_type=std_logic lab=TIE}
T {sample inverse} -2810 -460 0 0 0.2 0.2 {}
T {wake latch, set
while EN is low} -2810 -150 0 0 0.2 0.2 {}
T {cleared by the
first SAMPLE} -2810 -340 0 0 0.2 0.2 {}
T {gate switch drive} -2210 -440 0 0 0.2 0.2 {}
T {compensation drive} -1990 -420 0 0 0.2 0.2 {}
T {conversion inverse} -2790 40 0 0 0.2 0.2 {}
T {delayed conversion} -2590 40 0 0 0.2 0.2 {}
T {its inverse} -2390 40 0 0 0.2 0.2 {}
T {hold tie after the diode switch
opens, and in standby} -2210 50 0 0 0.2 0.2 {}
T {hold tie inverse} -1990 10 0 0 0.2 0.2 {}
T {standby ties} -2600 -70 0 0 0.2 0.2 {}
T {drain regulator} -1650 -800 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} -1450 -590 0 0 {name=MAT l=8u w=6u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1490 -590 0 0 {name=l15 sig_type=std_logic lab=VBP}
T {tail, 110 nA, four units: recovers in
0.1 to 0.2 us from COMP at VSS} -1340 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1610 -300 0 0 {name=MAG l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -1250 -300 0 1 {name=MAD l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_wire.sym} -1510 -360 0 0 {name=l16 sig_type=std_logic lab=AT}
C {lab_pin.sym} -1650 -300 0 0 {name=l17 sig_type=std_logic lab=G}
C {lab_pin.sym} -1210 -300 0 1 {name=l18 sig_type=std_logic lab=D}
C {lab_pin.sym} -1570 -240 0 1 {name=l19 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -1290 -240 0 0 {name=l20 sig_type=std_logic lab=VDDA}
T {reference input on G} -1850 -260 0 0 0.2 0.2 {}
T {drain input, a quarter of MAG:
D sits 40 to 55 mV below G} -1210 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1570 480 0 1 {name=MAN l=8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1290 480 0 0 {name=MAO l=8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} -1590 100 1 0 {name=l21 sig_type=std_logic lab=AM}
C {lab_wire.sym} -1270 100 1 0 {name=l22 sig_type=std_logic lab=CG}
T {mirror} -1700 540 0 0 0.2 0.2 {}
T {mirror output
drives the cascode} -1250 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1450 -200 0 0 {name=MTAT l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1490 -200 0 0 {name=l23 sig_type=std_logic lab=ENB}
C {lab_pin.sym} -1430 -140 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {standby tie} -1410 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1810 480 0 0 {name=MTAM l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1850 480 0 0 {name=l25 sig_type=std_logic lab=ENB}
T {standby tie} -1850 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1080 620 0 0 {name=MTCG l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1120 620 0 0 {name=l26 sig_type=std_logic lab=ENB}
T {standby tie} -1120 690 0 0 0.2 0.2 {}
T {memory and its J} -760 -800 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} -700 -590 0 0 {name=MJ l=8u w=6u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -700 -450 0 0 {name=MJC l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -740 -590 0 0 {name=l27 sig_type=std_logic lab=VBP}
C {lab_pin.sym} -740 -450 0 0 {name=l28 sig_type=std_logic lab=VBPC}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 -550 0 0 {name=MTJS l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_wire.sym} -740 -520 0 0 {name=l29 sig_type=std_logic lab=JS}
C {lab_pin.sym} -940 -550 0 0 {name=l30 sig_type=std_logic lab=EN}
T {J, 256 nA,
eight units} -590 -600 0 0 0.2 0.2 {}
T {J cascode} -590 -460 0 0 0.2 0.2 {}
T {standby tie} -960 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 400 0 0 {name=MMC l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -660 520 0 1 {name=MM l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -660 440 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_wire.sym} -680 -330 1 0 {name=l32 sig_type=std_logic lab=SNODE}
C {lab_wire.sym} -680 460 0 0 {name=l33 sig_type=std_logic lab=D}
T {cascode, gate from
the regulator} -900 340 0 0 0.2 0.2 {}
T {memory, 1 um2 of gate
for low gate current} -620 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -880 490 0 0 {name=MTD l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -920 490 0 0 {name=l34 sig_type=std_logic lab=ENB}
T {standby tie} -920 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -580 -60 0 0 {name=MSON l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -620 -60 0 0 {name=l35 sig_type=std_logic lab=CONV}
C {lab_pin.sym} -540 -20 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {output switch; NMOS alone
keeps SNODE below VDDA} -500 30 0 0 0.2 0.2 {}
T {gate switch and hold tie} -330 290 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/cap_cmim.sym} -320 640 0 0 {name=CH model=cap_cmim w=23u l=23u m=1 spiceprefix=X}
T {hold 0.8 pF} -290 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -560 300 0 0 {name=MS2 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -600 300 0 0 {name=l37 sig_type=std_logic lab=CONVB}
C {lab_pin.sym} -520 340 0 1 {name=l38 sig_type=std_logic lab=VSS}
T {diode switch,
opens with CONV} -600 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -420 400 2 1 {name=MS1 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -460 400 0 0 {name=l39 sig_type=std_logic lab=SG}
C {lab_pin.sym} -380 440 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {gate switch} -330 440 0 0 0.2 0.2 {}
C {lab_wire.sym} -440 520 0 0 {name=l41 sig_type=std_logic lab=G}
C {lab_wire.sym} -460 250 0 0 {name=l42 sig_type=std_logic lab=M}
C {sg13g2_pr/sg13_lv_pmos.sym} -240 520 0 0 {name=MCP l=0.34u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 600 0 1 {name=l43 sig_type=std_logic lab=SGB}
T {compensation capacitor,
no channel current into G} -120 480 0 0 0.2 0.2 {}
T {input bias IA} -300 -800 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -590 0 0 {name=MBA l=16u w=12u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -450 0 0 {name=MBAC l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -140 -590 0 0 {name=l44 sig_type=std_logic lab=VBP}
C {lab_pin.sym} -140 -450 0 0 {name=l45 sig_type=std_logic lab=VBPC}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -550 0 0 {name=MTBSA l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_wire.sym} -140 -520 0 0 {name=l46 sig_type=std_logic lab=BSA}
C {lab_pin.sym} -340 -550 0 0 {name=l47 sig_type=std_logic lab=EN}
T {IA, 256 nA,
eight units} 10 -600 0 0 0.2 0.2 {}
T {IA cascode} 10 -460 0 0 0.2 0.2 {}
T {standby tie} -360 -510 0 0 0.2 0.2 {}
C {lab_wire.sym} -80 -380 1 0 {name=l48 sig_type=std_logic lab=BA}
T {input bias IB} 700 -800 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -590 0 0 {name=MBB l=16u w=12u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -450 0 0 {name=MBBC l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -590 0 0 {name=l49 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1060 -450 0 0 {name=l50 sig_type=std_logic lab=VBPC}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -550 0 0 {name=MTBSB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_wire.sym} 1060 -520 0 0 {name=l51 sig_type=std_logic lab=BSB}
C {lab_pin.sym} 860 -550 0 0 {name=l52 sig_type=std_logic lab=EN}
T {IB, 256 nA,
eight units} 1210 -600 0 0 0.2 0.2 {}
T {IB cascode} 1210 -460 0 0 0.2 0.2 {}
T {standby tie} 840 -510 0 0 0.2 0.2 {}
C {lab_wire.sym} 1120 -380 1 0 {name=l53 sig_type=std_logic lab=BB}
T {input, steering and output} 300 -800 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} -560 -250 0 0 {name=MSASN l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -360 -250 2 1 {name=MSASP l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -600 -250 0 0 {name=l54 sig_type=std_logic lab=CONV}
C {lab_pin.sym} -400 -250 0 0 {name=l55 sig_type=std_logic lab=CONVB}
C {lab_pin.sym} -520 -200 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -320 -200 0 1 {name=l57 sig_type=std_logic lab=VDDA}
T {IA into SNODE
in conversion} -250 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 -250 0 0 {name=MSAIN l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -250 2 1 {name=MSAIP l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 0 -250 0 0 {name=l58 sig_type=std_logic lab=CONVB}
C {lab_pin.sym} 200 -250 0 0 {name=l59 sig_type=std_logic lab=CONV}
C {lab_pin.sym} 80 -200 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 -200 0 1 {name=l61 sig_type=std_logic lab=VDDA}
T {IA biases the input
while sampling} 350 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -250 0 0 {name=MSBIN l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -250 2 1 {name=MSBIP l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 600 -250 0 0 {name=l62 sig_type=std_logic lab=CONV}
C {lab_pin.sym} 800 -250 0 0 {name=l63 sig_type=std_logic lab=CONVB}
C {lab_pin.sym} 680 -200 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 -200 0 1 {name=l65 sig_type=std_logic lab=VDDA}
T {IB biases the input
in conversion} 950 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 -250 0 0 {name=MSBRN l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 -250 2 1 {name=MSBRP l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1200 -250 0 0 {name=l66 sig_type=std_logic lab=CONVB}
C {lab_pin.sym} 1400 -250 0 0 {name=l67 sig_type=std_logic lab=CONV}
C {lab_pin.sym} 1280 -200 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 -200 0 1 {name=l69 sig_type=std_logic lab=VDDA}
T {IB into the replica
while sampling} 1550 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -20 0 0 {name=MCG l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 -20 0 0 {name=l70 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 20 0 1 {name=l71 sig_type=std_logic lab=VDDA}
C {lab_wire.sym} 520 -60 1 0 {name=l72 sig_type=std_logic lab=IIN}
C {lab_wire.sym} 520 50 1 0 {name=l73 sig_type=std_logic lab=IX}
T {common gate; the bias
keeps gm up at zero input} 300 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -120 0 0 {name=MSH l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -20 0 0 {name=MSHS l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 820 -70 0 0 {name=l74 sig_type=std_logic lab=SH}
C {lab_pin.sym} 760 -120 0 0 {name=l75 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 760 -20 0 0 {name=l76 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 820 30 0 1 {name=l77 sig_type=std_logic lab=VSS}
T {standby shunt, stacked
for low leakage} 910 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -360 120 0 0 {name=MSINN l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -160 120 2 1 {name=MSINP l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -400 120 0 0 {name=l78 sig_type=std_logic lab=CONVB}
C {lab_pin.sym} -200 120 0 0 {name=l79 sig_type=std_logic lab=CONV}
C {lab_pin.sym} -320 170 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -120 170 0 1 {name=l81 sig_type=std_logic lab=VDDA}
T {input to memory} -50 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 120 0 0 {name=MSRN l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 120 2 1 {name=MSRP l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 120 0 0 {name=l82 sig_type=std_logic lab=CONV}
C {lab_pin.sym} 1460 120 0 0 {name=l83 sig_type=std_logic lab=CONVB}
C {lab_pin.sym} 1340 170 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1540 170 0 1 {name=l85 sig_type=std_logic lab=VDDA}
T {input to
replica} 1610 110 0 0 0.2 0.2 {}
T {replica} 1500 -800 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -590 0 0 {name=MRJ l=8u w=6u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -450 0 0 {name=MRJC l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 -590 0 0 {name=l86 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1660 -450 0 0 {name=l87 sig_type=std_logic lab=VBPC}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -550 0 0 {name=MTJRS l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_wire.sym} 1660 -520 0 0 {name=l88 sig_type=std_logic lab=JRS}
C {lab_pin.sym} 1460 -550 0 0 {name=l89 sig_type=std_logic lab=EN}
T {replica J,
eight units} 1810 -600 0 0 0.2 0.2 {}
T {replica J cascode} 1810 -460 0 0 0.2 0.2 {}
T {standby tie} 1440 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 560 0 0 {name=MR l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 1720 -380 1 0 {name=l90 sig_type=std_logic lab=R}
T {replica of the memory} 1540 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 310 0 0 {name=MS3N l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 310 2 1 {name=MS3P l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 310 0 0 {name=l91 sig_type=std_logic lab=TIE}
C {lab_pin.sym} 1460 310 0 0 {name=l92 sig_type=std_logic lab=TIEB}
C {lab_pin.sym} 1340 360 0 1 {name=l93 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1540 360 0 1 {name=l94 sig_type=std_logic lab=VDDA}
T {hold tie to
the replica} 1610 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 560 0 0 {name=MTR l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 560 0 0 {name=l95 sig_type=std_logic lab=ENB}
T {standby tie} 1920 630 0 0 0.2 0.2 {}
