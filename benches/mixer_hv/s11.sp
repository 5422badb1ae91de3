hv mixer IF input match at 350 MHz
* S11 against 200 ohm differential, seen by the source through the stated
* minimum coupling capacitor of 100 pF per pin. With a 1 V differential
* open-circuit source, S11 = 2 v(ifsp,ifsn) - 1.

.param vdd=3.0

* supply and reference
VDD vdd 0 {vdd}
IREF vdd ibias 10u

* IF source, 200 ohm differential, grounded centre tap
VSP srcp 0 dc 0 ac 0.5
VSN srcn 0 dc 0 ac 0.5 180
RSP srcp ifsp 100
RSN srcn ifsn 100
CIP ifsp ifp 100p
CIN ifsn ifn 100p

* LO source at rest, through coupling capacitors
VLO lodrive 0 0
CLP lodrive lop 10p
CLN lodrive lon 10p

* output loads
CRP rfp 0 50f
CRN rfn 0 50f

XDUT vdd 0 ifp ifn lop lon rfp rfn ibias mixer_hv

.control
ac lin 1 350e6 350e6
let gamma = 2*(v(ifsp)-v(ifsn)) - 1
let s11_db = db(gamma)
print s11_db
.endc
.end
