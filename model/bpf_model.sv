`timescale 1ns / 1fs

// Real-number model of the bandpass as cal_ctrl sees it. The DAC code picks the filter-mode centre,
// the Q and the oscillation-to-filter ratio from curves of transistor runs, and while neg_en and
// lim_en are high osc_clk runs at the centre times the ratio.
module bpf_model (
    input  logic [5:0] code,
    input  logic       neg_en,
    input  logic       lim_en,
    input  logic       quench,
    output logic       osc_clk
);

  real centre_hz[64];
  real q[64];
  real ratio[64];
  bit  loaded = 1'b0;

  function automatic real fosc_hz(input int c);
    return ratio[c] * centre_hz[c];
  endfunction

  // Curve file
  // Lines are read whole so that a blank line, a comment or a fifth field is an error rather than
  // being skipped by the scanner.
  task automatic load(input string path, output string error);
    int    fd;
    int    fields;
    int    line_code;
    real   centre, quality, shift;
    string line, extra;

    error = "";
    loaded = 1'b0;
    fd = $fopen(path, "r");
    if (fd == 0) begin
      error = $sformatf("cannot open the curve file %s", path);
      return;
    end

    for (int c = 0; c < 64 && error == ""; c++) begin
      if ($fgets(line, fd) == 0) begin
        error = $sformatf("%s ends after %0d lines, 64 expected", path, c);
      end else begin
        fields = $sscanf(line, "%d %e %e %e %s", line_code, centre, quality, shift, extra);
        if (fields != 4 || line_code != c)
          error = $sformatf("%s line %0d is not '%0d CENTRE_HZ Q RATIO'", path, c + 1, c);
        else if (!(centre > 0.0 && quality > 0.0 && shift > 0.0))
          error = $sformatf("%s line %0d holds a value that is not positive", path, c + 1);
        else begin
          centre_hz[c] = centre;
          q[c] = quality;
          ratio[c] = shift;
        end
      end
    end

    if (error == "" && $fgets(line, fd) != 0)
      error = $sformatf("%s holds more than 64 lines", path);
    $fclose(fd);
    loaded = (error == "");
  endtask

  // Oscillator
  // Edge times are kept as absolute real times and each delay is taken from the current time, so
  // the rounding to the time precision never accumulates over a count window.
  logic running;
  real  next_edge;

  assign running = loaded && neg_en === 1'b1 && lim_en === 1'b1 && quench !== 1'b1 &&
                   !$isunknown(code);

  initial osc_clk = 1'b0;

  always begin
    wait (running);
    next_edge = $realtime;
    while (running) begin
      next_edge = next_edge + 0.5e9 / fosc_hz(code);
      #(next_edge - $realtime) osc_clk = running & ~osc_clk;
    end
    osc_clk = 1'b0;
  end

endmodule
