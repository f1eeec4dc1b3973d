* bgr300 dc bench: operating point, supply sweep, supply rejection and noise at code 32
X1 vdd 0 vref vdd 0 0 0 0 0 bgr300
VDD vdd 0 dc {vdd} ac 1
CLOAD vref 0 5p

.control
* OPERATING POINT
* The core current is read from the branch B voltages with the nominal 1.8 kOhm unit, 344 units
* for R1b and 33 for R2, so a solve on the zero-current state shows as a current near zero.
op
let vref_mv = v(vref) * 1000
let idd_ua = -i(vdd) * 1e6
let core_ua = (v(x1.b) / 619.2e3 + (v(x1.b) - v(x1.qb)) / 59.4e3) * 1e6
print vref_mv idd_ua core_ua

* LINE
dc vdd 3.0 3.6 0.05
let line_mv = (vecmax(v(vref)) - vecmin(v(vref))) * 1000
print line_mv

* SUPPLY REJECTION
ac dec 10 10 100k
meas ac gain_1k find vdb(vref) at=1k
let psrr_db_1k = -gain_1k
print psrr_db_1k

* NOISE
* The kit's .noise reads low through a fully-on nfet_g5v0d10v5, and six lie between the tap and
* vref, so the figure is the tap node t32 with the tree's thermal noise added in power. The tree's
* on-resistance is 16.4 kOhm at code 32 (tests/tree.test, tt), taken at 398 K for every corner as
* a bound; its noise over 0.1 to 10 Hz is under 0.1 uV. The direct vref reading is printed apart
* and judged by no row.
noise v(x1.t32) vdd dec 5 0.1 10
setplot noise2
let tap_uvrms = onoise_total * 1e6
let noise_uvrms = sqrt(tap_uvrms ^ 2 + 4 * 1.380649e-23 * 398 * 16.4e3 * 9.9 * 1e12)
print noise_uvrms
setplot dc1
noise v(vref) vdd dec 5 0.1 10
setplot noise4
let noise_vref_uvrms = onoise_total * 1e6
print noise_vref_uvrms
.endc
.end
