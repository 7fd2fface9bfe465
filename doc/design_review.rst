Design review
=============

The plan was reviewed before design work against the requirements and the plan alone,
and fixed wherever a failing case was shown. The first eight rows are those findings,
R1 to R8, under the numbers the plan's review gave them. The rows after them are cases from a second
reading of the plan and the specification, each checked against the design that was built. Each row
names the run that covers it. Runs are the project's own benches under ``signoff run`` or
``signoff sim`` on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The cross-coupled pair limits itself near 100 mV differential, where M1's fundamental gm falls
       and the oscillation runs 4 to 12% below the filter-mode centre, depending on margin, code and
       temperature, so one target cannot serve every corner.
     - blocks
     - amp_reg holds the tank near 10 mV a side through the triode device between the pair's
       sources. The limiter resolves that swing and the input switch opens in calibration.
     - startup prints the regulated swing at codes 0 and 63 (``amp_code0_mv``, ``amp_code63_mv``);
       dacsweep prints the smallest and largest swing over the 64 codes. The model bench measures
       the oscillation-to-filter ratio at eight codes at every corner and seed and prints it at
       codes 0, 32 and 63 (``ratio_0``, ``ratio_32``, ``ratio_63``); model_match checks the
       interpolated ratio at three more codes against the transistors (row model_match).
   * - R2
     - M2's current is pinned to J1, so any difference between the pair's PMOS sources and its tails
       flows into M1, in calibration only, and moves the oscillation about 2% per microampere.
     - blocks
     - The tails are cascoded mirrors of a reference held at the same drain voltage, with equal
       finger widths. The PMOS sources were too, until their cascodes went into triode in
       calibration at slow and moved the ratio; they are now plain mirrors behind a hard-on
       switch, 2.5% narrower for the tank's drain voltage. Sources and tails switch on and off
       together. The plan kept them on in filter mode; they are off now (second review, case 1).
     - fmode prints ``m1_shift_pct``, the largest change of M1's current between the modes at codes
       0, 32 and 63 (limit of the plan: 0.5%). Still open at the slow corners: in the CI run of
       7773e57 (schematic) it reads 0.21% at tt, 0.32% at fast, 2.13% at slow and 2.80% at
       slow_cold; with the switched sources it is at most 0.48% at code 63 and 1.05 to 4.09% at
       code 0 (``doc/failures/neg_gm_tail_balance.rst``).
   * - R3
     - With a 32-cycle window the loop's error adds to 3.2 to 3.8%.
     - risks main rows
     - 64-cycle windows on transistors, the ratio budget 1.0%.
     - calib prints the kept code, the centre step to its neighbour (``step_pct``) and the error,
       at the four corners (rows main_tt and main). The model bench runs the 256-cycle window on
       the model built from the same corner's transistor curves (rows centre, centre_mismatch and
       the stretch row centre_stretch).
   * - R4
     - At slow_cold n1 sits higher than planned, leaving M2 little headroom, and a DC-coupled
       follower's output falls to about 0.1 V.
     - risks slow_cold rows
     - vbp is a PTAT bias (an rppd carrying Iu), which holds V(t) - V(n1) at 0.33 to 0.39 V over
       codes and corners without the replica of the plan. The followers are AC-coupled.
     - fmode prints ``margin_mv``, the smallest Vds - Vdsat of M1, M2, J1 and J2 on both sides in
       both modes at codes 0, 32 and 63 (at least 25 mV).
   * - R5
     - A linear DAC cannot give a span of 2.2 with a 2.2% bottom step.
     - risks DAC rows
     - The DAC current lifts the source of one device of a weak-inversion pair through an rppd, so
       the bias rises about 2% per code.
     - dacsweep at four corners and eight seeds.
   * - R6
     - HD2 of each single-ended gyrator returns to n1 and adds to M1's HD3, and a large gm1/gm2
       starves gm2 and raises the slow corner's noise.
     - risks thd, noise
     - M1 in moderate inversion, n1 made linear with a cmim, Ct 0.94 pF a side.
     - thd at every corner, printing each side's HD2; noise at every corner.
   * - R7
     - The search can end at code 0 or 63 without fail, wrap the neighbour, tie on no oscillation,
       leave the filter oscillating when the reference stops, and ignore cal_start once gated.
     - minor
     - cal_ctrl holds the neighbour in range, fails at the ends beyond half a step, on a count under
       a quarter of the target, on a kept count more than a step away, when the two final counts
       differ by more than a sixteenth (a count taken while the oscillation was collapsing) and when
       the reference stops, and cal_start reopens the clock gate. A reference that stops outside
       a window is caught by a watchdog in the oscillator domain (63 of its edges without a
       reference toggle), because count_clear holds the counter there.
     - The logic bench (``benches/logic_tb.sv``, row logic_bench) runs every case on the model:
       targets at half the count of code 0 and twice that of code 63, no osc_clk, osc_clk stopping
       in a window and in a settle wait, clk_ref stopping in a short and a long window and in the
       start and settle waits, reset in a window, cal_start repeated after done and after fail,
       and normal searches with both window lengths, each count checked against the model. The
       reset test (``benches/reset_tb.sv``, row logic_reset) checks every output bit for X and Z.
       calib runs the normal search on transistors.
   * - R8
     - The trim search of the filter benches can land on another code than the loop, and the power
       bench read vdda only.
     - minor
     - Every filter bench prints the code it used (``trim_code``), calib prints the loop's code, and
       power sums vdda and vddd.
     - fmode, noise, thd, power and calib at each corner.
   * - S1
     - The plan kept the pair's tails and PMOS sources on in filter mode, against the requirement,
       adding 36 uW and noise that no row would catch.
     - blocks
     - Tails are switched off with neg_en by their cascodes and sources by their series switches;
       the capacitance that this changes lies inside the measured oscillation-to-filter ratio.
     - the project's row ``tails_off``: fmode prints ``tail_off_ua``, the current left in the tails
       and PMOS sources in filter mode at codes 0, 32 and 63 (at most 1 uA); power and noise at the
       trimmed code; fmode's ``m1_shift_pct``.
   * - S2
     - A peak detector on a 10 mV tank barely rectifies, so its own offset decides the amplitude.
     - blocks
     - Two resistor-loaded stages (gain about 14 at 200 MHz, a resistor ratio times a constant-gm
       bias) lift the swing to about 140 mV ahead of an AC-coupled max detector. They are on only in
       calibration.
     - the project's rows ``cal_swing_low`` and ``cal_swing_high`` and their mismatch rows: dacsweep
       prints the smallest and largest swing over the 64 codes (5 to 20 mV a side, the plan's 10 mV
       within a factor of two) at four corners and eight seeds; startup at every corner.
   * - S3
     - Counting can start before the oscillation settles after a code step, and a wrong kept code
       raises no fail.
     - risks main rows
     - cal_ctrl waits SETTLE_CYCLES after every code change, and fails when the kept count is more
       than one step from the target. The wait is 4 reference cycles (100 ns, counting opens one
       cycle later) from the settle bench, where the frequency is within 0.05 % of its final value
       43 to 124 ns after a step of 1 or 16 codes (tt and slow_cold, schematic).
     - the project's row ``search_fail``: calib prints cal_ctrl's ``fail`` at four corners and still
       measures the centre at the code left, so the main rows judge it too.
   * - S4
     - A target programmed per corner would hide the spread of the oscillation-to-filter ratio.
     - risks centre rows
     - One target constant per window, derived at tt without mismatch, is used unchanged at every
       corner and seed (``TARGET`` in the calib bench).
     - calib at four corners; the model bench will take the same constant.
   * - S5
     - The bias start-up row passes when the reference never starts, because it compares with its
       own final current.
     - risks bias_start
     - The bias bench compares with the working point of a separate operating-point run and prints
       no figure when the ramped reference does not reach it.
     - bias at four corners.
   * - R9
     - At one code the oscillation moved 1.66 times (code 0) to 1.90 times (code 63) from slow to
       fast, so 250 MHz at slow and 400 MHz at fast could not both be met.
     - blocks
     - The spread run separated the factors: supply 1.24 and process 1.18 at code 63, temperature
       1.07 (``doc/spread.md``). The converter's mirrors are cascoded so the exponent's current no
       longer follows the drain voltage of its unit, and the spread is 1.40 at code 0 and 1.46 at
       code 63 on the spread bench (schematic of e2e40f3).
     - ``make spread``; dacsweep at four corners and eight seeds (dac_low, dac_high, osc_ceiling).
       In the CI run of e79fd9a (extracted core) the range is 98.5 to 260.7 MHz at slow and 133.9 to
       372.4 MHz at fast, and every DAC row is met at the four corners.
   * - R10
     - The oscillation-to-filter ratio was 0.966 at tt and about 0.94 at slow, so one target put the
       search 3.05% high there. M1's current moved 2.1 to 2.8% between the modes at the slow
       corners.
     - blocks
     - n1 is cascoded (J1C), so g(n1) and its spread fall. On the schematic of e2e40f3 the ratio
       is 0.982, 0.980 and 0.956 at codes 0, 32 and 63 at tt and 0.980, 0.964 and 0.944 at slow,
       still 1.6% apart at most.
     - calib prints ``ratio`` beside ``centre_err_pct`` at every corner; fmode prints
       ``m1_shift_pct``. In the CI run of e79fd9a (extracted core) the ratio is 0.981, 0.959, 0.982
       and 0.977 at tt, slow, fast and slow_cold, and main reads 3.0% at slow, at its limit; the
       ratio's spread stayed open. Linear AC at the operating points of both modes traced the
       spread at slow to the neg_gm tails and PMOS cascodes, out of saturation in calibration
       there. With the PMOS cascodes turned into switches the model bench (CI run of 64c1c98,
       extracted core) reads the ratio within
       0.7% of tt at codes 0, 32 and 63 at every corner (``doc/failures/calib_ratio_tails_triode.rst``).
   * - R11
     - With the tank noise on, the envelope varies 22 to 30%, so amp_stable measured noise.
     - risks amp_stable
     - startup cuts the noise once the oscillation has grown and judges ``amp_ripple_pct`` on the
       quiet continuation; ``amp_ripple_noise_pct`` is the noise-on figure; a third run steps the
       code from 31 to 32 without noise and prints ``step_overshoot_pct`` and ``step_settle_ns``.
     - startup at every corner.
   * - R12
     - The regulated swing fell to 4.1 mV at slow_cold.
     - risks cal_swing_low
     - The detector's reference is a replica follower at a third of the detector's current
       density, so it follows the detector's temperature law. The swing is flat over the codes
       but still under 5 mV at slow_cold (``doc/failures/amp_reg_swing_slow_cold.rst``).
     - dacsweep's swing rows at four corners and eight seeds.
   * - R13
     - On five benches the operating point fell back to a transient one.
     - risks every AC row
     - In filter mode seven nodes of amp_reg were held only by leakage. Small switches now hold
       them, and 110 of 112 design operating points (7 codes, 2 modes, 2 input environments,
       4 corners) converge without the fallback (``doc/failures/amp_reg_filter_mode_float.rst``).
     - the logs of every bench. In the CI run of 8acb9cc (extracted core) fmode, noise, thd and
       6 of the model bench's 64 filter-mode operating points still fell back at slow_cold. The
       node was the limiter's input gate g1, held by leakage alone in filter mode; a weak keeper
       now ties it to x1 there (``doc/failures/limiter_g1_float.rst``).
   * - R14
     - The whole CI took about 100 minutes, calib at fast 94.
     - blocks
     - cal_ctrl's waits come from the settle bench (32 and 4 reference cycles, not 48 and 40), the
       dummy limiter is its input side alone, the loop and sweep decks run at reltol 1e-3, and
       dacsweep starts from a kick and steps every 80 ns (``doc/failures/calib_sim_time.rst``).
       The oscillating decks then run the trapezoidal rule at a 100 ps step ceiling, which halved
       their time, and no noise source sets breakpoints where the noise is off
       (``doc/failures/noise_breakpoints.rst``).
     - the bench-time table in ``doc/bench_times.md`` from the final CI run.
   * - R15
     - The loss at n1 lifts the filter-mode peak above zero susceptance by about 1/(2 Q Qs), so the
       ratio follows Q over the corners.
     - blocks
     - J1 is cascoded by J1C: g(n1) is 8.4 uS at tt and 10.5 uS at slow, Qs 15.0 and 12.9 (fmode,
       schematic of e2e40f3), short of the 6 uS aimed at.
     - fmode prints ``qs`` at the trim code. The loss term itself is 0.7 to 1.1% at every corner
       and code and moves by at most 0.3% between corners (design decks on the extracted core of
       b536aa7), so it shifts the ratio but does not spread it.
   * - R16
     - The preamplifier's gain fell from 9.5 at 93 MHz to 2.9 at 410 MHz, so the swing followed
       the code.
     - risks the ratio budget
     - The preamplifier has 160 uA tails in calibration and 5 kOhm loads: gain 15.5 at 93 MHz and
       12.9 at 450 MHz (AC, tt). The frequency moves by -0.10% per mV of swing at code 32 (tt).
     - dacsweep's swing rows; calib's ratio.
   * - R17
     - With the passives alone moving the frequency 1.40 times, the span must be at least 2.5.
     - risks dac_low at fast
     - The span is 2.65 to 2.77 at the four corners on the spread bench (schematic of e2e40f3).
     - dacsweep at four corners and eight seeds.
   * - R18
     - A 15 uA pair at 85 C gives too little gm for 260 MHz.
     - risks dac_high, startup_high
     - The pair's tails are three DAC units, so they scale with the code; the start-up margin at
       code 0 at slow is 1.37 on a design deck (two units gave 0.99, and the kicked oscillation
       died away, ``doc/failures/neg_gm_two_unit_tails.rst``).
     - startup prints ``margin63``, the pair's conductance over the tank's loss at code 63, at
       every corner, read through replicas so that it runs on the extracted core; 1.83 at tt, 1.43 at
       slow, 1.96 at fast and 1.74 at slow_cold in the CI run of 64c1c98
       (``doc/failures/startup_margin_probe.rst``).
   * - R19
     - The first plan's simulation budget of 7 minutes a corner was ten times too low.
     - blocks
     - Every bench is timed from its measured cost.
     - ``doc/bench_times.md``.
   * - R20
     - startup_low read 5.5 ps at every corner. The old measurement took the disabled limiter's low
       output at the enable as the first low event, and the limiter toggles on the tank's noise as
       soon as it is enabled, so the row was met by an artefact.
     - blocks startup_low
     - The start-up is timed on the tank: from the enable to the first time the differential
       envelope reaches 90 % of its settled (noiseless) value with osc_clk's edges matching the
       tank's cycles one for one from then on (``measure.start_time``). The margin is printed at
       code 0 as well as 63, and a row of our own (start_wait) holds cal_ctrl's 32-cycle start wait
       above the slower of the two codes (``doc/failures/limiter_noise_at_fast.rst``). In the CI run
       of aae8ea1 code 0 takes 11.5 to 427.5 ns and code 63 330 to 478 ns, and the wait leaves
       322 ns or more.
     - startup at every corner (rows startup_low, startup_high, start_wait); unit tests of the
       measurement with an idle lead-in, a lead-in of noise edges, both codes' orders and garbled
       records.
   * - R21
     - J1C left saturation at code 63 at slow and fast (margin_mv -35.7 and -7.7 mV), and g(n1) was
       7.3 to 10.2 uS against 6.
     - risks main and centre at corners
     - The n1 stack was rebuilt (f0ec020): M1 10u/0.2u lifts n1 about 0.1 V, the J1 family is wider
       with 1u cascodes, MD3 with a constant feed places J1's drain, the J2 family is twice as wide
       and vbp is about 0.13 V. margin_mv is 27 mV or more at every corner. The longer M2 lowered
       g(n1) only with a delay that lifted Q past 4.5, and J1 as one long device raised g(n1) by
       half, so g(n1) (6.6 to 11.1 uS) and M1's shift between the modes (up to 2.7 %) stay open
       (``doc/failures/active_inductor_j1_stack_headroom.rst``, ``neg_gm_tail_balance.rst``).
     - fmode's margin_mv, gn1_us and m1_shift_pct at every corner; the crossings
       (``doc/crossings.md``); ``signoff/pending`` (m1-shift, gn1-loss, crossings-m1-shift).
   * - R22
     - dac_step read 2.33 % at slow_cold and 2.24 % over the seeds against 2.5 %.
     - risks dac_step
     - Part of it was the measurement: after a carry the frequency overshoots for tens of
       nanoseconds, and dacsweep read from 24 ns into its slot. It now reads the frequency from
       36 ns of an 84 ns slot, where the settle bench puts the read error of the carry 31 to 32 at
       0.11 % or less (``doc/failures/dacsweep_read_window_cycles.rst``). The converter's shape
       (MB's and the gyrator's compression) was evened out with a constant pedestal and a small
       feedback copy into sx, and the steering switches were narrowed; the carries left are the
       bias lines' settling and the switches' kick (``doc/failures/bias_dac_step_shape.rst``).
       dacsweep prints step_code. The swing at slow_cold came from amp_reg's integrator offset
       (``doc/failures/amp_reg_swing_slow_cold.rst``). In the CI run of aae8ea1 dac_step reads 1.61
       to 1.72 % at the corners and 1.63 to 1.79 % over the seeds, and cal_swing_low 6.84 mV at
       slow_cold (8.7 mV or more elsewhere).
     - dacsweep at four corners and eight seeds (dac_step, dac_step_mismatch, cal_swing_low and
       its mismatch row).
   * - R23
     - rst_n cleared the reference domain directly and was released asynchronously to clk_ref, so a
       release inside a flop's removal window could leave READ cycling with neither done nor fail.
     - risks the search on silicon
     - A two-flop synchroniser on clk_ref (asynchronous assert, synchronous release) resets every
       flop of the reference domain; an upset state or an empty trial bit outside idle raises fail.
       rst_n is a false path in the SDC, and recovery and removal are timed on the synchronised net
       (``doc/failures/cal_ctrl_reset_release.rst``).
     - logic bench (reset released at ten phases of clk_ref, each ending in done; an upset state
       and a lost trial bit ending in fail); reset test; rows flow_recovery and flow_removal.
   * - R24
     - centre was printed even when the model's search ended in fail, whose code 32 can lie within a
       step of 200 MHz.
     - risks centre and centre_mismatch
     - Rows of our own on the model's fail flag.
     - model bench at every corner and seed (rows model_fail, model_fail_mismatch).
   * - R25
     - The kit's LU.b flags an N+ shape only when no part of it lies within 20 um of a tie, where
       the specification asks it of every part.
     - leaves a part of the specification unbuilt
     - ``tools/tie_distance.py`` measures on the drawn core the largest distance from any part of N+
       outside an N-well to the nearest substrate tie. The wide-metal spacing, which the kit's deck
       checks with the specification's numbers, stays listed as not built.
     - row latchup_tie in ``signoff/core.toml``; ``signoff/pending`` (kit-rules-script).
   * - R26
     - The datasheet did not state gain, noise figure, impedances, compression, intercept,
       rejection or group delay.
     - the datasheet misses what a receiver designer asks first
     - Design runs at tt (``make receiver``: ``benches/receiver.sp``, ``benches/receiver_tones.sp``
       with ``benches/receiver_post.py`` and its tests) and calib's gain at the kept code at every
       corner. The gain is not raised in the second-order IP.
     - the datasheet's receiver section, each figure with its run.
   * - R27
     - CI took 56 to 57 minutes, with calib at fast at 34.8 of its 35 minutes.
     - blocks the next version
     - calib's loop at chgtol 1e-13 with the tank noise cut at 0.5 us, the oscillating decks at a
       150 ps step ceiling (their frequencies read low by about (2 pi f h)^2/12, 0.3 % at 200 MHz,
       common to every corner and taken into the target counts), startup's runs at 1.5 us with a
       997.3 ps noise sample, the model's filter sweeps at 100 points a decade, thd at 20 ps and
       fmode's ring-downs at 50 ps. Each lever is recorded with the figures it moved in
       ``doc/bench_times.md``. The CI run of aae8ea1 took 31.6 minutes, its spec stage 202
       CPU-minutes (calib 11.9 to 13.1 minutes a corner, startup 4.8 to 5.1, dacsweep 5.9 to 6.7,
       still over 6 in 11 of its 12 runs: ``signoff/pending``, dacsweep-minutes).
     - the bench-time table of the final CI run.
   * - R28
     - Mismatch seed 7's ratio was 1.1 to 1.6 % under tt's, and the device behind it was unknown.
     - risks centre_mismatch
     - ``make mismatch-split`` reran the seed with the MOS mismatch on one block, then one device,
       at a time: MD1, the j1 line's reference diode in dac_conv, carries about 1.2 % of it. J1 and
       the neg_gm tails follow MD1 while J2 and the neg_gm sources do not, and one sigma of MD1
       moves the ratio 0.55 to 0.7 %. The fix (the sources taken from the tails' own line) changes
       neg_gm, dac_conv and the core's layout and is not built
       (``doc/failures/dac_conv_j1_reference_mismatch.rst``).
     - model bench over eight seeds; ``signoff/pending`` (ratio-spread).
   * - R29
     - The power row left cal_ctrl out, and core_power, on ideal bias with an unloaded tank, could
       hardly fail.
     - minor
     - The power bench takes cal_ctrl through the stock flow to its clock tree, simulates the cell
       netlist at rest in Icarus and adds OpenROAD's power. cal_ctrl at rest was 49 uW on the first
       such run; the reference domain now runs behind the clock gate but for the two start flops,
       and CTS no longer balances the idle branch, which leaves about 6 uW
       (``doc/failures/cal_ctrl_idle_clock_power.rst``). signoff/core.toml holds a row that the
       layout can break: core_margin, the start-up margin at code 63 of the extracted core alone on
       the top's calibration bias (``make core-bias``), at least 1.85.
     - power at tt; core_margin at every corner in ``signoff/core.toml``.
   * - R30
     - The datasheet did not say that the kept code holds only at the supply and temperature of the
       search.
     - minor
     - The calibration sequence says so and asks for a new search after either moves.
     - no run; the datasheet's text.
