amp_reg: the swing overshoots after enable
==========================================

In the startup bench's records of the CI run of 7773e57 (schematic), read per 100 ns window, the
swing rises to roughly 20 to 115 mV a side in the first 400 to 500 ns after enable, at every corner
and at codes 0 and 63, before the regulator brings it to its settled 4.7 to 13.1 mV. The gyrator is
not linear at 100 mV, so the search counts only after its start wait. In the settle bench (design
runs at tt and slow_cold, schematic, started by a kick) the frequency is within 0.05 % of its settled
value 555 to 575 ns after enable, and cal_ctrl's start wait of 32 reference cycles (800 ns) covers it.

Not fixed yet, and judged by no row. The likely cause, not yet shown by a run, is the integrator's
start value, which lets the negative conductance run at full strength until deg has moved.

On the current design (CI run of aae8ea1, extracted core, startup bench, which now prints these
figures) the swing still rises to 7.2 to 8.4 times its settled value at code 0 and 9.3 to 12.6 times
at code 63 (about 60 to 120 mV a side), and stays above twice its settled value until 377 to 503 ns
after the enable (start_decay_ns0 and start_decay_ns63), which leaves 297 ns or more of cal_ctrl's
800 ns start wait (start_decay_margin_ns). How long the frequency then takes to come within 0.05 %
of its settled value was not rerun on this design. Still not fixed, and judged by no row
(signoff/pending, start-overshoot).
