# Gyrator-C bandpass, 200 MHz, IHP SG13G2

A self-centring second-order bandpass for the IF path of a low-power receiver. Its inductor is a
transistor-only gyrator-C active inductor, so the centre moves with process, supply and
temperature. At start-up the resonator is made to oscillate at a small, regulated amplitude, the
limited oscillation is counted against the 40 MHz reference, and a successive-approximation search
sets a 6-bit bias DAC. The filter then runs at that code with the negative conductance, the
regulator and the limiter off.

```
 inp --Cin--Rin--sw--+-- tp ----------+------ Cs --- sf_out --> outp   (next stage 100 fF)
                     |  Ct  active    |  Clim
                     |      inductor  +--||-- limiter --> buf --> osc_clk --> cal_ctrl
                     |        neg_gm <-- deg -- amp_reg (gain 14, max detector, PTAT reference)
 inn --Cin--Rin--sw--+-- tn ----------+------ Cs --- sf_out --> outn
                        Ct  active    +--||-- limiter input side (dummy)
                            inductor
 bias_ref (constant-gm, rppd) --> bias_dac (6-bit units, exponential converter) --> j1, j2, vbp
 cal_ctrl: code[5:0] --> buf --> bias_dac;  neg_en --> buf/inv --> neg_gm, amp_reg, input switches;
           lim_en --> buf --> limiter
```

## Results

The core's rows and every system bench come from the extracted core (Magic, capacitance only, on
the layout of `layout/core.tcl`); all other blocks are schematic. The model rows come from the
real-number model, fed at each corner and seed with curves from transistor runs of the extracted
core; the logic rows from Icarus; the flow rows from cal_ctrl routed in the kit's stock OpenROAD
flow. All figures come from one run, `.ci/run` (that is, `make test`, `signoff run
signoff/core.toml` and `signoff run signoff/gyrator_bpf.toml`) in a fresh clone of commit
aae8ea1 with an empty HOME, on 2026-12-25, 8 cores, which took 31.6 minutes. The table
is printed by `tools/datasheet_table.py --status` from that run's
`build/signoff/gyrator_bpf/spec/values.csv`; the rows from tails_off down are the project's own
(see `doc/design_review.rst`: S1 to S3 for tails_off to search_fail, R20, R23 and R24 for the
rest), the others are the specification's. Both signoff/core.toml (DRC, LVS, the core's power,
core_margin and latchup_tie rows, and the layout fault) and signoff/gyrator_bpf.toml (every row,
and the three planted faults) ended `SIGNOFF PASS`. The oscillating decks run at a 150 ps step
ceiling, which reads their frequencies low by about (2 pi f h)^2 / 12, 0.3 % at 200 MHz; the
target counts carry the same error, taken from tt's ratio at that ceiling
(`doc/bench_times.md`).

| Row | Limit | tt | slow | fast | slow_cold | Mismatch, 8 seeds at tt | Status |
|---|---|---|---|---|---|---|---|
| main_tt | ≤ 3 % | 0.6 | – | – | – | – | met |
| main | ≤ 3 % | 0.6 | 0.5 | 0.3 | 0.3 | – | met |
| centre | ≤ 3 % | 0.5876 | 0.5153 | 0.292 | 0.2817 | – | met |
| centre_mismatch | ≤ 3 % | – | – | – | – | 0.02945 to 1.338 | met |
| centre_stretch | ≤ 1.5 % | 0.5876 | 0.5153 | 0.292 | 0.2817 | – | met (stretch) |
| dac_low | ≤ 160 MHz | 118 | 102.4 | 138.7 | 101.3 | – | met |
| dac_low_mismatch | ≤ 160 MHz | – | – | – | – | 116.9 to 120.7 | met |
| dac_high | ≥ 250 MHz | 318.3 | 267.2 | 379.5 | 264.2 | – | met |
| dac_high_mismatch | ≥ 250 MHz | – | – | – | – | 311.8 to 333.8 | met |
| dac_step | ≤ 2.5 % | 1.657 | 1.611 | 1.72 | 1.694 | – | met |
| dac_step_mismatch | ≤ 2.5 % | – | – | – | – | 1.634 to 1.792 | met |
| osc_ceiling | ≤ 400 MHz | 318.3 | 267.2 | 379.5 | 264.2 | – | met |
| osc_ceiling_mismatch | ≤ 400 MHz | – | – | – | – | 311.8 to 333.8 | met |
| q | ≥ 2 ≤ 4.5 | 3.063 | 2.984 | 3.026 | 3.074 | – | met |
| stable | ≥ 40 dB | 102.7 | 103 | 102.2 | 101.8 | – | met |
| noise | ≤ 50 nV/rtHz | 34.4 | 35.11 | 33.85 | 32.03 | – | met |
| thd | ≤ 2 % | 0.2462 | 0.188 | 0.294 | 0.2497 | – | met |
| startup_low | ≤ 1000 ns | 17.88 | 427.5 | 11.54 | 23.27 | – | met |
| startup_high | ≤ 1000 ns | 437.8 | 330 | 477.9 | 400.6 | – | met |
| amp_stable | ≤ 5 % | 0.04227 | 0.01906 | 0.1346 | 0.01011 | – | met |
| power | ≤ 450 uW | 429 | – | – | – | – | met |
| bias_start | ≤ 5 us | 1.032 | 1.587 | 0.9314 | 1.407 | – | met |
| model_match | ≤ 1 % | 0.02254 | 0.1492 | 0.04455 | 0.06539 | – | met |
| logic_bench | ≤ 0 | 0 | – | – | – | – | met |
| logic_reset | ≤ 0 | 0 | – | – | – | – | met |
| flow_setup | ≥ 0 ns | 0.5743 | – | – | – | – | met |
| flow_hold | ≥ 0 ns | 0.0773 | – | – | – | – | met |
| flow_drc | ≤ 0 | 0 | – | – | – | – | met |
| flow_clock | ≥ 400 MHz | 400 | – | – | – | – | met |
| tails_off | ≤ 1 uA | 0.02812 | 0.08639 | 0.03166 | 0.001411 | – | met |
| cal_swing_low | ≥ 5 mV | 8.918 | 10.07 | 8.704 | 6.84 | – | met |
| cal_swing_high | ≤ 20 mV | 9.499 | 10.5 | 9.606 | 7.254 | – | met |
| cal_swing_low_mismatch | ≥ 5 mV | – | – | – | – | 8.399 to 9.766 | met |
| cal_swing_high_mismatch | ≤ 20 mV | – | – | – | – | 8.918 to 10.51 | met |
| search_fail | ≤ 0 | 0 | 0 | 0 | 0 | – | met |
| model_fail | ≤ 0 | 0 | 0 | 0 | 0 | – | met |
| model_fail_mismatch | ≤ 0 | – | – | – | – | 0 to 0 | met |
| flow_recovery | ≥ 0 ns | 22.91 | – | – | – | – | met |
| flow_removal | ≥ 0 ns | 0.1995 | – | – | – | – | met |
| start_wait | ≥ 0 ns | 362.2 | 372.5 | 322.1 | 399.4 | – | met |

The loop (calib bench: the whole circuit on transistors, cal_ctrl co-simulated in Icarus, 64-cycle
windows, one target count of 312 at every corner, the tank noise on for the first 0.5 us) kept code
32, 42, 22 and 43 at tt, slow, fast and slow_cold, with done and no fail, 11.49 us after reset.
The filter-mode centres at those codes are 198.8, 199.0, 199.4 and 200.6 MHz, the
oscillation-to-filter ratios 0.9763, 0.9791, 0.9792 and 0.9756, within 0.29 % of tt's, and the
passband gains -17.27, -19.10, -15.42 and -19.08 dB.

The model bench (AC at all 64 codes and a staircase of the oscillation at eight codes, then the
model with 256-cycle windows and the target 1248) kept the same codes as calib at every corner,
with no fail at any corner or seed (rows model_fail and model_fail_mismatch), and read centre
errors of 0.03 to 1.34 % over the eight seeds. Seed 7 is the outlier: its ratio is 1.00 to 1.51 %
under the nominal tt ratio at codes 0, 32 and 63, where the other seeds stay within 0.82 %; the
cause is the mismatch of one device, MD1 in dac_conv (`doc/failures/dac_conv_j1_reference_mismatch.rst`).
model_match reads at most 0.15 % between the model and the transistors at codes 4, 31 and 58. The
logic bench ran 60 checks around the model without a failure (among them reset released at ten
phases of clk_ref), the reset test found no unknown output in 35 checks, and the flow closed at
400 MHz on osc_clk with 0.574 ns of setup, 0.077 ns of hold, 22.9 ns of recovery and 0.200 ns of
removal slack and no routing violation (1530 cells, 16,937 um²).

The startup bench times the start-up on the tank: from the enable to the first time the
differential envelope reaches 90 % of its settled value, with osc_clk's edges matching the tank's
cycles one for one from then on. Code 0 takes 17.9, 427.5, 11.5 and 23.3 ns and code 63 437.8,
330.0, 477.9 and 400.6 ns (tt, slow, fast, slow_cold), so cal_ctrl's 32-cycle start wait (800 ns)
leaves 322 ns or more (start_wait). The start-up margin, the pair's conductance over the tank's loss
at the calibration operating point, is 1.80, 1.74, 1.88 and 1.79 at code 0 and 2.30, 1.92, 2.57 and
2.13 at code 63. amp_stable is read on the noiseless continuation; with the noise on, the envelope
varies by 39.3, 15.7, 89.0 and 36.9 % (amp_ripple_noise_pct). After a code step from 31 to 32 the
envelope overshoots by 4.1 to 11.1 % and is back within 2 % after 54 to 112 ns; no row reads these
two, which move with the step ceiling and are only a rough guide
(`doc/failures/startup_step_convergence.rst`).

The power row is 429.0 uW at tt: 423.0 uW from vdda and vddd of the bandpass at its trimmed code
and 5.98 uW for cal_ctrl at rest with clk_ref running (the power bench: the stock flow to the clock
tree, the cell netlist simulated in Icarus, OpenROAD's power at the typical library). In
signoff/core.toml the core alone draws 181.4 uW, core_margin (the start-up margin at code 63 of the
extracted core alone, on the top's calibration bias lines) reads 2.41, 1.98, 2.72 and 2.21 against
at least 1.85, and latchup_tie, the largest distance from any part of N+ active outside an N-well
to the nearest substrate tie, is 3.44 um against 20.

Not run by sign-off: the limiter and sf_out benches, as no row uses them.

Bench times of that run are in `doc/bench_times.md`, the crossings in `doc/crossings.md`
(schematic with the extracted core) and the spread by corner factor in `doc/spread.md`
(schematic).

The datasheet is `doc/datasheet.md`, with the receiver figures (gain at every corner from calib;
noise figure, impedances, compression, intercept, rejection and group delay at tt from `make
receiver`). Its curves come from the same CI run: the oscillation frequency against code
(`doc/dac_curve.png`, dacsweep), the filter-mode centre and the oscillation frequency against
code (`doc/model_curves.png`, the model bench's curves) and the filter response at the kept code
(`doc/response.png`, calib), all on the extracted core, drawn by `tools/plot_datasheet.py`.

## Layout of the project

| Path | Contents |
|---|---|
| `xschem/` | leaf cells, schematic and symbol each: active_inductor, neg_gm, dac_array, dac_conv, amp_reg, bias_ref, limiter, limiter_input (the dummy on tn), sf_out |
| `spice/core.spice` | the drawn cell: both inductors, neg_gm and the DAC unit array |
| `layout/core.tcl` | the core's layout, drawn in batch Magic with the kit's device generators |
| `spice/gyrator_bpf.spice` | the top: core, tank, input network, bias, regulator, limiters, followers, kit buffers |
| `rtl/cal_ctrl.sv` | the start-up search |
| `model/` | the real-number model of the bandpass as cal_ctrl sees it, and the top that runs the search on it |
| `benches/` | ngspice decks, the calib and model command benches, post scripts and their measurement code (`measure.py`, `model_curves.py`), the logic bench and the reset test |
| `flow/` | the script and settings that take cal_ctrl through the kit's stock OpenROAD flow |
| `signoff/` | the sign-off configurations (the bandpass, and the drawn core on its own), the locked limits and the open items (`pending`) |
| `tests/` | unit tests of the measurements, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `tools/` | the netlist check run by `make`, the scripts that type out the generated schematics, the layout picture script, the spread run, the bench-time table, and the datasheet's table and curves |
| `doc/` | the design review table, the layout notes, the spread, crossings and bench-time tables, and one note for each design failure met |

`tools/draw_limiter_sf.py` generates `xschem/limiter.sch`, `limiter_input.sch` and `sf_out.sch`, and
`tools/draw_dac_array.py` generates `xschem/dac_array.sch`, each from its device tables; the other
schematics are edited directly.

## Building and testing

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, xschem, Magic, KLayout's Python module
(for the layout picture), ngspice 45 with OSDI, Icarus Verilog with its ngspice co-simulation
library, Yosys with read_slang, OpenROAD and OpenROAD-flow-scripts under `$FLOW_HOME` (default
/opt/orfs/flow), Python 3 with NumPy (and Matplotlib for `tools/plot_datasheet.py`, outside CI), and
`signoff`, the sign-off command of this machine. `signoff` judges the project; its last line is the verdict, and
only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in
`signoff/pending`.

| Command | Does |
|---|---|
| `make` | netlists the leaf cells with the kit's xschemrc, builds the logic for Icarus and draws the core |
| `make layout` | draws the core into build/layout/core.gds (one batch Magic run) |
| `make test` | builds everything, runs the unit tests, then `signoff run` on each configuration in `signoff/`, and prints the open items |
| `make demo` | runs the whole loop at tt on transistors and prints the code found and the centre |
| `make spread` | the oscillation frequency at codes 0, 32 and 63 with one corner factor moved at a time (`doc/spread.md`) |
| `make crossings` | each block's shortest bench at the crossings of `benches/crossings.toml` (`doc/crossings.md`) |
| `make settle` | the frequency's settling after the enable and after a code step, which sizes cal_ctrl's waits |
| `make receiver` | the datasheet's receiver figures at tt: gain, rejection, group delay, impedances, noise figure, compression and IIP3 |
| `make mismatch-split` | the ratio of one mismatch seed (SEED, default 7) with the MOS mismatch on one block at a time |
| `make core-bias` | core_margin's bias lines in `signoff/core.toml`, from the whole bandpass at each corner |

`make demo` and the rows below it are design runs outside CI.

CI (`.ci/run`) installs the Debian packages it uses and runs `make test`.

## Not done yet

Everything below stands in `signoff/pending` with its reason.

- The project's own script for the two kit rules is written for LU.b only
  (`tools/tie_distance.py`, row latchup_tie of `signoff/core.toml`). The kit's deck passes an N+
  shape when any part of it lies within 20 um of a substrate tie, where the specification asks it
  of every part, so the script measures the largest distance from any part of N+ outside an N-well.
  The wide-metal spacing half is not written: the kit's deck, which sign-off's DRC runs, checks
  those rules with the specification's numbers, and the project writes no copy of a sign-off check.

Goals of the plan that are not met yet, also in `signoff/pending` (no row of the specification
judges them):

- The oscillation-to-filter ratio is within 0.81 % of tt's at codes 0, 32 and 63 at the four
  corners (model bench) and within 0.29 % at the kept codes (calib), but one of the eight mismatch
  seeds (seed 7) is 1.00 to 1.51 % under the nominal tt ratio, against the plan's 1 % at every
  corner and seed; its centre error is 1.34 %. The cause is the mismatch of MD1, the j1 line's
  reference diode in dac_conv; the fix changes neg_gm, dac_conv and the core's layout and is not
  built (`doc/failures/dac_conv_j1_reference_mismatch.rst`).
- g(n1) at the trim code is 7.9, 10.1, 6.6 and 11.1 uS at tt, slow, fast and slow_cold (fmode, CI
  run of aae8ea1), against the 6 uS aimed at; qs reads 19.4 to 29.1. A longer M2 lowered it only
  with a delay that lifted Q past 4.5, and J1 as one long device raised it by half
  (`doc/failures/active_inductor_j1_stack_headroom.rst`).
- M1's current moves between the modes by 1.86, 0.95, 2.72 and 2.11 % at tt, slow, fast and
  slow_cold (fmode's m1_shift_pct, the largest of codes 0, 32 and 63), against 0.5 %, and by 1.2 to
  3.1 % at the four crossings, where margin_mv is -100 mV at fast_hot_low
  (`doc/failures/neg_gm_tail_balance.rst`, `doc/crossings.md`). fmode's smallest headroom,
  margin_mv, which covers J1, J1C, M1, M2 and J2, holds 27 mV or more at every corner.
- dacsweep takes 5.9 to 6.7 minutes a run, over the 6 aimed at in 11 of its 12 runs
  (`doc/bench_times.md`).
- After the enable the calibration swing overshoots to 7.2 to 12.6 times its settled value (about
  60 to 120 mV a side) and stays above twice it until 377 to 503 ns after the enable, within
  cal_ctrl's 800 ns start wait by 297 ns or more (startup bench's start_peak_x and start_decay_ns,
  read from the records of the CI run of aae8ea1); the plan asks about 10 mV a side, and the cause
  is not found (`doc/failures/amp_reg_start_overshoot.rst`).

Other limits:

- At code 32 at tt the oscillation frequency moves by -0.10 % per mV of swing a side: a design
  deck (not a project bench) stepped the replica's gate by 20 mV, and the swing went from 6.83 to
  8.93 mV while the frequency went from 201.29 to 200.87 MHz (schematic, amp_reg of 8221b3f).
- Operating points: amp_reg left cs, cq, om, sao, sbo, vbm and vbs to leakage in filter mode, and
  noise at slow_cold fell back to ngspice's transient operating point. Small switches now hold them
  in filter mode. In design runs of the top (codes 0, 13, 29, 32, 48, 53, 63, both modes, four
  corners) two of 112 ops, both at slow_cold, still fall back
  (`doc/failures/amp_reg_filter_mode_float.rst`). The rest came from the limiter's input gate g1,
  which only leakage held in filter mode, so the op fell back at slow_cold in fmode, noise, thd and
  at 6 of the 64 codes of the model bench's filter-mode AC; a weak keeper now ties g1 to x1 with en
  low (`doc/failures/limiter_g1_float.rst`).
- The dummy on tn is the limiter's input side alone (`limiter_input`). Its small-signal input
  capacitance with en high is 2.1 fF above the limiter's at tt (limiter bench, `dummy_c_err_ff`),
  because the whole limiter's chain feeds back to its input at the trip point; with en low they
  agree within 0.01 fF. In the oscillating loop the two loads give frequencies 0.04 % apart
  (`doc/failures/calib_sim_time.rst`).
- The calib loop counts on the noiseless oscillation once the noise is cut at 0.5 us, so the
  count's jitter from the tank noise is not in the bench (`doc/failures/noise_breakpoints.rst`).
- The limiter swings rail to rail on the tank's noise as soon as it is enabled, so the start-up
  time is read on the tank's envelope, with osc_clk's edges matched to the tank's cycles from then
  on. The slower of codes 0 and 63 sets the start wait's margin: code 63 at tt, fast and slow_cold,
  code 0 at slow (CI run of aae8ea1; `doc/failures/limiter_noise_at_fast.rst`).
