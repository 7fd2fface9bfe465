flow: the gated clock's root buffer drove twice the library's fanout
====================================================================

With CTS_BUF_DISTANCE at 100 um, the clock tree builder left the root buffer of the gated
reference clock driving 16 loads, against the Liberty fanout limit of 8. This was seen in runs of
the flow bench by hand on two cores while it was written, before 8acb9cc. At 50 um the root buffer
drives two. Those first runs also took 12.4 minutes, with the platform's own routing tracks and
ABC's speed script. The tracks at 0.48 um by 0.42 um on Metal1 to Metal5 with a global-routing
layer adjustment of 0.3, and ABC mapping for area (1445 cells in place of 1818), brought a run to
3.6 minutes. The two changes were made together, so their shares of the gain are not known.

slang names the clock-gate module cal_clock_gate$cal_ctrl.gate, so the hook that maps it to
sg13g2_lgcp_1 (flow/clock_gate.tcl) first gives the cell its own name back, and stops unless
exactly one sg13g2_lgcp_1 results.
