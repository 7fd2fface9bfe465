`timescale 1ns / 1ps

// Reset test of cal_ctrl: no output bit may be X or Z once reset is asserted, or after its release
module reset_tb;

  localparam int SEARCH_LIMIT = 4096;

  logic        clk_ref = 1'b0;
  logic        osc_clk;
  logic        rst_n;
  logic        cal_start;
  logic        win_long;
  logic [11:0] target;
  logic [5:0]  code;
  logic        neg_en, lim_en, done, fail;

  bit          ref_running = 1'b1;
  bit          osc_running = 1'b0;
  int          checks = 0;
  int          unknown_outputs = 0;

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

  // Clocks
  // The oscillator is a free 197 MHz clock here, so its edges drift against the reference. Its
  // count does not follow the code, so every search here ends in fail. Only the output levels
  // matter to this test.
  initial
    forever begin
      #12.5;
      if (ref_running) clk_ref = ~clk_ref;
    end

  initial
    forever begin
      #2.538;
      if (osc_running) osc_clk = ~osc_clk;
    end

  // Output check
  task automatic check_outputs(input string when);
    logic [9:0] bits;
    int         unknown;
    bits = {code, neg_en, lim_en, done, fail};
    unknown = 0;
    for (int i = 0; i < 10; i++)
      if (bits[i] === 1'bx || bits[i] === 1'bz) unknown++;
    checks++;
    unknown_outputs += unknown;
    $display("%s %s: code %b neg_en %b lim_en %b done %b fail %b", unknown ? "FAIL" : "pass", when,
             code, neg_en, lim_en, done, fail);
  endtask

  task automatic release_and_check(input string name);
    int cycles;
    @(negedge clk_ref);
    rst_n = 1'b1;
    #1;
    check_outputs({name, ", just after release"});
    repeat (2) @(negedge clk_ref);
    check_outputs({name, ", 2 cycles after release"});
    repeat (40) @(negedge clk_ref);
    check_outputs({name, ", 42 cycles after release"});
    cycles = 0;
    while (done !== 1'b1 && fail !== 1'b1 && cycles < SEARCH_LIMIT) begin
      @(negedge clk_ref);
      cycles++;
    end
    check_outputs($sformatf("%s, end of the search after %0d cycles", name, cycles));
  endtask

  task automatic start_search();
    @(negedge clk_ref);
    cal_start = 1'b1;
    repeat (3) @(negedge clk_ref);
    cal_start = 1'b0;
  endtask

  initial begin
    // Power-up with every data input unknown
    rst_n = 1'b0;
    #1;
    check_outputs("power-up, data inputs X");
    #50;
    osc_clk = 1'b0;
    osc_running = 1'b1;
    #100;
    check_outputs("power-up, clocks running, data inputs X");
    cal_start = 1'b0;
    win_long = 1'b0;
    target = 12'd314;
    release_and_check("power-up");

    // Clocks running, reset in a count window
    start_search();
    @(posedge dut.window);
    #413.3;
    rst_n = 1'b0;
    #1;
    check_outputs("clocks running, reset in a window");
    repeat (4) @(negedge clk_ref);
    check_outputs("clocks running, reset held 4 cycles");
    release_and_check("clocks running");

    // Both clocks stopped in a window, reset asserted and released without them
    start_search();
    @(posedge dut.window);
    #300.1;
    ref_running = 1'b0;
    osc_running = 1'b0;
    #100;
    rst_n = 1'b0;
    #1;
    check_outputs("clocks stopped, reset asserted");
    #200;
    rst_n = 1'b1;
    #1;
    check_outputs("clocks stopped, just after release");
    #500;
    check_outputs("clocks stopped, 500 ns after release");
    ref_running = 1'b1;
    osc_running = 1'b1;
    repeat (2) @(negedge clk_ref);
    check_outputs("clocks back, 2 cycles");
    rst_n = 1'b0;
    #1;
    check_outputs("clocks back, reset asserted");
    release_and_check("clocks back");

    // cal_start high through reset and its release
    cal_start = 1'b1;
    repeat (5) @(negedge clk_ref);
    #3.1;
    rst_n = 1'b0;
    #1;
    check_outputs("cal_start high, reset asserted");
    repeat (3) @(negedge clk_ref);
    @(negedge clk_ref);
    rst_n = 1'b1;
    #1;
    check_outputs("cal_start high, just after release");
    repeat (10) @(negedge clk_ref);
    check_outputs("cal_start high, 10 cycles after release");
    cal_start = 1'b0;
    rst_n = 1'b0;
    #1;
    check_outputs("cal_start low again, reset asserted");
    release_and_check("cal_start low again");

    // Data inputs made unknown during reset
    rst_n = 1'b0;
    cal_start = 1'bx;
    win_long = 1'bx;
    target = 'x;
    #1;
    check_outputs("data inputs X in reset");
    repeat (4) @(negedge clk_ref);
    check_outputs("data inputs X in reset, 4 cycles");
    cal_start = 1'b0;
    win_long = 1'b1;
    target = 12'd1257;
    release_and_check("long window");

    $display("unknown_outputs = %0d", unknown_outputs);
    $display("checks = %0d", checks);
    $finish;
  end

  // A stuck case ends the run rather than hanging it
  initial begin
    #2.0e5;
    $display("reset error: the cases did not end within 200 us of simulated time");
    $fatal(0);
  end

endmodule
