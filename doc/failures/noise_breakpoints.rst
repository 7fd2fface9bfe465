Oscillating benches: the noise source cost a timestep every sample at zero gain
================================================================================

dacsweep starts from a kick and keeps sigma at 0, yet its deck still held the trrandom source of
osc_env with a 497.3 ps sample. ngspice sets a breakpoint at every sample of a trrandom source
whatever its amplitude, so the solver stopped on each one. Over start-up and codes 0 to 4 of the
dacsweep deck at tt (1.46 us, schematic cells with the extracted core, gear at a 50 ps step ceiling,
reltol 1e-3, run alone) the deck took 276 s and 39,207 timepoints with the source and 230 s and
30,099 timepoints without it.

The timestep was then set by the 50 ps ceiling, at about three Newton iterations a point. On the same
stretch the trapezoidal rule at a 100 ps ceiling took 126 s, and read the frequency at codes 0 to 4
within 0.002 % of gear at 50 ps and at code 63 within 0.006 % (315.524 MHz against 315.543 MHz).
Gear at 100 ps took 132 s but read 0.12 to 0.16 % low at 115 MHz and 0.8 % low at code 63, because
its damping grows with the step. KLU in place of the default sparse solver saved nothing.

dacsweep, startup and the calib loop now run trap at a 100 ps ceiling, set by a later .option over
sign-off's gear. dacsweep moves the noise source's sample past the end of the run. Where a bench
cuts the noise, it sets the gain to zero and moves the next sample past the run in the same step.

In the calib loop the noise is on until 1.5 us, so the oscillation still grows from it and runs
through the start wait with it, and is then cut. ``signoff sim`` of calib at fast on the extracted
core, with trap at 100 ps, took 41.4 minutes with the noise on to the end and 35.5 minutes with the
cut (four or five other runs on the machine). Both kept code 21, with the search done 11.44 us after
reset. The count windows are then noiseless, so the count's jitter from the tank noise is not in the
bench. The cut later moved to 0.5 us, 440 ns after neg_en, once the startup bench timed the growth
on the tank (``doc/bench_times.md``).

Step error
----------

At a fixed step h the trapezoidal rule reads an oscillation slow by about (wh)^2/12. Runs held at
one code at slow_cold (the dacsweep deck with its code pins tied, read over 1.0 to 1.3 us, extracted
core) give:

.. list-table::
   :header-rows: 1

   * - Method, step ceiling
     - Code 32 (MHz)
     - Code 63 (MHz)
     - Seconds, code 63
   * - trap, 20 ps
     - 179.548
     - 275.639
     - 472
   * - trap, 50 ps
     -
     - 275.495
     - 209
   * - trap, 100 ps
     - 179.366
     - 274.986
     - 131
   * - gear, 50 ps
     -
     - 274.989
     - 241

Taking trap at 20 ps as the reference, trap at 100 ps reads 0.10 % low at code 32 and 0.24 % low
at code 63, the same as gear at 50 ps, which every earlier run used. So the oscillation
frequencies of dacsweep, startup and calib read low by this much, before and after the change. The
target count of 314 does not move: with the ratio at tt raised by 0.13 % for the error at 200 MHz
it comes to 313.9 against 313.6.
