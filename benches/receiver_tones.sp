Compression at 200 MHz and two-tone intermodulation at 195 and 205 MHz, at the trimmed code
.include dut_env.inc

.param code=32 cal=0 vin=0 fin=200e6 vin2=0 fin2=205e6
.include static_code.inc
vneg negen 0 {vddd*cal}
vlim limen 0 {vddd*cal}

* two tones in series on each leg, differential, through 100 Ohm
vsp sp kp dc 0 ac 0.5 sin(0 {vin/2} {fin})
vkp kp 0 sin(0 {vin2/2} {fin2})
vsn sn kn dc 0 ac -0.5 sin(0 {-vin/2} {fin})
vkn kn 0 sin(0 {-vin2/2} {fin2})
rsp sp inp 100
rsn sn inn 100

.include trim.inc

.control
set wr_singlescale
set wr_vecnames

* source amplitude for 50 mVpp differential output at 200 MHz
ac lin 1 200meg 200meg
let gain = abs((v(outp) - v(outn)) / (v(sp) - v(sn)))
let base = 0.025 / gain
set base = $&base
print base
destroy all

* compression: one tone at 200 MHz, the output from 50 mVpp up in steps
foreach scale 1 2 4 6 8 11 16 22
  let amplitude = $scale * $base
  alterparam vin = $&amplitude
  alterparam vin2 = 0
  reset
  tran 10p 160n 100n 10p
  wrdata compression_{$scale}.txt v(outp) v(outn) v(sp) v(sn)
  destroy all
end

* intermodulation: 195 and 205 MHz, each tone at 50 mVpp and 25 mVpp at the output, read over the
* last 5 MHz beat period of 210 ns recorded after 100 ns
foreach scale 1 0.5
  let amplitude = $scale * $base
  alterparam vin = $&amplitude
  alterparam fin = 195e6
  alterparam vin2 = $&amplitude
  alterparam fin2 = 205e6
  reset
  tran 10p 310n 100n 10p
  wrdata twotone_{$scale}.txt v(outp) v(outn) v(sp) v(sn)
  destroy all
end
.endc
