v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
L 4 60 0 80 0 {}
L 7 -80 0 -60 0 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=vref dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=trim[5:0] dir=out}
T {@symname} -27 -8 0 0 0.3 0.3 {}
T {@name} 62 -58 0 0 0.2 0.2 {}
T {vdd} 4 -38 0 0 0.2 0.2 {}
T {vss} 4 26 0 0 0.2 0.2 {}
T {vref} 56 -14 0 1 0.2 0.2 {}
T {trim[5:0]} -56 -14 0 0 0.2 0.2 {}
