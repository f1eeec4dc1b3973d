* hand-written case
.subckt pair da db vdd
X0 da vdd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 l=1
.ends pair
