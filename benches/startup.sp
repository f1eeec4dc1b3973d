* bgr300 start-up bench: supply ramp from 0 to vdd, then 1 ms at vdd, code 32, 5 pF load
X1 vdd 0 vref vdd 0 0 0 0 0 bgr300
VDD vdd 0 PWL(0 0 {ramp} {vdd})
CLOAD vref 0 5p
.tran 2u {ramp + 1m}

.control
run
wrdata startup.txt v(vref)
.endc
.end
