* Synthetic PA driver with a gain set for each input level
* OUT is the differential input times 10^(-drop/20), with drop0 to drop9 dB
* at the ten levels of the p1db bench. The drop steps with the bench's
* level, at every hold of whole RF periods, so each reading window sees one
* gain.
.param drop0=0 drop1=0 drop2=0 drop3=0 drop4=0 drop5=0 drop6=0 drop7=0 drop8=0 drop9=0

.subckt padriver VDD VSS INP INN OUT IBIAS
* load the other pins
RIP INP VSS 1k
RIN INN VSS 1k
RDD VDD VSS 10k
RBIAS IBIAS VSS 10k

* set the drop of each level
BDROP drop VSS V = pwl(floor(time*{frf/hold}), 0,{drop0}, 1,{drop1}, 2,{drop2}, 3,{drop3}, 4,{drop4}, 5,{drop5}, 6,{drop6}, 7,{drop7}, 8,{drop8}, 9,{drop9})

* drive the output behind 1 mohm
BOUT O VSS V = pow(10, -v(drop)/20)*v(INP,INN)
ROUT O OUT 1m
.ends padriver
