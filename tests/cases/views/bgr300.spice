.subckt bgr300 vdd vss vref trim[5] trim[4] trim[3] trim[2] trim[1] trim[0]
.ends bgr300
