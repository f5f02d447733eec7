// First integrator: Rin from the modulator pulse, Rfb from the leg output, C1, reference vcm.
class integ1 extends integrator;

  real g_in;
  real g_fb;

  function new(loop_params params);
    super.new(params, "int1", params.positive("c1"), 0.0, 0.0);
    g_in = 1.0 / params.positive("rin");
    g_fb = 1.0 / params.positive("rfb");
  endfunction

  // v_pwm and v_out are averages over the step
  function void run(real h, real v_pwm, real v_out, real vcm, real i_load, real dvbat, bit reset);
    step(h, g_in + g_fb, g_in * v_pwm + g_fb * v_out, 0.0, i_load, vcm, dvbat, reset);
  endfunction

endclass
