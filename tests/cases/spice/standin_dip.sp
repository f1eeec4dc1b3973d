* Stand-in for bgr300 whose output follows an eleventh of the supply through 2 MOhm, for the dip
* bench. With the bench's 5 pF the output settles with 10 us, at 300.0 mV from 3.3 V and 181.82 mV
* from 2.0 V.
.subckt bgr300 vdd vss vref trim5 trim4 trim3 trim2 trim1 trim0
ESOURCE follow vss vdd vss 0.0909090909
RSOURCE follow vref 2meg
.ends bgr300
