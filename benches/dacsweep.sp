Oscillation frequency over the 64 codes, stepped in one transient after a kick at code 0
.include osc_env.inc

* calibration enables rise at ton through 100 Ohm with 100 ps edges
.param ton=20n
ven enable 0 pwl(0 0 {ton} 0 {ton+100p} {vddd})
rneg enable negen 100
rlim enable limen 100
.param code=0 slot=84n tstart=1u

* the code counts up one step per slot after tstart, through 100 Ohm with 100 ps edges
vb0 s0 0 pulse(0 {vddd} {tstart+slot} 100p 100p {slot-100p} {2*slot})
vb1 s1 0 pulse(0 {vddd} {tstart+2*slot} 100p 100p {2*slot-100p} {4*slot})
vb2 s2 0 pulse(0 {vddd} {tstart+4*slot} 100p 100p {4*slot-100p} {8*slot})
vb3 s3 0 pulse(0 {vddd} {tstart+8*slot} 100p 100p {8*slot-100p} {16*slot})
vb4 s4 0 pulse(0 {vddd} {tstart+16*slot} 100p 100p {16*slot-100p} {32*slot})
vb5 s5 0 pulse(0 {vddd} {tstart+32*slot} 100p 100p {32*slot-100p} {64*slot})
rb0 s0 c0 100
rb1 s1 c1 100
rb2 s2 c2 100
rb3 s3 c3 100
rb4 s4 c4 100
rb5 s5 c5 100

* A 10 fC differential kick starts the oscillation with no noise: sigma stays 0, and the noise
* source's sample time is set past the run, because trrandom sets a breakpoint at every sample even
* at sigma 0 (a 497.3 ps sample made 30 % more timepoints; doc/failures/noise_breakpoints.rst).
ikick xdut.tn xdut.tp pulse(0 10u 30n 100p 100p 1n 1)
.param tsample=1

* This deck alone runs at reltol 1e-3 and with the trapezoidal rule at a 150 ps step ceiling, later
* .options overriding sign-off's 1e-4 and gear. The trapezoidal rule reads an oscillation low by
* about (2 pi f h)^2 / 12. Against trap at 20 ps, 100 ps read code 63 0.24 % low at slow_cold
* (doc/failures/noise_breakpoints.rst), and 150 ps reads it a further 0.32 % low and code 0 0.04 %
* low, moving no step by more than 0.04 %, for a third fewer timepoints (dacsweep at slow_cold,
* doc/bench_times.md). Gear at 100 ps read 0.8 % low at code 63, because its damping grows with the
* step. Against sign-off's 1e-4, 1e-3 took 39 % less time and moved the frequency 0.015 % (1.5 us
* of the calib loop at fast).
.option reltol=1e-3 method=trap
.control
save v(xdut.tp) v(xdut.tn)
tran 150p 6.376u 0 150p
set wr_singlescale
set wr_vecnames
wrdata dacsweep.txt v(xdut.tp) v(xdut.tn)
.endc
