* bgr300 temperature bench: output at code 32 from -40 to 125 C
X1 vdd 0 vref vdd 0 0 0 0 0 bgr300
VDD vdd 0 dc {vdd}
CLOAD vref 0 5p

* NODESETS
* Each net's nodeset acts through a chain of its own, as in the dc bench: a hold node set to 0 V,
* a resistor and a source to the net. The resistors are 1 TOhm for the first solve, which thus
* starts from nothing, and 1 Ohm once the sources hold the point before. A chain carries no
* current once a solve is released.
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

.control
* TEMPERATURE WALK
* A dc sweep of temperature solves every point from scratch under signoff's HSPICE compatibility
* mode, 2.5 s a point here. The bench walks the same eleven points 16.5 C apart as operating
* points instead, each started from the nodesets of the point before, which halves its run time.
* A point that plain Newton iterations cannot reach from there may still take gmin and source
* stepping, but never ngspice's short transient.
optran 1 1 1 0 0 0
option temp = -40
op
* Each point is appended to tc_points.txt, for the datasheet's plot
set appendwrite
let celsius_now = -40
wrdata tc_points.txt celsius_now v(vref)
set first = $curplot
let high = v(vref)
let low = v(vref)
let total = v(vref)
foreach net a b qb x gate load tail nb pb start
  alter rseed_$net = 1
end
set last = $first
foreach celsius -23.5 -7 9.5 26 42.5 59 75.5 92 108.5 125
  setplot $last
  foreach net a b qb x gate load tail nb pb start
    let value = v(x1.$net)
    alter vseed_$net dc = value
  end
  option temp = $celsius
  op
  let celsius_now = $celsius
  wrdata tc_points.txt celsius_now v(vref)
  set last = $curplot
  setplot $first
  let point = {$last}.v(vref)
  let total = total + point
  if point gt high
    let high = point
  end
  if point lt low
    let low = point
  end
end

* BOX TEMPERATURE COEFFICIENT
* The spread of the output over the walk over its mean and the 165 C span, in ppm/C
let box_ppm = (high - low) / (total / 11) / 165 * 1e6
let tc_max_mv = high * 1000
let tc_min_mv = low * 1000
print box_ppm tc_max_mv tc_min_mv
.endc
.end
