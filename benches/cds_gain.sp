* cds_gain: gain from COL to OUT of the cds network around the schematic ota, with the array's references

.include ../spice/ota.spice
.include ../spice/trim_decode.spice
.include ../spice/cds_logic.spice
.include ../spice/array_bias.spice

.param rclk=1k

* supplies, references and bias
vvdda vdda 0 {vdd}
vbsup bsup 0 {vdd + 1}
ibias bsup ibias 10u
xarray_bias vdda 0 ibias vbn vbnc vref vtl vtm vth array_bias
iib ib 0 2.5u

* column clocks of one row, code 32, calibration off
vrst rst_s 0 pulse(0 {vdd} 0 10n 10n 1.69u 5u)
vamp amp_s 0 pulse(0 {vdd} 1.8u 10n 10n 3.09u 5u)
vhigh high_s 0 {vdd}
vlow low_s 0 0
rrst rst_s ph_rst {rclk}
ramp amp_s ph_amp {rclk}
rcal low_s cal {rclk}
rt5 high_s t5 {rclk}
rt4 low_s t4 {rclk}
rt3 low_s t3 {rclk}
rt2 low_s t2 {rclk}
rt1 low_s t1 {rclk}
rt0 low_s t0 {rclk}

* the bus: a 0.25 V step down at 2.5 us through the bus capacitance
vcol col_s 0 pwl(0 1.6 2.5u 1.6 2.51u 1.35)
rcol col_s col 1k
xbus col 0 sky130_fd_pr__cap_mim_m3_1 w=44 l=44

xlogic vdda 0 ph_rst ph_amp cal t0 t1 t2 t3 t4 t5 ph_rst_n ph_amp_n high0 high1 high2 high3 high4 high5
+ low0 low1 low2 low3 low4 low5 half_mid half_low cds_logic
xdut 0 col inn out ph_rst ph_rst_n ph_amp_n high0 high1 high2 high3 high4 high5 low0 low1 low2 low3 low4 low5
+ half_mid half_low vtl vtm vth cds
xota vdda 0 vref inn out ib ota
xnext out 0 sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3

.control
set num_threads=1
save v(out) v(col)
tran 2n 5u
meas tran out_before find v(out) at=2.45u
meas tran out_after find v(out) at=4.85u
meas tran col_before find v(col) at=2.45u
meas tran col_after find v(col) at=4.85u
let gain = -(out_after - out_before) / (col_after - col_before)
let error = 100 * abs(gain / 4 - 1)
echo "gain = $&gain"
echo "error_pct = $&error"
.endc
.end
