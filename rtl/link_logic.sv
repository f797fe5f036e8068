`timescale 1ps / 1ps

module link_logic #(
    parameter int BITS   = 16,
    parameter int SETTLE = 11
) (
    input  logic               reset,
    // receive, on the common word clock from rx_div8
    input  logic               word_clock,
    input  logic [   BITS-1:0] even_clock,
    input  logic [ 4*BITS-1:0] even_data,
    input  logic [   BITS-1:0] odd_clock,
    input  logic [ 4*BITS-1:0] odd_data,
    input  logic               lag,
    output logic [        1:0] band,
    output logic [ 3*BITS-1:0] pair,
    output logic [ 6*BITS-1:0] delay,
    output logic [ 5*BITS-1:0] reference_even,
    output logic [ 5*BITS-1:0] reference_odd,
    output logic               marker_request,
    output logic [16*BITS-1:0] rx_word,
    output logic               rx_valid,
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

  logic [2:0] command, frame_phase;
  logic step_start, abort, buffer_restart, host_references, host_write, scan_half;
  logic [BITS-1:0] bit_done, bit_failed, bit_span_short, buffer_advance, host_select, scan_select;
  logic [3*BITS-1:0] marker_phase, odd_offset;
  logic [5*BITS-1:0] mismatches;
  logic [6*BITS-1:0] framing;
  logic [2*BITS-1:0] word_delay;
  logic [4*BITS-1:0] violations_even, violations_odd;
  logic [16*BITS-1:0] aligned;
  logic [9:0] host_data;
  logic [9:0] read_chain[BITS+1];
  logic [2:0] scan_pair;
  logic [5:0] scan_delay;
  logic [4:0] scan_reference;

  link_control #(
      .BITS  (BITS),
      .SETTLE(SETTLE)
  ) control (
      .reset                 (reset),
      .word_clock            (word_clock),
      .lag                   (lag),
      .band                  (band),
      .marker_request        (marker_request),
      .rx_valid              (rx_valid),
      .command               (command),
      .step_start            (step_start),
      .abort                 (abort),
      .frame_phase           (frame_phase),
      .buffer_restart        (buffer_restart),
      .buffer_advance        (buffer_advance),
      .word_delay            (word_delay),
      .host_select           (host_select),
      .host_references       (host_references),
      .host_write            (host_write),
      .host_data             (host_data),
      .read_first            (read_chain[0]),
      .scan_select           (scan_select),
      .scan_half             (scan_half),
      .scan_pair             (scan_pair),
      .scan_delay            (scan_delay),
      .scan_reference        (scan_reference),
      .bit_done              (bit_done),
      .bit_failed            (bit_failed),
      .bit_span_short        (bit_span_short),
      .marker_phase          (marker_phase),
      .odd_offset            (odd_offset),
      .framing               (framing),
      .aligned               (aligned),
      .mismatches            (mismatches),
      .violations_even       (violations_even),
      .violations_odd        (violations_odd),
      .read_last             (read_chain[BITS]),
      .address               (address),
      .read                  (read),
      .write                 (write),
      .write_data            (write_data),
      .read_data             (read_data),
      .tx_clock              (tx_clock),
      .tx_word_clock         (tx_word_clock),
      .tx_marker             (tx_marker),
      .tx_data_enable        (tx_data_enable),
      .tx_word               (tx_word),
      .tx_data               (tx_data)
  );

  for (genvar b = 0; b < BITS; b++) begin : receive
    receive_slice #(
        .SETTLE(SETTLE)
    ) slice (
        .reset              (reset),
        .even_clock         (even_clock[b]),
        .even_data          (even_data[4*b+:4]),
        .odd_clock          (odd_clock[b]),
        .odd_data           (odd_data[4*b+:4]),
        .word_clock         (word_clock),
        .command            (command),
        .start              (step_start),
        .abort              (abort),
        .frame_phase        (frame_phase),
        .buffer_restart     (buffer_restart),
        .buffer_advance     (buffer_advance[b]),
        .word_delay         (word_delay[2*b+:2]),
        .host_select        (host_select[b]),
        .host_references    (host_references),
        .host_write         (host_write),
        .host_data          (host_data),
        .read_in            (read_chain[b]),
        .read_out           (read_chain[b+1]),
        .scan_select        (scan_select[b]),
        .scan_half          (scan_half),
        .scan_pair          (scan_pair),
        .scan_delay         (scan_delay),
        .scan_reference     (scan_reference),
        .done               (bit_done[b]),
        .failed             (bit_failed[b]),
        .span_short         (bit_span_short[b]),
        .marker_phase       (marker_phase[3*b+:3]),
        .odd_offset         (odd_offset[3*b+:3]),
        .framing            (framing[6*b+:6]),
        .aligned            (aligned[16*b+:16]),
        .mismatches         (mismatches[5*b+:5]),
        .violations_even    (violations_even[4*b+:4]),
        .violations_odd     (violations_odd[4*b+:4]),
        .pair               (pair[3*b+:3]),
        .delay              (delay[6*b+:6]),
        .reference_even     (reference_even[5*b+:5]),
        .reference_odd      (reference_odd[5*b+:5])
    );
  end

  assign rx_word = aligned;

endmodule
