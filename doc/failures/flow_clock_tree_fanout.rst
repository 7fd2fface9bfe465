flow: the gated clock's root buffer drove twice the library's fanout
====================================================================

With CTS_BUF_DISTANCE at 100 um, the clock tree builder left the root buffer of the gated
reference clock driving 16 loads, against the Liberty fanout limit of 8, in the stock flow run of
cal_ctrl (flow bench, run by hand). At 50 um it drives two. The first runs also took 12.4 minutes
on two cores, with the platform's own routing tracks and ABC's speed script; the tracks at 0.48 um
by 0.42 um on Metal1 to Metal5 with a global-routing layer adjustment of 0.3, and ABC mapping for
area (1445 cells in place of 1818), brought a run to 3.6 minutes. The two changes were made
together, so their shares of the gain are not known.

slang names the clock-gate module cal_clock_gate$cal_ctrl.gate, so the hook that maps it to
sg13g2_lgcp_1 (flow/clock_gate.tcl) first gives the cell its own name back, and stops unless
exactly one sg13g2_lgcp_1 results.
