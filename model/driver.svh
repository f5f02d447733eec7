// Whole driver: mid-rail reference, carrier, two half-loops and the receiver.
class driver;

  real vcm_ref;
  real vcm_tau;   // time constant of the reference's output network
  real vcm;
  real vcm_decay;
  real vcm_step;

  carrier   car;
  half_loop half_p;
  half_loop half_n;
  receiver  load;

  // Over the last step
  real area_p;
  real area_n;
  real high_p;
  real high_n;

  function new(loop_params params, real step_time);
    vcm_ref = params.positive("vcm_ref");
    vcm_tau = params.positive("vcm_r") * params.positive("vcm_c");
    vcm     = vcm_ref;
    vcm_step  = step_time;
    vcm_decay = $exp(-step_time / vcm_tau);
    car     = new(params);
    half_p  = new(params, step_time, "p");
    half_n  = new(params, step_time, "n");
    load    = new(params);
  endfunction

  // One step from t_start, with the battery and the modulator's outputs held over it. vbat feeds
  // the legs, and the OTAs see the battery's deviation from nominal, dvbat_filter in both
  // half-loops and dvbat_carrier in the carrier.
  function void step(real t_start, real h, real vbat, real dvbat_filter, real dvbat_carrier,
                     real vlogic, bit pwm_p, bit pwm_n, bit dir, bit hold_n);
    real tri_start;
    real d_start_p;
    real d_start_n;
    bit  reset;

    reset     = !hold_n;
    tri_start = car.vo;
    d_start_p = tri_start - half_p.int2.vo;
    d_start_n = tri_start - half_n.int2.vo;

    // BRIDGE AND RECEIVER
    load.run(t_start, h, vbat, half_p.leg, half_n.leg, area_p, area_n, high_p, high_n);

    // MID-RAIL
    if (h != vcm_step) begin
      vcm_decay = $exp(-h / vcm_tau);
      vcm_step  = h;
    end
    vcm = vcm_ref + (vcm - vcm_ref) * vcm_decay;

    // CARRIER AND LOOP FILTERS
    car.run(h, dir ? vlogic : 0.0, vlogic, dvbat_carrier, reset);
    half_p.filter(h, pwm_p ? vlogic : 0.0, area_p / h, vcm, vlogic, dvbat_filter, reset);
    half_n.filter(h, pwm_n ? vlogic : 0.0, area_n / h, vcm, vlogic, dvbat_filter, reset);

    // COMPARATORS
    half_p.compare(t_start, h, d_start_p, car.vo, reset);
    half_n.compare(t_start, h, d_start_n, car.vo, reset);
  endfunction

  // A NaN fails every comparison, so it fails this one
  function bit finite();
    real total;

    total = vcm + car.vo + half_p.int1.vo + half_p.int2.vo + half_n.int1.vo + half_n.int2.vo
            + load.i + area_p + area_n;
    return total > -1.0e6 && total < 1.0e6;
  endfunction

endclass
