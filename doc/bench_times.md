# Bench times

Minutes of each bench run in the CI run of aae8ea1 (`.ci/run` in a fresh clone with an empty HOME,
8 cores, on 2026-12-25, extracted core), from its run folders, written by `python3
tools/bench_times.py build/signoff/gyrator_bpf` after the run had ended. A run starts when sign-off
writes its command line and ends with the last file written in its folder; the samples column is
the longest of the eight mismatch runs at tt. logic, reset, flow and power run once, with no corner
(power at tt alone), and stand under tt. The second table adds every run of a bench, samples
included, one thread a run: the CPU-minutes of the spec stage. Runs that sign-off made for the
three planted faults are not in the tables; that stage took 5.1 minutes. The whole CI run took
31.6 minutes (1898 s), of which signoff/gyrator_bpf.toml's spec stage took 26.3 (1576 s) and
signoff/core.toml 0.3.

| Bench | fast | slow | slow_cold | tt | tt samples |
|---|---|---|---|---|---|
| bias | 0.0 | 0.0 | 0.0 | 0.0 | – |
| calib | 13.1 | 11.9 | 12.0 | 12.9 | – |
| dacsweep | 6.7 | 5.9 | 6.1 | 6.1 | 6.7 |
| flow | – | – | – | 2.5 | – |
| fmode | 1.5 | 1.3 | 1.5 | 1.5 | – |
| logic | – | – | – | 0.0 | – |
| model | 2.7 | 2.2 | 2.6 | 2.7 | 2.7 |
| model_match | 3.3 | 2.5 | 2.9 | 2.9 | – |
| noise | 0.3 | 0.3 | 0.3 | 0.3 | – |
| power | – | – | – | 1.2 | – |
| reset | – | – | – | 0.0 | – |
| startup | 5.1 | 4.8 | 4.8 | 4.9 | – |
| thd | 1.1 | 1.1 | 1.2 | 1.2 | – |

| Bench | Runs | CPU-minutes |
|---|---|---|
| bias | 4 | 0.0 |
| calib | 4 | 50.0 |
| dacsweep | 12 | 74.7 |
| flow | 1 | 2.5 |
| fmode | 4 | 5.9 |
| logic | 1 | 0.0 |
| model | 12 | 30.4 |
| model_match | 4 | 11.5 |
| noise | 4 | 1.2 |
| power | 1 | 1.2 |
| reset | 1 | 0.0 |
| startup | 4 | 19.6 |
| thd | 4 | 4.6 |
| all | 56 | 201.7 |

Against the CI run of 64c1c98 (the table below), the spec stage went from about 375 CPU-minutes
(48.1 minutes on 8 cores) to 202 (26.3), and the whole run from 56 to 31.6 minutes. calib takes
11.9 to 13.1 minutes a corner (25 aimed at), startup 4.8 to 5.1 (6 aimed at), and dacsweep 5.9 to
6.7, over the 6 aimed at at fast and in the longest sample (signoff/pending, dacsweep-minutes). The
levers and the figures each moved are in the sections that follow.

## The CI run of c2281f7

c2281f7 changes the datasheet and the design review alone, so its netlists, benches and decks are
those of aae8ea1 (extracted core). `.ci/run` in a fresh clone of it with an empty HOME, 8 cores,
on 2026-12-26, ended `SIGNOFF PASS` for both configurations, and `tools/datasheet_table.py`
printed every row's figures from its `values.csv` the same as from the run of aae8ea1. It took 43.7 minutes: the spec
stage 2237 s and 287 CPU-minutes, the faults stage 5.9 minutes. On the same decks the benches took
about 1.4 times their minutes of aae8ea1's run (1.0 to 1.6 on the rounded figures of the two
tables). Its minutes, written by `python3 tools/bench_times.py build/signoff/gyrator_bpf` after
the run had ended:

| Bench | fast | slow | slow_cold | tt | tt samples |
|---|---|---|---|---|---|
| bias | 0.0 | 0.0 | 0.0 | 0.0 | – |
| calib | 19.1 | 17.2 | 17.1 | 18.7 | – |
| dacsweep | 9.2 | 8.4 | 8.5 | 8.6 | 9.2 |
| flow | – | – | – | 3.6 | – |
| fmode | 1.8 | 1.9 | 1.8 | 2.1 | – |
| logic | – | – | – | 0.0 | – |
| model | 4.0 | 3.3 | 3.5 | 3.7 | 4.3 |
| model_match | 4.5 | 3.6 | 3.9 | 4.3 | – |
| noise | 0.3 | 0.3 | 0.4 | 0.3 | – |
| power | – | – | – | 1.5 | – |
| reset | – | – | – | 0.0 | – |
| startup | 7.5 | 6.7 | 6.8 | 7.3 | – |
| thd | 1.5 | 1.5 | 1.5 | 1.6 | – |

| Bench | Runs | CPU-minutes |
|---|---|---|
| bias | 4 | 0.0 |
| calib | 4 | 72.1 |
| dacsweep | 12 | 104.9 |
| flow | 1 | 3.6 |
| fmode | 4 | 7.7 |
| logic | 1 | 0.0 |
| model | 12 | 45.6 |
| model_match | 4 | 16.4 |
| noise | 4 | 1.3 |
| power | 1 | 1.5 |
| reset | 1 | 0.0 |
| startup | 4 | 28.3 |
| thd | 4 | 6.1 |
| all | 56 | 287.4 |

## The CI run of 64c1c98

Minutes of each bench run in the CI run of 64c1c98 (`.ci/run` in a fresh clone with an empty HOME,
8 cores, eight runs at a time, extracted core), from its run folders, written by `python3
tools/bench_times.py build/signoff/gyrator_bpf` after the run had ended. A run starts when sign-off
writes its command line and ends with the last file written in its folder; the samples column is
the longest of the eight mismatch runs at tt. logic, reset and flow run once, with no corner, and
stand under tt. Runs that sign-off made for the three planted faults are not in the table; that
stage took 8.1 minutes. The whole CI run took 56 minutes, of which signoff/gyrator_bpf.toml's spec
stage took 48.1.

| Bench | fast | slow | slow_cold | tt | tt samples |
|---|---|---|---|---|---|
| bias | 0.0 | 0.0 | 0.0 | 0.0 | – |
| calib | 34.8 | 24.3 | 25.1 | 27.6 | – |
| dacsweep | 10.8 | 9.3 | 9.4 | 9.8 | 10.6 |
| flow | – | – | – | 4.6 | – |
| fmode | 3.2 | 2.9 | 3.2 | 3.1 | – |
| logic | – | – | – | 0.0 | – |
| model | 3.4 | 2.9 | 3.1 | 3.1 | 3.4 |
| model_match | 5.5 | 5.3 | 5.5 | 5.3 | – |
| noise | 0.3 | 0.3 | 0.4 | 0.3 | – |
| power | – | – | – | 0.7 | – |
| reset | – | – | – | 0.0 | – |
| startup | 11.6 | 10.6 | 10.6 | 11.4 | – |
| thd | 3.5 | 3.4 | 3.9 | 3.4 | – |

calib at fast took 34.8 minutes, inside its budget of 35 minutes a corner, but only just: in the CI
runs of 8acb9cc and 852f03d, with the same loop deck on the earlier neg_gm, it took 35.6 and 39.4
minutes.

In the CI run of 852f03d, with the same benches but for model, model_match, logic, reset and flow,
the whole run took 45 minutes; the run-to-run spread of calib comes from the load of the other runs
beside it.

Why calib at fast is the longest run was traced on the earlier runs. The loop deck there takes 13,800 to 15,300 timepoints a microsecond once the noise is cut (`signoff sim` of calib
at fast), where the dacsweep deck held at code 32 at fast takes 10,200 at the same step ceiling.
Copies of the loop deck at fast (extracted core, design runs three at a time), run to 2.1 us and
counted from 1.6 us, separate the cause:

| Loop deck | Timepoints a microsecond | Seconds |
|---|---|---|
| as in calib | 15,728 | 490 |
| logic's osc_clk input tied low | 15,702 | 481 |
| reference from its source, no kit buffer | 15,280 | 479 |
| logic's outputs on resistors, code and enables from sources | 15,694 | 440 |
| 100 Ohm between the logic's outputs and the circuit | 15,730 | 433 |
| no logic, code and enables from sources | 10,732 | 273 |

So the extra steps come with the co-simulated logic itself, not with the osc_clk input, its output
drive or the reference buffer. Raising the delay of the logic's input bridges from 2 ps to 100 ps
also left the count and the time unchanged (3 us of the loop deck, 683 s and 687 s).

Where the steps fall was then read from the time vector of two more copies at fast (design decks,
not project benches, built from the calib run folder of the CI run of 852f03d, extracted core), from
1.6 to 2.0 us: the loop deck as in calib, and the same with the logic's osc_clk input tied off. Both take
15,700 timepoints a microsecond, and in both about 5,600 of them are steps under 30 ps, 89 % of those
within 100 ps of an osc_clk edge and 10 % near a reference edge. The short steps therefore follow the
oscillation's edges whenever the logic and its bridges are in the deck, even when the logic does not
see those edges. In a small design deck without the bandpass (a kit buffer at fast driven by a 200 MHz sine), an
adc_bridge on the buffer's output alone added 17 % timepoints whatever its delay, and the logic
added nothing beyond that. In that small deck an adc_bridge on a node held at 0 V cost the same 17 %, so any XSPICE instance
switches on step cuts at the buffer edges that ngspice leaves out in a deck without one (the deck
without it runs at the 100 ps ceiling with no rejected step). `.option itl4=40`, `vntol=1e-5`,
`abstol=1e-10` and `trtol=1000` left the count as it was; `chgtol=1e-13` (from 1e-14 C) brought it
back to the ceiling.

The same option in the loop deck at fast gave 10,500 timepoints a microsecond in place of 15,700
(1.6 to 2.0 us) and read the oscillation 0.02 % lower (237.478 against 237.527 MHz), like the
decks without XSPICE. calib with it (`signoff sim` at fast and at slow, two runs at a time, on
8acb9cc with the option added) took 21.6 minutes at fast and kept code 21 there as before, but at
slow it kept code 42, whose centre is 3.0 % above 200 MHz, in place of 41 at 1.45 %. At slow the
counts of codes 41 and 42 lie about equally far from the target (311.3 and 315.9 at the 314 target,
read from the loop of the CI run), so a 0.02 % move of the frequency decides between them
(`signoff/pending`, ratio-spread). The option was not kept then. Since the ratio was mended
it is, as the next section shows.

## Cuts after the CI run of 64c1c98

The runs in this section are `signoff sim` of one bench at one corner on the extracted core, up to
three at a time, on an 8-core machine that carried other simulations beside them (load average 4 to
10). Their minutes move with that load, so each comparison also gives the timepoints, one row each
in the file that wrdata writes.

calib now runs its loop deck with `.option chgtol=1e-13`, cuts the tank noise at 0.5 us in place of
1.5 us (440 ns after neg_en, past the slowest start-up that startup measures, 360 ns at slow_cold),
holds each noise sample for 997.3 ps in place of 497.3 ps, and writes the code word, neg_en and the
tank difference in place of eleven vectors. The oscillation-to-filter ratio at slow was mended in
64c1c98, so a 0.02 % move of the frequency no longer decides the kept code, and the search keeps the
codes of the CI run of 64c1c98 at every corner run:

| Corner | Kept code | done, fail | Centre error (%) | Ratio | Timepoints | Minutes |
|---|---|---|---|---|---|---|
| tt | 29 | 1, 0 | 0.4 | 0.97355 | 121,682 | 20.5 |
| slow | 40 | 1, 0 | 0.6 | 0.97107 | 121,651 | 20.1 |
| fast | 20 | 1, 0 | 0.7 | 0.97602 | 121,950 | 21.1 |
| slow_cold | 37 | 1, 0 | 0.3 | 0.97600 | 121,655 | 17.6 |

The CI run of 64c1c98 kept the same codes with done and no fail, with centre errors of 0.4, 0.6, 0.7
and 0.3 % and ratios of 0.974, 0.971, 0.976 and 0.976, in 27.6, 24.3, 34.8 and 25.1 minutes. The
calib bench of 64c1c98, run at fast on the same machine and load, took 179,358 timepoints and 34.6
minutes and read a ratio of 0.97612. The loop now takes 10,500 timepoints a microsecond once the
noise is off, against 14,700, and every search ended 11.44 us after reset.

startup now runs each start for 1.5 us after the enable in place of 1.82 us, so amp_stable reads the
last 300 ns of a 1.5 us start as its row says, and cuts the noise 0.8 us after the enable in place
of 1.12 us, still 400 ns before that window. amp_ripple_noise_pct is read on the 200 ns before the
cut. Run side by side at tt, the bench of 64c1c98 took 63,984 timepoints and 8.5 minutes and the new
one 47,101 timepoints and 6.2 minutes. The new bench takes 47,000 to 47,600 timepoints at every
corner (8.4 to 9.4 minutes beside a load average near 10), which under the load of the CI run of
64c1c98 (11.4 minutes for 64,000 timepoints) comes to about 8.4 minutes, over the 6 aimed at. The
figures of the bench of 64c1c98 and of the new one, in that order (the old start-up times are not
comparable, `doc/failures/limiter_noise_at_fast.rst`):

| Figure | tt | slow | fast | slow_cold |
|---|---|---|---|---|
| amp_ripple_pct | 0.222, 0.399 | 0.187, 0.339 | 0.035, 0.090 | 0.973, 1.45 |
| amp_ripple_noise_pct | 18.9, 29.0 | 34.5, 18.8 | 34.9, 49.4 | 31.3, 15.4 |
| amp_code0_mv | 7.040, 7.035 | 7.371, 7.364 | 7.084, 7.084 | 5.288, 5.305 |
| amp_code63_mv | 7.462, 7.462 | 7.080, 7.080 | 7.644, 7.644 | 5.584, 5.584 |
| step_overshoot_pct | 7.09, 7.13 | 7.48, 7.20 | 6.30, 6.37 | 9.90, 7.24 |
| step_settle_ns | 48.7, 48.8 | 76.9, 77.2 | 42.6, 42.6 | 127.6, 62.2 |
| amp_code32_mv | 7.155, 7.155 | 7.332, 7.331 | 7.241, 7.241 | 5.387, 5.386 |

amp_ripple_pct follows where the noise leaves the envelope at the cut, because its window still
holds the end of the loop's recovery from it. At slow_cold the swing at code 0 now falls from 5.34
to 5.29 mV across the window, where it rose from 5.27 to 5.31 mV in the bench of 64c1c98.
amp_ripple_noise_pct follows the noise's draw over a shorter window. At slow_cold the step run's
swing at code 31 is still 3 % above its final value 50 ns before the step, so step_overshoot_pct and
step_settle_ns there move with small changes of what comes before the step. The two starts and the
step run take 40,500 timepoints at the 100 ps step ceiling alone. A 200 ps ceiling (design deck at
tt) took 27,700 timepoints but moved step_overshoot_pct from 7.13 to 5.14 % and amp_ripple_pct from
0.40 to 0.23 %, so it was not taken.

dacsweep is unchanged and took 8.1 to 9.1 minutes and 61,900 to 62,700 timepoints a run at tt,
slow_cold and fast (8.3 minutes at slow, 8.7 and 9.0 at mismatch samples 1 and 2 at tt). After a
code step the frequency settles for about 40 ns and then still moves by 0.1 to 0.3 % up to the
slot's end, and at the carries into codes 16, 32 and 48 it first overshoots by 1.5 to 3 %. At
slow_cold the swing at code 0 still rises from 5.07 mV (0.7 to 0.8 us) to 5.33 mV (0.95 to 1.05 us).
Two design decks at slow_cold show what shorter times cost. A 70 ns slot read step_max_pct 2.478 and
amp_min_mv 5.001 (2.332 and 5.092 with 80 ns), and a lead-in of 0.8 us read code 0's swing as 5.17
mV (5.34 mV) and moved step_max_pct to 2.27 at code 3. The deck already saves only the two tank
nodes, so dacsweep stays over the 6 minutes aimed at. Read from 40 ns after each step instead of 24
ns, the same runs give step_max_pct 2.01, 2.12 and 1.97 % at tt, slow_cold and fast, so the carry's
overshoot sets part of the 2.33 % that dac_step reads at slow_cold.

## Step ceilings, read windows and sweeps after f936d64

The runs in this section are `signoff sim` of one bench at one corner on the extracted core, three
at a time, on the shared 8-core machine (load average 3 to 6). The runs before the change are the
benches of f936d64, either as they stand or as copies in a design folder, run beside the new ones.
Timepoints are the rows that wrdata writes, and ngspice's count of transient timepoints for thd and
fmode, which write only the end of their runs.

### Oscillating decks at 150 ps

dacsweep, startup, the model bench's staircase and calib's loop now run the trapezoidal rule at a
150 ps step ceiling in place of 100 ps. They sit at the ceiling nearly all the time, so the
timepoints fall by about a third, but each timepoint takes about 3.5 Newton iterations at either
ceiling (dacsweep deck to 1.8 us at slow_cold: 43,576 iterations for 12,383 timepoints), so the
minutes fall by about a quarter. Neither reltol 3e-3 (42,687 iterations) nor abstol 1e-10 with vntol
1e-5 (44,534) lowered the iterations in that deck.

The trapezoidal rule reads an oscillation low by about (2 pi f h)^2 / 12, which at 150 ps is 0.30 %
at 200 MHz, 0.59 % at 281 MHz and 1.0 % at 372 MHz, the highest code at fast. The measured moves
from 100 to 150 ps follow it: code 63 at slow_cold by 0.32 %, and the model's ratio at tt by 0.05,
0.17 and 0.41 % at codes 0, 32 and 63. calib's ratio moved by 0.14 to 0.15 % at every corner, as the
model's does near code 30, so the model's ratio behind the target count and the count that calib's
search makes carry the same error. The model's ratio at codes 29 and 30 at tt is now 0.97161 in
place of 0.97308, which puts the 64-cycle target at 310.9 (311 as before) and the 256-cycle target of
the model bench at 1243.7 where 1245 stands. The TARGET lines were not changed here. Every corner
kept its code in calib and in the model.

calib (before: the table of the previous section; after: `signoff sim` at each corner):

| Corner | Kept code | Centre error (%) | Ratio | Timepoints | Minutes |
|---|---|---|---|---|---|
| tt | 29, 29 | 0.4, 0.4 | 0.97355, 0.97210 | 121,682, 84,859 | 20.5, 14.7 |
| slow | 40, 40 | 0.6, 0.6 | 0.97107, 0.96960 | 121,651, 84,613 | 20.1, 15.6 |
| fast | 20, 20 | 0.7, 0.7 | 0.97602, 0.97462 | 121,950, 85,791 | 21.1, 14.8 |
| slow_cold | 37, 37 | 0.3, 0.3 | 0.97600, 0.97454 | 121,655, 84,683 | 17.6, 14.7 |

Every search ended with done and no fail, 11.49 us after reset in place of 11.44 us.

startup, before and after:

| Figure | tt | slow | fast | slow_cold |
|---|---|---|---|---|
| t_code0_ns | 30.23, 30.19 | 41.23, 41.28 | 19.10, 19.16 | 23.61, 23.67 |
| t_code63_ns | 325.8, 326.7 | 254.1, 254.7 | 347.9, 350.4 | 359.5, 362.5 |
| start_wait_margin_ns | 474.2, 473.3 | 545.9, 545.3 | 452.1, 449.6 | 440.5, 437.5 |
| amp_ripple_pct | 0.399, 0.320 | 0.339, 0.344 | 0.090, 0.064 | 1.45, 1.57 |
| amp_ripple_noise_pct | 29.0, 26.9 | 18.8, 17.4 | 49.4, 48.4 | 15.4, 21.9 |
| amp_code0_mv | 7.035, 7.035 | 7.364, 7.364 | 7.084, 7.083 | 5.305, 5.303 |
| amp_code63_mv | 7.462, 7.462 | 7.080, 7.080 | 7.644, 7.641 | 5.584, 5.584 |
| step_overshoot_pct | 7.13, 6.76 | 7.20, 6.55 | 6.37, 4.85 | 7.24, 5.67 |
| step_settle_ns | 48.8, 49.8 | 77.2, 83.7 | 42.6, 48.2 | 62.2, 63.1 |
| amp_code32_mv | 7.155, 7.154 | 7.331, 7.330 | 7.241, 7.239 | 5.386, 5.385 |
| Timepoints | 47,101, 34,419 | 46,997, 34,289 | 47,634, 35,232 | 47,024, 34,327 |
| Minutes | 6.9, 5.9 | 7.1, 5.9 | 7.6, 6.0 | 7.0, 5.7 |

The rows' figures (the start-up times, the start wait's margin and amp_ripple_pct) keep their
margins. amp_ripple_pct and amp_ripple_noise_pct follow the noise's draw, which meets the circuit a
little differently at each step. step_overshoot_pct and step_settle_ns have no row, and they do not
converge with the step: the step run alone at slow_cold read step_overshoot_pct 9.30, 8.81, 7.24 and
5.67 % at 20, 50, 100 and 150 ps (`doc/failures/startup_step_convergence.rst`).

### dacsweep's read window

After a code step the frequency settles with a time constant of 12 to 15 ns, and after the carries
into codes 16, 32 and 48 it first overshoots by 1.8 to 3.4 % (cycle by cycle, dacsweep at slow_cold,
100 ps). The settle bench (`make settle`, gear at 50 ps, sign-off's
options) steps from 31 to 32 and now prints how far the mean frequency over a dacsweep window
starting at a given time lies above the settled one:

| Window | slow_cold | tt |
|---|---|---|
| 24 to 78 ns (f936d64) | 0.298 % | 0.147 % |
| 32 to 78 ns | 0.199 % | 0.094 % |
| 36 to 78 ns | 0.129 % | 0.057 % |
| 40 to 78 ns | 0.081 % | 0.033 % |
| 36 to 82 ns (now) | 0.110 % | 0.049 % |

The frequency is now read from 36 ns after each step and the amplitude from 24 ns as before, both to
2 ns before the next step, and the slot is 84 ns in place of 80 ns, which adds 4 % to the run. A window from 40 ns would hold
fewer than four periods of the lowest code, 98.6 MHz at slow, and one from 36 ns in an 80 ns slot
held too few cycles for the amplitude there (`doc/failures/dacsweep_read_window_cycles.rst`). Read
from 36 ns in the 100 ps runs of the old bench, step_max_pct falls from 2.121, 2.133, 2.036 and
2.332 % to 2.009, 2.030, 1.967 and 2.119 % at tt, slow, fast and slow_cold. At 150 ps with the old
window, slow_cold read 2.291 %.

dacsweep, before (100 ps, 80 ns slots, read from 24 ns) and after:

| Figure | tt | slow | fast | slow_cold |
|---|---|---|---|---|
| fmin_mhz | 115.24, 115.18 | 98.60, 98.56 | 134.48, 134.38 | 102.17, 102.13 |
| fmax_mhz | 322.09, 320.81 | 269.14, 268.41 | 374.42, 372.67 | 281.50, 280.67 |
| step_max_pct (code) | 2.121 (3), 2.007 (3) | 2.133 (7), 2.043 (3) | 2.036 (3), 1.974 (3) | 2.332 (15), 2.127 (3) |
| amp_min_mv | 6.893, 6.919 | 6.265, 6.302 | 7.029, 7.031 | 5.092, 5.095 |
| amp_max_mv | 7.083, 7.114 | 7.390, 7.389 | 7.400, 7.408 | 5.339, 5.338 |
| Timepoints | 62,072, 43,647 | 61,822, 43,305 | 62,699, 44,741 | 61,883, 43,361 |
| Minutes | 9.8, 7.3 | 9.6, 7.6 | 10.2, 7.4 | 9.0, 7.0 |

The largest step now falls on code 3 at every corner, a step of the least significant bits rather
than a carry.

### The model bench

Most of the time of the 64 filter sweeps goes into their operating points, not into the AC points.
In a design deck of the filter deck at tt, each operating point took about 0.85 s and 327 Newton
iterations, and 108 AC points (100 a decade) took 0.07 s. Direct Newton iteration never finds the
operating point there (not in 1000 iterations), so gmin stepping always did, after 100 failed
iterations. The filter deck now skips them (noopiter, 232 iterations a code, the same centre and Q
to 1e-8) and sweeps 100 points a decade in place of 500. Thinned from 500 to 100 points a decade, the sweeps of model_match read every
code's centre within 0.0073 % and its Q within 0.0134 % at tt, slow, fast and slow_cold; at 50
points a decade Q moved by up to 0.16 %. The whole filter deck at tt took 52 s in place of 75 s.
With the staircase at 150 ps as above:

| Figure | tt | slow | fast | slow_cold |
|---|---|---|---|---|
| code | 29, 29 | 40, 40 | 20, 20 | 37, 37 |
| centre_err_pct | 0.3806, 0.3799 | 0.5869, 0.5863 | 0.6910, 0.6944 | 0.2924, 0.2907 |
| ratio_0 | 0.97974, 0.97918 | 0.97529, 0.97493 | 0.98256, 0.98185 | 0.98642, 0.98604 |
| ratio_32 | 0.97269, 0.97108 | 0.97158, 0.97043 | 0.97301, 0.97095 | 0.97672, 0.97541 |
| ratio_63 | 0.97023, 0.96626 | 0.97066, 0.96778 | 0.96946, 0.96492 | 0.97237, 0.96927 |
| Staircase timepoints | 17,246, 11,602 | 17,199, 11,528 | 17,407, 11,845 | 17,214, 11,547 |
| Minutes | 3.5, 2.6 | 3.6, 2.6 | 4.4, 2.8 | 3.7, 2.8 |

model_match, before and after:

| Figure | tt | slow | fast | slow_cold |
|---|---|---|---|---|
| fosc_err_pct | 0.0402, 0.0368 | 0.0314, 0.0340 | 0.0341, 0.0351 | 0.0543, 0.0576 |
| fosc_tran_mhz_58 | 301.41, 300.39 | 252.38, 251.74 | 350.54, 348.98 | 263.77, 263.03 |
| Staircase timepoints | 21,182, 14,272 | 21,130, 14,174 | 21,392, 14,578 | 21,151, 14,194 |
| Minutes | 4.3, 3.1 | 4.3, 3.3 | 4.9, 3.4 | 4.2, 3.4 |

### thd and fmode

thd's tone now runs at a 20 ps step ceiling in place of 5 ps, and fmode's two ring-downs at 50 ps in
place of 20 ps. At tt, thd at 10 ps read 0.3216 %.

| Figure | tt | slow | fast | slow_cold |
|---|---|---|---|---|
| thd_pct | 0.3214, 0.3199 | 0.2472, 0.2463 | 0.3672, 0.3644 | 0.3333, 0.3321 |
| thd minutes | 3.2, 1.1 | 3.3, 1.5 | 4.1, 0.9 | 3.6, 1.4 |
| decay_db | 102.20, 101.98 | 104.61, 104.38 | 100.46, 100.27 | 103.13, 102.92 |
| fmode minutes | 2.7, 1.4 | 3.0, 1.6 | 3.6, 1.3 | 2.7, 1.5 |

thd's transient takes 8,020 timepoints in place of 32,020, and each of fmode's 4,420 in place of
11,020. decay_db is the common-mode ring-down in every run. It lies far above the 40 dB of its row
because the ring-down reaches the simulation's floor (tens of nanovolts) well within the 200 ns.

### Mismatch samples

`signoff sim` of dacsweep and of the model bench with their eight seeds at tt, against the CI run of
64c1c98 (the same benches as the before runs above):

| Figure over the eight seeds | CI run of 64c1c98 | After |
|---|---|---|
| fmin_mhz | 112.5 to 117.5 | 112.46 to 117.43 |
| fmax_mhz | 316.1 to 333.1 | 314.95 to 331.68 |
| step_max_pct | 2.070 to 2.242 | 1.974 to 2.127 |
| amp_min_mv | 6.186 to 7.985 | 6.203 to 7.993 |
| amp_max_mv | 6.368 to 8.265 | 6.368 to 8.296 |
| model centre_err_pct | 0.1986 to 2.099 | 0.2011 to 2.101 (seed 7) |
| model fail | 0 | 0 |

The dacsweep seeds ran three at a time in 5.8 to 6.0 minutes each, with 43,600 to 43,700
timepoints, and the model's in 2.3 to 2.7 minutes.

### CPU minutes of the spec stage

From the minutes above, with flow, power and noise (slow_cold) run once beside them, the spec stage of signoff/gyrator_bpf.toml now comes to about 220
CPU-minutes, against about 320 for the same benches before the change, run the same way:

| Bench | Runs | Minutes a run | CPU-minutes |
|---|---|---|---|
| calib | 4 | 15.0 | 60 |
| dacsweep | 12 | 6.3 | 76 |
| startup | 4 | 5.9 | 24 |
| model | 12 | 2.6 | 31 |
| model_match | 4 | 3.3 | 13 |
| thd | 4 | 1.2 | 5 |
| fmode | 4 | 1.5 | 6 |
| flow, power | 1 each | 3.8, 1.0 | 5 |
| noise, bias, limiter, sf_out, logic, reset | 4 each, logic and reset 1 | 0.3 or less | 2 |

On 8 cores that is about 28 minutes before the fault stage, whose longest runs are now the model
bench's four corners under the fault amp_reg_tail_width (about 2.7 minutes each, against 3.5 to 4.4).
The minutes were taken on a machine carrying three to six simulations, where CI runs eight at a
time, so the next CI run's bench-time table is the figure to go by.
