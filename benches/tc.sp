* bgr300 temperature bench: output at code 32 from -40 to 125 C
X1 vdd 0 vref vdd 0 0 0 0 0 bgr300
VDD vdd 0 dc {vdd}
CLOAD vref 0 5p

.control
* BOX TEMPERATURE COEFFICIENT
* The spread of the output over the sweep over its mean and the 165 C span, in ppm/C
dc temp -40 125 16.5
let box_ppm = (vecmax(v(vref)) - vecmin(v(vref))) / mean(v(vref)) / 165 * 1e6
let tc_max_mv = vecmax(v(vref)) * 1000
let tc_min_mv = vecmin(v(vref)) * 1000
print box_ppm tc_max_mv tc_min_mv
.endc
.end
