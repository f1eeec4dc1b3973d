v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {swapped.sym} 0 0 0 0 {name=X1}
C {lab_pin.sym} 0 -60 0 0 {name=p1 lab=vdd}
C {lab_pin.sym} 0 60 0 0 {name=p2 lab=vss}
C {lab_pin.sym} 80 0 0 1 {name=p3 lab=vref}
C {lab_pin.sym} -80 0 0 0 {name=p4 lab=trim[5:0]}
