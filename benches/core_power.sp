Resonator core alone in filter mode at code 32, on ideal bias: supply power and DAC current
* Bias voltages from an operating point of the whole bandpass at tt, code 32, filter mode, set with
* the n1 stack of f0ec020 (that commit names no run for them)
.param vj1=0.298 vj1c=0.503 vj2=0.691 vvbp=0.133 vpu=0.656 vsx=0.038

vdda vdda 0 {vdd}
vss vss 0 0
vj1 j1 0 {vj1}
vj1c j1c 0 {vj1c}
vj2 j2 0 {vj2}
vvbp vbp 0 {vvbp}
vpu pu 0 {vpu}
vsx sx 0 {vsx}
vdeg deg 0 0
ven en 0 0
venb enb 0 {vdd}

* code 32: bit 5 on
vb5 b5 0 {vdd}
vb5n b5n 0 0
vb4 b4 0 0
vb4n b4n 0 {vdd}
vb3 b3 0 0
vb3n b3n 0 {vdd}
vb2 b2 0 0
vb2n b2n 0 {vdd}
vb1 b1 0 0
vb1n b1n 0 {vdd}
vb0 b0 0 0
vb0n b0n 0 {vdd}

xcore tp tn b5 b4 b3 b2 b1 b0 b5n b4n b3n b2n b1n b0n pu sx j1 j1c j2 vbp deg en enb vdda vss core

.control
tran 100p 200n
meas tran ia avg i(vdda) from=100n to=200n
meas tran isx avg i(vsx) from=100n to=200n
let core_uw = -1e6 * ia * v(vdda)[0]
let dac_ua = 1e6 * isx
print core_uw dac_ua
.endc
.end
