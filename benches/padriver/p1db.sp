PA driver output 1 dB compression point
* The driver alone, driven differentially at 2.45 GHz by ideal sources at
* INP and INN, into 50 ohm at OUT. The input steps through count levels,
* each held for settle and two whole periods of 2.45 GHz.

.param vdd=1.2 frf=2.45e9

* levels, settle and hold in RF periods
.param count=10 settle=6 hold={settle + 2}

* Pass the schedule to the control section
.csparam count={count}
.csparam settle={settle}
.csparam hold={hold}

* Solve with KLU
.options klu

* supply and reference
VDD vdd 0 {vdd}
IREF vdd ibias 10u

* Input level in dBV of differential peak, one step per hold of whole
* periods. The first level reads the small-signal gain, and the others
* reach past the compression at every corner. Each step falls where the
* sine crosses zero, so the source never jumps.
BLEVEL level 0 V = pwl(floor(time*{frf/hold}), 0,-40, 1,-20, 2,-17, 3,-15, 4,-13, 5,-11, 6,-9, 7,-7, 8,-5, 9,-3)

* Differential input about 0 V; the driver couples its inputs inside
BIP inp 0 V = 0.5*pow(10, v(level)/20)*sin(2*pi*frf*time)
BIN inn 0 V = -0.5*pow(10, v(level)/20)*sin(2*pi*frf*time)

* output port
ROUT out 0 50

XDUT vdd 0 inp inn out ibias padriver

.control
* Run every level for its settle and two periods, 64 samples a period
let period = 1/2.45e9
let samples = 64
let step = period/samples
let stop = count*hold*period
tran $&step $&stop 0 $&step
linearize v(level) v(inp) v(inn) v(out)

* Read each level's two periods after its settle
let power = vector(count)
let out_dbm = vector(count)
let gain_db = vector(count)
let k = 0
repeat $&count
  let first = (k*hold + settle)*samples
  let last = first + 2*samples - 1
  let t = time[first,last]
  let vin = v(inp)[first,last] - v(inn)[first,last]
  let vout = v(out)[first,last]

  * Read exact bins by projection
  * Define it again for each window, because ngspice binds the vector t
  * when the function is defined.
  define amplitude(x,f) 2*sqrt(mean(x*cos(2*pi*f*t))^2 + mean(x*sin(2*pi*f*t))^2)
  let power[k] = v(level)[first]
  let out_dbm[k] = 10*log10(amplitude(vout, 2.45e9)^2/(2*50)/1e-3)
  let gain_db[k] = 20*log10(amplitude(vout, 2.45e9)/amplitude(vin, 2.45e9))

  * Log the level
  let level_dbv = power[k]
  let level_out_dbm = out_dbm[k]
  let level_gain_db = gain_db[k]
  echo "level $&level_dbv dBV, out $&level_out_dbm dBm, gain $&level_gain_db dB"
  let k = k + 1
end

* Find the first level 1 dB below the gain at the first
let drop = gain_db - gain_db[0]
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
  let op1db_dbm = out_dbm[k-1] + fraction*(out_dbm[k] - out_dbm[k-1])
  let ip1db_dbv = power[k-1] + fraction*(power[k] - power[k-1])
  print op1db_dbm ip1db_dbv
else
  let last_drop_db = drop[count-1]
  echo "no 1 dB compression: the gain at the last level is $&last_drop_db dB from the first"
end
.endc
.end
