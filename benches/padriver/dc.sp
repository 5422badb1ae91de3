PA driver supply current
* The driver's own supply and its 10 uA reference, inputs at rest and OUT
* in 50 ohm.

.param vdd=1.2

* supply and reference
VDD vdd 0 {vdd}
IREF vdd ibias 10u

* inputs at rest
VIP inp 0 0
VIN inn 0 0

* output port
ROUT out 0 50

XDUT vdd 0 inp inn out ibias padriver

.control
op
let idd_ua = -1e6*i(vdd)
print idd_ua
.endc
.end
