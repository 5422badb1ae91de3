Mixer LO feedthrough at 2.1 GHz driven by the LO buffer
* The mixer's LO feedthrough bench with the buffer in place of the ideal LO,
* LOIN at -10 dBm available from 50 ohm and the IF source terminated and
* off. The record is two whole LO periods after a settle of 18, on a fixed
* step of 1/32 of the LO period, so the 2.1 GHz line sits on an exact bin.

.param vdd=1.2 flo=2.1e9

* Solve with KLU
.options klu

* mixer supply and reference
VDD vdd 0 {vdd}
IREF vdd ibias 10u

* buffer supply and reference
VDDB vddb 0 {vdd}
IREFB vddb ibiasb 10u

* IF source, 200 ohm differential, grounded centre tap, off
RSP 0 ifsp 100
RSN 0 ifsn 100
CIP ifsp ifp 100p
CIN ifsn ifn 100p

* LO source, -10 dBm available from 50 ohm into the buffer
VLO losrc 0 sin(0 0.2 {flo})
RLO losrc loin 50

* output loads
CRP rfp 0 50f
CRN rfn 0 50f

XBUF vddb 0 loin lop lon ibiasb lobuf
XDUT vdd 0 ifp ifn lop lon rfp rfn ibias mixer

.control
let period = 1/2.1e9
let step = period/32
let stop = 20*period
tran $&step $&stop 0 $&step
linearize v(rfp) v(rfn)
let last = length(time) - 2
let first = last - 63
let t = time[first,last]
let vout = v(rfp)[first,last] - v(rfn)[first,last]
let inphase = 2*mean(vout*cos(2*pi*2.1e9*t))
let quadrature = 2*mean(vout*sin(2*pi*2.1e9*t))
let lo_mvpk = 1000*sqrt(inphase^2 + quadrature^2)
print lo_mvpk
.endc
.end
