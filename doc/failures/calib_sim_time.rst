calib: the loop took 70 to 94 minutes a corner
==============================================

In the CI run of 46c4267 (schematic, eight runs at a time on 8 cores) the calib bench took 70 to 94
minutes a corner and dacsweep 22 to 30 minutes a run, and the whole CI about 100 minutes. Four
causes were measured on 1.5 us of the loop deck at fast (code 32, with the logic, timed with six other
runs on the machine):

.. list-table::
   :header-rows: 1

   * - Loop deck
     - Timepoints
     - Seconds
     - Frequency (MHz)
   * - as in 46c4267
     - 107,387
     - 820
     - 264.53
   * - tank noise removed
     - 99,387
     - 756
     - not comparable
   * - dummy limiter removed, tank noise removed
     - 80,103
     - 483
     - 256.99
   * - input-side dummy in place of the whole dummy limiter
     - 89,544
     - 658
     - 264.43
   * - input-side dummy, reltol 1e-3
     - 57,402
     - 400
     - 264.39

The dummy limiter on tn repeated every rail-to-rail edge of the real one, and each edge costs
timesteps. Its input side alone (``limiter_input``) gives the tank node the same load, within 0.04%
in frequency, where no dummy at all moves it by 2.8%. A looser reltol in the loop deck alone halves
the Newton work with the oscillation running and moves the frequency by 0.015%. The tank noise costs
8% there. It later went on only until 1.5 us, past the start wait
(``doc/failures/noise_breakpoints.rst``).

The waits of cal_ctrl were far longer than the circuit needs. In the settle bench (design runs at tt
and slow_cold, schematic) the frequency is within 0.05% of its settled value 555 to 575 ns after the
enable and 43 to 124 ns after a step of 1 or 16 codes, so the start wait went from 48 to 32 reference
cycles and the settle wait from 40 to 4. The search now takes about 458 reference cycles (11.5 us),
not 650 (16.3 us).

dacsweep starts from a kick instead of the noise source, steps every 80 ns instead of 100 ns, and
runs at reltol 1e-3 like the loop deck. Its frequency is read from 24 ns after each step on, where a
one-code step at slow_cold is within 0.25% of its final frequency and falling fast (settle bench).
A first try also moved the first step from 1 us to 0.8 us, where the frequency had settled, but the
swing at code 0 was still rising by 3% over the slot at slow_cold (3.89 mV against 4.1 mV in the run
of 46c4267), so the steps start at 1 us again.
