// The tuning controller wired to the real-number models of the filter, the comparator pair and the
// detector. The detector's outputs come out and up and dn go back in, so that a bench can cut or
// force them; the model bench, the logic bench and the flow's power run connect them straight.
`timescale 1ns/1ps

module hustune_channel (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       tune,
  input  logic       up,           // the controller's up and dn inputs
  input  logic       dn,
  output logic       detector_up,  // the detector model's outputs
  output logic       detector_dn,
  output logic [4:0] code,
  output logic       tone,
  output logic       reference,
  output logic       sel,
  output logic       pol,
  output logic       done,
  output logic       crossing,
  output logic       a,
  output logic       b
);

  hustune_ctrl ctrl (
    .clk       (clk),
    .rst_n     (rst_n),
    .tune      (tune),
    .up        (up),
    .dn        (dn),
    .code      (code),
    .tone      (tone),
    .reference (reference),
    .sel       (sel),
    .pol       (pol),
    .done      (done)
  );

  hustune_filter_model filter (
    .tone     (tone),
    .code     (code),
    .crossing (crossing)
  );

  hustune_pair_model pair (
    .crossing  (crossing),
    .reference (reference),
    .pol       (pol),
    .a         (a),
    .b         (b)
  );

  hustune_pd_model detector (
    .a  (a),
    .b  (b),
    .up (detector_up),
    .dn (detector_dn)
  );

  // FIGURES OF A BENCH
  // The bank's cut-off at each code from the one at code 16, as its capacitor equation gives it,
  // with one excess lag for every code, and the pair and detector figures.
  task automatic set_figures(input real fclk_hz, input real fc16_mhz, input real excess_ns,
                             input real a_rise_ns, input real a_fall_ns, input real b_rise_ns,
                             input real b_fall_ns, input real d_lead_ns, input real d_lag_ns);
    filter.set_clock(fclk_hz);
    for (int i = 0; i < 32; i++)
      filter.set_code(i, fc16_mhz * (0.7 + 0.6 * 16.0 / 31.0) / (0.7 + 0.6 * i / 31.0), excess_ns);
    pair.set_delays(a_rise_ns, a_fall_ns, b_rise_ns, b_fall_ns);
    detector.set_dead_zone(d_lead_ns, d_lag_ns);
  endtask

endmodule
