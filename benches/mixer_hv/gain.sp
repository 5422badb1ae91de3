hv mixer conversion gain at 2.45 GHz

.param vdd=3.0 vif=20m fif=350e6 flo=2.1e9

* Solve with KLU
.options klu

* supply and reference
VDD vdd 0 {vdd}
IREF vdd ibias 10u

* IF source, -30 dBm from 200 ohm differential, grounded centre tap
* Start both sines at zero phase. A cosine start charges the coupling
* capacitors to its first 20 mV in the operating point, and that offset then
* decays with a time constant of 20 ns, far longer than the record.
VSP srcp 0 sin(0 {vif} {fif})
VSN srcn 0 sin(0 {-vif} {fif})
RSP srcp ifsp 100
RSN srcn ifsn 100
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
* Run two IF periods to settle and two to record
let period = 1/350e6
let step = period/512
let settle = 2
let stop = (settle + 2)*period
tran $&step $&stop 0 $&step
linearize v(ifp) v(ifn) v(rfp) v(rfn)

* Take the record after the settle
let first = settle*512
let last = first + 1023
let t = time[first,last]
let vin = v(ifp)[first,last] - v(ifn)[first,last]
let vout = v(rfp)[first,last] - v(rfn)[first,last]

* Read exact bins by projection
define amplitude(x,f) 2*sqrt(mean(x*cos(2*pi*f*t))^2 + mean(x*sin(2*pi*f*t))^2)
let if_mvpk = 1000*amplitude(vin, 350e6)
let rf_mvpk = 1000*amplitude(vout, 2.45e9)
let image_mvpk = 1000*amplitude(vout, 1.75e9)
let lo2_mvpk = 1000*amplitude(vout, 4.2e9)

* Print the figures
let cg_db = 20*log10(rf_mvpk/if_mvpk)
let image_dbc = 20*log10(image_mvpk/rf_mvpk)
print cg_db lo2_mvpk image_dbc rf_mvpk if_mvpk
.endc
.end
