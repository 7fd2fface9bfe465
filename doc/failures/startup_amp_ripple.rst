startup: the per-cycle amplitude varies by 22 to 30 %
=====================================================

In the CI run of 7773e57 (schematic) the startup bench read 21.9 to 30.5 % for the variation of the
per-cycle amplitude over the last 300 ns, against 5 %, at every corner. The bench kept the
resonator's noise on for the whole run, so the figure measured the amplitude diffusion of a
10 mV oscillation in about 1 pF rather than the regulator.

The bench now cuts the noise 0.92 us after enable, once the oscillation has grown, and judges
amp_ripple_pct on the quiet continuation. The noise-on variation over the 300 ns before the cut is
printed beside it as amp_ripple_noise_pct. A third run steps the code from 31 to 32 without noise
and prints the largest envelope excursion and the time to stay within 2 %. At tt, with the amp_reg
of 4210a4a (schematic), the bench read 0.11 % quiet against 28.2 % noise-on, and the code step
moved the envelope by 1.6 %, never leaving the 2 % band.

With the amp_reg of 8221b3f the bench at slow_cold (schematic) reads 10.3 % quiet against 51.0 %
noise-on, with 4.8 to 5.0 mV a side, and the code step moves the envelope by 1.8 %. amp_stable
stays in signoff/pending there. Whether the quiet stretch is still settling from the noise cut at
that small swing, or rings, is not separated yet.
