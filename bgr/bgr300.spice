* bgr300, built from the subcircuits of the project's cells
.subckt bgr300 vdd vss vref trim[5] trim[4] trim[3] trim[2] trim[1] trim[0]

* CORE
XQ a qb vss pnp8_cc
XR1A vss a spare_a vss r1
XR1B vss b sense_b vss r1
XR2 b qb vss r2

* MIRROR
* The amplifier drives the gate of the cascoded mirror. Outputs A and B feed the core, C the
* output string, F the NMOS bias diode and T the amplifier's tail.
XM gate nb source_a source_b source_c source_f source_t a b t63 nb tail vdd mirror_row

* MIRROR DEGENERATION
* Every group drops the same 0.2 V, so each resistor holds units in inverse proportion to its
* group's current and the mirror keeps its ratios.
XDA vdd source_a vss degeneration_core
XDB vdd source_b vss degeneration_core
XDC vdd source_c vss degeneration_output
XDF vdd source_f vss degeneration_bias
XDT vdd source_t vss degeneration_bias

* AMPLIFIER
XP load x a b tail vdd diffpair_cc
XL load load_source_a load_source_b x vss mirror_row_n
XLA load_source_a vss vss degeneration_load
XLB load_source_b vss vss degeneration_load
* cs_n carries the same drop as the load's degeneration, so x sits at the load's diode voltage
* and the load mirror adds no offset of its own.
XS x source_s gate vss cs_n
XDS source_s vss vss degeneration_second
* While start is high cs_bypass shorts cs_n's degeneration, so a small move of x turns the gate
* and the gate does not overshoot while x slews across the Miller capacitor.
XSB start vss source_s vss cs_bypass
XCC gate x vss mim_comp

* BIAS
XBN nb vss vss vss pb keep vss bias_n
XKD startb keep tail vdd keep_switch
XBP pb vdd vdd vdd gate replica vdd bias_p

* START-UP
* The comparator weighs qb against joint 338 of R1b, counted from vss, so start falls once Q2's
* drop on R2 exceeds 6/344 of node b and the comparator's lean. Branch B carries neither the
* output string's load nor the injection, so the comparator reads the core itself. Its 3 : 2
* pair leans to start at zero current. While start is high, inject_p feeds a limited current
* into branch A, which drives the amplifier the right way even where the two branch tops sit
* within a millivolt of each other, and keep_switch lets a keep-alive current into the
* amplifier's tail so the amplifier answers while the core is still off. Group C of bias_n
* sinks that keep-alive current once the core runs, so no supply-dependent current reaches the
* tail then.
XSP vss vdd ctail vdd startb vdd keep vdd startup_p
XCP cmp_a start qb sense_b ctail vdd comp_p
XCN cmp_a vss vss start vss comp_n
XSI start vss startb vss start_inverter
XINJ startb vdd a vdd inject_p

* POWER-ON HOLD
* A fast supply ramp couples through por_cap into the diode, and por stays high while the supply
* rises. Meanwhile the mirror gate is held at vdd and x at replica, a diode copy of cs_n fed with
* cs_n's running current density, so the Miller capacitor charges without driving the core. The
* copy has no source resistor, because it must take the Miller current, so x is held about one
* degeneration drop below its running voltage. A slow ramp leaves por low and needs no hold.
XPC por vdd vss por_cap
XPD por vss vss por_diode
XPN1 por vss porb vss por_inverter_n
XPP1 por vdd porb vdd por_inverter_p
XPN2 porb vss por2 vss por_inverter_n
XPH porb vdd vdd por2 gate vdd por_hold_p
XPX por2 replica x vss por_clamp
XREP replica vss vss replica_n
* The hold also empties vref, so the output starts from zero after a fast ramp. The device is
* long because its leakage at 125 C lands on vref directly.
XVD por2 vss vref vss vref_discharge

* OUTPUT STRING AND TRIM
XLOW vss t0 vss string_low
XTRIM t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24
+ t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48
+ t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 vss string_trim
XTREE t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24
+ t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48
+ t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 trim[0] trim[1] trim[2] trim[3] trim[4] trim[5]
+ vref vdd vss trim_tree
.ends bgr300
