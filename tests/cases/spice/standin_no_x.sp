* Stand-in for bgr300 with vref alone and no net x, for the loop bench's missing-net refusal
.param vdd=3.3
.subckt bgr300 vdd vss vref trim5 trim4 trim3 trim2 trim1 trim0
BREF vref vss V = 0.3
.ends bgr300
