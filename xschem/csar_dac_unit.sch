v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -200 -120 20 -120 {}
N 20 -120 60 -120 {}
N 20 -120 20 -30 {}
N 20 0 60 0 {}
N 60 -120 60 0 {}
N -200 0 -20 0 {}
N 20 30 20 100 {}
N 20 100 200 100 {}
T {============================================================
csar_dac_unit  one PMOS unit of the current DAC
============================================================} -200 -260 0 0 0.35 0.35 {}
C {opin.sym} 200 100 0 0 {name=p1 lab=BL}
C {ipin.sym} -200 0 0 0 {name=p2 lab=VBP}
C {iopin.sym} -200 -120 0 1 {name=p3 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MU l=16u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {DAC unit, 4 nA: 24 um2 of gate
for a unit sigma near 1.2%} 130 -10 0 0 0.2 0.2 {}
