`timescale 1ns/1ps

module wurx_ctrl (
  input  logic       clk,
  input  logic       en,
  input  logic       por,
  input  logic       comp,
  input  logic [2:0] thr,
  output logic       cal_done,
  output logic [5:0] trim,
  output logic [4:0] sig_on,
  output logic [4:0] ref_on,
  output logic [4:0] dump,
  output logic       half_sig,
  output logic       half_ref,
  output logic       half_dump,
  output logic       bypass
);

  localparam int WAIT_CYCLES = 24;
  // bypass and dac precharge end 8 us before the sign decision, so the release
  // kick and the reference's last settling are over before its first vote
  localparam int BYPASS_CYCLES = 16;
  localparam int DECISION_CYCLES = 16;
  localparam int SETTLE_CYCLES = 16;
  localparam int VOTES = 5;

  // votes at ticks 11 to 15 read comp as the synchroniser captured it two edges
  // earlier, so the first sample is taken 10 us after the dac moved
  localparam int FIRST_VOTE = DECISION_CYCLES - VOTES;

  typedef enum logic [2:0] {START, WAIT, SIGN, TRIAL, SETTLE, DONE} phase_t;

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
  logic [2:0] votes, next_votes;
  logic       majority;

  logic       sign, next_sign;
  logic [4:0] mag, next_mag;
  logic       next_half_sig, next_half_ref;
  logic       next_bypass, next_done;

  logic [2:0]        threshold;
  logic [4:0]        kept_mag;
  logic signed [6:0] code, shifted;

  assign threshold = (thr == 3'd0) ? 3'd1 : thr;

  always_comb begin
    next_phase    = phase;
    next_tick     = tick + 5'd1;
    next_index    = index;
    next_votes    = votes;
    next_sign     = sign;
    next_mag      = mag;
    next_half_sig = half_sig;
    next_half_ref = half_ref;
    next_bypass   = 1'b0;
    next_done     = cal_done;

    if (tick >= 5'(FIRST_VOTE)) next_votes = votes + {2'b00, comp_now};
    majority = next_votes >= 3'd3;

    kept_mag = mag;
    kept_mag[index] = mag[index] & (majority == sign);

    code    = sign ? $signed({2'b00, kept_mag}) : -$signed({2'b00, kept_mag});
    shifted = code + $signed({4'b0000, threshold});
    if (shifted > 7'sd31) shifted = 7'sd31;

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
          next_phase  = SIGN;
          next_tick   = '0;
        end
      end

      SIGN: begin
        if (tick == 5'(DECISION_CYCLES - 1)) begin
          next_phase    = TRIAL;
          next_tick     = '0;
          next_votes    = '0;
          next_index    = 3'd4;
          next_sign     = majority;
          next_mag      = 5'b10000;
          next_half_sig = majority;
          next_half_ref = ~majority;
        end
      end

      TRIAL: begin
        if (tick == 5'(DECISION_CYCLES - 1)) begin
          next_tick  = '0;
          next_votes = '0;
          next_mag   = kept_mag;
          if (index != 3'd0) begin
            next_index = index - 3'd1;
            next_mag[index - 3'd1] = 1'b1;
          end else begin
            next_phase    = SETTLE;
            next_sign     = shifted > 7'sd0;
            next_mag      = (shifted < 7'sd0) ? 5'(-shifted) : 5'(shifted);
            next_half_sig = 1'b0;
            next_half_ref = 1'b0;
          end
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

  assign trim = {sign, mag};

  always_ff @(posedge gclk or negedge rst_n)
    if (!rst_n) begin
      phase     <= START;
      tick      <= '0;
      index     <= '0;
      votes     <= '0;
      sign      <= 1'b0;
      mag       <= '0;
      sig_on    <= '0;
      ref_on    <= '0;
      dump      <= '0;
      half_sig  <= 1'b0;
      half_ref  <= 1'b0;
      half_dump <= 1'b0;
      bypass    <= 1'b0;
      cal_done  <= 1'b0;
    end else begin
      phase     <= next_phase;
      tick      <= next_tick;
      index     <= next_index;
      votes     <= next_votes;
      sign      <= next_sign;
      mag       <= next_mag;
      sig_on    <= next_mag & {5{~next_sign}};
      ref_on    <= next_mag & {5{next_sign}};
      dump      <= ~next_mag;
      half_sig  <= next_half_sig;
      half_ref  <= next_half_ref;
      half_dump <= ~(next_half_sig | next_half_ref);
      bypass    <= next_bypass;
      cal_done  <= next_done;
    end

endmodule
