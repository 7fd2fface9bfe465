startup: the start-up time was read from the limiter's idle level
=================================================================

startup_low read 0.004 ns at fast in the CI run of 7773e57 (schematic) and 0.0054 to 0.0056 ns at
every corner in the CI run of 64c1c98 (extracted core). The measurement then counted rail-to-rail
cycles of osc_clk and took the disabled limiter's low output at the enable as the first low level,
so any first rising edge within three periods of the enable gave the first sample after it. The
limiter can also swing rail to rail on the tank's noise as soon as it is enabled (about 2 mV peak to
peak differential at fast), so osc_clk alone says nothing about the growth, and the row was met by
the measurement rather than by the circuit.

The bench now times the growth on the tank. The start-up time runs from the enable to the first
time the differential envelope (half the peak-to-peak of each pair of half cycles) reaches 90 % of
its settled value, counted only after the last tank cycle in which osc_clk does not hold exactly
one rising and one falling edge. Nothing is seeded at the enable. The settled value is the mean
amplitude over the noiseless last 300 ns of the 1.5 us start, the window that amp_stable reads. The
same runs give t_code0_ns and t_code63_ns, and the bench prints the start-up margin at both codes.

``signoff sim`` of startup at each corner (extracted core) gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - t_code0_ns
     - t_code63_ns
     - margin0
     - margin63
     - start_wait_margin_ns
   * - tt
     - 30.2
     - 325.8
     - 1.39
     - 1.83
     - 474.2
   * - slow
     - 41.2
     - 254.1
     - 1.36
     - 1.43
     - 545.9
   * - fast
     - 19.1
     - 347.9
     - 1.43
     - 1.96
     - 452.1
   * - slow_cold
     - 23.6
     - 359.5
     - 1.35
     - 1.74
     - 440.5

The enable itself steps the tank by a few millivolts, and at code 0 the envelope reaches 90 % within
20 to 41 ns. At code 63 it gets there even sooner and then overshoots to about twelve times its
settled swing before the regulator pulls it back. While the swing collapses, osc_clk stays low for
about 15 ns (322 to 340 ns after the start at tt, with the tank still at 60 to 175 mV peak to peak),
so the start moves past that stretch, and code 63 sets the figure at every corner.

cal_ctrl opens its first count window START_CYCLES (32) reference cycles of 25 ns after it raises
the enables. The bench reads START_CYCLES from rtl/cal_ctrl.sv and prints start_wait_margin_ns, the
800 ns less the slower of the two codes, and the row start_wait holds it at zero or more at every
corner. The search starts at code 32, between the two.
