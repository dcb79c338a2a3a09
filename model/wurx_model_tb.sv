`timescale 1ns/1ps

module wurx_model_tb;

  localparam realtime PERIOD = 1000ns;
  localparam realtime BIT = 10us;
  localparam realtime CAL_LIMIT = 150us;

  logic       clk = 1'b0;
  logic       en = 1'b0;
  logic       por = 1'b1;
  logic [2:0] thr = 3'd4;
  logic       comp, cal_done, data;
  logic [5:0] trim;
  logic       trim_h;
  logic [4:0] sig_on, ref_on, dump;
  logic       half_sig, half_ref, half_dump, bypass;
  logic       quarter_sig, quarter_ref, quarter_dump;
  real        rf_amplitude = 0.0;
  real        sig, reference;

  wurx_ctrl ctrl (
    .clk, .en, .por, .comp, .thr, .cal_done, .trim, .trim_h, .sig_on, .ref_on, .dump,
    .half_sig, .half_ref, .half_dump, .quarter_sig, .quarter_ref, .quarter_dump, .bypass
  );

  wurx_model chain (
    .rf_amplitude, .sig_on, .ref_on, .half_sig, .half_ref, .quarter_sig, .quarter_ref,
    .comp, .sig, .reference
  );

  assign data = comp & cal_done;

  always #(PERIOD / 2) clk = ~clk;

  // run settings
  real    rf_dbm = -45.0;
  integer bits = 20000;
  integer slots = 20000;
  integer pattern_seed = 1;
  real    carrier_on_ns = 210.0;
  real    quiet_from_ns = 50.0, quiet_to_ns = 200.0;
  real    window_from_ns = 5700.0, window_to_ns = 6200.0;
  integer threshold = 4;
  bit     noise_off = 1'b0;
  // trip point moved against the signal after the pattern's calibration, V at sig
  real    trip_shift = 0.0;

  // calibrations judged for the threshold error, pair offsets drawn from a normal spread
  integer calibrations = 0;
  integer offset_seed = 7;
  real    offset_mean = 0.0, offset_sigma = 0.0;
  real    hold_window = 1.0;

  // unit mismatch drawn per calibration, as relative sigmas (none by default)
  integer mismatch_seed = 11;
  real    lsb_unit_sigma = 0.0, half_sigma = 0.0, quarter_sigma = 0.0;

  // sig averaged over a window, sampled every 10 ns
  task automatic sig_average(input real from_ns, input real to_ns, input realtime origin, output real mean);
    real sum;
    int count;
    sum = 0.0;
    count = 0;
    if (origin + from_ns * 1ns > $realtime) #(origin + from_ns * 1ns - $realtime);
    while ($realtime < origin + to_ns * 1ns) begin
      sum += sig;
      count++;
      #10ns;
    end
    mean = sum / count;
  endtask

  // prbs15
  logic [14:0] lfsr = 15'h1;

  function automatic logic next_bit();
    logic feedback;
    feedback = lfsr[14] ^ lfsr[13];
    lfsr = {lfsr[13:0], feedback};
    return feedback;
  endfunction

  // enable, then wait for cal_done within twice the allowed time
  task automatic calibrate(output realtime took);
    realtime enabled;
    en = 1'b1;
    enabled = $realtime;
    fork
      wait (cal_done);
      #(2 * CAL_LIMIT);
    join_any
    disable fork;
    if (!cal_done) $fatal(1, "no cal_done");
    took = $realtime - enabled;
  endtask

  // code in lsb, the half bit included
  function automatic real trim_lsb();
    int halves;
    halves = 2 * int'(trim[4:0]) + int'(trim_h);
    return real'(trim[5] ? halves : -halves) / 2.0;
  endfunction

  // one standard normal draw from the mismatch seed
  function automatic real mismatch_draw();
    return real'($dist_normal(mismatch_seed, 0, 1000000)) / 1.0e6;
  endfunction

  // trip point error at sig against N lsb, with the flicker that moves slower than a calibration
  function automatic real threshold_error();
    return chain.trip_drop() + (noise_off ? 0.0 : chain.wander()) - real'(thr) * chain.lsb_sig;
  endfunction

  // each calibration from a fresh offset and noise, judged at cal_done and with the code
  // held over the window, read at times a half decade apart from 100 us
  task automatic judge_calibrations();
    realtime took;
    real done_error, held_error, error, elapsed, reading;
    real half_mean, quarter_mean;
    half_mean = chain.half_ratio;
    quarter_mean = chain.quarter_ratio;
    for (int i = 0; i < calibrations; i++) begin
      en = 1'b0;
      // thresholds 1, 4 and 7 in turn, as the trim bench
      thr = 3'(1 + 3 * (i % 3));
      chain.pair_offset = offset_mean + offset_sigma * real'($dist_normal(offset_seed, 0, 1000000)) / 1.0e6;

      // bit k is 2^k units, so its relative spread is the unit's over sqrt(2^k)
      for (int k = 0; k < 5; k++)
        chain.bit_scale[k] = 1.0 + lsb_unit_sigma / $sqrt(real'(1 << k)) * mismatch_draw();
      chain.half_ratio = half_mean * (1.0 + half_sigma * mismatch_draw());
      chain.quarter_ratio = quarter_mean * (1.0 + quarter_sigma * mismatch_draw());
      chain.restart_noise();
      #30us;
      calibrate(took);
      #1ns;
      done_error = threshold_error();
      held_error = done_error;
      elapsed = 0.0;
      reading = 100e-6;
      while (elapsed < hold_window) begin
        if (reading > hold_window) reading = hold_window;
        chain.advance(reading - elapsed);
        elapsed = reading;
        error = threshold_error();
        if ((error < 0.0 ? -error : error) > (held_error < 0.0 ? -held_error : held_error)) held_error = error;
        reading = reading * $sqrt(10.0);
      end
      $display("calibration %0d: threshold = %0d offset_mv = %0.6g code = %0.1f cal_time_us = %0.6g error_mv = %0.6g held_error_mv = %0.6g",
               i, thr, chain.pair_offset * 1e3, trim_lsb(), took / 1us,
               done_error * 1e3, held_error * 1e3);
    end
    en = 1'b0;
    for (int k = 0; k < 5; k++) chain.bit_scale[k] = 1.0;
    chain.half_ratio = half_mean;
    chain.quarter_ratio = quarter_mean;
    thr = 3'(threshold);
    chain.pair_offset = 0.0;
    chain.restart_noise();
    #30us;
  endtask

  real    amplitude, quiet_level, loaded_level;
  realtime origin, took;
  logic   sent;
  integer errors = 0, missed = 0, extra = 0, false_ones = 0;

  initial begin
    void'($value$plusargs("rf_dbm=%f", rf_dbm));
    void'($value$plusargs("bits=%d", bits));
    void'($value$plusargs("slots=%d", slots));
    void'($value$plusargs("pattern_seed=%d", pattern_seed));
    void'($value$plusargs("carrier_on_ns=%f", carrier_on_ns));
    void'($value$plusargs("quiet_from_ns=%f", quiet_from_ns));
    void'($value$plusargs("quiet_to_ns=%f", quiet_to_ns));
    void'($value$plusargs("window_from_ns=%f", window_from_ns));
    void'($value$plusargs("window_to_ns=%f", window_to_ns));
    void'($value$plusargs("threshold=%d", threshold));
    void'($value$plusargs("calibrations=%d", calibrations));
    void'($value$plusargs("offset_seed=%d", offset_seed));
    void'($value$plusargs("offset_mean=%f", offset_mean));
    void'($value$plusargs("offset_sigma=%f", offset_sigma));
    void'($value$plusargs("hold_window=%f", hold_window));
    void'($value$plusargs("mismatch_seed=%d", mismatch_seed));
    void'($value$plusargs("lsb_unit_sigma=%f", lsb_unit_sigma));
    void'($value$plusargs("half_sigma=%f", half_sigma));
    void'($value$plusargs("quarter_sigma=%f", quarter_sigma));
    void'($value$plusargs("trip_shift=%f", trip_shift));
    noise_off = $test$plusargs("noise_off");
    if (threshold < 1 || threshold > 7) $fatal(1, "threshold %0d outside 1 to 7", threshold);
    thr = 3'(threshold);
    lfsr = 15'(pattern_seed) | 15'h1;
    amplitude = $sqrt(8.0 * 50.0 * 1.0e-3 * 10.0 ** (rf_dbm / 10.0));

    // detector step with the dac at code 0 and the noise muted, as the transistor run
    chain.noise_on = 1'b0;
    #1us;
    origin = $realtime;
    fork
      sig_average(quiet_from_ns, quiet_to_ns, origin, quiet_level);
      begin
        #(carrier_on_ns * 1ns);
        rf_amplitude = amplitude;
      end
    join
    sig_average(window_from_ns, window_to_ns, origin, loaded_level);
    rf_amplitude = 0.0;
    $display("model_step_mv = %0.6g", (quiet_level - loaded_level) * 1e3);
    chain.noise_on = !noise_off;
    #20us;
    por = 1'b0;
    #(3 * PERIOD + 123ns);
    if (calibrations > 0) judge_calibrations();

    // calibration with the port quiet
    calibrate(took);
    chain.trip_shift = trip_shift;
    $display("cal_time_us = %0.6g", took / 1us);
    $display("trim_code = %0.1f", trim_lsb());
    #20us;

    // long pattern, decided at each bit centre
    for (int i = 0; i < bits; i++) begin
      sent = next_bit();
      rf_amplitude = sent ? amplitude : 0.0;
      #(BIT / 2);
      if (data !== sent) begin
        errors++;
        if (sent) missed++;
        else extra++;
      end
      #(BIT / 2);
    end
    rf_amplitude = 0.0;
    $display("bits = %0d", bits);
    $display("bit_errors = %0d", errors);
    $display("missed_ones = %0d", missed);
    $display("extra_ones = %0d", extra);
    #50us;

    // quiet port
    for (int i = 0; i < slots; i++) begin
      #(BIT / 2);
      if (data !== 1'b0) false_ones++;
      #(BIT / 2);
    end
    $display("quiet_slots = %0d", slots);
    $display("false_ones = %0d", false_ones);
    $finish(0);
  end

endmodule
