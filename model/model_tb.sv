`timescale 1ns / 1fs

// One start-up search of cal_ctrl on the model, from reset release to done or fail
module model_tb;

  localparam real REF_HALF_PERIOD_NS = 12.5;
  localparam int SEARCH_LIMIT = 4096;

  logic        clk_ref = 1'b0;
  logic        rst_n = 1'b0;
  logic        cal_start = 1'b0;
  logic        win_long = 1'b1;
  logic [11:0] target = '0;
  logic        osc_clk;
  logic [5:0]  code;
  logic        neg_en, lim_en, done, fail;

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
      .quench (1'b0),
      .osc_clk(osc_clk)
  );

  always #(REF_HALF_PERIOD_NS) clk_ref = ~clk_ref;

  realtime ended = 0.0;

  always @(posedge done or posedge fail)
    if (ended == 0.0) ended = $realtime;

  task automatic stop_with(input string message);
    $display("model error: %s", message);
    $fatal(0);
  endtask

  initial begin
    string   path;
    string   error;
    int      value;
    int      probe;
    int      cycles;
    realtime released;

    // Arguments
    if (!$value$plusargs("curves=%s", path)) stop_with("no +curves=PATH given");
    if (!$value$plusargs("target=%d", value)) stop_with("no +target=N given");
    if (value < 1 || value > 4095) stop_with($sformatf("target %0d is outside 1 to 4095", value));
    target = 12'(value);
    if ($value$plusargs("win_long=%d", value)) win_long = (value != 0);

    bpf.load(path, error);
    if (error != "") stop_with(error);

    // Search
    repeat (4) @(negedge clk_ref);
    rst_n = 1'b1;
    released = $realtime;

    cycles = 0;
    while (done !== 1'b1 && fail !== 1'b1 && cycles < SEARCH_LIMIT) begin
      @(posedge clk_ref);
      cycles++;
    end
    if (done !== 1'b1 && fail !== 1'b1)
      stop_with($sformatf("the search did not end within %0d reference cycles", SEARCH_LIMIT));

    // Results
    $display("code = %0d", code);
    $display("done = %0d", done);
    $display("fail = %0d", fail);
    $display("centre_mhz = %.6f", bpf.centre_hz[code] / 1.0e6);
    $display("q = %.6f", bpf.q[code]);
    $display("search_us = %.4f", (ended - released) / 1000.0);

    if ($value$plusargs("probe0=%d", probe)) show_probe(probe);
    if ($value$plusargs("probe1=%d", probe)) show_probe(probe);
    if ($value$plusargs("probe2=%d", probe)) show_probe(probe);

    $finish;
  end

  task automatic show_probe(input int probe);
    if (probe < 0 || probe > 63) stop_with($sformatf("probe code %0d is outside 0 to 63", probe));
    $display("fosc_mhz_%0d = %.6f", probe, bpf.fosc_hz(probe) / 1.0e6);
  endtask

endmodule
