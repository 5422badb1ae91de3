PA driver output match at 2.45 GHz
* S22 against 50 ohm. With a 1 V open-circuit source behind 50 ohm at OUT,
* S22 = 2 v(out) - 1. The inputs are held at AC ground.

.param vdd=1.2

* supply and reference
VDD vdd 0 {vdd}
IREF vdd ibias 10u

* inputs at AC ground
VIP inp 0 0
VIN inn 0 0

* port source, 50 ohm
VPORT port 0 dc 0 ac 1
RPORT port out 50

XDUT vdd 0 inp inn out ibias padriver

.control
ac lin 1 2.45e9 2.45e9
let gamma = 2*v(out) - 1

* Keep a perfect match finite with a floor of -300 dB
let s22_db = db(mag(gamma) + 1e-15)
print s22_db
.endc
.end
