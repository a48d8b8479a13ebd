* model block run of the cds stage: its ota, references and bias, the bus driven through 1 kohm

.param rclk=1k

* supplies and bias current
vvdda vdda 0 {vdd}
vbsup bsup 0 {vdd + 1}
ibias bsup ibias 10u

* references and the ota's bias; the pc driver idles and the comparator is off
xarray_bias vdda 0 ibias vbn vbnc vref vtl vtm vth array_bias
xbias vdda 0 vbn vbnc low pc ib_ota low ib_cmp column_bias
vlow low 0 0

* column clocks, rows of 5 us
vrst rst_s 0 pulse(0 {vdd} 0 10n 10n 1.69u 5u)
vamp amp_s 0 pulse(0 {vdd} 1.8u 10n 10n 3.09u 5u)
rrst rst_s ph_rst {rclk}
ramp amp_s ph_amp {rclk}

* rows: warm-up, then code 32 with bus steps of 0, -0.12 and -0.24 V, codes 0 and 63, and code 32 in calibration
vt0 t0_s 0 pwl(0 {vdd*0} 25.1u {vdd*0} 25.11u {vdd*1} 30.1u {vdd*1} 30.11u {vdd*0})
rt0 t0_s t0 {rclk}
vt1 t1_s 0 pwl(0 {vdd*0} 25.1u {vdd*0} 25.11u {vdd*1} 30.1u {vdd*1} 30.11u {vdd*0})
rt1 t1_s t1 {rclk}
vt2 t2_s 0 pwl(0 {vdd*0} 25.1u {vdd*0} 25.11u {vdd*1} 30.1u {vdd*1} 30.11u {vdd*0})
rt2 t2_s t2 {rclk}
vt3 t3_s 0 pwl(0 {vdd*0} 25.1u {vdd*0} 25.11u {vdd*1} 30.1u {vdd*1} 30.11u {vdd*0})
rt3 t3_s t3 {rclk}
vt4 t4_s 0 pwl(0 {vdd*0} 25.1u {vdd*0} 25.11u {vdd*1} 30.1u {vdd*1} 30.11u {vdd*0})
rt4 t4_s t4 {rclk}
vt5 t5_s 0 pwl(0 {vdd*1} 20.1u {vdd*1} 20.11u {vdd*0} 25.1u {vdd*0} 25.11u {vdd*1})
rt5 t5_s t5 {rclk}
vcal cal_s 0 pwl(0 {vdd*0} 30.1u {vdd*0} 30.11u {vdd*1})
rcal cal_s cal {rclk}

* the bus at the pixel's reset level, stepped when S2 would close
vcol col_s 0 pwl(0 {col_level} 11.8u {col_level} 11.81u {col_level-0.12} 14.95u {col_level-0.12} 14.96u {col_level} 16.8u {col_level} 16.81u {col_level-0.24} 19.95u {col_level-0.24} 19.96u {col_level})
rcol col_s col 1k
xbus col 0 sky130_fd_pr__cap_mim_m3_1 w=44 l=44

* the stage and the next one
xlogic vdda 0 ph_rst ph_amp cal t0 t1 t2 t3 t4 t5 ph_rst_n ph_amp_n high0 high1 high2 high3 high4 high5
+ low0 low1 low2 low3 low4 low5 half_mid half_low cds_logic
xcds 0 col inn out ph_rst ph_rst_n ph_amp_n high0 high1 high2 high3 high4 high5 low0 low1 low2 low3 low4 low5
+ half_mid half_low vtl vtm vth cds
xota vdda 0 vref inn out ib_ota ota
xnext out 0 sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3

.control
set num_threads=1
save v(out) v(vref) v(col)
tran 5n 35u 0 20n
meas tran col_shr1 find v(col) at=6.7u
meas tran col_shs1 find v(col) at=9.85u
meas tran out1 find v(out) at=9.85u
meas tran vref1 find v(vref) at=9.85u
meas tran col_shr2 find v(col) at=11.7u
meas tran col_shs2 find v(col) at=14.85u
meas tran out2 find v(out) at=14.85u
meas tran vref2 find v(vref) at=14.85u
meas tran col_shr3 find v(col) at=16.7u
meas tran col_shs3 find v(col) at=19.85u
meas tran out3 find v(out) at=19.85u
meas tran vref3 find v(vref) at=19.85u
meas tran col_shr4 find v(col) at=21.7u
meas tran col_shs4 find v(col) at=24.85u
meas tran out4 find v(out) at=24.85u
meas tran vref4 find v(vref) at=24.85u
meas tran col_shr5 find v(col) at=26.7u
meas tran col_shs5 find v(col) at=29.85u
meas tran out5 find v(out) at=29.85u
meas tran vref5 find v(vref) at=29.85u
meas tran col_shr6 find v(col) at=31.7u
meas tran col_shs6 find v(col) at=34.85u
meas tran out6 find v(out) at=34.85u
meas tran vref6 find v(vref) at=34.85u
.endc
.end
