`timescale 10ns / 10ns

module col_cal #(
  parameter int ROW_CLOCKS = 100,
  parameter int AZ_CLOCKS = 30,
  parameter int STROBE_CLOCK = 97,
  parameter int WAIT_ROWS = 4
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       row_start,
  input  logic       cmp,
  input  logic       recal,
  input  logic       shift,
  input  logic       sdi,
  input  logic       capture,
  input  logic       load,
  output logic [5:0] trim,
  output logic       cal,
  output logic       cmp_az,
  output logic       cmp_latch,
  output logic       sdo,
  output logic       at_limit
);

  typedef enum logic [1:0] {IDLE, SETTLE, SEARCH, FINISH} state_t;

  localparam int COUNT_BITS = $clog2(ROW_CLOCKS + 1);
  localparam int WAIT_BITS = $clog2(WAIT_ROWS + 1);

  logic [1:0] reset_sync;
  logic       reset_n;
  state_t     state;
  logic [COUNT_BITS-1:0] count;
  logic [WAIT_BITS-1:0]  rows;
  logic [2:0] bit_index;
  logic       recal_pending, load_pending;
  logic [5:0] chain;

  // reset: asynchronous assert, synchronous release
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};
  end
  assign reset_n = reset_sync[1];

  // clock count within the row
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) count <= COUNT_BITS'(ROW_CLOCKS);
    else if (row_start) count <= '0;
    else if (count != COUNT_BITS'(ROW_CLOCKS)) count <= count + 1'b1;
  end

  // requests wait for the next row start; the later one wins, and recal wins within one clock
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      recal_pending <= 1'b0;
      load_pending <= 1'b0;
    end else if (recal) begin
      recal_pending <= 1'b1;
      load_pending <= 1'b0;
    end else if (load) begin
      recal_pending <= 1'b0;
      load_pending <= 1'b1;
    end else if (row_start) begin
      recal_pending <= 1'b0;
      load_pending <= 1'b0;
    end
  end

  // search
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      state <= IDLE;
      rows <= '0;
      bit_index <= 3'd5;
      trim <= '0;
      cal <= 1'b0;
      at_limit <= 1'b0;
    end else if (row_start && recal_pending) begin
      // this row is the first of the settling rows
      state <= SETTLE;
      rows <= WAIT_BITS'(1);
      bit_index <= 3'd5;
      trim <= '0;
      cal <= 1'b1;
      at_limit <= 1'b0;
    end else if (row_start && load_pending) begin
      state <= FINISH;
      trim <= chain;
      cal <= 1'b0;
      at_limit <= 1'b0;
    end else begin
      case (state)
        IDLE: begin
          cal <= 1'b1;
          state <= SETTLE;
        end
        SETTLE: if (row_start) begin
          // the references settle with the row deselected before the first decision
          if (rows == WAIT_BITS'(WAIT_ROWS)) state <= SEARCH;
          else rows <= rows + 1'b1;
        end
        SEARCH: begin
          if (count == COUNT_BITS'(1)) trim[bit_index] <= 1'b1;
          if (count == COUNT_BITS'(STROBE_CLOCK)) begin
            // a bit is kept while OUT is still above VREF
            if (!cmp) trim[bit_index] <= 1'b0;
            if (bit_index == 3'd0) state <= FINISH;
            else bit_index <= bit_index - 1'b1;
          end
        end
        FINISH: if (cal && count == COUNT_BITS'(1)) begin
          cal <= 1'b0;
          at_limit <= (trim == '0) || (trim == '1);
        end
        default: state <= IDLE;
      endcase
    end
  end

  // code chain, most significant bit out first
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) chain <= '0;
    else if (capture) chain <= trim;
    else if (shift) chain <= {chain[4:0], sdi};
  end
  assign sdo = chain[5];

  // comparator phases, calibration rows only
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      cmp_az <= 1'b0;
      cmp_latch <= 1'b0;
    end else begin
      cmp_az <= cal && (row_start || (count < COUNT_BITS'(AZ_CLOCKS - 1)));
      cmp_latch <= cal && !row_start && (count >= COUNT_BITS'(STROBE_CLOCK - 1)) && (count < COUNT_BITS'(ROW_CLOCKS));
    end
  end

endmodule
