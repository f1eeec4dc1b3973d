* Stand-in for signoff's header at tt_27, with KLU as signoff/bgr300.toml asks for every simulation
.lib PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.options klu
