* Size the tank noise current from .noise: the differential tank noise at the code set, over the tank
* impedance, gives the current density S at the tank's peak f. trrandom holds each sample for ts
* (997.3 ps, the tsample of osc_env), which gives the one-sided density 2 sigma^2 ts sinc^2(f ts), so
* sigma is sized to meet S at f. The held samples put 26 % less density at 320 MHz (code 63's
* oscillation at tt) than at 120 MHz (code 0's). The enables are low at the operating point, so both
* small-signal runs see filter mode, with the input network connected.
.control
ac lin 601 100meg 400meg
let z = abs(v(xdut.tp) - v(xdut.tn))
let zpk = vecmax(z)
let fpk = vecmax(real(frequency) * (z ge zpk))
set noise_f = $&fpk
set noise_z = $&zpk
destroy all
noise v(xdut.tp, xdut.tn) inoise lin 1 $noise_f $noise_f
setplot noise1
let density = onoise_spectrum / $noise_z
let hold = pi * $noise_f * 997.3e-12
let sigma_a = density / sqrt(2 * 997.3e-12) * hold / sin(hold)
set noise_sigma = $&sigma_a
let noise_pa = density * 1e12
let noise_sigma_na = sigma_a * 1e9
print noise_pa noise_sigma_na
destroy all
alterparam sigma = $noise_sigma
reset
.endc
