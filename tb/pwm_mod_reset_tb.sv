// Reset test of the modulator: no unknown output in or after reset, with en low and high.
`timescale 1ns / 1ps

module pwm_mod_reset_tb;

  localparam int FRAME = 256;
  localparam int RESET_CLOCKS = 10;
  localparam int CHECKED_FRAMES = 4;
  localparam int SEQUENCE_FRAMES = 4;  // bias and settle, before ready

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       en = 1'b0;
  logic [6:0] sample = 7'd0;
  logic pwm_p, pwm_n, dir, frame, hold_n, bias_en, ready;

  int unknown_outputs = 0;

  pwm_mod dut (
      .clk(clk),
      .rst_n(rst_n),
      .en(en),
      .sample(sample),
      .pwm_p(pwm_p),
      .pwm_n(pwm_n),
      .dir(dir),
      .frame(frame),
      .hold_n(hold_n),
      .bias_en(bias_en),
      .ready(ready)
  );

  always #4 clk = ~clk;

  // Known but changing samples on every falling edge
  always @(negedge clk) sample <= sample * 7'd5 + 7'd3;

  task automatic check(string phase);
    logic [6:0] outputs;
    outputs = {ready, bias_en, hold_n, frame, dir, pwm_n, pwm_p};
    if ($isunknown(outputs)) begin
      unknown_outputs++;
      if (unknown_outputs <= 10) $display("unknown output %b %s at %0t ns", outputs, phase, $time);
    end
  endtask

  task automatic reset_and_run(string name, int frames);
    #2 rst_n = 1'b0;
    #1 check({name, ", at reset"});
    repeat (RESET_CLOCKS) begin
      @(posedge clk);
      #1 check({name, ", in reset"});
    end

    @(negedge clk);
    rst_n = 1'b1;
    repeat (frames * FRAME) begin
      @(posedge clk);
      #1 check({name, ", after release"});
    end
  endtask

  initial begin
    // Registers power up unknown, so checking starts once reset is asserted. With en high the
    // checked frames run through bias and settle into run.
    reset_and_run("en low", CHECKED_FRAMES);
    if (bias_en !== 1'b0) $fatal(1, "bias_en is %b with en low", bias_en);
    en = 1'b1;
    reset_and_run("en high", SEQUENCE_FRAMES + CHECKED_FRAMES);
    if (ready !== 1'b1)
      $fatal(1, "ready is %b after %0d frames with en high", ready, SEQUENCE_FRAMES + CHECKED_FRAMES);

    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

endmodule
