// Reset test of the modulator: no unknown output in or after reset.
`timescale 1ns / 1ps

module pwm_mod_reset_tb;

  localparam int FRAME = 256;
  localparam int RESET_CLOCKS = 10;
  localparam int CHECKED_FRAMES = 4;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic [6:0] sample = 7'd0;
  logic       pwm_p, pwm_n, dir, frame;

  int unknown_outputs = 0;

  pwm_mod dut (
      .clk(clk),
      .rst_n(rst_n),
      .sample(sample),
      .pwm_p(pwm_p),
      .pwm_n(pwm_n),
      .dir(dir),
      .frame(frame)
  );

  always #4 clk = ~clk;

  // Known but changing samples on every falling edge
  always @(negedge clk) sample <= sample * 7'd5 + 7'd3;

  task automatic check(string phase);
    logic [3:0] outputs;
    outputs = {frame, dir, pwm_n, pwm_p};
    if ($isunknown(outputs)) begin
      unknown_outputs++;
      if (unknown_outputs <= 10) $display("unknown output %b %s at %0t ns", outputs, phase, $time);
    end
  endtask

  initial begin
    // Registers power up unknown, so checking starts once reset is asserted.
    #2 rst_n = 1'b0;
    #1 check("at reset");
    repeat (RESET_CLOCKS) begin
      @(posedge clk);
      #1 check("in reset");
    end

    @(negedge clk);
    rst_n = 1'b1;
    repeat (CHECKED_FRAMES * FRAME) begin
      @(posedge clk);
      #1 check("after release");
    end

    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

endmodule
