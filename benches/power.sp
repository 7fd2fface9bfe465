Filter-mode supply power of the bandpass at the trimmed code, vdda and vddd
.include filter_env.inc
.include trim.inc

.control
tran 100p 400n
meas tran ia avg i(vdda) from=200n to=400n
meas tran id avg i(vddd) from=200n to=400n
let pa_uw = -1e6 * ia * v(vdda)[0]
let pd_uw = -1e6 * id * v(vddd)[0]
print pa_uw pd_uw
.endc
