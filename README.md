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
64c1c98 with an empty HOME, on 2026-12-25, 8 cores, which took 56 minutes. The table
is printed by `tools/datasheet_table.py --status` from that run's
`build/signoff/gyrator_bpf/spec/values.csv`; the rows from tails_off down are the project's own
(see `doc/design_review.rst`, S1 to S3), the others are the specification's. Both
signoff/core.toml (DRC, LVS, the core's power row and the layout fault) and signoff/gyrator_bpf.toml
(every row, and the three planted faults) ended `SIGNOFF PASS`. The oscillation frequencies read
about 0.1 % low at 180 MHz and 0.24 % low at 275 MHz, the step error of the transient
(`doc/failures/noise_breakpoints.rst`).

| Row | Limit | tt | slow | fast | slow_cold | Mismatch, 8 seeds at tt | Status |
|---|---|---|---|---|---|---|---|
| main_tt | ≤ 3 % | 0.4 | – | – | – | – | met |
| main | ≤ 3 % | 0.4 | 0.6 | 0.7 | 0.3 | – | met |
| centre | ≤ 3 % | 0.3806 | 0.5869 | 0.691 | 0.2924 | – | met |
| centre_mismatch | ≤ 3 % | – | – | – | – | 0.1986 to 2.099 | met |
| centre_stretch | ≤ 1.5 % | 0.3806 | 0.5869 | 0.691 | 0.2924 | – | met (stretch) |
| dac_low | ≤ 160 MHz | 115.2 | 98.6 | 134.5 | 102.2 | – | met |
| dac_low_mismatch | ≤ 160 MHz | – | – | – | – | 112.5 to 117.5 | met |
| dac_high | ≥ 250 MHz | 322.1 | 269.1 | 374.4 | 281.5 | – | met |
| dac_high_mismatch | ≥ 250 MHz | – | – | – | – | 316.1 to 333.1 | met |
| dac_step | ≤ 2.5 % | 2.121 | 2.133 | 2.036 | 2.332 | – | met |
| dac_step_mismatch | ≤ 2.5 % | – | – | – | – | 2.07 to 2.242 | met |
| osc_ceiling | ≤ 400 MHz | 322.1 | 269.1 | 374.4 | 281.5 | – | met |
| osc_ceiling_mismatch | ≤ 400 MHz | – | – | – | – | 316.1 to 333.1 | met |
| q | ≥ 2 ≤ 4.5 | 2.979 | 2.955 | 2.862 | 3.112 | – | met |
| stable | ≥ 40 dB | 102.2 | 104.6 | 100.5 | 103.1 | – | met |
| noise | ≤ 50 nV/rtHz | 32.61 | 33.6 | 31.18 | 31.76 | – | met |
| thd | ≤ 2 % | 0.3214 | 0.2472 | 0.3672 | 0.3333 | – | met |
| startup_low | ≤ 1000 ns | 0.005498 | 0.005555 | 0.005429 | 0.00557 | – | met |
| startup_high | ≤ 1000 ns | 325.9 | 254.3 | 348.5 | 359.9 | – | met |
| amp_stable | ≤ 5 % | 0.222 | 0.1869 | 0.0354 | 0.9728 | – | met |
| power | ≤ 450 uW | 369 | – | – | – | – | met |
| bias_start | ≤ 5 us | 1.032 | 1.587 | 0.9314 | 1.407 | – | met |
| model_match | ≤ 1 % | 0.04016 | 0.03138 | 0.03406 | 0.05428 | – | met |
| logic_bench | ≤ 0 | 0 | – | – | – | – | met |
| logic_reset | ≤ 0 | 0 | – | – | – | – | met |
| flow_setup | ≥ 0 ns | 0.5364 | – | – | – | – | met |
| flow_hold | ≥ 0 ns | 0.0665 | – | – | – | – | met |
| flow_drc | ≤ 0 | 0 | – | – | – | – | met |
| flow_clock | ≥ 400 MHz | 400 | – | – | – | – | met |
| tails_off | ≤ 1 uA | 0.008983 | 0.02486 | 0.01208 | 0.0003345 | – | met |
| cal_swing_low | ≥ 5 mV | 6.893 | 6.265 | 7.029 | 5.092 | – | met |
| cal_swing_high | ≤ 20 mV | 7.083 | 7.39 | 7.4 | 5.339 | – | met |
| cal_swing_low_mismatch | ≥ 5 mV | – | – | – | – | 6.186 to 7.985 | met |
| cal_swing_high_mismatch | ≤ 20 mV | – | – | – | – | 6.368 to 8.265 | met |
| search_fail | ≤ 0 | 0 | 0 | 0 | 0 | – | met |

The loop (calib bench: the whole circuit on transistors, cal_ctrl co-simulated in Icarus, 64-cycle
windows, one target count of 311 at every corner, the tank noise on for the first 1.5 us) kept code
29, 40, 20 and 37 at tt, slow, fast and slow_cold, with done and no fail, 11.44 us after reset.
The filter-mode centres at those codes are 199.2, 201.2, 198.6 and 199.4 MHz, and the
oscillation-to-filter ratios 0.974, 0.971, 0.976 and 0.976, all within 0.3 % of tt's. Before the
PMOS sources of the pair lost their cascodes the ratio at slow was 2.2 % under tt's and main there
read 1.45 % or 3 % with the count's phase (`doc/failures/calib_ratio_tails_triode.rst`).

The model bench (AC at all 64 codes and a staircase of the oscillation at eight codes, then the
model with 256-cycle windows and the target 1245) kept the same codes as calib at every corner and
read centre errors of 0.20 to 2.10 % over the eight seeds. Seed 7 is the outlier: its ratio is
1.1 to 1.6 % under the nominal tt ratio at codes 0, 32 and 63, where the other seeds stay within
0.9 %, and its centre error is 2.10 %; in the run of 8acb9cc, before the change of the sources, the
seeds read 0.04 to 1.02 %. model_match reads at most 0.054 % between the model and the transistors
at codes 4, 31 and 58. The logic bench ran 45 checks around the model without a failure, the reset
test found no unknown output in 35 checks, and the flow closed at 400 MHz on osc_clk with 0.54 ns
of setup and 0.067 ns of hold slack and no routing violation.

The startup bench prints the start-up margin at code 63, the pair's conductance over the tank's
loss at the calibration operating point: 1.83 at tt, 1.43 at slow, 1.96 at fast and 1.74 at
slow_cold. amp_stable is read on the noiseless continuation; with the noise on, the envelope varies
by 18.9, 34.5, 34.9 and 31.3 % (amp_ripple_noise_pct, same order). After a code step from 31 to 32
the envelope overshoots by 6.3 to 9.9 % and is back within 2 % after 43 to 128 ns.

Not run by sign-off: the limiter and sf_out benches, as no row uses them.

Bench times of that run are in `doc/bench_times.md`, the crossings in `doc/crossings.md`
(schematic) and the spread by corner factor in `doc/spread.md` (schematic).

The datasheet is `doc/datasheet.md`. Its curves come from the same CI run: the oscillation
frequency against code (`doc/dac_curve.png`, dacsweep), the filter-mode centre and the oscillation
frequency against code (`doc/model_curves.png`, the model bench's curves) and the filter response
at the kept code (`doc/response.png`, calib), all on the extracted core, drawn by
`tools/plot_datasheet.py`.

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

The last three are design runs outside CI.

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

- The oscillation-to-filter ratio is within 0.94 % of tt's at codes 0, 32 and 63 at the four
  corners and within 0.34 % at the kept codes (model bench, extracted core, signoff sim at each
  corner on f0ec020), but one of the eight mismatch seeds (seed 7) is 1.0 to 1.5 % under the
  nominal tt ratio, against the plan's 1 % at every corner and seed; its centre error is 1.34 %.
- g(n1) at the trim code is 7.9, 10.1, 6.6 and 11.1 uS at tt, slow, fast and slow_cold (fmode, same
  runs), against the 6 uS aimed at; qs, with C(n1) now measured on the simulated core, reads 19.4 to
  29.1 (`doc/failures/active_inductor_j1_stack_headroom.rst`).
- M1's current moves between the modes by 1.86, 0.95, 2.72 and 2.11 % at tt, slow, fast and
  slow_cold (fmode's m1_shift_pct, the largest of codes 0, 32 and 63), against 0.5 %
  (`doc/failures/neg_gm_tail_balance.rst`). fmode's smallest headroom, margin_mv, which now covers
  J1, J1C, M1, M2 and J2, holds 27 mV or more at every corner.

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
  time is read on the tank's envelope, not on osc_clk alone. Code 63 sets it at every corner: while
  the start-up overshoot collapses, osc_clk skips cycles for about 15 ns
  (`doc/failures/limiter_noise_at_fast.rst`).
