# Gyrator-C bandpass, 200 MHz: datasheet

A second-order differential bandpass centred at 200 MHz for the IF path of a low-power receiver on
IHP SG13G2. The inductor of its tank is a gyrator-C active inductor built from sg13_lv MOS only,
with L set by Cgs over gm1 gm2 and tuned by the bias currents of a 6-bit DAC. Because the centre
moves with process, supply and temperature, a start-up search (cal_ctrl) turns the resonator into an
oscillator, counts it against the 40 MHz reference and sets the DAC code. The filter then runs at
that code with the negative conductance, the amplitude regulator and the limiter off.

Every figure on this page names its run. "CI run" means `.ci/run` in a fresh clone of commit
aae8ea1 with an empty HOME, 8 cores (the README gives its date and length). Transistor figures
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
| rst_n | in | asynchronous reset, starts a search on release; synchronised to the reference clock inside (asynchronous assert, release on the second reference edge after it) |
| cal_start | in | a rising edge starts a new search |
| osc_clk | in | from the bandpass |
| win_long | in | 256-cycle windows in place of 64 |
| target[11:0] | in | target count of one window |
| code[5:0], neg_en, lim_en | out | to the bandpass |
| done, fail | out | end of the search |

cal_ctrl maps to 1530 cells and 16,937 um² in the kit's stock OpenROAD flow (flow bench of the CI
run), with osc_clk constrained at 400 MHz and clk_ref at 40 MHz, and rst_n a false path; recovery
and removal are timed on the synchronised reset. At rest, with clk_ref running, it draws 5.98 uW
(power bench of the CI run: the flow to its clock tree, the cell netlist in Icarus, OpenROAD's
power at the typical library), which the power row includes. An upset state or an empty trial bit
outside idle raises fail.

## Calibration sequence

1. After reset, or on a rising `cal_start`, cal_ctrl raises `neg_en` and `lim_en`. The input
   switches open, the negative conductance and the amplitude regulator turn on, and the resonator
   grows from its own noise. It overshoots to about 60 to 120 mV a side and comes within twice its
   settled swing of about 7 to 11 mV a side by 377 to 503 ns after the enable (startup bench, CI
   run, extracted core, codes 0 and 63).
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

The kept code holds for the supply and temperature at which the search ran. At a held code the
centre moves with both, so raise `cal_start` for a new search after either has moved; the input
switches are open again while that search runs, as in step 1.

The target count is one constant for every corner and chip: 200 MHz times the
oscillation-to-filter ratio at tt (0.9752, the model bench's at code 32 on the extracted core, at
the oscillating decks' 150 ps step ceiling), over 40 MHz, times the window length. That gives 312
for 64 cycles and 1248 for 256. For another centre fc, target[11:0] is fc times the same ratio over
40 MHz times the window; no row judges centres other than 200 MHz yet.

The start wait of 32 reference cycles (800 ns) exceeds the start-up time, timed on the tank's
envelope, by 362, 373, 322 and 399 ns at tt, slow, fast and slow_cold (row start_wait, startup
bench of the CI run, the slower of codes 0 and 63).

| Search | Window | Time from reset release to done | Source |
|---|---|---|---|
| transistors (calib) | 64 cycles | 11.49 us at every corner | CI run, extracted core |
| model (model bench) | 256 cycles | 40.24 us at every corner and seed | CI run, model |

## Results

Every row of the specification and the project's own rows (from tails_off down; see
`doc/design_review.rst`), from the CI run's `build/signoff/gyrator_bpf/spec/values.csv`, printed
by `tools/datasheet_table.py`. The margin is the distance of the worst reading from its limit.
The rows of signoff/core.toml, on the drawn core alone, are core_power (181.4 uW at tt, limit
450 uW), core_margin (the start-up margin at code 63 on the top's calibration bias: 2.41, 1.98,
2.72 and 2.21 at tt, slow, fast and slow_cold, at least 1.85) and latchup_tie (3.44 um, at most
20 um), same CI run.

| Row | Limit | tt | slow | fast | slow_cold | Mismatch, 8 seeds at tt | Margin | Source |
|---|---|---|---|---|---|---|---|---|
| main_tt | ≤ 3 % | 0.6 | – | – | – | – | 2.4 % | extracted core, schematic blocks |
| main | ≤ 3 % | 0.6 | 0.5 | 0.3 | 0.3 | – | 2.4 % | extracted core, schematic blocks |
| centre | ≤ 3 % | 0.5876 | 0.5153 | 0.292 | 0.2817 | – | 2.412 % | model, curves from the extracted core |
| centre_mismatch | ≤ 3 % | – | – | – | – | 0.02945 to 1.338 | 1.662 % | model, curves from the extracted core |
| centre_stretch | ≤ 1.5 % | 0.5876 | 0.5153 | 0.292 | 0.2817 | – | 0.9124 % (stretch) | model, curves from the extracted core |
| dac_low | ≤ 160 MHz | 118 | 102.4 | 138.7 | 101.3 | – | 21.29 MHz | extracted core, schematic blocks |
| dac_low_mismatch | ≤ 160 MHz | – | – | – | – | 116.9 to 120.7 | 39.26 MHz | extracted core, schematic blocks |
| dac_high | ≥ 250 MHz | 318.3 | 267.2 | 379.5 | 264.2 | – | 14.21 MHz | extracted core, schematic blocks |
| dac_high_mismatch | ≥ 250 MHz | – | – | – | – | 311.8 to 333.8 | 61.81 MHz | extracted core, schematic blocks |
| dac_step | ≤ 2.5 % | 1.657 | 1.611 | 1.72 | 1.694 | – | 0.78 % | extracted core, schematic blocks |
| dac_step_mismatch | ≤ 2.5 % | – | – | – | – | 1.634 to 1.792 | 0.708 % | extracted core, schematic blocks |
| osc_ceiling | ≤ 400 MHz | 318.3 | 267.2 | 379.5 | 264.2 | – | 20.51 MHz | extracted core, schematic blocks |
| osc_ceiling_mismatch | ≤ 400 MHz | – | – | – | – | 311.8 to 333.8 | 66.17 MHz | extracted core, schematic blocks |
| q | ≥ 2 ≤ 4.5 | 3.063 | 2.984 | 3.026 | 3.074 | – | 0.9838 | extracted core, schematic blocks |
| stable | ≥ 40 dB | 102.7 | 103 | 102.2 | 101.8 | – | 61.81 dB | extracted core, schematic blocks |
| noise | ≤ 50 nV/rtHz | 34.4 | 35.11 | 33.85 | 32.03 | – | 14.89 nV/rtHz | extracted core, schematic blocks |
| thd | ≤ 2 % | 0.2462 | 0.188 | 0.294 | 0.2497 | – | 1.706 % | extracted core, schematic blocks |
| startup_low | ≤ 1000 ns | 17.88 | 427.5 | 11.54 | 23.27 | – | 572.5 ns | extracted core, schematic blocks |
| startup_high | ≤ 1000 ns | 437.8 | 330 | 477.9 | 400.6 | – | 522.1 ns | extracted core, schematic blocks |
| amp_stable | ≤ 5 % | 0.04227 | 0.01906 | 0.1346 | 0.01011 | – | 4.865 % | extracted core, schematic blocks |
| power | ≤ 450 uW | 429 | – | – | – | – | 20.98 uW | extracted core, schematic blocks |
| bias_start | ≤ 5 us | 1.032 | 1.587 | 0.9314 | 1.407 | – | 3.413 us | extracted core, schematic blocks |
| model_match | ≤ 1 % | 0.02254 | 0.1492 | 0.04455 | 0.06539 | – | 0.8508 % | model against the extracted core |
| logic_bench | ≤ 0 | 0 | – | – | – | – | 0 | RTL and model, Icarus |
| logic_reset | ≤ 0 | 0 | – | – | – | – | 0 | RTL, Icarus |
| flow_setup | ≥ 0 ns | 0.5743 | – | – | – | – | 0.5743 ns | routed cal_ctrl, OpenROAD |
| flow_hold | ≥ 0 ns | 0.0773 | – | – | – | – | 0.0773 ns | routed cal_ctrl, OpenROAD |
| flow_drc | ≤ 0 | 0 | – | – | – | – | 0 | routed cal_ctrl, OpenROAD |
| flow_clock | ≥ 400 MHz | 400 | – | – | – | – | 0 MHz | routed cal_ctrl, OpenROAD |
| tails_off | ≤ 1 uA | 0.02812 | 0.08639 | 0.03166 | 0.001411 | – | 0.9136 uA | extracted core, schematic blocks |
| cal_swing_low | ≥ 5 mV | 8.918 | 10.07 | 8.704 | 6.84 | – | 1.84 mV | extracted core, schematic blocks |
| cal_swing_high | ≤ 20 mV | 9.499 | 10.5 | 9.606 | 7.254 | – | 9.5 mV | extracted core, schematic blocks |
| cal_swing_low_mismatch | ≥ 5 mV | – | – | – | – | 8.399 to 9.766 | 3.399 mV | extracted core, schematic blocks |
| cal_swing_high_mismatch | ≤ 20 mV | – | – | – | – | 8.918 to 10.51 | 9.49 mV | extracted core, schematic blocks |
| search_fail | ≤ 0 | 0 | 0 | 0 | 0 | – | 0 | extracted core, schematic blocks |
| model_fail | ≤ 0 | 0 | 0 | 0 | 0 | – | 0 | model, curves from the extracted core |
| model_fail_mismatch | ≤ 0 | – | – | – | – | 0 to 0 | 0 | model, curves from the extracted core |
| flow_recovery | ≥ 0 ns | 22.91 | – | – | – | – | 22.91 ns | routed cal_ctrl, OpenROAD |
| flow_removal | ≥ 0 ns | 0.1995 | – | – | – | – | 0.1995 ns | routed cal_ctrl, OpenROAD |
| start_wait | ≥ 0 ns | 362.2 | 372.5 | 322.1 | 399.4 | – | 322.1 ns | extracted core, schematic blocks |

The search on transistors (calib) kept code 32, 42, 22 and 43 (tt, slow, fast, slow_cold), whose
filter-mode centres are 198.8, 199.0, 199.4 and 200.6 MHz, with oscillation-to-filter ratios of
0.9763, 0.9791, 0.9792 and 0.9756. The model, run with the 256-cycle window on curves from the same
corner's transistors, kept the same codes. Its ratio is 0.9802, 0.9752 and 0.9796 at codes 0, 32
and 63 at tt, and 0.9748, 0.9757 and 0.9752 at slow. The model's oscillation frequency agrees with
the transistors within 0.15 % at codes 4, 31 and 58 (model_match). The logic bench ran 60 checks
and the reset test 35, with no failure and no unknown output. The largest DAC step lies at code
51, 23, 51 and 15 (dacsweep's step_code at tt, slow, fast, slow_cold).

## Receiver figures

What a receiver designer asks first, from design runs outside CI and from calib in CI. The gain is
from the differential source EMF, behind 100 Ohm a leg, to the differential output loaded with
100 fF a side.

Passband gain at the code the search kept on transistors (calib's `gain_db`, the peak of the filter
response at the kept code; CI run, extracted core, schematic blocks):

| Corner | tt | slow | fast | slow_cold |
|---|---|---|---|---|
| Kept code | 32 | 42 | 22 | 43 |
| Gain at the peak (dB) | -17.27 | -19.10 | -15.42 | -19.08 |

The remaining figures come from `make receiver` (`benches/receiver.sp` and
`benches/receiver_tones.sp` with `benches/receiver_post.py`, through `benches/crossings.toml`) at tt
on commit f289bee, whose circuit the later commits leave as it is: extracted core, schematic
blocks, the code trimmed in the deck to the filter-mode centre nearest 200 MHz (code 32).

| Figure | Value | Conditions |
|---|---|---|
| Centre of the response | 198.88 MHz | AC, 2501 points from 100 to 400 MHz |
| Gain at the peak / at 200 MHz | -17.27 / -17.28 dB | from the EMF, 100 Ohm a leg |
| Rejection at 100 / 400 MHz | 13.30 / 13.84 dB | under the peak |
| Group delay at the centre | 5.03 ns | -d(phase)/d(omega) at the peak |
| Input impedance at 200 MHz | 31.2 kOhm parallel 1.64 fF | differential, inp to inn, filter mode |
| Output impedance at 200 MHz | 1.99 kOhm parallel 7.44 fF | differential, outp to outn, the 100 fF loads taken out |
| Output noise at 200 MHz | 34.4 nV/rtHz | differential, .noise |
| Input-referred noise at 200 MHz | 251 nV/rtHz | output noise over the gain at 200 MHz |
| Noise figure at 200 MHz | 42.95 dB from 100 Ohm a leg; 45.93 dB from 50 Ohm a leg (100 Ohm differential) | reference temperature 290 K |
| Input 1 dB compression | 600 mV peak EMF, -6.5 dBm available from 200 Ohm | one tone at 200 MHz, 8 levels from 50 mVpp output up |
| Output at the compression point | 145 mVpp | differential |
| IM3, tones at 195 and 205 MHz | -37.0 dBc at 25 mVpp a tone out; -25.2 dBc at 50 mVpp | slope 2.89 between the two |
| IIP3 | 768 mV peak EMF a tone, -4.3 dBm available from 200 Ohm | extrapolated from the 25 mVpp tones |

The gain is about -17 dB because the input reaches the tank through Rin of 12 kOhm a side while the
tank's parallel resistance at Q 3 is about 2.3 kOhm, and the followers cost about 2 dB more; the Q
and noise rows of the specification rest on that divider, so the second-order IP keeps it, and the
input-referred noise and the noise figure are high for the same reason. The fourth-order version's
transconductance stage is the route to a higher gain.

## Curves

![Filter-mode centre and oscillation frequency against DAC code at four corners](model_curves.png)

Filter-mode centre (AC at all 64 codes) and oscillation frequency (the centre times the ratio,
measured at eight codes and interpolated over code) against code, from the model bench's curve
files of the CI run, extracted core, nominal devices. The model is built on these curves.

![Oscillation frequency against DAC code at four corners](dac_curve.png)

Oscillation frequency against code, from the dacsweep bench of the CI run (extracted core, nominal
devices). The range is 118.0 to 318.3 MHz at tt, 102.4 to 267.2 MHz at slow, 138.7 to 379.5 MHz at
fast and 101.3 to 264.2 MHz at slow_cold. At its 150 ps step ceiling the transient reads an
oscillation low by about (2 pi f h)^2 / 12: about 0.3 % at 200 MHz and 1 % at fast's top code
(dacsweep's comment and `doc/bench_times.md`).

![Filter response at the calibrated code at four corners](response.png)

Differential gain from the 100 Ohm source to the loaded output, in filter mode at the code that the
search kept on transistors, from the calib bench's AC run of the CI run (extracted core).

![Layout of the resonator core](core_layout.png)

The resonator core as drawn by `layout/core.tcl` (`doc/layout.md`): both active inductors mirrored
about the centre line, the cross-coupled pair and its tails between them, and the DAC unit array
with its steering switches below, the units placed common-centroid with dummies.

## Known limits

The open items are listed in the README and in `signoff/pending`. Over the eight mismatch seeds
at tt the calibrated centre of the model lies 0.03 to 1.34 % from 200 MHz; the worst seed's
oscillation-to-filter ratio is 1.00 to 1.51 % under the nominal one, through the mismatch of MD1 in
dac_conv. M1's current moves up to 2.72 % between the modes (fast), which the ratio already
contains, and g(n1) is 6.6 to 11.1 uS against the 6 aimed at (fmode, CI run). The gain is about
-17 dB at tt and the noise figure high, because the input network that sets Q and the noise row
divides the input by about 15 dB.
