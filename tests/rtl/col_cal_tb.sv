`timescale 10ns / 10ns

// Self-checking test of the binary search: an ideal column with an offset of x LSB (OUT above VREF for x > 0),
// a set bit lowering OUT by its weight about mid-code 31.5, and the half-LSB unit raising OUT in calibration rows.
module col_cal_tb;

  logic clk = 1'b0, rst_n = 1'b0, row_start = 1'b0, cmp = 1'b0;
  logic [5:0] trim;
  logic cal, cmp_az, cmp_latch;
  real offset;
  integer failures = 0, checks = 0;

  col_cal dut (.clk, .rst_n, .row_start, .cmp, .recal(1'b0), .shift(1'b0), .sdi(1'b0), .capture(1'b0), .load(1'b0),
               .trim, .cal, .cmp_az, .cmp_latch, .sdo(), .at_limit());

  always begin
    #3 clk = 1'b0;
    #2 clk = 1'b1;
  end

  // comparator: OUT above VREF at the strobe
  always @(posedge cmp_latch) cmp <= (offset - ($itor(trim) - 31.5) + (cal ? 0.5 : 0.0)) > 0.0;
  always @(negedge cmp_latch) cmp <= 1'b0;

  task automatic rows(input integer count);
    repeat (count) begin
      @(negedge clk) row_start = 1'b1;
      @(negedge clk) row_start = 1'b0;
      repeat (98) @(negedge clk);
    end
  endtask

  task automatic calibrate(input real x);
    real residual;
    offset = x;
    rst_n = 1'b0;
    #20 rst_n = 1'b1;
    rows(4 + 6 + 2);
    residual = offset - ($itor(trim) - 31.5);
    checks = checks + 1;
    if (cal || residual > 0.5001 || residual < -0.5001) begin
      failures = failures + 1;
      $display("FAIL offset %0.2f LSB: code %0d, residual %0.2f LSB, cal %b", x, trim, residual, cal);
    end
  endtask

  initial begin
    for (integer k = -62; k <= 62; k = k + 1) calibrate(0.5 * k + 0.13);
    calibrate(0.0);
    calibrate(-0.37);
    $display("%0d passed, %0d failed", checks - failures, failures);
    $finish;
  end

endmodule
