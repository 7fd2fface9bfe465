`timescale 1ns / 1ps

// Start-up search of the bias DAC code. It raises neg_en and lim_en, counts the limited
// oscillation over a window of reference cycles at each trial code, and runs a successive
// approximation from the MSB that keeps a bit when the count does not exceed the target. The
// nearer of the result and its upper neighbour is kept, then the oscillator is switched off and
// done rises, or fail rises with the code back at 32 when the counts make no sense, the reference
// stops or the sequencer finds itself in a state it cannot reach. Once it has ended, only the
// first two stages of the cal_start synchroniser stay on the running reference clock.
module cal_ctrl #(
    // Waits from the settle bench: the frequency is within 0.01 % of its final value 650 ns after
    // the enable, and within 0.06 % 110 ns after a step of 16 codes, at tt and slow_cold.
    parameter int START_CYCLES = 32,
    parameter int SETTLE_CYCLES = 4
) (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        cal_start,
    input  logic        osc_clk,
    input  logic        win_long,
    input  logic [11:0] target,
    output logic [5:0]  code,
    output logic        neg_en,
    output logic        lim_en,
    output logic        done,
    output logic        fail
);

  localparam logic [5:0] CODE_RESET = 6'd32;
  localparam int SHORT_WINDOW = 64;
  localparam int LONG_WINDOW = 256;
  localparam int LONGEST_WAIT = (START_CYCLES > LONG_WINDOW) ? START_CYCLES :
                                (SETTLE_CYCLES > LONG_WINDOW) ? SETTLE_CYCLES : LONG_WINDOW;
  localparam int TIMER_BITS = $clog2(LONGEST_WAIT + 1);

  // Kept out of Yosys's FSM recoding, which would drop the illegal-state check as unreachable
  typedef enum logic [2:0] {
    BEGIN,
    WAIT,
    OPEN,
    WINDOW,
    READ,
    DECIDE,
    IDLE
  } state_t;

  (* fsm_encoding = "none" *)
  state_t                  state;
  logic [TIMER_BITS-1:0]   timer;
  logic                    final_count;
  logic [5:0]              result;
  logic [5:0]              trial_bit;
  logic [5:0]              code_q;
  logic                    neg_en_q, lim_en_q, done_q, fail_q;
  logic                    long_q;
  logic                    window;
  logic                    count_clear;
  logic [11:0]             count_at_result, count_before, count_above;

  // Reference clock gate
  // Only the first two stages of the cal_start synchroniser run on clk_ref itself. Everything else
  // is clocked through the gate, which reset and the search hold open, so the reference tree is
  // quiet once the search has ended. The gate also opens for one edge whenever start_last differs
  // from start_sync, so that a cal_start that falls and rises again in IDLE still gives a pulse.
  // rst_n opens it directly, so that the first reference edge in reset reaches the reset
  // synchroniser even in a simulation that starts with rst_n low.
  logic clk_gated;
  logic start_sync, start_last;

  cal_clock_gate gate (
      .clk   (clk_ref),
      .enable(state != IDLE || start_sync != start_last || !rst_n),
      .gclk  (clk_gated)
  );

  // Reset synchroniser
  // rst_n clears the reference domain at once, but its release reaches that domain only on a
  // clk_gated edge, so the recovery and removal of every reference flop are timed paths.
  logic rst_meta, ref_rst_n;

  always_ff @(posedge clk_gated or negedge rst_n)
    if (!rst_n) begin
      rst_meta <= 1'b0;
      ref_rst_n <= 1'b0;
    end else begin
      rst_meta <= 1'b1;
      ref_rst_n <= rst_meta;
    end

  // cal_start synchroniser
  logic start_meta;
  logic start_pulse;

  always_ff @(posedge clk_ref or negedge ref_rst_n)
    if (!ref_rst_n) begin
      start_meta <= 1'b0;
      start_sync <= 1'b0;
    end else begin
      start_meta <= cal_start;
      start_sync <= start_meta;
    end

  always_ff @(posedge clk_gated or negedge ref_rst_n)
    if (!ref_rst_n) start_last <= 1'b0;
    else start_last <= start_sync;

  assign start_pulse = start_sync & ~start_last;

  // Reference toggle, watched from the oscillator domain
  // It stops with the gate. The watchdog acts only while neg_en_q is high, which is never the case
  // in IDLE, and the next start clears it.
  logic ref_toggle;

  always_ff @(posedge clk_gated or negedge ref_rst_n)
    if (!ref_rst_n) ref_toggle <= 1'b0;
    else ref_toggle <= ~ref_toggle;

  // Oscillator domain
  // Every flop here is cleared by count_clear between windows, without osc_clk, so that an
  // oscillation that stopped during the last window cannot leave an old count or enable behind.
  // count_clear is set by reset as well, and it makes a clean reset edge here even when the
  // simulation starts with rst_n already low. Its release comes from a reference flop while the
  // window is shut, when every flop here already holds its reset value as its next state, so a
  // release close to an osc_clk edge cannot move any of them.
  logic        osc_rst_n;
  logic        window_meta, window_sync;
  logic [5:0]  count_low, count_high;
  logic        carry;
  logic [11:0] count;
  logic        ref_lost;

  assign osc_rst_n = ~count_clear;

  // The counter is split in two halves with a registered carry to keep the path short at
  // 400 MHz. The upper half lags by one osc_clk cycle, which the read delay covers.
  always_ff @(posedge osc_clk or negedge osc_rst_n)
    if (!osc_rst_n) begin
      window_meta <= 1'b0;
      window_sync <= 1'b0;
      count_low <= '0;
      count_high <= '0;
      carry <= 1'b0;
      ref_lost <= 1'b0;
    end else begin
      window_meta <= window;
      window_sync <= window_meta;
      if (window_sync) count_low <= count_low + 6'd1;
      carry <= window_sync & (&count_low);
      if (carry) count_high <= count_high + 6'd1;
      // A legal window holds at most 640 (short) or 2560 (long) edges at 400 MHz.
      if (count_high[4] & (count_high[5] | ~long_q)) ref_lost <= 1'b1;
    end

  assign count = {count_high, count_low};

  // Reference watchdog
  // A reference that stops outside a window leaves count_clear high, which holds ref_lost in
  // reset, so the oscillator domain also counts its own edges since the last reference toggle it
  // saw. 63 edges are 157 ns at 400 MHz, six reference cycles. Only reset and a new start clear
  // it. neg_en_q is static whenever the watchdog can fire, because its clock has stopped then.
  // watch_clear falls while ref_toggle may be high, so a release close to an osc_clk edge can only
  // make the synchroniser's first stage resolve late or leave since_toggle one count short.
  logic       watch_clear;
  logic       watch_rst_n;
  logic [1:0] toggle_sync;
  logic       toggle_last;
  logic [5:0] since_toggle;
  logic       ref_stalled;

  assign watch_rst_n = ~watch_clear;

  always_ff @(posedge osc_clk or negedge watch_rst_n)
    if (!watch_rst_n) begin
      toggle_sync <= '0;
      toggle_last <= 1'b0;
      since_toggle <= '0;
      ref_stalled <= 1'b0;
    end else begin
      toggle_sync <= {toggle_sync[0], ref_toggle};
      toggle_last <= toggle_sync[1];
      if (toggle_sync[1] != toggle_last) since_toggle <= '0;
      else if (!(&since_toggle)) since_toggle <= since_toggle + 6'd1;
      if ((&since_toggle) && neg_en_q) ref_stalled <= 1'b1;
    end

  // Back into the reference domain
  // The synchroniser is cleared at each start because it stays frozen at 1 while the gate is
  // shut after a stopped reference.
  logic lost_meta, lost_sync;

  always_ff @(posedge clk_gated or negedge ref_rst_n)
    if (!ref_rst_n) begin
      lost_meta <= 1'b0;
      lost_sync <= 1'b0;
    end else if (start_pulse) begin
      lost_meta <= 1'b0;
      lost_sync <= 1'b0;
    end else begin
      lost_meta <= ref_lost | ref_stalled;
      lost_sync <= lost_meta;
    end

  // Outputs
  // A stopped reference overrides the registers because they are clocked by it.
  logic ref_stopped;

  assign ref_stopped = ref_lost | ref_stalled;
  assign code = ref_stopped ? CODE_RESET : code_q;
  assign neg_en = neg_en_q & ~ref_stopped;
  assign lim_en = lim_en_q & ~ref_stopped;
  assign done = done_q & ~ref_stopped;
  assign fail = fail_q | ref_stopped;

  // Count checks
  logic too_low, accept;
  logic [5:0] result_next;

  assign too_low = count < {2'b00, target[11:2]};
  assign accept = count <= target;
  assign result_next = accept ? (result | trial_bit) : result;

  // Final choice
  // The SAR already counted result + 1 (its last rejected trial) and, for result 63, code 62
  // (the accepted trial before it). Only result 0 needs one more count.
  function automatic logic [11:0] distance(input logic [11:0] a, input logic [11:0] b);
    return (a > b) ? a - b : b - a;
  endfunction

  logic [5:0]  neighbour;
  logic [11:0] count_neighbour;
  logic [11:0] error_result, error_neighbour, error_kept, step;
  logic        take_neighbour;
  logic [5:0]  kept;
  logic        off_target;

  assign neighbour = (result == 6'd63) ? 6'd62 : result + 6'd1;
  assign count_neighbour = (result == 6'd63) ? count_before : count_above;
  assign error_result = distance(count_at_result, target);
  assign error_neighbour = distance(count_neighbour, target);
  assign step = distance(count_neighbour, count_at_result);
  assign take_neighbour = error_neighbour < error_result;
  assign kept = take_neighbour ? neighbour : result;
  assign error_kept = take_neighbour ? error_neighbour : error_result;
  // A step above 1/16 of the count is far beyond any DAC step. It means that the oscillation
  // collapsed for part of a window and left a count that is low but above a quarter of the
  // target, which would otherwise pass as a close result.
  assign off_target = (error_kept > step) ||
                      ((kept == 6'd0 || kept == 6'd63) && {error_kept, 1'b0} > {1'b0, step}) ||
                      (step > {4'd0, count_at_result[11:4]});

  // Sequencer check
  // trial_bit holds one bit from the start of a search to its end, so a state outside the enum or
  // an empty trial_bit outside idle means the flops were upset. Either one would let the search
  // run on for ever with the oscillator enabled, so both end it in fail.
  logic upset;

  assign upset = (state > IDLE) || (state != IDLE && trial_bit == '0);

  // Search sequencer
  always_ff @(posedge clk_gated or negedge ref_rst_n)
    if (!ref_rst_n) begin
      state <= BEGIN;
      timer <= '0;
      final_count <= 1'b0;
      result <= '0;
      trial_bit <= '0;
      code_q <= CODE_RESET;
      neg_en_q <= 1'b0;
      lim_en_q <= 1'b0;
      done_q <= 1'b0;
      fail_q <= 1'b0;
      long_q <= 1'b0;
      window <= 1'b0;
      count_clear <= 1'b1;
      count_at_result <= '0;
      count_before <= '0;
      count_above <= '0;
    end else if (start_pulse || state == BEGIN) begin
      state <= WAIT;
      timer <= TIMER_BITS'(START_CYCLES - 1);
      final_count <= 1'b0;
      result <= '0;
      trial_bit <= 6'b100000;
      code_q <= CODE_RESET;
      neg_en_q <= 1'b1;
      lim_en_q <= 1'b1;
      done_q <= 1'b0;
      fail_q <= 1'b0;
      long_q <= win_long;
      window <= 1'b0;
      count_clear <= 1'b1;
    end else if (lost_sync || upset) begin
      state <= IDLE;
      code_q <= CODE_RESET;
      neg_en_q <= 1'b0;
      lim_en_q <= 1'b0;
      done_q <= 1'b0;
      fail_q <= 1'b1;
      window <= 1'b0;
      count_clear <= 1'b1;
    end else begin
      case (state)
        WAIT:
          if (timer == 0) begin
            count_clear <= 1'b0;
            state <= OPEN;
          end else begin
            timer <= timer - 1'b1;
          end

        OPEN: begin
          window <= 1'b1;
          timer <= TIMER_BITS'(long_q ? LONG_WINDOW - 1 : SHORT_WINDOW - 1);
          state <= WINDOW;
        end

        // The count is taken two reference cycles after the window closes, once the
        // synchroniser and the counter have stopped.
        WINDOW:
          if (timer == 0) begin
            window <= 1'b0;
            timer <= TIMER_BITS'(1);
            state <= READ;
          end else begin
            timer <= timer - 1'b1;
          end

        READ:
          if (timer != 0) begin
            timer <= timer - 1'b1;
          end else if (too_low) begin
            state <= IDLE;
            code_q <= CODE_RESET;
            neg_en_q <= 1'b0;
            lim_en_q <= 1'b0;
            fail_q <= 1'b1;
            count_clear <= 1'b1;
          end else if (final_count) begin
            count_at_result <= count;
            count_clear <= 1'b1;
            state <= DECIDE;
          end else begin
            if (accept) begin
              count_before <= count_at_result;
              count_at_result <= count;
            end else begin
              count_above <= count;
            end
            result <= result_next;
            count_clear <= 1'b1;
            timer <= TIMER_BITS'(SETTLE_CYCLES - 1);
            if (!trial_bit[0]) begin
              trial_bit <= trial_bit >> 1;
              code_q <= result_next | (trial_bit >> 1);
              state <= WAIT;
            end else if (result_next == 6'd0) begin
              code_q <= 6'd0;
              final_count <= 1'b1;
              state <= WAIT;
            end else begin
              state <= DECIDE;
            end
          end

        DECIDE: begin
          state <= IDLE;
          neg_en_q <= 1'b0;
          lim_en_q <= 1'b0;
          if (off_target) begin
            code_q <= CODE_RESET;
            fail_q <= 1'b1;
          end else begin
            code_q <= kept;
            done_q <= 1'b1;
          end
        end

        default: ;
      endcase
    end

  // Watchdog clear, one reference cycle at each start
  always_ff @(posedge clk_gated or negedge ref_rst_n)
    if (!ref_rst_n) watch_clear <= 1'b1;
    else watch_clear <= start_pulse || state == BEGIN;

endmodule

// Latch-based clock gate, kept apart so that a flow can map it to the library's own cell
module cal_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gclk
);

  logic enable_latched;

  always_latch
    if (!clk) enable_latched = enable;

  assign gclk = clk & enable_latched;

endmodule
