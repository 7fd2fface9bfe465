cal_ctrl: the free-running reference clock tree drew 40 uW in filter mode
=========================================================================

Before the power bench counted cal_ctrl, its filter-mode share was put at 5 to 10 uW, for the few
flops that stay on clk_ref when the search has ended. The power bench now takes the stock flow to
its clock tree, simulates the cell netlist at rest in Icarus and reads its power in OpenROAD. With
the flow as it stood, it gave 49.2 uW at tt, which brought p_uw from 369.0 to 418.1 uW against
450 uW (power bench, tt, design run, extracted core). Of the 49.2 uW, 40.7 uW was the clock tree.
CTS gave clk_ref eleven sg13g2_buf_8 ahead of the clock gate: the root, a branch of three for the
six flops that stay on clk_ref, and five delay buffers with which it balances that branch against
the gated tree. All eleven switch at 40 MHz whatever the search does. The flops add 8.2 uW and
the clock gate 0.6 uW.

Two cross-checks were made on that flow. The routed design of a full flow run, with its SPEF and
the same activity, gave 48.7 uW (design run, tt Liberty). In ngspice design decks (tt, kit
transistor netlists, ideal 40 MHz input with 100 ps edges), one sg13g2_buf_8 into 20 fF drew
60 fJ a cycle beyond its load, against about 73 fJ for each clock buffer in the bench's OpenROAD
figures, and one sg13g2_dfrbpq_1 with D, Q and RESET_B high drew 19 fJ a cycle, against 32 fJ from
the Liberty's conditional energies. The Liberty's figures are the higher, so the bench errs on the
safe side.

OpenROAD adds every internal_power group of an input pin, and the kit's flops carry a group
without a condition on CLK beside the conditional ones, so the clock pin's power came out twice.
The bench drops those default groups from its copy of the Liberty, and a unit test holds one
flop's figure to the table's value.

Three changes to the clock tree were tried, each with the flow bench's script and the power
bench at tt (design runs):

.. list-table::
   :header-rows: 1

   * - CTS setting
     - Clock buffers on clk_ref
     - cal_ctrl at rest
     - Worst setup, hold, removal slack
   * - ``-delay_buffer_derate 0``
     - eleven sg13g2_buf_8, the five delay buffers still there
     - 49.2 uW
     - not run to the end
   * - ``CTS_BUF_LIST`` sg13g2_buf_2 and sg13g2_buf_4
     - eleven sg13g2_buf_4
     - 30.1 uW
     - 0.596, 0.074, 0.160 ns
   * - ``CTS_BUF_LIST`` sg13g2_buf_1 and sg13g2_buf_2
     - twelve sg13g2_buf_2
     - 22.8 uW
     - 0.588, 0.071, 0.164 ns

The balancing across the clock gate does not follow ``-delay_buffer_derate``, so that attempt was
dropped. The flow keeps the smallest buffers, with no routing violation and the 400 MHz clock met,
and p_uw reads 391.8 uW at tt. The clock tree still draws 14.4 uW of the 22.8 uW. Flops of their own
outside the balancing, or a reference tree without delay buffers, have not been tried.
