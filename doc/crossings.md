# Crossings of the operating ranges

The sign-off corners hold slow transistors with slow passives and fast with fast. The crossings below
are the cases between them that the specification's ranges allow. Each block's shortest bench ran
once at each crossing with `make crossings CROSSINGS_FLAGS="--samples 0 --schematic"` on the
schematic netlists of commit 271b43b (benches/crossings.toml, outside CI). The core's layout was
being redrawn at that commit, so these runs use its schematic, not its extraction.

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
| limiter: t_valid_ns | | 55.0 | 36.0 | 44.9 | 47.4 |
| limiter: swing_min_pct | | 100 | 100 | 100 | 100 |
| limiter: duty_400 (%) | | 48.0 | 47.2 | 49.1 | 46.2 |
| sf_out: gain_200 | | 0.835 | 0.812 | 0.818 | 0.829 |
| sf_out: vout_dc (V) | | 0.321 | 0.394 | 0.348 | 0.358 |
| fmode: trim_code | | 25 | 12 | 15 | 24 |
| fmode: fc_mhz | | 199.9 | 200.3 | 198.4 | 199.2 |
| fmode: q | 2 to 4.5 | 3.53 | 2.63 | 3.09 | 3.53 |
| fmode: decay_db | | 101.4 | 99.4 | 101.4 | 101.1 |
| fmode: tail_off_ua | ≤ 1 uA | 0.0005 | 0.473 | 0.033 | 0.013 |
| fmode: m1_shift_pct | | 1.99 | 1.47 | 2.99 | 0.39 |
| fmode: margin_mv | | 158.2 | 48.5 | 18.5 | 124.0 |
| fmode: qs | | 12.0 | 7.0 | 12.2 | 13.0 |
| startup: t_code0_ns | ≤ 1000 ns | 0.005 | 0.008 | 0.009 | 0.004 |
| startup: t_code63_ns | ≤ 1000 ns | 498.8 | 12.6 | 16.0 | 16.6 |
| startup: amp_ripple_pct | ≤ 5 % | 0.38 | 0.23 | 1.03 | 0.51 |
| startup: margin63 | | 1.89 | 1.26 | 1.20 | 1.87 |
| startup: step_overshoot_pct | | 23.0 | 4.4 | 5.4 | 27.9 |
| startup: step_settle_ns | | 157 | 84 | 101 | 170 |

Three figures that no row judges stand out and are kept open in signoff/pending under
`crossings-m1-shift`:

- M1's current moves 1.5 to 3.0% between the modes at three crossings, against the plan's 0.5%.
  The worst case, slow transistors with fast passives, has the least headroom (18.5 mV).
- At slow_cold_high the oscillation at code 63 takes 499 ns to full swing, against 13 to 17 ns at
  the other crossings, inside the 1 us of startup_high.
- The reference's current overshoots by 63% during the supply ramp at slow_cold_high and by 18% at
  ff_wcs before it settles, within the time of bias_start.

At every crossing the limiter swings rail to rail on the tank noise as soon as it is enabled, so
t_code0_ns reads a few picoseconds (`doc/failures/limiter_noise_at_fast.rst`).
