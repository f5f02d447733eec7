// Bridge leg: delayed comparator edges, dead time, switch resistance and body diodes.
class bridge_leg;

  localparam int LOW      = 0;  // NMOS on
  localparam int OPEN     = 1;  // both switches off
  localparam int HIGH     = 2;  // PMOS on
  localparam int MAX_EDGES = 16;

  // The interface carries no diode parameter. The drop is that of the power devices' body
  // diodes at the receiver's current.
  localparam real DIODE_DROP = 0.65;

  real delay_rise;
  real delay_fall;
  real dead_rise;
  real dead_fall;
  real ron_p;
  real ron_n;

  int  state;
  real edge_time[MAX_EDGES];
  int  edge_state[MAX_EDGES];
  int  edge_count;

  function new(loop_params params, real step_time);
    delay_rise = params.positive("delay_rise");
    delay_fall = params.positive("delay_fall");
    dead_rise  = params.get("dead_rise");
    dead_fall  = params.get("dead_fall");
    ron_p      = params.positive("ron_p");
    ron_n      = params.positive("ron_n");
    if (dead_rise < 0.0 || dead_fall < 0.0) $fatal(1, "model: dead times must not be negative");
    // A switch must never change inside the step whose crossing scheduled it
    if (delay_rise - dead_rise < step_time || delay_fall - dead_fall < step_time)
      $fatal(1, "model: each delay must exceed its dead time by at least one step");
    state      = LOW;
    edge_count = 0;
  endfunction

  function void add_edge(real time_at, int new_state);
    if (edge_count == MAX_EDGES) $fatal(1, "model: more than %0d leg edges pending", MAX_EDGES);
    edge_time[edge_count]  = time_at;
    edge_state[edge_count] = new_state;
    edge_count++;
  endfunction

  // Comparator toggled at time_at: the conducting switch opens, and the other closes after the dead time
  function void schedule(real time_at, bit rising);
    if (rising) begin
      add_edge(time_at + delay_rise - dead_rise, OPEN);
      add_edge(time_at + delay_rise, HIGH);
    end else begin
      add_edge(time_at + delay_fall - dead_fall, OPEN);
      add_edge(time_at + delay_fall, LOW);
    end
  endfunction

  function void hold_low();
    state      = LOW;
    edge_count = 0;
  endfunction

  function real next_edge();
    real earliest = 1.0e30;
    for (int i = 0; i < edge_count; i++)
      if (edge_time[i] < earliest) earliest = edge_time[i];
    return earliest;
  endfunction

  // Applies every edge due by time_at, in time order
  function void apply_edges(real time_at);
    while (edge_count > 0 && next_edge() <= time_at) begin
      int first = 0;
      for (int i = 1; i < edge_count; i++)
        if (edge_time[i] < edge_time[first]) first = i;
      state = edge_state[first];
      edge_count--;
      edge_time[first]  = edge_time[edge_count];
      edge_state[first] = edge_state[edge_count];
    end
  endfunction

  // Thevenin source of the output for a current i_out leaving the leg: v = source - resistance i_out
  function void source(real vbat, real i_out, output real voltage, output real resistance);
    case (state)
      HIGH: begin
        voltage    = vbat;
        resistance = ron_p;
      end
      LOW: begin
        voltage    = 0.0;
        resistance = ron_n;
      end
      default: begin
        voltage    = i_out >= 0.0 ? -DIODE_DROP : vbat + DIODE_DROP;
        resistance = 0.0;
      end
    endcase
  endfunction

  function bit is_high(real i_out);
    return state == HIGH || (state == OPEN && i_out < 0.0);
  endfunction

endclass
