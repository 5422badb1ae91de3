hv mixer LO feedthrough at 2.1 GHz and 2LO at 4.2 GHz
* LO only, 0.6 V peak differential through coupling capacitors, IF source
* terminated and off. The record is two whole LO periods after a settle of
* three, on a fixed step of 1/64 of the LO period, so the 2.1 and 4.2 GHz
* lines sit on exact bins.

.param vdd=3.0 flo=2.1e9

* Solve with KLU
.options klu

* Start the operating point near the IF and reference bias (VBN is near
* 0.78 V at tt). Without it, 8 of the 40 extracted mismatch samples stopped
* on a singular matrix and recorded nothing, and the other 32 gave the same
* figures within 0.2 uV.
.nodeset v(ifp)=0.7 v(ifn)=0.7 v(ibias)=0.7

* supply and reference
VDD vdd 0 {vdd}
IREF vdd ibias 10u

* IF source, 200 ohm differential, grounded centre tap, off
RSP 0 ifsp 100
RSN 0 ifsn 100
CIP ifsp ifp 100p
CIN ifsn ifn 100p

* LO source, ideal differential sine
VLOP lodrivep 0 sin(0 0.3 {flo})
VLON lodriven 0 sin(0 -0.3 {flo})
CLP lodrivep lop 10p
CLN lodriven lon 10p

* output loads
CRP rfp 0 50f
CRN rfn 0 50f

XDUT vdd 0 ifp ifn lop lon rfp rfn ibias mixer_hv

.control
let period = 1/2.1e9
let step = period/64
let stop = 5*period
tran $&step $&stop 0 $&step
linearize v(rfp) v(rfn)
let last = length(time) - 2
let first = last - 127
let t = time[first,last]
let vout = v(rfp)[first,last] - v(rfn)[first,last]
let inphase = 2*mean(vout*cos(2*pi*2.1e9*t))
let quadrature = 2*mean(vout*sin(2*pi*2.1e9*t))
let lo_mvpk = 1000*sqrt(inphase^2 + quadrature^2)
let inphase2 = 2*mean(vout*cos(2*pi*4.2e9*t))
let quadrature2 = 2*mean(vout*sin(2*pi*4.2e9*t))
let lo2_mvpk = 1000*sqrt(inphase2^2 + quadrature2^2)

* Read the common-mode 2LO beside it
let common = (v(rfp)[first,last] + v(rfn)[first,last])/2
let inphase_cm = 2*mean(common*cos(2*pi*4.2e9*t))
let quadrature_cm = 2*mean(common*sin(2*pi*4.2e9*t))
let lo2cm_mvpk = 1000*sqrt(inphase_cm^2 + quadrature_cm^2)
print lo_mvpk lo2_mvpk lo2cm_mvpk
.endc
.end
