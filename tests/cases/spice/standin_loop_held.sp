* Stand-in for bgr300 with a loop known by hand, for the loop bench with start held. The first stage gives 1 mS
* into 1 MOhm and 0.8 nF on net x, and cs_n's gate loads x with another 0.8 nF, so the closed
* loop sees 1.6 ms on x (99.47 Hz). The second stage gives 1 mS into 1 MOhm and 0.16 pF
* (994.7 kHz), and a minus b is 0.01 of the gate. The amplifier's gain is 1000 x 1000 (120 dB)
* and the loop gain 1e4 with both poles, so it crosses unity at 782.0 kHz with 51.83 degrees of
* margin. Near the crossing the gate's loading equals x's own, and a voltage injection alone
* would read 2 T + 1 there. This copy adds a first-stage gain that start, held at 1.5 V by the
* bench, switches on, so that the loop gain is 2e4: 126.02 dB, 1243 kHz and 38.67 degrees.
.subckt cs_n g sa da vss
GSTAGE da sa g sa 1m
CGATE g sa 0.8n
.ends cs_n

.subckt bgr300 vdd vss vref trim5 trim4 trim3 trim2 trim1 trim0
GFIRST vss x a b 1m
RFIRST x vss 1meg
BHELD vss x I = 1m * (v(a) - v(b)) * v(start) / 1.5
RSTART start vss 1meg
CFIRST x vss 0.8n
XS x vss gate vss cs_n
RSECOND gate vss 1meg
CSECOND gate vss 0.16p
EA a vss gate vss 0.005
EB b vss gate vss -0.005
RREF vref vss 1meg
.ends bgr300
