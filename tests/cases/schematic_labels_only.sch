v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 model=sg13_lv_nmos spiceprefix=X w=1u l=1u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M2 model=sg13_lv_nmos spiceprefix=X w=1u l=1u ng=1 m=1}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=OUT}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=INP}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=MID}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=MID}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=BIAS}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=VSS}
