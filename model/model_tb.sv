// Testbench of the loop model around the modulator RTL, stepped 1 ns at a time.
module model_tb (
    input logic clk  // 125 MHz, one rising edge a clock period of the model
);

  import loop_model::*;

  import "DPI-C" function int record_open(string path);
  import "DPI-C" function void record_write(real outp, real outn);
  import "DPI-C" function int record_close();

  localparam real STEP = 1.0e-9;
  localparam longint STEPS_A_CLOCK = 8;
  localparam longint CLOCKS_A_FRAME = 256;
  localparam real FRAME = STEP * STEPS_A_CLOCK * CLOCKS_A_FRAME;
  localparam longint RESET_FRAMES = 4;
  localparam longint FRAME_STEPS = STEPS_A_CLOCK * CLOCKS_A_FRAME;
  localparam longint EN_RISE_FRAMES = 8;  // pop mode: en rises in off, after the reset
  localparam real PI = 3.141592653589793;

  // MODULATOR
  logic       rst_n = 1'b0;
  logic       en = 1'b1;
  logic [6:0] sample = 7'd0;
  logic       pwm_p;
  logic       pwm_n;
  logic       dir;
  logic       frame;
  logic       hold_n;
  logic       bias_en;
  logic       ready;

  pwm_mod modulator (.*);

  // SETTINGS
  loop_params params;
  driver      loop;
  string      params_path;
  string      prefix;
  string      mode;
  real        vbat;
  real        vlogic;
  real        amplitude_dbfs = -6.0;
  real        tone_hz = 1000.0;
  int         static_sample = 32;
  real        ripple_v = 0.05;
  real        ripple_hz = 1.0 / (48.0 * FRAME);
  string      ripple_paths = "all";
  int         settle_frames;
  int         record_frames;
  int         run_frames = 200;    // pop mode: hold_n's rise to en's fall
  int         after_frames = 200;  // pop mode: hold_n's fall to the end
  bit         pop_mode;

  real        tone_codes;
  real        ripple;
  bit         ripple_pwm = 1'b1;
  bit         ripple_filter = 1'b1;
  bit         ripple_carrier = 1'b1;
  int         duty_file = 0;
  int         events_file = 0;

  // RUN STATE
  longint     steps = 0;
  bit         last_frame = 1'b0;
  bit         last_dir = 1'b0;
  int         frames_since_release = 0;
  bit         recording = 1'b0;
  int         recorded_frames = 0;
  longint     record_start_step = 0;
  real        area_p_clock = 0.0;
  real        area_n_clock = 0.0;
  real        high_p_window = 0.0;
  real        high_n_window = 0.0;
  longint     window_start_step = -1;
  real        error_1 = 0.0;
  real        error_2 = 0.0;
  bit         last_en = 1'b0;
  bit         last_bias_en = 1'b0;
  bit         last_hold_n = 1'b0;
  bit         last_ready = 1'b0;
  longint     hold_rise_step = -1;
  longint     hold_fall_step = -1;

  // SETUP
  initial begin
    if (!$value$plusargs("params=%s", params_path)) $fatal(1, "model: +params=FILE is required");
    if (!$value$plusargs("out=%s", prefix)) $fatal(1, "model: +out=PREFIX is required");
    if (!$value$plusargs("mode=%s", mode)) $fatal(1, "model: +mode=thd|psrr|static|pop is required");

    params = new();
    params.read(params_path);
    vbat   = params.positive("vbat");
    vlogic = params.positive("vlogic");

    case (mode)
      "thd": begin
        settle_frames = 250;
        record_frames = 15625;
      end
      "psrr": begin
        settle_frames = 240;
        record_frames = 480;
      end
      "static": begin
        settle_frames = 200;
        record_frames = 48;
      end
      "pop": begin
        settle_frames = 1;
        record_frames = 1;
      end
      default: $fatal(1, "model: unknown mode %s", mode);
    endcase
    pop_mode = mode == "pop";

    void'($value$plusargs("amplitude_dbfs=%f", amplitude_dbfs));
    void'($value$plusargs("tone_hz=%f", tone_hz));
    void'($value$plusargs("sample=%d", static_sample));
    void'($value$plusargs("ripple_v=%f", ripple_v));
    void'($value$plusargs("ripple_hz=%f", ripple_hz));
    void'($value$plusargs("ripple_paths=%s", ripple_paths));
    void'($value$plusargs("settle_frames=%d", settle_frames));
    void'($value$plusargs("record_frames=%d", record_frames));
    void'($value$plusargs("run_frames=%d", run_frames));
    void'($value$plusargs("after_frames=%d", after_frames));
    void'($value$plusargs("vbat=%f", vbat));
    void'($value$plusargs("vlogic=%f", vlogic));

    if (static_sample < -64 || static_sample > 63) $fatal(1, "model: +sample must be -64 to 63");
    if (settle_frames < 1 || record_frames < 1 || run_frames < 1 || after_frames < 1)
      $fatal(1, "model: frame counts must be positive");
    if (tone_hz <= 0.0 || ripple_hz <= 0.0) $fatal(1, "model: frequencies must be positive");

    read_paths(ripple_paths);

    tone_codes = 64.0 * 10.0 ** (amplitude_dbfs / 20.0);
    ripple     = mode == "psrr" ? ripple_v : 0.0;
    if (mode != "thd") sample = 7'(static_sample);

    loop = new(params, STEP);

    if (record_open({prefix, ".out.bin"}) != 0) $fatal(1, "model: cannot write %s.out.bin", prefix);
    if (pop_mode) begin
      en        = 1'b0;
      recording = 1'b1;
      events_file = $fopen({prefix, ".events.txt"}, "w");
      if (events_file == 0) $fatal(1, "model: cannot write %s.events.txt", prefix);
      $fwrite(events_file, "# event clock, counted from the record's first clock\n");
    end else begin
      duty_file = $fopen({prefix, ".duty.txt"}, "w");
      if (duty_file == 0) $fatal(1, "model: cannot write %s.duty.txt", prefix);
      $fwrite(duty_file, "# frame duty_p duty_n, top turning point to top turning point\n");
    end
  end

  // RIPPLE PATHS
  // Commas between pwm (the legs' supply), filters (the loop filters' OTAs) and carrier (its OTA)
  function automatic void read_paths(string list);
    string token = "";

    ripple_pwm     = 1'b0;
    ripple_filter  = 1'b0;
    ripple_carrier = 1'b0;
    for (int i = 0; i <= list.len(); i++) begin
      if (i < list.len() && list[i] != ",") begin
        token = {token, string'(list[i])};
        continue;
      end
      case (token)
        "all": begin
          ripple_pwm     = 1'b1;
          ripple_filter  = 1'b1;
          ripple_carrier = 1'b1;
        end
        "pwm":     ripple_pwm = 1'b1;
        "filters": ripple_filter = 1'b1;
        "carrier": ripple_carrier = 1'b1;
        default:   $fatal(1, "model: unknown ripple path '%s' in +ripple_paths", token);
      endcase
      token = "";
    end
  endfunction

  // STIMULUS
  // Second-order error feedback to 7 bits, one sample a frame for the next bottom turning point
  function automatic logic [6:0] shaped_sample(real t);
    real wanted;
    real shaped;
    real level;

    wanted = tone_codes * $sin(2.0 * PI * tone_hz * t);
    shaped = wanted - 2.0 * error_1 + error_2;
    level  = real'($rtoi(shaped + (shaped >= 0.0 ? 0.5 : -0.5)));
    if (level > 63.0) level = 63.0;
    if (level < -64.0) level = -64.0;
    error_2 = error_1;
    error_1 = level - shaped;
    return 7'($rtoi(level));
  endfunction

  // ENABLE AND DISABLE
  // The record runs from the start. en rises in off, falls run_frames after hold_n has risen, and
  // the run ends after_frames after hold_n has fallen. The sample is held at +sample until ready
  // rises and is idle from then on, as the chip fades its signal in only after ready.
  function automatic void note(string name, bit level, bit previous, longint clock);
    if (level != previous) $fwrite(events_file, "%s_%s %0d\n", name, level ? "rise" : "fall", clock);
  endfunction

  task automatic sequence_step();
    longint clock;

    clock = steps / STEPS_A_CLOCK;
    note("en", en, last_en, clock);
    note("bias_en", bias_en, last_bias_en, clock);
    note("hold_n", hold_n, last_hold_n, clock);
    note("ready", ready, last_ready, clock);

    if (hold_n && !last_hold_n) hold_rise_step = steps;
    if (!hold_n && last_hold_n) hold_fall_step = steps;
    if (ready && !last_ready) sample <= 7'd0;
    last_en      = en;
    last_bias_en = bias_en;
    last_hold_n  = hold_n;
    last_ready   = ready;

    if (!en && hold_rise_step < 0 && steps >= EN_RISE_FRAMES * FRAME_STEPS) en <= 1'b1;
    if (en && hold_rise_step >= 0 && steps >= hold_rise_step + run_frames * FRAME_STEPS) en <= 1'b0;
    if (hold_fall_step >= 0 && steps >= hold_fall_step + after_frames * FRAME_STEPS) finish_run();
  endtask

  // MODEL STEPS
  // Each rising clock edge runs the loop over the clock period that it ends, with the
  // modulator's outputs of that period; the RTL updates them at the same edge.
  always @(posedge clk) begin
    real t;
    real deviation;

    t = real'(steps) * STEP;

    // Clock average
    if (recording && steps > record_start_step)
      record_write(area_p_clock / (STEPS_A_CLOCK * STEP), area_n_clock / (STEPS_A_CLOCK * STEP));
    area_p_clock = 0.0;
    area_n_clock = 0.0;

    if (pop_mode) sequence_step();

    // Bottom turning point at t
    if (!pop_mode && frame && !last_frame && rst_n) begin
      frames_since_release++;
      if (recording) begin
        recorded_frames++;
        if (recorded_frames == record_frames) finish_run();
      end else if (frames_since_release == settle_frames) begin
        recording         = 1'b1;
        record_start_step = steps;
      end
      if (mode == "thd") sample <= shaped_sample(t + FRAME);
    end

    // Top turning point at t
    if (!pop_mode && !dir && last_dir) begin
      if (recording && window_start_step >= 0
          && window_start_step + STEPS_A_CLOCK * CLOCKS_A_FRAME / 2 >= record_start_step)
        $fwrite(duty_file, "%0d %.9f %.9f\n", recorded_frames, high_p_window / FRAME,
                high_n_window / FRAME);
      high_p_window     = 0.0;
      high_n_window     = 0.0;
      window_start_step = steps;
    end
    last_frame = frame;
    last_dir   = dir;

    // Loop over the clock period from t
    for (longint i = 0; i < STEPS_A_CLOCK; i++) begin
      deviation = ripple == 0.0 ? 0.0 : ripple * $sin(2.0 * PI * ripple_hz * (t + 0.5 * STEP));
      loop.step(t, STEP, ripple_pwm ? vbat + deviation : vbat, ripple_filter ? deviation : 0.0,
                ripple_carrier ? deviation : 0.0, vlogic, pwm_p, pwm_n, dir, hold_n);
      area_p_clock  += loop.area_p;
      area_n_clock  += loop.area_n;
      high_p_window += loop.high_p;
      high_n_window += loop.high_n;
      t += STEP;
    end
    steps += STEPS_A_CLOCK;
    if (!loop.finite()) $fatal(1, "model: loop state is not finite at %g s", t);

    // Reset is taken at the next edge
    if (steps >= RESET_FRAMES * CLOCKS_A_FRAME * STEPS_A_CLOCK) rst_n <= 1'b1;
  end

  task automatic finish_run();
    if (duty_file != 0) $fclose(duty_file);
    if (events_file != 0) $fclose(events_file);
    if (record_close() != 0) $fatal(1, "model: writing %s.out.bin failed", prefix);
    if (pop_mode)
      $display("model: pop, %0d clocks recorded, vbat %.4f V, vlogic %.4f V", steps / STEPS_A_CLOCK,
               vbat, vlogic);
    else
      $display("model: %s, %0d frames recorded after %0d, vbat %.4f V, vlogic %.4f V", mode,
               recorded_frames, settle_frames, vbat, vlogic);
    $finish;
  endtask

endmodule
