// Modulator with one input and one output vector for ngspice d_cosim.
`timescale 1ns / 1ps

// d_cosim lists each vector most significant bit first:
// in = {en, rst_n, sample[6:0], clk} and
// out = {ready, bias_en, hold_n, frame, dir, pwm_n, pwm_p}.
module pwm_mod_cosim (
    input  logic [9:0] in,
    output logic [6:0] out
);

  pwm_mod modulator (
      .clk(in[0]),
      .sample(in[7:1]),
      .rst_n(in[8]),
      .en(in[9]),
      .pwm_p(out[0]),
      .pwm_n(out[1]),
      .dir(out[2]),
      .frame(out[3]),
      .hold_n(out[4]),
      .bias_en(out[5]),
      .ready(out[6])
  );

endmodule
