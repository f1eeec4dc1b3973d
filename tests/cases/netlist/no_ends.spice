.subckt pnp8_cc ea eb vss
X0 vss vss ea sky130_fd_pr__pnp_05v5_W3p40L3p40
