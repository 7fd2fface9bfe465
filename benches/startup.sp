Start-up from the resonator's noise at codes 0 and 63, the envelope without noise, and a code step from 31 to 32
.include osc_env.inc

* calibration enables rise at ton through 100 Ohm with 100 ps edges
.param ton=20n calop=0
ven enable 0 pwl(0 {calop*vddd} {ton} {calop*vddd} {ton+100p} {vddd})
rneg enable negen 100
rlim enable limen 100

* code pins: code until tstep, then next, through 100 Ohm with 100 ps edges
.param code=0 next=0 tstep=10u
.func bit(c, w) {floor(c/w) - 2*floor(c/(2*w))}
vb5 s5 0 pwl(0 {vddd*bit(code,32)} {tstep} {vddd*bit(code,32)} {tstep+100p} {vddd*bit(next,32)})
vb4 s4 0 pwl(0 {vddd*bit(code,16)} {tstep} {vddd*bit(code,16)} {tstep+100p} {vddd*bit(next,16)})
vb3 s3 0 pwl(0 {vddd*bit(code,8)} {tstep} {vddd*bit(code,8)} {tstep+100p} {vddd*bit(next,8)})
vb2 s2 0 pwl(0 {vddd*bit(code,4)} {tstep} {vddd*bit(code,4)} {tstep+100p} {vddd*bit(next,4)})
vb1 s1 0 pwl(0 {vddd*bit(code,2)} {tstep} {vddd*bit(code,2)} {tstep+100p} {vddd*bit(next,2)})
vb0 s0 0 pwl(0 {vddd*bit(code,1)} {tstep} {vddd*bit(code,1)} {tstep+100p} {vddd*bit(next,1)})
rb5 s5 c5 100
rb4 s4 c4 100
rb3 s3 c3 100
rb2 s2 c2 100
rb1 s1 c1 100
rb0 s0 c0 100
.include noise_size.inc

.control
set wr_singlescale
set wr_vecnames

* Each run grows from the noise, which is then cut, so that the last stretch shows the loop alone
* (noise_size leaves the noise on). The noise-on envelope is read just before the cut.
save v(oscclk) v(negen) v(xdut.tp) v(xdut.tn)
stop when time gt 0.94u
tran 50p 1.54u 0 50p
alter gnoise gain = 0
delete all
resume
wrdata startup0.txt v(oscclk) v(negen) v(xdut.tp) v(xdut.tn)
destroy all

alterparam code = 63
alterparam next = 63
reset
save v(oscclk) v(negen) v(xdut.tp) v(xdut.tn)
stop when time gt 0.94u
tran 50p 1.54u 0 50p
alter gnoise gain = 0
delete all
resume
wrdata startup63.txt v(oscclk) v(negen) v(xdut.tp) v(xdut.tn)
destroy all

* code step from 31 to 32 across the largest carry, without noise
alterparam code = 31
alterparam next = 32
alterparam tstep = 0.7u
reset
save v(xdut.tp) v(xdut.tn)
stop when time gt 0.4u
tran 50p 1u 0 50p
alter gnoise gain = 0
delete all
resume
wrdata startupstep.txt v(xdut.tp) v(xdut.tn)
.endc
