// Second integrator: R2 with Cz across it from integ1's output, C2, reference from vlogic.
class integ2 extends integrator;

  real g2;
  real ref_ratio;
  real i_in;      // current drawn from integ1's output over the last step

  function new(loop_params params, string side);
    super.new(params, "int2", params.positive("c2"), params.positive("cz"), 0.0,
              params.get({"int2_offset_", side}));
    g2        = 1.0 / params.positive("r2");
    ref_ratio = params.positive("int2_ref_ratio");
    i_in      = 0.0;
  endfunction

  function void run(real h, real v1_start, real v1_end, real vlogic, real dvbat, bit reset);
    real vs_start;
    real v1_mean;

    vs_start = vs;
    v1_mean  = 0.5 * (v1_start + v1_end);
    step(h, g2, g2 * v1_mean, v1_end, 0.0, ref_ratio * vlogic, dvbat, reset);
    i_in = g2 * (v1_mean - vs_start) + cz * ((v1_end - vs) - (v1_start - vs_start)) / h;
  endfunction

endclass
