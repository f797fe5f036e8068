`timescale 1ps / 1ps

// Training of the whole link: the band, then each step of every bit still in training, each step
// ended by its bits or by its time-out. Bit status: 0 idle, 1 to 7 in step (band, align, edges,
// centre, reference, re-centre, verify), 8 trained, 9 to 15 timed out in step (status - 8).
module sequencer #(
    parameter int BITS            = 16,
    parameter int STARTUP         = 8,
    parameter int BAND_SETTLE     = 2,
    parameter int BAND_SAMPLES    = 4,
    parameter int BUFFER_START    = 6,
    parameter int ALIGN_WORDS     = 640,
    parameter int EDGES_WORDS     = 1536,
    parameter int CENTRE_WORDS    = 64,
    parameter int REFERENCE_WORDS = 1536,
    parameter int RECENTRE_WORDS  = 512,
    parameter int VERIFY_WORDS    = 320
) (
    input  logic                 clock,
    input  logic                 reset,
    input  logic                 start,
    input  logic                 lag,
    input  logic                 host_band_write,
    input  logic [          1:0] host_band,
    input  logic [     BITS-1:0] bit_done,
    input  logic [     BITS-1:0] bit_failed,
    input  logic [   3*BITS-1:0] marker_phase,
    input  logic [  16*BITS-1:0] aligned,
    output logic [          2:0] command,
    output logic                 step_start,
    output logic                 abort,
    output logic [          1:0] band,
    output logic                 buffer_restart,
    output logic [     BITS-1:0] buffer_advance,
    output logic                 marker_request,
    output logic [   2*BITS-1:0] word_delay,
    output logic [   4*BITS-1:0] status,
    output logic [          2:0] frame_phase,
    output logic [         15:0] words,
    output logic                 busy,
    output logic                 finished,
    output logic [          2:0] step
);

  localparam logic [2:0] BAND = 3'd1, ALIGN = 3'd2, EDGES = 3'd3, CENTRE = 3'd4, REFERENCE = 3'd5,
      RECENTRE = 3'd6, CHECK = 3'd7;

  typedef enum logic [3:0] {
    IDLE,
    STARTING,
    BAND_SETTLING,
    BAND_SAMPLING,
    BUFFERS,
    STEP_BEGIN,
    STEP_WAIT,
    STEP_END,
    DELAYS,
    COMPARE,
    COMPARE_END,
    CHOSEN,
    MARK,
    FINISHED
  } state_t;

  state_t state;
  logic lag_seen;
  logic [10:0] timer;
  logic [2:0] samples_left;
  logic [1:0] guard;
  logic lagged;
  logic [BITS-1:0] active;
  logic [2:0] reference_phase;
  logic [3:0] candidate;
  logic [BITS-1:0] fitting;
  logic [4:0] best_count, match_count, counted;
  logic [3:0] best_bit, matched_bit, counted_bit;
  logic [15:0] candidate_word;
  logic [BITS-1:0] matching, matched;
  logic matched_valid, counted_valid;
  logic [1:0] drain;

  synchroniser lag_sync (
      .clock(clock),
      .reset(reset),
      .in   (lag),
      .out  (lag_seen)
  );

  function automatic logic [10:0] time_out(input logic [2:0] which);
    case (which)
      ALIGN:     return 11'(ALIGN_WORDS);
      EDGES:     return 11'(EDGES_WORDS);
      CENTRE:    return 11'(CENTRE_WORDS);
      REFERENCE: return 11'(REFERENCE_WORDS);
      RECENTRE:  return 11'(RECENTRE_WORDS);
      default:   return 11'(VERIFY_WORDS);
    endcase
  endfunction

  // bits whose marker fits a delay of -1 to 3 words against the reference phase
  always_comb
    for (int b = 0; b < BITS; b++)
      fitting[b] = (3'(reference_phase - marker_phase[3*b+:3] + 3'd1) <= 3'd4);

  // Aligned words of every bit against one candidate bit's word, which is the best one when marking.
  // The comparison, the count of matches and the choice of the best take a word each.
  assign candidate_word = aligned[16*candidate+:16];
  always_comb
    for (int b = 0; b < BITS; b++) matching[b] = (aligned[16*b+:16] == candidate_word);

  always_comb begin
    match_count = '0;
    for (int b = 0; b < BITS; b++) match_count = match_count + 5'(active[b] && matched[b]);
  end

  always_ff @(posedge clock or posedge reset)
    if (reset) begin
      matched       <= '0;
      matched_bit   <= '0;
      matched_valid <= 1'b0;
      counted_bit   <= '0;
      counted_valid <= 1'b0;
      counted       <= '0;
      best_count    <= '0;
      best_bit      <= '0;
    end else begin
      matched       <= matching;
      matched_bit   <= candidate;
      matched_valid <= (state == COMPARE);
      counted_bit   <= matched_bit;
      counted_valid <= matched_valid;
      counted       <= match_count;
      if (state == STEP_END) best_count <= '0;
      else if (counted_valid && counted > best_count) begin
        best_count <= counted;
        best_bit   <= counted_bit;
      end
    end

  assign command = step - 3'd1;
  assign busy    = (state != IDLE) && (state != FINISHED);

  always_ff @(posedge clock or posedge reset)
    if (reset) frame_phase <= '0;
    else frame_phase <= frame_phase + 3'd1;

  always_ff @(posedge clock or posedge reset)
    if (reset) begin
      state           <= IDLE;
      step            <= '0;
      step_start      <= 1'b0;
      abort           <= 1'b0;
      band            <= '0;
      buffer_restart  <= 1'b1;
      buffer_advance  <= '0;
      marker_request  <= 1'b0;
      word_delay      <= '0;
      status          <= '0;
      words           <= '0;
      finished        <= 1'b0;
      timer           <= '0;
      samples_left    <= '0;
      guard           <= '0;
      lagged          <= 1'b0;
      active          <= '0;
      reference_phase <= '0;
      candidate       <= '0;
      drain           <= '0;
    end else begin
      step_start     <= 1'b0;
      abort          <= 1'b0;
      buffer_advance <= '0;
      if (busy && words != 16'hffff) words <= words + 16'd1;

      case (state)
        IDLE: begin
          if (host_band_write) band <= host_band;
          if (start) begin
            words          <= '0;
            finished       <= 1'b0;
            active         <= '1;
            step           <= BAND;
            band           <= '0;
            buffer_restart <= 1'b1;
            word_delay     <= '0;
            for (int b = 0; b < BITS; b++) status[4*b+:4] <= {1'b0, BAND};
            timer <= 11'(STARTUP);
            state <= STARTING;
          end
        end

        // the ring may read lag for sixteen half periods after it starts
        STARTING:
        if (timer == 0) begin
          timer <= 11'(BAND_SETTLE);
          state <= BAND_SETTLING;
        end else timer <= timer - 11'd1;

        BAND_SETTLING:
        if (timer == 0) begin
          samples_left <= 3'(BAND_SAMPLES);
          lagged       <= 1'b0;
          state        <= BAND_SAMPLING;
        end else timer <= timer - 11'd1;

        // from the slowest band upward while lag stays 0
        BAND_SAMPLING:
        if (samples_left != 0) begin
          lagged       <= lagged | lag_seen;
          samples_left <= samples_left - 3'd1;
        end else if (lagged) begin
          if (band == 2'd0) begin
            for (int b = 0; b < BITS; b++) status[4*b+:4] <= {1'b1, BAND};
            active <= '0;
            state  <= FINISHED;
          end else begin
            band  <= band - 2'd1;
            timer <= 11'(BUFFER_START);
            state <= BUFFERS;
          end
        end else if (band == 2'd3) begin
          timer <= 11'(BUFFER_START);
          state <= BUFFERS;
        end else begin
          band  <= band + 2'd1;
          timer <= 11'(BAND_SETTLE);
          state <= BAND_SETTLING;
        end

        // the clocks run in their band; the buffers start with their pointers two apart
        BUFFERS: begin
          buffer_restart <= 1'b0;
          if (timer == 0) begin
            step  <= ALIGN;
            state <= STEP_BEGIN;
          end else timer <= timer - 11'd1;
        end

        STEP_BEGIN: begin
          marker_request <= (step == ALIGN);
          for (int b = 0; b < BITS; b++) if (active[b]) status[4*b+:4] <= {1'b0, step};
          step_start <= 1'b1;
          timer      <= time_out(step);
          guard      <= 2'd3;
          state      <= STEP_WAIT;
        end

        // the bits' done flags clear two clocks after the start; a bit that cannot finish its step says so
        STEP_WAIT:
        if (guard != 0) guard <= guard - 2'd1;
        else if (((bit_done | bit_failed) & active) == active) state <= STEP_END;
        else if (timer == 0) begin
          abort <= 1'b1;
          state <= STEP_END;
        end else timer <= timer - 11'd1;

        STEP_END: begin
          for (int b = 0; b < BITS; b++)
            if (active[b] && !bit_done[b]) status[4*b+:4] <= {1'b1, step};
          active <= active & bit_done;
          if ((active & bit_done) == '0) state <= FINISHED;
          else if (step == ALIGN) begin
            marker_request  <= 1'b0;
            candidate       <= '0;
            reference_phase <= '0;
            state           <= DELAYS;
          end else if (step == CHECK) begin
            candidate <= '0;
            state     <= COMPARE;
          end else begin
            step  <= step + 3'd1;
            state <= STEP_BEGIN;
          end
        end

        // word delays: a reference phase that every aligned bit fits, one phase a word
        DELAYS:
        if ((fitting & active) == active) begin
          for (int b = 0; b < BITS; b++)
            if (active[b]) begin
              if (3'(reference_phase - marker_phase[3*b+:3]) == 3'd7) begin
                buffer_advance[b]  <= 1'b1;
                word_delay[2*b+:2] <= 2'd0;
              end else word_delay[2*b+:2] <= 2'(reference_phase - marker_phase[3*b+:3]);
            end
          step  <= EDGES;
          state <= STEP_BEGIN;
        end else if (candidate == 4'd7) begin
          for (int b = 0; b < BITS; b++) if (active[b]) status[4*b+:4] <= {1'b1, ALIGN};
          active <= '0;
          state  <= FINISHED;
        end else begin
          candidate       <= candidate + 4'd1;
          reference_phase <= 3'(candidate + 4'd1);
        end

        // every trained bit must return the same word as most of the others
        COMPARE:
        if (candidate == 4'(BITS - 1)) begin
          drain <= 2'd1;
          state <= COMPARE_END;
        end else candidate <= candidate + 4'd1;

        COMPARE_END:
        if (drain != 0) drain <= drain - 2'd1;
        else state <= CHOSEN;

        CHOSEN: begin
          candidate <= best_bit;
          drain     <= 2'd1;
          state     <= MARK;
        end

        MARK:
        if (drain != 0) drain <= drain - 2'd1;
        else begin
          for (int b = 0; b < BITS; b++) if (active[b]) status[4*b+:4] <= matched[b] ? 4'h8 : {1'b1, CHECK};
          state <= FINISHED;
        end

        FINISHED: begin
          finished <= 1'b1;
          step     <= '0;
          state    <= IDLE;
        end

        default: state <= IDLE;
      endcase
    end

endmodule
