v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=IUNIT}
C {ipin.sym} -300 40 0 0 {name=p2 lab=EN}
C {opin.sym} -300 80 0 0 {name=p3 lab=VBP}
C {opin.sym} -300 120 0 0 {name=p4 lab=VBPC}
C {opin.sym} -300 160 0 0 {name=p5 lab=VBN}
C {opin.sym} -300 200 0 0 {name=p6 lab=VBNC}
C {iopin.sym} -300 240 0 0 {name=p7 lab=VDDA}
C {iopin.sym} -300 280 0 0 {name=p8 lab=VSS}
T {IUNIT input} -40 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MT0 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l_MT0_D sig_type=std_logic lab=IUNIT}
C {lab_pin.sym} -20 0 0 1 {name=l_MT0_G sig_type=std_logic lab=NG}
C {lab_pin.sym} 20 30 0 0 {name=l_MT0_S sig_type=std_logic lab=NM0}
C {lab_pin.sym} 20 0 0 0 {name=l_MT0_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 140 0 0 {name=MB0 l=16u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 110 0 0 {name=l_MB0_D sig_type=std_logic lab=NM0}
C {lab_pin.sym} -20 140 0 1 {name=l_MB0_G sig_type=std_logic lab=NG}
C {lab_pin.sym} 20 170 0 0 {name=l_MB0_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 140 0 0 {name=l_MB0_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 280 0 0 {name=MF l=4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 250 0 0 {name=l_MF_D sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -20 280 0 1 {name=l_MF_G sig_type=std_logic lab=IUNIT}
C {lab_pin.sym} 20 310 0 0 {name=l_MF_S sig_type=std_logic lab=NG}
C {lab_pin.sym} 20 280 0 0 {name=l_MF_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 420 0 0 {name=MTIB l=1u w=1u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 390 0 0 {name=l_MTIB_3_0__D sig_type=std_logic lab=NG}
C {lab_pin.sym} -20 420 0 1 {name=l_MTIB_3_0__G sig_type=std_logic lab=NG}
C {lab_pin.sym} 20 450 0 0 {name=l_MTIB_3_0__S sig_type=std_logic lab=NIBM}
C {lab_pin.sym} 20 420 0 0 {name=l_MTIB_3_0__B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 560 0 0 {name=MBIB l=16u w=0.5u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 530 0 0 {name=l_MBIB_3_0__D sig_type=std_logic lab=NIBM}
C {lab_pin.sym} -20 560 0 1 {name=l_MBIB_3_0__G sig_type=std_logic lab=NG}
C {lab_pin.sym} 20 590 0 0 {name=l_MBIB_3_0__S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 560 0 0 {name=l_MBIB_3_0__B sig_type=std_logic lab=VSS}
T {1:16 copy} 300 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 0 0 0 {name=MT1 l=1u w=1u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 -30 0 0 {name=l_MT1_15_0__D sig_type=std_logic lab=REF}
C {lab_pin.sym} 320 0 0 1 {name=l_MT1_15_0__G sig_type=std_logic lab=NG}
C {lab_pin.sym} 360 30 0 0 {name=l_MT1_15_0__S sig_type=std_logic lab=NR}
C {lab_pin.sym} 360 0 0 0 {name=l_MT1_15_0__B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 140 0 0 {name=MB1 l=16u w=0.5u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 110 0 0 {name=l_MB1_15_0__D sig_type=std_logic lab=NR}
C {lab_pin.sym} 320 140 0 1 {name=l_MB1_15_0__G sig_type=std_logic lab=NG}
C {lab_pin.sym} 360 170 0 0 {name=l_MB1_15_0__S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 360 140 0 0 {name=l_MB1_15_0__B sig_type=std_logic lab=VSS}
T {PMOS reference} 640 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 0 0 0 {name=MPU l=16u w=1.5u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 30 0 0 {name=l_MPU_15_0__D sig_type=std_logic lab=RB}
C {lab_pin.sym} 660 0 0 1 {name=l_MPU_15_0__G sig_type=std_logic lab=VBP}
C {lab_pin.sym} 700 -30 0 0 {name=l_MPU_15_0__S sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 700 0 0 0 {name=l_MPU_15_0__B sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 140 0 0 {name=MPC l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 170 0 0 {name=l_MPC_D sig_type=std_logic lab=REF}
C {lab_pin.sym} 660 140 0 1 {name=l_MPC_G sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 700 110 0 0 {name=l_MPC_S sig_type=std_logic lab=RB}
C {lab_pin.sym} 700 140 0 0 {name=l_MPC_B sig_type=std_logic lab=VDDA}
C {sg13g2_pr/cap_cmim.sym} 680 280 0 0 {name=CC[4:0] model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
C {lab_pin.sym} 680 250 0 0 {name=l_CC_4_0__c0 sig_type=std_logic lab=REF}
C {lab_pin.sym} 680 310 0 0 {name=l_CC_4_0__c1 sig_type=std_logic lab=VDDA}
T {gate-line helper} 980 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 0 0 0 {name=MH0 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 -30 0 0 {name=l_MH0_D sig_type=std_logic lab=HA}
C {lab_pin.sym} 1000 0 0 1 {name=l_MH0_G sig_type=std_logic lab=REF}
C {lab_pin.sym} 1040 30 0 0 {name=l_MH0_S sig_type=std_logic lab=HS}
C {lab_pin.sym} 1040 0 0 0 {name=l_MH0_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 140 0 0 {name=MH1 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 110 0 0 {name=l_MH1_D sig_type=std_logic lab=F}
C {lab_pin.sym} 1000 140 0 1 {name=l_MH1_G sig_type=std_logic lab=IUNIT}
C {lab_pin.sym} 1040 170 0 0 {name=l_MH1_S sig_type=std_logic lab=HS}
C {lab_pin.sym} 1040 140 0 0 {name=l_MH1_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 280 0 0 {name=MSHT l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 250 0 0 {name=l_MSHT_D sig_type=std_logic lab=HS}
C {lab_pin.sym} 1000 280 0 1 {name=l_MSHT_G sig_type=std_logic lab=ENI}
C {lab_pin.sym} 1040 310 0 0 {name=l_MSHT_S sig_type=std_logic lab=NHT}
C {lab_pin.sym} 1040 280 0 0 {name=l_MSHT_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 420 0 0 {name=MTHT l=1u w=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 390 0 0 {name=l_MTHT_1_0__D sig_type=std_logic lab=NHT}
C {lab_pin.sym} 1000 420 0 1 {name=l_MTHT_1_0__G sig_type=std_logic lab=NG}
C {lab_pin.sym} 1040 450 0 0 {name=l_MTHT_1_0__S sig_type=std_logic lab=NHTM}
C {lab_pin.sym} 1040 420 0 0 {name=l_MTHT_1_0__B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 560 0 0 {name=MBHT l=16u w=0.5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 530 0 0 {name=l_MBHT_1_0__D sig_type=std_logic lab=NHTM}
C {lab_pin.sym} 1000 560 0 1 {name=l_MBHT_1_0__G sig_type=std_logic lab=NG}
C {lab_pin.sym} 1040 590 0 0 {name=l_MBHT_1_0__S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1040 560 0 0 {name=l_MBHT_1_0__B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 700 0 0 {name=MLA1 l=16u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 730 0 0 {name=l_MLA1_D sig_type=std_logic lab=HAM}
C {lab_pin.sym} 1000 700 0 1 {name=l_MLA1_G sig_type=std_logic lab=HAM}
C {lab_pin.sym} 1040 670 0 0 {name=l_MLA1_S sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1040 700 0 0 {name=l_MLA1_B sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 840 0 0 {name=MLA0 l=0.6u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 870 0 0 {name=l_MLA0_D sig_type=std_logic lab=HA}
C {lab_pin.sym} 1000 840 0 1 {name=l_MLA0_G sig_type=std_logic lab=HA}
C {lab_pin.sym} 1040 810 0 0 {name=l_MLA0_S sig_type=std_logic lab=HAM}
C {lab_pin.sym} 1040 840 0 0 {name=l_MLA0_B sig_type=std_logic lab=HAM}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 980 0 0 {name=MLF1 l=16u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 1010 0 0 {name=l_MLF1_D sig_type=std_logic lab=FM}
C {lab_pin.sym} 1000 980 0 1 {name=l_MLF1_G sig_type=std_logic lab=FM}
C {lab_pin.sym} 1040 950 0 0 {name=l_MLF1_S sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1040 980 0 0 {name=l_MLF1_B sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 1120 0 0 {name=MLF0 l=0.6u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 1150 0 0 {name=l_MLF0_D sig_type=std_logic lab=F}
C {lab_pin.sym} 1000 1120 0 1 {name=l_MLF0_G sig_type=std_logic lab=F}
C {lab_pin.sym} 1040 1090 0 0 {name=l_MLF0_S sig_type=std_logic lab=FM}
C {lab_pin.sym} 1040 1120 0 0 {name=l_MLF0_B sig_type=std_logic lab=FM}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 1260 0 0 {name=MPF l=0.6u w=0.15u ng=1 m=24 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 1290 0 0 {name=l_MPF_23_0__D sig_type=std_logic lab=NF}
C {lab_pin.sym} 1000 1260 0 1 {name=l_MPF_23_0__G sig_type=std_logic lab=F}
C {lab_pin.sym} 1040 1230 0 0 {name=l_MPF_23_0__S sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1040 1260 0 0 {name=l_MPF_23_0__B sig_type=std_logic lab=VBP}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 1400 0 0 {name=MSP l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 1370 0 0 {name=l_MSP_D sig_type=std_logic lab=NF}
C {lab_pin.sym} 1000 1400 0 1 {name=l_MSP_G sig_type=std_logic lab=ENI}
C {lab_pin.sym} 1040 1430 0 0 {name=l_MSP_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1040 1400 0 0 {name=l_MSP_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 1540 0 0 {name=MPD l=16u w=6u ng=1 m=6 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 1570 0 0 {name=l_MPD_5_0__D sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1000 1540 0 1 {name=l_MPD_5_0__G sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1040 1510 0 0 {name=l_MPD_5_0__S sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1040 1540 0 0 {name=l_MPD_5_0__B sig_type=std_logic lab=VDDA}
T {cascode line} 1320 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 0 0 0 {name=MCB1 l=12.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 30 0 0 {name=l_MCB1_D sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1340 0 0 1 {name=l_MCB1_G sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1380 -30 0 0 {name=l_MCB1_S sig_type=std_logic lab=NCB}
C {lab_pin.sym} 1380 0 0 0 {name=l_MCB1_B sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 140 0 0 {name=MCB0 l=12.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 170 0 0 {name=l_MCB0_D sig_type=std_logic lab=NCB}
C {lab_pin.sym} 1340 140 0 1 {name=l_MCB0_G sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1380 110 0 0 {name=l_MCB0_S sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1380 140 0 0 {name=l_MCB0_B sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 280 0 0 {name=MSVC l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 250 0 0 {name=l_MSVC_D sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1340 280 0 1 {name=l_MSVC_G sig_type=std_logic lab=ENI}
C {lab_pin.sym} 1380 310 0 0 {name=l_MSVC_S sig_type=std_logic lab=NVC}
C {lab_pin.sym} 1380 280 0 0 {name=l_MSVC_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 420 0 0 {name=MTVC l=1u w=1u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 390 0 0 {name=l_MTVC_3_0__D sig_type=std_logic lab=NVC}
C {lab_pin.sym} 1340 420 0 1 {name=l_MTVC_3_0__G sig_type=std_logic lab=NG}
C {lab_pin.sym} 1380 450 0 0 {name=l_MTVC_3_0__S sig_type=std_logic lab=NVCM}
C {lab_pin.sym} 1380 420 0 0 {name=l_MTVC_3_0__B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 560 0 0 {name=MBVC l=16u w=0.5u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 530 0 0 {name=l_MBVC_3_0__D sig_type=std_logic lab=NVCM}
C {lab_pin.sym} 1340 560 0 1 {name=l_MBVC_3_0__G sig_type=std_logic lab=NG}
C {lab_pin.sym} 1380 590 0 0 {name=l_MBVC_3_0__S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 560 0 0 {name=l_MBVC_3_0__B sig_type=std_logic lab=VSS}
T {NMOS lines} 1660 -120 0 0 0.4 0.4 {}
T {VBNC: held at VSS; the memory regulates its own cascode} 1660 1200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 0 0 0 {name=MPN l=16u w=1.5u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 30 0 0 {name=l_MPN_7_0__D sig_type=std_logic lab=NBL}
C {lab_pin.sym} 1680 0 0 1 {name=l_MPN_7_0__G sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1720 -30 0 0 {name=l_MPN_7_0__S sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1720 0 0 0 {name=l_MPN_7_0__B sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 140 0 0 {name=MPNC l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 170 0 0 {name=l_MPNC_D sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1680 140 0 1 {name=l_MPNC_G sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1720 110 0 0 {name=l_MPNC_S sig_type=std_logic lab=NBL}
C {lab_pin.sym} 1720 140 0 0 {name=l_MPNC_B sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 280 0 0 {name=MNB l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 250 0 0 {name=l_MNB_D sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1680 280 0 1 {name=l_MNB_G sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1720 310 0 0 {name=l_MNB_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1720 280 0 0 {name=l_MNB_B sig_type=std_logic lab=VSS}
T {enable} 2000 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2040 0 0 0 {name=MPE0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2060 30 0 0 {name=l_MPE0_D sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2020 0 0 1 {name=l_MPE0_G sig_type=std_logic lab=EN}
C {lab_pin.sym} 2060 -30 0 0 {name=l_MPE0_S sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2060 0 0 0 {name=l_MPE0_B sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 140 0 0 {name=MNE0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2060 110 0 0 {name=l_MNE0_D sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2020 140 0 1 {name=l_MNE0_G sig_type=std_logic lab=EN}
C {lab_pin.sym} 2060 170 0 0 {name=l_MNE0_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2060 140 0 0 {name=l_MNE0_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2040 280 0 0 {name=MPE1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2060 310 0 0 {name=l_MPE1_D sig_type=std_logic lab=ENI}
C {lab_pin.sym} 2020 280 0 1 {name=l_MPE1_G sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2060 250 0 0 {name=l_MPE1_S sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2060 280 0 0 {name=l_MPE1_B sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 420 0 0 {name=MNE1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2060 390 0 0 {name=l_MNE1_D sig_type=std_logic lab=ENI}
C {lab_pin.sym} 2020 420 0 1 {name=l_MNE1_G sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2060 450 0 0 {name=l_MNE1_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2060 420 0 0 {name=l_MNE1_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2040 560 0 0 {name=MPP0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2060 590 0 0 {name=l_MPP0_D sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2020 560 0 1 {name=l_MPP0_G sig_type=std_logic lab=ENI}
C {lab_pin.sym} 2060 530 0 0 {name=l_MPP0_S sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2060 560 0 0 {name=l_MPP0_B sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 2040 700 0 0 {name=MPP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2060 730 0 0 {name=l_MPP1_D sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 2020 700 0 1 {name=l_MPP1_G sig_type=std_logic lab=ENI}
C {lab_pin.sym} 2060 670 0 0 {name=l_MPP1_S sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2060 700 0 0 {name=l_MPP1_B sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 840 0 0 {name=MNP0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2060 810 0 0 {name=l_MNP0_D sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2020 840 0 1 {name=l_MNP0_G sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2060 870 0 0 {name=l_MNP0_S sig_type=std_logic lab=NP0}
C {lab_pin.sym} 2060 840 0 0 {name=l_MNP0_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 980 0 0 {name=MNP1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2060 950 0 0 {name=l_MNP1_D sig_type=std_logic lab=NP0}
C {lab_pin.sym} 2020 980 0 1 {name=l_MNP1_G sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2060 1010 0 0 {name=l_MNP1_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2060 980 0 0 {name=l_MNP1_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 1120 0 0 {name=MNP2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2060 1090 0 0 {name=l_MNP2_D sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 2020 1120 0 1 {name=l_MNP2_G sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2060 1150 0 0 {name=l_MNP2_S sig_type=std_logic lab=NP2}
C {lab_pin.sym} 2060 1120 0 0 {name=l_MNP2_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 1260 0 0 {name=MNP3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2060 1230 0 0 {name=l_MNP3_D sig_type=std_logic lab=NP2}
C {lab_pin.sym} 2020 1260 0 1 {name=l_MNP3_G sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2060 1290 0 0 {name=l_MNP3_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2060 1260 0 0 {name=l_MNP3_B sig_type=std_logic lab=VSS}
