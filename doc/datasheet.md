# Gyrator-C bandpass, 200 MHz: datasheet

A second-order differential bandpass centred at 200 MHz for the IF path of a low-power receiver on
IHP SG13G2. The inductor of its tank is a gyrator-C active inductor built from sg13_lv MOS only,
with L set by Cgs over gm1 gm2 and tuned by the bias currents of a 6-bit DAC. Because the centre
moves with process, supply and temperature, a start-up search (cal_ctrl) turns the resonator into an
oscillator, counts it against the 40 MHz reference and sets the DAC code. The filter then runs at
that code with the negative conductance, the amplitude regulator and the limiter off.

Every figure on this page names its run. "CI run" means `.ci/run` in a fresh clone of commit
64c1c98 with an empty HOME, 8 cores (the README gives its date and length). Transistor figures
come from the resonator core extracted from its layout (capacitance only) with the other blocks
schematic; model figures come from the real-number model fed with those transistor curves.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| vdda, vddd | 1.08 | 1.2 | 1.32 | V |
| Temperature | 0 | 27 | 85 | C |
| Reference clock clk_ref | | 40 | | MHz |
| Source impedance at inp, inn | | 100 | | Ohm a side |
| Load at outp, outn | | 100 | | fF a side |
| Output swing for the THD figure | | 50 | | mVpp differential |

The four sign-off corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, 85 C, passives wcs), fast (ff,
1.32 V, 0 C, passives bcs) and slow_cold (ss, 1.08 V, 0 C, passives wcs). Mismatch runs eight fixed
seeds at tt.

## Pins of `gyrator_bpf`

| Pin | Dir | Level | Function |
|---|---|---|---|
| vdda | supply | 1.2 V | analog supply |
| vddd | supply | 1.2 V | supply of the kit buffers between cal_ctrl and the analog blocks |
| vss | supply | 0 V | ground |
| inp, inn | in | AC-coupled | differential input, driven from 100 Ohm a side |
| outp, outn | out | AC-coupled | differential output from source followers, 100 fF load a side |
| code5..code0 | in | vddd | bias DAC code from cal_ctrl |
| neg_en | in | vddd | calibration: negative conductance, regulator and preamplifier on, input switches open |
| lim_en | in | vddd | limiter on |
| osc_clk | out | vddd | limited oscillation, to cal_ctrl's counter |

## Pins of `cal_ctrl`

| Pin | Dir | Function |
|---|---|---|
| clk_ref | in | 40 MHz reference |
| rst_n | in | asynchronous reset, starts a search on release |
| cal_start | in | a rising edge starts a new search |
| osc_clk | in | from the bandpass |
| win_long | in | 256-cycle windows in place of 64 |
| target[11:0] | in | target count of one window |
| code[5:0], neg_en, lim_en | out | to the bandpass |
| done, fail | out | end of the search |

cal_ctrl maps to 1519 cells and 17,790 um² in the kit's stock OpenROAD flow (flow bench of the CI
run), with osc_clk constrained at 400 MHz and clk_ref at 40 MHz.

## Calibration sequence

1. After reset, or on a rising `cal_start`, cal_ctrl raises `neg_en` and `lim_en`. The input
   switches open, the negative conductance and the amplitude regulator turn on, and the resonator
   grows from its own noise to about 10 mV a side.
2. After 32 reference cycles (800 ns), the limited oscillation on `osc_clk` is counted over a window
   of 64 reference cycles (1.6 us; 256 cycles, 6.4 us, with `win_long`) at each trial code of a
   successive approximation from code 32, with 4 reference cycles (100 ns) of settling after each
   code change. A trial keeps its bit when the count does not exceed the target. The nearer of the
   result and its upper neighbour, whose count the search already holds, is kept.
3. `neg_en` and `lim_en` fall, the oscillator stops, and the filter runs at the kept code. `done`
   rises. `fail` rises instead, with the code back at 32, when a count is under a quarter of the
   target, when the kept count is more than one step from the target, when the two final counts
   disagree by more than a sixteenth, or when the reference stops (in a window, or between windows
   through a watchdog that counts 63 osc_clk edges without a reference toggle).

The target count is one constant for every corner and chip: 200 MHz times the
oscillation-to-filter ratio at tt (0.973, the model bench's at codes 29 and 30 on the extracted
core), over 40 MHz, times the window length. That gives 311 for 64 cycles and 1245 for 256.

| Search | Window | Time from reset release to done | Source |
|---|---|---|---|
| transistors (calib) | 64 cycles | 11.44 us at every corner | CI run, extracted core |
| model (model bench) | 256 cycles | 40.19 us at every corner and seed | CI run, model |

## Results

Every row of the specification and the project's own rows (from tails_off down; see
`doc/design_review.rst`), from the CI run's `build/signoff/gyrator_bpf/spec/values.csv`, printed
by `tools/datasheet_table.py`. The margin is the distance of the worst reading from its limit.
The core's own row, core_power, is in `signoff/core.toml` (167.4 uW at tt, limit 450 uW).

| Row | Limit | tt | slow | fast | slow_cold | Mismatch, 8 seeds at tt | Margin | Source |
|---|---|---|---|---|---|---|---|---|
| main_tt | ≤ 3 % | 0.4 | – | – | – | – | 2.6 % | extracted core, schematic blocks |
| main | ≤ 3 % | 0.4 | 0.6 | 0.7 | 0.3 | – | 2.3 % | extracted core, schematic blocks |
| centre | ≤ 3 % | 0.3806 | 0.5869 | 0.691 | 0.2924 | – | 2.309 % | model, curves from the extracted core |
| centre_mismatch | ≤ 3 % | – | – | – | – | 0.1986 to 2.099 | 0.901 % | model, curves from the extracted core |
| centre_stretch | ≤ 1.5 % | 0.3806 | 0.5869 | 0.691 | 0.2924 | – | 0.809 % (stretch) | model, curves from the extracted core |
| dac_low | ≤ 160 MHz | 115.2 | 98.6 | 134.5 | 102.2 | – | 25.52 MHz | extracted core, schematic blocks |
| dac_low_mismatch | ≤ 160 MHz | – | – | – | – | 112.5 to 117.5 | 42.51 MHz | extracted core, schematic blocks |
| dac_high | ≥ 250 MHz | 322.1 | 269.1 | 374.4 | 281.5 | – | 19.14 MHz | extracted core, schematic blocks |
| dac_high_mismatch | ≥ 250 MHz | – | – | – | – | 316.1 to 333.1 | 66.13 MHz | extracted core, schematic blocks |
| dac_step | ≤ 2.5 % | 2.121 | 2.133 | 2.036 | 2.332 | – | 0.168 % | extracted core, schematic blocks |
| dac_step_mismatch | ≤ 2.5 % | – | – | – | – | 2.07 to 2.242 | 0.258 % | extracted core, schematic blocks |
| osc_ceiling | ≤ 400 MHz | 322.1 | 269.1 | 374.4 | 281.5 | – | 25.58 MHz | extracted core, schematic blocks |
| osc_ceiling_mismatch | ≤ 400 MHz | – | – | – | – | 316.1 to 333.1 | 66.89 MHz | extracted core, schematic blocks |
| q | ≥ 2 ≤ 4.5 | 2.979 | 2.955 | 2.862 | 3.112 | – | 0.8618 | extracted core, schematic blocks |
| stable | ≥ 40 dB | 102.2 | 104.6 | 100.5 | 103.1 | – | 60.46 dB | extracted core, schematic blocks |
| noise | ≤ 50 nV/rtHz | 32.61 | 33.6 | 31.18 | 31.76 | – | 16.4 nV/rtHz | extracted core, schematic blocks |
| thd | ≤ 2 % | 0.3214 | 0.2472 | 0.3672 | 0.3333 | – | 1.633 % | extracted core, schematic blocks |
| startup_low | ≤ 1000 ns | 0.005498 | 0.005555 | 0.005429 | 0.00557 | – | 1000 ns | extracted core, schematic blocks |
| startup_high | ≤ 1000 ns | 325.9 | 254.3 | 348.5 | 359.9 | – | 640.1 ns | extracted core, schematic blocks |
| amp_stable | ≤ 5 % | 0.222 | 0.1869 | 0.0354 | 0.9728 | – | 4.027 % | extracted core, schematic blocks |
| power | ≤ 450 uW | 369 | – | – | – | – | 81.03 uW | extracted core, schematic blocks |
| bias_start | ≤ 5 us | 1.032 | 1.587 | 0.9314 | 1.407 | – | 3.413 us | extracted core, schematic blocks |
| model_match | ≤ 1 % | 0.04016 | 0.03138 | 0.03406 | 0.05428 | – | 0.9457 % | model against the extracted core |
| logic_bench | ≤ 0 | 0 | – | – | – | – | 0 | RTL and model, Icarus |
| logic_reset | ≤ 0 | 0 | – | – | – | – | 0 | RTL, Icarus |
| flow_setup | ≥ 0 ns | 0.5364 | – | – | – | – | 0.5364 ns | routed cal_ctrl, OpenROAD |
| flow_hold | ≥ 0 ns | 0.0665 | – | – | – | – | 0.0665 ns | routed cal_ctrl, OpenROAD |
| flow_drc | ≤ 0 | 0 | – | – | – | – | 0 | routed cal_ctrl, OpenROAD |
| flow_clock | ≥ 400 MHz | 400 | – | – | – | – | 0 MHz | routed cal_ctrl, OpenROAD |
| tails_off | ≤ 1 uA | 0.008983 | 0.02486 | 0.01208 | 0.0003345 | – | 0.9751 uA | extracted core, schematic blocks |
| cal_swing_low | ≥ 5 mV | 6.893 | 6.265 | 7.029 | 5.092 | – | 0.092 mV | extracted core, schematic blocks |
| cal_swing_high | ≤ 20 mV | 7.083 | 7.39 | 7.4 | 5.339 | – | 12.6 mV | extracted core, schematic blocks |
| cal_swing_low_mismatch | ≥ 5 mV | – | – | – | – | 6.186 to 7.985 | 1.186 mV | extracted core, schematic blocks |
| cal_swing_high_mismatch | ≤ 20 mV | – | – | – | – | 6.368 to 8.265 | 11.73 mV | extracted core, schematic blocks |
| search_fail | ≤ 0 | 0 | 0 | 0 | 0 | – | 0 | extracted core, schematic blocks |

The search on transistors (calib) kept code 29, 40, 20 and 37 (tt, slow, fast, slow_cold), whose
filter-mode centres are 199.2, 201.2, 198.6 and 199.4 MHz, with oscillation-to-filter ratios of
0.974, 0.971, 0.976 and 0.976. The model, run with the 256-cycle window on curves from the same
corner's transistors, kept the same codes. Its ratio is 0.980, 0.973 and 0.970 at codes 0, 32 and
63 at tt, and 0.975, 0.972 and 0.971 at slow. The model's oscillation frequency agrees with the
transistors within 0.054 % at codes 4, 31 and 58 (model_match). The logic bench ran 45 checks and the reset test 35, with no failure and no unknown
output.

## Curves

![Filter-mode centre and oscillation frequency against DAC code at four corners](model_curves.png)

Filter-mode centre (AC at all 64 codes) and oscillation frequency (the centre times the ratio,
measured at eight codes and interpolated over code) against code, from the model bench's curve
files of the CI run, extracted core, nominal devices. The model is built on these curves.

![Oscillation frequency against DAC code at four corners](dac_curve.png)

Oscillation frequency against code, from the dacsweep bench of the CI run (extracted core, nominal
devices). The range is 115.2 to 322.1 MHz at tt, 98.6 to 269.1 MHz at slow,
134.5 to 374.4 MHz at fast and 102.2 to 281.5 MHz at slow_cold. The transient reads these about 0.1 % low at 180 MHz and
0.24 % low at 275 MHz (step error, `doc/failures/noise_breakpoints.rst`).

![Filter response at the calibrated code at four corners](response.png)

Differential gain from the 100 Ohm source to the loaded output, in filter mode at the code that the
search kept on transistors, from the calib bench's AC run of the CI run (extracted core).

![Layout of the resonator core](core_layout.png)

The resonator core as drawn by `layout/core.tcl` (`doc/layout.md`): both active inductors mirrored
about the centre line, the cross-coupled pair and its tails between them, and the DAC unit array
with its steering switches below, the units placed common-centroid with dummies.

## Known limits

The open items are listed in the README and in `signoff/pending`. Over the eight mismatch seeds
at tt the calibrated centre of the model lies 0.20 to 2.10 % from 200 MHz; the worst seed's
oscillation-to-filter ratio is 1.1 to 1.6 % under the nominal one. M1's current moves up to 4.1 %
between the modes at code 0 at slow_cold, which the ratio already contains.
