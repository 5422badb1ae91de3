v {xschem version=3.4.7 file_version=1.2
* corbleed LO buffer: three differential pairs from a single-ended LO to the
* mixer's LO pins, on IHP SG13G2. LO 2.1 GHz in on the left, LOP and LON out
* on the right, VDD and the 10 uA IBIAS reference on top, VSS at the bottom.
* The pins are listed in the order of .subckt lobuf in netlist/lobuf.spice,
* which @pinlist follows; spice_primitive keeps the netlister from looking
* for a schematic of the block, so netlist/lobuf.spice must be included.
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
spice_primitive=true
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 -100 0 -80 0 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 -40 -80 -40 -60 {}
L 4 40 -80 40 -60 {}
L 4 0 60 0 80 {}
L 4 -30 -25 -30 25 {}
L 4 -30 -25 20 0 {}
L 4 -30 25 20 0 {}
L 4 -50 0 -30 0 {}
L 4 20 0 40 0 {}
L 4 40 -20 40 20 {}
L 4 40 -20 60 -20 {}
L 4 40 20 60 20 {}
B 5 -42.5 -82.5 -37.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=LOIN dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=LOP dir=out}
B 5 97.5 17.5 102.5 22.5 {name=LON dir=out}
B 5 37.5 -82.5 42.5 -77.5 {name=IBIAS dir=in}
T {LOIN} -76 -6 0 0 0.2 0.2 {layer=7}
T {LOP} 76 -26 0 1 0.2 0.2 {layer=7}
T {LON} 76 14 0 1 0.2 0.2 {layer=7}
T {VDD} -40 -56 0 0 0.2 0.2 {layer=7 hcenter=true}
T {IBIAS} 40 -56 0 0 0.2 0.2 {layer=7 hcenter=true}
T {VSS} 0 44 0 0 0.2 0.2 {layer=7 hcenter=true}
T {@name} -84 -80 0 1 0.25 0.25 {}
T {@symname} -80 64 0 0 0.2 0.2 {}
