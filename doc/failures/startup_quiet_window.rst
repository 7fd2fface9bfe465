startup: amp_stable read the recovery from the noise cut
========================================================

When the noise cut moved from 0.94 us to 1.14 us, so that the noisy window would sit past the
start-up overshoot, the quiet window first moved with it to 180 to 480 ns after the cut. In
``signoff sim`` of startup at slow_cold (extracted core) amp_stable then read 5.97 %, over its 5 %
limit, against 1.03 % with the old windows. At code 0 the cut had left the envelope at a dip the noise
made (4.6 mV against 5.3 mV settled), and the loop pulled it back with a 5.9 mV overshoot and was
within 1 % only about 330 ns after the cut.

The quiet continuation now runs to 1.84 us and amp_stable is read from 380 ns after the cut. The
same run then read 1.61 %, and the CI run of 852f03d 0.03 to 1.61 % over the four corners.
