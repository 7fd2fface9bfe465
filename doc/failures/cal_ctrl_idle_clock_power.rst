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
and p_uw read 391.8 uW at tt. The clock tree still drew 14.4 uW of the 22.8 uW.

Two flops on the running reference
----------------------------------

With the new n1 stack and DAC the analog part reads 423.0 uW, and p_uw came to 445.9 uW (power
bench, tt, extracted core, 6015b14). Of the six flops that stayed on clk_ref, only the cal_start
synchroniser has to see the reference in IDLE, because a start can come at any time. The other
four now run on clk_gated:

- The reset synchroniser only has work after rst_n falls, and reset holds state at BEGIN, which
  opens the gate. rst_n also opens the gate directly, so that a simulation that starts with rst_n
  low still clocks the synchroniser at the first reference edge.
- ref_toggle feeds the watchdog, which can only fire while neg_en_q is high. That is never the case
  in IDLE, and the next start clears the watchdog with watch_clear.
- start_last must follow start_sync in IDLE, or a cal_start that falls and rises again there would
  give no pulse. The gate opens for one edge whenever the two differ. In IDLE that edge moves
  start_last and ref_toggle, and every other flop keeps its value. The logic bench has a case for
  it, which fails when the gate is enabled by the pulse alone.

The search up to done is unchanged. The logic bench, with the new case, and the reset test print
the same lines on the RTL of 6015b14 as on the new one, cycle counts included. In a logic-only ngspice run with d_cosim on the stimulus of
``benches/calib_loop.inc`` (tt models, a free 5.014 ns osc_clk, 14 us; design deck), the outputs of
both versions changed at the same instants: neg_en at 110.2 ns, the first decision at 2.585 us, and
fail at 13.26 us, after the search had run down to code 0 on a clock that does not follow the code.

CTS still balanced the few running flops against the gated tree (CTS-0033) with six delay buffers.
``-no_insertion_delay`` turns that off. The running flops then clock 0.89 ns ahead of the gated
ones at the slow corner (flow bench, last step below), and repair_timing mends the resulting hold
misses with two or three buffers on data paths, which are quiet at rest. ORFS builds its own CTS arguments unless ``CTS_ARGS`` is
set, so ``flow/config.mk`` now writes them all out. Each step was measured with the power bench's
logic part (the flow to its clock tree, tt Liberty) and the flow bench's script (worst of slow and
fast with the 5 % derate), in design runs. Every run had no routing violation and met osc_clk at
400 MHz.

.. list-table::
   :header-rows: 1

   * - Step
     - cal_ctrl at rest
     - Clock buffers on clk_ref
     - Setup, hold, recovery, removal slack
   * - 6015b14
     - 22.85 uW
     - twelve sg13g2_buf_2, six of them delay buffers
     - 0.588, 0.071, 22.66, 0.164 ns
   * - reset synchroniser and ref_toggle behind the gate
     - 16.71 uW
     - twelve sg13g2_buf_2, six of them delay buffers
     - 0.581, 0.073, 23.08, 0.201 ns
   * - ``-no_insertion_delay`` on the RTL of 6015b14
     - 15.55 uW
     - three sg13g2_buf_2
     - 0.574, 0.072, 22.80, 0.128 ns
   * - both
     - 8.68 uW
     - three sg13g2_buf_2
     - 0.589, 0.068, 22.53, 0.187 ns
   * - start_last behind the gate as well
     - 7.61 uW
     - three sg13g2_buf_2 and a dummy load
     - 0.581, 0.075, 23.00, 0.205 ns
   * - ``-dont_use_dummy_load``
     - 7.00 uW
     - three sg13g2_buf_2
     - 0.581, 0.075, 23.01, 0.205 ns
   * - ``-root_buf`` and ``-sink_clustering_buffer`` sg13g2_buf_1
     - 5.98 uW
     - three sg13g2_buf_1
     - 0.574, 0.077, 22.91, 0.200 ns

The flow keeps the last step. A sink cluster diameter of 150 um, tried on the step with start_last
behind the gate, left the reference tree as it was (7.61 uW, design run). CTS builds at least one
level below its root, and the three sinks lie apart (the two flops by the clk_ref and cal_start
pins, the gate among the gated flops), so the reference keeps a root and two leaf buffers. Of the
5.98 uW they draw 3.45 uW, the two flops 1.69 uW, the gate 0.63 uW and leakage 0.20 uW. A second
sg13g2_lgcp_1 with its enable held high in front of the running flops was not tried, because with
the balancing off there are no delay buffers left for it to save.

The power bench now reads logic_uw 5.98 uW and p_uw 429.0 uW, and the flow bench 0.574 ns of setup,
0.077 ns of hold, 22.91 ns of recovery and 0.200 ns of removal slack, with no routing violation and
osc_clk at 400 MHz (``signoff sim`` of power at tt, and of flow, logic and reset, b6abf27). The
logic bench ran 60 checks and the reset test 35, without a failure.
