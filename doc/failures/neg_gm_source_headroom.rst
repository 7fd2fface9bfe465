neg_gm: the PMOS sources left saturation at code 63 at 1.08 V
=============================================================

With the range raised, the tank sits near 0.72 V at code 63 at slow, and the PMOS cascode QA had
about 0.1 V left. The sources then gave 3.3 uA less than the tails sank, and that difference flows
into M1 in calibration only: M1 moved 3.4 % between the modes at code 63 (operating points at slow,
design decks, schematic).

vbp was lowered from 0.15 V to 0.1 V (RV 20 kOhm), which puts the tank 50 mV lower. M1 then moves
+0.35 %, +0.24 % and -1.1 % at codes 0, 32 and 63 at slow. Code 63 is still over the 0.5 % that
the ratio needs.
