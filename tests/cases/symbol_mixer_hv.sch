v {xschem version=3.4.7 file_version=1.2
* Test case of views/mixer_hv.sym: the symbol placed once, with a net of its own
* on every pin. Each label's pin= names the symbol pin its wire reaches, so
* that views/check_symbol.tcl can map the instance line back to the pins.
}
G {}
K {}
V {}
S {}
E {}
N -40 -140 -40 -100 {lab=vdd_rail}
N 40 -140 40 -100 {lab=iref_10u}
N -140 -20 -100 -20 {lab=if_in_p}
N -140 20 -100 20 {lab=if_in_n}
N 100 -20 140 -20 {lab=rf_out_p}
N 100 20 140 20 {lab=rf_out_n}
N -20 100 -20 140 {lab=lo_in_p}
N 20 100 20 140 {lab=lo_in_n}
N 60 100 60 140 {lab=gnd_rail}
C {mixer_hv.sym} 0 0 0 0 {name=X1}
C {iopin.sym} -40 -140 3 0 {name=p1 lab=vdd_rail pin=VDD}
C {ipin.sym} 40 -140 1 0 {name=p2 lab=iref_10u pin=IBIAS}
C {ipin.sym} -140 -20 0 0 {name=p3 lab=if_in_p pin=IFP}
C {ipin.sym} -140 20 0 0 {name=p4 lab=if_in_n pin=IFN}
C {opin.sym} 140 -20 0 0 {name=p5 lab=rf_out_p pin=RFP}
C {opin.sym} 140 20 0 0 {name=p6 lab=rf_out_n pin=RFN}
C {ipin.sym} -20 140 3 0 {name=p7 lab=lo_in_p pin=LOP}
C {ipin.sym} 20 140 3 0 {name=p8 lab=lo_in_n pin=LON}
C {iopin.sym} 60 140 1 0 {name=p9 lab=gnd_rail pin=VSS}
