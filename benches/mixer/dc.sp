Mixer supply current
* The IF source is AC coupled through the stated minimum of 100 pF per pin.

.param vdd=1.2

* supply and reference
VDD vdd 0 {vdd}
IREF vdd ibias 10u

* IF source, 200 ohm differential, grounded centre tap, off
RSP 0 ifsp 100
RSN 0 ifsn 100
CIP ifsp ifp 100p
CIN ifsn ifn 100p

* LO source, off, through coupling capacitors
VLO lodrive 0 0
CLP lodrive lop 10p
CLN lodrive lon 10p

* output loads
CRP rfp 0 50f
CRN rfn 0 50f

XDUT vdd 0 ifp ifn lop lon rfp rfn ibias mixer

.control
op
let idd_ua = -i(vdd)*1e6
let vif_mv = v(ifp)*1000
print idd_ua
print vif_mv
.endc
.end
