.subckt bgr300 vdd vss vref
X0 gate x sky130_fd_pr__cap_mim_m3_1 l=10 w=10
Cw0 gate x 1e-15
Cw1 a vss 1e-15
Cw2 vref vss 1e-15
.ends bgr300
