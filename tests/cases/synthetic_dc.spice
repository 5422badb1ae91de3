* Synthetic mixer with a known supply current
* 2 kohm across the supply draws 600 uA at 1.2 V; the 10 uA reference adds to it.
.subckt mixer VDD VSS IFP IFN LOP LON RFP RFN IBIAS
RDD VDD VSS 2k
RBIAS IBIAS VSS 1k
RIP IFP VSS 100
RIN IFN VSS 100
RLP LOP VSS 5k
RLN LON VSS 5k
RRP RFP VSS 1k
RRN RFN VSS 1k
.ends mixer
