* hand-written case
.subckt pair da vdd
X0 da vdd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1
X1 vdd vdd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1
.ends pair
