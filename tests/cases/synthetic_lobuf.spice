* Synthetic LO buffer with known lines at its outputs, and a stub mixer
* LOP carries amp_p peak at zero phase and LON amp_n peak at phase_n degrees,
* each on 0.8 V behind 1 mohm, so the stub's pins cannot move them. LOIN is a
* resistor of rin to VSS.
.param amp_p=0.3 amp_n=0.3 phase_n=180 rin=50
.subckt lobuf VDD VSS LOIN LOP LON IBIAS
BP P VSS V = 0.8 + amp_p*sin(2*pi*2.1e9*time)
BN N VSS V = 0.8 + amp_n*sin(2*pi*2.1e9*time + phase_n*pi/180)
RP P LOP 1m
RN N LON 1m
RIN LOIN VSS {rin}
RDD VDD VSS 1k
RBIAS IBIAS VSS 10k
.ends lobuf
.subckt mixer VDD VSS IFP IFN LOP LON RFP RFN IBIAS
RLP LOP VSS 5k
RLN LON VSS 5k
RDD VDD VSS 10k
RBIAS IBIAS VSS 10k
RIP IFP VSS 100
RIN IFN VSS 100
RRP RFP VSS 1k
RRN RFN VSS 1k
.ends mixer
