`timescale 1ns / 1ps

module col_cal_reset;

  localparam int ROW_CLOCKS = 100;
  localparam int LONGEST_WAIT = 20 * ROW_CLOCKS;

  typedef enum {IDLE_ROW, SETTLE_ROW, SEARCH_ROW, STROBE_WINDOW, FINISH_CAL, FINISH_HELD} target_t;

  // rst_n starts unknown so that its first fall, before any clock, is an edge
  logic clk = 1'b0, rst_n, running = 1'b0, row_start = 1'b0;
  logic cmp = 1'b0, recal = 1'b0, shift = 1'b0, sdi = 1'b0, capture = 1'b0, load = 1'b0;
  wire [5:0] trim;
  wire cal, cmp_az, cmp_latch, sdo, at_limit;
  integer unknown = 0, resets = 0;

  col_cal dut (.clk, .rst_n, .row_start, .cmp, .recal, .shift, .sdi, .capture, .load, .trim, .cal, .cmp_az, .cmp_latch,
               .sdo, .at_limit);

  // clock from the first release on, 20 ns high in 50 ns
  initial begin
    wait (running);
    forever begin
      #30 clk = 1'b1;
      #20 clk = 1'b0;
    end
  end

  // rows of 100 clocks; row_start is high over the edge that opens each row
  initial begin
    wait (running);
    forever begin
      repeat (ROW_CLOCKS - 1) @(posedge clk);
      #40 row_start = 1'b1;
      @(posedge clk) #10 row_start = 1'b0;
    end
  end

  task automatic count_unknown(input string when);
    integer found;
    found = $isunknown(trim) + $isunknown(cal) + $isunknown(cmp_az) + $isunknown(cmp_latch) + $isunknown(sdo)
            + $isunknown(at_limit);
    unknown = unknown + found;
    if (found > 0)
      $display("%s: trim %b, cal %b, cmp_az %b, cmp_latch %b, sdo %b, at_limit %b", when, trim, cal, cmp_az, cmp_latch, sdo,
               at_limit);
  endtask

  function automatic bit reached(input target_t target, input integer k);
    case (target)
      IDLE_ROW: return dut.state == dut.IDLE && dut.reset_n;
      SETTLE_ROW: return dut.state == dut.SETTLE && dut.rows == 2 && dut.count == 40;
      SEARCH_ROW: return dut.state == dut.SEARCH && dut.bit_index == k && dut.count == 50;
      STROBE_WINDOW: return dut.state == dut.SEARCH && dut.bit_index == k && dut.count == 97 && cmp_latch;
      FINISH_CAL: return dut.state == dut.FINISH && cal;
      FINISH_HELD: return dut.state == dut.FINISH && !cal && at_limit && dut.count == 60;
      default: return 1'b0;
    endcase
  endfunction

  // wait a bounded number of clocks for the state, sampled after each falling edge
  task automatic reach(input target_t target, input integer k);
    bit found;
    found = 1'b0;
    for (integer n = 0; n < LONGEST_WAIT && !found; n++) begin
      @(negedge clk);
      #1 found = reached(target, k);
    end
    if (!found) $fatal(1, "col_cal_reset: state %s, bit %0d, never reached", target.name(), k);
  endtask

  // rst_n falls 28.3 ns after a rising edge; outputs checked just after, while held low, and after the release
  task automatic reset_in(input string name);
    #7.3 rst_n = 1'b0;
    resets = resets + 1;
    #1 count_unknown({name, ", rst_n just low"});
    repeat (3) @(posedge clk);
    #11.9 count_unknown({name, ", rst_n held low"});
    rst_n = 1'b1;
    repeat (4) @(posedge clk);
    #5 count_unknown({name, ", after the release"});
    $display("reset in %s", name);
  endtask

  task automatic pulse_recal;
    @(negedge clk) recal = 1'b1;
    @(negedge clk) recal = 1'b0;
  endtask

  task automatic pulse_capture;
    @(negedge clk) capture = 1'b1;
    @(negedge clk) capture = 1'b0;
  endtask

  task automatic pulse_load;
    @(negedge clk) load = 1'b1;
    @(negedge clk) load = 1'b0;
  endtask

  initial begin
    // before any clock: rst_n falls and every flop clears asynchronously
    #3.1 rst_n = 1'b0;
    #7 count_unknown("rst_n low before any clock");
    #13.7 rst_n = 1'b1;
    running = 1'b1;

    reach(IDLE_ROW, 0);
    reset_in("idle");

    reach(SETTLE_ROW, 0);
    reset_in("settle");

    // every bit of the search, from calibrations that pin at 63
    cmp = 1'b1;
    for (integer k = 5; k >= 0; k--) begin
      reach(SEARCH_ROW, k);
      reset_in($sformatf("search, bit %0d", k));
    end
    reach(STROBE_WINDOW, 2);
    reset_in("search, bit 2, between strobe and decision");

    reach(FINISH_CAL, 0);
    reset_in("finish with cal high");
    reach(FINISH_HELD, 0);
    reset_in("finish with the flag set");

    // chain and requests, each from a held code of 63
    reach(FINISH_HELD, 0);
    pulse_capture();
    @(negedge clk) shift = 1'b1;
    @(negedge clk);
    @(negedge clk);
    reset_in("shifting the chain");
    shift = 1'b0;

    reach(FINISH_HELD, 0);
    pulse_recal();
    reset_in("recal pending");

    reach(FINISH_HELD, 0);
    pulse_capture();
    pulse_load();
    reset_in("load pending");

    reach(FINISH_HELD, 0);
    pulse_capture();
    @(negedge clk) shift = 1'b1;
    @(negedge clk) shift = 1'b0;
    pulse_load();
    @(posedge row_start);
    repeat (5) @(negedge clk);
    if (dut.state != dut.FINISH || trim != 6'd62 || cal) $fatal(1, "col_cal_reset: the load did not happen");
    reset_in("loaded");

    reach(SETTLE_ROW, 0);
    pulse_recal();
    @(posedge row_start);
    repeat (60) @(negedge clk);
    if (dut.state != dut.SETTLE || !cal) $fatal(1, "col_cal_reset: the recalibration did not start");
    reset_in("settle of a recalibration");

    $display("%0d resets", resets);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
