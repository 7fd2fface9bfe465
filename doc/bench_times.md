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
(`signoff/pending`, ratio-spread). The option was not kept: the loop deck stays with the finer step
control, and calib at fast stays over its budget.
