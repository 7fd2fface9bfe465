// cal_clock_gate onto the library's latch-based clock gate
module cal_clock_gate (
    input  clk,
    input  enable,
    output gclk
);

  sg13g2_lgcp_1 _TECHMAP_REPLACE_ (
      .CLK (clk),
      .GATE(enable),
      .GCLK(gclk)
  );

endmodule
