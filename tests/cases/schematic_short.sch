v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 0 -100 100 -100 {lab=A}
N 50 -100 50 -50 {lab=B}
C {lab_pin.sym} 0 -100 0 0 {name=l1 lab=A}
C {lab_pin.sym} 100 -100 0 1 {name=l2 lab=A}
C {lab_pin.sym} 50 -50 3 0 {name=l3 lab=B}
