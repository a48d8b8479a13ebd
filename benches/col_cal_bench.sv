`timescale 1ns / 1ps

module col_cal_bench;

  localparam int COLUMNS = 3;
  localparam int WAIT_ROWS = 4;
  localparam int STROBE_CLOCK = 97;
  localparam real CLOCK_NS = 50.0;
  localparam real ROW_NS = 100 * CLOCK_NS;
  localparam real SHR_NS = 1700.0;
  localparam real AMP_NS = 1800.0;
  localparam real SHS_NS = 4850.0;
  localparam real END_NS = 4900.0;
  localparam real DECISION_NS = (STROBE_CLOCK + 1) * CLOCK_NS;
  localparam int LONGEST_CALIBRATION = WAIT_ROWS + 8;

  // an offset this close to a code boundary is a tie, decided by rounding in the model
  localparam real TIE_MV = 1e-6;

  localparam real RESET_V = 2.8;
  localparam real SIGNAL_V = 0.3;

  typedef enum {DESELECTED, GLOBAL, READ} row_kind_t;

  // bench signals
  logic clk = 1'b1, rst_n = 1'b0, row_start = 1'b0;
  logic recal = 1'b0, shift = 1'b0, sdi = 1'b0, capture = 1'b0, load = 1'b0;
  logic s1_n = 1'b1, s2_n = 1'b1, rs_n = 1'b1, ph_rst = 1'b0, ph_amp = 1'b0;
  real vfd = RESET_V;

  wire [COLUMNS-1:0][5:0] trim;
  wire [COLUMNS-1:0] cal, cmp_az, cmp_latch, sdo, at_limit, decision, cmp;
  wire [COLUMNS-1:0] chain_in = {sdo[COLUMNS-2:0], sdi};
  logic [COLUMNS-1:0] flip = '0;
  integer wrong_bit [COLUMNS];
  integer flips [COLUMNS];
  integer strobes [COLUMNS];
  real offset_mv [COLUMNS];
  real residual_mv [COLUMNS];
  event offsets_set, row_opened, shs;

  // model parameters the answers are computed from
  real lsb_mv, half_mv, threshold_mv, residual_bound_mv;

  // timing generator state
  row_kind_t planned = DESELECTED, kind = DESELECTED;
  realtime row_time = 0.0, release_time = 0.0;
  logic recal_raised = 1'b0, armed = 1'b0, cal_in_selected_row = 1'b0;
  integer violations = 0;

  // bookkeeping
  integer failures = 0, checks = 0, case_failures = 0, case_checks = 0, case_violations = 0;
  string case_name = "", missed = "";

  // columns: the model and col_cal, chained through sdo and sdi
  for (genvar c = 0; c < COLUMNS; c++) begin : columns
    real out, vref, col;
    logic [5:0] last_trim;
    logic last_cal, last_limit;

    column_model model (.vfd, .s1_n, .s2_n, .rs_n, .ph_rst, .ph_amp, .trim(trim[c]), .cal(cal[c]), .cmp_az(cmp_az[c]),
                        .cmp_latch(cmp_latch[c]), .out, .vref, .col, .cmp(decision[c]));

    assign cmp[c] = decision[c] ^ flip[c];

    col_cal #(.WAIT_ROWS(WAIT_ROWS), .STROBE_CLOCK(STROBE_CLOCK)) calibration (
      .clk, .rst_n, .row_start, .cmp(cmp[c]), .recal, .shift, .sdi(chain_in[c]), .capture, .load,
      .trim(trim[c]), .cal(cal[c]), .cmp_az(cmp_az[c]), .cmp_latch(cmp_latch[c]), .sdo(sdo[c]), .at_limit(at_limit[c]));

    always @(offsets_set) model.offset_mv = offset_mv[c];

    always @(shs) residual_mv[c] = (out - vref) * 1e3 / (-model.gcol);

    // one wrong decision at the chosen bit
    always @(posedge cmp_latch[c]) begin
      strobes[c] = strobes[c] + 1;
      if (wrong_bit[c] >= 0 && lowest_bit(trim[c]) == wrong_bit[c]) begin
        flip[c] = 1'b1;
        flips[c] = flips[c] + 1;
      end
    end
    always @(row_opened) flip[c] = 1'b0;

    // trim, cal and the flag change only while PH_RST is high, except the search clearing its bit after SHS
    always @(trim[c] or cal[c] or at_limit[c]) begin
      if (armed && $realtime - row_time > SHR_NS
          && !(cal[c] && last_cal && at_limit[c] == last_limit && cleared_one_bit(last_trim, trim[c])
               && $realtime - row_time > DECISION_NS - 1.0 && $realtime - row_time < DECISION_NS + 1.0)) begin
        violations = violations + 1;
        $display("column %0d at %0.1f ns into a row: trim %0d to %0d, cal %b to %b, at_limit %b to %b",
                 c, $realtime - row_time, last_trim, trim[c], last_cal, cal[c], last_limit, at_limit[c]);
      end
      last_trim = trim[c];
      last_cal = cal[c];
      last_limit = at_limit[c];
    end
  end

  initial begin
    #1;
    lsb_mv = columns[0].model.lsb_mv;
    half_mv = columns[0].model.half_mv;
    threshold_mv = columns[0].model.cmp_offset_mv / (-columns[0].model.gcol);
    residual_bound_mv = lsb_mv / 2.0 + magnitude(threshold_mv) + magnitude(half_mv - lsb_mv / 2.0);
    // the answers below are exact only for a noiseless comparator
    if (columns[0].model.noise_uv != 0.0) $fatal(1, "col_cal_bench: the model's decision noise must be 0 in this bench");
  end

  // clock: rising edges on the row boundaries, 20 ns high and 30 ns low
  initial forever begin
    clk = 1'b1;
    #20 clk = 1'b0;
    #30;
  end

  // timing generator: rows of 100 clocks; a row is deselected while CAL is high or a recal it raised is pending
  initial begin
    #(ROW_NS - 20.0);
    forever begin
      row_start = 1'b1;
      if (|cal || recal_raised) kind = DESELECTED;
      else kind = planned;
      if (kind == GLOBAL) planned = READ;
      row_time = $realtime + 20.0;
      if (cal_in_selected_row) begin
        violations = violations + 1;
        $display("a row was selected with CAL high");
      end
      cal_in_selected_row = 1'b0;

      #20;
      if (!recal) recal_raised = 1'b0;
      if (rst_n && $realtime - release_time >= 4 * CLOCK_NS) armed = 1'b1;
      -> row_opened;
      ph_rst = 1'b1;
      if (kind != DESELECTED) rs_n = 1'b0;
      if (kind == GLOBAL) begin
        s1_n = 1'b0;
        s2_n = 1'b0;
        vfd = RESET_V;
      end
      #20 row_start = 1'b0;

      if (kind == GLOBAL) begin
        // global sample: PH_RST high and PH_AMP low throughout
        #1980 s2_n = 1'b1;
        #200 vfd = RESET_V - SIGNAL_V;
        #1800 s1_n = 1'b1;
        #200 rs_n = 1'b1;
      end else begin
        #(SHR_NS - 40.0) ph_rst = 1'b0;
        #(AMP_NS - SHR_NS);
        ph_amp = 1'b1;
        if (kind == READ) s2_n = 1'b0;
        #(SHS_NS - AMP_NS) -> shs;
        #(END_NS - SHS_NS);
        ph_amp = 1'b0;
        rs_n = 1'b1;
      end
      #(row_time + ROW_NS - 20.0 - $realtime);
    end
  end

  always @(negedge clk) if (armed && (|cal) && !rs_n) cal_in_selected_row = 1'b1;

  // answers from the model's parameters, mV at the bus
  function automatic real magnitude(input real x);
    return x < 0.0 ? -x : x;
  endfunction

  function automatic integer lowest_bit(input logic [5:0] code);
    for (integer k = 0; k < 6; k++) if (code[k]) return k;
    return -1;
  endfunction

  function automatic bit cleared_one_bit(input logic [5:0] earlier, input logic [5:0] later);
    logic [5:0] change;
    change = earlier ^ later;
    return change != 0 && (change & (change - 1'b1)) == 0 && (later & change) == 0;
  endfunction

  // OUT against VREF in a calibration row at this code, threshold taken off: above 0 keeps the bit
  function automatic real margin(input real offset, input integer code);
    return offset - lsb_mv * (code - 31.5) + half_mv - threshold_mv;
  endfunction

  function automatic real residual(input real offset, input integer code);
    return offset - lsb_mv * (code - 31.5);
  endfunction

  // the search on noiseless decisions, with the decision at wrong (or none, -1) inverted
  function automatic integer search(input real offset, input integer wrong);
    integer code;
    bit keep;
    code = 0;
    for (integer k = 5; k >= 0; k--) begin
      keep = margin(offset, code | (1 << k)) > 0.0;
      if (k == wrong) keep = !keep;
      if (keep) code = code | (1 << k);
    end
    return code;
  endfunction

  // the code the search must end at; at a tie either neighbour
  function automatic bit code_fits(input real offset, input integer code);
    return (code == 0 || margin(offset, code) > -TIE_MV) && (code == 63 || margin(offset, code + 1) < TIE_MV);
  endfunction

  function automatic bit in_range(input real offset);
    return margin(offset, 0) > 0.0 && margin(offset, 64) <= 0.0;
  endfunction

  // the offset at which the decision on this code changes
  function automatic real boundary(input integer code);
    return lsb_mv * (code - 31.5) - half_mv + threshold_mv;
  endfunction

  // bookkeeping
  task automatic begin_case(input string name);
    case_name = name;
    case_failures = 0;
    case_checks = 0;
    case_violations = violations;
  endtask

  task automatic check(input bit ok, input string what);
    checks = checks + 1;
    case_checks = case_checks + 1;
    if (!ok) begin
      failures = failures + 1;
      case_failures = case_failures + 1;
      $display("FAIL %s: %s", case_name, what);
    end
  endtask

  task automatic end_case;
    check(violations == case_violations, $sformatf("%0d row timing violations", violations - case_violations));
    $display("case %s: %0d checks, %0d failed", case_name, case_checks, case_failures);
    if (case_failures > 0) missed = {missed, " ", case_name};
  endtask

  // stimulus
  task automatic set_offsets(input real o0, input real o1, input real o2);
    offset_mv[0] = o0;
    offset_mv[1] = o1;
    offset_mv[2] = o2;
    -> offsets_set;
    #0;
  endtask

  task automatic clear_flips;
    for (integer c = 0; c < COLUMNS; c++) begin
      wrong_bit[c] = -1;
      flips[c] = 0;
    end
  endtask

  task automatic clear_strobes;
    for (integer c = 0; c < COLUMNS; c++) strobes[c] = 0;
  endtask

  // rst_n low at an odd time inside a row, released at another
  task automatic reset_column(input real into_row_ns, input real low_ns);
    @(row_opened);
    #(into_row_ns);
    armed = 1'b0;
    rst_n = 1'b0;
    #(low_ns);
    rst_n = 1'b1;
    release_time = $realtime;
    clear_strobes();
  endtask

  task automatic pulse_capture;
    @(negedge clk) capture = 1'b1;
    @(negedge clk) capture = 1'b0;
  endtask

  task automatic pulse_load;
    @(negedge clk) load = 1'b1;
    @(negedge clk) load = 1'b0;
  endtask

  task automatic request_recal;
    @(negedge clk);
    recal = 1'b1;
    recal_raised = 1'b1;
    @(negedge clk) recal = 1'b0;
  endtask

  // wait for CAL low in every column, bounded by a count of rows; then the residual of a row with CAL low
  task automatic finish_calibration(output bit done);
    for (integer k = 0; k < 100 && !(&cal); k++) @(negedge clk);
    done = 1'b0;
    for (integer k = 0; k < LONGEST_CALIBRATION && !done; k++) begin
      @(row_opened);
      #200;
      done = !(|cal);
    end
    if (done) @(shs);
    #1;
  endtask

  task automatic wait_rows(input integer count);
    repeat (count) @(row_opened);
  endtask

  // the search's result in one column against the answer; wrong >= 0 names the bit decided wrongly
  task automatic check_result(input integer c, input integer wrong);
    real offset;
    integer code, right;
    bit ok;
    string what;
    offset = offset_mv[c];
    code = trim[c];
    right = search(offset, -1);
    what = $sformatf("column %0d, offset %0.4f mV", c, offset);
    if (wrong < 0) begin
      ok = code_fits(offset, code);
      what = $sformatf("%s: code %0d, expected %0d", what, code, right);
    end else begin
      // one wrong decision near the threshold leaves the code next to the right one, on the side of the error
      ok = flips[c] == 1 && code == search(offset, wrong) && (code == right + 1 || code == right - 1);
      what = $sformatf("%s, bit %0d decided wrongly %0d times: code %0d, expected %0d next to %0d", what, wrong,
                       flips[c], code, search(offset, wrong), right);
    end
    ok = ok && cal[c] === 1'b0 && at_limit[c] === (code == 0 || code == 63);
    ok = ok && magnitude(residual_mv[c] - residual(offset, code)) < TIE_MV;
    if (wrong < 0 && in_range(offset)) ok = ok && magnitude(residual(offset, code)) <= residual_bound_mv + TIE_MV;
    check(ok, $sformatf("%s, flag %b, cal %b, residual %0.4f mV read, %0.4f mV from the code", what, at_limit[c], cal[c],
                        residual_mv[c], residual(offset, code)));
  endtask

  task automatic check_results;
    for (integer c = 0; c < COLUMNS; c++) check_result(c, wrong_bit[c]);
  endtask

  task automatic calibrate(input real o0, input real o1, input real o2, input real into_row_ns);
    bit done;
    set_offsets(o0, o1, o2);
    reset_column(into_row_ns, 137.0);
    finish_calibration(done);
    check(done, "calibration did not end");
    check_results();
  endtask

  // shift the chain by one code a column; data_out is {last column, ..., first column}, each MSB first
  task automatic shift_chain(input logic [COLUMNS*6-1:0] data_in, output logic [COLUMNS*6-1:0] data_out);
    for (integer k = COLUMNS * 6 - 1; k >= 0; k--) begin
      @(negedge clk);
      data_out[k] = sdo[COLUMNS-1];
      sdi = data_in[k];
      shift = 1'b1;
    end
    @(negedge clk);
    shift = 1'b0;
    sdi = 1'b0;
  endtask

  // cases
  task automatic boundaries;
    begin_case("boundaries");
    clear_flips();
    for (integer code = 1; code <= 63; code++)
      calibrate(boundary(code) - lsb_mv / 2.0, boundary(code), boundary(code) + lsb_mv / 2.0, 1013.0 + 7.0 * code);
    end_case();
  endtask

  task automatic range_ends;
    bit done;
    logic [COLUMNS*6-1:0] unused;
    begin_case("range_ends");
    clear_flips();
    calibrate(boundary(1) - lsb_mv / 2.0, boundary(1) - 3.0 * lsb_mv, boundary(1) - 20.0 * lsb_mv, 2221.0);
    calibrate(boundary(63) + lsb_mv / 2.0, boundary(63) + 3.0 * lsb_mv, boundary(63) + 20.0 * lsb_mv, 3331.0);
    check(at_limit === '1, $sformatf("flags %b before the recalibration", at_limit));

    // a new calibration clears the flag at its first row start
    set_offsets(boundary(40), boundary(1) - 5.0 * lsb_mv, boundary(17) + 0.3 * lsb_mv);
    request_recal();
    @(row_opened);
    #100;
    check(at_limit === '0 && cal === '1, $sformatf("recalibration start: flags %b, cal %b", at_limit, cal));
    finish_calibration(done);
    check(done, "recalibration did not end");
    check_results();

    // a load clears the flag, and a loaded 0 or 63 leaves it clear
    shift_chain({6'd63, 6'd0, 6'd31}, unused);
    pulse_load();
    @(row_opened);
    #100;
    check(at_limit === '0 && trim === {6'd63, 6'd0, 6'd31} && cal === '0,
          $sformatf("loaded 31, 0, 63: codes %0d %0d %0d, flags %b, cal %b", trim[0], trim[1], trim[2], at_limit, cal));
    wait_rows(2);
    check(at_limit === '0 && trim === {6'd63, 6'd0, 6'd31}, $sformatf("two rows after the load: flags %b", at_limit));
    end_case();
  endtask

  task automatic wrong_decisions;
    integer trial;
    real offset;
    begin_case("wrong_decision");
    for (integer k = 5; k >= 0; k--) begin
      for (integer side = -1; side <= 1; side += 2) begin
        // the decision on bit k finds OUT a quarter LSB from the threshold; only column 0 decides it wrongly
        trial = k == 5 ? 32 : 32 | (1 << k);
        offset = boundary(trial) + side * lsb_mv / 4.0;
        clear_flips();
        wrong_bit[0] = k;
        calibrate(offset, offset, offset, 1501.0 + 11.0 * k);
      end
    end
    clear_flips();
    end_case();
  endtask

  task automatic recalibration;
    bit done;
    logic [COLUMNS-1:0][5:0] held;
    begin_case("recal_mid_frame");
    clear_flips();
    calibrate(boundary(20) + 0.2 * lsb_mv, boundary(33) - 0.2 * lsb_mv, boundary(50) + 0.1 * lsb_mv, 717.0);

    // a frame: the global sample, then read rows
    planned = GLOBAL;
    wait_rows(3);
    #1;
    check(kind == READ && !rs_n, "the frame's second read row is not selected");
    held = trim;

    // the offsets drift and a recal arrives after SHR of a read row
    #2313.0;
    set_offsets(boundary(45) + 0.25 * lsb_mv, boundary(2) - 0.35 * lsb_mv, boundary(31) + 0.05 * lsb_mv);
    request_recal();
    @(shs);
    #100;
    check(trim === held && cal === '0, "trim or cal moved in the read row that requested the recalibration");
    @(row_opened);
    #100;
    check(cal === '1 && trim === '0 && rs_n, $sformatf("first row of the recalibration: cal %b, codes %0d %0d %0d, rs_n %b",
                                                       cal, trim[0], trim[1], trim[2], rs_n));
    clear_strobes();
    finish_calibration(done);
    check(done, "recalibration did not end");
    check(strobes[0] == WAIT_ROWS + 6, $sformatf("%0d strobes in the recalibration", strobes[0]));
    check_results();
    wait_rows(1);
    #1;
    check(kind == READ && !rs_n && cal === '0, "reading does not resume after the recalibration");

    // a recal in the middle of a search starts it again at the next row start
    request_recal();
    wait_rows(WAIT_ROWS + 2);
    #2000.0;
    set_offsets(boundary(9) + 0.4 * lsb_mv, boundary(60) - 0.1 * lsb_mv, boundary(26));
    request_recal();
    @(row_opened);
    #100;
    check(cal === '1 && trim === '0, "a recal during a search did not start it again");
    clear_strobes();
    finish_calibration(done);
    check(done, "restarted calibration did not end");
    check(strobes[0] == WAIT_ROWS + 6, $sformatf("%0d strobes in the restarted calibration", strobes[0]));
    check_results();
    planned = DESELECTED;
    wait_rows(1);
    end_case();
  endtask

  task automatic reset_in_search;
    bit done;
    integer code;
    begin_case("reset_mid_search");
    clear_flips();
    for (integer k = 4; k >= 0; k -= 4) begin
      calibrate(boundary(45) + 0.2 * lsb_mv, boundary(63) + 2.0 * lsb_mv, boundary(38) - 0.3 * lsb_mv, 901.0);
      // a later calibration, reset after SHS of its bit k row with the chain holding the partial code
      set_offsets(boundary(12) + 0.3 * lsb_mv, boundary(55) - 0.2 * lsb_mv, boundary(40) + 0.45 * lsb_mv);
      request_recal();
      wait_rows(WAIT_ROWS + 6 - k);
      #2000.0;
      pulse_capture();
      check(sdo === {trim[2][5], trim[1][5], trim[0][5]}, "the capture did not reach sdo");

      // bit 4 in the middle of its row, bit 0 between its strobe and its decision
      #(row_time + (k == 0 ? SHS_NS + 23.3 : 2611.7) - $realtime);
      armed = 1'b0;
      rst_n = 1'b0;
      #1.0;
      check(trim === '0 && cal === '0 && cmp_az === '0 && cmp_latch === '0 && sdo === '0 && at_limit === '0,
            $sformatf("reset at bit %0d: codes %0d %0d %0d, cal %b, cmp_az %b, cmp_latch %b, sdo %b, at_limit %b", k,
                      trim[0], trim[1], trim[2], cal, cmp_az, cmp_latch, sdo, at_limit));
      #(3 * CLOCK_NS + 11.0);
      check(trim === '0 && cal === '0 && cmp_az === '0 && cmp_latch === '0 && sdo === '0 && at_limit === '0,
            "outputs left their reset values while rst_n was low");
      rst_n = 1'b1;
      release_time = $realtime;
      clear_strobes();
      finish_calibration(done);
      check(done, "calibration after the reset did not end");
      check(strobes[0] == WAIT_ROWS + 6, $sformatf("%0d strobes after the reset", strobes[0]));
      check_results();
    end
    end_case();
  endtask

  task automatic chain;
    bit done;
    logic [COLUMNS-1:0][5:0] held, loaded, read, stored;
    begin_case("chain");
    clear_flips();
    calibrate(boundary(7) + 0.1 * lsb_mv, boundary(41) - 0.2 * lsb_mv, boundary(63) + lsb_mv, 1777.0);
    held = trim;

    // read back: capture, then the last column's code leaves first, MSB first
    #1234.0;
    pulse_capture();
    check(sdo === {held[2][5], held[1][5], held[0][5]}, $sformatf("sdo %b after the capture", sdo));
    shift_chain('0, read);
    check(read === held && trim === held, $sformatf("read back %0d %0d %0d, held %0d %0d %0d", read[0], read[1], read[2],
                                                    held[0], held[1], held[2]));

    // restore: shift stored codes in, load; trim takes them at the next row start only
    stored = {6'd5, 6'd58, 6'd33};
    shift_chain(stored, read);
    check(read === '0, "the chain did not shift the previous zeros out");
    #2711.0;
    pulse_load();
    @(shs);
    check(trim === held, "the load moved trim before the row start");
    @(row_opened);
    #100;
    check(trim === stored && cal === '0 && at_limit === '0, $sformatf("loaded %0d %0d %0d, trim %0d %0d %0d", stored[0],
                                                                      stored[1], stored[2], trim[0], trim[1], trim[2]));

    // capture wins over a shift in the same clock
    @(negedge clk);
    capture = 1'b1;
    shift = 1'b1;
    @(negedge clk);
    capture = 1'b0;
    shift = 1'b0;
    shift_chain('0, read);
    check(read === stored, $sformatf("read back after the load %0d %0d %0d", read[0], read[1], read[2]));

    // a load during a calibration ends the search at the next row start
    loaded = {6'd12, 6'd0, 6'd63};
    shift_chain(loaded, read);
    request_recal();
    wait_rows(WAIT_ROWS + 3);
    #3001.0;
    check(cal === '1, "not calibrating when the load arrives");
    pulse_load();
    @(row_opened);
    #100;
    check(trim === loaded && cal === '0 && at_limit === '0, $sformatf("load during a search: trim %0d %0d %0d, cal %b",
                                                                      trim[0], trim[1], trim[2], cal));
    wait_rows(WAIT_ROWS + 7);
    #100;
    check(trim === loaded && cal === '0, "the search went on after the load");

    // a recal after a load in the same row wins: the load never happens
    shift_chain(stored, read);
    #1000.0;
    pulse_load();
    #523.0;
    request_recal();
    @(row_opened);
    #100;
    check(cal === '1 && trim === '0, "a recal after a load did not start a calibration");

    // the chain shifts during the search without touching it
    wait_rows(WAIT_ROWS + 1);
    #500.0;
    shift_chain(stored, read);
    check(read === stored, "the chain lost its code during a calibration");
    finish_calibration(done);
    check(done, "calibration after a cancelled load did not end");
    check_results();

    // a load after a recal in the same row wins: no calibration starts
    #700.0;
    request_recal();
    #811.0;
    pulse_load();
    @(row_opened);
    #100;
    check(cal === '0 && trim === stored, $sformatf("a load after a recal: cal %b, trim %0d %0d %0d", cal, trim[0], trim[1],
                                                   trim[2]));
    wait_rows(2);
    end_case();
  endtask

  initial begin
    clear_flips();
    clear_strobes();
    #2;
    boundaries();
    range_ends();
    wrong_decisions();
    recalibration();
    reset_in_search();
    chain();
    if (missed == "") missed = " none";
    $display("%0d checks, %0d failed; known misses:%s", checks, failures, missed);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
