// PWM comparator: the leg goes high while tri is above integ2's output.
//
// comp_offset_p and comp_offset_n are each leg's tri - v2 midway between its two switching points,
// and comp_hyst the distance between them.
class pwm_comp;

  real offset;
  real hyst;
  bit  high;

  function new(loop_params params, string side);
    offset = params.get({"comp_offset_", side});
    hyst   = params.get("comp_hyst");
    if (hyst < 0.0) $fatal(1, "model: comp_hyst must not be negative");
    high = 0;
  endfunction

  // Input difference tri - v2 at the start and end of a step. Returns the fraction of the step
  // at which the output toggles, linear between the two, or -1 when it holds.
  function real step(real d_start, real d_end, bit reset);
    real threshold;

    if (reset) begin
      high = 0;
      return -1.0;
    end

    threshold = high ? offset - 0.5 * hyst : offset + 0.5 * hyst;
    if (high ? d_end >= threshold : d_end <= threshold) return -1.0;

    high = !high;
    if (high ? d_start >= threshold : d_start <= threshold) return 0.0;
    return (threshold - d_start) / (d_end - d_start);
  endfunction

endclass
