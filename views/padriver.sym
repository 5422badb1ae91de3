v {xschem version=3.4.7 file_version=1.2
* corbleed PA driver: a differential pair and a common-drain common-source
* balun from the mixer's RF pins to a single-ended 50 ohm port, on IHP
* SG13G2. INP and INN in on the left, OUT on the right, VDD and the 10 uA
* IBIAS reference on top, VSS at the bottom. The pins are listed in the
* order of .subckt padriver in netlist/padriver.spice, which @pinlist
* follows; spice_primitive keeps the netlister from looking for a schematic
* of the block, so netlist/padriver.spice must be included.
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
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 80 0 100 0 {}
L 4 -40 -80 -40 -60 {}
L 4 40 -80 40 -60 {}
L 4 0 60 0 80 {}
L 4 -30 -30 -30 30 {}
L 4 -30 -30 30 0 {}
L 4 -30 30 30 0 {}
L 4 -50 -20 -30 -20 {}
L 4 -50 20 -30 20 {}
L 4 30 0 60 0 {}
B 5 -42.5 -82.5 -37.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=INP dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=INN dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=OUT dir=out}
B 5 37.5 -82.5 42.5 -77.5 {name=IBIAS dir=in}
T {INP} -76 -26 0 0 0.2 0.2 {layer=7}
T {INN} -76 14 0 0 0.2 0.2 {layer=7}
T {OUT} 76 -6 0 1 0.2 0.2 {layer=7}
T {VDD} -40 -56 0 0 0.2 0.2 {layer=7 hcenter=true}
T {IBIAS} 40 -56 0 0 0.2 0.2 {layer=7 hcenter=true}
T {VSS} 0 44 0 0 0.2 0.2 {layer=7 hcenter=true}
T {@name} -84 -80 0 1 0.25 0.25 {}
T {@symname} -80 64 0 0 0.2 0.2 {}
