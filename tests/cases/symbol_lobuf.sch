v {xschem version=3.4.7 file_version=1.2
* Test case of views/lobuf.sym: the symbol placed once, with a net of its own
* on every pin. Each label's pin= names the symbol pin its wire reaches, so
* that views/check_symbol.tcl can map the instance line back to the pins.
}
G {}
K {}
V {}
S {}
E {}
N -40 -120 -40 -80 {lab=vdd_rail}
N 40 -120 40 -80 {lab=iref_10u}
N -140 0 -100 0 {lab=lo_in}
N 100 -20 140 -20 {lab=lo_out_p}
N 100 20 140 20 {lab=lo_out_n}
N 0 80 0 120 {lab=gnd_rail}
C {lobuf.sym} 0 0 0 0 {name=X1}
C {iopin.sym} -40 -120 3 0 {name=p1 lab=vdd_rail pin=VDD}
C {ipin.sym} 40 -120 1 0 {name=p2 lab=iref_10u pin=IBIAS}
C {ipin.sym} -140 0 0 0 {name=p3 lab=lo_in pin=LOIN}
C {opin.sym} 140 -20 0 0 {name=p4 lab=lo_out_p pin=LOP}
C {opin.sym} 140 20 0 0 {name=p5 lab=lo_out_n pin=LON}
C {iopin.sym} 0 120 1 0 {name=p6 lab=gnd_rail pin=VSS}
