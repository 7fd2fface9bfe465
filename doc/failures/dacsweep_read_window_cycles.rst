dacsweep: a later read window held too few cycles at slow
=========================================================

To leave the carry's overshoot out of dac_step, each code was first read from 36 ns after its step
to 2 ns before the next, 42 ns in an 80 ns slot. The frequency and the amplitude were read over the
same window. At slow the lowest code runs at 98.6 MHz, so the window holds 4.1 periods, and the
amplitude read, which needs five rising crossings of the mean, found four at code 0 and stopped
(dacsweep at slow on a 100 ps design deck, extracted core). At slow_cold, with code 0 at 102 MHz,
the same window happened to hold five, which is why the first runs there passed.

The slot is now 84 ns. The frequency is read from 36 ns, where the carry's overshoot has settled to
0.11 % at slow_cold (settle bench), and the amplitude from 24 ns as before. Both windows then hold
enough cycles down to 87 MHz, and a unit test reads codes from 88 MHz at eight phases.
