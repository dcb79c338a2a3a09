`timescale 1ns/1ps

module wurx_ctrl (
  input  logic       clk,
  input  logic       en,
  input  logic       por,
  input  logic       comp,
  input  logic [2:0] thr,
  output logic       cal_done,
  output logic [5:0] trim,
  output logic       trim_h,
  output logic [4:0] sig_on,
  output logic [4:0] ref_on,
  output logic [4:0] dump,
  output logic       half_sig,
  output logic       half_ref,
  output logic       half_dump,
  output logic       quarter_sig,
  output logic       quarter_ref,
  output logic       quarter_dump,
  output logic       bypass
);

  localparam int WAIT_CYCLES = 24;
  // bypass and dac precharge end 8 us before the sign decision, so the release
  // kick and the reference's last settling are over before its first vote
  localparam int BYPASS_CYCLES = 16;
  localparam int SETTLE_CYCLES = 13;
  localparam int VOTES = 5;
  localparam int DECISIONS = 7;

  // vote schedule, one row a decision
  // first is the time in us from the dac step to the first comparator sample,
  // spacing the time between samples. A decision ends with its last vote.
  localparam int SIGN_FIRST = 10, SIGN_SPACING = 1;
  localparam int BIT4_FIRST = 10, BIT4_SPACING = 1;
  localparam int BIT3_FIRST = 10, BIT3_SPACING = 1;
  localparam int BIT2_FIRST = 10, BIT2_SPACING = 1;
  localparam int BIT1_FIRST = 6,  BIT1_SPACING = 2;
  localparam int BIT0_FIRST = 6,  BIT0_SPACING = 2;
  localparam int HALF_FIRST = 6,  HALF_SPACING = 1;

  // a vote at tick t reads comp as the synchroniser captured it two edges
  // earlier, so the sample taken s us after the dac moved counts at tick s + 1
  function automatic logic [31:0] vote_ticks(input int first, input int spacing);
    logic [31:0] ticks;
    ticks = '0;
    for (int v = 0; v < VOTES; v++) ticks[first + v * spacing + 1] = 1'b1;
    return ticks;
  endfunction

  function automatic logic [4:0] last_tick(input int first, input int spacing);
    return 5'(first + (VOTES - 1) * spacing + 1);
  endfunction

  // decision d at bits [32 d +: 32] and [5 d +: 5]
  localparam logic [32*DECISIONS-1:0] VOTE_TICKS = {
    vote_ticks(HALF_FIRST, HALF_SPACING), vote_ticks(BIT0_FIRST, BIT0_SPACING),
    vote_ticks(BIT1_FIRST, BIT1_SPACING), vote_ticks(BIT2_FIRST, BIT2_SPACING),
    vote_ticks(BIT3_FIRST, BIT3_SPACING), vote_ticks(BIT4_FIRST, BIT4_SPACING),
    vote_ticks(SIGN_FIRST, SIGN_SPACING)};

  localparam logic [5*DECISIONS-1:0] LAST_TICK = {
    last_tick(HALF_FIRST, HALF_SPACING), last_tick(BIT0_FIRST, BIT0_SPACING),
    last_tick(BIT1_FIRST, BIT1_SPACING), last_tick(BIT2_FIRST, BIT2_SPACING),
    last_tick(BIT3_FIRST, BIT3_SPACING), last_tick(BIT4_FIRST, BIT4_SPACING),
    last_tick(SIGN_FIRST, SIGN_SPACING)};

  typedef enum logic [2:0] {START, WAIT, SIGN, TRIAL, HALF, SETTLE, DONE} phase_t;

  // reset release
  logic       hard_reset;
  logic [1:0] release_sync;
  logic       rst_n;

  assign hard_reset = por | ~en;

  always_ff @(posedge clk or posedge hard_reset)
    if (hard_reset) release_sync <= 2'b00;
    else            release_sync <= {release_sync[0], 1'b1};

  assign rst_n = release_sync[1];

  // clock gate
  logic clock_run;
  logic gclk;

  always_latch
    if (!clk) clock_run <= ~cal_done;

  assign gclk = clk & clock_run;

  // comparator synchroniser
  logic [1:0] comp_sync;
  logic       comp_now;

  always_ff @(posedge gclk or negedge rst_n)
    if (!rst_n) comp_sync <= 2'b00;
    else        comp_sync <= {comp_sync[0], comp};

  assign comp_now = comp_sync[1];

  // sequencer
  phase_t     phase, next_phase;
  logic [4:0] tick, next_tick;
  logic [2:0] index, next_index;
  logic [2:0] votes, next_votes, counted;
  logic [2:0] decision;
  logic       voting, decided, majority;

  logic       sign, next_sign;
  logic [4:0] mag, next_mag;
  logic       half, next_half;
  logic       searching, next_searching;
  logic       next_bypass, next_done;

  logic [2:0]        threshold;
  logic [4:0]        kept_mag;
  logic              kept_half;
  logic signed [7:0] code, shifted;
  logic [6:0]        size;
  logic              final_sign, final_half;
  logic [4:0]        final_mag;

  assign threshold = (thr == 3'd0) ? 3'd1 : thr;

  always_comb
    case (phase)
      SIGN:    decision = 3'd0;
      TRIAL:   decision = 3'd5 - index;
      default: decision = 3'd6;
    endcase

  assign voting  = (phase == SIGN || phase == TRIAL || phase == HALF) && VOTE_TICKS[32 * decision + tick];
  assign decided = tick == LAST_TICK[5 * decision +: 5];

  assign counted  = voting ? votes + {2'b00, comp_now} : votes;
  assign majority = counted >= 3'd3;

  // final code in half lsbs, n whole lsbs toward more rf, no wrap
  always_comb begin
    kept_mag = mag;
    kept_half = half;
    if (phase == TRIAL) kept_mag[index] = mag[index] & (majority == sign);
    if (phase == HALF) kept_half = half & (majority == sign);

    code    = sign ? $signed({2'b00, kept_mag, kept_half}) : -$signed({2'b00, kept_mag, kept_half});
    shifted = code + $signed({4'b0000, threshold, 1'b0});
    if (shifted > 8'sd63) shifted = 8'sd63;
  end

  assign size = (shifted < 8'sd0) ? 7'(-shifted) : 7'(shifted);
  assign final_sign = shifted > 8'sd0;
  assign final_mag  = size[5:1];
  assign final_half = size[0];

  always_comb begin
    next_phase     = phase;
    next_tick      = tick + 5'd1;
    next_index     = index;
    next_votes     = counted;
    next_sign      = sign;
    next_mag       = mag;
    next_half      = half;
    next_searching = searching;
    next_bypass    = 1'b0;
    next_done      = cal_done;

    case (phase)
      START: begin
        next_phase  = WAIT;
        next_tick   = '0;
        next_votes  = '0;
        next_bypass = 1'b1;
      end

      WAIT: begin
        next_votes  = '0;
        next_bypass = tick < 5'(BYPASS_CYCLES - 1);
        if (tick == 5'(WAIT_CYCLES - 1)) begin
          next_phase = SIGN;
          next_tick  = '0;
        end
      end

      SIGN: begin
        if (decided) begin
          next_phase     = TRIAL;
          next_tick      = '0;
          next_votes     = '0;
          next_index     = 3'd4;
          next_sign      = majority;
          next_mag       = 5'b10000;
          next_searching = 1'b1;
        end
      end

      TRIAL: begin
        if (decided) begin
          next_tick  = '0;
          next_votes = '0;
          next_mag   = kept_mag;
          if (index != 3'd0) begin
            next_index = index - 3'd1;
            next_mag[index - 3'd1] = 1'b1;
          end else begin
            next_phase = HALF;
            next_half  = 1'b1;
          end
        end
      end

      HALF: begin
        if (decided) begin
          next_phase     = SETTLE;
          next_tick      = '0;
          next_votes     = '0;
          next_searching = 1'b0;
          next_sign      = final_sign;
          next_mag       = final_mag;
          next_half      = final_half;
        end
      end

      SETTLE: begin
        next_votes = '0;
        if (tick == 5'(SETTLE_CYCLES - 1)) begin
          next_phase = DONE;
          next_done  = 1'b1;
        end
      end

      default: begin
        next_tick  = tick;
        next_votes = votes;
      end
    endcase
  end

  assign trim   = {sign, mag};
  assign trim_h = half;

  // the half unit goes with the magnitude, the quarter unit opposite the sign
  always_ff @(posedge gclk or negedge rst_n)
    if (!rst_n) begin
      phase        <= START;
      tick         <= '0;
      index        <= '0;
      votes        <= '0;
      sign         <= 1'b0;
      mag          <= '0;
      half         <= 1'b0;
      searching    <= 1'b0;
      sig_on       <= '0;
      ref_on       <= '0;
      dump         <= '0;
      half_sig     <= 1'b0;
      half_ref     <= 1'b0;
      half_dump    <= 1'b0;
      quarter_sig  <= 1'b0;
      quarter_ref  <= 1'b0;
      quarter_dump <= 1'b0;
      bypass       <= 1'b0;
      cal_done     <= 1'b0;
    end else begin
      phase        <= next_phase;
      tick         <= next_tick;
      index        <= next_index;
      votes        <= next_votes;
      sign         <= next_sign;
      mag          <= next_mag;
      half         <= next_half;
      searching    <= next_searching;
      sig_on       <= next_mag & {5{~next_sign}};
      ref_on       <= next_mag & {5{next_sign}};
      dump         <= ~next_mag;
      half_sig     <= next_half & ~next_sign;
      half_ref     <= next_half & next_sign;
      half_dump    <= ~next_half;
      quarter_sig  <= next_searching & next_sign;
      quarter_ref  <= next_searching & ~next_sign;
      quarter_dump <= ~next_searching;
      bypass       <= next_bypass;
      cal_done     <= next_done;
    end

endmodule
