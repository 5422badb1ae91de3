hv mixer supply current and headroom
* The IF source is AC coupled through the stated minimum of 100 pF per pin,
* and the LO is at rest. The headroom figures read the labelled nets DN1 and
* DN2 (transconductor drains) and CN1 and CN2 (cascode drains).

.param vdd=3.0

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

XDUT vdd 0 ifp ifn lop lon rfp rfn ibias mixer_hv

.control
op
let idd_ua = -i(vdd)*1e6
let vif_mv = v(ifp)*1000

* Take the lesser of each pair as (a + b - |a - b|)/2
let cascode1 = v(xdut.cn1) - v(xdut.dn1)
let cascode2 = v(xdut.cn2) - v(xdut.dn2)
let cascode_vds_mv = 500*(cascode1 + cascode2 - abs(cascode1 - cascode2))
let transconductor_vds_mv = 500*(v(xdut.dn1) + v(xdut.dn2) - abs(v(xdut.dn1) - v(xdut.dn2)))
print idd_ua
print vif_mv
print cascode_vds_mv
print transconductor_vds_mv
.endc
.end
