* Oscillation for the model's curves: started by a kick at the first code, then stepped through the
* bench's codes on the code pins that the bench adds
.include osc_env.inc

* calibration enables rise at ton through 100 Ohm with 100 ps edges
.param ton=20n
ven enable 0 pwl(0 0 {ton} 0 {ton+100p} {vddd})
rneg enable negen 100
rlim enable limen 100

* The kick and the noise source as in dacsweep: sigma stays 0 and the noise sample is moved past
* the run, so trrandom sets no breakpoints.
ikick xdut.tn xdut.tp pulse(0 10u 30n 100p 100p 1n 1)
.param tsample=1

* reltol 1e-3 and trap as in dacsweep, whose comment has the figures; the bench sets the step ceiling
.option reltol=1e-3 method=trap
