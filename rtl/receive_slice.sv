`timescale 1ps / 1ps

module receive_slice #(
    parameter int SETTLE = 11
) (
    input  logic        reset,
    // the bit's divided clocks and its decisions
    input  logic        even_clock,
    input  logic [ 3:0] even_data,
    input  logic        odd_clock,
    input  logic [ 3:0] odd_data,
    // from the control block, on the word clock
    input  logic        word_clock,
    input  logic [ 2:0] command,
    input  logic        start,
    input  logic        abort,
    input  logic [ 2:0] frame_phase,
    input  logic        buffer_restart,
    input  logic        buffer_advance,
    input  logic [ 1:0] word_delay,
    // register bus: a write or read of this bit's codes (0) or references (1)
    input  logic        host_select,
    input  logic        host_references,
    input  logic        host_write,
    input  logic [ 9:0] host_data,
    input  logic [ 9:0] read_in,
    output logic [ 9:0] read_out,
    // scan point
    input  logic        scan_select,
    input  logic        scan_half,
    input  logic [ 2:0] scan_pair,
    input  logic [ 5:0] scan_delay,
    input  logic [ 4:0] scan_reference,
    // to the control block, on the word clock
    output logic        done,
    output logic        failed,
    output logic        span_short,
    output logic [ 2:0] marker_phase,
    output logic [ 2:0] odd_offset,
    output logic [ 5:0] framing,
    output logic [15:0] aligned,
    output logic [ 4:0] mismatches,
    output logic [ 3:0] violations_even,
    output logic [ 3:0] violations_odd,
    // to the bit's analog slice
    output logic [ 2:0] pair,
    output logic [ 5:0] delay,
    output logic [ 4:0] reference_even,
    output logic [ 4:0] reference_odd
);

  logic        even_reset, odd_reset, word_reset;
  logic        write_word, lock, marker_start, framed_marker, framed_second;
  logic [15:0] gathered, raw, framed;
  logic [ 3:0] first_one, ones_even, ones_odd;
  logic [ 1:0] shift;
  logic [ 2:0] trained_pair;
  logic [ 5:0] trained_delay;
  logic [ 4:0] trained_reference_even, trained_reference_odd;

  reset_sync even_reset_sync (
      .clock   (even_clock),
      .reset_in(reset),
      .reset   (even_reset)
  );

  reset_sync odd_reset_sync (
      .clock   (odd_clock),
      .reset_in(reset),
      .reset   (odd_reset)
  );

  // The slice synchronises its own word reset, so that no reset net runs between the blocks at the top.
  // Its release may come a word apart from the control block's, which is harmless since the trainer
  // waits for the sequencer's command and the sequencer for the host's start.
  reset_sync word_reset_sync (
      .clock   (word_clock),
      .reset_in(reset),
      .reset   (word_reset)
  );

  rx_gearbox gearbox (
      .even_clock(even_clock),
      .even_reset(even_reset),
      .even_data (even_data),
      .odd_clock (odd_clock),
      .odd_reset (odd_reset),
      .odd_data  (odd_data),
      .odd_offset(odd_offset),
      .write     (write_word),
      .word      (gathered)
  );

  word_buffer buffer (
      .write_clock(even_clock),
      .write_reset(even_reset),
      .write      (write_word),
      .write_word (gathered),
      .read_clock (word_clock),
      .read_reset (word_reset),
      .restart    (buffer_restart),
      .advance    (buffer_advance),
      .read_word  (raw)
  );

  word_align align (
      .clock        (word_clock),
      .reset        (word_reset),
      .raw          (raw),
      .framing      (framing),
      .delay        (word_delay),
      .framed       (framed),
      .aligned      (aligned),
      .marker_start (marker_start),
      .first_one    (first_one),
      .framed_marker(framed_marker),
      .framed_second(framed_second)
  );

  prbs7_check check (
      .clock          (word_clock),
      .reset          (word_reset),
      .framed         (framed),
      .raw            (raw),
      .lock           (lock),
      .shift          (shift),
      .mismatches     (mismatches),
      .ones_even      (ones_even),
      .ones_odd       (ones_odd),
      .violations_even(violations_even),
      .violations_odd (violations_odd)
  );

  bit_trainer #(
      .SETTLE(SETTLE)
  ) trainer (
      .clock              (word_clock),
      .reset              (word_reset),
      .command            (command),
      .start              (start),
      .abort              (abort),
      .done               (done),
      .failed             (failed),
      .span_short         (span_short),
      .frame_phase        (frame_phase),
      .marker_start       (marker_start),
      .first_one          (first_one),
      .framed_marker      (framed_marker),
      .framed_second      (framed_second),
      .odd_offset         (odd_offset),
      .framing            (framing),
      .marker_phase       (marker_phase),
      .mismatches         (mismatches),
      .ones_even          (ones_even),
      .ones_odd           (ones_odd),
      .lock               (lock),
      .shift              (shift),
      .pair               (trained_pair),
      .delay              (trained_delay),
      .reference_even     (trained_reference_even),
      .reference_odd      (trained_reference_odd),
      .host_codes         (host_write && host_select && !host_references),
      .host_references    (host_write && host_select && host_references),
      .host_pair          (host_data[2:0]),
      .host_delay         (host_data[8:3]),
      .host_reference_even(host_data[4:0]),
      .host_reference_odd (host_data[9:5])
  );

  scan_override override (
      .clock                 (word_clock),
      .reset                 (word_reset),
      .select                (scan_select),
      .half                  (scan_half),
      .point_pair            (scan_pair),
      .point_delay           (scan_delay),
      .point_reference       (scan_reference),
      .trained_pair          (trained_pair),
      .trained_delay         (trained_delay),
      .trained_reference_even(trained_reference_even),
      .trained_reference_odd (trained_reference_odd),
      .pair                  (pair),
      .delay                 (delay),
      .reference_even        (reference_even),
      .reference_odd         (reference_odd)
  );

  // Reads pass along a chain through the slices, registered in each, so every link between the blocks
  // runs from register to register. The selected slice adds the codes it applies.
  always_ff @(posedge word_clock or posedge word_reset)
    if (word_reset) read_out <= '0;
    else if (!host_select) read_out <= read_in;
    else if (host_references) read_out <= read_in | {reference_odd, reference_even};
    else read_out <= read_in | {1'b0, delay, pair};

endmodule
