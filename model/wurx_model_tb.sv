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
  logic [4:0] sig_on, ref_on, dump;
  logic       half_sig, half_ref, half_dump, bypass;
  real        rf_amplitude = 0.0;
  real        sig, reference;

  wurx_ctrl ctrl (
    .clk, .en, .por, .comp, .thr, .cal_done, .trim, .sig_on, .ref_on, .dump,
    .half_sig, .half_ref, .half_dump, .bypass
  );

  wurx_model chain (
    .rf_amplitude, .sig_on, .ref_on, .half_sig, .half_ref, .comp, .sig, .reference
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

  real    amplitude, quiet_level, loaded_level;
  realtime origin, enabled;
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
    chain.noise_on = 1'b1;
    #20us;

    // calibration with the port quiet
    por = 1'b0;
    #(3 * PERIOD + 123ns);
    en = 1'b1;
    enabled = $realtime;
    fork
      wait (cal_done);
      #(2 * CAL_LIMIT);
    join_any
    disable fork;
    if (!cal_done) $fatal(1, "no cal_done");
    $display("cal_time_us = %0.6g", ($realtime - enabled) / 1us);
    $display("trim_code = %0d", trim[5] ? int'(trim[4:0]) : -int'(trim[4:0]));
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
