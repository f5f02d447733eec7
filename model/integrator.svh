// Inverting integrator around a one-pole OTA, solved on the charge of its summing node.
//
// The summing node holds q = cf (vs - vo) + cz (vs - vz) + cp vs, where vo is the OTA output and
// vz the far side of an input capacitor (Cz in integ2, none elsewhere). Resistors bring the
// current dq/dt = i_ext - g_ext vs + g_out (vo - vs), g_out being a resistor from the output (Rdc).
class integrator;

  // The interface carries no input capacitance, so the input pair's gate capacitance and the
  // wiring are taken as 1 pF. Without it a current-limited OTA would let the summing node jump
  // within a step, and integ1's output with it, so Cz would feed a step current into integ2.
  localparam real SUM_CAP = 1.0e-12;

  // CELL
  real cf;      // feedback capacitor
  real cz;      // input capacitor, 0 if none
  real cp;      // summing node to ground
  real g_out;   // conductance from output to summing node

  // OTA
  real a0;
  real wp;      // open-loop pole (rad/s)
  real iout_max;
  real vout_min;
  real vout_max;
  real offset;  // input offset, as if added to the reference
  real ps;      // input offset per volt of battery deviation
  real ps_rate; // input offset per V/s of the battery's rate of change

  // STATE
  real q;
  real vo;
  real vs;
  real i_ota;   // output current over the last step, sourcing positive
  bit  limited;
  real dvbat_last;

  // exp(-k h) of the last step length
  real decay_step;
  real decay;

  function new(loop_params params, string ota, real feedback, real input_cap, real output_g,
               real input_offset);
    cf            = feedback;
    cz            = input_cap;
    g_out         = output_g;
    cp            = SUM_CAP;
    a0            = params.positive({ota, "_a0"});
    wp            = 2.0 * 3.141592653589793 * params.positive({ota, "_gbw"}) / a0;
    iout_max      = params.positive({ota, "_iout_max"});
    vout_min      = params.get({ota, "_vout_min"});
    vout_max      = params.get({ota, "_vout_max"});
    offset        = input_offset;
    ps            = params.get({ota, "_ps"});
    ps_rate       = params.get({ota, "_ps_rate"});
    if (vout_max <= vout_min) $fatal(1, "model: %s_vout_max must exceed %s_vout_min", ota, ota);
    q       = 0.0;
    vo      = 0.5 * (vout_min + vout_max);
    vs      = vo;
    i_ota   = 0.0;
    limited = 0;
    dvbat_last = 0.0;
    decay_step = 0.0;
    decay      = 1.0;
  endfunction

  function real clamp(real v);
    if (v < vout_min) return vout_min;
    if (v > vout_max) return vout_max;
    return v;
  endfunction

  // One step of h seconds. i_ext and g_ext describe the resistors from other nodes, vz is the
  // input capacitor's far side at the end of the step, i_load what the output feeds elsewhere.
  function void step(real h, real g_ext, real i_ext, real vz, real i_load, real vref,
                     real dvbat, bit reset);
    real vp;
    real q_new;
    real a;
    real b;
    real k;
    real v_final;
    real vo_new;
    real vs_new;
    real current;
    real d;

    // Above the OTA's dominant pole its output follows the battery, which referred to the input
    // is an offset in quadrature with the ripple. It is taken from the battery's rate of change.
    vp = vref + offset + ps * dvbat + ps_rate * (dvbat - dvbat_last) / h;
    dvbat_last = dvbat;

    // RESET
    // The switch shorts cf (and g_out beside it), so the OTA follows its own input.
    if (reset) begin
      vo      = clamp(vp * a0 / (1.0 + a0));
      vs      = vo;
      q       = cz * (vs - vz) + cp * vs;
      i_ota   = 0.0;
      limited = 0;
      return;
    end

    // SUMMING NODE
    q_new = q + h * (i_ext - g_ext * vs + g_out * (vo - vs));

    // OTA
    // With vs = a + b vo the one-pole OTA is a first-order lag, solved exactly over the step.
    a       = (q_new + cz * vz) / (cf + cz + cp);
    b       = cf / (cf + cz + cp);
    k       = wp * (1.0 + a0 * b);
    v_final = wp * a0 * (vp - a) / k;
    if (h != decay_step) begin
      decay      = $exp(-k * h);
      decay_step = h;
    end
    vo_new  = clamp(v_final + (vo - v_final) * decay);
    vs_new  = a + b * vo_new;
    current = cf * ((vo_new - vs_new) - (vo - vs)) / h + g_out * (vo - vs) + i_load;

    // CURRENT LIMIT
    // The OTA delivers iout_max into cf and the load, and the rest charges the summing node
    // away from virtual ground; solved implicitly in vs.
    limited = 0;
    if (current > iout_max || current < -iout_max) begin
      current = current > 0.0 ? iout_max : -iout_max;
      d       = (vo - vs) + (current - i_load - g_out * (vo - vs)) * h / cf;
      vs_new  = (q + h * (i_ext + g_out * d) + cf * d + cz * vz) / (cz + cp + h * g_ext);
      vo_new  = vs_new + d;
      if (vo_new == clamp(vo_new)) begin
        q_new   = -cf * d + cz * (vs_new - vz) + cp * vs_new;
        limited = 1;
      end else begin
        vo_new = clamp(vo_new);
        vs_new = a + b * vo_new;
      end
    end

    q     = q_new;
    vo    = vo_new;
    vs    = vs_new;
    i_ota = current;
  endfunction

endclass
