* Synthetic mixer with a known 2.1 GHz line at its outputs
* The differential line is 2.5 mV peak at the phase given by the parameter
* phase. Common-mode DC and 2LO, and a differential 1.05 GHz tone that is
* coherent with the record, must not reach the reading.
.param phase=0
.subckt mixer VDD VSS IFP IFN LOP LON RFP RFN IBIAS
BP RFP VSS V = 0.9 + 1.25e-3*sin(2*pi*2.1e9*time + phase) + 0.05*sin(2*pi*4.2e9*time) + 2e-3*sin(2*pi*1.05e9*time)
BN RFN VSS V = 0.9 - 1.25e-3*sin(2*pi*2.1e9*time + phase) + 0.05*sin(2*pi*4.2e9*time) - 2e-3*sin(2*pi*1.05e9*time)
RDD VDD VSS 10k
RBIAS IBIAS VSS 10k
RIP IFP VSS 100
RIN IFN VSS 100
RLP LOP VSS 5k
RLN LON VSS 5k
.ends mixer
