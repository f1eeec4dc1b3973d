* hand-written case for the PNP census
.subckt pnp8_cc ea eb vss
X0 vss vss ea sky130_fd_pr__pnp_05v5_W3p40L3p40
X1 vss vss eb sky130_fd_pr__pnp_05v5_W3p40L3p40
X2 vss vss eb sky130_fd_pr__pnp_05v5_W3p40L3p40
X3 vss vss eb sky130_fd_pr__pnp_05v5_W3p40L3p40
X4 vss vss eb sky130_fd_pr__pnp_05v5_W3p40L3p40
X5 vss vss eb sky130_fd_pr__pnp_05v5_W3p40L3p40
X6 vss vss eb sky130_fd_pr__pnp_05v5_W3p40L3p40
X7 vss vss eb sky130_fd_pr__pnp_05v5_W3p40L3p40
X8 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
X9 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
X10 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
X11 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
X12 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
X13 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
X14 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
X15 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
X16 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
X17 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
X18 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
X19 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
X20 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
X21 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
X22 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
X23 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
X24 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
.ends pnp8_cc
