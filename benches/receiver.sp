Receiver figures at the trimmed code: gain, rejection, group delay, impedances and noise figure
.include filter_env.inc
.include trim.inc

* differential test current into the outputs, off unless the output impedance is measured
iout outn outp dc 0 ac 0

.control
let boltzmann = 1.380649e-23
let kelvin = @rsp[temp] + 273.15

* transfer from the differential source EMF to the loaded output
ac lin 2501 100meg 400meg
let h = (v(outp) - v(outn)) / (v(sp) - v(sn))
let mag = abs(h)
let gpk = vecmax(mag)
let fc = vecmax(real(frequency) * (mag ge gpk))
let index = vecmax((mag ge gpk) * vector(length(mag)))
let phase = unwrap(cph(h))
let omega = 2 * pi * real(frequency)
let delay = -deriv(phase) / deriv(omega)
let fc_mhz = fc / 1e6
let gain_db = db(gpk)
let delay_ns = 1e9 * delay[index]
let rej100_db = gain_db - db(mag[0])
let rej400_db = gain_db - db(mag[length(mag) - 1])
print fc_mhz gain_db rej100_db rej400_db delay_ns
destroy all

* input impedance at 200 MHz between inp and inn, and the gain there
ac lin 1 200meg 200meg
let zin = (v(inp) - v(inn)) / (-i(vsp))
let h200 = abs((v(outp) - v(outn)) / (v(sp) - v(sn)))
let zin_par_r_kohm = 1e-3 / real(1 / zin)
let zin_par_c_ff = 1e15 * imag(1 / zin) / (2 * pi * 200e6)
let gain200_db = db(h200)
print zin_par_r_kohm zin_par_c_ff gain200_db
set h200 = $&h200
destroy all

* input-referred noise at 200 MHz, and the noise figure with the bench's 100 Ohm in each leg
noise v(outp, outn) vsp lin 1 200meg 200meg
setplot noise1
let vin_noise = onoise_spectrum / $h200
let source = 4 * boltzmann * kelvin * 200
let nf200_db = 10 * log10(1 + (vin_noise^2 - source) / (4 * boltzmann * 290 * 200))
let vn_out_nv = 1e9 * onoise_spectrum
let vn_in_nv = 1e9 * vin_noise
print vn_out_nv vn_in_nv nf200_db
destroy all

* the same with 50 Ohm in each leg (100 Ohm differential)
alter rsp = 50
alter rsn = 50
ac lin 1 200meg 200meg
let h50 = abs((v(outp) - v(outn)) / (v(sp) - v(sn)))
set h50 = $&h50
destroy all
noise v(outp, outn) vsp lin 1 200meg 200meg
setplot noise1
let vin50 = onoise_spectrum / $h50
let source50 = 4 * boltzmann * kelvin * 100
let nf100_db = 10 * log10(1 + (vin50^2 - source50) / (4 * boltzmann * 290 * 100))
let vn_in100_nv = 1e9 * vin50
print vn_in100_nv nf100_db
destroy all
alter rsp = 100
alter rsn = 100

* output impedance at 200 MHz between outp and outn, the 100 fF loads taken out
alter cloadp = 1e-21
alter cloadn = 1e-21
alter vsp ac = 0
alter vsn ac = 0
alter iout ac = 1
ac lin 1 200meg 200meg
let zout = v(outp) - v(outn)
let zout_par_r_ohm = 1 / real(1 / zout)
let zout_par_c_ff = 1e15 * imag(1 / zout) / (2 * pi * 200e6)
let zout_mag_ohm = abs(zout)
print zout_mag_ohm zout_par_r_ohm zout_par_c_ff
.endc
