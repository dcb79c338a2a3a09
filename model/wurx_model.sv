`timescale 1ns/1ps

module wurx_model (
  input  real        rf_amplitude,
  input  logic [4:0] sig_on,
  input  logic [4:0] ref_on,
  input  logic       half_sig,
  input  logic       half_ref,
  input  logic       quarter_sig,
  input  logic       quarter_ref,
  output logic       comp,
  output real        sig,
  output real        reference
);

  localparam real BOLTZMANN = 1.380649e-23;
  localparam real CHARGE = 1.602176634e-19;
  localparam real PI = 3.141592653589793;
  localparam realtime STEP = 50ns;
  localparam int SECTIONS_MAX = 48;
  localparam real PER_DECADE = 3.0;
  // a section is held for a power-of-two count of steps within this phase of its corner
  localparam real HOLD_PHASE = 0.05;
  localparam int FLOOR_POINTS_MAX = 2049;
  // the signal pole keeps tau_sig while the floor law's conductance stays this close to 1 / load
  localparam real LINEAR_SPREAD = 0.01;

  // typical values, each replaced by a +name=value plusarg from the block runs
  real temp = 27.0;
  real bias_current = 0.5e-6;
  real slope = 1.3;
  real load = 1.4e6;
  real gate_gain = 5.0;
  real tau_sig = 1.0e-6;
  real tau_replica = 1.0e-6;
  real tau_filter = 0.3e-6;
  real sig_quiet = 1.1;
  real ref_quiet = 1.1;
  real lsb_sig = 6.0e-3;
  real lsb_ref = 6.0e-3;
  real half_ratio = 0.5;
  real quarter_ratio = 0.25;
  real gain = -10.0;
  real tau_gain = 0.3e-6;
  real gain_offset = 0.0;
  real comp_trip = 0.0;
  real delay_rise = 0.5e-6;
  real delay_fall = 0.5e-6;
  // noise at sig: (white + flicker / f) / (1 + (f / corner)^2), in V^2/Hz and V^2
  real noise_white = 1.27e-11;  // 1 mV rms with the default corner
  real noise_flicker = 0.0;
  real noise_corner = 50e3;
  real noise_low = 0.01;
  real noise_split = 7e3;
  integer seed = 1;

  // the testbench may add a pair offset (V at SIG), scale each magnitude bit's
  // units for mismatch, mute the noise and move the trip point (V at SIG, positive
  // needs more drop)
  real pair_offset = 0.0;
  real bit_scale [0:4] = '{1.0, 1.0, 1.0, 1.0, 1.0};
  bit  noise_on = 1'b1;
  real trip_shift = 0.0;

  // floor law: extra current that holds sig at a drop below its quiet level, on an even
  // grid of drops up to sig_quiet (sig at 0 V); without a +floor_table the law is load alone
  real floor_current [0:FLOOR_POINTS_MAX-1];
  integer floor_points = 0;
  real floor_step = 0.0;
  real linear_drop = 0.0;

  real thermal_voltage, rise, sig_current, drop_target, sig_target, replica_target;
  real sig_linear = 0.0, output_offset = 0.0, output_target;
  real sig_clean, replica, output_level, noise;
  real decay_sig, decay_replica, decay_filter, decay_gain;
  logic comp_now = 1'b0;

  // white part as one first-order source, flicker as first-order sections spaced evenly in log f
  real white_state, white_sigma, white_decay;
  integer sections = 0;
  integer step_count = 0;
  real flicker_sum = 0.0;
  real section_corner [0:SECTIONS_MAX-1];
  real section_sigma [0:SECTIONS_MAX-1];
  real section_decay [0:SECTIONS_MAX-1];
  real section_state [0:SECTIONS_MAX-1];
  integer section_hold [0:SECTIONS_MAX-1];

  function automatic real bessel_i0(input real x);
    real term, sum;
    term = 1.0;
    sum = 1.0;
    for (int k = 1; k < 60; k++) begin
      term = term * (x / (2.0 * k)) * (x / (2.0 * k));
      sum += term;
      if (term < 1e-15 * sum) break;
    end
    return sum;
  endfunction

  // the same units are steered to either side, so both sides share the scales
  function automatic real units(input logic [4:0] bits, input logic half, input logic quarter);
    real count;
    count = (half ? half_ratio : 0.0) + (quarter ? quarter_ratio : 0.0);
    for (int i = 0; i < 5; i++) if (bits[i]) count += bit_scale[i] * real'(1 << i);
    return count;
  endfunction

  function automatic real extra_current(input real drop);
    real position;
    int index;
    if (floor_points == 0 || drop <= 0.0) return drop / load;
    position = drop / floor_step;
    if (position >= floor_points - 1) return floor_current[floor_points - 1];
    index = int'($floor(position));
    return floor_current[index] + (position - index) * (floor_current[index + 1] - floor_current[index]);
  endfunction

  // drop held by an extra current, at the 0 V floor past the law's last point
  function automatic real held_drop(input real current);
    int low, high, middle;
    if (floor_points == 0) return current * load < sig_quiet ? current * load : sig_quiet;
    if (current <= 0.0) return current * load;
    if (current >= floor_current[floor_points - 1]) return floor_step * (floor_points - 1);
    low = 0;
    high = floor_points - 1;
    while (high - low > 1) begin
      middle = (low + high) / 2;
      if (floor_current[middle] <= current) low = middle;
      else high = middle;
    end
    return floor_step * (low + (current - floor_current[low]) / (floor_current[high] - floor_current[low]));
  endfunction

  // signal pole over one step as C_S / g, g the law's chord from the present drop to the target,
  // so the clamp's large conductance recovers sig fast and the pole is tau_sig near the quiet level
  function automatic real pole_decay(input real drop);
    real conductance;
    if (drop == drop_target) return decay_sig;
    conductance = (extra_current(drop) - sig_current) / (drop - drop_target);
    if (conductance * load < 1.0) return decay_sig;
    return $exp(-STEP / 1s * conductance * load / tau_sig);
  endfunction

  task automatic read_floor(input string path);
    integer file, count;
    real drop, current;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "no floor table %s", path);
    while (!$feof(file)) begin
      count = $fscanf(file, "%f %f\n", drop, current);
      if (count != 2) $fatal(1, "unparsed line %0d of floor table %s", floor_points + 1, path);
      if (floor_points == FLOOR_POINTS_MAX) $fatal(1, "floor table %s longer than %0d points", path, FLOOR_POINTS_MAX);
      if (floor_points == 1) floor_step = drop;
      if (floor_points == 0 ? (drop != 0.0 || current != 0.0)
          : (current <= floor_current[floor_points - 1]
             || (floor_points > 1 && $abs(drop - floor_step * floor_points) > 1e-6 * floor_step)))
        $fatal(1, "floor table %s: point %0d not on an even grid from 0 with rising current", path, floor_points);
      floor_current[floor_points] = current;
      floor_points++;
    end
    $fclose(file);
    if (floor_points < 3) $fatal(1, "floor table %s has %0d points", path, floor_points);
    if ($abs(floor_step * (floor_points - 1) - sig_quiet) > 1e-4)
      $fatal(1, "floor table %s ends at %0.6g V, not at sig_quiet %0.6g V", path, floor_step * (floor_points - 1), sig_quiet);
    linear_drop = 0.0;
    for (int k = 1; k < floor_points
         && $abs((floor_current[k] - floor_current[k - 1]) / floor_step * load - 1.0) <= LINEAR_SPREAD; k++)
      linear_drop = floor_step * k;
  endtask

  function automatic real gaussian();
    return real'($dist_normal(seed, 0, 1000000)) / 1.0e6;
  endfunction

  // ornstein-uhlenbeck step of one source over a time with decay d = exp(-t / tau)
  function automatic real relax(input real state, input real sigma, input real d);
    return state * d + sigma * $sqrt(1.0 - d * d) * gaussian();
  endfunction

  // every source drawn from its stationary spread, as at a fresh enable
  function automatic void restart_noise();
    white_state = white_sigma * gaussian();
    for (int k = 0; k < sections; k++) section_state[k] = section_sigma[k] * gaussian();
    sum_flicker();
  endfunction

  function automatic void sum_flicker();
    flicker_sum = 0.0;
    for (int k = 0; k < sections; k++) flicker_sum += section_state[k];
  endfunction

  // flicker below noise_split moves slower than a calibration, so it shifts the trip point
  function automatic real wander();
    real sum;
    sum = 0.0;
    for (int k = 0; k < sections; k++) if (section_corner[k] < noise_split) sum += section_state[k];
    return sum;
  endfunction

  // every source advanced exactly over a time, between steps
  function automatic void advance(input real seconds);
    white_state = relax(white_state, white_sigma, $exp(-2.0 * PI * noise_corner * seconds));
    for (int k = 0; k < sections; k++)
      section_state[k] = relax(section_state[k], section_sigma[k], $exp(-2.0 * PI * section_corner[k] * seconds));
    sum_flicker();
  endfunction

  // sig drop below its quiet level at which comp trips, dac as now, noise left out
  function automatic real trip_drop();
    return sig_quiet + pair_offset + trip_shift - lsb_sig * units(sig_on, half_sig, quarter_sig)
         - ref_quiet + lsb_ref * units(ref_on, half_ref, quarter_ref) - (comp_trip - gain_offset) / gain;
  endfunction

  task automatic take(input string name, inout real value);
    real given;
    if ($value$plusargs({name, "=%f"}, given)) value = given;
  endtask

  initial begin
    string floor_table;
    take("temp", temp);
    take("bias_current", bias_current);
    take("slope", slope);
    take("load", load);
    take("gate_gain", gate_gain);
    take("tau_sig", tau_sig);
    take("tau_replica", tau_replica);
    take("tau_filter", tau_filter);
    take("sig_quiet", sig_quiet);
    take("ref_quiet", ref_quiet);
    take("lsb_sig", lsb_sig);
    take("lsb_ref", lsb_ref);
    take("half_ratio", half_ratio);
    take("quarter_ratio", quarter_ratio);
    take("gain", gain);
    take("tau_gain", tau_gain);
    take("gain_offset", gain_offset);
    take("comp_trip", comp_trip);
    take("delay_rise", delay_rise);
    take("delay_fall", delay_fall);
    take("noise_white", noise_white);
    take("noise_flicker", noise_flicker);
    take("noise_corner", noise_corner);
    take("noise_low", noise_low);
    take("noise_split", noise_split);
    void'($value$plusargs("seed=%d", seed));
    if ($value$plusargs("floor_table=%s", floor_table)) read_floor(floor_table);
    else linear_drop = sig_quiet;

    thermal_voltage = BOLTZMANN * (temp + 273.15) / CHARGE;
    decay_sig = $exp(-STEP / 1s / tau_sig);
    decay_replica = $exp(-STEP / 1s / tau_replica);
    decay_filter = $exp(-STEP / 1s / tau_filter);
    decay_gain = $exp(-STEP / 1s / tau_gain);

    // each section carries flicker x ln(10) / PER_DECADE, so the sum is flicker / f
    white_sigma = $sqrt(noise_white * PI / 2.0 * noise_corner);
    white_decay = $exp(-2.0 * PI * noise_corner * STEP / 1s);
    while (sections < SECTIONS_MAX && noise_flicker > 0.0
           && noise_low * 10.0 ** ((sections + 0.5) / PER_DECADE) < noise_corner) begin
      section_corner[sections] = noise_low * 10.0 ** ((sections + 0.5) / PER_DECADE);
      section_sigma[sections] = $sqrt(noise_flicker * $ln(10.0) / PER_DECADE);
      section_hold[sections] = 1;
      while (2.0 * PI * section_corner[sections] * STEP / 1s * section_hold[sections] * 2 <= HOLD_PHASE
             && section_hold[sections] < (1 << 30))
        section_hold[sections] *= 2;
      section_decay[sections] = $exp(-2.0 * PI * section_corner[sections] * STEP / 1s * section_hold[sections]);
      sections++;
    end
    if (noise_flicker > 0.0 && sections == SECTIONS_MAX) $fatal(1, "more flicker sections than %0d", SECTIONS_MAX);

    sig_clean = sig_quiet + pair_offset;
    replica = ref_quiet;
    reference = ref_quiet;
    restart_noise();
    noise = 0.0;
    sig = sig_clean;
    output_offset = gain_offset + gain * trip_shift;
    output_level = gain * (sig - reference) + gain_offset;
    comp = 1'b0;
  end

  // detector: mean drain current rise for gate amplitude A, added to the dac's current at sig;
  // sig falls by the drop that the floor law gives for both
  always @* begin
    rise = bias_current * (bessel_i0(gate_gain * rf_amplitude / (slope * thermal_voltage)) - 1.0);
    sig_current = rise + extra_current(lsb_sig * units(sig_on, half_sig, quarter_sig));
    drop_target = held_drop(sig_current);
    sig_target = sig_quiet + pair_offset - drop_target;
    // sig_linear bounds the part of the law that keeps tau_sig, out of reach when the target is beyond it
    sig_linear = drop_target <= linear_drop ? sig_quiet + pair_offset - linear_drop : 1e30;
    replica_target = ref_quiet - lsb_ref * units(ref_on, half_ref, quarter_ref);
  end

  always #(STEP) begin
    // signal pole, replica pole and replica filter
    if (sig_clean >= sig_linear) sig_clean = sig_target + (sig_clean - sig_target) * decay_sig;
    else sig_clean = sig_target + (sig_clean - sig_target) * pole_decay(sig_quiet + pair_offset - sig_clean);
    replica = replica_target + (replica - replica_target) * decay_replica;
    reference = replica + (reference - replica) * decay_filter;

    // noise at sig; sections fastest first, each held its count of steps
    white_state = relax(white_state, white_sigma, white_decay);
    for (int k = sections - 1; k >= 0 && step_count % section_hold[k] == 0; k--) begin
      flicker_sum -= section_state[k];
      section_state[k] = relax(section_state[k], section_sigma[k], section_decay[k]);
      flicker_sum += section_state[k];
    end
    step_count++;
    noise = white_state + flicker_sum;
    sig = sig_clean + (noise_on ? noise : 0.0);

    // gain stage pole, then comparator trip and delay
    output_target = gain * (sig - reference) + output_offset;
    output_level = output_target + (output_level - output_target) * decay_gain;
    comp_now = output_level > comp_trip;
  end

  always @* output_offset = gain_offset + gain * trip_shift;

  always @(comp_now)
    if (comp_now) comp <= #(delay_rise * 1s) 1'b1;
    else          comp <= #(delay_fall * 1s) 1'b0;

endmodule
