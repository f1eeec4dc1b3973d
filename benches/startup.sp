* bgr300 start-up bench: supply ramp from 0 to vdd, then 1 ms at vdd, code 32, 5 pF load
X1 vdd 0 vref vdd 0 0 0 0 0 bgr300
VDD vdd 0 PWL(0 0 {ramp} {vdd})
CLOAD vref 0 5p

* A slow ramp runs with a step limit of 10 us, which halves its run time. Its settle time lies
* near 7 us against the limit of 50 us, so a reading to 10 us serves. A fast ramp keeps the
* default limit of 2 us, since its settle time lies near the limit and a limit of 5 us moved it
* by 0.6 us.
.param step_limit = {ramp > 10u ? 10u : 2u}
.tran 2u {ramp + 1m} 0 {step_limit}

.control
run
wrdata startup.txt v(vref)
.endc
.end
