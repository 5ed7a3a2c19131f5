// Closed loop of the tuning controller with the real-number models of the filter, comparators and detector.
`timescale 1ns/1ps

module hustune_loop;

  localparam int  FIGURE_COUNT = 71;
  localparam int  RESET_CLKS = 40;
  localparam real SETTLE_CYCLES = 28.0;
  localparam real QUIET_CYCLES = 8.0;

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

  // PARAMETER FILE
  string names [FIGURE_COUNT];
  real   values [FIGURE_COUNT];
  bit    seen [FIGURE_COUNT];

  function automatic int figure(input string name);
    for (int i = 0; i < FIGURE_COUNT; i++)
      if (names[i] == name)
        return i;
    return -1;
  endfunction

  function automatic real value_of(input string name);
    return values[figure(name)];
  endfunction

  task automatic list_names;
    int n;
    n = 0;
    names[n++] = "fclk_hz";
    for (int i = 0; i < 32; i++)
      names[n++] = $sformatf("fc_mhz_%0d", i);
    for (int i = 0; i < 32; i++)
      names[n++] = $sformatf("excess_ns_%0d", i);
    names[n++] = "a_rise_ns";
    names[n++] = "a_fall_ns";
    names[n++] = "b_rise_ns";
    names[n++] = "b_fall_ns";
    names[n++] = "d_lead_ns";
    names[n++] = "d_lag_ns";
    foreach (seen[i])
      seen[i] = 1'b0;
  endtask

  // Anything after '#' is a comment, a blank line is skipped and every other line must
  // hold exactly one known name and one number.
  task automatic read_params(input string path);
    int    fd;
    int    line_number;
    int    hash;
    int    fields;
    int    index;
    string line;
    string name;
    string extra;
    real   value;

    fd = $fopen(path, "r");
    if (fd == 0)
      $fatal(1, "hustune_loop: cannot open parameter file %s", path);

    line_number = 0;
    while ($fgets(line, fd) != 0) begin
      line_number++;
      hash = -1;
      for (int i = 0; i < line.len() && hash < 0; i++)
        if (line[i] == "#")
          hash = i;
      if (hash == 0)
        continue;
      if (hash > 0)
        line = line.substr(0, hash - 1);
      while (line.len() > 0 && (line[line.len() - 1] == "\n" || line[line.len() - 1] == "\r"))
        line = line.substr(0, line.len() - 2);

      name = "";
      extra = "";
      fields = $sscanf(line, "%s %f %s", name, value, extra);
      if (fields <= 0)
        continue;
      if (fields != 2)
        $fatal(1, "hustune_loop: %s line %0d cannot be parsed: %s", path, line_number, line);
      index = figure(name);
      if (index < 0)
        $fatal(1, "hustune_loop: %s line %0d names no known figure: %s", path, line_number, name);
      if (seen[index])
        $fatal(1, "hustune_loop: %s line %0d repeats %s", path, line_number, name);
      values[index] = value;
      seen[index] = 1'b1;
    end
    $fclose(fd);

    foreach (names[i])
      if (!seen[i])
        $fatal(1, "hustune_loop: %s gives no %s", path, names[i]);
  endtask

  // FIGURES TO THE BLOCKS
  real fclk_hz;
  real tclk_ns;
  real tref_ns;
  real t_rst;
  int  cycles;
  bit  loaded = 1'b0;

  task automatic load_blocks;
    fclk_hz = value_of("fclk_hz");
    tclk_ns = 1.0e9 / fclk_hz;
    tref_ns = 8.0 * tclk_ns;
    loop.filter.set_clock(fclk_hz);
    for (int i = 0; i < 32; i++)
      loop.filter.set_code(i, value_of($sformatf("fc_mhz_%0d", i)), value_of($sformatf("excess_ns_%0d", i)));
    loop.pair.set_delays(value_of("a_rise_ns"), value_of("a_fall_ns"), value_of("b_rise_ns"), value_of("b_fall_ns"));
    loop.detector.set_dead_zone(value_of("d_lead_ns"), value_of("d_lag_ns"));
  endtask

  // CLOCK
  // Each edge is placed from its own index, so that rounding to the time step never accumulates.
  initial begin : clock
    string path;
    if (!$value$plusargs("params=%s", path))
      $fatal(1, "hustune_loop: no +params=PATH");
    if (!$value$plusargs("cycles=%d", cycles))
      cycles = 36;
    if (cycles <= 0)
      $fatal(1, "hustune_loop: +cycles=%0d", cycles);
    list_names();
    read_params(path);
    load_blocks();
    loaded = 1'b1;
    for (longint k = 0; ; k++) begin
      #((k + 0.5) * tclk_ns - $realtime) clk = 1'b1;
      #((k + 1.0) * tclk_ns - $realtime) clk = 1'b0;
    end
  end

  // TONE PERIOD
  realtime tone_last = -1.0;
  int      tone_periods = 0;

  always @(posedge tone) begin
    if (tone_last >= 0.0) begin
      if ($realtime - tone_last > 8.0 * tclk_ns + 0.002 || $realtime - tone_last < 8.0 * tclk_ns - 0.002)
        $fatal(1, "hustune_loop: tone period %.3f ns, not 8 clk of %.3f ns", $realtime - tone_last, tclk_ns);
      tone_periods++;
    end
    tone_last = $realtime;
  end

  // CODE HISTORY
  // The code is sampled on the falling clock edge, halfway between the edges that move it.
  logic [4:0] code_last = 5'd16;
  real        settle = 0.0;
  int         late_counts = 0;
  int         counts = 0;

  always @(negedge clk)
    if (rst_n && $realtime > t_rst && code !== code_last) begin
      settle = ($realtime - t_rst) / tref_ns;
      counts++;
      if (settle > SETTLE_CYCLES && settle <= SETTLE_CYCLES + QUIET_CYCLES)
        late_counts++;
      $display("change %g %0d", settle, code);
      code_last = code;
    end

  // RUN
  initial begin
    wait (loaded);
    t_rst = RESET_CLKS * tclk_ns;
    #(t_rst - $realtime) rst_n = 1'b1;
    code_last = code;
    #(cycles * tref_ns);
    if (tone_periods < 2)
      $fatal(1, "hustune_loop: the tone was not seen");
    $display("code_final = %0d", code);
    $display("done = %0b", done);
    $display("settle_cycles = %g", settle);
    $display("late_counts = %0d", late_counts);
    $display("counts = %0d", counts);
    $finish;
  end

endmodule
