* Stand-in for bgr300 with its release point known by hand, for the release bench
.subckt mirror_row g da db vdd
BDA vdd da I = 1u * max(v(vdd, g) - 0.5, 0)
BDB vdd db I = 1u * max(v(vdd, g) - 0.5, 0)
.ends mirror_row

.subckt bgr300 vdd vss vref trim5 trim4 trim3 trim2 trim1 trim0
XM gate a b vdd mirror_row
RR1A a vss 619.2k
RQ1 a vss 1238.4k
RR1B b vss 619.2k
RR2 b qb 59.4k
VQB qb vss 0.5
BAMP amp vss V = v(vdd, vss) - 2.5
RAMP amp gate 1k
BSTART startb vss V = v(vdd, vss) - v(vdd, vss) * min(1, max(0, 0.5 + (0.45u - 0.05u * sgn(ddt(v(gate))) - v(a) / 1238.4k) / 0.1u))
* The comparator's own output, a quarter of node a, so that the bench's reading of it is known
BCOMPARATOR start vss V = 0.25 * v(a)
RREF vref vss 1meg
.ends bgr300
