cal_ctrl: a reference that stopped between windows left the oscillator on
=========================================================================

A scratch copy of the logic bench stopped clk_ref four cycles after the second count window
closed. 40 us later cal_ctrl still held code 24 with neg_en and lim_en high, done and fail low,
in WAIT, so the filter would have gone on oscillating into the IF path. The stop is detected by
ref_lost in the oscillator domain, but outside a window count_clear is high and holds that domain
in reset, so a stop in the start wait or in a settle wait was never seen.

The oscillator domain now has a watchdog of its own. clk_ref toggles a bit every cycle, the
oscillator domain synchronises it and counts its own edges since the last toggle, and after 63 edges
(157 ns at 400 MHz) with neg_en_q high it sets ref_stalled, which forces the outputs like
ref_lost. The watchdog is cleared only by reset and for one reference cycle at each start. The logic
bench now stops the reference in the start wait and in a settle wait as well as in both window
lengths, and the logic fault leaves neg_en without the override.
