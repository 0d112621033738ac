v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -1340 -1300 -880 -1300 {}
N -880 -1300 -800 -1300 {}
N -1340 -880 -880 -880 {}
N -880 -880 -350 -880 {}
N -1500 -1100 -1400 -1100 {}
N -1400 -1100 -1290 -1100 {}
N -880 -1300 -880 -1250 {}
N -880 -1250 -880 -1230 {}
N -880 -1200 -860 -1200 {}
N -860 -1250 -860 -1200 {}
N -880 -1250 -860 -1250 {}
N -880 -970 -880 -950 {}
N -880 -950 -880 -880 {}
N -880 -1000 -860 -1000 {}
N -860 -1000 -860 -950 {}
N -880 -950 -860 -950 {}
N -1210 -1100 -1120 -1100 {}
N -1120 -1100 -960 -1100 {}
N -960 -1200 -920 -1200 {}
N -960 -1000 -920 -1000 {}
N -960 -1200 -960 -1100 {}
N -960 -1100 -960 -1000 {}
N -880 -1170 -880 -1100 {}
N -880 -1100 -880 -1030 {}
N -880 -1100 -350 -1100 {}
N -350 -1100 -150 -1100 {}
N -150 -1100 0 -1100 {}
N -350 -1100 -350 -1070 {}
N -350 -1010 -350 -880 {}
N -1500 -700 -1290 -700 {}
N -150 -1100 -150 -780 {}
N -1320 -780 -150 -780 {}
N -1320 -780 -1320 -600 {}
N -1320 -600 -1290 -600 {}
N -1210 -700 -1130 -700 {}
N -1130 -700 -1100 -700 {}
N -1100 -700 -940 -700 {}
N -1100 -760 -1100 -700 {}
N -1100 -760 -580 -760 {}
N -580 -760 -580 -700 {}
N -580 -700 -540 -700 {}
N -1210 -600 -1130 -600 {}
N -1130 -600 -1000 -600 {}
N -1000 -680 -1000 -600 {}
N -1000 -680 -940 -680 {}
N -1400 -1100 -1400 -540 {}
N -1400 -540 -980 -540 {}
N -980 -660 -980 -540 {}
N -980 -660 -940 -660 {}
N -980 -540 -600 -540 {}
N -600 -660 -600 -540 {}
N -600 -660 -540 -660 {}
N -760 -700 -660 -700 {}
N -660 -700 -620 -700 {}
N -620 -700 -620 -680 {}
N -620 -680 -540 -680 {}
N -760 -680 -740 -680 {}
N -740 -680 -740 -640 {}
N -360 -700 -280 -700 {}
N -280 -700 -240 -700 {}
N -360 -680 -340 -680 {}
N -340 -680 -340 -640 {}
N -160 -700 0 -700 {}
N 0 -700 700 -700 {}
N 0 -700 0 -600 {}
N 0 -600 60 -600 {}
N 140 -600 220 -600 {}
N 220 -600 260 -600 {}
N 260 -600 260 -380 {}
N -100 -380 260 -380 {}
N -100 -380 -100 -260 {}
N -100 -260 -100 -60 {}
N -160 -700 -160 -160 {}
N -160 -160 -160 40 {}
N -160 40 -160 140 {}
N -160 140 -160 240 {}
N -160 240 -160 340 {}
N -160 340 -160 440 {}
N -160 440 -160 540 {}
N -160 540 -160 640 {}
N -160 640 -160 740 {}
N -160 740 -160 840 {}
N -400 -300 40 -300 {}
N -100 -260 40 -260 {}
N 160 -280 400 -280 {}
N -400 -200 40 -200 {}
N -160 -160 40 -160 {}
N 160 -180 400 -180 {}
N -400 -100 40 -100 {}
N -100 -60 40 -60 {}
N 160 -80 400 -80 {}
N -400 0 40 0 {}
N -160 40 40 40 {}
N 160 20 400 20 {}
N -400 100 40 100 {}
N -160 140 40 140 {}
N 160 120 400 120 {}
N -400 200 40 200 {}
N -160 240 40 240 {}
N 160 220 400 220 {}
N -400 300 40 300 {}
N -160 340 40 340 {}
N 160 320 400 320 {}
N -400 400 40 400 {}
N -160 440 40 440 {}
N 160 420 400 420 {}
N -400 500 40 500 {}
N -160 540 40 540 {}
N 160 520 400 520 {}
N -400 600 40 600 {}
N -160 640 40 640 {}
N 160 620 400 620 {}
N -400 700 40 700 {}
N -160 740 40 740 {}
N 160 720 400 720 {}
N -400 800 40 800 {}
N -160 840 40 840 {}
N 160 820 400 820 {}
C {iopin.sym} -1340 -1300 0 1 {name=p1 lab=VDDD}
C {iopin.sym} -1340 -880 0 1 {name=p2 lab=VSS}
C {ipin.sym} -1500 -1100 0 0 {name=p3 lab=EN}
C {ipin.sym} -1500 -700 0 0 {name=p4 lab=CLK}
C {iopin.sym} 0 -1100 0 0 {name=p5 lab=VDDL}
C {opin.sym} 700 -700 0 0 {name=p6 lab=RSTN}
C {ipin.sym} -400 -300 0 0 {name=p7 lab=SAMPLE_L}
C {ipin.sym} -400 -200 0 0 {name=p8 lab=CONV_L}
C {ipin.sym} -400 -100 0 0 {name=p9 lab=RST_L}
C {ipin.sym} -400 0 0 0 {name=p26 lab=DOUT_L7}
C {ipin.sym} -400 100 0 0 {name=p27 lab=DOUT_L6}
C {ipin.sym} -400 200 0 0 {name=p28 lab=DOUT_L5}
C {ipin.sym} -400 300 0 0 {name=p29 lab=DOUT_L4}
C {ipin.sym} -400 400 0 0 {name=p30 lab=DOUT_L3}
C {ipin.sym} -400 500 0 0 {name=p31 lab=DOUT_L2}
C {ipin.sym} -400 600 0 0 {name=p32 lab=DOUT_L1}
C {ipin.sym} -400 700 0 0 {name=p33 lab=DOUT_L0}
C {ipin.sym} -400 800 0 0 {name=p34 lab=DRDY_L}
C {opin.sym} 400 -280 0 0 {name=p35 lab=SAMPLE}
C {opin.sym} 400 -180 0 0 {name=p36 lab=CONV}
C {opin.sym} 400 -80 0 0 {name=p37 lab=RST}
C {opin.sym} 400 20 0 0 {name=p54 lab=DOUT7}
C {opin.sym} 400 120 0 0 {name=p55 lab=DOUT6}
C {opin.sym} 400 220 0 0 {name=p56 lab=DOUT5}
C {opin.sym} 400 320 0 0 {name=p57 lab=DOUT4}
C {opin.sym} 400 420 0 0 {name=p58 lab=DOUT3}
C {opin.sym} 400 520 0 0 {name=p59 lab=DOUT2}
C {opin.sym} 400 620 0 0 {name=p60 lab=DOUT1}
C {opin.sym} 400 720 0 0 {name=p61 lab=DOUT0}
C {opin.sym} 400 820 0 0 {name=p62 lab=DRDY}
T {============================================================
csar_power  switched logic supply, reset release and output clamps
============================================================} -1500 -1620 0 0 0.35 0.35 {}
T {Power switch} -1500 -1460 0 0 0.5 0.5 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -1250 -1100 0 0 {name=Xenable VDD=VDDD VSS=VSS prefix=sg13g2_ }
C {sg13g2_pr/sg13_lv_pmos.sym} -900 -1200 0 0 {name=Mheader l=0.3u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 -1000 0 0 {name=Mdischarge l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} -1120 -1100 0 0 {name=l1 sig_type=std_logic lab=enable_n}
C {sg13g2_pr/cap_cmim.sym} -350 -1040 0 0 {name=Cdecap model=cap_cmim w=52u l=52u m=1 spiceprefix=X}
T {Header 8 um / 0.3 um in four fingers, about 560 Ohm at tt.} -1100 -1400 0 0 0.25 0.25 {}
T {The logic draws about 2 uA on average at 1 MHz, so the mean drop is near 1 mV.} -1100 -1385 0 0 0.25 0.25 {}
T {L = 0.3 um keeps the off current near 2 nA at ff, 1.32 V and 70 C (16 um / 0.13 um leaks 36 nA).} -1100 -1370 0 0 0.25 0.25 {}
T {The clock-edge peaks of about 1 mA are served by the MIM decap on VDDL.} -1100 -1355 0 0 0.25 0.25 {}
T {Discharge: holds VDDL at VSS
in standby, so no VDDL gate
input floats at mid-rail.} -1220 -1040 0 0 0.25 0.25 {}
T {Reset release} -1360 -840 0 0 0.5 0.5 {}
T {EN clears both flip-flops. RSTN rises on the second falling CLK edge after the level detector sees VDDL up.} -1100 -830 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -1250 -700 0 0 {name=Xclock VDD=VDDD VSS=VSS prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_buf_1.sym} -1250 -600 0 0 {name=Xlevel VDD=VDDD VSS=VSS prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} -850 -680 0 0 {name=Xsync1 VDD=VDDD VSS=VSS prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} -450 -680 0 0 {name=Xsync2 VDD=VDDD VSS=VSS prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_buf_2.sym} -200 -700 0 0 {name=Xreset VDD=VDDD VSS=VSS prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_inv_1.sym} 100 -600 0 0 {name=Xreset_inverse VDD=VDDD VSS=VSS prefix=sg13g2_ }
C {lab_wire.sym} -1130 -700 0 0 {name=l2 sig_type=std_logic lab=clock_n}
C {lab_wire.sym} -1130 -600 0 0 {name=l3 sig_type=std_logic lab=vddl_up}
C {lab_wire.sym} -660 -700 0 0 {name=l4 sig_type=std_logic lab=sync1}
C {lab_wire.sym} -740 -640 0 0 {name=l5 sig_type=std_logic lab=sync1_n}
C {lab_wire.sym} -280 -700 0 0 {name=l6 sig_type=std_logic lab=sync2}
C {lab_wire.sym} -340 -640 0 0 {name=l7 sig_type=std_logic lab=sync2_n}
C {lab_wire.sym} 220 -600 0 0 {name=l8 sig_type=std_logic lab=RESET}
T {Output clamps} -1500 -500 0 0 0.5 0.5 {}
T {Always-on gates hold SAMPLE and RST high and CONV, DOUT and DRDY low while RSTN is low, so the memory
tracks IIN and the comparator sits in reset while the bias settles. B and BN reach the DAC unclamped.
In standby VDDL is discharged, so both sit at VSS while the DAC's bit lines are tied, and once VDDL is up
the logic in reset drives B low and BN high, which steers the DAC into DUMP.} -1100 -490 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 100 -280 0 0 {name=Xclamp_sample VDD=VDDD VSS=VSS prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_and2_1.sym} 100 -180 0 0 {name=Xclamp_conv VDD=VDDD VSS=VSS prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_or2_1.sym} 100 -80 0 0 {name=Xclamp_rst VDD=VDDD VSS=VSS prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_and2_1.sym} 100 20 0 0 {name=Xclamp_dout7 VDD=VDDD VSS=VSS prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_and2_1.sym} 100 120 0 0 {name=Xclamp_dout6 VDD=VDDD VSS=VSS prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_and2_1.sym} 100 220 0 0 {name=Xclamp_dout5 VDD=VDDD VSS=VSS prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_and2_1.sym} 100 320 0 0 {name=Xclamp_dout4 VDD=VDDD VSS=VSS prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_and2_1.sym} 100 420 0 0 {name=Xclamp_dout3 VDD=VDDD VSS=VSS prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_and2_1.sym} 100 520 0 0 {name=Xclamp_dout2 VDD=VDDD VSS=VSS prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_and2_1.sym} 100 620 0 0 {name=Xclamp_dout1 VDD=VDDD VSS=VSS prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_and2_1.sym} 100 720 0 0 {name=Xclamp_dout0 VDD=VDDD VSS=VSS prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_and2_1.sym} 100 820 0 0 {name=Xclamp_drdy VDD=VDDD VSS=VSS prefix=sg13g2_ }
