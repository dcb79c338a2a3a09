`timescale 1ns/1ps

module wurx_ctrl_reset_tb;

  localparam realtime PERIOD = 1000ns;

  logic       clk;
  logic       en_low, por_low;
  logic       en_high, por_pulse;
  logic       comp_low, comp_high;
  logic [2:0] thr;

  // one part released by en, the other powered up with en already high
  logic       cal_done [2];
  logic [5:0] trim [2];
  logic       trim_h [2];
  logic [4:0] sig_on [2], ref_on [2], dump [2];
  logic       half_sig [2], half_ref [2], half_dump [2];
  logic       quarter_sig [2], quarter_ref [2], quarter_dump [2], bypass [2];
  logic [29:0] outputs [2];

  wurx_ctrl by_enable (
    .clk, .en(en_low), .por(por_low), .comp(comp_low), .thr,
    .cal_done(cal_done[0]), .trim(trim[0]), .trim_h(trim_h[0]), .sig_on(sig_on[0]), .ref_on(ref_on[0]),
    .dump(dump[0]), .half_sig(half_sig[0]), .half_ref(half_ref[0]), .half_dump(half_dump[0]),
    .quarter_sig(quarter_sig[0]), .quarter_ref(quarter_ref[0]), .quarter_dump(quarter_dump[0]),
    .bypass(bypass[0])
  );

  wurx_ctrl by_power_on (
    .clk, .en(en_high), .por(por_pulse), .comp(comp_high), .thr,
    .cal_done(cal_done[1]), .trim(trim[1]), .trim_h(trim_h[1]), .sig_on(sig_on[1]), .ref_on(ref_on[1]),
    .dump(dump[1]), .half_sig(half_sig[1]), .half_ref(half_ref[1]), .half_dump(half_dump[1]),
    .quarter_sig(quarter_sig[1]), .quarter_ref(quarter_ref[1]), .quarter_dump(quarter_dump[1]),
    .bypass(bypass[1])
  );

  for (genvar i = 0; i < 2; i++) begin : pack
    assign outputs[i] = {cal_done[i], trim[i], trim_h[i], sig_on[i], ref_on[i], dump[i],
                         half_sig[i], half_ref[i], half_dump[i],
                         quarter_sig[i], quarter_ref[i], quarter_dump[i], bypass[i]};
  end

  // comparator with an offset of 5.3 lsb on one part and -12.6 on the other
  function automatic logic compare(input real offset, input logic [4:0] sig, input logic [4:0] ref_side,
                                   input logic half_s, input logic half_r,
                                   input logic quarter_s, input logic quarter_r);
    real effect = 0.0;
    for (int i = 0; i < 5; i++) begin
      if (ref_side[i]) effect += real'(1 << i);
      if (sig[i]) effect -= real'(1 << i);
    end
    if (half_r) effect += 0.5;
    if (half_s) effect -= 0.5;
    if (quarter_r) effect += 0.25;
    if (quarter_s) effect -= 0.25;
    return (offset - effect) > 0.0;
  endfunction

  bit comparators_on = 1'b0;

  always @(outputs[0] or comparators_on)
    if (comparators_on) comp_low = compare(5.3, sig_on[0], ref_on[0], half_sig[0], half_ref[0],
                                             quarter_sig[0], quarter_ref[0]);

  always @(outputs[1] or comparators_on)
    if (comparators_on) comp_high = compare(-12.6, sig_on[1], ref_on[1], half_sig[1], half_ref[1],
                                               quarter_sig[1], quarter_ref[1]);

  // unknown output bits, counted once each
  logic [29:0] seen_unknown [2];
  bit checking = 1'b0;
  int samples = 0;

  // copied first, because icarus misreads $isunknown on an indexed array element
  task automatic sample();
    logic [29:0] value;
    for (int i = 0; i < 2; i++) begin
      value = outputs[i];
      for (int b = 0; b < 30; b++)
        if (value[b] !== 1'b0 && value[b] !== 1'b1) seen_unknown[i][b] = 1'b1;
    end
    samples++;
  endtask

  always @(negedge clk) if (checking) sample();

  int unknown_outputs;

  initial begin
    seen_unknown[0] = '0;
    seen_unknown[1] = '0;
    clk = 1'bx;
    en_low = 1'bx;
    por_low = 1'bx;
    en_high = 1'b1;
    por_pulse = 1'bx;
    comp_low = 1'bx;
    comp_high = 1'bx;
    thr = 3'bx;

    // reset arrives before the clock runs, so no edge can clear a flop that lacks a reset
    #(PERIOD + 210ns);
    por_low = 1'b1;
    en_low = 1'b0;
    por_pulse = 1'b1;
    #1;
    checking = 1'b1;
    sample();

    #(PERIOD);
    clk = 1'b0;
    fork
      forever #(PERIOD / 2) clk = ~clk;
    join_none

    #(3 * PERIOD);
    comparators_on = 1'b1;
    thr = 3'd4;
    por_low = 1'b0;
    por_pulse = 1'b0;
    #(2 * PERIOD + 330ns);
    en_low = 1'b1;

    #(160 * PERIOD);
    sample();
    if (cal_done[0] !== 1'b1 || cal_done[1] !== 1'b1)
      $display("cal_done %b %b at the end", cal_done[0], cal_done[1]);
    $display("final trim %b %b half %b %b over %0d samples", trim[0], trim[1], trim_h[0], trim_h[1], samples);

    unknown_outputs = $countones(seen_unknown[0]) + $countones(seen_unknown[1]);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

endmodule
