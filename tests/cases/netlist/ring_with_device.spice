* hand-written case
.subckt ring_p vss
X0 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
.ends ring_p
