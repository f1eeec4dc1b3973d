* Stand-in for bgr300 with figures known by hand, for the dc bench's control lines
.param vdd=3.3
.subckt bgr300 vdd vss vref trim5 trim4 trim3 trim2 trim1 trim0
BREF vref vss V = 0.3 + 1e-3 * (v(vdd, vss) - 3.3)
RSUPPLY vdd vss 330k
VB b vss 0.6
VQB qb vss 0.54
RTAP t32 vss 1meg
.ends bgr300
