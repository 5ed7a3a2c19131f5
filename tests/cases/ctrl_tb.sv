`timescale 1ns/1ps

module ctrl_tb;

  // CLOCK AND CONTROLLER
  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       tune = 1'b0;
  logic       up;
  logic       dn;
  logic [4:0] code;
  logic       tone;
  logic       reference;
  logic       sel;
  logic       pol;
  logic       done;

  always #6.25 clk = ~clk;

  hustune_ctrl dut (.*);

  // DETECTOR STAND-IN
  // The squared filter output follows the tone three clk later, early by a lead proportional
  // to the code error, and both comparators apply pol. As in hustune_pd, a rising A sets up,
  // a rising B sets dn, and both clear while A and B are high, so a lead beyond the dead zone
  // leaves one pulse of width lead - D.
  real     target = 16.0;         // code at which the filter crossing meets the reference
  real     lag_per_code = 1.0;    // ns
  real     dead_zone = 0.45;      // ns
  bit      rising_on = 1'b1;      // rising crossings carry the code error
  bit      falling_on = 1'b1;     // falling crossings carry the code error
  bit      stuck_up = 1'b0;
  bit      stuck_dn = 1'b0;
  bit      cut_up = 1'b0;         // up held low, as by an open route
  bit      cut_dn = 1'b0;
  bit      shorted = 1'b0;        // up and dn tied together
  bit      noise_on = 1'b0;       // stray up pulses, as from a signal while not tuning
  realtime garbage_until = 0.0;   // strong lead, as from a signal's residue
  logic    filtered = 1'b0;
  logic    a;
  logic    b;
  logic    up_pulse = 1'b0;
  logic    dn_pulse = 1'b0;
  logic    noise_pulse = 1'b0;

  always @(tone) begin : filter
    real  lead;
    logic level;
    level = tone;
    lead = 0.0;
    if ((tone && rising_on) || (!tone && falling_on))
      lead = (target - code) * lag_per_code;
    if ($realtime < garbage_until)
      lead = 4.0;
    // 13 ns is the largest lag error at code 16 for starts from 7 to 13 MHz
    if (lead > 13.0)
      lead = 13.0;
    if (lead < -13.0)
      lead = -13.0;
    filtered <= #(37.5 - lead) level;
  end

  assign #2 a = filtered ^ pol;
  assign #2 b = reference ^ pol;

  always @(posedge a) begin
    #(dead_zone);
    if (!b)
      up_pulse = 1'b1;
  end

  always @(posedge b) begin
    #(dead_zone);
    if (!a)
      dn_pulse = 1'b1;
  end

  always @(a or b)
    if (a && b) begin
      up_pulse = 1'b0;
      dn_pulse = 1'b0;
    end

  assign up = !cut_up && (up_pulse || noise_pulse || stuck_up || (shorted && dn_pulse));
  assign dn = !cut_dn && (dn_pulse || stuck_dn || (shorted && up_pulse));

  always begin
    #37.0;
    if (noise_on) begin
      noise_pulse = 1'b1;
      #3.0 noise_pulse = 1'b0;
    end
  end

  // CODE MONITOR
  int  failures = 0;
  int  steps = 0;
  int  done_rises = 0;
  int  highest = 0;
  int  lowest = 31;
  bit  watch_pol = 1'b0;
  bit  expect_pol = 1'b0;

  always @(posedge done)
    done_rises++;

  always @(code)
    if (rst_n) begin
      steps++;
      if (code > highest)
        highest = code;
      if (code < lowest)
        lowest = code;
      if (watch_pol && pol !== expect_pol) begin
        failures++;
        $display("FAIL %t: step in a window of pol %0b", $realtime, pol);
      end
    end

  // HELPERS
  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      $display("FAIL %t: %s (code %0d, done %0b)", $realtime, what, code, done);
    end
  endtask

  // Wait n clock edges and look at the state just after the last.
  task automatic clocks(input int n);
    repeat (n) @(posedge clk);
    #1;
  endtask

  task automatic reset_all;
    tune = 1'b0;
    rst_n = 1'b0;
    target = 16.2;
    lag_per_code = 1.0;
    dead_zone = 0.45;
    rising_on = 1'b1;
    falling_on = 1'b1;
    stuck_up = 1'b0;
    stuck_dn = 1'b0;
    cut_up = 1'b0;
    cut_dn = 1'b0;
    shorted = 1'b0;
    noise_on = 1'b0;
    garbage_until = 0.0;
    watch_pol = 1'b0;
    clocks(3);
    rst_n = 1'b1;
    clocks(2);
  endtask

  // Raise tune and return just after the restart edge, which starts window 0.
  task automatic start_tune;
    tune = 1'b1;
    @(posedge sel);
    #1;
    steps = 0;
    done_rises = 0;
    highest = code;
    lowest = code;
  endtask

  // Tune from reset with the filter already at code 16, check the lock, then take tune low
  // for 40 clk, so that the next rise of tune re-tunes a code that was done.
  task automatic lock_at_16_and_release(input string what);
    reset_all();
    start_tune();
    after_window(4);
    check(done && code == 5'd16, what);
    tune = 1'b0;
    clocks(40);
  endtask

  // Return just after the count of window w, counted from the restart.
  task automatic after_window(input int w);
    clocks(16 * w + 15);
  endtask

  // TESTS
  int k;
  bit tone_ok;
  bit ref_ok;
  bit pol_ok;

  initial begin
    $timeformat(-9, 1, " ns", 0);

    // reset to 16
    reset_all();
    check(code == 5'd16, "code after reset");
    check({tone, reference, sel, pol, done} == 5'b0, "outputs low after reset");

    // tone and ref against the window
    reset_all();
    start_tune();
    tone_ok = 1'b1;
    ref_ok = 1'b1;
    pol_ok = 1'b1;
    for (k = 0; k < 64; k++) begin
      if (tone !== (k % 8 < 4))
        tone_ok = 1'b0;
      if (k < 16 ? reference !== ((k >= 3 && k <= 5) || k >= 9) :
          reference !== (k == 16 || (k - 3) % 8 < 4))
        ref_ok = 1'b0;
      if (pol !== (k < 16 ? k >= 13 : (k / 16) % 2 == 1))
        pol_ok = 1'b0;
      clocks(1);
    end
    check(tone_ok, "tone high in clk 0 to 3 of each 8, rising at the window start");
    check(ref_ok, "ref moved two clk each way in the probe, then tone three clk later");
    check(pol_ok, "pol high from clk 13 of the probe, then toggling at each window start");

    // done after two quiet windows
    reset_all();
    start_tune();
    after_window(1);
    check(!done, "done low after one quiet window");
    clocks(15);
    check(!done, "done low before the count of the second quiet window");
    clocks(1);
    check(done, "done high after two quiet windows");
    check(steps == 0, "no step inside the dead zone");

    // rising crossings alone count
    reset_all();
    target = 24.0;
    falling_on = 1'b0;
    watch_pol = 1'b1;
    expect_pol = 1'b0;
    start_tune();
    after_window(8);
    check(code == 5'd20, "rising windows alone step four times in eight windows");

    // falling crossings alone count
    reset_all();
    target = 8.0;
    rising_on = 1'b0;
    watch_pol = 1'b1;
    expect_pol = 1'b1;
    start_tune();
    after_window(8);
    check(code == 5'd12, "falling windows alone step four times in eight windows");

    // saturation at 31, then reset to 16
    reset_all();
    target = 45.0;
    start_tune();
    after_window(22);
    check(code == 5'd31, "code saturates at 31");
    check(lowest == 16 && steps == 15, "code rises monotonically to 31");
    check(!done, "done low while the detector still asks for more");
    reset_all();
    check(code == 5'd16, "reset from 31 to 16");

    // saturation at 0
    target = -15.0;
    start_tune();
    after_window(22);
    check(code == 5'd0, "code saturates at 0");
    check(highest == 16 && steps == 16, "code falls monotonically to 0");

    // hold at the first reversal
    reset_all();
    target = 20.5;
    dead_zone = 0.2;
    start_tune();
    after_window(6);
    check(code == 5'd21 && done, "reversal holds the code and raises done");
    after_window(6);
    check(code == 5'd21 && done && steps == 5 && highest == 21, "code stays held after the reversal");

    // level check, dn stuck high
    reset_all();
    target = 24.0;
    stuck_dn = 1'b1;
    start_tune();
    after_window(8);
    check(code == 5'd16 && !done, "dn stuck high suppresses counting and done");
    stuck_dn = 1'b0;
    after_window(4);
    check(code > 5'd16, "counting resumes once dn is low");

    // level check, up stuck high
    reset_all();
    target = 8.0;
    stuck_up = 1'b1;
    start_tune();
    after_window(8);
    check(code == 5'd16 && !done, "up stuck high suppresses counting and done");

    // re-tune late in a window with a residue in the first window
    lock_at_16_and_release("locked before the re-tune");
    check(!sel && done, "sel low and done kept while not tuning");
    wait (dut.phase == 4'd12);
    #1;
    garbage_until = 1.0e9;
    start_tune();
    check(!done, "done cleared by the rise of tune");
    garbage_until = $realtime + 16 * 12.5 + 20.0;
    after_window(4);
    check(steps == 0 && code == 5'd16, "no count from the residue in the first window");
    check(done, "done high again after the re-tune");

    // re-tune that needs steps opposite to the first tuning
    reset_all();
    target = 20.3;
    start_tune();
    after_window(8);
    check(code == 5'd20 && done, "first tuning reaches 20");
    tune = 1'b0;
    clocks(40);
    target = 17.3;
    start_tune();
    after_window(8);
    check(code == 5'd17 && done, "re-tune steps down to 17");

    // nothing moves while tune is low
    tune = 1'b0;
    target = 30.0;
    noise_on = 1'b1;
    clocks(160);
    check(code == 5'd17 && done, "code and done kept while tune is low");
    noise_on = 1'b0;

    // a kept code steps only when both crossings ask, in two windows in a row
    lock_at_16_and_release("locked at 16 before the re-tune");
    target = 17.0;
    falling_on = 1'b0;
    start_tune();
    after_window(8);
    check(code == 5'd16 && steps == 0 && done, "rising crossings alone leave a kept code held and done high");
    tune = 1'b0;
    clocks(40);
    target = 15.0;
    falling_on = 1'b1;
    rising_on = 1'b0;
    start_tune();
    after_window(8);
    check(code == 5'd16 && steps == 0 && done, "falling crossings alone leave a kept code held and done high");
    tune = 1'b0;
    clocks(40);
    rising_on = 1'b1;
    start_tune();
    after_window(8);
    check(code == 5'd15 && steps == 1 && done, "both crossings asking step a kept code down once");

    // a window left by tune makes no count
    reset_all();
    target = 24.0;
    start_tune();
    after_window(1);
    check(code == 5'd17, "first counted window steps");
    clocks(3);
    tune = 1'b0;
    clocks(16);
    check(code == 5'd17, "no count in a window that tune left");

    // probe at the ends of the start range, 13 ns of lag error each way
    reset_all();
    target = 29.0;
    start_tune();
    after_window(1);
    check(code == 5'd17, "a filter 13 ns early passes the probe and steps up in window 1");
    reset_all();
    target = 3.0;
    start_tune();
    after_window(1);
    check(code == 5'd15, "a filter 13 ns late passes the probe and steps down in window 1");

    // silent detector
    reset_all();
    target = 24.0;
    cut_up = 1'b1;
    cut_dn = 1'b1;
    start_tune();
    after_window(12);
    check(code == 5'd16 && steps == 0, "silent detector holds the code at 16");
    check(!done && done_rises == 0, "silent detector never raises done");

    // stuck detector outputs, the filter already tuned
    reset_all();
    stuck_up = 1'b1;
    start_tune();
    after_window(12);
    check(code == 5'd16 && steps == 0 && done_rises == 0, "up stuck high holds the code and keeps done low");
    reset_all();
    stuck_dn = 1'b1;
    start_tune();
    after_window(12);
    check(code == 5'd16 && steps == 0 && done_rises == 0, "dn stuck high holds the code and keeps done low");

    // one-sided detector
    reset_all();
    target = 24.0;
    cut_dn = 1'b1;
    start_tune();
    after_window(12);
    check(code == 5'd16 && steps == 0 && done_rises == 0, "up alone never counts or raises done");
    reset_all();
    target = 8.0;
    cut_up = 1'b1;
    start_tune();
    after_window(12);
    check(code == 5'd16 && steps == 0 && done_rises == 0, "dn alone never counts or raises done");

    // up and dn shorted
    reset_all();
    target = 24.0;
    shorted = 1'b1;
    start_tune();
    after_window(12);
    check(code == 5'd16 && steps == 0 && done_rises == 0, "shorted outputs never count or raise done");

    // detector dead at first, alive later
    reset_all();
    target = 20.3;
    cut_up = 1'b1;
    cut_dn = 1'b1;
    start_tune();
    after_window(5);
    check(code == 5'd16 && steps == 0 && !done, "code held while the detector is dead");
    cut_up = 1'b0;
    cut_dn = 1'b0;
    after_window(1);
    check(code == 5'd16 && !done, "no count up to the window after the next probe");
    after_window(5);
    check(code == 5'd20 && done && steps == 4, "tunes once the detector answers a probe");

    // a re-tune probes again
    tune = 1'b0;
    clocks(40);
    cut_up = 1'b1;
    cut_dn = 1'b1;
    target = 24.0;
    start_tune();
    after_window(8);
    check(code == 5'd20 && steps == 0 && !done, "a re-tune with a dead detector keeps the code and done low");

    $display("failures = %0d", failures);
    if (failures != 0)
      $fatal(1, "ctrl_tb: FAIL");
    $display("ctrl_tb: pass");
    $finish;
  end

endmodule
