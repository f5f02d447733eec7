// Carrier: the direction bit through Rtri into Ctri, Rdc across Ctri, reference from vlogic.
class carrier extends integrator;

  real g_tri;
  real ref_ratio;

  function new(loop_params params);
    super.new(params, "car", params.positive("ctri"), 0.0, 1.0 / params.positive("rdc"), 0.0);
    g_tri     = 1.0 / params.positive("rtri");
    ref_ratio = params.positive("car_ref_ratio");
  endfunction

  // v_dir is dir's level over the step; tri is the output vo
  function void run(real h, real v_dir, real vlogic, real dvbat, bit reset);
    step(h, g_tri, g_tri * v_dir, 0.0, 0.0, ref_ratio * vlogic, dvbat, reset);
  endfunction

endclass
