* Synthetic mixer with a gain set for each IF level
* The gain is 2, or 6.021 dB, less drop0 to drop9 dB at the ten levels of
* the p1db bench. It steps with the bench's level, at every hold of whole IF
* periods, so each reading window sees one gain.
.param drop0=0 drop1=0 drop2=0 drop3=0 drop4=0 drop5=0 drop6=0 drop7=0 drop8=0 drop9=0

.subckt mixer VDD VSS IFP IFN LOP LON RFP RFN IBIAS
* terminate the IF in 200 ohm differential
RIP IFP VSS 100
RIN IFN VSS 100

* load the other pins
RDD VDD VSS 10k
RBIAS IBIAS VSS 10k
RLP LOP VSS 5k
RLN LON VSS 5k

* set the drop of each level
BDROP drop VSS V = pwl(floor(time*{fif/hold}), 0,{drop0}, 1,{drop1}, 2,{drop2}, 3,{drop3}, 4,{drop4}, 5,{drop5}, 6,{drop6}, 7,{drop7}, 8,{drop8}, 9,{drop9})

* drive the outputs
* The product of the IF at the pins with an ideal 2.1 GHz sine puts the IF
* amplitude times the gain on the 2.45 GHz line.
BP RFP VSS V = 0.9 + 2*pow(10, -v(drop)/20)*v(IFP,IFN)*sin(2*pi*2.1e9*time)
BN RFN VSS V = 0.9 - 2*pow(10, -v(drop)/20)*v(IFP,IFN)*sin(2*pi*2.1e9*time)
.ends mixer
