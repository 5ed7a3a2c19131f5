`timescale 1ns/1ps

module loop_tb;

  localparam real TCLK_NS = 12.5;
  localparam real TREF_NS = 8.0 * TCLK_NS;
  localparam int  RESET_CLKS = 40;
  localparam real SETTLE_CYCLES = 28.0;
  localparam real RUN_CYCLES = 36.0;

  // FIGURES
  // Typical values from the bank equation, with the cut-off at code 16 set by each test.
  real fc16_mhz   = 9.44;
  real excess_ns  = 0.5;
  real a_rise_ns  = 2.0;
  real a_fall_ns  = 2.0;
  real b_rise_ns  = 1.2;
  real b_fall_ns  = 1.2;
  real d_lead_ns  = 0.8;
  real d_lag_ns   = 0.8;

  // LOOP
  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       tune = 1'b1;
  logic       up;
  logic       dn;
  logic       detector_up;
  logic       detector_dn;
  logic [4:0] code;
  logic       tone;
  logic       reference;
  logic       sel;
  logic       pol;
  logic       done;
  logic       crossing;
  logic       a;
  logic       b;
  bit         stuck_up = 1'b0;
  bit         stuck_dn = 1'b0;
  bit         cut_up = 1'b0;   // up held low
  bit         cut_dn = 1'b0;

  assign up = !cut_up && (detector_up || stuck_up);
  assign dn = !cut_dn && (detector_dn || stuck_dn);

  hustune_channel loop (.*);

  initial begin : clock
    for (longint k = 0; ; k++) begin
      #((k + 0.5) * TCLK_NS - $realtime) clk = 1'b1;
      #((k + 1.0) * TCLK_NS - $realtime) clk = 1'b0;
    end
  end

  // BLOCK FIGURES
  task automatic set_filter(input real cutoff_mhz);
    fc16_mhz = cutoff_mhz;
    loop.set_figures(1.0e9 / TCLK_NS, fc16_mhz, excess_ns, a_rise_ns, a_fall_ns, b_rise_ns, b_fall_ns,
                     d_lead_ns, d_lag_ns);
  endtask

  // EXPECTED CODE
  // The reference reaches b three clk after the tone edge, through its own comparator.
  function automatic int demand(input int index, input real a_ns, input real b_ns);
    real error;
    error = loop.filter.lag_ns(index) + a_ns - (3.0 * TCLK_NS + b_ns);
    if (error < -d_lead_ns)
      return 1;
    if (error > d_lag_ns)
      return -1;
    return 0;
  endfunction

  // Polarities that ask for opposite steps end the walk at that code, which the equal rise
  // and fall delays used here never cause.
  function automatic int expected_code(input int start);
    int index;
    int rising;
    int falling;
    int step;
    int last;
    index = start;
    last = 0;
    repeat (64) begin
      rising  = demand(index, a_rise_ns, b_rise_ns);
      falling = demand(index, a_fall_ns, b_fall_ns);
      if (rising == 0 && falling == 0 || rising == -falling)
        return index;
      step = rising != 0 ? rising : falling;
      if (last != 0 && step != last)
        return index;
      if (index + step < 0 || index + step > 31)
        return index;
      index += step;
      last = step;
    end
    return index;
  endfunction

  // CODE HISTORY
  // The code is sampled on the falling clock edge, halfway between the edges that move it.
  realtime    t_start = 0.0;
  logic [4:0] code_last = 5'd16;
  real        settle = 0.0;
  int         changes = 0;
  int         late = 0;
  int         steps_up = 0;
  int         steps_down = 0;
  int         wraps = 0;
  int         wraps_all = 0;
  int         changes_all = 0;
  int         done_rises = 0;

  always @(negedge clk)
    if (rst_n && code !== code_last) begin
      settle = ($realtime - t_start) / TREF_NS;
      changes++;
      changes_all++;
      if (settle > SETTLE_CYCLES)
        late++;
      case (int'(code) - int'(code_last))
        1:       steps_up++;
        -1:      steps_down++;
        default: begin
          wraps++;
          wraps_all++;
          $display("       code jumps from %0d to %0d at cycle %.2f", code_last, code, settle);
        end
      endcase
      code_last = code;
    end

  always @(posedge done)
    if (rst_n)
      done_rises++;

  task automatic watch;
    t_start = $realtime;
    code_last = code;
    settle = 0.0;
    changes = 0;
    late = 0;
    steps_up = 0;
    steps_down = 0;
    wraps = 0;
    done_rises = 0;
  endtask

  // RUNS
  // tune is high through the reset, as in the tune bench, and the watch starts at the release.
  task automatic tune_from_reset(input real cutoff_mhz, input real cycles);
    @(negedge clk);
    rst_n = 1'b0;
    tune = 1'b1;
    set_filter(cutoff_mhz);
    repeat (RESET_CLKS) @(negedge clk);
    rst_n = 1'b1;
    watch();
    #(cycles * TREF_NS);
  endtask

  task automatic retune(input real cutoff_mhz, input real cycles);
    @(negedge clk);
    tune = 1'b0;
    #(10.0 * TREF_NS);
    set_filter(cutoff_mhz);
    @(negedge clk);
    tune = 1'b1;
    watch();
    #(cycles * TREF_NS);
  endtask

  // CHECKS
  int failures = 0;

  task automatic report(input bit ok, input string what);
    if (!ok)
      failures++;
    $display("%s %s", ok ? "PASS" : "FAIL", what);
  endtask

  task automatic check_tuned(input string what, input int expected);
    report(code == expected && done && settle <= SETTLE_CYCLES && late == 0,
      $sformatf("%s (fc16 %.2f MHz): code %0d, expected %0d, done %0b, settle %.2f cycles, changes after cycle 28: %0d",
                what, fc16_mhz, code, expected, done, settle, late));
  endtask

  task automatic check_held(input string what);
    report(code == 5'd16 && changes == 0 && !done && done_rises == 0,
      $sformatf("%s (fc16 %.2f MHz, expected %0d if working): code %0d, changes %0d, done %0b, done rises %0d",
                what, fc16_mhz, expected_code(16), code, changes, done, done_rises));
  endtask

  task automatic check_limit(input string what, input int limit);
    int expected;
    expected = expected_code(16);
    report(code == limit && expected == limit && !done && wraps == 0
           && (limit == 0 ? steps_up == 0 : steps_down == 0),
      $sformatf("%s (fc16 %.2f MHz): code %0d, expected %0d, done %0b, steps up %0d, down %0d, jumps %0d",
                what, fc16_mhz, code, expected, done, steps_up, steps_down, wraps));
  endtask

  int first_code;
  int retune_code;

  initial begin
    // reset starts
    tune_from_reset(9.0, RUN_CYCLES);
    check_tuned("reset start needing counts down", expected_code(16));
    tune_from_reset(11.0, RUN_CYCLES);
    check_tuned("reset start needing counts up", expected_code(16));

    // re-tune after warming, which lowers the cut-off
    first_code = code;
    retune(10.5, RUN_CYCLES);
    retune_code = expected_code(first_code);
    report(code == retune_code && retune_code < first_code && steps_up == 0 && done && done_rises > 0,
      $sformatf("re-tune after warming (fc16 11.00 to %.2f MHz): code %0d to %0d, expected %0d, steps up %0d, down %0d, done %0b, done rises %0d",
                fc16_mhz, first_code, code, retune_code, steps_up, steps_down, done, done_rises));

    // stuck detector paths
    stuck_up = 1'b1;
    tune_from_reset(11.0, RUN_CYCLES);
    check_held("up stuck high");
    stuck_up = 1'b0;
    stuck_dn = 1'b1;
    tune_from_reset(9.0, RUN_CYCLES);
    check_held("dn stuck high");
    stuck_dn = 1'b0;

    // silent detector paths
    cut_up = 1'b1;
    tune_from_reset(9.0, RUN_CYCLES);
    check_held("up held low");
    cut_up = 1'b0;
    cut_dn = 1'b1;
    tune_from_reset(11.0, RUN_CYCLES);
    check_held("dn held low");
    cut_dn = 1'b0;

    // saturation
    // Sixteen single steps take 34 reference cycles, so these runs are longer and
    // also leave the counter some windows at its limit.
    tune_from_reset(5.5, 48.0);
    check_limit("start below code 0", 0);
    tune_from_reset(16.0, 48.0);
    check_limit("start above code 31", 31);

    report(wraps_all == 0, $sformatf("every code change a single step: %0d changes, %0d jumps", changes_all, wraps_all));

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
