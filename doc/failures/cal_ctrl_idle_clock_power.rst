cal_ctrl: the free-running reference clock tree draws 40 uW in filter mode
==========================================================================

Before the power bench counted cal_ctrl, its filter-mode share was put at 5 to 10 uW, for the few
flops that stay on clk_ref when the search has ended. The power bench now takes the stock flow to
its clock tree, simulates the cell netlist at rest in Icarus and reads its power in OpenROAD. At
tt it gives 49.2 uW, which brings p_uw from 369.0 to 418.1 uW against 450 uW (power bench, tt,
design run before its commit, extracted core). Of the 49.2 uW, 40.7 uW is the clock tree. CTS
gives clk_ref eleven sg13g2_buf_8 ahead of the clock gate: the root, a branch of three for the six
flops that stay on clk_ref, and five delay buffers with which it balances that branch against the
gated tree. All eleven switch at 40 MHz whatever the search does. The flops add 8.2 uW and the
clock gate 0.6 uW.

Two cross-checks were made. The routed design of a full flow run, with its SPEF and the same
activity, gave 48.7 uW (design run, tt Liberty). In ngspice design decks (tt, kit transistor
netlists, ideal 40 MHz input with 100 ps edges), one sg13g2_buf_8 into 20 fF drew 60 fJ a cycle
beyond its load, against about 73 fJ for each clock buffer in the bench's OpenROAD figures, and
one sg13g2_dfrbpq_1 with D, Q and RESET_B high drew 19 fJ a cycle, against 32 fJ from the
Liberty's conditional energies. The Liberty's figures are the higher, so the bench errs on the
safe side.

OpenROAD adds every internal_power group of an input pin, and the kit's flops carry a group
without a condition on CLK beside the conditional ones, so the clock pin's power came out twice.
The bench drops those default groups from its copy of the Liberty, and a unit test holds one
flop's figure to the table's value.

One attempt to remove the delay buffers was made: ``-delay_buffer_derate 0`` in ``CTS_ARGS`` left
all five in place, because the balancing across the clock gate does not follow that option. It
was taken out again. Smaller buffers on the clk_ref tree, or flops of their own outside the
balancing, have not been tried. The power row holds as it stands.
