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
also left the count and the time unchanged (3 us of the loop deck, 683 s and 687 s). How the
co-simulation shortens the steps is not found yet.
