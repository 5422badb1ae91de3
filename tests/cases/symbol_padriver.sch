v {xschem version=3.4.7 file_version=1.2
* Test case of views/padriver.sym: the symbol placed once, with a net of its
* own on every pin. Each label's pin= names the symbol pin its wire reaches,
* so that views/check_symbol.tcl can map the instance line back to the pins.
}
G {}
K {}
V {}
S {}
E {}
N -40 -120 -40 -80 {lab=vdd_rail}
N 40 -120 40 -80 {lab=iref_10u}
N -140 -20 -100 -20 {lab=rf_in_p}
N -140 20 -100 20 {lab=rf_in_n}
N 100 0 140 0 {lab=rf_out}
N 0 80 0 120 {lab=gnd_rail}
C {padriver.sym} 0 0 0 0 {name=X1}
C {iopin.sym} -40 -120 3 0 {name=p1 lab=vdd_rail pin=VDD}
C {ipin.sym} 40 -120 1 0 {name=p2 lab=iref_10u pin=IBIAS}
C {ipin.sym} -140 -20 0 0 {name=p3 lab=rf_in_p pin=INP}
C {ipin.sym} -140 20 0 0 {name=p4 lab=rf_in_n pin=INN}
C {opin.sym} 140 0 0 0 {name=p5 lab=rf_out pin=OUT}
C {iopin.sym} 0 120 1 0 {name=p6 lab=gnd_rail pin=VSS}
