`timescale 1ns/1ps

module wurx_ctrl_tb;

  localparam realtime PERIOD = 1000ns;
  localparam realtime CAL_LIMIT = 150 * PERIOD;
  localparam realtime CAL_FLOOR = 146 * PERIOD;
  localparam int BYPASS_CYCLES = 16;
  localparam realtime BYPASS_LEAD = 10us;
  localparam int DECISIONS = 7;
  localparam int VOTES = 5;
  localparam int QUARTER_CYCLES = 5 * 16 + 12;
  localparam real EDGE_STEP = 0.05;

  logic       clk = 1'b0;
  logic       en = 1'b0;
  logic       por = 1'b1;
  logic       comp, comparator, data;
  logic [2:0] thr = 3'd4;
  logic       cal_done;
  logic [5:0] trim;
  logic       trim_h;
  logic [4:0] sig_on, ref_on, dump;
  logic       half_sig, half_ref, half_dump;
  logic       quarter_sig, quarter_ref, quarter_dump, bypass;
  real        rf_amplitude = 0.0;
  real        sig, reference;

  int failures = 0;
  int checks = 0;
  int cases = 0;
  realtime fastest = 1s, slowest = 0, lead = 1s;

  wurx_ctrl dut (.*);

  wurx_model chain (
    .rf_amplitude, .sig_on, .ref_on, .half_sig, .half_ref, .quarter_sig, .quarter_ref,
    .comp(comparator), .sig, .reference
  );

  assign data = comparator & cal_done;

  always #(PERIOD / 2) clk = ~clk;

  // offset of d lsb in the search's sense, where a positive code is units on the ref side
  task automatic set_offset(input real d);
    chain.pair_offset = -d * chain.lsb_sig;
  endtask

  // stress mode inverts exactly two of any five consecutive clock samples, and so
  // two of the five votes at either spacing, since 1, 2 and 5 share no factor
  bit stress = 1'b0;
  logic flip = 1'b0;
  int cycle = 0;

  always @(negedge clk) begin
    cycle++;
    flip = stress && (cycle % 5 == 0 || cycle % 5 == 2);
  end

  assign comp = comparator ^ flip;

  // bypass and output monitors
  realtime enable_time, bypass_rise, bypass_fall;
  int bypass_pulses;
  logic [29:0] outputs;
  logic [13:0] dac;

  assign outputs = {cal_done, trim, trim_h, sig_on, ref_on, dump, half_sig, half_ref, half_dump,
                    quarter_sig, quarter_ref, quarter_dump, bypass};
  assign dac = {sig_on, ref_on, half_sig, half_ref, quarter_sig, quarter_ref};

  always @(posedge bypass) begin
    bypass_rise = $realtime;
    bypass_pulses++;
  end

  always @(negedge bypass) if (en && !por) bypass_fall = $realtime;

  // vote schedule: us from the decision's dac step to each comparator sample
  function automatic int vote_delay(input int decision, input int vote);
    case (decision)
      0, 1, 2, 3: return 10 + vote;
      4, 5:       return 6 + 2 * vote;
      default:    return 6 + vote;
    endcase
  endfunction

  // a vote counts the comparator as sampled two clock edges earlier
  realtime step_time, dac_change, first_sign_sample;
  int vote_count, quarter_cycles;

  always @(dac) dac_change = $realtime;

  always @(negedge dut.rst_n) begin
    vote_count = 0;
    quarter_cycles = 0;
  end

  always @(posedge dut.gclk) begin
    realtime edge_time, sample;
    int decision, vote;
    edge_time = $realtime;
    if (dut.voting) begin
      decision = vote_count / VOTES;
      vote = vote_count % VOTES;
      sample = edge_time - 2 * PERIOD;
      if (vote_count == 0) first_sign_sample = sample;
      if (decision >= DECISIONS || sample - step_time != vote_delay(decision, vote) * 1us
          || (decision > 0 && dac_change != step_time)) begin
        failures++;
        $display("FAIL vote %0d of decision %0d samples %0.3f us after the step, dac moved at %0.3f us at %t",
                 vote, decision, (sample - step_time) / 1us, (dac_change - step_time) / 1us, $realtime);
      end
      vote_count++;
    end
    #1;
    if (dut.tick == 5'd0 && (dut.phase == dut.SIGN || dut.phase == dut.TRIAL || dut.phase == dut.HALF))
      step_time = edge_time;
  end

  logic held_reset;
  bit quarter_on, searching;

  always @(posedge clk) begin
    #1;
    held_reset = !(en && !por);
    #1;
    held_reset &= !(en && !por);
    quarter_on = quarter_sig || quarter_ref;
    searching = dut.phase == dut.TRIAL || dut.phase == dut.HALF;
    if (quarter_on) quarter_cycles++;
    if (bypass && (trim != 6'd0 || trim_h || half_sig || half_ref || quarter_on)) begin
      failures++;
      $display("FAIL bypass high with code %b%b half %b%b quarter %b%b at %t", trim, trim_h,
               half_sig, half_ref, quarter_sig, quarter_ref, $realtime);
    end
    if (quarter_on !== searching || (quarter_on && cal_done)) begin
      failures++;
      $display("FAIL quarter %b%b with cal_done %b in phase %s at %t", quarter_sig, quarter_ref,
               cal_done, dut.phase.name(), $realtime);
    end
    if ((quarter_sig && !trim[5]) || (quarter_ref && trim[5])) begin
      failures++;
      $display("FAIL quarter %b%b on the sign's side of code %b at %t", quarter_sig, quarter_ref,
               trim, $realtime);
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

  // data gate
  bit watching = 1'b0;
  int early_data = 0;
  bit comparator_high_in_search;
  int searches_with_comparator_high = 0;

  always @(data or cal_done)
    if (watching && data !== 1'b0 && cal_done !== 1'b1) begin
      early_data++;
      failures++;
      $display("FAIL data %b with cal_done %b at %t", data, cal_done, $realtime);
    end

  always @(posedge clk)
    if (en && !por && cal_done === 1'b0 && comparator === 1'b1) comparator_high_in_search = 1'b1;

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

  function automatic int threshold_units(input logic [2:0] pins);
    return (pins == 3'd0) ? 1 : int'(pins);
  endfunction

  // codes in half lsbs
  function automatic int expected_code(input real d, input logic [2:0] pins);
    int code;
    code = $rtoi(d >= 0.0 ? 2.0 * d + 0.5 : 2.0 * d - 0.5);
    if (code > 63) code = 63;
    if (code < -63) code = -63;
    code += 2 * threshold_units(pins);
    if (code > 63) code = 63;
    return code;
  endfunction

  function automatic int signed_code();
    int halves;
    halves = 2 * int'(trim[4:0]) + int'(trim_h);
    return trim[5] ? halves : -halves;
  endfunction

  function automatic bit consistent();
    return sig_on === (trim[5] ? 5'd0 : trim[4:0])
        && ref_on === (trim[5] ? trim[4:0] : 5'd0)
        && dump === ~trim[4:0]
        && half_sig === (trim_h & ~trim[5])
        && half_ref === (trim_h & trim[5])
        && half_dump === !(half_sig || half_ref)
        && quarter_dump === !(quarter_sig || quarter_ref)
        && !(quarter_sig && quarter_ref);
  endfunction

  function automatic bit final_state();
    return consistent() && !quarter_sig && !quarter_ref && !bypass
        && !(trim[5] && trim[4:0] == 5'd0 && !trim_h);
  endfunction

  function automatic string label(input real d, input logic [2:0] pins, input bit stressed, input bit noisy);
    string name;
    name = $sformatf("d %0.3f thr %0d", d, pins);
    if (stressed) name = {name, " stressed"};
    if (noisy) name = {name, " noisy"};
    return name;
  endfunction

  task automatic calibrate(input real d, input logic [2:0] pins, input bit stressed, input bit noisy);
    int expected, early_before;
    realtime elapsed, phase;
    logic [29:0] frozen;
    string name;

    name = label(d, pins, stressed, noisy);
    expected = expected_code(d, pins);
    phase = ((cases * 137) % 1000) * 1ns;

    en = 1'b0;
    set_offset(d);
    chain.noise_on = noisy;
    thr = pins;
    stress = stressed;
    #(5 * PERIOD + phase);
    check(outputs === '0, $sformatf("%s: outputs %b with en low", name, outputs));

    bypass_pulses = 0;
    bypass_rise = 0;
    bypass_fall = 0;
    first_sign_sample = 0;
    comparator_high_in_search = 1'b0;
    early_before = early_data;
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

    check(cal_done === 1'b1, $sformatf("%s: no cal_done", name));
    check(elapsed <= CAL_LIMIT && elapsed >= CAL_FLOOR,
          $sformatf("%s: cal_done after %0.3f us", name, elapsed / 1us));
    check(bypass_pulses == 1 && bypass_fall - bypass_rise == BYPASS_CYCLES * PERIOD
          && bypass_rise - enable_time <= 4 * PERIOD,
          $sformatf("%s: bypass %0d pulses from %0.3f to %0.3f us", name, bypass_pulses,
                    (bypass_rise - enable_time) / 1us, (bypass_fall - enable_time) / 1us));
    if (first_sign_sample - bypass_fall < lead) lead = first_sign_sample - bypass_fall;
    check(first_sign_sample - bypass_fall >= BYPASS_LEAD && first_sign_sample > 0,
          $sformatf("%s: bypass released %0.3f us before the first sign vote", name,
                    (first_sign_sample - bypass_fall) / 1us));
    check(vote_count == DECISIONS * VOTES && quarter_cycles == QUARTER_CYCLES,
          $sformatf("%s: %0d votes, quarter unit on for %0d cycles", name, vote_count, quarter_cycles));
    check(signed_code() == expected, $sformatf("%s: code %0.1f, expected %0.1f", name,
                                                 signed_code() / 2.0, expected / 2.0));
    check(final_state(), $sformatf("%s: outputs %b disagree with trim", name, outputs));
    check(early_data == early_before, $sformatf("%s: data high before cal_done", name));
    if (comparator_high_in_search) searches_with_comparator_high++;

    // the clock is gated after cal_done, so a new comparator input changes nothing
    frozen = outputs;
    late_pulses = 0;
    set_offset(-d);
    #(20 * PERIOD);
    check(outputs === frozen && late_pulses == 0,
          $sformatf("%s: %0d clock pulses after cal_done", name, late_pulses));

    en = 1'b0;
    #1;
    check(outputs === '0, $sformatf("%s: outputs %b after en fell", name, outputs));
    stress = 1'b0;
    cases++;
  endtask

  // reset or en low in mid-search, then a full calibration
  task automatic interrupted(input real d, input bit by_por);
    string name;

    name = $sformatf("d %0.3f thr %0d", d, thr);
    if (by_por) name = {name, " por"};
    else name = {name, " en"};
    en = 1'b0;
    set_offset(d);
    chain.noise_on = 1'b0;
    #(5 * PERIOD);
    en = 1'b1;
    #(70 * PERIOD + 123ns);
    check(!cal_done && (trim != 6'd0 || trim_h), $sformatf("%s: search not under way at 70 us", name));
    if (by_por) por = 1'b1;
    else en = 1'b0;
    #1;
    check(outputs === '0, $sformatf("%s: outputs %b at once after the reset", name, outputs));
    #(3 * PERIOD);
    check(outputs === '0, $sformatf("%s: outputs %b in reset", name, outputs));

    if (by_por) begin
      por = 1'b0;
      #(CAL_LIMIT + 2 * PERIOD);
      check(cal_done === 1'b1 && signed_code() == expected_code(d, thr),
            $sformatf("%s: run after por gave cal_done %b code %0.1f", name, cal_done, signed_code() / 2.0));
      en = 1'b0;
      cases++;
    end else begin
      calibrate(-d, thr, 1'b0, 1'b0);
    end
  endtask

  real sweep[$], saturating[$];
  real stress_offsets[] = '{-20.6, -7.9, -1.4, 0.6, 3.4, 12.4, 15.6, 31.4};
  real noise_offsets[] = '{-12.0, -3.5, 0.0, 0.5, 7.0, 25.0};
  logic [2:0] saturating_pins[] = '{3'd0, 3'd4, 3'd7};
  logic [2:0] crossing_pins[] = '{3'd1, 3'd4, 3'd7};
  real point, white_sigma;

  initial begin
    for (int i = 0; i < 88; i++) sweep.push_back(-33.0 + 0.75 * (i + 0.5));
    saturating = '{32.0, -32.0, 33.0, -33.0, 40.0, -40.0, 31.5, -31.5, 31.7, -31.7, 31.8, -31.8};

    // the model's noise is muted wherever an exact code is due, because a rounding
    // edge is only EDGE_STEP from its decision
    chain.noise_on = 1'b0;

    // sign of the pair offset, with the dac at zero
    // the model's comparator output stays unknown until its first rising edge, so this
    // check runs first and also defines it
    #(3 * PERIOD);
    set_offset(1.0);
    #(10 * PERIOD);
    check(comparator === 1'b1, $sformatf("sign check: comparator %b with sig 1 lsb below ref", comparator));
    set_offset(-1.0);
    #(10 * PERIOD);
    check(comparator === 1'b0, $sformatf("sign check: comparator %b with sig 1 lsb above ref", comparator));

    por = 1'b0;
    watching = 1'b1;

    // offsets over the whole range
    foreach (sweep[i]) calibrate(sweep[i], 3'd4, 1'b0, 1'b0);

    // both sides of every quarter-point edge, thresholds in turn
    for (int k = -64; k < 64; k++) begin
      point = k / 2.0 + 0.25;
      calibrate(point - EDGE_STEP, 3'(k), 1'b0, 1'b0);
      calibrate(point + EDGE_STEP, 3'(k), 1'b0, 1'b0);
    end

    // edges near zero at every threshold
    for (int pins = 0; pins < 8; pins++)
      for (int k = -8; k < 8; k++) begin
        point = k / 2.0 + 0.25;
        calibrate(point - EDGE_STEP, 3'(pins), 1'b0, 1'b0);
        calibrate(point + EDGE_STEP, 3'(pins), 1'b0, 1'b0);
      end

    // searched codes -3.5 to +0.5, where n moves bit 1, bit 0 and the half unit across zero
    foreach (crossing_pins[p])
      for (int halves = -7; halves <= 1; halves++) calibrate(halves / 2.0, crossing_pins[p], 1'b0, 1'b0);

    // saturation of the search and of code + n
    foreach (saturating_pins[p])
      foreach (saturating[i]) calibrate(saturating[i], saturating_pins[p], 1'b0, 1'b0);
    calibrate(28.6, 3'd7, 1'b0, 1'b0);
    calibrate(24.6, 3'd7, 1'b0, 1'b0);
    calibrate(24.4, 3'd7, 1'b0, 1'b0);
    calibrate(24.1, 3'd7, 1'b0, 1'b0);
    calibrate(27.9, 3'd4, 1'b0, 1'b0);
    calibrate(27.4, 3'd4, 1'b0, 1'b0);

    // majority vote against two inverted samples in five
    foreach (stress_offsets[i]) calibrate(stress_offsets[i], 3'd4, 1'b1, 1'b0);

    // offsets on a code sit a quarter lsb from every decision, so these runs keep
    // the noise on at 0.3 mV rms, five sigmas from the nearest edge
    white_sigma = chain.white_sigma;
    chain.white_sigma = 0.05 * chain.lsb_sig;
    chain.restart_noise();
    foreach (noise_offsets[i]) calibrate(noise_offsets[i], 3'd4, 1'b0, 1'b1);
    chain.noise_on = 1'b0;
    chain.white_sigma = white_sigma;
    chain.restart_noise();

    thr = 3'd4;
    interrupted(9.6, 1'b0);
    interrupted(-2.6, 1'b1);
    interrupted(-0.4, 1'b0);

    check(searches_with_comparator_high > 0, "no search had the comparator high before cal_done");

    $display("cal_done from %0.3f to %0.3f us after en", fastest / 1us, slowest / 1us);
    $display("bypass released at least %0.3f us before the first sign vote", lead / 1us);
    $display("%0d searches had the comparator high before cal_done", searches_with_comparator_high);
    $display("cases = %0d", cases);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
