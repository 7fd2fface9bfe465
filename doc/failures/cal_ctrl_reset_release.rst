cal_ctrl: asynchronous reset release could leave the search running for ever
==========================================================================

Up to ca4f967, ``rst_n`` cleared the reference-domain flops of cal_ctrl directly and was released
with no relation to clk_ref, while the SDC timed it as an ordinary input. A release inside one
flop's removal window can leave that flop in reset while its neighbours take the first step of the
search. If ``state`` moves to WAIT while ``trial_bit`` stays at zero, every READ shifts nothing,
``trial_bit[0]`` never rises, and the search cycles through its windows with neg_en and lim_en
high and neither done nor fail. The logic bench reproduces this on the old RTL by clearing
``trial_bit`` at the first edge after reset: the run reached its 4096-cycle limit with neg_en and
lim_en still high.

The fix has three parts. A two-flop synchroniser on clk_ref asserts ``ref_rst_n`` with ``rst_n``
and releases it on a clk_ref edge, and every reference-domain flop is cleared by it, so recovery
and removal become timed paths (flow bench, ``recovery_slack_ns`` and ``removal_slack_ns``), and
``rst_n`` is a false path in the SDC. ``trial_bit`` now keeps its last bit to the end of a search,
so an empty ``trial_bit`` outside IDLE, or a state outside the enum, raises fail with code 32 and
the enables low. The oscillator domain keeps its clears from ``count_clear`` and ``watch_clear``,
which are released from reference flops while no window is open. Every oscillator flop then
already has its reset value as its next value, and ``since_toggle`` can be off by one count at
most, so a release close to an osc_clk edge does no harm there.

Yosys extracts and recodes ``state`` as an FSM by default, and it then drops the comparison with
the unused encoding 7 as unreachable. The state register carries ``fsm_encoding = "none"`` so that
the check survives synthesis. In the routed netlist of the flow run made for this change (design
run, before its commit), ``state`` is three flops.

The synchroniser delays the start of the search by two reference cycles. In a logic-only ngspice
run with d_cosim and the stimulus of ``benches/calib_loop.inc`` (reset released at 50 ns through
100 Ohm, clk_ref through a kit buffer, tt models, a free 200 MHz osc_clk; design deck), neg_en rose
at 110.2 ns against 60.2 ns before, and the first decision moved from 2.535 us to 2.585 us.

Since 32300a9 the synchroniser is clocked through the clock gate, which reset holds open
(``doc/failures/cal_ctrl_idle_clock_power.rst``).
