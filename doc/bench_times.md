# Bench times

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
