startup: the code step's overshoot depends on the step ceiling
==============================================================

The startup bench's last run steps the code from 31 to 32 and prints step_overshoot_pct and
step_settle_ns from the tank's envelope. Moving the oscillating decks from a 100 ps to a 150 ps step
ceiling moved step_overshoot_pct from 7.24 to 5.67 % at slow_cold and from 6.37 to 4.85 % at fast,
while every figure that a row reads stayed within its margin (startup at the four corners, extracted
core). The step run alone at slow_cold (design decks, extracted core, trapezoidal rule, reltol 1e-3)
shows that the figure does not converge:

.. list-table::
   :header-rows: 1

   * - Step ceiling
     - step_overshoot_pct
     - step_settle_ns
     - Timepoints
   * - 20 ps
     - 9.30
     - 117
     - 51,283
   * - 50 ps
     - 8.81
     - 56.1
     - 21,251
   * - 100 ps
     - 7.24
     - 62.2
     - 11,302
   * - 150 ps
     - 5.67
     - 63.1
     - 8,121

At tt the same runs read 6.67, 7.13 and 6.76 % at 50, 100 and 150 ps. The envelope 10 ns before the
step is the same at every ceiling (2.05 % above its final value at slow_cold), and the difference
is the depth of the envelope's dip 10 to 30 ns after the carry. Forcing timepoints every 20 ps over
the first 5 or 50 ns after the step, at a 150 ps ceiling, read 5.71 and 5.95 %, so the dip is not
set by the code edge alone.

The bench keeps the 150 ps ceiling, since no row reads these two figures and the step run at 20 ps
would cost more than the rest of the bench. They are a rough guide to the loop's response to a carry
and are not to be compared across step ceilings.

The CI run of aae8ea1, on the later n1 stack and at the same 150 ps ceiling, read 4.1 to 11.1 % and
54 to 112 ns at the four corners (11.05 % and 111.5 ns at slow_cold), against 5.67 % and 63.1 ns in
the runs above, which again shows that the two figures are not settled.
