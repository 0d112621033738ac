v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1500 -1200 0 0 {name=p1 lab=VDDD}
C {iopin.sym} -1500 -1170 0 0 {name=p2 lab=VSS}
C {ipin.sym} -1500 -1140 0 0 {name=p3 lab=EN}
C {ipin.sym} -1500 -1110 0 0 {name=p4 lab=CLK}
C {iopin.sym} -1500 -1080 0 0 {name=p5 lab=VDDL}
C {opin.sym} 1500 -1050 0 0 {name=p6 lab=RSTN}
C {ipin.sym} -1500 -1020 0 0 {name=p7 lab=SAMPLE_L}
C {ipin.sym} -1500 -990 0 0 {name=p8 lab=CONV_L}
C {ipin.sym} -1500 -960 0 0 {name=p9 lab=RST_L}
C {ipin.sym} -1500 -450 0 0 {name=p26 lab=DOUT_L7}
C {ipin.sym} -1500 -420 0 0 {name=p27 lab=DOUT_L6}
C {ipin.sym} -1500 -390 0 0 {name=p28 lab=DOUT_L5}
C {ipin.sym} -1500 -360 0 0 {name=p29 lab=DOUT_L4}
C {ipin.sym} -1500 -330 0 0 {name=p30 lab=DOUT_L3}
C {ipin.sym} -1500 -300 0 0 {name=p31 lab=DOUT_L2}
C {ipin.sym} -1500 -270 0 0 {name=p32 lab=DOUT_L1}
C {ipin.sym} -1500 -240 0 0 {name=p33 lab=DOUT_L0}
C {ipin.sym} -1500 -210 0 0 {name=p34 lab=DRDY_L}
C {opin.sym} 1500 -180 0 0 {name=p35 lab=SAMPLE}
C {opin.sym} 1500 -150 0 0 {name=p36 lab=CONV}
C {opin.sym} 1500 -120 0 0 {name=p37 lab=RST}
C {opin.sym} 1500 390 0 0 {name=p54 lab=DOUT7}
C {opin.sym} 1500 420 0 0 {name=p55 lab=DOUT6}
C {opin.sym} 1500 450 0 0 {name=p56 lab=DOUT5}
C {opin.sym} 1500 480 0 0 {name=p57 lab=DOUT4}
C {opin.sym} 1500 510 0 0 {name=p58 lab=DOUT3}
C {opin.sym} 1500 540 0 0 {name=p59 lab=DOUT2}
C {opin.sym} 1500 570 0 0 {name=p60 lab=DOUT1}
C {opin.sym} 1500 600 0 0 {name=p61 lab=DOUT0}
C {opin.sym} 1500 630 0 0 {name=p62 lab=DRDY}
T {csar_power  switched logic supply, reset release and output clamps} -1100 -1380 0 0 0.6 0.6 {}
T {Power switch} -1100 -1310 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 -1150 0 0 {name=Mheader
l=0.3u
w=8u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -780 -1180 2 0 {name=l1 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} -780 -1150 2 0 {name=l2 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} -820 -1150 0 0 {name=l3 sig_type=std_logic lab=enable_n}
C {lab_pin.sym} -780 -1120 2 0 {name=l4 sig_type=std_logic lab=VDDL}
T {Header 8 um / 0.3 um in four fingers, about 560 Ohm at tt.} -1100 -1270 0 0 0.25 0.25 {}
T {The logic draws about 2 uA on average at 1 MHz, so the mean drop is near 1 mV.} -1100 -1255 0 0 0.25 0.25 {}
T {L = 0.3 um keeps the off current near 2 nA at ff, 1.32 V and 70 C (16 um / 0.13 um leaks 36 nA).} -1100 -1240 0 0 0.25 0.25 {}
T {The clock-edge peaks of about 1 mA are served by the MIM decap on VDDL.} -1100 -1225 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 -1050 0 0 {name=Mdischarge
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -580 -1080 2 0 {name=l5 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} -580 -1050 2 0 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -620 -1050 0 0 {name=l7 sig_type=std_logic lab=enable_n}
C {lab_pin.sym} -580 -1020 2 0 {name=l8 sig_type=std_logic lab=VSS}
T {Discharge: holds VDDL at VSS in standby, so no VDDL gate input floats at mid-rail.} -700 -990 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -1000 -1150 0 0 {name=Xenable VDD=VDDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -1040 -1150 0 0 {name=l9 sig_type=std_logic lab=EN}
C {lab_pin.sym} -960 -1150 2 0 {name=l10 sig_type=std_logic lab=enable_n}
C {sg13g2_pr/cap_cmim.sym} -400 -1100 0 0 {name=Cdecap
model=cap_cmim
w=52u
l=52u
m=1
spiceprefix=X
}
C {lab_pin.sym} -400 -1130 0 0 {name=l11 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} -400 -1070 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {Reset release} -1100 -900 0 0 0.5 0.5 {}
T {EN clears both flip-flops. RSTN rises on the second falling CLK edge after the level detector sees VDDL up.} -1100 -880 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -1000 -800 0 0 {name=Xclock VDD=VDDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -1040 -800 0 0 {name=l13 sig_type=std_logic lab=CLK}
C {lab_pin.sym} -960 -800 2 0 {name=l14 sig_type=std_logic lab=clock_n}
C {sg13g2_stdcells/sg13g2_buf_1.sym} -1000 -700 0 0 {name=Xlevel VDD=VDDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -1040 -700 0 0 {name=l15 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} -960 -700 2 0 {name=l16 sig_type=std_logic lab=vddl_up}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} -700 -750 0 0 {name=Xsync1 VDD=VDDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -790 -770 0 0 {name=l17 sig_type=std_logic lab=clock_n}
C {lab_pin.sym} -790 -750 0 0 {name=l18 sig_type=std_logic lab=vddl_up}
C {lab_pin.sym} -790 -730 0 0 {name=l19 sig_type=std_logic lab=EN}
C {lab_pin.sym} -610 -770 2 0 {name=l20 sig_type=std_logic lab=sync1}
C {lab_pin.sym} -610 -750 2 0 {name=l21 sig_type=std_logic lab=sync1_n}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} -400 -750 0 0 {name=Xsync2 VDD=VDDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -490 -770 0 0 {name=l22 sig_type=std_logic lab=clock_n}
C {lab_pin.sym} -490 -750 0 0 {name=l23 sig_type=std_logic lab=sync1}
C {lab_pin.sym} -490 -730 0 0 {name=l24 sig_type=std_logic lab=EN}
C {lab_pin.sym} -310 -770 2 0 {name=l25 sig_type=std_logic lab=sync2}
C {lab_pin.sym} -310 -750 2 0 {name=l26 sig_type=std_logic lab=sync2_n}
C {sg13g2_stdcells/sg13g2_buf_2.sym} -150 -750 0 0 {name=Xreset VDD=VDDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -190 -750 0 0 {name=l27 sig_type=std_logic lab=sync2}
C {lab_pin.sym} -110 -750 2 0 {name=l28 sig_type=std_logic lab=RSTN}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 50 -750 0 0 {name=Xreset_inverse VDD=VDDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 10 -750 0 0 {name=l200 sig_type=std_logic lab=RSTN}
C {lab_pin.sym} 90 -750 2 0 {name=l201 sig_type=std_logic lab=RESET}
T {Output clamps} -1100 -550 0 0 0.5 0.5 {}
T {Always-on gates hold SAMPLE and RST high and CONV, DOUT and DRDY low while RSTN is low, so the memory tracks IIN and the comparator sits in reset while the bias settles. B and BN reach the DAC unclamped. In standby VDDL is discharged, so both sit at VSS while the DAC's bit lines are tied, and once VDDL is up the logic in reset drives B low and BN high, which steers the DAC into DUMP.} -1100 -530 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_or2_1.sym} -1000 -450 0 0 {name=Xclamp_sample VDD=VDDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -1060 -470 0 0 {name=l29 sig_type=std_logic lab=SAMPLE_L}
C {lab_pin.sym} -1060 -430 0 0 {name=l30 sig_type=std_logic lab=RESET}
C {lab_pin.sym} -940 -450 2 0 {name=l31 sig_type=std_logic lab=SAMPLE}
C {sg13g2_stdcells/sg13g2_and2_1.sym} -1000 -350 0 0 {name=Xclamp_conv VDD=VDDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -1060 -370 0 0 {name=l32 sig_type=std_logic lab=CONV_L}
C {lab_pin.sym} -1060 -330 0 0 {name=l33 sig_type=std_logic lab=RSTN}
C {lab_pin.sym} -940 -350 2 0 {name=l34 sig_type=std_logic lab=CONV}
C {sg13g2_stdcells/sg13g2_or2_1.sym} -1000 -250 0 0 {name=Xclamp_rst VDD=VDDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -1060 -270 0 0 {name=l35 sig_type=std_logic lab=RST_L}
C {lab_pin.sym} -1060 -230 0 0 {name=l36 sig_type=std_logic lab=RESET}
C {lab_pin.sym} -940 -250 2 0 {name=l37 sig_type=std_logic lab=RST}
C {sg13g2_stdcells/sg13g2_and2_1.sym} -100 50 0 0 {name=Xclamp_dout7 VDD=VDDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -160 30 0 0 {name=l86 sig_type=std_logic lab=DOUT_L7}
C {lab_pin.sym} -160 70 0 0 {name=l87 sig_type=std_logic lab=RSTN}
C {lab_pin.sym} -40 50 2 0 {name=l88 sig_type=std_logic lab=DOUT7}
C {sg13g2_stdcells/sg13g2_and2_1.sym} -100 150 0 0 {name=Xclamp_dout6 VDD=VDDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -160 130 0 0 {name=l89 sig_type=std_logic lab=DOUT_L6}
C {lab_pin.sym} -160 170 0 0 {name=l90 sig_type=std_logic lab=RSTN}
C {lab_pin.sym} -40 150 2 0 {name=l91 sig_type=std_logic lab=DOUT6}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 350 -450 0 0 {name=Xclamp_dout5 VDD=VDDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 290 -470 0 0 {name=l92 sig_type=std_logic lab=DOUT_L5}
C {lab_pin.sym} 290 -430 0 0 {name=l93 sig_type=std_logic lab=RSTN}
C {lab_pin.sym} 410 -450 2 0 {name=l94 sig_type=std_logic lab=DOUT5}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 350 -350 0 0 {name=Xclamp_dout4 VDD=VDDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 290 -370 0 0 {name=l95 sig_type=std_logic lab=DOUT_L4}
C {lab_pin.sym} 290 -330 0 0 {name=l96 sig_type=std_logic lab=RSTN}
C {lab_pin.sym} 410 -350 2 0 {name=l97 sig_type=std_logic lab=DOUT4}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 350 -250 0 0 {name=Xclamp_dout3 VDD=VDDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 290 -270 0 0 {name=l98 sig_type=std_logic lab=DOUT_L3}
C {lab_pin.sym} 290 -230 0 0 {name=l99 sig_type=std_logic lab=RSTN}
C {lab_pin.sym} 410 -250 2 0 {name=l100 sig_type=std_logic lab=DOUT3}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 350 -150 0 0 {name=Xclamp_dout2 VDD=VDDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 290 -170 0 0 {name=l101 sig_type=std_logic lab=DOUT_L2}
C {lab_pin.sym} 290 -130 0 0 {name=l102 sig_type=std_logic lab=RSTN}
C {lab_pin.sym} 410 -150 2 0 {name=l103 sig_type=std_logic lab=DOUT2}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 350 -50 0 0 {name=Xclamp_dout1 VDD=VDDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 290 -70 0 0 {name=l104 sig_type=std_logic lab=DOUT_L1}
C {lab_pin.sym} 290 -30 0 0 {name=l105 sig_type=std_logic lab=RSTN}
C {lab_pin.sym} 410 -50 2 0 {name=l106 sig_type=std_logic lab=DOUT1}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 350 50 0 0 {name=Xclamp_dout0 VDD=VDDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 290 30 0 0 {name=l107 sig_type=std_logic lab=DOUT_L0}
C {lab_pin.sym} 290 70 0 0 {name=l108 sig_type=std_logic lab=RSTN}
C {lab_pin.sym} 410 50 2 0 {name=l109 sig_type=std_logic lab=DOUT0}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 350 150 0 0 {name=Xclamp_drdy VDD=VDDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 290 130 0 0 {name=l110 sig_type=std_logic lab=DRDY_L}
C {lab_pin.sym} 290 170 0 0 {name=l111 sig_type=std_logic lab=RSTN}
C {lab_pin.sym} 410 150 2 0 {name=l112 sig_type=std_logic lab=DRDY}
