* bgr300, extracted by Magic
.subckt bgr300 vdd vss vref trim0
X0 gate x sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X1 a gate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.49 pd=2.8
+ as=0.49 ps=2.8 w=0.7 l=20
Cw0 gate x 2e-15
Cw1 gate vdd 3e-15
Cw2 vss gate 1e-15
Cw3 gate nb 5e-16
Cw4 x gate 1.5e-15
Cw5 x vss 4e-15
Cw6 load x 2.5e-16
Cw7 vref vss 1.2e-15
Cw8 trim0 vref 3e-16
Cw9 a p1 1e-15
Cw10 p2 a 2e-15
Cw11 a p3 3e-15
Cw12 p4 a 4e-15
Cw13 a b 5e-16
Cw14 b q1 4e-15
Cw15 q2 b 3e-15
Cw16 b q3 2e-15
Cw17 q4 b 5e-16
.ends bgr300
