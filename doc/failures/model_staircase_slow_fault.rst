model: the staircase could not read a resonator far below its range
===================================================================

The fault amp_reg_tail_width (the regulator's first tail at an eighth of its width) was not caught
in the CI run of fdbd85f: the model bench stopped at slow_cold with "3 rising crossings of 0.0
between 0.75 and 0.798 us, at least 4 needed", so centre gave no value there instead of failing.

Cause: with the regulator's gain cut, the amplitude loop holds about 250 mV peak to peak across the
tank at code 0, and the oscillation falls to about 70 MHz (model bench at slow_cold, schematic). The
staircase reads each code over 48 ns, which holds 3.4 cycles of 70 MHz and so three rising
crossings, while the frequency read asked for four. On the design the slowest oscillation, code 0 at
slow_cold, is 101 MHz and holds 4.9 cycles in the window (model bench on the schematic of fdbd85f
at slow_cold), so the design itself read with a cycle to spare, but a circuit far off its plan made
the bench stop instead of printing a figure that fails.

Fix: the staircase's frequency read takes three rising crossings (two whole cycles), which fix the
mean frequency to the accuracy of the crossings' interpolation; a test of the measurement code gives
a known answer from three crossings and shows that the default of four still refuses them. With the
fault, the model bench (signoff sim at each corner, schematic) now reads centre errors of 55.1,
14.7, 64.9 and 15.5 % at tt, slow, fast and slow_cold, and fail 1 at slow and slow_cold, so centre
goes from pass to fail.
