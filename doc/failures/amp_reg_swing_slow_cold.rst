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

The missing term is the integrator's offset. In closed loop the integrator settles where its OTA
gives no current, not where env equals envr, and with the 100 kOhm degeneration its gain is small.
deg has to sit near 0.75 V at every corner, where the output device of the mirror (2u/4u) has about
0.3 V and its diode 0.55 to 0.7 V, so env settled 7, 11 and 20 mV under envr at tt, slow_cold and
slow (closed-loop design decks at code 32, the core with the n1 stack of
``active_inductor_j1_stack_headroom.rst``). That change also raised the tank, and dacsweep read
4.84 mV a side at slow_cold and 5.40 mV at slow (extracted core, signoff sim of an intermediate build
that was not committed).

Fix: the mirror load is 6u/2u, so its diode sits nearer the integrator's working level, and the
input pair is 2u/6u, long against the two drain voltages. The offset fell to -5, -5 and 0 mV at
slow_cold, slow and tt in the same decks. The swing follows the reference's temperature law, lower
when cold, so RR is now 6.5u long (vr - vb about 19 mV at tt), which lifts slow_cold to about 7 mV
and the other corners to 9 to 10.5 mV, inside the plan's 10 mV.

.. list-table:: dacsweep, extracted core, signoff sim on f0ec020: amp_min_mv / amp_max_mv
   :header-rows: 1

   * - Corner
     - CI run of 64c1c98
     - Now
   * - tt
     - 6.89 / 7.08
     - 8.88 / 9.46
   * - slow
     - 6.27 / 7.39
     - 10.06 / 10.46
   * - fast
     - 7.03 / 7.40
     - 8.71 / 9.65
   * - slow_cold
     - 5.09 / 5.34
     - 6.77 / 7.14

Over the eight mismatch seeds at tt the swing reads 8.36 to 10.52 mV a side (same commit).
