* Synthetic mixer with a known IF input impedance
* A resistor of value rin between IFP and IFN, nothing else on the IF pins.
.param rin=200
.subckt mixer VDD VSS IFP IFN LOP LON RFP RFN IBIAS
RIF IFP IFN {rin}
RDD VDD VSS 10k
RBIAS IBIAS VSS 10k
RLP LOP VSS 5k
RLN LON VSS 5k
RRP RFP VSS 1k
RRN RFN VSS 1k
.ends mixer
