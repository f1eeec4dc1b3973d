* bgr300 dc bench: operating point, supply sweep, supply rejection, noise and output impedance at code 32
X1 vdd 0 vref vdd 0 0 0 0 0 bgr300
VDD vdd 0 dc {vdd} ac 1
IOUT 0 vref dc 0 ac 0
CLOAD vref 0 5p

* NODESETS
* A nodeset is fixed when the netlist is read, and an .if around nodesets breaks the kit's
* parameters, so each net's nodeset acts through a chain of its own: a hold node set to 0 V, a
* resistor and a source to the net. The resistors are 1 TOhm for the first solve, which thus
* starts from nothing, and the control block then sets them to 1 Ohm and the sources to the
* voltages of a solve. A chain carries no current once a solve is released, so it adds nothing to
* any figure.
VSEED_A x1.a seed_a dc 0
RSEED_A seed_a hold_a 1e12
VSEED_B x1.b seed_b dc 0
RSEED_B seed_b hold_b 1e12
VSEED_QB x1.qb seed_qb dc 0
RSEED_QB seed_qb hold_qb 1e12
VSEED_X x1.x seed_x dc 0
RSEED_X seed_x hold_x 1e12
VSEED_GATE x1.gate seed_gate dc 0
RSEED_GATE seed_gate hold_gate 1e12
VSEED_LOAD x1.load seed_load dc 0
RSEED_LOAD seed_load hold_load 1e12
VSEED_TAIL x1.tail seed_tail dc 0
RSEED_TAIL seed_tail hold_tail 1e12
VSEED_NB x1.nb seed_nb dc 0
RSEED_NB seed_nb hold_nb 1e12
VSEED_PB x1.pb seed_pb dc 0
RSEED_PB seed_pb hold_pb 1e12
VSEED_START x1.start seed_start dc 0
RSEED_START seed_start hold_start 1e12
.nodeset v(hold_a)=0 v(hold_b)=0 v(hold_qb)=0 v(hold_x)=0 v(hold_gate)=0 v(hold_load)=0
+ v(hold_tail)=0 v(hold_nb)=0 v(hold_pb)=0 v(hold_start)=0


* The kit's noise analysis does not run under KLU, which the configuration sets for every
* simulation, so this deck goes back to the sparse solver.
.options sparse
.control
* OPERATING POINT
* The one solve from scratch. It may take gmin and source stepping but not ngspice's last resort, a
* short transient whose end need not be a DC solution. The core current is read from the branch B
* voltages with the nominal 1.8 kOhm unit, 344 units for R1b and 33 for R2, so a solve on the
* zero-current state shows as a current near zero.
optran 1 1 1 0 0 0
op
let vref_mv = v(vref) * 1000
let idd_ua = -i(vdd) * 1e6
let core_ua = (v(x1.b) / 619.2e3 + (v(x1.b) - v(x1.qb)) / 59.4e3) * 1e6
print vref_mv idd_ua core_ua

* SECOND STAGE HEADROOM
* cs_n's VDS less its VGS, and bias_p's output VSD less its diode's VSG. Each is positive when
* its device is saturated with a threshold to spare.
let cs_margin_mv = (v(x1.gate) - v(x1.x)) * 1000
let load_margin_mv = (v(x1.pb) - v(x1.gate)) * 1000
print cs_margin_mv load_margin_mv

* NODESETS FROM THE FIRST SOLVE
* Every later analysis would solve its operating point again from scratch, which here takes gmin
* stepping each time and ran into the bench's time-out in CI. The chains now hold each net at the
* first solve, and optran's first three fields leave plain Newton iterations only, with no gmin
* stepping, source stepping or transient, so a later solve lands next to the first one within
* ngspice's iteration counts or fails the run.
set first = $curplot
foreach net a b qb x gate load tail nb pb start
  let value = v(x1.$net)
  alter vseed_$net dc = value
  alter rseed_$net = 1
end
optran 1 0 0 0 0 0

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
let tap_uvrms = onoise_total * 1e6
let noise_uvrms = sqrt(tap_uvrms ^ 2 + 4 * 1.380649e-23 * 398 * 16.4e3 * 9.9 * 1e12)
print noise_uvrms
noise v(vref) vdd dec 5 0.1 10
let noise_vref_uvrms = onoise_total * 1e6
print noise_vref_uvrms

* OUTPUT IMPEDANCE
* 1 A of ac current into vref at 1 Hz with the supply's ac off, so v(vref) in volts is the
* impedance in ohms
alter vdd acmag = 0
alter iout acmag = 1
ac lin 1 1 1
let zout_kohm = mag(v(vref)) / 1e3
print zout_kohm

* LINE
* ngspice's dc sweep fails to converge from the point before at some supplies here, and then
* solves that point again from scratch. The sweep is therefore a walk of operating points 50 mV
* apart from the first solve's supply to each end of 3.0 to 3.6 V, each started from the nodesets
* of the point before.
setplot $first
let high = v(vref)
let low = v(vref)
foreach step 0.05 -0.05
  set last = $first
  setplot $first
  let level = v(vdd)
  while abs(level + ($step) - 3.3) lt 0.3001
    setplot $last
    foreach net a b qb x gate load tail nb pb start
      let value = v(x1.$net)
      alter vseed_$net dc = value
    end
    setplot $first
    let level = level + ($step)
    alter vdd dc = level
    op
    set last = $curplot
    setplot $first
    let point = {$last}.v(vref)
    if point gt high
      let high = point
    end
    if point lt low
      let low = point
    end
  end
end
let line_mv = (high - low) * 1000
print line_mv
.endc
.end
