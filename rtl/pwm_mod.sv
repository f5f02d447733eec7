// Centre-aligned PWM modulator on an up/down frame counter, with its enable sequencer.
`timescale 1ns / 1ps

module pwm_mod #(
    parameter int N_BIAS   = 128,  // clocks of bias before the loop is released
    parameter int N_SETTLE = 2     // frames of idle code before ready
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic [6:0] sample,   // two's complement
    output logic       pwm_p,
    output logic       pwm_n,
    output logic       dir,      // high while counting up
    output logic       frame,    // first clock of a frame
    output logic       hold_n,   // low holds the analog loop
    output logic       bias_en,
    output logic       ready     // samples are played
);

  localparam logic [6:0] HELD_COUNT = 7'd64;  // middle of the rising ramp

  logic [6:0] count;
  logic [6:0] sample_reg;
  logic       core_rst_n;

  logic [6:0] count_next;
  logic       dir_next;
  logic [6:0] sample_next;
  logic [7:0] code_next;
  logic       bottom;

  // RESET RELEASE
  // rst_n comes from outside the clock domain, so its release is retimed here
  // and the registers below see recovery and removal checks on one clock only.
  reset_sync reset_synchroniser (
      .clk(clk),
      .rst_n(rst_n),
      .core_rst_n(core_rst_n)
  );

  // SEQUENCER
  sequencer #(
      .N_BIAS  (N_BIAS),
      .N_SETTLE(N_SETTLE)
  ) enable_sequencer (
      .clk(clk),
      .rst_n(core_rst_n),
      .en(en),
      .bottom(bottom),
      .bias_en(bias_en),
      .hold_n(hold_n),
      .ready(ready)
  );

  // NEXT STATE
  // The count dwells two clocks on 0 and on 127, so each half frame is 128
  // clocks long and dir has exactly 50 % duty.
  always_comb begin
    count_next = count;
    dir_next   = dir;
    if (dir) begin
      if (count == 7'd127) dir_next = 1'b0;
      else count_next = count + 7'd1;
    end else begin
      if (count == 7'd0) dir_next = 1'b1;
      else count_next = count - 7'd1;
    end
  end

  // The idle code (sample 0) is taken unless ready was high before this turning point
  assign bottom      = !dir && count == 7'd0;
  assign sample_next = bottom ? (ready ? sample : 7'd0) : sample_reg;
  assign code_next   = {1'b0, ~sample_next[6], sample_next[5:0]};

  // REGISTERS
  // The outputs are computed from the next state, so pulses, dir and frame
  // all refer to the count held in the same clock.
  // While hold_n is low the count waits in the middle of the rising ramp, where
  // the held triangle stands. It moves on at the first edge after hold_n rises,
  // so the carrier and the count leave the centre together.
  always_ff @(posedge clk or negedge core_rst_n) begin
    if (!core_rst_n) begin
      count      <= HELD_COUNT;
      dir        <= 1'b1;
      sample_reg <= 7'd0;
      frame      <= 1'b0;
      pwm_p      <= 1'b0;
      pwm_n      <= 1'b0;
    end else if (!hold_n) begin
      count      <= HELD_COUNT;
      dir        <= 1'b1;
      sample_reg <= 7'd0;
      frame      <= 1'b0;
      pwm_p      <= 1'b0;
      pwm_n      <= 1'b0;
    end else begin
      count      <= count_next;
      dir        <= dir_next;
      sample_reg <= sample_next;
      frame      <= bottom;
      pwm_p      <= {1'b0, count_next} >= 8'd128 - code_next;
      pwm_n      <= {1'b0, count_next} >= code_next;
    end
  end

endmodule
