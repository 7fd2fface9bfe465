# Crossings of the operating ranges

The sign-off corners hold slow transistors with slow passives and fast with fast. The crossings below
are the cases between them that the specification's ranges allow. Each block's shortest bench ran
once at each crossing with `make crossings CROSSINGS_FLAGS="--samples 0 -j 1"` on the extracted
core and the schematic netlists of the other blocks of 64c1c98, after the PMOS sources of neg_gm became plain
mirrors behind switches (benches/crossings.toml, outside CI).

| Crossing | Transistors | Supply | Temperature | Passives |
|---|---|---|---|---|
| slow_cold_high | ss | 1.32 V | 0 C | wcs |
| fast_hot_low | ff | 1.08 V | 85 C | bcs |
| ss_bcs | ss | 1.08 V | 85 C | bcs |
| ff_wcs | ff | 1.32 V | 0 C | wcs |

slow and cold at 1.08 V is the sign-off corner slow_cold, so it is not repeated here.

## Results

Every row of the specification that these benches judge is met at every crossing (bias_start, q,
stable, tails_off, startup_low, startup_high, amp_stable).

| Figure | Limit | slow_cold_high | fast_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| bias: t_settle_us | ≤ 5 us | 1.31 | 1.08 | 1.72 | 1.14 |
| bias: iu_ua | | 4.13 | 6.67 | 6.42 | 4.21 |
| bias: overshoot_pct | | 63.1 | 0.0 | 0.0 | 18.0 |
| limiter: t_valid_ns | | 57.3 | 35.9 | 44.6 | 49.7 |
| limiter: swing_min_pct | | 100 | 100 | 100 | 100 |
| limiter: duty_400 (%) | | 48.1 | 47.2 | 49.1 | 46.2 |
| sf_out: gain_200 | | 0.835 | 0.812 | 0.818 | 0.829 |
| sf_out: vout_dc (V) | | 0.321 | 0.394 | 0.348 | 0.358 |
| fmode: trim_code | | 35 | 21 | 26 | 33 |
| fmode: fc_mhz | | 201.4 | 198.6 | 200.4 | 200.0 |
| fmode: q | 2 to 4.5 | 3.15 | 2.40 | 2.75 | 3.15 |
| fmode: decay_db | ≥ 40 dB | 103.1 | 100.5 | 103.0 | 102.7 |
| fmode: tail_off_ua | ≤ 1 uA | 0.0003 | 0.405 | 0.025 | 0.012 |
| fmode: m1_shift_pct | | 4.11 | 0.89 | 1.02 | 2.80 |
| fmode: margin_mv | | 107.6 | -148.7 | -39.7 | 3.9 |
| fmode: qs | | 14.5 | 8.3 | 14.3 | 15.5 |
| startup: t_code0_ns | ≤ 1000 ns | 0.006 | 0.005 | 0.006 | 0.005 |
| startup: t_code63_ns | ≤ 1000 ns | 507.5 | 15.1 | 172.7 | 14.1 |
| startup: amp_ripple_pct | ≤ 5 % | 0.17 | 0.07 | 0.13 | 0.45 |
| startup: margin63 | | 1.93 | 1.36 | 1.28 | 1.90 |
| startup: step_overshoot_pct | | 14.6 | 6.4 | 10.3 | 21.1 |
| startup: step_settle_ns | | 140 | 59 | 65 | 152 |

M1's move between the modes and fmode's headroom are figures of the plan, not rows, and stand in
`signoff/pending` (crossings-m1-shift). The negative margin_mv at fast_hot_low and ss_bcs was not split
by device here; at the sign-off corners slow and fast it is J1C at code 63
(`doc/failures/active_inductor_j1_stack_headroom.rst`). At fast_hot_low the n1 loss is also the highest (qs 8.3), and q, at 2.40, keeps 0.40 to its limit.

At slow_cold_high the oscillation at code 63 takes 508 ns to full swing and at ss_bcs 173 ns,
against 14 to 15 ns at the other two crossings, inside the 1 us of startup_high. The reference's
current overshoots by 63 % during the supply ramp at slow_cold_high and by 18 % at ff_wcs before it
settles, within the time of bias_start. At every crossing the limiter swings rail to rail on the
tank noise as soon as it is enabled, so t_code0_ns reads a few picoseconds
(`doc/failures/limiter_noise_at_fast.rst`).

## fmode after the n1 stack was widened

fmode alone was rerun at the four crossings on the extracted core of f0ec020 (`signoff sim
benches/crossings.toml fmode --corner ... --samples 0 -j 1`, 5.7 minutes for the four, three at a
time).

| Figure | Limit | slow_cold_high | fast_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| trim_code | | 40 | 25 | 26 | 37 |
| fc_mhz | | 200.8 | 199.9 | 199.8 | 199.4 |
| q | 2 to 4.5 | 3.20 | 2.23 | 2.83 | 3.23 |
| decay_db | ≥ 40 dB | 102.6 | 104.4 | 104.8 | 102.6 |
| tail_off_ua | ≤ 1 uA | 0.0015 | 0.919 | 0.087 | 0.031 |
| m1_shift_pct | | 2.88 | 2.50 | 1.17 | 3.09 |
| margin_mv | | 28.1 | -99.8 | 21.4 | 35.5 |
| gn1_us | | 9.2 | 12.8 | 8.2 | 8.1 |
| qs | | 23.2 | 19.9 | 23.9 | 26.3 |

At fast_hot_low the cascode J1C is the short device: -79, -77 and -100 mV at codes 0, 32 and 63,
with J1 at +74 to +101 mV (operating points of a design deck, schematic with lumped wiring). The
constant part that MC5 adds to the j1c diode places J1's drain for the four sign-off corners, and
fast transistors with a hot, low supply move j1c up against n1. There q keeps 0.23 to its limit and
the tails and sources leak 0.92 uA in filter mode, against the 1 uA of tails_off; the wider
tails and sources leak more than the 0.41 uA read before. None of the rows judges a crossing.
