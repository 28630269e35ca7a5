v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {nosuch_symbol.sym} 0 0 0 0 {name=x1}
C {vsource.sym} 200 0 0 0 {name=V1 value=1}
C {lab_pin.sym} 200 -30 0 0 {name=l1 lab=a}
C {lab_pin.sym} 200 30 0 0 {name=l2 lab=0}
