Mixer and PA driver power gain at 2.45 GHz
* The mixer's gain bench with the driver in place of the two 50 fF loads.
* The IF source gives -30 dBm available, 1 uW, from 200 ohm differential,
* and OUT drives 50 ohm. The gain is the power at 2.45 GHz in 50 ohm over
* 1 uW, and the driver has a supply and a reference of its own.

.param vdd=1.2 vif=20m fif=350e6 flo=2.1e9

* Solve with KLU
.options klu

* mixer supply and reference
VDD vdd 0 {vdd}
IREF vdd ibias 10u

* driver supply and reference
VDDP vddp 0 {vdd}
IREFP vddp ibiasp 10u

* IF source, -30 dBm from 200 ohm differential, grounded centre tap
* Start both sines at zero phase, as the mixer's gain bench does.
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

* output port
ROUT out 0 50

XDUT vdd 0 ifp ifn lop lon rfp rfn ibias mixer
XPA vddp 0 rfp rfn out ibiasp padriver

.control
* Run two IF periods to settle and two to record
let period = 1/350e6
let step = period/512
let settle = 2
let stop = (settle + 2)*period
tran $&step $&stop 0 $&step
linearize v(out)

* Take the record after the settle
let first = settle*512
let last = first + 1023
let t = time[first,last]
let vout = v(out)[first,last]

* Read exact bins by projection
define amplitude(x,f) 2*sqrt(mean(x*cos(2*pi*f*t))^2 + mean(x*sin(2*pi*f*t))^2)
let out_mvpk = 1000*amplitude(vout, 2.45e9)
let image_mvpk = 1000*amplitude(vout, 1.75e9)
let lo2_mvpk = 1000*amplitude(vout, 4.2e9)

* Print the figures: the power in 50 ohm is v^2/100 against 1 uW
let gain_db = 10*log10((out_mvpk/1000)^2/(2*50)/1e-6)
let image_dbc = 20*log10(image_mvpk/out_mvpk)
let lo2_dbc = 20*log10(lo2_mvpk/out_mvpk)
print gain_db image_dbc lo2_dbc out_mvpk
.endc
.end
