# Bench times

Minutes of each bench run in the CI run of e79fd9a (`.ci/run` in a fresh clone, 8 cores, eight runs
at a time, extracted core), from its run folders, written by `python3 tools/bench_times.py
build/signoff/gyrator_bpf`. A run starts when sign-off writes its command line and ends with the last
file written in its folder; the samples column is the longest of the eight mismatch runs at tt.
Runs that sign-off made for the planted fault are not in the table, and runs still going when the
table was written (startup, power, bias) read short.

| Bench | fast | slow | slow_cold | tt | tt samples |
|---|---|---|---|---|---|
| bias | 0.0 | 0.0 | 0.0 | 0.0 | – |
| calib | 65.5 | 54.1 | 54.5 | 57.9 | – |
| dacsweep | 25.5 | 23.0 | 22.8 | 24.1 | 26.0 |
| fmode | 3.3 | 3.8 | 3.8 | 3.6 | – |
| noise | 0.4 | 0.3 | 0.5 | 0.4 | – |
| power | – | – | – | 0.7 | – |
| startup | 18.8 | 19.4 | 16.6 | 18.4 | – |
| thd | 4.0 | 4.5 | 4.6 | 4.3 | – |
