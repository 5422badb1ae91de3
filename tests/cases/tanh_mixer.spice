* Switching mixer with a tanh transconductor
* The differential current imax tanh(v/vk) is commutated by the sign of the
* LO. It is a test input of the p1db bench and never part of the block.
.param imax=1.12m vk=0.28 rl=1k

.subckt mixer VDD VSS IFP IFN LOP LON RFP RFN IBIAS
* terminate the IF in 200 ohm differential
RIP IFP VSS 100
RIN IFN VSS 100

* load the other pins
RBIAS IBIAS VSS 10k
RLP LOP VSS 5k
RLN LON VSS 5k

* load the outputs
RP VDD RFP {rl}
RN VDD RFN {rl}

* steer the signal current by the sign of the LO
* The LO reaches 0.6 V peak at the pins, so tanh(200 v) turns within about
* 1 ps of each zero crossing.
BP RFP VSS I = 1m + 0.5*imax*tanh(v(IFP,IFN)/vk)*tanh(200*v(LOP,LON))
BN RFN VSS I = 1m - 0.5*imax*tanh(v(IFP,IFN)/vk)*tanh(200*v(LOP,LON))
.ends mixer
