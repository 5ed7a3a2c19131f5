`timescale 1ns/1ps

module ctrl_reset_tb;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       tune = 1'b0;
  logic       up = 1'b0;
  logic       dn = 1'b0;
  logic [4:0] code;
  logic       tone;
  logic       reference;
  logic       sel;
  logic       pol;
  logic       done;
  int         unknown = 0;

  always #6.25 clk = ~clk;

  hustune_ctrl dut (.*);

  // Count every output bit that is unknown, once for each clock edge looked at.
  task automatic look;
    logic [9:0] outputs;
    outputs = {code, tone, reference, sel, pol, done};
    for (int i = 0; i < 10; i++)
      if (outputs[i] === 1'bx || outputs[i] === 1'bz)
        unknown++;
  endtask

  initial begin
    // in reset, with tune and the detector inputs quiet
    #0.5 rst_n = 1'b0;
    #0.5 look();
    repeat (4) begin
      @(posedge clk);
      #1;
      look();
    end

    // after release, tuning with the detector outputs pulsing
    rst_n = 1'b1;
    tune = 1'b1;
    repeat (200) begin
      @(posedge clk);
      #1;
      look();
      up = ~up;
      #2 up = ~up;
    end

    $display("unknown_outputs = %0d", unknown);
    if (unknown != 0)
      $fatal(1, "ctrl_reset_tb: FAIL");
    $display("ctrl_reset_tb: pass");
    $finish;
  end

endmodule
