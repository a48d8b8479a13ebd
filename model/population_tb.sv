`timescale 1ns / 1ps

// Power-up calibration of a population of columns through the model, one column after another: each sample
// draws its own offset and comparator offset, col_cal searches with every decision carrying the model's noise,
// and the offset left is read from a deselected row with CAL low.
module population_tb;

  localparam real PERIOD = 50.0;
  localparam int ROW_CLOCKS = 100;

  logic clk = 1'b0, rst_n = 1'b0, row_start = 1'b0;
  logic ph_rst = 1'b1, ph_amp = 1'b0;
  logic [5:0] trim;
  logic cal, cmp_az, cmp_latch, cmp;
  real out, vref, col;

  column_model column (.vfd(2.8), .s1_n(1'b1), .s2_n(1'b1), .rs_n(1'b1), .ph_rst, .ph_amp, .trim, .cal, .cmp_az,
                       .cmp_latch, .out, .vref, .col, .cmp);

  logic sdo, at_limit;

  col_cal calibration (.clk, .rst_n, .row_start, .cmp, .recal(1'b0), .shift(1'b0), .sdi(1'b0), .capture(1'b0),
                       .load(1'b0), .trim, .cal, .cmp_az, .cmp_latch, .sdo, .at_limit);

  always #(PERIOD / 2) clk = !clk;

  // rows of 100 clocks: PH_RST to 1.7 us, PH_AMP from 1.8 to 4.9 us, row_start over each row's first edge
  task automatic row;
    @(negedge clk) row_start = 1'b1;
    ph_rst = 1'b1;
    @(negedge clk) row_start = 1'b0;
    #(1700.0 - PERIOD) ph_rst = 1'b0;
    #100 ph_amp = 1'b1;
    #3100 ph_amp = 1'b0;
    @(posedge clk);
  endtask

  integer samples = 200, seed = 1, rows_left;
  real offset_sigma_mv = 0.0, cmp_sigma_mv = 0.0, residual_mv;

  initial begin
    void'($value$plusargs("samples=%d", samples));
    void'($value$plusargs("seed=%d", seed));
    if (!$value$plusargs("offset_sigma_mv=%f", offset_sigma_mv) || !$value$plusargs("cmp_sigma_mv=%f", cmp_sigma_mv))
      $fatal(1, "population_tb: give +offset_sigma_mv and +cmp_sigma_mv");
    #1;
    for (integer sample = 0; sample < samples; sample = sample + 1) begin
      column.mismatch_mv = offset_sigma_mv * $itor($dist_normal(seed, 0, 1000000)) * 1e-6;
      column.cmp_mismatch_mv = cmp_sigma_mv * $itor($dist_normal(seed, 0, 1000000)) * 1e-6;

      // reset, then rows until the search ends, bounded by count
      rst_n = 1'b0;
      repeat (3) @(posedge clk);
      #7 rst_n = 1'b1;
      rows_left = 20;
      row();
      while ((cal || rows_left > 18) && rows_left > 0) begin
        row();
        rows_left = rows_left - 1;
      end
      if (cal) $fatal(1, "population_tb: sample %0d still calibrating after 20 rows", sample);

      // a deselected row with CAL low: OUT - VREF at SHS, referred to the bus
      fork
        row();
        begin
          #4850;
          residual_mv = (out - vref) / -column.gcol * 1e3;
        end
      join
      $display("sample %0d untrimmed_mv %.6f cmp_mv %.6f code %0d trimmed_mv %.6f", sample,
               column.offset_mv + column.mismatch_mv, column.cmp_offset_mv + column.cmp_mismatch_mv, trim, residual_mv);
    end
    $display("samples = %0d", samples);
    $finish;
  end

endmodule
