PA driver input capacitance at 2.45 GHz
* INP and INN are driven in antiphase, 0.5 V each, by ideal sources, and
* OUT is loaded by 50 ohm. Each side's capacitance is the imaginary part of
* its admittance over 2 pi f, and gain_db is the gain from the differential
* input to the 50 ohm port.

.param vdd=1.2

* supply and reference
VDD vdd 0 {vdd}
IREF vdd ibias 10u

* differential input
VIP inp 0 dc 0 ac 0.5
VIN inn 0 dc 0 ac 0.5 180

* output port
ROUT out 0 50

XDUT vdd 0 inp inn out ibias padriver

.control
ac lin 1 2.45e9 2.45e9

* Take each side's admittance from the current that its source delivers
let yp = -i(vip)/v(inp)
let yn = -i(vin)/v(inn)
let cinp_ff = 1e15*imag(yp)/(2*pi*2.45e9)
let cinn_ff = 1e15*imag(yn)/(2*pi*2.45e9)

* Print the larger side as the row's figure
let cin_ff = cinp_ff
if cinn_ff > cinp_ff
  let cin_ff = cinn_ff
end
let gain_db = db(mag(v(out)))
print cinp_ff cinn_ff cin_ff gain_db
.endc
.end
