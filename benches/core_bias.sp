Bias lines of the whole bandpass in calibration at code 63, for the corner parameters of core_margin
.include osc_env.inc
.param code=63
.include static_code.inc
vneg negen 0 {vddd}
vlim limen 0 {vddd}

.control
op
let cal_j1 = v(xdut.j1)
let cal_j1c = v(xdut.j1c)
let cal_j2 = v(xdut.j2)
let cal_vbp = v(xdut.vbp)
let cal_pu = v(xdut.pu)
let cal_sx = v(xdut.sx)
let cal_deg = v(xdut.deg)
print cal_j1 cal_j1c cal_j2 cal_vbp cal_pu cal_sx cal_deg
.endc
