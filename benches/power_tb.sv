`timescale 1ns / 1ps

// cal_ctrl's cell netlist at rest in filter mode, with clk_ref running at 40 MHz
module power_tb;

  localparam real REF_HALF_PERIOD_NS = 12.5;
  localparam int SEARCH_LIMIT = 4096;
  localparam int IDLE_CYCLES = 400;

  logic        clk_ref = 1'b0;
  logic        rst_n = 1'b0;
  logic [5:0]  code;
  logic        neg_en, lim_en, done, fail;
  int          cycles;
  int          window_cycles;
  string       path;

  // osc_clk stays low, as the limiter holds it in filter mode, so the search ends in fail.
  cal_ctrl dut (
      .clk_ref  (clk_ref),
      .rst_n    (rst_n),
      .cal_start(1'b0),
      .osc_clk  (1'b0),
      .win_long (1'b0),
      .target   (12'd311),
      .code     (code),
      .neg_en   (neg_en),
      .lim_en   (lim_en),
      .done     (done),
      .fail     (fail)
  );

  always #(REF_HALF_PERIOD_NS) clk_ref = ~clk_ref;

  initial begin
    if (!$value$plusargs("vcd=%s", path)) begin
      $display("power error: no +vcd=PATH given");
      $fatal(0);
    end

    repeat (4) @(negedge clk_ref);
    rst_n = 1'b1;
    cycles = 0;
    while (done !== 1'b1 && fail !== 1'b1 && cycles < SEARCH_LIMIT) begin
      @(negedge clk_ref);
      cycles++;
    end
    if (fail !== 1'b1 || neg_en !== 1'b0 || lim_en !== 1'b0 || $isunknown(code)) begin
      $display("power error: no rest after %0d cycles: code %b neg_en %b lim_en %b done %b fail %b",
               cycles, code, neg_en, lim_en, done, fail);
      $fatal(0);
    end

    // The window starts and ends on a falling edge, so it holds exactly IDLE_CYCLES periods
    repeat (8) @(negedge clk_ref);
    $dumpfile(path);
    $dumpvars(0, dut);
    window_cycles = 0;
    repeat (IDLE_CYCLES) begin
      @(negedge clk_ref);
      window_cycles++;
    end
    $dumpflush;
    $display("search_cycles = %0d", cycles);
    $display("window_ns = %0.1f", window_cycles * 2 * REF_HALF_PERIOD_NS);
    $finish;
  end

endmodule

// The library's latch clock gate, whose Liberty statetable Yosys cannot turn into logic
module sg13g2_lgcp_1 (
    output logic GCLK,
    input  logic GATE,
    input  logic CLK
);

  logic gate_latched;

  always_latch
    if (!CLK) gate_latched = GATE;

  assign GCLK = CLK & gate_latched;

endmodule
