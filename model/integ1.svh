// First integrator: Rin in two parts with CF between them, Rfb from the leg output, C1, reference vcm.
class integ1 extends integrator;

  real g_tap;     // Rin from the pulse to CF's node
  real g_sum;     // Rin from CF's node to the summing node
  real g_fb;
  real c_filter;  // CF
  real v_filter;  // CF's node

  // exp(-h/tau) of the input filter for the last step length
  real filter_step;
  real filter_decay;

  function new(loop_params params, string side);
    real rin;
    real rin_tap;

    super.new(params, "int1", params.positive("c1"), 0.0, 0.0, params.get({"int1_offset_", side}));
    rin     = params.positive("rin");
    rin_tap = params.positive("rin_tap");
    if (rin_tap >= rin) $fatal(1, "model: rin_tap must be less than rin");
    g_tap        = 1.0 / rin_tap;
    g_sum        = 1.0 / (rin - rin_tap);
    g_fb         = 1.0 / params.positive("rfb");
    c_filter     = params.positive("cf");
    v_filter     = 0.0;
    filter_step  = 0.0;
    filter_decay = 1.0;
  endfunction

  // v_pwm is the pulse's level over the step, v_out the leg output's average over it
  function void run(real h, real v_pwm, real v_out, real vcm, real i_load, real dvbat, bit reset);
    real g;
    real v_final;
    real v_mean;

    // INPUT FILTER
    // Exact for the pulse's level over the step, with the summing node held at its start value as
    // the integrator takes it. The summing node is fed the step's average current.
    g       = g_tap + g_sum;
    v_final = (g_tap * v_pwm + g_sum * vs) / g;
    if (h != filter_step) begin
      filter_decay = $exp(-g * h / c_filter);
      filter_step  = h;
    end
    v_mean   = v_final + (v_filter - v_final) * (1.0 - filter_decay) * c_filter / (g * h);
    v_filter = v_final + (v_filter - v_final) * filter_decay;

    step(h, g_sum + g_fb, g_sum * v_mean + g_fb * v_out, 0.0, i_load, vcm, dvbat, reset);
  endfunction

endclass
