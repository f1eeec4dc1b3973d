.subckt bgr300 vdd vss vref
Cw0 gate x 1e-15
Cw1 a a 1e-15
Cw2 vref vss 1e-15
Cw3 b vss 1e-15
.ends bgr300
