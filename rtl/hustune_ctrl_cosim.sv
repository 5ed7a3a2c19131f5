// Single-vector wrapper of the tuning controller for d_cosim, whose port order vlnggen does not keep.
`timescale 1ns/1ps

module hustune_ctrl_cosim (
  input  logic [4:0] din,   // {clk, rst_n, tune, up, dn}
  output logic [9:0] dout   // {code[4:0], tone, reference, sel, pol, done}
);

  // d_cosim maps its first input and first output to the most significant bit
  hustune_ctrl controller (
    .clk       (din[4]),
    .rst_n     (din[3]),
    .tune      (din[2]),
    .up        (din[1]),
    .dn        (din[0]),
    .code      (dout[9:5]),
    .tone      (dout[4]),
    .reference (dout[3]),
    .sel       (dout[2]),
    .pol       (dout[1]),
    .done      (dout[0])
  );

endmodule
