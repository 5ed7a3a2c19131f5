// Real-number model of the squaring and reference comparators, with pol applied to both.
`timescale 1ns/1ps

module hustune_pair_model (
  input  logic crossing,
  input  logic reference,
  input  logic pol,
  output logic a,
  output logic b
);

  real a_rise_ns = 0.0;  // rising crossing to a rising, pol low
  real a_fall_ns = 0.0;  // falling crossing to a rising, pol high
  real b_rise_ns = 0.0;
  real b_fall_ns = 0.0;

  // FIGURES
  task automatic set_delays(input real a_rise, input real a_fall, input real b_rise, input real b_fall);
    if (a_rise < 0.0 || a_fall < 0.0 || b_rise < 0.0 || b_fall < 0.0)
      $fatal(1, "hustune_pair_model: negative delay %g %g %g %g", a_rise, a_fall, b_rise, b_fall);
    a_rise_ns = a_rise;
    a_fall_ns = a_fall;
    b_rise_ns = b_rise;
    b_fall_ns = b_fall;
  endtask

  // COMPARATORS
  // The delay follows the input level that an output edge reports, so an output falling
  // edge takes the other polarity's delay, and so does an edge made by pol alone.
  initial begin
    a = 1'b0;
    b = 1'b0;
  end

  always @(crossing or pol)
    a <= #(crossing ? a_rise_ns : a_fall_ns) crossing ^ pol;

  always @(reference or pol)
    b <= #(reference ? b_rise_ns : b_fall_ns) reference ^ pol;

endmodule
