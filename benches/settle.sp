Oscillation frequency after a code step, started by a kick and without noise
.include osc_env.inc

* calibration enables rise at ton through 100 Ohm with 100 ps edges
.param ton=20n
ven enable 0 pwl(0 0 {ton} 0 {ton+100p} {vddd})
rneg enable negen 100
rlim enable limen 100

* code pins move from code_from to code_to at tstep, 100 ps edges
.param code_from=31 code_to=32 tstep=1u
.func bit(c, k) {floor(c/2**k) - 2*floor(c/2**(k+1))}
vc5 c5 0 pwl(0 {vddd*bit(code_from,5)} {tstep} {vddd*bit(code_from,5)} {tstep+100p} {vddd*bit(code_to,5)})
vc4 c4 0 pwl(0 {vddd*bit(code_from,4)} {tstep} {vddd*bit(code_from,4)} {tstep+100p} {vddd*bit(code_to,4)})
vc3 c3 0 pwl(0 {vddd*bit(code_from,3)} {tstep} {vddd*bit(code_from,3)} {tstep+100p} {vddd*bit(code_to,3)})
vc2 c2 0 pwl(0 {vddd*bit(code_from,2)} {tstep} {vddd*bit(code_from,2)} {tstep+100p} {vddd*bit(code_to,2)})
vc1 c1 0 pwl(0 {vddd*bit(code_from,1)} {tstep} {vddd*bit(code_from,1)} {tstep+100p} {vddd*bit(code_to,1)})
vc0 c0 0 pwl(0 {vddd*bit(code_from,0)} {tstep} {vddd*bit(code_from,0)} {tstep+100p} {vddd*bit(code_to,0)})

* 10 fC differential kick
ikick xdut.tn xdut.tp pulse(0 10u 30n 100p 100p 1n 1)

.control
set wr_singlescale
set wr_vecnames
* a one-code step across the largest carry, then the search's first step of 16 codes
save v(xdut.tp) v(xdut.tn)
tran 50p 1.8u 0 50p
wrdata settle31.txt v(xdut.tp) v(xdut.tn)
destroy all
alterparam code_from = 32
alterparam code_to = 48
reset
save v(xdut.tp) v(xdut.tn)
tran 50p 1.8u 0 50p
wrdata settle32.txt v(xdut.tp) v(xdut.tn)
.endc
