* Filter-mode response around the centre at the code set: centre (peak), Q from the -3 dB points, gain
.control
ac lin 2501 100meg 350meg
let mag = abs(v(outp) - v(outn))
let gpk = vecmax(mag)
let fc = vecmax(real(frequency) * (mag ge gpk))
let ghalf = gpk / sqrt(2)
meas ac f1 when mag=ghalf rise=1
meas ac f2 when mag=ghalf fall=1
let fc_mhz = fc / 1e6
let q = fc / (f2 - f1)
let gain_db = 20 * log10(gpk)
print fc_mhz q gain_db
set fc_centre = $&fc
destroy all
.endc
