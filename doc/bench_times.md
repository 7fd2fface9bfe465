# Bench times

Minutes of each bench run in the CI run of 852f03d (`.ci/run` in a fresh clone with an empty HOME,
8 cores, eight runs at a time, extracted core), from its run folders, written by `python3
tools/bench_times.py build/signoff/gyrator_bpf` after the run had ended. A run starts when sign-off
writes its command line and ends with the last file written in its folder; the samples column is
the longest of the eight mismatch runs at tt. Runs that sign-off made for the planted fault are not
in the table. The whole CI run took 45 minutes.

| Bench | fast | slow | slow_cold | tt | tt samples |
|---|---|---|---|---|---|
| bias | 0.0 | 0.0 | 0.0 | 0.0 | – |
| calib | 39.4 | 27.1 | 28.3 | 30.8 | – |
| dacsweep | 10.9 | 9.9 | 10.1 | 10.5 | 9.6 |
| fmode | 3.4 | 3.0 | 3.6 | 3.1 | – |
| noise | 0.3 | 0.4 | 0.5 | 0.4 | – |
| power | – | – | – | 0.9 | – |
| startup | 12.2 | 11.3 | 11.1 | 11.9 | – |
| thd | 3.7 | 4.4 | 4.8 | 4.5 | – |

calib at fast is over its budget of 35 minutes a corner (`signoff/pending`, ci-time). The loop deck
there takes 13,800 to 15,300 timepoints a microsecond once the noise is cut (`signoff sim` of calib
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

Where the steps fall was then read from the time vector of two more copies at fast, from 1.6 to
2.0 us: the loop deck as in calib, and the same with the logic's osc_clk input tied off. Both take
15,700 timepoints a microsecond, and in both about 5,600 of them are steps under 30 ps, 89 % of those
within 100 ps of an osc_clk edge and 10 % near a reference edge. The short steps therefore follow the
oscillation's edges whenever the logic and its bridges are in the deck, even when the logic does not
see those edges. In a small deck without the bandpass (a kit buffer driven by a 200 MHz sine), an
adc_bridge on the buffer's output alone added 17 % timepoints whatever its delay, and the logic
added nothing beyond that. Which part of the XSPICE event handling shortens the steps beside the
bandpass is not found yet.
