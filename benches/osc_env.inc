* Calibration environment: quiet 100 Ohm inputs and the resonator's noise as a seeded random current
* across the tank
.include dut_env.inc

.param sigma=0 tsample=997.3p

vsp sp 0 0
vsn sn 0 0
rsp sp inp 100
rsn sn inn 100


* trrandom repeats for a given seed, so every run of a sample sees the same noise. The random
* voltage is turned into the tank current by gnoise, sigma in amperes; a bench ends the noise by
* altering gnoise's gain to zero and moving vnoise's next sample past the run, since trrandom sets a
* breakpoint at every sample even at zero gain. inoise only carries the AC probe current of the sizing runs. The sample time is
* kept off the 100 ps grid of the stimuli: a noise step at the instant of a source's edge stopped
* the transient with a timestep too small.
vnoise noise 0 dc 0 trrandom(2 {tsample} 0 {sigma*1e3} 0)
gnoise xdut.tp xdut.tn noise 0 1m
inoise xdut.tp xdut.tn dc 0 ac 1
