Distortion at 50 mVpp differential output, 200 MHz tone at the trimmed code
.include filter_env.inc
.include trim.inc

.control
* input amplitude from the gain at 200 MHz, then a tone through the 100 Ohm sources
ac lin 1 200meg 200meg
let gain = abs(v(outp) - v(outn))
let vin_pk = 0.025 / gain
set vin_value = $&vin_pk
destroy all
alterparam vin = $vin_value
reset
* A 20 ps step ceiling reads thd_pct 0.3199 % where 5 ps reads 0.3214 % and 10 ps 0.3216 %
* (design decks at tt, extracted core), at a quarter of the timepoints.
tran 20p 160n 100n 20p
set wr_singlescale
set wr_vecnames
wrdata thd.txt v(outp) v(outn)
let vin_mv = 1000 * $vin_value
print vin_mv
.endc
