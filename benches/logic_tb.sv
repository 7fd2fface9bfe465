`timescale 1ns / 1fs

// Self-checking bench of cal_ctrl around bpf_model
module logic_tb;

  localparam real REF_HALF_PERIOD_NS = 12.5;
  localparam real REF_PERIOD_S = 25.0e-9;
  localparam int SEARCH_LIMIT = 4096;
  localparam int LOST_LIMIT = 1600;
  localparam logic [5:0] CODE_RESET = 6'd32;

  logic        clk_ref = 1'b0;
  logic        rst_n = 1'b0;
  logic        cal_start = 1'b0;
  logic        win_long = 1'b0;
  logic [11:0] target = '0;
  logic        quench = 1'b0;
  logic        osc_clk;
  logic [5:0]  code;
  logic        neg_en, lim_en, done, fail;

  bit          ref_running = 1'b1;
  int          target_codes[12] = '{0, 3, 9, 16, 24, 30, 31, 39, 47, 55, 61, 62};
  real         target_shares[3] = '{0.2, 0.5, 0.8};
  // ns after a rising edge of clk_ref, two of them within 100 ps of an edge
  real         release_offsets[10] = '{0.0, 0.05, 3.1, 6.25, 9.4, 12.45, 15.6, 18.75, 21.9, 24.95};
  int          checks = 0;
  int          failures = 0;

  cal_ctrl dut (
      .clk_ref  (clk_ref),
      .rst_n    (rst_n),
      .cal_start(cal_start),
      .osc_clk  (osc_clk),
      .win_long (win_long),
      .target   (target),
      .code     (code),
      .neg_en   (neg_en),
      .lim_en   (lim_en),
      .done     (done),
      .fail     (fail)
  );

  bpf_model bpf (
      .code   (code),
      .neg_en (neg_en),
      .lim_en (lim_en),
      .quench (quench),
      .osc_clk(osc_clk)
  );

  // Reference, which a case can stop at either level
  initial
    forever begin
      #(REF_HALF_PERIOD_NS);
      if (ref_running) clk_ref = ~clk_ref;
    end

  // Representative curve
  // The step eases from 2.0 % a code at code 0 to 1.2 % at code 63, and the centre runs from
  // 115 MHz to 315 MHz. We write it out and load it through the model's own file reader.
  function automatic real curve_centre_hz(input int c);
    return 115.0e6 * $exp(0.020 * c - 0.008 * c * c / 126.0);
  endfunction

  task automatic write_curves(input string path);
    int fd;
    fd = $fopen(path, "w");
    if (fd == 0) begin
      $display("logic error: cannot write %s", path);
      $fatal(0);
    end
    for (int c = 0; c < 64; c++)
      $fdisplay(fd, "%0d %e %e %e", c, curve_centre_hz(c), 2.9 + 0.2 * c / 63.0,
                0.985 - 0.01 * c / 63.0);
    $fclose(fd);
  endtask

  // Expected counts
  function automatic real window_s(input bit long_window);
    return (long_window ? 256 : 64) * REF_PERIOD_S;
  endfunction

  function automatic real expected_count(input int c, input bit long_window);
    return bpf.fosc_hz(c) * window_s(long_window);
  endfunction

  function automatic real distance(input int c, input int target_count, input bit long_window);
    real error;
    error = expected_count(c, long_window) - target_count;
    return (error < 0.0) ? -error : error;
  endfunction

  function automatic int nearest_code(input int target_count, input bit long_window);
    int best = 0;
    for (int c = 1; c < 64; c++)
      if (distance(c, target_count, long_window) < distance(best, target_count, long_window))
        best = c;
    return best;
  endfunction

  function automatic int target_between(input int c, input real fraction, input bit long_window);
    real low, high;
    low = expected_count(c, long_window);
    high = expected_count(c + 1, long_window);
    return $rtoi(low + fraction * (high - low) + 0.5);
  endfunction

  // Checks
  task automatic check(input bit pass, input string text);
    checks++;
    if (!pass) failures++;
    $display("%s %s", pass ? "pass" : "FAIL", text);
  endtask

  function automatic string outputs();
    return $sformatf("code %0d done %b fail %b neg_en %b lim_en %b", code, done, fail, neg_en,
                     lim_en);
  endfunction

  function automatic bit ended_in_fail();
    return fail === 1'b1 && done === 1'b0 && code === CODE_RESET && neg_en === 1'b0 &&
           lim_en === 1'b0;
  endfunction

  // The search keeps the better of two quantised counts, each the floor or the ceiling of its
  // expected count, so the neighbour of the nearest code can win only when the two expected
  // distances are less than one count apart.
  function automatic bit ended_near(input int target_count, input bit long_window);
    int best;
    best = nearest_code(target_count, long_window);
    if (done !== 1'b1 || fail !== 1'b0 || neg_en !== 1'b0 || lim_en !== 1'b0) return 1'b0;
    if ($isunknown(code)) return 1'b0;
    if (code == best) return 1'b1;
    return (code == best + 1 || code + 1 == best) &&
           distance(code, target_count, long_window) -
               distance(best, target_count, long_window) < 1.0;
  endfunction

  function automatic string window_name(input bit long_window);
    if (long_window) return "long";
    return "short";
  endfunction

  function automatic string level_name(input bit level);
    if (level) return "high";
    return "low";
  endfunction

  // Window counts
  // Every count of an undisturbed window must be the floor or the ceiling of the model frequency
  // times the window, read where the sequencer reads it.
  bit watch_counts = 1'b0;
  int counts_seen = 0;
  int counts_off = 0;

  always @(posedge clk_ref)
    if (watch_counts && dut.state == dut.READ && dut.timer == 0) begin
      real expected;
      expected = expected_count(dut.code_q, dut.long_q);
      counts_seen++;
      if (dut.count != $floor(expected) && dut.count != $ceil(expected)) begin
        counts_off++;
        $display("note count %0d at code %0d, %.2f expected", dut.count, dut.code_q, expected);
      end
    end

  // Sequencing
  task automatic start_search(input int target_count, input bit long_window);
    ref_running = 1'b1;
    target = 12'(target_count);
    win_long = long_window;
    rst_n = 1'b0;
    repeat (3) @(negedge clk_ref);
    rst_n = 1'b1;
  endtask

  // Reset released at a given phase of clk_ref
  task automatic release_at(input real offset, input int target_count);
    ref_running = 1'b1;
    target = 12'(target_count);
    win_long = 1'b0;
    rst_n = 1'b0;
    repeat (3) @(posedge clk_ref);
    #(offset);
    rst_n = 1'b1;
  endtask

  task automatic wait_end(output int cycles);
    cycles = 0;
    while (done !== 1'b1 && fail !== 1'b1 && cycles < SEARCH_LIMIT) begin
      @(posedge clk_ref);
      cycles++;
    end
  endtask

  task automatic wait_window(input int number);
    repeat (number) @(posedge dut.window);
  endtask

  task automatic pulse_start();
    @(negedge clk_ref);
    cal_start = 1'b1;
    repeat (3) @(negedge clk_ref);
    cal_start = 1'b0;
  endtask

  // Reference stop, then the wait for fail
  // The wait is a count of reference periods in simulated time, because the reference itself is
  // stopped.
  task automatic halt_reference();
    int periods;
    ref_running = 1'b0;
    periods = 0;
    while (fail !== 1'b1 && periods < LOST_LIMIT) begin
      #(2 * REF_HALF_PERIOD_NS);
      periods++;
    end
    #(20 * REF_HALF_PERIOD_NS);
  endtask

  // Reference stopped in a window
  // The oscillator domain sees the window stay open and counts past any legal count.
  task automatic stop_reference(input bit long_window, input bit level);
    start_search(long_window ? 1257 : 314, long_window);
    wait_window(2);
    repeat (20) @(posedge clk_ref);
    if (!level) @(negedge clk_ref);
    #1;
    halt_reference();
    check(ended_in_fail() && !bpf.running,
          $sformatf("clk_ref stopped %s in a %s window: %s, oscillator %s",
                    level_name(level), window_name(long_window), outputs(),
                    bpf.running ? "running" : "stopped"));
  endtask

  // Reference stopped in a wait
  // Outside a window count_clear holds the counter, so only the oscillator domain's watchdog can
  // see the stop.
  task automatic stop_reference_waiting(input bit start_wait);
    string wait_name;
    if (start_wait) wait_name = "start";
    else wait_name = "settle";
    start_search(314, 1'b0);
    if (start_wait) begin
      repeat (12) @(posedge clk_ref);
    end else begin
      wait_window(2);
      @(negedge dut.window);
      repeat (4) @(posedge clk_ref);
    end
    #1;
    halt_reference();
    check(ended_in_fail() && !bpf.running,
          $sformatf("clk_ref stopped in the %s wait: %s, oscillator %s", wait_name, outputs(),
                    bpf.running ? "running" : "stopped"));
    ref_running = 1'b1;
  endtask

  // Cases
  initial begin
    string path;
    string error;
    int    cycles;
    int    clean_cycles;
    int    count_target;

    if (!$value$plusargs("curves=%s", path)) begin
      $display("logic error: no +curves=PATH given");
      $fatal(0);
    end
    write_curves(path);
    bpf.load(path, error);
    if (error != "") begin
      $display("model error: %s", error);
      $fatal(0);
    end

    // Searches across the range
    watch_counts = 1'b1;
    for (int long_window = 0; long_window < 2; long_window++) begin
      for (int i = 0; i < 12; i++) begin
        count_target = target_between(target_codes[i], target_shares[(i + long_window) % 3],
                                      long_window);
        start_search(count_target, long_window);
        wait_end(cycles);
        check(ended_near(count_target, long_window),
              $sformatf("%s window, target %0d: %s, nearest %0d, search %0d cycles",
                        window_name(long_window), count_target, outputs(),
                        nearest_code(count_target, long_window), cycles));
      end
    end

    // A third of a step beyond either end still keeps the end code. Only the long window is used
    // here, because the short window's step at code 0 is under four counts and the end rule's
    // half step is then lost in the quantisation of the two counts.
    count_target = target_between(0, -0.3, 1'b1);
    start_search(count_target, 1'b1);
    wait_end(cycles);
    check(ended_near(count_target, 1'b1) && code == 0,
          $sformatf("long window, target %0d below code 0: %s", count_target, outputs()));

    count_target = target_between(62, 1.3, 1'b1);
    start_search(count_target, 1'b1);
    wait_end(cycles);
    check(ended_near(count_target, 1'b1) && code == 63,
          $sformatf("long window, target %0d above code 63: %s", count_target, outputs()));

    // Targets out of range
    for (int long_window = 0; long_window < 2; long_window++) begin
      count_target = $rtoi(expected_count(0, long_window) / 2.0);
      start_search(count_target, long_window);
      wait_end(cycles);
      check(ended_in_fail(),
            $sformatf("%s window, target %0d at half the count of code 0: %s",
                      window_name(long_window), count_target, outputs()));

      count_target = $rtoi(expected_count(63, long_window) * 2.0);
      start_search(count_target, long_window);
      wait_end(cycles);
      check(ended_in_fail(),
            $sformatf("%s window, target %0d at twice the count of code 63: %s",
                      window_name(long_window), count_target, outputs()));
    end

    check(counts_off == 0 && counts_seen > 0,
          $sformatf("window counts: %0d of %0d off the floor or ceiling of the model count",
                    counts_off, counts_seen));
    watch_counts = 1'b0;

    // No oscillation at all
    quench = 1'b1;
    start_search(1257, 1'b1);
    wait_end(cycles);
    check(ended_in_fail(), $sformatf("no osc_clk: %s, after %0d cycles", outputs(), cycles));

    // A new search after a fail
    quench = 1'b0;
    count_target = 1257;
    pulse_start();
    wait_end(cycles);
    check(ended_near(count_target, 1'b1),
          $sformatf("cal_start after a fail, target %0d: %s, nearest %0d", count_target,
                    outputs(), nearest_code(count_target, 1'b1)));

    // Oscillation stops in the middle of a window
    start_search(1257, 1'b1);
    wait_window(3);
    repeat (128) @(posedge clk_ref);
    quench = 1'b1;
    wait_end(cycles);
    check(ended_in_fail(), $sformatf("osc_clk stopped in the third window: %s", outputs()));
    quench = 1'b0;

    // Oscillation stops while the code settles
    start_search(314, 1'b0);
    wait_window(2);
    @(negedge dut.window);
    repeat (2) @(posedge clk_ref);
    #1;
    quench = 1'b1;
    wait_end(cycles);
    check(ended_in_fail(), $sformatf("osc_clk stopped after the second window: %s", outputs()));
    quench = 1'b0;

    // Reference stops in a window
    stop_reference(1'b0, 1'b1);

    // The reference comes back and cal_start starts a new search
    ref_running = 1'b1;
    repeat (8) @(posedge clk_ref);
    count_target = 314;
    pulse_start();
    wait_end(cycles);
    check(ended_near(count_target, 1'b0),
          $sformatf("clk_ref back and cal_start, target %0d: %s, nearest %0d", count_target,
                    outputs(), nearest_code(count_target, 1'b0)));

    stop_reference(1'b1, 1'b0);

    // Reference stops between windows
    stop_reference_waiting(1'b1);
    stop_reference_waiting(1'b0);

    // Reset in the middle of a window
    count_target = 1400;
    start_search(count_target, 1'b1);
    wait_end(clean_cycles);
    start_search(count_target, 1'b1);
    wait_window(3);
    repeat (100) @(posedge clk_ref);
    #3.7;
    rst_n = 1'b0;
    #1;
    check(code === CODE_RESET && done === 1'b0 && fail === 1'b0 && neg_en === 1'b0 &&
              lim_en === 1'b0 && dut.count === 12'd0,
          $sformatf("reset in the third window: %s, count %0d", outputs(), dut.count));
    repeat (3) @(negedge clk_ref);
    rst_n = 1'b1;
    wait_end(cycles);
    check(ended_near(count_target, 1'b1) && cycles == clean_cycles,
          $sformatf("search after the reset, target %0d: %s, nearest %0d, %0d cycles, %0d clean",
                    count_target, outputs(), nearest_code(count_target, 1'b1), cycles,
                    clean_cycles));

    // Reset released at every phase of clk_ref
    // Without the synchroniser a release near an edge could upset the sequencer; with it, every
    // phase gives the same search, give or take the cycle that the release waits for.
    count_target = target_between(39, 0.5, 1'b0);
    for (int i = 0; i < $size(release_offsets); i++) begin
      release_at(release_offsets[i], count_target);
      wait_end(cycles);
      if (i == 0) clean_cycles = cycles;
      check(ended_near(count_target, 1'b0) && cycles >= clean_cycles - 1 &&
                cycles <= clean_cycles + 1,
            $sformatf("reset released %.2f ns after a clk_ref edge, target %0d: %s, %0d cycles",
                      release_offsets[i], count_target, outputs(), cycles));
    end

    // Upset sequencer
    // The flops are written from here, as a particle or a release in a removal window could leave
    // them. A state outside the enum, and a trial bit lost at the first edge after reset, must
    // both end in fail within two cycles rather than leave the oscillator running.
    start_search(count_target, 1'b0);
    wait_window(2);
    repeat (10) @(posedge clk_ref);
    #1;
    for (int i = 0; i < 3; i++) dut.state[i] = 1'b1;
    wait_end(cycles);
    check(ended_in_fail() && cycles <= 2,
          $sformatf("state 7 written in the second window: %s, after %0d cycles", outputs(),
                    cycles));

    start_search(count_target, 1'b0);
    @(posedge dut.neg_en_q);
    #1;
    dut.trial_bit = '0;
    wait_end(cycles);
    check(ended_in_fail() && cycles <= 2,
          $sformatf("trial bit cleared at the first edge after reset: %s, after %0d cycles",
                    outputs(), cycles));

    // cal_start again after done, with a new target and window
    count_target = target_between(45, 0.4, 1'b0);
    start_search(count_target, 1'b0);
    wait_end(cycles);
    check(ended_near(count_target, 1'b0),
          $sformatf("first search, target %0d: %s", count_target, outputs()));
    repeat (20) @(posedge clk_ref);
    count_target = target_between(12, 0.6, 1'b1);
    target = 12'(count_target);
    win_long = 1'b1;
    pulse_start();
    check(done === 1'b0 && fail === 1'b0 && neg_en === 1'b1 && lim_en === 1'b1,
          $sformatf("cal_start after done restarts: %s", outputs()));
    wait_end(cycles);
    check(ended_near(count_target, 1'b1),
          $sformatf("second search, target %0d: %s, nearest %0d", count_target, outputs(),
                    nearest_code(count_target, 1'b1)));

    // cal_start held high past done, then dropped and raised again in IDLE
    // Both edges come while the reference clock gate is shut, so only the gate's own opening on
    // a start_sync change lets the second rise through.
    count_target = target_between(20, 0.5, 1'b0);
    target = 12'(count_target);
    win_long = 1'b0;
    @(negedge clk_ref);
    cal_start = 1'b1;
    repeat (4) @(negedge clk_ref);
    wait_end(cycles);
    check(ended_near(count_target, 1'b0),
          $sformatf("search with cal_start held high, target %0d: %s", count_target, outputs()));
    repeat (20) @(negedge clk_ref);
    cal_start = 1'b0;
    repeat (10) @(negedge clk_ref);
    count_target = target_between(50, 0.5, 1'b0);
    target = 12'(count_target);
    cal_start = 1'b1;
    repeat (4) @(negedge clk_ref);
    check(done === 1'b0 && fail === 1'b0 && neg_en === 1'b1 && lim_en === 1'b1,
          $sformatf("cal_start dropped and raised in IDLE restarts: %s", outputs()));
    wait_end(cycles);
    check(ended_near(count_target, 1'b0),
          $sformatf("search after the second rise, target %0d: %s, nearest %0d", count_target,
                    outputs(), nearest_code(count_target, 1'b0)));
    cal_start = 1'b0;

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  // A stuck case ends the run rather than hanging it
  initial begin
    #5.0e6;
    $display("logic error: the cases did not end within 5 ms of simulated time");
    $fatal(0);
  end

endmodule
