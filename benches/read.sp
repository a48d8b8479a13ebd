* read: power-up, calibration by col_cal, a deselected row, then a dark and a bright frame read from one row of a
* column in its array

.include array.spice
.include logic.spice
.include ../spice/dbuf.spice

.param tramp=2u trelease=2u
.param tdg=60u tdr=65u tbg=70u tbr=75u tend=80u
.param qdark=0 qbright=1.6f rows=1023 columns=1023
.param rclk=1k rline={rclk/1024}

* supplies and bias current; the column, array_bias and the other columns on their own sources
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

* global clocks of the pixels
* lines across the array are driven through 1 kohm for each column in parallel
vrst rst_s 0 pwl(0 0 {tramp} {vdd} {tdg+1u} {vdd} {tdg+1.01u} 0 {tdg+4.2u} 0 {tdg+4.21u} {vdd}
+ {tbg+1u} {vdd} {tbg+1.01u} 0 {tbg+4.2u} 0 {tbg+4.21u} {vdd})
rrst rst_s rst {rline}
vpc pc_s 0 pwl(0 0 {tdg} 0 {tdg+10n} {vdd} {tdg+4.1u} {vdd} {tdg+4.11u} 0
+ {tbg} 0 {tbg+10n} {vdd} {tbg+4.1u} {vdd} {tbg+4.11u} 0)
rpc pc_s pc_en {rline}
vs1 s1_s 0 pwl(0 0 {tramp} {vdd} {tdg} {vdd} {tdg+10n} 0 {tdg+4u} 0 {tdg+4.01u} {vdd}
+ {tbg} {vdd} {tbg+10n} 0 {tbg+4u} 0 {tbg+4.01u} {vdd})
rs1 s1_s s1_n {rline}

* row lines of the read row: every row together in the global sample, then this row alone in its read
vs2n s2n_s 0 pwl(0 0 {tramp} {vdd} {tdg} {vdd} {tdg+10n} 0 {tdg+2u} 0 {tdg+2.01u} {vdd}
+ {tdr+1.8u} {vdd} {tdr+1.81u} 0 {tbg+2u} 0 {tbg+2.01u} {vdd} {tbr+1.8u} {vdd} {tbr+1.81u} 0)
rs2n s2n_s s2_n {rline}
vs2 s2_s 0 pwl(0 0 {tdg} 0 {tdg+10n} {vdd} {tdg+2u} {vdd} {tdg+2.01u} 0
+ {tdr+1.8u} 0 {tdr+1.81u} {vdd} {tbg+2u} {vdd} {tbg+2.01u} 0 {tbr+1.8u} 0 {tbr+1.81u} {vdd})
rs2 s2_s s2 {rline}
vrs rs_s 0 pwl(0 0 {tramp} {vdd} {tdg} {vdd} {tdg+10n} 0 {tdg+4.2u} 0 {tdg+4.21u} {vdd}
+ {tdr} {vdd} {tdr+10n} 0 {tdr+4.9u} 0 {tdr+4.91u} {vdd}
+ {tbg} {vdd} {tbg+10n} 0 {tbg+4.2u} 0 {tbg+4.21u} {vdd}
+ {tbr} {vdd} {tbr+10n} 0 {tbr+4.9u} 0 {tbr+4.91u} {vdd})
rrs rs_s rs_n {rline}

* row lines of the other rows: the global sample only
vrows_s2n rows_s2n_s 0 pwl(0 0 {tramp} {vdd} {tdg} {vdd} {tdg+10n} 0 {tdg+2u} 0 {tdg+2.01u} {vdd}
+ {tbg} {vdd} {tbg+10n} 0 {tbg+2u} 0 {tbg+2.01u} {vdd})
rrows_s2n rows_s2n_s rows_s2_n {rline}
vrows_s2 rows_s2_s 0 pwl(0 0 {tdg} 0 {tdg+10n} {vdd} {tdg+2u} {vdd} {tdg+2.01u} 0
+ {tbg} 0 {tbg+10n} {vdd} {tbg+2u} {vdd} {tbg+2.01u} 0)
rrows_s2 rows_s2_s rows_s2 {rline}
vrows_rs rows_rs_s 0 pwl(0 0 {tramp} {vdd} {tdg} {vdd} {tdg+10n} 0 {tdg+4.2u} 0 {tdg+4.21u} {vdd}
+ {tbg} {vdd} {tbg+10n} 0 {tbg+4.2u} 0 {tbg+4.21u} {vdd})
rrows_rs rows_rs_s rows_rs_n {rline}

* column clocks on the 5 us row grid from 5 us, held in reset through each global sample
vphr phr_s 0 pwl(0 0 5u 0 5.01u {vdd} 6.69u {vdd} 6.7u 0 10u 0 10.01u {vdd} 11.69u {vdd} 11.7u 0 15u 0
+ 15.01u {vdd} 16.69u {vdd} 16.7u 0 20u 0 20.01u {vdd} 21.69u {vdd} 21.7u 0 25u 0 25.01u {vdd} 26.69u {vdd}
+ 26.7u 0 30u 0 30.01u {vdd} 31.69u {vdd} 31.7u 0 35u 0 35.01u {vdd} 36.69u {vdd} 36.7u 0 40u 0 40.01u {vdd}
+ 41.69u {vdd} 41.7u 0 45u 0 45.01u {vdd} 46.69u {vdd} 46.7u 0 50u 0 50.01u {vdd} 51.69u {vdd} 51.7u 0 55u 0
+ 55.01u {vdd} 56.69u {vdd} 56.7u 0 60u 0 60.01u {vdd} 66.69u {vdd} 66.7u 0 70u 0 70.01u {vdd} 76.69u {vdd}
+ 76.7u 0)
rphr phr_s ph_rst {rline}
vpha pha_s 0 pwl(0 0 6.8u 0 6.81u {vdd} 9.9u {vdd} 9.91u 0 11.8u 0 11.81u {vdd} 14.9u {vdd} 14.91u 0 16.8u 0
+ 16.81u {vdd} 19.9u {vdd} 19.91u 0 21.8u 0 21.81u {vdd} 24.9u {vdd} 24.91u 0 26.8u 0 26.81u {vdd} 29.9u {vdd}
+ 29.91u 0 31.8u 0 31.81u {vdd} 34.9u {vdd} 34.91u 0 36.8u 0 36.81u {vdd} 39.9u {vdd} 39.91u 0 41.8u 0
+ 41.81u {vdd} 44.9u {vdd} 44.91u 0 46.8u 0 46.81u {vdd} 49.9u {vdd} 49.91u 0 51.8u 0 51.81u {vdd} 54.9u {vdd}
+ 54.91u 0 56.8u 0 56.81u {vdd} 59.9u {vdd} 59.91u 0 66.8u 0 66.81u {vdd} 69.9u {vdd} 69.91u 0 76.8u 0
+ 76.81u {vdd} 79.9u {vdd} 79.91u 0)
rpha pha_s ph_amp {rline}

* photodiode transfer, 2.2 to 3.2 us into the global sample, the same image in every pixel
ipd fd 0 pwl(0 0 {tdg+2.2u} 0 {tdg+2.21u} {qdark/1u} {tdg+3.2u} {qdark/1u} {tdg+3.21u} 0
+ {tbg+2.2u} 0 {tbg+2.21u} {qbright/1u} {tbg+3.2u} {qbright/1u} {tbg+3.21u} 0)
ipd_rows fd_rows 0 pwl(0 0 {tdg+2.2u} 0 {tdg+2.21u} {rows*qdark/1u} {tdg+3.2u} {rows*qdark/1u} {tdg+3.21u} 0
+ {tbg+2.2u} 0 {tbg+2.21u} {rows*qbright/1u} {tbg+3.2u} {rows*qbright/1u} {tbg+3.21u} 0)
ipd_rest fd_rest 0 pwl(0 0 {tdg+2.2u} 0 {tdg+2.21u} {columns*qdark/1u} {tdg+3.2u} {columns*qdark/1u} {tdg+3.21u} 0
+ {tbg+2.2u} 0 {tbg+2.21u} {columns*qbright/1u} {tbg+3.2u} {columns*qbright/1u} {tbg+3.21u} 0)

* calibration logic, every column's from the same supply ramp
vrstn rstn_s 0 pwl(0 0 {trelease} 0 {trelease+10n} {vddd})
xlogic vddd 0 rstn_s cmp_l trim_l0 trim_l1 trim_l2 trim_l3 trim_l4 trim_l5 cal_l cmp_az_l cmp_latch_l
+ rest_trim_l0 rest_trim_l1 rest_trim_l2 rest_trim_l3 rest_trim_l4 rest_trim_l5 rest_cal_l rest_az_l rest_latch_l logic

* the column in its array
xarr vdda vdda_bias vdda_rest vddd 0 ibias_pin fd fd_rows fd_rest rst s1_n pc_en s2_n s2 rs_n rows_s2_n rows_s2 rows_rs_n
+ ph_rst ph_amp trim_l0 trim_l1 trim_l2 trim_l3 trim_l4 trim_l5 cal_l cmp_az_l cmp_latch_l cmp_l out col vref
+ rest_trim_l0 rest_trim_l1 rest_trim_l2 rest_trim_l3 rest_trim_l4 rest_trim_l5 rest_cal_l rest_az_l rest_latch_l array

.control
set num_threads=1
save v(out) v(vref) v(col) v(fd) v(xarr.xcol.xpix.sample) v(xarr.xcol.xpix.c2) v(xarr.xcol.cal) i(vvdda) i(vvdda_bias)
+ v(xarr.xcol.t0) v(xarr.xcol.t1) v(xarr.xcol.t2) v(xarr.xcol.t3) v(xarr.xcol.t4) v(xarr.xcol.t5) v(xarr.pc)
tran 5n 80u 0 20n

* floating diffusion and SF1, bright frame
meas tran fd_rst_b find v(fd) at=72.1u
meas tran fd_sig_b find v(fd) at=73.9u
meas tran sf1_rst_b find v(xarr.xcol.xpix.sample) at=72.1u
meas tran sf1_sig_b find v(xarr.xcol.xpix.sample) at=73.9u
meas tran fd_rst_d find v(fd) at=62.1u
meas tran fd_sig_d find v(fd) at=63.9u

* SF2 and the bus at SHR and SHS of each read row
meas tran g2_shr_b find v(xarr.xcol.xpix.c2) at=76.7u
meas tran g2_shs_b find v(xarr.xcol.xpix.c2) at=79.85u
meas tran col_shr_b find v(col) at=76.7u
meas tran col_shs_b find v(col) at=79.85u
meas tran out_shs_b find v(out) at=79.85u
meas tran vref_shs_b find v(vref) at=79.85u
meas tran out_shs_d find v(out) at=69.85u
meas tran vref_shs_d find v(vref) at=69.85u

* the deselected row after calibration: the offset left by the trim
meas tran out_desel find v(out) at=59.85u
meas tran vref_desel find v(vref) at=59.85u

* supply over the bright row, array_bias's share by column, calibration state at the read
meas tran idda_row avg i(vvdda) from=75u to=80u
meas tran idda_bias avg i(vvdda_bias) from=75u to=80u
* supply over the bright frame's global sample, while PC_EN is high (70 to 74.1 us): the column with its
* 1024 rows, every PC load conducting at once
meas tran idda_global avg i(vvdda) from=70u to=74.1u
meas tran cal_read find v(xarr.xcol.cal) at=59u
meas tran pc_reset_sample find v(xarr.pc) at=72u
meas tran pc_signal_sample find v(xarr.pc) at=74u
meas tran trim0 find v(xarr.xcol.t0) at=79u
meas tran trim1 find v(xarr.xcol.t1) at=79u
meas tran trim2 find v(xarr.xcol.t2) at=79u
meas tran trim3 find v(xarr.xcol.t3) at=79u
meas tran trim4 find v(xarr.xcol.t4) at=79u
meas tran trim5 find v(xarr.xcol.t5) at=79u

set wr_singlescale
set wr_vecnames
linearize v(out) v(col) v(vref) v(xarr.xcol.t0) v(xarr.xcol.t1) v(xarr.xcol.t2) v(xarr.xcol.t3) v(xarr.xcol.t4) v(xarr.xcol.t5)
wrdata read_wave.txt v(out) v(col) v(vref) v(xarr.xcol.t0) v(xarr.xcol.t1) v(xarr.xcol.t2) v(xarr.xcol.t3) v(xarr.xcol.t4) v(xarr.xcol.t5)
.endc
.end
