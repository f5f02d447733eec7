// Self-checking testbench of the modulator over every code and through its enable sequence.
`timescale 1ns / 1ps

module pwm_mod_tb;

  localparam int FRAME = 256;
  localparam int HALF = 128;
  localparam int N_BIAS = 128;
  localparam int N_SETTLE = 2;
  localparam int IDLE = 64;
  localparam int HELD_COUNT = 64;
  localparam int HELD_CODE = 100;  // sample held at the input while idle frames are due

  // Rising clock edges from an input change to an output change, the first edge after it being 1
  localparam int EN_TO_BIAS = 3;  // en synchroniser, then the state
  localparam int RESET_TO_BIAS = 5;  // rst_n released with en high: two more for the reset synchroniser
  localparam int EN_TO_STOP = 3;  // ready falls
  localparam int HOLD_TO_DIR_FALL = 64;  // half a ramp, which the carrier climbs from its centre
  localparam int HOLD_TO_FRAME = 192;
  localparam int HOLD_TO_READY = HOLD_TO_FRAME + (N_SETTLE - 1) * FRAME;
  localparam int STOP_TO_OFF = FRAME;  // hold_n's fall to bias_en's

  localparam int MAX_REPORTS = 20;

  logic       clk = 1'b0;
  logic       clock_on = 1'b0;
  logic       rst_n = 1'b1;
  logic       en = 1'b0;
  logic [6:0] sample = 7'd0;
  logic pwm_p, pwm_n, dir, frame, hold_n, bias_en, ready;

  int failures = 0;
  int reports = 0;

  pwm_mod #(
      .N_BIAS  (N_BIAS),
      .N_SETTLE(N_SETTLE)
  ) dut (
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

  always #4 clk = clock_on ? ~clk : 1'b0;

  function automatic logic [6:0] to_sample(int code);
    return 7'(code - 64);
  endfunction

  function automatic int to_code(logic [6:0] value);
    return (int'(value) + 64) % 128;
  endfunction

  task automatic fail(string message);
    failures++;
    if (reports < MAX_REPORTS) $display("FAIL at %0t: %s", $time, message);
    reports++;
  endtask

  // MONITOR
  // Runs 1 ns after every rising edge and holds every frame and every change of
  // the sequencer's outputs to the rules that need no knowledge of en. The
  // directed cases below check the counts from each change of en.
  int edge_count = 0;
  int bias_rise_edge = -1;
  int bias_fall_edge = -1;
  int hold_rise_edge = -1;
  int hold_fall_edge = -1;
  int ready_rise_edge = -1;
  int ready_fall_edge = -1;
  int dir_fall_edge = -1;
  int strobes = 0;  // frame strobes since hold_n rose
  bit hold_seen = 1'b0;  // hold_n has risen since bias_en rose
  bit ready_seen = 1'b0;  // ready has risen since hold_n rose
  bit reset_seen = 1'b0;
  logic prev_bias_en = 1'b0;
  logic prev_hold_n = 1'b0;
  logic prev_ready = 1'b0;
  logic prev_dir = 1'b1;

  // Frame being traced: the first one after hold_n rises starts at clock 64 of its frame
  bit frame_open = 1'b0;
  bit frame_partial;
  bit frame_ready;  // ready was high before the strobe that began it
  int frame_code;
  int frame_clock;
  logic [FRAME-1:0] pwm_p_trace;
  logic [FRAME-1:0] pwm_n_trace;

  int played[128];
  int idle_frames_held = 0;  // idle frames played against a non-idle sample
  int partial_frames = 0;

  always @(negedge rst_n) reset_seen = 1'b1;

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
      fail($sformatf("code %0d: %s spans clocks %0d to %0d, off the top turning point", code, name,
                     first, last));
  endtask

  // The count leaves 64 one clock after hold_n rises, and from there both legs play the
  // idle code together: high from clock 65 of the frame to clock 191.
  task automatic check_partial_frame();
    for (int i = HELD_COUNT; i < FRAME; i++) begin
      logic expected;
      expected = i > HELD_COUNT && i < FRAME - HELD_COUNT;
      if (pwm_p_trace[i] !== expected || pwm_n_trace[i] !== expected)
        fail($sformatf("first frame after hold_n rises: pwm_p, pwm_n are %b%b at clock %0d, expected %b%b",
                       pwm_p_trace[i], pwm_n_trace[i], i, expected, expected));
    end
    partial_frames++;
  endtask

  task automatic close_frame();
    if (frame_partial) begin
      check_partial_frame();
    end else begin
      check_pulse("pwm_p", frame_code, 2 * frame_code, pwm_p_trace);
      check_pulse("pwm_n", frame_code, FRAME - 2 * frame_code, pwm_n_trace);
      if (frame_ready) played[frame_code]++;
    end
    frame_open = 1'b0;
  endtask

  task automatic open_frame(bit partial, bit with_sample, int first_clock);
    frame_open    = 1'b1;
    frame_partial = partial;
    frame_ready   = with_sample;
    frame_code    = with_sample ? to_code(sample) : IDLE;
    frame_clock   = first_clock;
    pwm_p_trace   = '0;
    pwm_n_trace   = '0;
    if (!partial && !with_sample && to_code(sample) != IDLE) idle_frames_held++;
  endtask

  always @(posedge clk) begin
    int phase;
    logic [6:0] outputs;
    #1;
    // Icarus takes $isunknown of a concatenation as 1 whatever its bits, so a variable is tested
    outputs = {ready, bias_en, hold_n, frame, dir, pwm_n, pwm_p};
    edge_count++;

    if (reset_seen) begin
      if (!rst_n && outputs !== 7'b0000100)
        fail($sformatf("ready, bias_en, hold_n, frame, dir, pwm_n, pwm_p are %b in reset", outputs));
      reset_seen = !rst_n;
      frame_open = 1'b0;
      hold_seen  = 1'b0;
      ready_seen = 1'b0;
    end else begin

      // Levels
      if ($isunknown(outputs)) fail($sformatf("outputs are %b", outputs));
      if (!bias_en && (hold_n || ready)) fail("hold_n or ready high while bias_en is low");
      if (ready && !hold_n) fail("ready high while hold_n is low");
      if (!hold_n) begin
        if (pwm_p || pwm_n) fail($sformatf("pwm_p, pwm_n are %b%b while hold_n is low", pwm_p, pwm_n));
        if (!dir) fail("dir low while hold_n is low");
        if (frame && !prev_hold_n) fail("frame strobe while hold_n is low");
      end

      // bias_en
      if (bias_en && !prev_bias_en) begin
        bias_rise_edge = edge_count;
        hold_seen = 1'b0;
      end
      if (!bias_en && prev_bias_en) begin
        bias_fall_edge = edge_count;
        if (hold_seen && edge_count - hold_fall_edge != STOP_TO_OFF)
          fail($sformatf("bias_en falls %0d clocks after hold_n, expected %0d",
                         edge_count - hold_fall_edge, STOP_TO_OFF));
      end

      // hold_n rises after N_BIAS clocks of bias, once
      if (hold_n && !prev_hold_n) begin
        if (hold_seen) fail("hold_n rises twice while bias_en is high");
        if (edge_count - bias_rise_edge != N_BIAS)
          fail($sformatf("hold_n rises %0d clocks after bias_en, expected %0d",
                         edge_count - bias_rise_edge, N_BIAS));
        hold_rise_edge = edge_count;
        hold_seen = 1'b1;
        ready_seen = 1'b0;
        strobes = 0;
        open_frame(1'b1, 1'b0, HELD_COUNT);
      end

      // Carrier phase, taken from hold_n's rise while the count runs
      if (hold_n || prev_hold_n) begin
        phase = (edge_count - hold_rise_edge + HELD_COUNT) % FRAME;
        if (frame != (phase == 0))
          fail($sformatf("frame is %b at clock %0d of the frame", frame, phase));
        if (dir != (phase < HALF)) fail($sformatf("dir is %b at clock %0d of the frame", dir, phase));

        if (phase == 0 && frame_open) close_frame();
        if (phase == 0 && hold_n) begin
          strobes++;
          open_frame(1'b0, prev_ready, 0);
        end

        if (frame_open) begin
          pwm_p_trace[frame_clock] = pwm_p;
          pwm_n_trace[frame_clock] = pwm_n;
          frame_clock++;
        end
      end

      // hold_n falls at a bottom turning point, after a whole idle frame
      if (!hold_n && prev_hold_n) begin
        hold_fall_edge = edge_count;
        if (phase != 0) fail($sformatf("hold_n falls at clock %0d of the frame", phase));
        else if (frame_partial || frame_ready)
          fail("hold_n falls at the end of a frame that was not a whole idle frame");
        frame_open = 1'b0;
      end

      // ready rises at the N_SETTLE-th strobe, once
      if (ready && !prev_ready) begin
        ready_rise_edge = edge_count;
        if (ready_seen) fail("ready rises twice while hold_n is high");
        if (!frame || strobes != N_SETTLE)
          fail($sformatf("ready rises %0d clocks after hold_n, expected %0d", edge_count - hold_rise_edge,
                         HOLD_TO_READY));
        ready_seen = 1'b1;
      end
      if (!ready && prev_ready) ready_fall_edge = edge_count;
      if (!dir && prev_dir) dir_fall_edge = edge_count;
    end

    prev_bias_en = bias_en;
    prev_hold_n  = hold_n;
    prev_ready   = ready;
    prev_dir     = dir;
  end

  // DIRECTED CASES
  // Each case acts 2 ns after a rising edge, after the monitor, or at an offset within the clock
  // for en. An output change at edge e is (e - edge of the action) clocks after the action.
  task automatic step(int clocks = 1);
    repeat (clocks) begin
      @(posedge clk);
      #2;
    end
  endtask

  task automatic set_en(logic value, real offset = 0.0);
    #(offset);
    en = value;
  endtask

  function automatic logic output_bit(string name);
    if (name == "bias_en") return bias_en;
    if (name == "hold_n") return hold_n;
    if (name == "ready") return ready;
    if (name == "frame") return frame;
    $display("FAIL: no output %s", name);
    return 1'bx;
  endfunction

  // Waits for an output to take a value and gives the clocks since the edge `from`
  task automatic wait_for(string name, logic value, int from, int limit, output int clocks);
    while (output_bit(name) !== value && edge_count - from < limit) step();
    clocks = edge_count - from;
    if (output_bit(name) !== value) begin
      fail($sformatf("%s not %b within %0d clocks", name, value, limit));
      clocks = -1;
    end
  endtask

  // +timings prints every timed change
  task automatic expect_clocks(string what, int clocks, int expected);
    if ($test$plusargs("timings")) $display("%s after %0d clocks", what, clocks);
    if (clocks != expected) fail($sformatf("%s after %0d clocks, expected %0d", what, clocks, expected));
  endtask

  // hold_n falls at the second strobe after the state leaves run or settle
  // (the edge before en falls is `origin`)
  function automatic int stop_hold_fall(int origin);
    int first;
    first = origin + EN_TO_STOP + 1;
    while ((first - hold_rise_edge + HELD_COUNT) % FRAME != 0) first++;
    return first + FRAME;
  endfunction

  // Starts from off with en low; en rises, and the whole sequence to ready is timed
  task automatic start(string name, real offset);
    int origin;
    int clocks;
    origin = edge_count;
    set_en(1'b1, offset);
    wait_for("bias_en", 1'b1, origin, 10, clocks);
    expect_clocks({name, ": bias_en rises"}, clocks, EN_TO_BIAS);
    wait_for("hold_n", 1'b1, origin, 400, clocks);
    expect_clocks({name, ": hold_n rises"}, clocks, EN_TO_BIAS + N_BIAS);
    check_release(name);
    wait_for("ready", 1'b1, origin, 2000, clocks);
    expect_clocks({name, ": ready rises"}, clocks, EN_TO_BIAS + N_BIAS + HOLD_TO_READY);
  endtask

  // Rising clock edges from hold_n's rise to the fall of dir and to the first frame strobe
  task automatic check_release(string name);
    int clocks;
    wait_for("frame", 1'b1, hold_rise_edge, 300, clocks);
    expect_clocks({name, ": first frame strobe"}, clocks, HOLD_TO_FRAME);
    expect_clocks({name, ": dir falls"}, dir_fall_edge - hold_rise_edge, HOLD_TO_DIR_FALL);
  endtask

  // en falls `clocks_after_strobe` clocks after a frame strobe, and the stop is timed
  task automatic stop_after_strobe(string name, int clocks_after_strobe, real offset);
    int origin;
    int clocks;
    int expected;
    wait_for("frame", 1'b1, edge_count, 2 * FRAME, clocks);
    step(clocks_after_strobe);
    origin = edge_count;
    set_en(1'b0, offset);
    expected = stop_hold_fall(origin);
    wait_for("ready", 1'b0, origin, 10, clocks);
    expect_clocks({name, ": ready falls"}, clocks, EN_TO_STOP);
    wait_for("hold_n", 1'b0, origin, 3 * FRAME, clocks);
    expect_clocks({name, ": hold_n falls"}, clocks, expected - origin);
    wait_for("bias_en", 1'b0, origin, 4 * FRAME, clocks);
    expect_clocks({name, ": bias_en falls"}, clocks, expected - origin + STOP_TO_OFF);
  endtask

  // Defined end of a case: both legs running with ready, or off with both legs low
  task automatic expect_end(string name, bit running);
    int clocks;
    int high_p = 0;
    int high_n = 0;
    if (running) wait_for("ready", 1'b1, edge_count, 4 * FRAME, clocks);
    else step(3 * FRAME + 10);
    for (int i = 0; i < FRAME; i++) begin
      step();
      high_p += pwm_p;
      high_n += pwm_n;
      if ({bias_en, hold_n, ready} !== {3{running}})
        fail($sformatf("%s: bias_en, hold_n, ready are %b at the end", name, {bias_en, hold_n, ready}));
    end
    if (running && (high_p == 0 || high_n == 0))
      fail($sformatf("%s: legs high for %0d and %0d clocks of a frame at the end", name, high_p, high_n));
    if (!running && (high_p != 0 || high_n != 0)) fail($sformatf("%s: pulses while off", name));
  endtask

  // en rises from off and falls `after` clocks after bias_en has risen
  task automatic en_low_in_bias(int after);
    string name;
    int origin;
    int clocks;
    int expected;
    name = $sformatf("en low %0d clocks into bias", after);
    origin = edge_count;
    set_en(1'b1, 5.0);
    wait_for("bias_en", 1'b1, origin, 10, clocks);
    step(after);
    origin = edge_count;
    set_en(1'b0, 0.5);
    if (after + EN_TO_STOP <= N_BIAS) begin
      wait_for("bias_en", 1'b0, origin, 10, clocks);
      expect_clocks({name, ": bias_en falls"}, clocks, EN_TO_BIAS);
      if (hold_rise_edge > bias_rise_edge) fail({name, ": hold_n rose"});
    end else begin
      wait_for("hold_n", 1'b1, origin, 10, clocks);
      expected = stop_hold_fall(origin);
      wait_for("hold_n", 1'b0, origin, 3 * FRAME, clocks);
      expect_clocks({name, ": hold_n falls"}, clocks, expected - origin);
    end
    expect_end(name, 1'b0);
  endtask

  // en rises from off and falls `after` clocks after hold_n has risen
  task automatic en_low_in_settle(int after);
    string name;
    int origin;
    int clocks;
    int expected;
    name = $sformatf("en low %0d clocks into settle", after);
    origin = edge_count;
    set_en(1'b1, 2.5);
    wait_for("hold_n", 1'b1, origin, 400, clocks);
    step(after);
    origin = edge_count;
    set_en(1'b0, 3.5);
    expected = stop_hold_fall(origin);
    wait_for("hold_n", 1'b0, origin, 3 * FRAME, clocks);
    expect_clocks({name, ": hold_n falls"}, clocks, expected - origin);
    if (ready_rise_edge > hold_rise_edge) fail({name, ": ready rose"});
    expect_end(name, 1'b0);
  endtask

  // The stop runs to its end, then the driver starts again: bias_en is low for one clock
  task automatic expect_restart(string name, int origin, int expected);
    int clocks;
    wait_for("bias_en", 1'b0, origin, 4 * FRAME, clocks);
    expect_clocks({name, ": hold_n falls"}, hold_fall_edge - origin, expected - origin);
    expect_clocks({name, ": bias_en falls"}, clocks, expected - origin + STOP_TO_OFF);
    wait_for("bias_en", 1'b1, origin, 4 * FRAME, clocks);
    expect_clocks({name, ": bias_en low"}, edge_count - bias_fall_edge, 1);
    expect_end(name, 1'b1);
  endtask

  // en falls in run and rises again `delay` clocks later, or `delay` clocks after hold_n has fallen
  task automatic en_high_in_stop(bit after_hold_fall, int delay);
    string name;
    int origin;
    int clocks;
    int expected;
    if (after_hold_fall) name = $sformatf("en high again %0d clocks after hold_n's fall", delay);
    else name = $sformatf("en high again %0d clocks after its fall", delay);
    wait_for("frame", 1'b1, edge_count, 2 * FRAME, clocks);
    step(after_hold_fall ? 200 : 10);
    origin = edge_count;
    set_en(1'b0, 2.0);
    expected = stop_hold_fall(origin);
    if (after_hold_fall) wait_for("hold_n", 1'b0, origin, 3 * FRAME, clocks);
    step(delay);
    set_en(1'b1, 1.0);
    expect_restart(name, origin, expected);
  endtask

  // STIMULUS
  initial begin
    int origin;
    int clocks;
    int expected;

    $timeformat(-9, 0, " ns", 0);

    // POWER-UP
    // en and rst_n settle before the clock starts
    sample = to_sample(HELD_CODE);
    #2 rst_n = 1'b0;
    #1 en = 1'b1;
    #7 rst_n = 1'b1;
    #10;
    if ({ready, bias_en, hold_n, frame, dir, pwm_n, pwm_p} !== 7'b0000100)
      fail($sformatf("ready, bias_en, hold_n, frame, dir, pwm_n, pwm_p are %b before the clock runs",
                     {ready, bias_en, hold_n, frame, dir, pwm_n, pwm_p}));
    #10 clock_on = 1'b1;
    wait_for("bias_en", 1'b1, 0, 10, clocks);
    expect_clocks("power-up: bias_en rises", clocks, RESET_TO_BIAS);
    wait_for("hold_n", 1'b1, 0, 400, clocks);
    expect_clocks("power-up: hold_n rises", clocks, RESET_TO_BIAS + N_BIAS);
    check_release("power-up");
    wait_for("ready", 1'b1, 0, 2000, clocks);
    expect_clocks("power-up: ready rises", clocks, RESET_TO_BIAS + N_BIAS + HOLD_TO_READY);

    // EVERY CODE
    // ready rose at a strobe, and that frame is idle. Each code is put on the input well
    // before its bottom turning point, and the input is disturbed twice during the frame that
    // uses it.
    step(20);
    sample = to_sample(0);
    for (int code = 0; code < 128; code++) begin
      wait_for("frame", 1'b1, edge_count, 2 * FRAME, clocks);
      step(20);
      sample = ~to_sample(code);
      step(100);
      sample = to_sample(127 - code);
      step(80);
      sample = to_sample((code + 1) % 128);
    end

    // STOP FROM RUN
    // The state leaves run one clock before a frame strobe, which gives the least wait for hold_n's
    // fall, then in the clock of a strobe, which gives the largest.
    sample = to_sample(HELD_CODE);
    stop_after_strobe("stop, least", FRAME - 4, 1.0);
    expect_end("stop, least", 1'b0);
    start("second start", 3.0);
    stop_after_strobe("stop, largest", FRAME - 3, 4.5);
    expect_end("stop, largest", 1'b0);

    // EN LOW DURING BIAS
    // 100 clocks into bias, then 3; then where the fall reaches the state in the last clock of
    // bias, and one clock later, in the first clock of settle
    en_low_in_bias(100);
    en_low_in_bias(3);
    en_low_in_bias(N_BIAS - EN_TO_STOP);
    en_low_in_bias(N_BIAS - EN_TO_STOP + 1);

    // EN LOW DURING SETTLE
    // In the first whole frame, then in the part frame that follows hold_n's rise
    en_low_in_settle(300);
    en_low_in_settle(10);

    // EN HIGH FOR ONE CLOCK
    origin = edge_count;
    set_en(1'b1, 5.0);
    step();
    set_en(1'b0, 0.5);
    wait_for("bias_en", 1'b1, origin, 10, clocks);
    expect_clocks("en high for one clock: bias_en rises", clocks, EN_TO_BIAS);
    step();
    if (bias_en) fail("en high for one clock: bias_en high for more than one clock");
    expect_end("en high for one clock", 1'b0);

    // EN LOW FOR ONE CLOCK IN RUN
    // The glitch stops the driver, which then starts again from off, as en is high.
    start("third start", 1.5);
    step(40);
    origin = edge_count;
    set_en(1'b0, 5.0);
    expected = stop_hold_fall(origin);
    step();
    set_en(1'b1, 0.5);
    expect_restart("en low for one clock", origin, expected);

    // EN HIGH AGAIN DURING STOP
    // 40 clocks after it fell, before hold_n falls, then 100 clocks after hold_n has fallen
    en_high_in_stop(1'b0, 40);
    en_high_in_stop(1'b1, 100);

    // RESET
    // Asserted between clock edges, reset must reach the outputs without a clock. en changes
    // while rst_n is low and rises 40 clocks before the release; then rst_n is released 7 clocks
    // before en rises; last, en ends low and the driver stays off.
    @(posedge clk);
    #3 rst_n = 1'b0;
    #1;
    if ({ready, bias_en, hold_n, frame, dir, pwm_n, pwm_p} !== 7'b0000100)
      fail($sformatf("ready, bias_en, hold_n, frame, dir, pwm_n, pwm_p are %b 1 ns after reset",
                     {ready, bias_en, hold_n, frame, dir, pwm_n, pwm_p}));
    set_en(1'b0, 3.0);
    step(5);
    set_en(1'b1, 1.0);
    step(3);
    set_en(1'b0, 0.0);
    step(10);
    set_en(1'b1, 3.0);
    step(40);
    origin = edge_count;
    #1 rst_n = 1'b1;
    wait_for("bias_en", 1'b1, origin, 10, clocks);
    expect_clocks("rst_n released after en: bias_en rises", clocks, RESET_TO_BIAS);
    wait_for("hold_n", 1'b1, origin, 400, clocks);
    check_release("rst_n released after en");
    expect_end("rst_n released after en", 1'b1);

    #4 rst_n = 1'b0;
    step(2);
    set_en(1'b0, 1.0);
    step(2);
    #1 rst_n = 1'b1;
    step(7);
    start("rst_n released before en", 0.5);
    expect_end("rst_n released before en", 1'b1);

    #2 rst_n = 1'b0;
    step(3);
    set_en(1'b0, 2.0);
    step(4);
    #1 rst_n = 1'b1;
    expect_end("en low through reset", 1'b0);

    for (int code = 0; code < 128; code++)
      if (played[code] == 0) fail($sformatf("code %0d never played", code));
    if (idle_frames_held < 10)
      fail($sformatf("%0d idle frames against a held sample, expected 10 or more", idle_frames_held));
    if (partial_frames < 10) fail($sformatf("%0d first frames after hold_n's rise checked", partial_frames));

    if (reports > MAX_REPORTS) $display("%0d more failures not shown", reports - MAX_REPORTS);
    $display("failures = %0d", failures);
    $finish(0);
  end

  initial begin
    #(FRAME * 8 * 600);
    fail("timed out");
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
