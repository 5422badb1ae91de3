hv mixer conversion gain at 2.45 GHz driven by the LO buffer
* The gain bench with the buffer in place of the ideal LO: LOIN
* takes -10 dBm available from 50 ohm, and the buffer has a supply and a
* reference of its own. The buffer runs from its own supply vdd_lo, which
* every corner sets.

.param vdd=3.0 vdd_lo=1.2 vif=20m fif=350e6 flo=2.1e9

* Solve with KLU
.options klu

* mixer supply and reference
VDD vdd 0 {vdd}
IREF vdd ibias 10u

* buffer supply and reference
VDDB vddb 0 {vdd_lo}
IREFB vddb ibiasb 10u

* IF source, -30 dBm from 200 ohm differential, grounded centre tap
* Start both sines at zero phase, as the gain bench does.
VSP srcp 0 sin(0 {vif} {fif})
VSN srcn 0 sin(0 {-vif} {fif})
RSP srcp ifsp 100
RSN srcn ifsn 100
CIP ifsp ifp 100p
CIN ifsn ifn 100p

* LO source, -10 dBm available from 50 ohm into the buffer
VLO losrc 0 sin(0 0.2 {flo})
RLO losrc loin 50

* output loads
CRP rfp 0 50f
CRN rfn 0 50f

XBUF vddb 0 loin lop lon ibiasb lobuf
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
