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

* A slow ramp runs with Gear integration. With the trapezoidal rule the 1 ms ramp at fs_125 takes
* nanosecond steps for minutes near 1 us, where the supply is a few millivolts and the stacks'
* inner nodes hang on leakage alone. A fast ramp keeps the trapezoidal rule, since Gear at the
* 2 us step limit moved the settle time at ss_27 from 30.2 to 38.7 us, against 30.7 and 31.0 us
* for the two at a 0.5 us limit.
.csparam slow = {ramp > 10u ? 1 : 0}

.control
if slow > 0.5
  option method=gear
end
run
wrdata startup.txt v(vref)
.endc
.end
