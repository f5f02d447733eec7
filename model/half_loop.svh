// Half-loop: integ1, integ2, the PWM comparator and one bridge leg.
class half_loop;

  integ1     int1;
  integ2     int2;
  pwm_comp   comp;
  bridge_leg leg;

  // side is "p" or "n", which picks that leg's offsets
  function new(loop_params params, real step_time, string side);
    int1 = new(params, side);
    int2 = new(params, side);
    comp = new(params, side);
    leg  = new(params, step_time);
  endfunction

  // v_pwm is the modulator pulse's level, v_out the leg output's average over the step
  function void filter(real h, real v_pwm, real v_out, real vcm, real vlogic, real dvbat,
                       bit reset);
    real v1_start;

    v1_start = int1.vo;
    int1.run(h, v_pwm, v_out, vcm, int2.i_in, dvbat, reset);
    int2.run(h, v1_start, int1.vo, vlogic, dvbat, reset);
  endfunction

  function void compare(real t_start, real h, real d_start, real tri_end, bit reset);
    real fraction;

    if (reset) begin
      void'(comp.step(0.0, 0.0, 1));
      leg.hold_low();
      return;
    end
    fraction = comp.step(d_start, tri_end - int2.vo, 0);
    if (fraction >= 0.0) leg.schedule(t_start + fraction * h, comp.high);
  endfunction

endclass
