`timescale 1ns/1ps

module wurx_ctrl_tb;

  localparam realtime PERIOD = 1000ns;
  localparam realtime CAL_LIMIT = 145 * PERIOD;
  localparam int BYPASS_CYCLES = 16;
  localparam realtime BYPASS_LEAD = 10us;

  // comp is unknown for this long after any dac change, so a decision that
  // samples it sooner turns the code to x
  localparam realtime SETTLE = 9300ns;

  logic       clk = 1'b0;
  logic       en = 1'b0;
  logic       por = 1'b1;
  logic       comp;
  logic [2:0] thr = 3'd4;
  logic       cal_done;
  logic [5:0] trim;
  logic [4:0] sig_on, ref_on, dump;
  logic       half_sig, half_ref, half_dump, bypass;

  int failures = 0;
  int checks = 0;
  realtime fastest = 1s, slowest = 0, lead = 1s;

  wurx_ctrl dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // behavioural comparator
  real offset = 0.0;
  real effect;
  logic target;

  always @* begin
    effect = 0.0;
    for (int i = 0; i < 5; i++) begin
      if (ref_on[i]) effect += real'(1 << i);
      if (sig_on[i]) effect -= real'(1 << i);
    end
    if (half_ref) effect += 0.5;
    if (half_sig) effect -= 0.5;
    target = (offset - effect) > 0.0;
  end

  logic clean = 1'b0;
  int change_count = 0;
  int settled_count = 0;

  always @(target or effect) begin
    clean = 1'bx;
    change_count++;
    settled_count <= #(SETTLE) change_count;
  end

  always @(settled_count) if (settled_count == change_count) clean = target;

  // noise inverts exactly two of any five consecutive clock samples
  bit noisy = 1'b0;
  logic flip = 1'b0;
  int cycle = 0;

  always @(negedge clk) begin
    cycle++;
    flip = noisy && (cycle % 5 == 0 || cycle % 5 == 2);
  end

  assign comp = clean ^ flip;

  // bypass and output monitors
  realtime enable_time, bypass_rise, bypass_fall;
  int bypass_pulses;
  logic [25:0] outputs;

  assign outputs = {cal_done, trim, sig_on, ref_on, dump, half_sig, half_ref, half_dump, bypass};

  always @(posedge bypass) begin
    bypass_rise = $realtime;
    bypass_pulses++;
  end

  always @(negedge bypass) if (en && !por) bypass_fall = $realtime;

  // the first sign vote counts the comparator as sampled two clock edges earlier
  realtime first_sign_sample;

  always @(posedge dut.gclk)
    if (dut.phase == dut.SIGN && dut.tick == 5'(dut.FIRST_VOTE) && first_sign_sample == 0)
      first_sign_sample = $realtime - 2 * PERIOD;

  logic held_reset;

  always @(posedge clk) begin
    #1;
    held_reset = !(en && !por);
    #1;
    held_reset &= !(en && !por);
    if (bypass && (trim != 6'd0 || half_sig || half_ref)) begin
      failures++;
      $display("FAIL bypass high with code %b half %b%b at %t", trim, half_sig, half_ref, $realtime);
    end
    if (held_reset && outputs !== '0) begin
      failures++;
      $display("FAIL outputs %b in reset at %t", outputs, $realtime);
    end
    if (en && !por && $isunknown(outputs)) begin
      failures++;
      $display("FAIL unknown outputs %b at %t", outputs, $realtime);
    end
    if (outputs != '0 && !consistent()) begin
      failures++;
      $display("FAIL outputs %b disagree with trim at %t", outputs, $realtime);
    end
  end

  // gated clock
  realtime gclk_rise;
  int late_pulses;

  always @(posedge dut.gclk) begin
    gclk_rise = $realtime;
    if (cal_done) late_pulses++;
  end

  always @(negedge dut.gclk)
    if ($realtime - gclk_rise != PERIOD / 2) begin
      failures++;
      $display("FAIL gated clock pulse of %0.1f ns at %t", ($realtime - gclk_rise) / 1ns, $realtime);
    end

  function automatic void check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %s", what);
    end
  endfunction

  function automatic int expected_code(input real d, input int n);
    int code;
    code = $rtoi(d >= 0.0 ? d + 0.5 : d - 0.5);
    if (code > 31) code = 31;
    if (code < -31) code = -31;
    code += n;
    if (code > 31) code = 31;
    return code;
  endfunction

  function automatic int signed_trim();
    return trim[5] ? int'(trim[4:0]) : -int'(trim[4:0]);
  endfunction

  function automatic bit consistent();
    return sig_on === (trim[5] ? 5'd0 : trim[4:0])
        && ref_on === (trim[5] ? trim[4:0] : 5'd0)
        && dump === ~trim[4:0]
        && half_dump === !(half_sig || half_ref)
        && !(half_sig && half_ref);
  endfunction

  function automatic bit final_state();
    return consistent() && !half_sig && !half_ref && !bypass
        && !(trim[5] && trim[4:0] == 5'd0);
  endfunction

  task automatic calibrate(input real d, input logic [2:0] pins, input realtime phase, input bit noise);
    int n, expected;
    realtime elapsed;
    logic [25:0] frozen;

    n = (pins == 3'd0) ? 1 : int'(pins);
    expected = expected_code(d, n);

    en = 1'b0;
    offset = d;
    thr = pins;
    noisy = noise;
    #(5 * PERIOD + phase);
    check(outputs === '0, $sformatf("outputs %b with en low", outputs));

    bypass_pulses = 0;
    bypass_rise = 0;
    bypass_fall = 0;
    first_sign_sample = 0;
    en = 1'b1;
    enable_time = $realtime;
    fork
      wait (cal_done);
      #(CAL_LIMIT + PERIOD);
    join_any
    disable fork;
    elapsed = $realtime - enable_time;
    if (elapsed < fastest) fastest = elapsed;
    if (elapsed > slowest) slowest = elapsed;
    #1;

    check(cal_done === 1'b1, $sformatf("d %0.1f thr %0d: no cal_done", d, pins));
    check(elapsed <= CAL_LIMIT && elapsed >= 136 * PERIOD,
          $sformatf("d %0.1f thr %0d: cal_done after %0.3f us", d, pins, elapsed / 1us));
    check(bypass_pulses == 1 && bypass_fall - bypass_rise == BYPASS_CYCLES * PERIOD
          && bypass_rise - enable_time <= 4 * PERIOD,
          $sformatf("d %0.1f thr %0d: bypass %0d pulses from %0.3f to %0.3f us", d, pins,
                    bypass_pulses, (bypass_rise - enable_time) / 1us, (bypass_fall - enable_time) / 1us));
    if (first_sign_sample - bypass_fall < lead) lead = first_sign_sample - bypass_fall;
    check(first_sign_sample - bypass_fall >= BYPASS_LEAD && first_sign_sample > 0,
          $sformatf("d %0.1f thr %0d: bypass released %0.3f us before the first sign vote", d, pins,
                    (first_sign_sample - bypass_fall) / 1us));
    check(signed_trim() == expected,
          $sformatf("d %0.1f thr %0d noise %0d: code %0d, expected %0d", d, pins, noise, signed_trim(), expected));
    check(final_state(),
          $sformatf("d %0.1f thr %0d: outputs %b disagree with trim", d, pins, outputs));

    // the clock is gated after cal_done, so a new comparator input changes nothing
    frozen = outputs;
    late_pulses = 0;
    offset = -d;
    #(20 * PERIOD);
    check(outputs === frozen && late_pulses == 0,
          $sformatf("d %0.1f thr %0d: %0d clock pulses after cal_done", d, pins, late_pulses));

    en = 1'b0;
    #1;
    check(outputs === '0, $sformatf("d %0.1f thr %0d: outputs %b after en fell", d, pins, outputs));
  endtask

  task automatic interrupted(input real d);
    offset = d;
    en = 1'b1;
    #(70 * PERIOD + 123ns);
    check(!cal_done && trim != 6'd0, "interrupted run: search not under way at 70 us");
    por = 1'b1;
    #(3 * PERIOD);
    check(outputs === '0, $sformatf("outputs %b with por high", outputs));
    por = 1'b0;
    #(150 * PERIOD);
    check(cal_done === 1'b1 && signed_trim() == expected_code(d, int'(thr)),
          $sformatf("run after por: cal_done %b code %0d", cal_done, signed_trim()));
    en = 1'b0;
  endtask

  real offsets[$];
  logic [2:0] pins_list[4] = '{3'd1, 3'd4, 3'd7, 3'd0};
  int ks[5] = '{-4, -2, 0, 1, 15};
  int cases = 0;

  initial begin
    foreach (ks[j]) begin
      offsets.push_back(ks[j] + 0.4);
      offsets.push_back(-(ks[j] + 0.4));
      offsets.push_back(ks[j] + 0.6);
      offsets.push_back(-(ks[j] + 0.6));
    end
    offsets.push_back(40.0);
    offsets.push_back(-40.0);

    #(3 * PERIOD);
    por = 1'b0;

    foreach (pins_list[p])
      foreach (offsets[i]) begin
        calibrate(offsets[i], pins_list[p], ((cases * 137) % 1000) * 1ns, 1'b0);
        cases++;
      end

    foreach (offsets[i]) begin
      calibrate(offsets[i], 3'd4, ((cases * 137) % 1000) * 1ns, 1'b1);
      cases++;
    end
    noisy = 1'b0;

    thr = 3'd4;
    interrupted(-2.6);

    $display("cases = %0d, checks = %0d, cal_done %0.3f to %0.3f us after en", cases, checks,
             fastest / 1us, slowest / 1us);
    $display("bypass released at least %0.3f us before the first sign vote", lead / 1us);
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
