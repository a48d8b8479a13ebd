* trim: power-up calibration by col_cal, then one deselected row with the code held, for a column in its array

.include array.spice
.include logic.spice
.include ../spice/dbuf.spice

.param tramp=2u trelease=2u rclk=1k rline={rclk/1024}
.param tfirst=25u tcheck=55u tend=60u

* supplies and bias current
vvdda vdda_s 0 pwl(0 0 {tramp} {vdd})
rvdda vdda_s vdda 1
vvdda_bias vdda_bias_s 0 pwl(0 0 {tramp} {vdd})
rvdda_bias vdda_bias_s vdda_bias 1
vvdda_rest vdda_rest_s 0 pwl(0 0 {tramp} {vdd})
rvdda_rest vdda_rest_s vdda_rest 0.001
vvddd vddd_s 0 pwl(0 0 {tramp} {vddd})
rvddd vddd_s vddd 1
vbsup bsup 0 {vdd + 1}
ibias bsup ibias_pin pwl(0 0 {tramp} 10u)

* every pixel held in reset with its row deselected
* lines across the array are driven through 1 kohm for each column in parallel
vhigh high_s 0 pwl(0 0 {tramp} {vdd})
vlow low_s 0 0
rrst high_s rst {rline}
rpc low_s pc_en {rline}
rs1 high_s s1_n {rline}
rs2n high_s s2_n {rline}
rs2 low_s s2 {rline}
rrs high_s rs_n {rline}
rrows_s2n high_s rows_s2_n {rline}
rrows_s2 low_s rows_s2 {rline}
rrows_rs high_s rows_rs_n {rline}
ipd fd 0 0
ipd_rows fd_rows 0 0
ipd_rest fd_rest 0 0

* column clocks on the 5 us row grid from 5 us
vphr phr_s 0 pulse(0 {vdd} 5u 10n 10n 1.69u 5u)
rphr phr_s ph_rst {rline}
vpha pha_s 0 pulse(0 {vdd} 6.8u 10n 10n 3.09u 5u)
rpha pha_s ph_amp {rline}

* calibration logic, every column's from the same supply ramp
vrstn rstn_s 0 pwl(0 0 {trelease} 0 {trelease+10n} {vddd})
xlogic vddd 0 rstn_s cmp_l trim_l0 trim_l1 trim_l2 trim_l3 trim_l4 trim_l5 cal_l cmp_az_l cmp_latch_l
+ rest_trim_l0 rest_trim_l1 rest_trim_l2 rest_trim_l3 rest_trim_l4 rest_trim_l5 rest_cal_l rest_az_l rest_latch_l logic

* the column in its array
xarr vdda vdda_bias vdda_rest vddd 0 ibias_pin fd fd_rows fd_rest rst s1_n pc_en s2_n s2 rs_n rows_s2_n rows_s2 rows_rs_n
+ ph_rst ph_amp trim_l0 trim_l1 trim_l2 trim_l3 trim_l4 trim_l5 cal_l cmp_az_l cmp_latch_l cmp_l out col vref
+ rest_trim_l0 rest_trim_l1 rest_trim_l2 rest_trim_l3 rest_trim_l4 rest_trim_l5 rest_cal_l rest_az_l rest_latch_l array

* KLU takes about a third off the run time of this long co-simulated transient, run 33 times in a sign-off
.options klu

.control
set num_threads=1
save v(out) v(vref) v(xarr.vtm) v(xarr.xcol.cal) v(xarr.xcol.t0) v(xarr.xcol.t1) v(xarr.xcol.t2) v(xarr.xcol.t3)
+ v(xarr.xcol.t4) v(xarr.xcol.t5)
tran 5n 60u 0 20n

* first two decision rows, and the deselected row after calibration
meas tran out_first find v(out) at=29.85u
meas tran vref_first find v(vref) at=29.85u
meas tran out_second find v(out) at=34.85u
meas tran vref_second find v(vref) at=34.85u
meas tran bit5 find v(xarr.xcol.t5) at=34u
meas tran out_trimmed find v(out) at=59.85u
meas tran vref_trimmed find v(vref) at=59.85u
meas tran cal_check find v(xarr.xcol.cal) at=59u

* OUT against VREF at every strobe of the search
let strobe_diff = (v(out) - v(vref)) * 1e3
meas tran strobe1_mv find strobe_diff at=29.85u
meas tran strobe2_mv find strobe_diff at=34.85u
meas tran strobe3_mv find strobe_diff at=39.85u
meas tran strobe4_mv find strobe_diff at=44.85u
meas tran strobe5_mv find strobe_diff at=49.85u
meas tran strobe6_mv find strobe_diff at=54.85u

* references at the SHR of the first decision and of the checked row
meas tran vref_early find v(vref) at=26.7u
meas tran vref_late find v(vref) at=56.7u
meas tran vtm_early find v(xarr.vtm) at=26.7u
meas tran vtm_late find v(xarr.vtm) at=56.7u
meas tran trim0 find v(xarr.xcol.t0) at=59u
meas tran trim1 find v(xarr.xcol.t1) at=59u
meas tran trim2 find v(xarr.xcol.t2) at=59u
meas tran trim3 find v(xarr.xcol.t3) at=59u
meas tran trim4 find v(xarr.xcol.t4) at=59u
meas tran trim5 find v(xarr.xcol.t5) at=59u
.endc
.end
