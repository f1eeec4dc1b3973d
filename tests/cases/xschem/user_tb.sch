v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {bgr300.sym} 0 0 0 0 {name=X1}
C {lab_pin.sym} 0 -60 0 0 {name=p1 lab=vdd}
C {lab_pin.sym} 0 60 0 0 {name=p2 lab=0}
C {lab_pin.sym} 80 0 0 1 {name=p3 lab=vref}
C {lab_pin.sym} -80 0 0 0 {name=p4 lab=vdd,0,0,0,0,0}
C {vsource.sym} -240 0 0 0 {name=VDD value=3.3 savecurrent=false}
C {lab_pin.sym} -240 -30 0 0 {name=p5 lab=vdd}
C {lab_pin.sym} -240 30 0 0 {name=p6 lab=0}
C {code_shown.sym} -240 140 0 0 {name=MODELS only_toplevel=false value="tcleval(.lib $::PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice tt
.include [set bgr [file dirname [abs_sym_path bgr300.sym]]]/bgr300.spice
.include [join [lsort [glob [file dirname $bgr]/build/spice/*.spice]] [format \{%c.include \} 10]]
)"}
C {code_shown.sym} 160 140 0 0 {name=SIMULATION only_toplevel=false value=".temp 27
.option seed=1
.control
op
let vref_mv = v(vref) * 1000
print vref_mv
.endc"}
