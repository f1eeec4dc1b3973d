* Stand-in for bgr300 rising 10 uV/C from 300 mV at 27 C, for the tc bench's control lines. The
* nets that the bench seeds have a resistor each to vss.
.param vdd=3.3
.subckt bgr300 vdd vss vref trim5 trim4 trim3 trim2 trim1 trim0
BREF vref vss V = 0.3 + 1e-5 * (temper - 27)
RA a vss 1meg
RB b vss 1meg
RQB qb vss 1meg
RX x vss 1meg
RGATE gate vss 1meg
RLOAD load vss 1meg
RTAIL tail vss 1meg
RNB nb vss 1meg
RPB pb vss 1meg
RSTART start vss 1meg
.ends bgr300
