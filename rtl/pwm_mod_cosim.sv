// Modulator with one input and one output vector for ngspice d_cosim.
`timescale 1ns / 1ps

// d_cosim lists each vector most significant bit first:
// in = {rst_n, sample[6:0], clk} and out = {frame, dir, pwm_n, pwm_p}.
module pwm_mod_cosim (
    input  logic [8:0] in,
    output logic [3:0] out
);

  pwm_mod modulator (
      .clk(in[0]),
      .rst_n(in[8]),
      .sample(in[7:1]),
      .pwm_p(out[0]),
      .pwm_n(out[1]),
      .dir(out[2]),
      .frame(out[3])
  );

endmodule
