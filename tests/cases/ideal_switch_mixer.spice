* Ideal switching mixer
.param gm=4m rl=1k

.subckt mixer VDD VSS IFP IFN LOP LON RFP RFN IBIAS
* terminate the IF at a DC node
VIF IFBIAS VSS 0.5
RIP IFP IFBIAS 100
RIN IFN IFBIAS 100

* load the other pins
RBIAS IBIAS VSS 10k
RLP LOP VSS 5k
RLN LON VSS 5k

* load the outputs
RP VDD RFP {rl}
RN VDD RFN {rl}

* steer the signal current by the sign of the LO
* The LO reaches 0.6 V peak at the pins, so tanh(200 v) turns within about
* 1 ps of each zero crossing. Its fundamental is 4/pi within 0.001 dB.
BP RFP VSS I = 0.5m + 0.5*gm*v(IFP,IFN)*tanh(200*v(LOP,LON))
BN RFN VSS I = 0.5m - 0.5*gm*v(IFP,IFN)*tanh(200*v(LOP,LON))
.ends mixer
