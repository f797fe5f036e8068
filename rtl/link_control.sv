`timescale 1ps / 1ps

module link_control #(
    parameter int BITS   = 16,
    parameter int SETTLE = 11
) (
    input  logic               reset,
    input  logic               word_clock,
    input  logic               lag,
    output logic [        1:0] band,
    output logic               marker_request,
    output logic               rx_valid,
    // to the receive slices, on the word clock
    output logic [        2:0] command,
    output logic               step_start,
    output logic               abort,
    output logic [        2:0] frame_phase,
    output logic               buffer_restart,
    output logic [   BITS-1:0] buffer_advance,
    output logic [ 2*BITS-1:0] word_delay,
    output logic [   BITS-1:0] host_select,
    output logic               host_references,
    output logic               host_write,
    output logic [        9:0] host_data,
    output logic [        9:0] read_first,
    output logic [   BITS-1:0] scan_select,
    output logic               scan_half,
    output logic [        2:0] scan_pair,
    output logic [        5:0] scan_delay,
    output logic [        4:0] scan_reference,
    // from the receive slices, on the word clock
    input  logic [   BITS-1:0] bit_done,
    input  logic [   BITS-1:0] bit_failed,
    input  logic [   BITS-1:0] bit_span_short,
    input  logic [ 3*BITS-1:0] marker_phase,
    input  logic [ 3*BITS-1:0] odd_offset,
    input  logic [ 6*BITS-1:0] framing,
    input  logic [16*BITS-1:0] aligned,
    input  logic [ 5*BITS-1:0] mismatches,
    input  logic [ 4*BITS-1:0] violations_even,
    input  logic [ 4*BITS-1:0] violations_odd,
    input  logic [        9:0] read_last,
    // registers
    input  logic [        7:0] address,
    input  logic               read,
    input  logic               write,
    input  logic [       15:0] write_data,
    output logic [       15:0] read_data,
    // transmit, on the bench's 156.25 and 78.125 MHz clocks
    input  logic               tx_clock,
    input  logic               tx_word_clock,
    input  logic               tx_marker,
    input  logic               tx_data_enable,
    input  logic [16*BITS-1:0] tx_word,
    output logic [ 8*BITS-1:0] tx_data
);

  logic word_reset, tx_reset, tx_word_reset;

  // transmit
  logic [15:0] pattern;

  reset_sync tx_reset_sync (
      .clock   (tx_clock),
      .reset_in(reset),
      .reset   (tx_reset)
  );

  reset_sync tx_word_reset_sync (
      .clock   (tx_word_clock),
      .reset_in(reset),
      .reset   (tx_word_reset)
  );

  tx_pattern transmit_pattern (
      .clock         (tx_word_clock),
      .reset         (tx_word_reset),
      .marker_request(tx_marker),
      .word          (pattern)
  );

  for (genvar b = 0; b < BITS; b++) begin : transmit
    tx_serialiser serialiser (
        .word_clock(tx_word_clock),
        .word_reset(tx_word_reset),
        .clock     (tx_clock),
        .reset     (tx_reset),
        .word      (tx_data_enable ? tx_word[16*b+:16] : pattern),
        .data      (tx_data[8*b+:8])
    );
  end

  // receive
  logic [2:0] step;
  logic busy, finished;
  logic [BITS-1:0] counting, scanned;
  logic [4*BITS-1:0] status;
  logic [15:0] words;
  logic band_write;
  logic [1:0] band_value;
  logic train_start, scan_start, scan_active, scan_ready, scan_finished, scan_count_read, scan_slicer;
  logic [3:0] scan_bit;
  logic [2:0] scan_pair_first, scan_pair_last;
  logic [5:0] scan_code_first, scan_code_last, scan_code_step;
  logic [4:0] scan_reference_first, scan_reference_last, scan_reference_step;
  logic [7:0] scan_window;
  logic [15:0] scan_count;

  reset_sync word_reset_sync (
      .clock   (word_clock),
      .reset_in(reset),
      .reset   (word_reset)
  );

  // the read chain starts empty
  assign read_first = '0;

  for (genvar b = 0; b < BITS; b++) begin : errors
    assign counting[b] = finished && status[4*b+:4] == 4'h8 && !scanned[b];
  end

  sequencer #(
      .BITS(BITS)
  ) control (
      .clock          (word_clock),
      .reset          (word_reset),
      .start          (train_start),
      .lag            (lag),
      .host_band_write(band_write),
      .host_band      (band_value),
      .bit_done       (bit_done),
      .bit_failed     (bit_failed),
      .marker_phase   (marker_phase),
      .aligned        (aligned),
      .command        (command),
      .step_start     (step_start),
      .abort          (abort),
      .band           (band),
      .buffer_restart (buffer_restart),
      .buffer_advance (buffer_advance),
      .marker_request (marker_request),
      .word_delay     (word_delay),
      .status         (status),
      .frame_phase    (frame_phase),
      .words          (words),
      .busy           (busy),
      .finished       (finished),
      .step           (step)
  );

  margin_scan #(
      .BITS  (BITS),
      .SETTLE(SETTLE)
  ) scan (
      .clock                 (word_clock),
      .reset                 (word_reset),
      .start                 (scan_start),
      .bit_select            (scan_bit),
      .half                  (scan_slicer),
      .pair_first            (scan_pair_first),
      .pair_last             (scan_pair_last),
      .code_first            (scan_code_first),
      .code_last             (scan_code_last),
      .code_step             (scan_code_step),
      .reference_first       (scan_reference_first),
      .reference_last        (scan_reference_last),
      .reference_step        (scan_reference_step),
      .window                (scan_window),
      .count_read            (scan_count_read),
      .violations_even       (violations_even),
      .violations_odd        (violations_odd),
      .active                (scan_active),
      .ready                 (scan_ready),
      .finished              (scan_finished),
      .scanned               (scanned),
      .select                (scan_select),
      .point_half            (scan_half),
      .pair                  (scan_pair),
      .delay                 (scan_delay),
      .reference             (scan_reference),
      .count                 (scan_count)
  );

  registers #(
      .BITS(BITS)
  ) port (
      .clock               (word_clock),
      .reset               (word_reset),
      .address             (address),
      .read                (read),
      .write               (write),
      .write_data          (write_data),
      .read_data           (read_data),
      .train_start         (train_start),
      .train_busy          (busy),
      .train_finished      (finished),
      .train_step          (step),
      .train_words         (words),
      .band                (band),
      .band_write          (band_write),
      .band_value          (band_value),
      .status              (status),
      .odd_offset          (odd_offset),
      .framing             (framing),
      .span_short          (bit_span_short),
      .word_delay          (word_delay),
      .host_select         (host_select),
      .host_references     (host_references),
      .host_write          (host_write),
      .host_data           (host_data),
      .read_last           (read_last),
      .mismatches          (mismatches),
      .counting            (counting),
      .scan_start          (scan_start),
      .scan_active         (scan_active),
      .scan_ready          (scan_ready),
      .scan_finished       (scan_finished),
      .scan_bit            (scan_bit),
      .scan_half           (scan_slicer),
      .scan_pair_first     (scan_pair_first),
      .scan_pair_last      (scan_pair_last),
      .scan_code_first     (scan_code_first),
      .scan_code_last      (scan_code_last),
      .scan_code_step      (scan_code_step),
      .scan_reference_first(scan_reference_first),
      .scan_reference_last (scan_reference_last),
      .scan_reference_step (scan_reference_step),
      .scan_window         (scan_window),
      .scan_point_half     (scan_half),
      .scan_pair           (scan_pair),
      .scan_delay          (scan_delay),
      .scan_reference      (scan_reference),
      .scan_count          (scan_count),
      .scan_count_read     (scan_count_read)
  );

  assign rx_valid = finished;

endmodule
