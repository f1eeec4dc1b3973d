* Stand-in for bgr300 rising 10 uV/C from 300 mV at 27 C, for the tc bench's control lines
.param vdd=3.3
.subckt bgr300 vdd vss vref trim5 trim4 trim3 trim2 trim1 trim0
BREF vref vss V = 0.3 + 1e-5 * (temper - 27)
.ends bgr300
