v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 0 0 100 0 {lab=A}
C {lab_pin.sym} 0 0 0 0 {name=l1 lab=A}
