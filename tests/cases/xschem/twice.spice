.subckt bgr300 vdd vss vref trim5
+ trim4 trim3 trim2 trim1 trim0
.ends
.subckt bgr300 a b
.ends
