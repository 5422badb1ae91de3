LO buffer drive at the mixer's LO pins
* LOIN takes -10 dBm available from 50 ohm, 0.2 V peak open circuit. The
* record is two whole LO periods after a settle of 16, on a fixed step of
* 1/64 of the LO period, so the 2.1 GHz line sits on an exact bin. The phase
* error takes about 15 LO periods to settle, as the stages' bias shifts
* under the drive through the 20 kohm gate feeds.

.param vdd=1.2 flo=2.1e9

* Solve with KLU
.options klu

* buffer supply and reference
VDDB vddb 0 {vdd}
IREFB vddb ibiasb 10u

* mixer supply and reference
VDDM vddm 0 {vdd}
IREFM vddm ibiasm 10u

* LO source, -10 dBm available from 50 ohm
VSRC src 0 sin(0 0.2 {flo})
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
let period = 1/2.1e9
let step = period/64
let stop = 18*period
tran $&step $&stop 0 $&step
linearize v(lop) v(lon)

* Project the last two periods on the 2.1 GHz line, and print no figure
* from a record that is shorter than two periods
let last = length(time) - 2
let first = last - 127
if first < 0
  echo "drive: the record holds fewer than two LO periods, so no figure is printed"
else
  let t = time[first,last]
  let c = cos(2*pi*2.1e9*t)
  let s = sin(2*pi*2.1e9*t)
  let zp = 2*mean(v(lop)[first,last]*c) - j(2*mean(v(lop)[first,last]*s))
  let zn = 2*mean(v(lon)[first,last]*c) - j(2*mean(v(lon)[first,last]*s))

  * Print the amplitude and the magnitudes of the imbalance and the phase error
  let lo_vpk = mag(zp - zn)
  let imbalance_db = abs(db(zp/zn))
  let phase_error_deg = abs(ph(-zp/zn))*180/pi
  print lo_vpk imbalance_db phase_error_deg
end
.endc
.end
