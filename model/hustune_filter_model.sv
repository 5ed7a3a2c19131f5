// Real-number model of the filter, whose output crossings follow the tone by the lag at the code.
`timescale 1ns/1ps

module hustune_filter_model (
  input  logic       tone,
  input  logic [4:0] code,
  output logic       crossing  // sign of the differential output
);

  localparam real PI = 3.14159265358979323846;

  real fclk_hz = 80.0e6;
  real fc_mhz [0:31];     // -3 dB cut-off at each code
  real excess_ns [0:31];  // lag beyond the Butterworth phase

  // FIGURES
  task automatic set_clock(input real hz);
    if (hz <= 0.0)
      $fatal(1, "hustune_filter_model: fclk %g Hz", hz);
    fclk_hz = hz;
  endtask

  task automatic set_code(input int index, input real cutoff_mhz, input real lag_excess_ns);
    if (index < 0 || index > 31 || cutoff_mhz <= 0.0)
      $fatal(1, "hustune_filter_model: code %0d, cut-off %g MHz", index, cutoff_mhz);
    fc_mhz[index] = cutoff_mhz;
    excess_ns[index] = lag_excess_ns;
  endtask

  // LAG
  // phase lag in radians of 1/((s+1)(s^2+s+1)) at x = f/fc
  function automatic real phase(input real x);
    return $atan(x) + $atan2(x, 1.0 - x * x);
  endfunction

  function automatic real fc(input logic [4:0] index);
    return 1.0e6 * fc_mhz[index];
  endfunction

  function automatic real excess(input logic [4:0] index);
    return 1.0e-9 * excess_ns[index];
  endfunction

  // lag(code) = phase(f_tone / fc(code)) / (2 pi f_tone) + excess(code)
  function automatic real lag_ns(input logic [4:0] index);
    real f_tone;
    f_tone = fclk_hz / 8.0;
    return 1.0e9 * (phase(f_tone / fc(index)) / (2.0 * PI * f_tone) + excess(index));
  endfunction

  // TRANSPORT DELAY
  // The code is taken at the tone edge, and every edge in flight is kept.
  initial crossing = 1'b0;

  always @(tone)
    crossing <= #(lag_ns(code)) tone;

endmodule
