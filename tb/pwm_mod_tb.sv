// Self-checking testbench of the modulator over every code.
`timescale 1ns / 1ps

module pwm_mod_tb;

  localparam int FRAME = 256;
  localparam int HALF = 128;
  localparam int RELEASE_TO_FRAME = 192;  // rst_n to the bottom turning point, synchroniser included
  localparam int RELEASE_TO_DIR_FALL = 64;  // half a ramp, which the carrier climbs from its centre
  localparam int MAX_REPORTS = 20;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic [6:0] sample = 7'd0;
  logic       pwm_p, pwm_n, dir, frame;

  int failures = 0;
  int reports = 0;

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

  function automatic logic [6:0] to_sample(int code);
    return 7'(code - 64);
  endfunction

  task automatic fail(string message);
    failures++;
    if (reports < MAX_REPORTS) $display("FAIL at %0t ns: %s", $time, message);
    reports++;
  endtask

  // STIMULUS
  // Each frame's code is put on the input well before its bottom turning
  // point, and the input is disturbed twice during the frame that uses it.
  initial begin
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    sample = to_sample(0);
    for (int code = 0; code < 128; code++) begin
      do begin
        @(posedge clk);
        #1;
      end while (!frame);
      repeat (20) @(negedge clk);
      sample = ~to_sample(code);
      repeat (100) @(negedge clk);
      sample = to_sample(127 - code);
      repeat (80) @(negedge clk);
      sample = to_sample((code + 1) % 128);
    end
  end

  // CHECKS
  logic [FRAME-1:0] pwm_p_trace;
  logic [FRAME-1:0] pwm_n_trace;
  logic [FRAME-1:0] dir_trace;

  task automatic check_pulse(string name, int code, int expected, logic [FRAME-1:0] trace);
    int high = 0;
    int first = -1;
    int last = -1;
    for (int i = 0; i < FRAME; i++) begin
      if (trace[i]) begin
        high++;
        if (first < 0) first = i;
        last = i;
      end
    end
    if (high != expected)
      fail($sformatf("code %0d: %s high for %0d clocks, expected %0d", code, name, high, expected));
    if (high > 0 && last - first + 1 != high)
      fail($sformatf("code %0d: %s is not one pulse", code, name));
    // A pulse centred on the top turning point spans clocks 127 - k to 128 + k.
    if (high > 0 && first + last != FRAME - 1)
      fail($sformatf("code %0d: %s spans clocks %0d to %0d, off the top turning point", code, name, first, last));
  endtask

  // Rising clock edges from the release of rst_n to the fall of dir and to the first frame strobe
  task automatic check_release(string which);
    int since_release = 0;
    int dir_fall = -1;
    do begin
      @(posedge clk);
      #1;
      since_release++;
      if (!dir && dir_fall < 0) dir_fall = since_release;
    end while (!frame && since_release <= FRAME);
    if (dir_fall != RELEASE_TO_DIR_FALL)
      fail($sformatf("%s: dir falls %0d clocks after release, expected %0d", which, dir_fall,
                     RELEASE_TO_DIR_FALL));
    if (since_release != RELEASE_TO_FRAME)
      fail($sformatf("%s: first frame %0d clocks after release, expected %0d", which, since_release,
                     RELEASE_TO_FRAME));
  endtask

  initial begin
    int dir_high;

    @(posedge rst_n);
    check_release("first release");

    for (int code = 0; code < 128; code++) begin
      for (int i = 0; i < FRAME; i++) begin
        if (i > 0) begin
          @(posedge clk);
          #1;
        end
        if (frame != (i == 0))
          fail($sformatf("code %0d: frame is %b at clock %0d of the frame", code, frame, i));
        pwm_p_trace[i] = pwm_p;
        pwm_n_trace[i] = pwm_n;
        dir_trace[i]   = dir;
      end

      // dir: 128 clocks high from the bottom turning point, then 128 low
      dir_high = 0;
      for (int i = 0; i < FRAME; i++) begin
        if (dir_trace[i] != (i < HALF)) dir_high = -FRAME;
        dir_high += dir_trace[i];
      end
      if (dir_high != HALF) fail($sformatf("code %0d: dir is not high for exactly the first half", code));

      check_pulse("pwm_p", code, 2 * code, pwm_p_trace);
      check_pulse("pwm_n", code, FRAME - 2 * code, pwm_n_trace);

      @(posedge clk);
      #1;
    end

    // SECOND RESET
    // Asserted between clock edges, reset must reach the outputs without a clock. Released
    // just after a rising edge this time, it must give the same first frame as above.
    @(posedge clk);
    #2 rst_n = 1'b0;
    #1;
    if ({frame, dir, pwm_n, pwm_p} !== 4'b0100)
      fail($sformatf("frame, dir, pwm_n, pwm_p are %b 1 ns after reset, expected 0100",
                     {frame, dir, pwm_n, pwm_p}));
    repeat (3) @(posedge clk);
    #1 rst_n = 1'b1;
    check_release("second release");

    if (reports > MAX_REPORTS) $display("%0d more failures not shown", reports - MAX_REPORTS);
    $display("failures = %0d", failures);
    $finish(0);
  end

  initial begin
    #(FRAME * 8 * 150);
    fail("timed out");
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
