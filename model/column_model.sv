`timescale 1ns / 1ps

// Real-number model of one column: pixel, bus, CDS stage with its trim, and comparator. Voltages in volts,
// offsets and steps in mV at the bus unless named otherwise. Parameters are read at time zero from the file
// given as +model_params=FILE, one "name = value" a line, as model/extract.py writes them.
module column_model (
  input  real        vfd,
  input  logic       s1_n,
  input  logic       s2_n,
  input  logic       rs_n,
  input  logic       ph_rst,
  input  logic       ph_amp,
  input  logic [5:0] trim,
  input  logic       cal,
  input  logic       cmp_az,
  input  logic       cmp_latch,
  output real        out,
  output real        vref,
  output real        col,
  output logic       cmp
);

  // parameters
  real vref_v;
  real sf1_in_v, sf1_out_v, sf1_gain, sf1_curvature;
  real s2_open_mv, share, share_step_mv;
  real sf2_in_v, sf2_out_v, sf2_gain, sf2_curvature;
  real bus_tau_ns, col_idle_v;
  real gcol, offset_mv, lsb_mv, half_mv;
  real cmp_offset_mv, noise_uv;

  // one mismatch sample's own offsets, set by a bench that draws a population
  real mismatch_mv = 0.0, cmp_mismatch_mv = 0.0;

  localparam int PARAMETERS = 20;
  logic [PARAMETERS-1:0] found = '0;
  integer seed = 1;

  task automatic assign_parameter(input string path, input string name, input real value);
    if (name == "vref_v") begin vref_v = value; found[0] = 1'b1; end
    else if (name == "sf1_in_v") begin sf1_in_v = value; found[1] = 1'b1; end
    else if (name == "sf1_out_v") begin sf1_out_v = value; found[2] = 1'b1; end
    else if (name == "sf1_gain") begin sf1_gain = value; found[3] = 1'b1; end
    else if (name == "sf1_curvature") begin sf1_curvature = value; found[4] = 1'b1; end
    else if (name == "s2_open_mv") begin s2_open_mv = value; found[5] = 1'b1; end
    else if (name == "share") begin share = value; found[6] = 1'b1; end
    else if (name == "share_step_mv") begin share_step_mv = value; found[7] = 1'b1; end
    else if (name == "sf2_in_v") begin sf2_in_v = value; found[8] = 1'b1; end
    else if (name == "sf2_out_v") begin sf2_out_v = value; found[9] = 1'b1; end
    else if (name == "sf2_gain") begin sf2_gain = value; found[10] = 1'b1; end
    else if (name == "sf2_curvature") begin sf2_curvature = value; found[11] = 1'b1; end
    else if (name == "bus_tau_ns") begin bus_tau_ns = value; found[12] = 1'b1; end
    else if (name == "col_idle_v") begin col_idle_v = value; found[13] = 1'b1; end
    else if (name == "gcol") begin gcol = value; found[14] = 1'b1; end
    else if (name == "offset_mv") begin offset_mv = value; found[15] = 1'b1; end
    else if (name == "lsb_mv") begin lsb_mv = value; found[16] = 1'b1; end
    else if (name == "half_mv") begin half_mv = value; found[17] = 1'b1; end
    else if (name == "cmp_offset_mv") begin cmp_offset_mv = value; found[18] = 1'b1; end
    else if (name == "noise_uv") begin noise_uv = value; found[19] = 1'b1; end
    else $fatal(1, "column_model: %s names an unknown parameter %s", path, name);
  endtask

  task automatic load_parameters;
    string path, name, line;
    integer file;
    real value;
    if (!$value$plusargs("model_params=%s", path)) $fatal(1, "column_model: no +model_params=FILE");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "column_model: can't open %s", path);
    while ($fgets(line, file)) begin
      if ($sscanf(line, "%s = %f", name, value) == 2) assign_parameter(path, name, value);
      else if ($sscanf(line, "%s", name) == 1 && name.substr(0, 0) != "#")
        $fatal(1, "column_model: unreadable line in %s: %s", path, line);
    end
    $fclose(file);
    if (!(&found)) $fatal(1, "column_model: %s lacks %0d of the %0d parameters", path, PARAMETERS - $countones(found), PARAMETERS);
    if (bus_tau_ns <= 0.0 || gcol >= 0.0 || lsb_mv <= 0.0 || share <= 0.0 || share >= 1.0 || noise_uv < 0.0)
      $fatal(1, "column_model: %s holds a parameter out of its physical range", path);
    void'($value$plusargs("model_seed=%d", seed));
  endtask

  // followers: a quadratic about the operating point of their block runs
  function automatic real sf1(input real gate);
    return sf1_out_v + sf1_gain * (gate - sf1_in_v) + sf1_curvature * (gate - sf1_in_v) ** 2;
  endfunction

  function automatic real sf2(input real gate);
    return sf2_out_v + sf2_gain * (gate - sf2_in_v) + sf2_curvature * (gate - sf2_in_v) ** 2;
  endfunction

  // pixel storage: c1 between S1 and S2, c2 on SF2's gate
  real v1 = 0.0, v2 = 0.0;

  logic ready = 1'b0;

  always @(vfd or s1_n or s2_n or ready) if (ready) begin
    if (!s1_n) v1 = sf1(vfd);
    if (!s1_n && !s2_n) v2 = v1;
  end

  // S2 opens in the global sample with S1 closed; its charge steps the held reset level
  always @(posedge s2_n) if (!s1_n) v2 = v2 + s2_open_mv * 1e-3;

  // S2 closes in the read with S1 open: charge sharing
  always @(negedge s2_n) if (s1_n) begin
    v2 = share * v1 + (1.0 - share) * v2 + share_step_mv * 1e-3;
    v1 = v2;
  end

  // bus: SF2 on the 4 pF line when the row is selected, the load's idle level when not
  real col_from = 0.0, col_to = 0.0, col_since = 0.0;

  function automatic real bus(input real now);
    return col_to + (col_from - col_to) * $exp(-(now - col_since) / bus_tau_ns);
  endfunction

  always @(rs_n or v2 or ready) if (ready) begin
    col_from = bus($realtime);
    col_to = rs_n ? col_idle_v : sf2(v2);
    col_since = $realtime;
  end

  // cds stage: Cin holds the bus at SHR; a set bit lowers OUT, the half unit raises it in calibration rows
  real col_shr = 0.0;

  always @(negedge ph_rst) col_shr = bus($realtime);

  function automatic real stage(input real now);
    real trim_mv;
    if (ph_rst) return vref_v;
    trim_mv = ph_amp ? -lsb_mv * ($itor(trim) - 31.5) + (cal ? half_mv : 0.0) : 0.0;
    return vref_v + gcol * (bus(now) - col_shr) - gcol * (offset_mv + mismatch_mv + trim_mv) * 1e-3;
  endfunction

  always #5 begin
    col = bus($realtime);
    out = stage($realtime);
  end

  // comparator: on while CAL is high, decides OUT against VREF at the rising edge of its latch strobe and holds
  real noise_mv;

  always @(posedge cmp_latch) begin
    noise_mv = noise_uv * 1e-3 * $itor($dist_normal(seed, 0, 1000000)) * 1e-6;
    if (cal) cmp = stage($realtime) - vref_v - (cmp_offset_mv + cmp_mismatch_mv) * 1e-3 + (-gcol) * noise_mv * 1e-3 > 0.0;
  end

  always @(cal) if (!cal) cmp = 1'b0;

  initial begin
    load_parameters();
    vref = vref_v;
    col = col_idle_v;
    col_from = col_idle_v;
    col_to = col_idle_v;
    out = vref_v;
    cmp = 1'b0;
    ready = 1'b1;
  end

endmodule
