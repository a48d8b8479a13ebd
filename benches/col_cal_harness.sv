`timescale 10ns / 10ns

// Bench-side timing generator around col_cal for ngspice's d_cosim: the 20 MHz clock and the row starts of
// a 5 us row grid that begins at FIRST_ROW, on the same time axis as the analog clocks of the decks.
// Times are in 10 ns units. The coarse precision is deliberate: the Icarus shim reports an error whenever
// ngspice retries a time point more than one precision step behind the Verilog time, and a 10 ns step
// absorbs the short retries around clock edges. d_cosim maps one input and one output vector, most
// significant bit first.
module col_cal_harness #(
  parameter int FIRST_ROW = 500,
  parameter int ROW = 500
) (
  input  logic [1:0] in,
  output logic [9:0] out
);

  logic clk = 1'b1;
  logic row_start = 1'b0;
  logic [5:0] trim;
  logic cal, cmp_az, cmp_latch;

  // rising edges on the row boundaries, 20 ns high and 30 ns low, from time zero
  initial begin
    forever begin
      #3 clk = 1'b0;
      #2 clk = 1'b1;
    end
  end

  // row_start is high over the rising edge that opens each row
  initial begin
    #(FIRST_ROW - 2);
    forever begin
      row_start = 1'b1;
      #4 row_start = 1'b0;
      #(ROW - 4);
    end
  end

  col_cal calibration (
    .clk(clk),
    .rst_n(in[1]),
    .row_start(row_start),
    .cmp(in[0]),
    .recal(1'b0),
    .shift(1'b0),
    .sdi(1'b0),
    .capture(1'b0),
    .load(1'b0),
    .trim(trim),
    .cal(cal),
    .cmp_az(cmp_az),
    .cmp_latch(cmp_latch),
    .sdo(),
    .at_limit()
  );

  assign out = {trim, cal, cmp_az, cmp_latch, row_start};

endmodule
