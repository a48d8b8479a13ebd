`timescale 1ns / 1ps

// The model through the frames of the levels deck: a global sample, then the row read from 5 us, at the
// floating-diffusion levels of +levels=FILE (reset and signal in volts, one frame a line), code 32, CAL low.
module levels_tb;

  real vfd = 0.0;
  logic s1_n = 1'b1, s2_n = 1'b1, rs_n = 1'b1, ph_rst = 1'b1, ph_amp = 1'b0;
  logic [5:0] trim = 6'd32;
  real out, vref, col;
  logic cmp;

  column_model column (.vfd, .s1_n, .s2_n, .rs_n, .ph_rst, .ph_amp, .trim, .cal(1'b0), .cmp_az(1'b0),
                       .cmp_latch(1'b0), .out, .vref, .col, .cmp);

  string path;
  integer file, frame = 0;
  real reset, signal;

  initial begin
    if (!$value$plusargs("levels=%s", path)) $fatal(1, "levels_tb: no +levels=FILE");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "levels_tb: can't open %s", path);
    while ($fscanf(file, "%f %f\n", reset, signal) == 2) begin
      // global sample
      vfd = reset;
      s1_n = 1'b0;
      s2_n = 1'b0;
      rs_n = 1'b0;
      #2000 s2_n = 1'b1;
      #1200 vfd = signal;
      #800 s1_n = 1'b1;
      #200 rs_n = 1'b1;

      // row read
      #800 rs_n = 1'b0;
      #1700 ph_rst = 1'b0;
      #100 begin
        s2_n = 1'b0;
        ph_amp = 1'b1;
      end
      #3050 $display("out%0d = %.9f", frame, out);
      #50 begin
        ph_amp = 1'b0;
        rs_n = 1'b1;
      end
      #100 ph_rst = 1'b1;
      frame = frame + 1;
    end
    if (frame == 0) $fatal(1, "levels_tb: %s holds no level", path);
    $finish;
  end

endmodule
