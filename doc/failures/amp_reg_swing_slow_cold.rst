amp_reg: the calibration swing falls below 5 mV at slow_cold
============================================================

In the CI run of 7773e57 (schematic) the smallest regulated swing over the 64 codes was 4.1 mV a
side at slow_cold, against the project's band of 5 to 20 mV; the other corners gave 6.3 to 6.6 mV.

Two causes were separated in open-loop runs of amp_reg with a sine on tp and tn (design decks, not
project benches). The preamplifier's gain fell from 25 at 93 MHz to 10.5 at 410 MHz (AC, tt), so
the low codes regulated to the smallest swing. The reference vr - vb came from a unit current in an
rppd and fell from 77 mV at tt to 63 mV at slow_cold, faster than the detector's own peak deficit,
which follows UT.

Fix: both stages now run 160 uA tails into about 5 kOhm (calibration only), so the gain is about
15 and falls by 15 % from 93 to 450 MHz. The reference is a replica follower at a third of the
detector's current density, so it moves with UT as the detector does, with RR cut to a 6.5 mV trim.
In the same open-loop runs the regulated swing at 100 and 400 MHz became 9.7 to 11.2 mV at tt and
11.9 to 14.1 mV at slow, against 6.8 to 16 mV and 5.6 to 14.7 mV before.

In the loop the change made the swing flat over the codes but did not lift it: dacsweep at
slow_cold on 8221b3f (schematic) reads 4.79 to 5.34 mV a side, from 5.03 mV at code 0 down to
4.80 mV at code 60. At fast it reads 6.81 to 7.30 mV (6.6 to 13.0 mV before). That is about half of what the open-loop runs gave, so those runs miss a term
of the closed loop. The tank's common mode is one: the same open-loop run at slow_cold with the
inputs at 0.64 V (the tank's level at code 0) instead of 0.67 V gave 6.5 mV at 100 MHz instead of
about 9 mV, because cs sits near 0.2 V there and the 160 uA tails leave saturation. A wider input
pair or a tail with less saturation voltage is the next step; neither is run yet. cal_swing_low
stays in signoff/pending with the figure above.
