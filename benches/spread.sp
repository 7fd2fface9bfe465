Oscillation frequency at codes 0, 32 and 63, each started from its own operating point by a kick
.include osc_env.inc

* calibration enables rise at ton through 100 Ohm with 100 ps edges
.param ton=20n
ven enable 0 pwl(0 0 {ton} 0 {ton+100p} {vddd})
rneg enable negen 100
rlim enable limen 100
.param code=0
.include static_code.inc

* A 10 fC differential kick starts the oscillation without the noise source, so each code's frequency
* comes from the deterministic circuit. The regulator settles by about 600 ns.
ikick xdut.tn xdut.tp pulse(0 10u 30n 100p 100p 1n 1)

.control
set wr_singlescale
set wr_vecnames
foreach trial 0 32 63
  alterparam code = $trial
  reset
  save v(xdut.tp) v(xdut.tn)
  tran 50p 900n 0 50p
  wrdata spread{$trial}.txt v(xdut.tp) v(xdut.tn)
  destroy all
end
.endc
