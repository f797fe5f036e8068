`timescale 1ps / 1ps

// Training of one bit, one step at a time as the sequencer commands. Each measurement moves the
// pair one step a word, then sets the codes, lets SETTLE words pass (the receive pipeline and the
// two words after a change), and adds up COUNT words. A step that cannot finish stays in STUCK
// until the sequencer's time-out.
module bit_trainer #(
    parameter int SETTLE = 11,
    parameter int ALIGN_SETTLE = 6,
    parameter int COARSE = 2,
    parameter int LADDER = 5,
    parameter int EDGE   = 4,
    parameter int ONES   = 16,
    parameter int FINE   = 128,
    parameter int VERIFY = 64,
    parameter int LOOK   = 6,
    parameter int MARKERS = 4,
    parameter int MIDDLE = 16,
    parameter int STEP_LEAST = 5,
    parameter int STEP_MOST  = 24,
    parameter int LOCK_NUDGE = 3,
    parameter int LOCK_LEAP  = 24,
    parameter int LOCK_CHECK = 16,
    parameter int BACK = 32
) (
    input  logic       clock,
    input  logic       reset,
    input  logic [2:0] command,
    input  logic       start,
    input  logic       abort,
    output logic       done,
    output logic       failed,
    output logic       span_short,
    // alignment
    input  logic [2:0] frame_phase,
    input  logic       marker_start,
    input  logic [3:0] first_one,
    input  logic       framed_marker,
    input  logic       framed_second,
    output logic [2:0] odd_offset,
    output logic [5:0] framing,
    output logic [2:0] marker_phase,
    // checker
    input  logic [4:0] mismatches,
    input  logic [3:0] ones_even,
    input  logic [3:0] ones_odd,
    output logic       lock,
    output logic [1:0] shift,
    // codes
    output logic [2:0] pair,
    output logic [5:0] delay,
    output logic [4:0] reference_even,
    output logic [4:0] reference_odd,
    input  logic       host_codes,
    input  logic       host_references,
    input  logic [2:0] host_pair,
    input  logic [5:0] host_delay,
    input  logic [4:0] host_reference_even,
    input  logic [4:0] host_reference_odd
);

  localparam logic [2:0] ALIGN = 3'd1, EDGES = 3'd2, CENTRE = 3'd3, REFERENCE = 3'd4, RECENTRE = 3'd5,
      CHECK = 3'd6;
  localparam logic [1:0] SAME = 2'd0, LATER = 2'd1, EARLIER = 2'd2;
  // While the reference lies in the gap between the rising and the falling transitions the ones
  // count of PRBS7 holds at 64/127 of the decisions, 129/32 a word of eight. The coarse searches
  // find the codes where the count over ONES words passes a sixty-fourth of the decisions above and
  // below that, rounded up by half a count, since a count of n or more passes half the time where
  // n - 1/2 is expected. The fine pairs sit symmetric about a half code, and their count over FINE
  // words a code passes twice the gap's count when the crossing lies above that half code.
  localparam logic [11:0] UPPER = 12'((ONES * 133 + 16) / 32), LOWER = 12'((ONES * 125 + 16) / 32);
  localparam logic [11:0] PAIR_GAP = 12'(FINE * 129 / 16);

  typedef enum logic [5:0] {
    IDLE,
    STUCK,
    FINISH,
    MOVE,
    SETTLING,
    COUNTING,
    SEARCH,
    SEARCH_EVAL,
    ALIGN_BEGIN,
    ALIGN_WATCH,
    ALIGN_LOOK,
    ALIGN_CONFIRM,
    ALIGN_NEXT,
    LOCK_BEGIN,
    LOCK_LOAD,
    LOCK_EVAL,
    LOCK_CHECK_EVAL,
    LADDER_BEGIN,
    LADDER_SWEEP,
    RUN_EVAL,
    HOLD_LOW,
    HOLD_EVAL,
    LEFT_END,
    RIGHT_END,
    CENTRE_BEGIN,
    CENTRE_CHECK,
    CENTRE_END,
    CROSS_TRY,
    CROSS_PROBE_EVAL,
    CROSS_EDGE_END,
    CROSS_END,
    SAR_TRY,
    SAR_EVAL,
    SAR_END,
    SAR_ZERO_EVAL,
    SAR_NEXT,
    FINE_BEGIN,
    FINE_LOW,
    FINE_HIGH,
    FINE_EVAL,
    RECENTRE_BEGIN,
    RECENTRE_LEFT_END,
    RECENTRE_RIGHT_END,
    VERIFY_BEGIN,
    VERIFY_EVAL
  } state_t;

  state_t state, resume, search_resume;

  // measurement
  logic [2:0] target_pair;
  logic [5:0] target_delay;
  logic [4:0] target_reference_even, target_reference_odd;
  logic [6:0] settle_words;
  logic [7:0] count_words, timer;
  logic dirty;
  logic [11:0] total_ones_even, total_ones_odd, total_mismatches;
  logic keep, clean, far_back;

  // search between low and high, whose ends differ in status
  logic [2:0] search_row;
  logic [6:0] low, high, probe, middle;
  logic low_clean, low_moved, high_moved, bracketed, narrow;

  // alignment
  logic [2:0] tries;
  logic [1:0] lock_moves;
  logic lock_checked;
  logic [3:0] look;
  logic [1:0] seen;

  // edges
  logic [7:0] clean_map;
  logic [$clog2(SETTLE + 2)-1:0] ladder_time;
  logic [2:0] ladder_phase, sample_phase, sample_point;
  logic [1:0] eye_moves, walk;
  logic [2:0] left_row, right_row, run_first, run_last;
  logic [5:0] left_code, right_code;
  logic [5:0] right_next, left_previous;
  logic right_next_valid, left_previous_valid;
  logic run_found, start_clean;

  // centre
  logic [6:0] centre_code;

  // reference
  logic [2:0] cross_row, cross_candidate;
  logic [5:0] cross_code;
  logic [2:0] sar_bit;
  logic [4:0] sar_even, sar_odd, base_even, base_odd;
  logic [5:0] sum_even, sum_odd;
  logic sar_lower;
  logic [11:0] threshold;
  logic passes_even, passes_odd, pair_even, pair_odd;
  logic fine_second, above_even, above_odd;
  logic [10:0] fine_even, fine_odd;

  logic retry;

  assign clean = !dirty;
  // A move back across most of the line would bring the slicer clock's edge within 600 ps of the one
  // before, which the divider may miss, so the code goes back at most BACK codes a word.
  assign far_back = 7'(delay) > 7'(target_delay) + 7'(BACK);
  assign probe = {1'b0, target_delay};
  // Both follow the registered ends, so the search's count reaches no adder in the word it is read.
  assign middle = (low + high) >> 1;
  assign narrow = (high - low <= 7'd1);
  assign bracketed = low_moved && high_moved;
  assign threshold = sar_lower ? LOWER : UPPER;
  assign passes_even = total_ones_even >= threshold;
  assign passes_odd = total_ones_odd >= threshold;
  assign pair_even = fine_even[10] && total_ones_even >= PAIR_GAP;
  assign pair_odd = fine_odd[10] && total_ones_odd >= PAIR_GAP;
  assign sum_even = 6'(base_even) + 6'(sar_even | (5'd1 << sar_bit));
  assign sum_odd = 6'(base_odd) + 6'(sar_odd | (5'd1 << sar_bit));

  // a fine pair of codes, h - span and h + 1 + span with the span cut to the ladder, for the test of
  // h + 1/2 with h one below the centre code first and at it second; and whether the test can be made
  function automatic logic [10:0] fine_pair(input logic [4:0] centre, input logic [2:0] reach, input logic second);
    logic [4:0] h, room, cut;
    h    = second ? centre : centre - 5'd1;
    room = (h < 5'd15) ? h : 5'd30 - h;
    cut  = (5'(reach) < room) ? 5'(reach) : room;
    return {second ? (centre != 5'd31) : (centre != 5'd0), h - cut, h + 5'd1 + cut};
  endfunction

  // The fine pairs are registered, so each state that changes what they follow lets a word pass
  // before they are read.
  always_ff @(posedge clock or posedge reset)
    if (reset) begin
      fine_even <= '0;
      fine_odd  <= '0;
    end else begin
      fine_even <= fine_pair(base_even, sar_even[2:0], fine_second);
      fine_odd  <= fine_pair(base_odd, sar_odd[2:0], fine_second);
    end

  // first clean pair of the ladder and the last of the run it starts
  function automatic logic [6:0] clean_run(input logic [7:0] map);
    logic found;
    logic [2:0] first, last;
    found = 1'b0;
    first = 3'd0;
    for (int k = 7; k >= 0; k--)
      if (map[k]) begin
        found = 1'b1;
        first = 3'(k);
      end
    last = first;
    for (int k = 1; k < 8; k++) if (3'(k) > first && map[k] && last == 3'(k - 1)) last = 3'(k);
    return {found, first, last};
  endfunction

  assign {run_found, run_first, run_last} = clean_run(clean_map);

  task automatic measure(input logic [2:0] row, input logic [5:0] code, input logic [7:0] words,
                         input state_t next);
    target_pair  <= row;
    target_delay <= code;
    settle_words <= 7'(SETTLE);
    count_words  <= words;
    keep         <= 1'b0;
    resume       <= next;
    state        <= MOVE;
  endtask

  task automatic search(input logic [2:0] row, input logic [6:0] from, input logic [6:0] to,
                        input logic from_clean, input state_t next);
    search_row    <= row;
    low           <= from;
    high          <= to;
    low_moved     <= 1'b0;
    high_moved    <= 1'b0;
    low_clean     <= from_clean;
    search_resume <= next;
    state         <= SEARCH;
  endtask

  always_ff @(posedge clock or posedge reset)
    if (reset) begin
      state                 <= IDLE;
      resume                <= IDLE;
      search_resume         <= IDLE;
      done                  <= 1'b0;
      failed                <= 1'b0;
      span_short            <= 1'b0;
      odd_offset            <= 3'd2;
      framing               <= 6'd16;
      marker_phase          <= '0;
      lock                  <= 1'b0;
      shift                 <= SAME;
      pair                  <= '0;
      delay                 <= '0;
      reference_even        <= 5'(MIDDLE);
      reference_odd         <= 5'(MIDDLE);
      target_pair           <= '0;
      target_delay          <= '0;
      target_reference_even <= 5'(MIDDLE);
      target_reference_odd  <= 5'(MIDDLE);
      settle_words          <= '0;
      count_words           <= '0;
      timer                 <= '0;
      dirty                 <= 1'b0;
      total_ones_even       <= '0;
      total_ones_odd        <= '0;
      total_mismatches      <= '0;
      keep                  <= 1'b0;
      search_row            <= '0;
      low                   <= '0;
      high                  <= '0;
      low_moved             <= 1'b0;
      high_moved            <= 1'b0;
      low_clean             <= 1'b0;
      tries                 <= '0;
      lock_moves            <= '0;
      lock_checked          <= 1'b0;
      look                  <= '0;
      seen                  <= '0;
      clean_map             <= '0;
      ladder_time           <= '0;
      ladder_phase          <= '0;
      sample_phase          <= '0;
      sample_point          <= '0;
      eye_moves             <= '0;
      walk                  <= SAME;
      start_clean           <= 1'b0;
      left_row              <= '0;
      right_row             <= '0;
      left_code             <= '0;
      right_code            <= '0;
      right_next            <= '0;
      left_previous         <= '0;
      right_next_valid      <= 1'b0;
      left_previous_valid   <= 1'b0;
      centre_code           <= '0;
      cross_row             <= '0;
      cross_candidate       <= '0;
      cross_code            <= '0;
      sar_bit               <= '0;
      sar_even              <= '0;
      sar_odd               <= '0;
      base_even             <= '0;
      base_odd              <= '0;
      sar_lower             <= 1'b0;
      fine_second           <= 1'b0;
      above_even            <= 1'b0;
      above_odd             <= 1'b0;
      retry                 <= 1'b0;
    end else begin
      lock   <= 1'b0;
      failed <= (state == STUCK);

      if (abort) begin
        state <= IDLE;
        shift <= SAME;
      end else if (start) begin
        done <= 1'b0;
        case (command)
          ALIGN:     state <= ALIGN_BEGIN;
          EDGES: begin
            span_short <= 1'b0;
            state <= LOCK_BEGIN;
          end
          CENTRE:    state <= CENTRE_BEGIN;
          REFERENCE: begin
            cross_candidate <= 3'd1;
            state           <= CROSS_TRY;
          end
          RECENTRE:  state <= RECENTRE_BEGIN;
          CHECK:     state <= VERIFY_BEGIN;
          default:   state <= IDLE;
        endcase
      end else begin
        case (state)

          // codes follow the host while no step runs, the pair one step a word
          IDLE: begin
            if (host_codes) begin
              target_pair  <= host_pair;
              target_delay <= host_delay;
            end
            if (host_references) begin
              target_reference_even <= host_reference_even;
              target_reference_odd  <= host_reference_odd;
            end
            if (pair != target_pair) pair <= (target_pair > pair) ? pair + 3'd1 : pair - 3'd1;
            else if (far_back) delay <= delay - 6'(BACK);
            else begin
              delay          <= target_delay;
              reference_even <= target_reference_even;
              reference_odd  <= target_reference_odd;
            end
          end

          STUCK: ;

          FINISH: begin
            done  <= 1'b1;
            state <= IDLE;
          end

          // measurement
          MOVE:
          if (pair != target_pair) pair <= (target_pair > pair) ? pair + 3'd1 : pair - 3'd1;
          else if (far_back) delay <= delay - 6'(BACK);
          else begin
            delay          <= target_delay;
            reference_even <= target_reference_even;
            reference_odd  <= target_reference_odd;
            timer          <= 8'(settle_words);
            state          <= SETTLING;
          end

          SETTLING:
          if (timer == 0) begin
            timer <= count_words;
            if (!keep) begin
              dirty            <= 1'b0;
              total_ones_even  <= '0;
              total_ones_odd   <= '0;
              total_mismatches <= '0;
            end
            if (count_words == 0) state <= resume;
            else state <= COUNTING;
          end else timer <= 8'(timer - 8'd1);

          COUNTING: begin
            dirty            <= dirty || (mismatches != 0);
            total_ones_even  <= total_ones_even + 12'(ones_even);
            total_ones_odd   <= total_ones_odd + 12'(ones_odd);
            total_mismatches <= total_mismatches + 12'(mismatches);
            timer            <= timer - 8'd1;
            if (timer == 8'd1) state <= resume;
          end

          SEARCH:
          if (narrow) state <= search_resume;
          else measure(search_row, middle[5:0], 8'(EDGE), SEARCH_EVAL);

          // the probe, the code just measured, lies strictly between low and high, so either end moves
          SEARCH_EVAL: begin
            if (clean == low_clean) begin
              low       <= probe;
              low_moved <= 1'b1;
            end else begin
              high       <= probe;
              high_moved <= 1'b1;
            end
            state <= SEARCH;
          end

          // align: marker frames arrive; try each odd offset, then the next pair
          ALIGN_BEGIN: begin
            tries                 <= '0;
            shift                 <= SAME;
            target_reference_even <= 5'(MIDDLE);
            target_reference_odd  <= 5'(MIDDLE);
            measure(3'd0, 6'd0, 8'd0, ALIGN_WATCH);
          end

          ALIGN_WATCH: begin
            look  <= 4'(LOOK);
            state <= ALIGN_LOOK;
          end

          // the marker's first one lies at bit first_one of the newest raw word
          ALIGN_LOOK:
          if (marker_start) begin
            framing <= 6'd16 + {2'd0, first_one};
            look    <= 4'd2;
            seen    <= '0;
            state   <= ALIGN_CONFIRM;
          end else if (look == 0) state <= ALIGN_NEXT;
          else look <= look - 4'd1;

          // Every marker must then come whole, half a frame after the one before, MARKERS times in a
          // row. An instant at a crossing reads a marker whole now and then, and would lock nowhere.
          ALIGN_CONFIRM:
          if (framed_marker || framed_second) begin
            marker_phase <= framed_marker ? frame_phase : frame_phase - 3'd4;
            look         <= 4'd4;
            seen         <= seen + 2'd1;
            if (seen == 2'(MARKERS - 1)) state <= FINISH;
          end else if (look == 0) state <= ALIGN_NEXT;
          else look <= look - 4'd1;

          ALIGN_NEXT:
          if (tries == 3'd4) begin
            tries <= '0;
            if (pair == 3'd7) state <= STUCK;
            else measure(pair + 3'd1, 6'd0, 8'd0, ALIGN_WATCH);
          end else begin
            // an odd offset moves no clock, so only the receive pipeline needs to pass
            tries        <= tries + 3'd1;
            odd_offset   <= (odd_offset >= 3'd4) ? 3'd0 : odd_offset + 3'd1;
            target_pair  <= pair;
            target_delay <= delay;
            settle_words <= 7'(ALIGN_SETTLE);
            count_words  <= '0;
            resume       <= ALIGN_WATCH;
            state        <= MOVE;
          end

          // edges: lock the checker where the marker was found, PRBS7 now arriving
          LOCK_BEGIN: begin
            shift        <= SAME;
            tries        <= '0;
            lock_moves   <= '0;
            lock_checked <= 1'b0;
            measure(pair, delay, 8'd0, LOCK_LOAD);
          end

          LOCK_LOAD: begin
            lock         <= 1'b1;
            target_pair  <= pair;
            target_delay <= delay;
            settle_words <= 7'd2;
            count_words  <= 8'(COARSE);
            resume       <= LOCK_EVAL;
            state        <= MOVE;
          end

          // Markers can read whole at an instant near a crossing where PRBS7 still errs. The lock then moves
          // LOCK_NUDGE codes later, and if that fails LOCK_LEAP codes, into an eye that may follow the
          // marker's. Back at the marker's instant the check then counts against the new lock, and more
          // than a quarter of its decisions wrong means the marker's eye came first, so the framing moves a
          // bit later to the lock's eye and the lock is loaded again there. Align leaves code 0.
          LOCK_EVAL:
          if (clean && lock_moves != 2'd0 && !lock_checked) begin
            lock_checked <= 1'b1;
            measure(pair, 6'd0, 8'(LOCK_CHECK), LOCK_CHECK_EVAL);
          end else if (clean) begin
            eye_moves <= '0;
            state     <= LADDER_BEGIN;
          end else if (tries == 3'd7) begin
            tries        <= '0;
            lock_checked <= 1'b0;
            if (lock_moves == 2'd0) begin
              lock_moves <= 2'd1;
              measure(pair, 6'(LOCK_NUDGE), 8'd0, LOCK_LOAD);
            end else if (lock_moves == 2'd1) begin
              lock_moves <= 2'd2;
              measure(pair, 6'(LOCK_LEAP), 8'd0, LOCK_LOAD);
            end else state <= STUCK;
          end else begin
            tries <= tries + 3'd1;
            state <= LOCK_LOAD;
          end

          LOCK_CHECK_EVAL:
          if (total_mismatches <= 12'(LOCK_CHECK * 4)) begin
            eye_moves <= '0;
            state     <= LADDER_BEGIN;
          end else if (framing == 6'd0) state <= STUCK;
          else begin
            framing <= framing - 6'd1;
            tries   <= '0;
            measure(pair, (lock_moves == 2'd1) ? 6'(LOCK_NUDGE) : 6'(LOCK_LEAP), 8'd0, LOCK_LOAD);
          end

          // the ladder: code 32 at every pair, the locked eye clean and all else in error; the
          // pair steps every LADDER words, and each point counts two words once the pipeline and two
          // more words have passed, before the next point's words arrive
          LADDER_BEGIN: begin
            clean_map           <= '1;
            ladder_time         <= '0;
            ladder_phase        <= '0;
            sample_phase        <= '0;
            sample_point        <= '0;
            right_next_valid    <= 1'b0;
            left_previous_valid <= 1'b0;
            target_pair         <= 3'd0;
            target_delay        <= 6'd32;
            settle_words        <= '0;
            count_words         <= '0;
            resume              <= LADDER_SWEEP;
            state               <= MOVE;
          end

          LADDER_SWEEP: begin
            if (int'(ladder_time) != SETTLE + 1) ladder_time <= ladder_time + 1'b1;
            ladder_phase <= (ladder_phase == 3'(LADDER - 1)) ? 3'd0 : ladder_phase + 3'd1;
            if (ladder_phase == 3'(LADDER - 1) && pair != 3'd7) pair <= pair + 3'd1;
            if (int'(ladder_time) == SETTLE + 1) begin
              sample_phase <= (sample_phase == 3'(LADDER - 1)) ? 3'd0 : sample_phase + 3'd1;
              if (sample_phase == 3'(LADDER - 1)) sample_point <= sample_point + 3'd1;
              if (sample_phase < 3'd2 && mismatches != 0) clean_map[sample_point] <= 1'b0;
              if (sample_point == 3'd7 && sample_phase == 3'd1) begin
                target_pair <= 3'd7;
                state       <= RUN_EVAL;
              end
            end
          end

          // an eye cut by either end of the range is traded for its neighbour
          RUN_EVAL:
          if (!run_found) begin
            if (eye_moves == 2'd2 || framing == 6'd0) state <= STUCK;
            else begin
              eye_moves <= eye_moves + 2'd1;
              framing   <= framing - 6'd1;
              state     <= LADDER_BEGIN;
            end
          end else begin
            left_row  <= run_first;
            right_row <= run_last;
            walk      <= SAME;
            measure(3'((4'(run_first) + 4'(run_last)) >> 1), 6'd0, 8'(EDGE), HOLD_LOW);
          end

          HOLD_LOW: begin
            start_clean <= clean;
            measure(pair, 6'd63, 8'(EDGE), HOLD_EVAL);
          end

          // A pair holds the eye when its code 0 and code 63 both err, its ladder point being clean. The
          // walk goes one pair at a time toward the open end, and an eye open at both ends of one pair,
          // or at the far end after a step toward it, is wider than the line reaches under any pair.
          HOLD_EVAL:
          if (start_clean && clean || start_clean && walk == LATER || clean && walk == EARLIER) begin
            span_short <= 1'b1;
            state <= STUCK;
          end else if (start_clean && pair == 3'd0 || clean && pair == 3'd7) begin
            if (eye_moves == 2'd2 || framing == (start_clean ? 6'd0 : 6'd32)) state <= STUCK;
            else begin
              eye_moves <= eye_moves + 2'd1;
              framing   <= start_clean ? framing - 6'd1 : framing + 6'd1;
              state     <= LADDER_BEGIN;
            end
          end else if (start_clean) begin
            if (pair == left_row) state <= STUCK;
            else begin
              walk <= EARLIER;
              measure(pair - 3'd1, 6'd0, 8'(EDGE), HOLD_LOW);
            end
          end else if (clean) begin
            if (pair == right_row) state <= STUCK;
            else begin
              walk <= LATER;
              measure(pair + 3'd1, 6'd0, 8'(EDGE), HOLD_LOW);
            end
          end else begin
            left_row  <= pair;
            right_row <= pair;
            search(pair, 7'd0, 7'd32, 1'b0, LEFT_END);
          end

          LEFT_END: begin
            left_code <= high[5:0];
            search(right_row, 7'd32, 7'd63, 1'b1, RIGHT_END);
          end

          RIGHT_END: begin
            right_code <= low[5:0];
            state      <= FINISH;
          end

          // centre: the middle of both edges under the pair that holds them
          CENTRE_BEGIN: begin
            centre_code <= (7'(left_code) + 7'(right_code)) >> 1;
            state       <= CENTRE_CHECK;
          end

          CENTRE_CHECK:
          if (right_code < left_code || centre_code < 7'd8 || centre_code > 7'd55) state <= STUCK;
          else begin
            target_pair  <= left_row;
            target_delay <= centre_code[5:0];
            settle_words <= '0;
            count_words  <= '0;
            resume       <= CENTRE_END;
            state        <= MOVE;
          end

          CENTRE_END: state <= FINISH;

          // reference: the crossing centre, from the eye's edge and the neighbouring eye's edge
          CROSS_TRY:
          case (cross_candidate)
            3'd1:
            if (right_code < 6'd62) begin
              shift <= LATER;
              measure(right_row, 6'd63, 8'(EDGE), CROSS_PROBE_EVAL);
            end else cross_candidate <= 3'd2;
            3'd2:
            if (right_row == 3'd7) cross_candidate <= 3'd3;
            else if (right_next_valid) begin
              shift <= LATER;
              measure(right_row + 3'd1, 6'd63, 8'(EDGE), CROSS_PROBE_EVAL);
            end else begin
              shift <= SAME;
              search(right_row + 3'd1, 7'(right_code) - 7'(STEP_MOST), 7'(right_code) - 7'(STEP_LEAST), 1'b1,
                     CROSS_EDGE_END);
            end
            3'd3:
            if (left_code > 6'd1) begin
              shift <= EARLIER;
              measure(left_row, 6'd0, 8'(EDGE), CROSS_PROBE_EVAL);
            end else cross_candidate <= 3'd4;
            3'd4:
            if (left_row == 3'd0) cross_candidate <= 3'd5;
            else if (left_previous_valid) begin
              shift <= EARLIER;
              measure(left_row - 3'd1, 6'd0, 8'(EDGE), CROSS_PROBE_EVAL);
            end else begin
              shift <= SAME;
              search(left_row - 3'd1, 7'(left_code) + 7'(STEP_LEAST), 7'(left_code) + 7'(STEP_MOST), 1'b0,
                     CROSS_EDGE_END);
            end
            default: state <= STUCK;
          endcase

          CROSS_EDGE_END: begin
            if (cross_candidate == 3'd2) begin
              right_next       <= low[5:0];
              right_next_valid <= bracketed;
              if (!bracketed) cross_candidate <= 3'd3;
            end else begin
              left_previous       <= high[5:0];
              left_previous_valid <= bracketed;
              if (!bracketed) cross_candidate <= 3'd5;
            end
            state <= CROSS_TRY;
          end

          CROSS_PROBE_EVAL:
          if (!clean) begin
            cross_candidate <= cross_candidate + 3'd1;
            state           <= CROSS_TRY;
          end else
            case (cross_candidate)
              3'd1:    search(right_row, 7'(right_code), 7'd63, 1'b0, CROSS_END);
              3'd2:    search(right_row + 3'd1, 7'(right_next), 7'd63, 1'b0, CROSS_END);
              3'd3:    search(left_row, 7'd0, 7'(left_code), 1'b1, CROSS_END);
              default: search(left_row - 3'd1, 7'd0, 7'(left_previous), 1'b1, CROSS_END);
            endcase

          CROSS_END: begin
            case (cross_candidate)
              3'd1: begin
                cross_row  <= right_row;
                cross_code <= 6'((7'(right_code) + high) >> 1);
              end
              3'd2: begin
                cross_row  <= right_row + 3'd1;
                cross_code <= 6'((7'(right_next) + high) >> 1);
              end
              3'd3: begin
                cross_row  <= left_row;
                cross_code <= 6'((low + 7'(left_code)) >> 1);
              end
              default: begin
                cross_row  <= left_row - 3'd1;
                cross_code <= 6'((low + 7'(left_previous)) >> 1);
              end
            endcase
            shift     <= SAME;
            sar_lower <= 1'b0;
            sar_bit   <= 3'd4;
            sar_even  <= '0;
            sar_odd   <= '0;
            base_even <= '0;
            base_odd  <= '0;
            state     <= SAR_TRY;
          end

          // successive approximation of each slicer's code, first for the upper count over all codes,
          // then for the lower one over the sixteen codes from there
          SAR_TRY: begin
            target_reference_even <= (sum_even > 6'd31) ? 5'd31 : sum_even[4:0];
            target_reference_odd  <= (sum_odd > 6'd31) ? 5'd31 : sum_odd[4:0];
            measure(cross_row, cross_code, 8'(ONES), SAR_EVAL);
          end

          SAR_EVAL: begin
            if (passes_even && sum_even <= 6'd31) sar_even <= sar_even | (5'd1 << sar_bit);
            if (passes_odd && sum_odd <= 6'd31) sar_odd <= sar_odd | (5'd1 << sar_bit);
            if (sar_bit == 3'd0) state <= SAR_END;
            else begin
              sar_bit <= sar_bit - 3'd1;
              state   <= SAR_TRY;
            end
          end

          // the crossing lies beyond the ladder when the upper count holds at the top code, or when
          // the lower count fails at code 0; a code cut by either end otherwise stands at that end
          SAR_END:
          if (!sar_lower && (sar_even == 5'd31 || sar_odd == 5'd31)) state <= STUCK;
          else if (sar_lower && ((base_even == 5'd0 && sar_even == 5'd0) || (base_odd == 5'd0 && sar_odd == 5'd0))) begin
            target_reference_even <= base_even + sar_even;
            target_reference_odd  <= base_odd + sar_odd;
            measure(cross_row, cross_code, 8'(ONES), SAR_ZERO_EVAL);
          end else state <= SAR_NEXT;

          SAR_ZERO_EVAL:
          if ((base_even == 5'd0 && sar_even == 5'd0 && !passes_even)
              || (base_odd == 5'd0 && sar_odd == 5'd0 && !passes_odd))
            state <= STUCK;
          else state <= SAR_NEXT;

          // the centre code midway between both codes, the span half their distance
          SAR_NEXT:
          if (!sar_lower) begin
            base_even <= sar_even;
            base_odd  <= sar_odd;
            sar_lower <= 1'b1;
            sar_bit   <= 3'd3;
            sar_even  <= '0;
            sar_odd   <= '0;
            state     <= SAR_TRY;
          end else begin
            base_even   <= base_even + ((sar_even + 5'd1) >> 1);
            base_odd    <= base_odd + ((sar_odd + 5'd1) >> 1);
            sar_even    <= sar_even >> 1;
            sar_odd     <= sar_odd >> 1;
            fine_second <= 1'b0;
            state       <= FINE_BEGIN;
          end

          // fine tests of the half codes below and above the centre code, each over a pair of codes
          // counted together; the code goes one up when both lie below the crossing, one down when
          // neither does
          FINE_BEGIN: state <= FINE_LOW;

          FINE_LOW: begin
            target_reference_even <= fine_even[9:5];
            target_reference_odd  <= fine_odd[9:5];
            measure(cross_row, cross_code, 8'(FINE), FINE_HIGH);
          end

          FINE_HIGH: begin
            target_reference_even <= fine_even[4:0];
            target_reference_odd  <= fine_odd[4:0];
            measure(cross_row, cross_code, 8'(FINE), FINE_EVAL);
            keep <= 1'b1;
          end

          FINE_EVAL:
          if (!fine_second) begin
            above_even  <= pair_even || !fine_even[10];
            above_odd   <= pair_odd || !fine_odd[10];
            fine_second <= 1'b1;
            state       <= FINE_BEGIN;
          end else begin
            if (above_even && pair_even) target_reference_even <= base_even + 5'd1;
            else if (!above_even && !pair_even) target_reference_even <= base_even - 5'd1;
            else target_reference_even <= base_even;
            if (above_odd && pair_odd) target_reference_odd <= base_odd + 5'd1;
            else if (!above_odd && !pair_odd) target_reference_odd <= base_odd - 5'd1;
            else target_reference_odd <= base_odd;
            target_pair  <= cross_row;
            target_delay <= cross_code;
            settle_words <= '0;
            count_words  <= '0;
            resume       <= FINISH;
            state        <= MOVE;
          end

          // re-centre: both edges again, around the old ones, with the trained references
          RECENTRE_BEGIN: begin
            shift <= SAME;
            search(left_row, (left_code > 6'd8) ? 7'(left_code) - 7'd8 : 7'd0,
                   (left_code < 6'd55) ? 7'(left_code) + 7'd8 : 7'd63, 1'b0, RECENTRE_LEFT_END);
          end

          RECENTRE_LEFT_END: begin
            if (bracketed) left_code <= high[5:0];
            search(right_row, (right_code > 6'd8) ? 7'(right_code) - 7'd8 : 7'd0,
                   (right_code < 6'd55) ? 7'(right_code) + 7'd8 : 7'd63, 1'b1, RECENTRE_RIGHT_END);
          end

          RECENTRE_RIGHT_END: begin
            if (bracketed) right_code <= low[5:0];
            state <= CENTRE_BEGIN;
          end

          // verify: the locked check error-free over VERIFY words, one retry
          VERIFY_BEGIN: begin
            retry <= 1'b0;
            measure(pair, delay, 8'(VERIFY), VERIFY_EVAL);
          end

          VERIFY_EVAL:
          if (clean) state <= FINISH;
          else if (!retry) begin
            retry <= 1'b1;
            measure(pair, delay, 8'(VERIFY), VERIFY_EVAL);
          end else state <= STUCK;

          default: state <= IDLE;
        endcase
      end
    end

endmodule
