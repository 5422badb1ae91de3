LO buffer input match at 2.1 GHz
* S11 against 50 ohm. With a 1 V open-circuit source behind 50 ohm,
* S11 = 2 v(loin) - 1.

.param vdd=1.2

* buffer supply and reference
VDDB vddb 0 {vdd}
IREFB vddb ibiasb 10u

* mixer supply and reference
VDDM vddm 0 {vdd}
IREFM vddm ibiasm 10u

* LO source, 50 ohm
VSRC src 0 dc 0 ac 1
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
ac lin 1 2.1e9 2.1e9
let gamma = 2*v(loin) - 1

* Keep a perfect match finite with a floor of -300 dB
let s11_db = db(mag(gamma) + 1e-15)
print s11_db
.endc
.end
