// Receiver between the legs, L di/dt = v(outp) - v(outn) - R i, with i leaving outp.
//
// Between leg edges every source is constant, so the current is an exact exponential. run()
// walks the edges inside one step and returns each output's integral and high time over it.
class receiver;

  real r_load;
  real l_load;
  real i;

  // exp(-span r / l) of the last span and resistance
  real decay_span;
  real decay_r;
  real decay;

  function new(loop_params params);
    r_load = params.positive("r_load");
    l_load = params.positive("l_load");
    i      = 0.0;
    decay_span = 0.0;
    decay_r    = 0.0;
    decay      = 1.0;
  endfunction

  function void run(real t_start, real h, real vbat, bridge_leg leg_p, bridge_leg leg_n,
                    output real area_p, output real area_n,
                    output real high_p, output real high_n);
    real t;
    real t_end;
    real t_next;
    real span;
    real source_p;
    real source_n;
    real ron_p;
    real ron_n;
    real r_total;
    real i_final;
    real charge;

    area_p = 0.0;
    area_n = 0.0;
    high_p = 0.0;
    high_n = 0.0;
    t      = t_start;
    t_end  = t_start + h;

    while (t < t_end) begin
      t_next = t_end;
      if (leg_p.next_edge() < t_next) t_next = leg_p.next_edge();
      if (leg_n.next_edge() < t_next) t_next = leg_n.next_edge();
      if (t_next < t) t_next = t;
      span = t_next - t;

      if (span > 0.0) begin
        // outp sources i, outn sinks it
        leg_p.source(vbat, i, source_p, ron_p);
        leg_n.source(vbat, -i, source_n, ron_n);
        if (leg_p.is_high(i)) high_p += span;
        if (leg_n.is_high(-i)) high_n += span;

        r_total = r_load + ron_p + ron_n;
        i_final = (source_p - source_n) / r_total;
        if (span != decay_span || r_total != decay_r) begin
          decay      = $exp(-span * r_total / l_load);
          decay_span = span;
          decay_r    = r_total;
        end
        charge  = i_final * span + (i - i_final) * (l_load / r_total) * (1.0 - decay);
        i       = i_final + (i - i_final) * decay;

        area_p += source_p * span - ron_p * charge;
        area_n += source_n * span + ron_n * charge;
      end

      t = t_next;
      leg_p.apply_edges(t);
      leg_n.apply_edges(t);
    end
  endfunction

endclass
