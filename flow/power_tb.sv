`timescale 1ns/1ps

module power_tb;

  localparam real TCLK_NS = 12.5;
  localparam real TREF_NS = 8.0 * TCLK_NS;
  localparam int  RESET_CLKS = 40;
  localparam real RUN_CYCLES = 36.0;

  // FIGURES
  // the typical figures of the loop bench, which walk the code down from 16
  real fc16_mhz  = 9.44;
  real excess_ns = 0.5;
  real a_ns      = 2.0;  // rise and fall alike
  real b_ns      = 1.2;
  real d_lead_ns = 0.8;
  real d_lag_ns  = 0.8;

  // LOOP
  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       tune = 1'b1;
  logic       up;
  logic       dn;
  logic [4:0] code;
  logic       tone;
  logic       reference;
  logic       sel;
  logic       pol;
  logic       done;
  logic       crossing;
  logic       a;
  logic       b;

  // the detector drives the controller straight
  hustune_channel loop (.detector_up (up), .detector_dn (dn), .*);

  initial begin : clock
    for (longint k = 0; ; k++) begin
      #((k + 0.5) * TCLK_NS - $realtime) clk = 1'b1;
      #((k + 1.0) * TCLK_NS - $realtime) clk = 1'b0;
    end
  end

  // BLOCK FIGURES
  initial
    loop.set_figures(1.0e9 / TCLK_NS, fc16_mhz, excess_ns, a_ns, a_ns, b_ns, b_ns, d_lead_ns, d_lag_ns);

  // EXPECTED CODE
  // The walk from 16 stops at the first code whose lag error lies inside the dead zone.
  function automatic int expected_code();
    real error;
    int  index;
    index = 16;
    repeat (32) begin
      error = loop.filter.lag_ns(index) + a_ns - (3.0 * TCLK_NS + b_ns);
      if (error < -d_lead_ns && index < 31)
        index++;
      else if (error > d_lag_ns && index > 0)
        index--;
      else
        return index;
    end
    return index;
  endfunction

  // OUTPUT CHECKS
  // The reset is asynchronous, so every output must be known from the first falling edge.
  // Icarus returns 1 from $isunknown of a concatenation even when every bit is known, so
  // the reduction XOR is tested instead.
  int         unknowns = 0;
  int         changes = 0;
  int         changes_after_done = 0;
  logic [4:0] code_last = 5'd16;
  real        done_cycle = -1.0;

  always @(negedge clk) begin
    if ((^{code, tone, reference, sel, pol, done}) === 1'bx) begin
      if (unknowns == 0)
        $display("power_tb: unknown output at %.1f ns: code %b tone %b reference %b sel %b pol %b done %b",
                 $realtime, code, tone, reference, sel, pol, done);
      unknowns++;
    end else if (rst_n && code !== code_last) begin
      changes++;
      if (done_cycle >= 0.0)
        changes_after_done++;
      code_last = code;
    end
    if (rst_n && done === 1'b1 && done_cycle < 0.0)
      done_cycle = ($realtime - RESET_CLKS * TCLK_NS) / TREF_NS;
  end

  // RUN
  // The dump covers the tuning from the release of rst_n, which is the window the
  // power report averages over.
  string vcd_path;
  int    expected;
  bit    ok;

  initial begin
    if (!$value$plusargs("vcd=%s", vcd_path))
      $fatal(1, "power_tb: no +vcd=PATH");
    #(RESET_CLKS * TCLK_NS - $realtime);
    rst_n = 1'b1;
    $dumpfile(vcd_path);
    $dumpvars(0, loop.ctrl);
    #(RUN_CYCLES * TREF_NS);
    $dumpflush;

    expected = expected_code();
    ok = unknowns == 0 && done === 1'b1 && code === expected && changes > 0 && changes_after_done == 0;
    $display("code_final = %0d", code);
    $display("code_expected = %0d", expected);
    $display("code_changes = %0d", changes);
    $display("done_cycle = %.2f", done_cycle);
    $display("unknown_outputs = %0d", unknowns);
    if (!ok)
      $fatal(1, "power_tb: the tuning did not lock quietly");
    $display("power_tb: pass");
    $finish;
  end

endmodule
