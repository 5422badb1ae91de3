* Multiplying mixer with a power-law transconductor
.param a1=4m a3={-64m/3} order=3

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
RP VDD RFP 1k
RN VDD RFN 1k

* multiply the distorted current by the LO over its 0.6 V peak
* The distortion term a3 pwr(x, order) (20 mV)^(3 - order) is the cubic a3 x^3
* at order 3 and equals it at 20 mV at any other order, so that its
* third-order products rise as the input to the power order. Use pwr, which
* keeps the sign of x, since ^ in a B source drops it.
* Multiply by the LO itself and not by its sign. At the bench's step of 7.4 ps,
* even a sign that turns over 80 ps leaves solver errors at the outputs as
* large as the products at the lower level.
BP RFP VSS I = 0.5m + 0.5*(a1*v(IFP,IFN) + a3*pwr(v(IFP,IFN), order)*pwr(20m, 3 - order))*v(LOP,LON)/0.6
BN RFN VSS I = 0.5m - 0.5*(a1*v(IFP,IFN) + a3*pwr(v(IFP,IFN), order)*pwr(20m, 3 - order))*v(LOP,LON)/0.6
.ends mixer
