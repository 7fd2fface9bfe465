Filter mode at the trimmed code: centre, Q, gain, ring-down, and the core's DC point in both modes
.include filter_env.inc
.include trim.inc
.include centre.inc

* Inner core nets, read under both names: xcore.xlp.n1 in the schematic, xcore.xlp_n1 in the
* extracted core. The name that does not exist becomes a spare node held at 0 V by its 1 Tohm.
es_npa s_npa 0 xdut.xcore.xlp.n1 0 1
es_np s_np s_npa xdut.xcore.xlp_n1 0 1
rs_npa xdut.xcore.xlp.n1 0 1e12
rs_npb xdut.xcore.xlp_n1 0 1e12
es_nna s_nna 0 xdut.xcore.xln.n1 0 1
es_nn s_nn s_nna xdut.xcore.xln_n1 0 1
rs_nna xdut.xcore.xln.n1 0 1e12
rs_nnb xdut.xcore.xln_n1 0 1e12
es_dpa s_dpa 0 xdut.xcore.xlp.dj1 0 1
es_dp s_dp s_dpa xdut.xcore.xlp_dj1 0 1
rs_dpa xdut.xcore.xlp.dj1 0 1e12
rs_dpb xdut.xcore.xlp_dj1 0 1e12
es_dna s_dna 0 xdut.xcore.xln.dj1 0 1
es_dn s_dn s_dna xdut.xcore.xln_dj1 0 1
rs_dna xdut.xcore.xln.dj1 0 1e12
rs_dnb xdut.xcore.xln_dj1 0 1e12
es_taa s_taa 0 xdut.xcore.xneg.ta 0 1
es_ta s_ta s_taa xdut.xcore.xneg_ta 0 1
rs_taa xdut.xcore.xneg.ta 0 1e12
rs_tab xdut.xcore.xneg_ta 0 1e12
es_tba s_tba 0 xdut.xcore.xneg.tb 0 1
es_tb s_tb s_tba xdut.xcore.xneg_tb 0 1
rs_tba xdut.xcore.xneg.tb 0 1e12
rs_tbb xdut.xcore.xneg_tb 0 1e12
es_paa s_paa 0 xdut.xcore.xneg.pa 0 1
es_pa s_pa s_paa xdut.xcore.xneg_pa 0 1
rs_paa xdut.xcore.xneg.pa 0 1e12
rs_pab xdut.xcore.xneg_pa 0 1e12
es_pba s_pba 0 xdut.xcore.xneg.pb 0 1
es_pb s_pb s_pba xdut.xcore.xneg_pb 0 1
rs_pba xdut.xcore.xneg.pb 0 1e12
rs_pbb xdut.xcore.xneg_pb 0 1e12

* Replicas of the probed core devices, sources and bulks at 0 V. Keep their sizes equal to the
* schematics' when a core device is resized.
xr_m1p r_m1p_d r_m1p_g 0 0 sg13_lv_nmos w=10u l=0.2u ng=4 m=1
vr_m1p_d r_m1p_d 0 0
vr_m1p_g r_m1p_g 0 0
xr_m1n r_m1n_d r_m1n_g 0 0 sg13_lv_nmos w=10u l=0.2u ng=4 m=1
vr_m1n_d r_m1n_d 0 0
vr_m1n_g r_m1n_g 0 0
xr_m2p r_m2p_d r_m2p_g 0 r_m2p_b sg13_lv_pmos w=32u l=0.5u ng=4 m=1
vr_m2p_d r_m2p_d 0 0
vr_m2p_g r_m2p_g 0 0
vr_m2p_b r_m2p_b 0 0
xr_m2n r_m2n_d r_m2n_g 0 r_m2n_b sg13_lv_pmos w=32u l=0.5u ng=4 m=1
vr_m2n_d r_m2n_d 0 0
vr_m2n_g r_m2n_g 0 0
vr_m2n_b r_m2n_b 0 0
xr_j1p r_j1p_d r_j1_g 0 0 sg13_lv_nmos w=18u l=1u ng=3 m=1
vr_j1p_d r_j1p_d 0 0
xr_j1n r_j1n_d r_j1_g 0 0 sg13_lv_nmos w=18u l=1u ng=3 m=1
vr_j1n_d r_j1n_d 0 0
vr_j1_g r_j1_g 0 0
xr_j1cp r_j1cp_d r_j1cp_g 0 r_j1cp_b sg13_lv_nmos w=18u l=1u ng=3 m=1
vr_j1cp_d r_j1cp_d 0 0
vr_j1cp_g r_j1cp_g 0 0
vr_j1cp_b r_j1cp_b 0 0
xr_j1cn r_j1cn_d r_j1cn_g 0 r_j1cn_b sg13_lv_nmos w=18u l=1u ng=3 m=1
vr_j1cn_d r_j1cn_d 0 0
vr_j1cn_g r_j1cn_g 0 0
vr_j1cn_b r_j1cn_b 0 0
xr_j2p r_j2p_d r_j2_g 0 0 sg13_lv_pmos w=60u l=1u ng=5 m=1
vr_j2p_d r_j2p_d 0 0
xr_j2n r_j2n_d r_j2_g 0 0 sg13_lv_pmos w=60u l=1u ng=5 m=1
vr_j2n_d r_j2n_d 0 0
vr_j2_g r_j2_g 0 0
xr_ta r_ta_d r_j1_g 0 0 sg13_lv_nmos w=36u l=1u ng=6 m=1
vr_ta_d r_ta_d 0 0
xr_tb r_tb_d r_j1_g 0 0 sg13_lv_nmos w=36u l=1u ng=6 m=1
vr_tb_d r_tb_d 0 0
xr_pa r_pa_d r_j2_g 0 0 sg13_lv_pmos w=35.6u l=1u ng=3 m=1
vr_pa_d r_pa_d 0 0
xr_pb r_pb_d r_j2_g 0 0 sg13_lv_pmos w=35.6u l=1u ng=3 m=1
vr_pb_d r_pb_d 0 0

* C1 probe: a unit AC current into n1 of xlp under either name, and AC holds for the tank node
* and vbp, all idle until the C1 measurement switches them on
iy_a 0 xdut.xcore.xlp.n1 dc 0 ac 0
iy_b 0 xdut.xcore.xlp_n1 dc 0 ac 0
chold_t xdut.tp 0 1e-18
chold_v xdut.vbp 0 1e-18

.control
* Loss and capacitance at n1 at the trim code. The ratio of the oscillation to the filter centre
* moves by about 1/(2 Q Qs), so Qs = w C1 / g(n1) is printed. g(n1) is the output conductance of
* the J1 cascode and M2's drain conductance, read from the replicas of xlp. C1 is measured: a unit
* AC current goes into n1 of xlp at the centre frequency while the tank node and vbp are held at AC
* ground, so the wiring and junctions of whichever core is simulated are counted. vbp is held
* because the differential signal leaves it still, where a current into one side alone would move
* it through M2's gate.
op
let vtp = v(xdut.tp)
let vnp = v(s_np)
let vdp = v(s_dp)
let va = v(vdda)
set n1_extracted = 0
if v(xdut.xcore.xlp_n1) gt 0.01
  set n1_extracted = 1
end
alter @vr_m1p_d[dc] = vtp
alter @vr_m1p_g[dc] = vnp
alter @vr_m2p_d[dc] = vnp - vtp
alter @vr_m2p_g[dc] = v(xdut.vbp) - vtp
alter @vr_m2p_b[dc] = va - vtp
alter @vr_j1p_d[dc] = vdp
alter @vr_j1_g[dc] = v(xdut.j1)
alter @vr_j1cp_d[dc] = vnp - vdp
alter @vr_j1cp_g[dc] = v(xdut.j1c) - vdp
alter @vr_j1cp_b[dc] = -vdp
op
let gds_j1 = @n.xr_j1p.nsg13_lv_nmos[gds]
let gds_j1c = @n.xr_j1cp.nsg13_lv_nmos[gds]
let gm_j1c = @n.xr_j1cp.nsg13_lv_nmos[gm]
let gn1 = gds_j1c * gds_j1 / (gm_j1c + gds_j1c + gds_j1) + @n.xr_m2p.nsg13_lv_pmos[gds]
set gn1_value = $&gn1
alter @vsp[acmag] = 0
alter @vsn[acmag] = 0
alter chold_t = 1u
alter chold_v = 1u
if $n1_extracted eq 1
  alter @iy_b[acmag] = 1
else
  alter @iy_a[acmag] = 1
end
ac lin 1 $fc_centre $fc_centre
let y = 1 / v(s_np)
let c1 = imag(y) / (2 * pi * $fc_centre)
let gn1_us = 1e6 * $gn1_value
let qs = 2 * pi * $fc_centre * c1 / $gn1_value
let c1_ff = 1e15 * c1
print gn1_us c1_ff qs
alter @vsp[acmag] = 0.5
alter @vsn[acmag] = -0.5
alter chold_t = 1e-18
alter chold_v = 1e-18
alter @iy_a[acmag] = 0
alter @iy_b[acmag] = 0
destroy all

* Ring-down after a differential kick, then after a common-mode kick. At a 50 ps step ceiling
* decay_dm and decay_cm read 115.17 and 101.98 dB where 20 ps reads 115.12 and 102.20 dB (design
* decks at tt, extracted core).
alterparam kick=0.1
reset
tran 50p 220n 0 50p
let vd = v(outp) - v(outn)
meas tran dm_start pp vd from=8n to=18n
meas tran dm_end pp vd from=195n to=205n
let decay = 20 * log10(dm_start / dm_end)
set decay_dm = $&decay
destroy all
alterparam kick=0
alterparam kickcm=0.1
reset
tran 50p 220n 0 50p
let vc = (v(outp) + v(outn)) / 2
meas tran cm_start pp vc from=8n to=18n
meas tran cm_end pp vc from=195n to=205n
let decay_cm = 20 * log10(cm_start / cm_end)
let decay_dm = $decay_dm
let decay_db = decay_dm
if decay_cm lt decay_dm
  let decay_db = decay_cm
end
print decay_dm decay_cm decay_db
destroy all
alterparam kickcm=0

* M1's current in filter mode and in calibration, the headroom of the inductor stacks, and the current
* left in the neg_gm tails and PMOS sources in filter mode, at three codes.
* The neg_gm tails and cascodes are left out of the headroom: they run near the edge of saturation
* by design, at the drain voltages of their references, so m1_shift_pct is their figure.
* Each device is read through a replica of its size set to its terminal voltages, because the
* extracted core has no device names to probe.
set shift_worst = 0
set margin_worst = 1
set tail_worst = 0
foreach trial 0 32 63
  alterparam code = $trial
  alterparam cal = 0
  reset
  op
  let vtp = v(xdut.tp)
  let vtn = v(xdut.tn)
  let vnp = v(s_np)
  let vnn = v(s_nn)
  let vdp = v(s_dp)
  let vdn = v(s_dn)
  let vj1 = v(xdut.j1)
  let vj1c = v(xdut.j1c)
  let vj2 = v(xdut.j2)
  let vbp = v(xdut.vbp)
  let va = v(vdda)
  let vta = v(s_ta)
  let vtb = v(s_tb)
  let vpa = v(s_pa)
  let vpb = v(s_pb)
  alter @vr_m1p_d[dc] = vtp
  alter @vr_m1p_g[dc] = vnp
  alter @vr_m1n_d[dc] = vtn
  alter @vr_m1n_g[dc] = vnn
  alter @vr_m2p_d[dc] = vnp - vtp
  alter @vr_m2p_g[dc] = vbp - vtp
  alter @vr_m2p_b[dc] = va - vtp
  alter @vr_m2n_d[dc] = vnn - vtn
  alter @vr_m2n_g[dc] = vbp - vtn
  alter @vr_m2n_b[dc] = va - vtn
  alter @vr_j1p_d[dc] = vdp
  alter @vr_j1n_d[dc] = vdn
  alter @vr_j1_g[dc] = vj1
  alter @vr_j1cp_d[dc] = vnp - vdp
  alter @vr_j1cp_g[dc] = vj1c - vdp
  alter @vr_j1cp_b[dc] = -vdp
  alter @vr_j1cn_d[dc] = vnn - vdn
  alter @vr_j1cn_g[dc] = vj1c - vdn
  alter @vr_j1cn_b[dc] = -vdn
  alter @vr_j2p_d[dc] = vtp - va
  alter @vr_j2n_d[dc] = vtn - va
  alter @vr_j2_g[dc] = vj2 - va
  alter @vr_ta_d[dc] = vta
  alter @vr_tb_d[dc] = vtb
  alter @vr_pa_d[dc] = vpa - va
  alter @vr_pb_d[dc] = vpb - va
  op
  let ifilt = @n.xr_m1p.nsg13_lv_nmos[ids]
  set ifilt_value = $&ifilt
  let margin = @n.xr_m1p.nsg13_lv_nmos[vds] - @n.xr_m1p.nsg13_lv_nmos[vdss]
  if margin lt $margin_worst
    set margin_worst = $&margin
  end
  let tail = abs(@n.xr_ta.nsg13_lv_nmos[ids]) + abs(@n.xr_tb.nsg13_lv_nmos[ids])
  let tail = tail + abs(@n.xr_pa.nsg13_lv_pmos[ids]) + abs(@n.xr_pb.nsg13_lv_pmos[ids])
  if tail gt $tail_worst
    set tail_worst = $&tail
  end
  let margin = @n.xr_m2p.nsg13_lv_pmos[vds] - @n.xr_m2p.nsg13_lv_pmos[vdss]
  if margin lt $margin_worst
    set margin_worst = $&margin
  end
  let margin = @n.xr_j1cp.nsg13_lv_nmos[vds] - @n.xr_j1cp.nsg13_lv_nmos[vdss]
  if margin lt $margin_worst
    set margin_worst = $&margin
  end
  let margin = @n.xr_j1p.nsg13_lv_nmos[vds] - @n.xr_j1p.nsg13_lv_nmos[vdss]
  if margin lt $margin_worst
    set margin_worst = $&margin
  end
  let margin = @n.xr_j2p.nsg13_lv_pmos[vds] - @n.xr_j2p.nsg13_lv_pmos[vdss]
  if margin lt $margin_worst
    set margin_worst = $&margin
  end
  let margin = @n.xr_m1n.nsg13_lv_nmos[vds] - @n.xr_m1n.nsg13_lv_nmos[vdss]
  if margin lt $margin_worst
    set margin_worst = $&margin
  end
  let margin = @n.xr_m2n.nsg13_lv_pmos[vds] - @n.xr_m2n.nsg13_lv_pmos[vdss]
  if margin lt $margin_worst
    set margin_worst = $&margin
  end
  let margin = @n.xr_j1cn.nsg13_lv_nmos[vds] - @n.xr_j1cn.nsg13_lv_nmos[vdss]
  if margin lt $margin_worst
    set margin_worst = $&margin
  end
  let margin = @n.xr_j1n.nsg13_lv_nmos[vds] - @n.xr_j1n.nsg13_lv_nmos[vdss]
  if margin lt $margin_worst
    set margin_worst = $&margin
  end
  let margin = @n.xr_j2n.nsg13_lv_pmos[vds] - @n.xr_j2n.nsg13_lv_pmos[vdss]
  if margin lt $margin_worst
    set margin_worst = $&margin
  end
  destroy all
  alterparam cal = 1
  reset
  op
  let vtp = v(xdut.tp)
  let vnp = v(s_np)
  alter @vr_m1p_d[dc] = vtp
  alter @vr_m1p_g[dc] = vnp
  op
  let ical = @n.xr_m1p.nsg13_lv_nmos[ids]
  let shift = 100 * abs(ical / $ifilt_value - 1)
  if shift gt $shift_worst
    set shift_worst = $&shift
  end
  echo "code $trial: M1 carries $ifilt_value A in filter mode and moves $&shift % in calibration"
  destroy all
end
let m1_shift_pct = $shift_worst
let margin_mv = 1000 * $margin_worst
* the largest current left in the neg_gm tails and PMOS sources in filter mode, over the three codes
let tail_off_ua = 1e6 * $tail_worst
print m1_shift_pct margin_mv tail_off_ua
.endc
