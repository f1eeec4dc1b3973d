.subckt bgr300 vdd vss vref
Cw0 gate x 1e-15
Cw1 a b 1e-15
+ m=2
Cw2 vref vss 1e-15
.ends bgr300
