v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} -300 0 0 0 {name=p1 lab=BL}
C {ipin.sym} -300 40 0 0 {name=p2 lab=VBP}
C {iopin.sym} -300 80 0 0 {name=p3 lab=VDDA}
T {DAC unit, 4 nA} -40 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MU l=16u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l_MU_D sig_type=std_logic lab=BL}
C {lab_pin.sym} -20 0 0 1 {name=l_MU_G sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 -30 0 0 {name=l_MU_S sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 0 0 0 {name=l_MU_B sig_type=std_logic lab=VDDA}
