Limiter: 10 mV tank signal at 120, 200 and 400 MHz, start-up after en, supply current, input admittance against its dummy
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param freq=400e6 amp=10m ctank=1.2p rtank=4k ten=20n enac=0
.param ltank={1/((6.2831853*freq)**2*ctank)}

vdd vdda 0 {vdd}
vddd vddd 0 {vddd}

* tank at resonance: 4 kOhm, 1.2 pF, DC level through the inductor
vtank tdc 0 0.65
ltank in tdc {ltank}
rtank in tdc {rtank}
ctank in 0 {ctank}
isig 0 in sin(0 {amp/rtank} {freq})

* enable through a kit buffer, as from the logic
ven enin 0 pwl(0 0 {ten} 0 {ten+100p} {vddd})
xbufen en enin vddd 0 sg13g2_buf_1

xdut in en out vdda 0 limiter
xload clk out vddd 0 sg13g2_buf_1
cwire out 0 5f

* second instance on its own supply for the input admittance
vddac vddac 0 {vdd}
vinac inac 0 dc 0.65 ac 1
venac enacin 0 {enac}
xbufenac enac enacin vddd 0 sg13g2_buf_1
xac inac enac outac vddac 0 limiter
xloadac clkac outac vddd 0 sg13g2_buf_1
cwireac outac 0 5f

* the input-side dummy that loads the other tank node, on its own supply
vddacd vddacd 0 {vdd}
vinacd inacd 0 dc 0.65 ac 1
xacd inacd enac vddacd 0 limiter_input

.control
* results live in the constant plot, ahead of every analysis
let tstop = 200n
let nlast = 8
let t_worst = 0
let swing_worst = 1e3
let ion_worst = 0
let duty_120 = 0
let duty_400 = 0
let i_off_na = 0
let vs = 0
let k = 0
let run = 0
let enlevel = 0
let cin = vector(2)
let cdummy = vector(2)
let gin = vector(2)
let gdummy = vector(2)

foreach f 120e6 200e6 400e6
  alterparam freq = $f
  reset
  tran 10p 200n
  let vs = v(vdda)[0]
  let vh = vs/2
  let per = 1/$f
  meas tran ten when v(en)=vh rise=1

  * off current over two whole periods before en, on current at the end
  if run eq 0
    let toff = 2n + 2*per
    meas tran ioff avg i(vdd) from=2n to=$&toff
    let i_off_na = -ioff*1e9
  end
  meas tran ion avg i(vdd) from=170n to=200n
  let ion_worst = max(ion_worst, -ion*1e6)

  * count rising edges after en
  let dig = v(out) gt vh
  let n = length(dig)
  let up = (dig[1,n-1] - dig[0,n-2]) gt 0.5
  let late = time[1,n-1] gt ten
  let nrise = floor(mean(up*late)*(n-1) + 0.5)
  let ncyc = nrise - 1

  let tvalid = tstop
  let dsum = 0
  let hmin = 0
  let lmax = vs
  if ncyc gt nlast
    let rise_t = vector(ncyc)
    let duty_k = vector(ncyc)
    let high_k = vector(ncyc)
    let low_k = vector(ncyc)
    let last_bad = -1

    * one cycle per pair of rising edges: period, duty, high and low level
    let k = 0
    while k lt ncyc
      let k1 = k + 1
      let k2 = k + 2
      * a failed measure keeps its old value, so each starts from a mark
      let ra = -1
      let rb = -1
      let fa = -1
      meas tran ra when v(out)=vh rise=$&k1 td=$&ten
      meas tran rb when v(out)=vh rise=$&k2 td=$&ten
      let ok = (ra gt 0) * (rb gt ra)
      if ok gt 0.5
        meas tran fa when v(out)=vh fall=1 td=$&ra
        let ok = (fa gt ra) * (fa lt rb)
      end
      let rise_t[k] = ra
      let duty_k[k] = 0
      let high_k[k] = 0
      let low_k[k] = vs
      if ok gt 0.5
        meas tran hi max v(out) from=$&ra to=$&fa
        meas tran lo min v(out) from=$&fa to=$&rb
        let duty_k[k] = (fa - ra)/(rb - ra)
        let high_k[k] = hi
        let low_k[k] = lo
        let ok = (abs((rb - ra)/per - 1) lt 0.1) * (duty_k[k] gt 0.35) * (duty_k[k] lt 0.65)
        let ok = ok * (hi gt 0.9*vs) * (lo lt 0.1*vs)
      end
      if ok lt 0.5
        let last_bad = k
      end
      let k = k + 1
    end

    * valid from the first cycle after the last bad one, with nlast good cycles to follow
    let first_good = last_bad + 1
    if first_good le ncyc - nlast
      let tvalid = rise_t[first_good] - ten
      let hmin = vs
      let lmax = 0
      let k = first_good
      while k lt ncyc
        let hmin = min(hmin, high_k[k])
        let lmax = max(lmax, low_k[k])
        let k = k + 1
      end
    end
    let k = ncyc - nlast
    while k lt ncyc
      let dsum = dsum + duty_k[k]
      let k = k + 1
    end
  end

  let t_worst = max(t_worst, tvalid)
  let swing_worst = min(swing_worst, (hmin - lmax)/vs*100)
  if run eq 0
    let duty_120 = dsum/nlast*100
  end
  if run eq 2
    let duty_400 = dsum/nlast*100
  end
  let run = run + 1
end

* effective input capacitance at 200 MHz, en low then high
let k = 0
foreach e 0 1
  let enlevel = $e*vs
  alterparam enac = $&enlevel
  reset
  ac lin 1 200e6 200e6
  let cin[k] = imag(-i(vinac))/(2*pi*200e6)*1e15
  let cdummy[k] = imag(-i(vinacd))/(2*pi*200e6)*1e15
  let gin[k] = real(-i(vinac))*1e6
  let gdummy[k] = real(-i(vinacd))*1e6
  let k = k + 1
end

let t_valid_ns = t_worst*1e9
let swing_min_pct = swing_worst
let i_on_ua = ion_worst
let cin_off_ff = cin[0]
let cin_on_ff = cin[1]
let cin_dummy_on_ff = cdummy[1]
let cin_dummy_off_ff = cdummy[0]
let dummy_c_err_ff = max(abs(cdummy[0] - cin[0]), abs(cdummy[1] - cin[1]))
let dummy_g_err_us = max(abs(gdummy[0] - gin[0]), abs(gdummy[1] - gin[1]))
echo "duty_120 = $&duty_120"
echo "duty_400 = $&duty_400"
echo "swing_min_pct = $&swing_min_pct"
echo "t_valid_ns = $&t_valid_ns"
echo "i_on_ua = $&i_on_ua"
echo "i_off_na = $&i_off_na"
echo "cin_on_ff = $&cin_on_ff"
echo "cin_off_ff = $&cin_off_ff"
echo "cin_dummy_on_ff = $&cin_dummy_on_ff"
echo "cin_dummy_off_ff = $&cin_dummy_off_ff"
echo "dummy_c_err_ff = $&dummy_c_err_ff"
echo "dummy_g_err_us = $&dummy_g_err_us"
.endc
.end
