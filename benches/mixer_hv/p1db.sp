hv mixer output 1 dB compression point

.param vdd=3.0 fif=350e6 flo=2.1e9

* levels, settle and hold in IF periods
* One period of settle is the 1.2 V mixer's, whose coupling capacitors
* are the same: about 2 % of each amplitude step stays as an offset that
* decays over 20 ns, nearly DC at the pins and in neither read bin.
.param count=10 settle=1 hold={settle + 2}

* Pass the schedule to the control section
.csparam count={count}
.csparam settle={settle}
.csparam hold={hold}

* Solve with KLU
.options klu

* supply and reference
VDD vdd 0 {vdd}
IREF vdd ibias 10u

* IF level in dBm, one step per hold of whole IF periods
* The list holds count levels, 1.5 dB apart from -13.5 to -6 dBm, then -3
* and 0 dBm. Each step falls where the sine crosses
* zero, so the source never jumps. fif/hold stands in braces, because ngspice
* refuses a bare parameter inside the argument of pwl.
BLEVEL level 0 V = pwl(floor(time*{fif/hold}), 0,-30, 1,-20, 2,-13.5, 3,-12, 4,-10.5, 5,-9, 6,-7.5, 7,-6, 8,-3, 9,0)

* IF source, the level from 200 ohm differential, grounded centre tap
* Start both sines at zero phase, as in the gain bench. -30 dBm is 20 mV
* peak on each side.
BSP srcp 0 V = 20m*pow(10, (v(level) + 30)/20)*sin(2*pi*fif*time)
BSN srcn 0 V = -20m*pow(10, (v(level) + 30)/20)*sin(2*pi*fif*time)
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
* Run every level for its settle and two periods
* Take 256 samples per IF period, half as many as the gain bench, to keep
* the record short. linearize then reads the RF line a little low at every
* level (about 0.3 % on the 1.2 V mixer).
let period = 1/350e6
let samples = 256
let step = period/samples
let stop = count*hold*period
tran $&step $&stop 0 $&step
linearize v(level) v(ifp) v(ifn) v(rfp) v(rfn)

* Read each level's two periods after its settle
let power = vector(count)
let rf_db = vector(count)
let cg_db = vector(count)
let k = 0
repeat $&count
  let first = (k*hold + settle)*samples
  let last = first + 2*samples - 1
  let t = time[first,last]
  let vin = v(ifp)[first,last] - v(ifn)[first,last]
  let vout = v(rfp)[first,last] - v(rfn)[first,last]

  * Read exact bins by projection
  * Define it again for each window, because ngspice binds the vector t
  * when the function is defined.
  define amplitude(x,f) 2*sqrt(mean(x*cos(2*pi*f*t))^2 + mean(x*sin(2*pi*f*t))^2)
  let power[k] = v(level)[first]
  let rf_db[k] = 20*log10(1000*amplitude(vout, 2.45e9))
  let cg_db[k] = rf_db[k] - 20*log10(1000*amplitude(vin, 350e6))

  * Log the level
  let level_dbm = power[k]
  let level_gain_db = cg_db[k]
  echo "level $&level_dbm dBm, gain $&level_gain_db dB"
  let k = k + 1
end

* Find the first level 1 dB below the gain at the first
let drop = cg_db - cg_db[0]
let k = 1
while k < count
  if drop[k] <= -1
    break
  end
  let k = k + 1
end

* Interpolate in dB between the levels around the point
* A sweep that never compresses by 1 dB prints no figure, so that the row
* fails rather than reading the last level.
if k < count
  let fraction = (-1 - drop[k-1])/(drop[k] - drop[k-1])
  let ip1db_dbm = power[k-1] + fraction*(power[k] - power[k-1])
  let op1db_mvpk = 10^((rf_db[k-1] + fraction*(rf_db[k] - rf_db[k-1]))/20)
  print op1db_mvpk ip1db_dbm
else
  let last_drop_db = drop[count-1]
  echo "no 1 dB compression: the gain at the last level is $&last_drop_db dB from the first"
end
.endc
.end
