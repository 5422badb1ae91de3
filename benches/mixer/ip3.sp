Mixer output third-order intercept

.param vdd=1.2 vif=11.246827m settle=171.428571n
.csparam settle={settle}

* Solve with KLU
* It gives oip3_mvpk to eight digits of the default solver in 112 s against
* 208 s at tt on the extracted netlist.
.options klu

* supply and reference
VDD vdd 0 {vdd}
IREF vdd ibias 10u

* IF source, two tones at 315 and 385 MHz, 200 ohm differential, grounded centre tap
* Start the tones as cos and -cos, at a null of their beat. Their sum then
* starts from zero with zero slope and leaves almost no offset on the coupling
* capacitors. Two sines at zero phase leave an offset of about 2 % of a tone,
* which decays with a time constant of 20 ns and is mixed next to the LO line.
VSP1 srcp tonep sin(0 {vif} 315e6 0 0 90)
VSP2 tonep 0 sin(0 {vif} 385e6 0 0 -90)
VSN1 srcn tonen sin(0 {-vif} 315e6 0 0 90)
VSN2 tonen 0 sin(0 {-vif} 385e6 0 0 -90)
RSP srcp ifsp 100
RSN srcn ifsn 100
CIP ifsp ifp 100p
CIN ifsn ifn 100p

* LO source, ideal differential sine
VLOP lodrivep 0 sin(0 0.3 2.1e9)
VLON lodriven 0 sin(0 -0.3 2.1e9)
CLP lodrivep lop 10p
CLN lodriven lon 10p

* output loads
CRP rfp 0 50f
CRN rfn 0 50f

XDUT vdd 0 ifp ifn lop lon rfp rfn ibias mixer

.control
* Put every tone, product and the LO on a 35 MHz grid
* The start of the LO upsets the bleed bias VBP, which settles with a time
* constant near 70 ns and moves the products with it, so the record of one
* base period starts after a settle of six (171 ns).
let base = 1/35e6
let step = base/3840
let first = floor(settle/step + 0.5)
let last = first + 3839
let stop = (last + 2)*step

* Keep each level's readings
* Make them before the first run, in the constants plot that every run can
* reach, and write them by element. A plain let inside the loop would make a
* new vector in that run's plot instead.
let k = 0
let input = vector(2)
let wanted_lower = vector(2)
let wanted_upper = vector(2)
let product_lower = vector(2)
let product_upper = vector(2)

* Run -35 and -25 dBm per tone available
* At -30 and -20 dBm the intercepts of the schematic differ by 1.05 dB, as
* higher-order terms already add to its products at the upper level.
foreach level 11.246827m 35.565588m
  alterparam vif=$level
  reset
  tran $&step $&stop 0 $&step
  linearize v(ifp) v(ifn) v(rfp) v(rfn)

  * Take the record after the settle
  let t = time[first,last]
  let vin = v(ifp)[first,last] - v(ifn)[first,last]
  let vout = v(rfp)[first,last] - v(rfn)[first,last]

  * Read exact bins by projection
  * Define the reader once the record exists, since a function defined
  * before the run finds no vector t.
  define amplitude(x,f) 2*sqrt(mean(x*cos(2*pi*f*t))^2 + mean(x*sin(2*pi*f*t))^2)
  let input[k] = 500*(amplitude(vin, 315e6) + amplitude(vin, 385e6))
  let wanted_lower[k] = 1000*amplitude(vout, 2415e6)
  let wanted_upper[k] = 1000*amplitude(vout, 2485e6)
  let product_lower[k] = 1000*amplitude(vout, 2345e6)
  let product_upper[k] = 1000*amplitude(vout, 2555e6)
  let k[0] = k + 1
end
print input wanted_lower wanted_upper product_lower product_upper

* Find the intercept at each level, averaged over both sides
let intercept_lower = wanted_lower*sqrt(wanted_lower/product_lower)
let intercept_upper = wanted_upper*sqrt(wanted_upper/product_upper)
let intercept = (intercept_lower + intercept_upper)/2
let oip3_low_mvpk = intercept[0]
let oip3_high_mvpk = intercept[1]
let spread_db = abs(db(oip3_high_mvpk/oip3_low_mvpk))

* Find each product's rise in dB per dB of input
let input_step = db(input[1]/input[0])
let slope_lower = db(product_lower[1]/product_lower[0])/input_step
let slope_upper = db(product_upper[1]/product_upper[0])/input_step
print slope_lower slope_upper oip3_low_mvpk oip3_high_mvpk spread_db

* Print the intercept at the lower level only on a third-order record
* The lower level stands further below compression, so its intercept is the
* nearer to the small-signal one.
if slope_lower lt 2.7 or slope_lower gt 3.3 or slope_upper lt 2.7 or slope_upper gt 3.3
  echo no oip3_mvpk: the products do not rise at 2.7 to 3.3 dB per dB of input
else
  if spread_db gt 1
    echo no oip3_mvpk: the intercepts at the two levels differ by more than 1 dB
  else
    let oip3_mvpk = oip3_low_mvpk
    print oip3_mvpk
  end
end
.endc
.end
