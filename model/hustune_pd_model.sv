// Real-number model of the dead-zone phase detector, two set flip-flops and a shared reset.
`timescale 1ns/1ps

module hustune_pd_model (
  input  logic a,
  input  logic b,
  output logic up,
  output logic dn
);

  localparam real RPD_NS = 0.3;  // reset path, both ways

  real d_lead_ns = 0.8;
  real d_lag_ns  = 0.8;

  // FIGURES
  task automatic set_dead_zone(input real lead, input real lag);
    if (lead + RPD_NS < 0.0 || lag + RPD_NS < 0.0)
      $fatal(1, "hustune_pd_model: dead zone %g %g ns", lead, lag);
    d_lead_ns = lead;
    d_lag_ns  = lag;
  endtask

  // CLOCK AND RESET PATHS
  logic clock_a = 1'b0;
  logic clock_b = 1'b0;
  logic clear = 1'b0;

  always @(a)
    clock_a <= #(d_lead_ns + RPD_NS) a;

  always @(b)
    clock_b <= #(d_lag_ns + RPD_NS) b;

  always @(a or b)
    clear <= #(RPD_NS) a & b;

  // FLIP-FLOPS
  // A clock edge that arrives while the reset is asserted leaves the flip-flop cleared.
  initial begin
    up = 1'b0;
    dn = 1'b0;
  end

  always @(posedge clock_a or posedge clear)
    if (clear)
      up <= 1'b0;
    else
      up <= 1'b1;

  always @(posedge clock_b or posedge clear)
    if (clear)
      dn <= 1'b0;
    else
      dn <= 1'b1;

endmodule
