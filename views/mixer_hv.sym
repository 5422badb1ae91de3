v {xschem version=3.4.7 file_version=1.2
* corbleed mixer_hv: cascoded double-balanced Gilbert up-conversion mixer on
* the sg13_hv devices of IHP SG13G2, supplied from 2.0 to 3.3 V
* IF 350 MHz in on the left, LO 2.1 GHz in at the bottom, RF 2.45 GHz out on
* the right, VDD and the 10 uA IBIAS reference on top, VSS at the bottom.
* The pins are listed in the order of .subckt mixer_hv in netlist/mixer_hv.spice,
* which @pinlist follows; spice_primitive keeps the netlister from looking
* for a schematic of the block, so netlist/mixer_hv.spice must be included.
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
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 -40 -100 -40 -80 {}
L 4 40 -100 40 -80 {}
L 4 -20 80 -20 100 {}
L 4 20 80 20 100 {}
L 4 60 80 60 100 {}
L 4 -14.1421 -14.1421 14.1421 14.1421 {}
L 4 -14.1421 14.1421 14.1421 -14.1421 {}
L 4 -46 0 -20 0 {}
L 4 20 0 46 0 {}
L 4 0 20 0 44 {}
P 4 4 -26 -4 -20 0 -26 4 -26 -4 {fill=true}
P 4 4 40 -4 46 0 40 4 40 -4 {fill=true}
P 4 4 -4 26 0 20 4 26 -4 26 {fill=true}
A 4 0 0 20 0 360 {}
B 5 -42.5 -102.5 -37.5 -97.5 {name=VDD dir=inout}
B 5 57.5 97.5 62.5 102.5 {name=VSS dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=IFP dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=IFN dir=in}
B 5 -22.5 97.5 -17.5 102.5 {name=LOP dir=in}
B 5 17.5 97.5 22.5 102.5 {name=LON dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=RFP dir=out}
B 5 97.5 17.5 102.5 22.5 {name=RFN dir=out}
B 5 37.5 -102.5 42.5 -97.5 {name=IBIAS dir=in}
T {IFP} -76 -26 0 0 0.2 0.2 {layer=7}
T {IFN} -76 14 0 0 0.2 0.2 {layer=7}
T {RFP} 76 -26 0 1 0.2 0.2 {layer=7}
T {RFN} 76 14 0 1 0.2 0.2 {layer=7}
T {VDD} -40 -76 0 0 0.2 0.2 {layer=7 hcenter=true}
T {IBIAS} 40 -76 0 0 0.2 0.2 {layer=7 hcenter=true}
T {LOP} -20 64 0 0 0.2 0.2 {layer=7 hcenter=true}
T {LON} 20 64 0 0 0.2 0.2 {layer=7 hcenter=true}
T {VSS} 60 64 0 0 0.2 0.2 {layer=7 hcenter=true}
T {IF} -74 -8 0 0 0.25 0.25 {}
T {RF} 74 -8 0 1 0.25 0.25 {}
T {LO} 8 34 0 0 0.25 0.25 {}
T {@name} -84 -100 0 1 0.25 0.25 {}
T {@symname} -80 84 0 0 0.2 0.2 {}
