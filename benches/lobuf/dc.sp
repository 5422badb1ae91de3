LO buffer supply current
* The buffer and the mixer have supplies of their own, so idd_ua counts the
* buffer's current and its 10 uA reference alone.

.param vdd=1.2

* buffer supply and reference
VDDB vddb 0 {vdd}
IREFB vddb ibiasb 10u

* mixer supply and reference
VDDM vddm 0 {vdd}
IREFM vddm ibiasm 10u

* LO source at rest, 50 ohm
VSRC src 0 0
RSRC src loin 50

* IF source, 200 ohm differential, grounded centre tap, off
RSP 0 ifsp 100
RSN 0 ifsn 100
CIP ifsp ifp 100p
CIN ifsn ifn 100p

* output loads
CRP rfp 0 50f
CRN rfn 0 50f

XBUF vddb 0 loin lop lon ibiasb lobuf
XMIX vddm 0 ifp ifn lop lon rfp rfn ibiasm mixer

.control
op
let idd_ua = -1e6*i(vddb)
print idd_ua
.endc
.end
