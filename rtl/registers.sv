`timescale 1ps / 1ps

// Register port on the word clock. read_data follows address one clock later, and BITS + 2 clocks later
// for a bit's codes and references, which come back along the slices' read chain while the address
// stays.
module registers #(
    parameter int BITS = 16
) (
    input  logic                clock,
    input  logic                reset,
    input  logic [         7:0] address,
    input  logic                read,
    input  logic                write,
    input  logic [        15:0] write_data,
    output logic [        15:0] read_data,
    // training
    output logic                train_start,
    input  logic                train_busy,
    input  logic                train_finished,
    input  logic [         2:0] train_step,
    input  logic [        15:0] train_words,
    input  logic [         1:0] band,
    output logic                band_write,
    output logic [         1:0] band_value,
    input  logic [  4*BITS-1:0] status,
    input  logic [  3*BITS-1:0] odd_offset,
    input  logic [  6*BITS-1:0] framing,
    input  logic [    BITS-1:0] span_short,
    input  logic [  2*BITS-1:0] word_delay,
    // codes, over the register bus to the slices
    output logic [    BITS-1:0] host_select,
    output logic                host_references,
    output logic                host_write,
    output logic [         9:0] host_data,
    input  logic [         9:0] read_last,
    // errors of the locked check while trained
    input  logic [  5*BITS-1:0] mismatches,
    input  logic [    BITS-1:0] counting,
    // scan
    output logic                scan_start,
    input  logic                scan_active,
    input  logic                scan_ready,
    input  logic                scan_finished,
    output logic [         3:0] scan_bit,
    output logic                scan_half,
    output logic [         2:0] scan_pair_first,
    output logic [         2:0] scan_pair_last,
    output logic [         5:0] scan_code_first,
    output logic [         5:0] scan_code_last,
    output logic [         5:0] scan_code_step,
    output logic [         4:0] scan_reference_first,
    output logic [         4:0] scan_reference_last,
    output logic [         4:0] scan_reference_step,
    output logic [         7:0] scan_window,
    input  logic                scan_point_half,
    input  logic [         2:0] scan_pair,
    input  logic [         5:0] scan_delay,
    input  logic [         4:0] scan_reference,
    input  logic [        15:0] scan_count,
    output logic                scan_count_read
);

  localparam logic [7:0] CONTROL = 8'h00, WORDS = 8'h01, BAND = 8'h02, SCAN_SELECT = 8'h03,
      SCAN_PAIRS = 8'h04, SCAN_CODES = 8'h05, SCAN_REFERENCES = 8'h06, SCAN_STEPS = 8'h07,
      SCAN_WINDOW = 8'h08, SCAN_POINT = 8'h09, SCAN_COUNT = 8'h0a, STATUS = 8'h10, CODES = 8'h20,
      REFERENCES = 8'h30, ERRORS = 8'h40;

  logic [15:0] errors[BITS];
  logic [3:0] index, group;
  logic [15:0] value;
  logic idle, codes;

  assign index = address[3:0];
  assign group = address[7:4];
  assign idle  = !train_busy && !scan_active;
  assign codes = (group == 4'h2 || group == 4'h3);

  always_comb begin
    value = '0;
    case (address)
      CONTROL:
      value = {6'd0, band, train_step, scan_finished, scan_ready, scan_active, train_finished, train_busy};
      WORDS:           value = train_words;
      BAND:            value = {14'd0, band};
      SCAN_SELECT:     value = {11'd0, scan_half, scan_bit};
      SCAN_PAIRS:      value = {9'd0, scan_pair_last, 1'b0, scan_pair_first};
      SCAN_CODES:      value = {4'd0, scan_code_last, scan_code_first};
      SCAN_REFERENCES: value = {6'd0, scan_reference_last, scan_reference_first};
      SCAN_STEPS:      value = {3'd0, scan_reference_step, 2'd0, scan_code_step};
      SCAN_WINDOW:     value = {8'd0, scan_window};
      SCAN_POINT:      value = {1'd0, scan_point_half, scan_reference, scan_delay, scan_pair};
      SCAN_COUNT:      value = scan_count;
      default:
      case (group)
        4'h1:
        value = {span_short[index], word_delay[2*index+:2], framing[6*index+:6], odd_offset[3*index+:3], status[4*index+:4]};
        4'h2, 4'h3: value = {6'd0, read_last};
        4'h4:    value = errors[index];
        default: value = '0;
      endcase
    endcase
  end

  assign scan_count_read = read && (address == SCAN_COUNT);

  always_ff @(posedge clock or posedge reset)
    if (reset) read_data <= '0;
    else read_data <= value;

  always_ff @(posedge clock or posedge reset)
    if (reset) begin
      train_start          <= 1'b0;
      scan_start           <= 1'b0;
      band_write           <= 1'b0;
      band_value           <= '0;
      host_select          <= '0;
      host_references      <= 1'b0;
      host_write           <= 1'b0;
      host_data            <= '0;
      scan_bit             <= '0;
      scan_half            <= 1'b0;
      scan_pair_first      <= 3'd0;
      scan_pair_last       <= 3'd7;
      scan_code_first      <= 6'd0;
      scan_code_last       <= 6'd63;
      scan_code_step       <= 6'd8;
      scan_reference_first <= 5'd0;
      scan_reference_last  <= 5'd31;
      scan_reference_step  <= 5'd8;
      scan_window          <= 8'd8;
    end else begin
      train_start <= 1'b0;
      scan_start  <= 1'b0;
      band_write  <= 1'b0;
      // the bus selects the addressed bit for a read as for a write
      host_select     <= codes ? BITS'(1) << index : '0;
      host_references <= group[0];
      host_write      <= write && codes && idle;
      host_data       <= write_data[9:0];
      // while training or a scan runs, writes other than the error registers' are refused
      if (write && idle)
        case (address)
          CONTROL: begin
            train_start <= write_data[0];
            scan_start  <= write_data[1];
          end
          BAND: begin
            band_write <= 1'b1;
            band_value <= write_data[1:0];
          end
          SCAN_SELECT: begin
            scan_bit  <= write_data[3:0];
            scan_half <= write_data[4];
          end
          SCAN_PAIRS: begin
            scan_pair_first <= write_data[2:0];
            scan_pair_last  <= write_data[6:4];
          end
          SCAN_CODES: begin
            scan_code_first <= write_data[5:0];
            scan_code_last  <= write_data[11:6];
          end
          SCAN_REFERENCES: begin
            scan_reference_first <= write_data[4:0];
            scan_reference_last  <= write_data[9:5];
          end
          SCAN_STEPS: begin
            scan_code_step      <= write_data[5:0];
            scan_reference_step <= write_data[12:8];
          end
          SCAN_WINDOW: scan_window <= write_data[7:0];
          default: ;
        endcase
    end

  // a write to a bit's error register clears it
  always_ff @(posedge clock or posedge reset)
    if (reset) for (int b = 0; b < BITS; b++) errors[b] <= '0;
    else
      for (int b = 0; b < BITS; b++)
        if (write && address == ERRORS + 8'(b)) errors[b] <= '0;
        else if (counting[b] && errors[b] <= 16'hffff - 16'd16) errors[b] <= errors[b] + 16'(mismatches[5*b+:5]);
        else if (counting[b]) errors[b] <= 16'hffff;

endmodule
