* array: the global sample with every row against one row selected, the pc line with and without the other
* rows' gates, and two rows read in turn holding different frames

.include array_rows.spice

.param qbright=1.6f rows=1022 columns=1023 rclk=1k rline={rclk/1024} rjoin=1 rapart=1e12

* supplies, settled
vvdda vdda 0 {vdd}
vvdda_bias vdda_bias 0 {vdd}
vvdda_rest vdda_rest 0 {vdd}
vvddd vddd 0 {vddd}
vbsup bsup 0 {vdd + 1}
ibias bsup ibias_pin 10u

* frames, each a global sample and its read rows, by start time in us; the run starts from an operating point
* inside the first global sample with the pc line still off
* 0 dark, every row selected, no read
* 5 dark, only the first row selected, first row read at 10
* 15 dark, every row selected, first row read at 20
* 25 bright, only the first row selected, first row read at 30
* 35 bright, every row selected, both rows read at 40 and 45
* 50 second row bright and the rest dark, every row selected, both rows read at 55 and 60

* global clocks
* lines across the array are driven through 1 kohm for each column in parallel
vrst rst_s 0 pwl(0 {vdd} 1u {vdd} 1.01u 0 4.2u 0 4.21u {vdd} 6u {vdd} 6.01u 0 9.2u 0 9.21u {vdd}
+ 16u {vdd} 16.01u 0 19.2u 0 19.21u {vdd} 26u {vdd} 26.01u 0 29.2u 0 29.21u {vdd}
+ 36u {vdd} 36.01u 0 39.2u 0 39.21u {vdd} 51u {vdd} 51.01u 0 54.2u 0 54.21u {vdd})
rrst rst_s rst {rline}
vpc pc_s 0 pwl(0 0 10n 0 20n {vdd} 4.1u {vdd} 4.11u 0 5u 0 5.01u {vdd} 9.1u {vdd} 9.11u 0 15u 0 15.01u {vdd} 19.1u {vdd} 19.11u 0
+ 25u 0 25.01u {vdd} 29.1u {vdd} 29.11u 0 35u 0 35.01u {vdd} 39.1u {vdd} 39.11u 0 50u 0 50.01u {vdd} 54.1u {vdd} 54.11u 0)
rpc pc_s pc_en {rline}
vs1 s1_s 0 pwl(0 0 4u 0 4.01u {vdd} 5u {vdd} 5.01u 0 9u 0 9.01u {vdd} 15u {vdd} 15.01u 0 19u 0 19.01u {vdd}
+ 25u {vdd} 25.01u 0 29u 0 29.01u {vdd} 35u {vdd} 35.01u 0 39u 0 39.01u {vdd} 50u {vdd} 50.01u 0 54u 0 54.01u {vdd})
rs1 s1_s s1_n {rline}

* first row
vs2n s2n_s 0 pwl(0 0 2u 0 2.01u {vdd} 5u {vdd} 5.01u 0 7u 0 7.01u {vdd} 11.8u {vdd} 11.81u 0 17u 0 17.01u {vdd}
+ 21.8u {vdd} 21.81u 0 27u 0 27.01u {vdd} 31.8u {vdd} 31.81u 0 37u 0 37.01u {vdd} 41.8u {vdd} 41.81u 0
+ 52u 0 52.01u {vdd} 56.8u {vdd} 56.81u 0)
rs2n s2n_s s2_n {rline}
vs2 s2_s 0 pwl(0 {vdd} 2u {vdd} 2.01u 0 5u 0 5.01u {vdd} 7u {vdd} 7.01u 0 11.8u 0 11.81u {vdd} 17u {vdd} 17.01u 0
+ 21.8u 0 21.81u {vdd} 27u {vdd} 27.01u 0 31.8u 0 31.81u {vdd} 37u {vdd} 37.01u 0 41.8u 0 41.81u {vdd}
+ 52u {vdd} 52.01u 0 56.8u 0 56.81u {vdd})
rs2 s2_s s2 {rline}
vrs rs_s 0 pwl(0 0 4.2u 0 4.21u {vdd} 5u {vdd} 5.01u 0 9.2u 0 9.21u {vdd} 10u {vdd} 10.01u 0 14.9u 0 14.91u {vdd}
+ 15u {vdd} 15.01u 0 19.2u 0 19.21u {vdd} 20u {vdd} 20.01u 0 24.9u 0 24.91u {vdd}
+ 25u {vdd} 25.01u 0 29.2u 0 29.21u {vdd} 30u {vdd} 30.01u 0 34.9u 0 34.91u {vdd}
+ 35u {vdd} 35.01u 0 39.2u 0 39.21u {vdd} 40u {vdd} 40.01u 0 44.9u 0 44.91u {vdd}
+ 50u {vdd} 50.01u 0 54.2u 0 54.21u {vdd} 55u {vdd} 55.01u 0 59.9u 0 59.91u {vdd})
rrs rs_s rs_n {rline}

* second row
vtwo_s2n two_s2n_s 0 pwl(0 0 2u 0 2.01u {vdd} 5u {vdd} 5.01u 0 7u 0 7.01u {vdd} 15u {vdd} 15.01u 0 17u 0 17.01u {vdd}
+ 25u {vdd} 25.01u 0 27u 0 27.01u {vdd} 35u {vdd} 35.01u 0 37u 0 37.01u {vdd} 46.8u {vdd} 46.81u 0
+ 52u 0 52.01u {vdd} 61.8u {vdd} 61.81u 0)
rtwo_s2n two_s2n_s two_s2_n {rline}
vtwo_s2 two_s2_s 0 pwl(0 {vdd} 2u {vdd} 2.01u 0 5u 0 5.01u {vdd} 7u {vdd} 7.01u 0 15u 0 15.01u {vdd} 17u {vdd} 17.01u 0
+ 25u 0 25.01u {vdd} 27u {vdd} 27.01u 0 35u 0 35.01u {vdd} 37u {vdd} 37.01u 0 46.8u 0 46.81u {vdd}
+ 52u {vdd} 52.01u 0 61.8u 0 61.81u {vdd})
rtwo_s2 two_s2_s two_s2 {rline}
vtwo_rs two_rs_s 0 pwl(0 0 4.2u 0 4.21u {vdd} 15u {vdd} 15.01u 0 19.2u 0 19.21u {vdd}
+ 35u {vdd} 35.01u 0 39.2u 0 39.21u {vdd} 45u {vdd} 45.01u 0 49.9u 0 49.91u {vdd}
+ 50u {vdd} 50.01u 0 54.2u 0 54.21u {vdd} 60u {vdd} 60.01u 0 64.9u 0 64.91u {vdd})
rtwo_rs two_rs_s two_rs_n {rline}

* the other rows
vrows_s2n rows_s2n_s 0 pwl(0 0 2u 0 2.01u {vdd} 5u {vdd} 5.01u 0 7u 0 7.01u {vdd} 15u {vdd} 15.01u 0 17u 0 17.01u {vdd}
+ 25u {vdd} 25.01u 0 27u 0 27.01u {vdd} 35u {vdd} 35.01u 0 37u 0 37.01u {vdd} 50u {vdd} 50.01u 0 52u 0 52.01u {vdd})
rrows_s2n rows_s2n_s rows_s2_n {rline}
vrows_s2 rows_s2_s 0 pwl(0 {vdd} 2u {vdd} 2.01u 0 5u 0 5.01u {vdd} 7u {vdd} 7.01u 0 15u 0 15.01u {vdd} 17u {vdd} 17.01u 0
+ 25u 0 25.01u {vdd} 27u {vdd} 27.01u 0 35u 0 35.01u {vdd} 37u {vdd} 37.01u 0 50u 0 50.01u {vdd} 52u {vdd} 52.01u 0)
rrows_s2 rows_s2_s rows_s2 {rline}
vrows_rs rows_rs_s 0 pwl(0 0 4.2u 0 4.21u {vdd} 15u {vdd} 15.01u 0 19.2u 0 19.21u {vdd}
+ 35u {vdd} 35.01u 0 39.2u 0 39.21u {vdd} 50u {vdd} 50.01u 0 54.2u 0 54.21u {vdd})
rrows_rs rows_rs_s rows_rs_n {rline}

* column clocks, the stage held in reset through each global sample
vphr phr_s 0 pwl(0 {vdd} 11.7u {vdd} 11.71u 0 15u 0 15.01u {vdd} 21.7u {vdd} 21.71u 0 25u 0 25.01u {vdd}
+ 31.7u {vdd} 31.71u 0 35u 0 35.01u {vdd} 41.7u {vdd} 41.71u 0 45u 0 45.01u {vdd} 46.7u {vdd} 46.71u 0
+ 50u 0 50.01u {vdd} 56.7u {vdd} 56.71u 0 60u 0 60.01u {vdd} 61.7u {vdd} 61.71u 0)
rphr phr_s ph_rst {rline}
vpha pha_s 0 pwl(0 0 11.8u 0 11.81u {vdd} 14.9u {vdd} 14.91u 0 21.8u 0 21.81u {vdd} 24.9u {vdd} 24.91u 0
+ 31.8u 0 31.81u {vdd} 34.9u {vdd} 34.91u 0 41.8u 0 41.81u {vdd} 44.9u {vdd} 44.91u 0 46.8u 0 46.81u {vdd}
+ 49.9u {vdd} 49.91u 0 56.8u 0 56.81u {vdd} 59.9u {vdd} 59.91u 0 61.8u 0 61.81u {vdd} 64.9u {vdd} 64.91u 0)
rpha pha_s ph_amp {rline}

* photodiode transfers, 2.2 to 3.2 us into each global sample; the other columns hold the same image
ipd fd 0 pwl(0 0 27.2u 0 27.21u {qbright/1u} 28.2u {qbright/1u} 28.21u 0
+ 37.2u 0 37.21u {qbright/1u} 38.2u {qbright/1u} 38.21u 0)
ipd_two fd_two 0 pwl(0 0 27.2u 0 27.21u {qbright/1u} 28.2u {qbright/1u} 28.21u 0
+ 37.2u 0 37.21u {qbright/1u} 38.2u {qbright/1u} 38.21u 0 52.2u 0 52.21u {qbright/1u} 53.2u {qbright/1u} 53.21u 0)
ipd_rows fd_rows 0 pwl(0 0 27.2u 0 27.21u {rows*qbright/1u} 28.2u {rows*qbright/1u} 28.21u 0
+ 37.2u 0 37.21u {rows*qbright/1u} 38.2u {rows*qbright/1u} 38.21u 0)
ipd_rest fd_rest 0 pwl(0 0 27.2u 0 27.21u {columns*qbright/1u} 28.2u {columns*qbright/1u} 28.21u 0
+ 37.2u 0 37.21u {columns*qbright/1u} 38.2u {columns*qbright/1u} 38.21u 0)
ipd_rest_two fd_rest_two 0 pwl(0 0 27.2u 0 27.21u {columns*qbright/1u} 28.2u {columns*qbright/1u} 28.21u 0
+ 37.2u 0 37.21u {columns*qbright/1u} 38.2u {columns*qbright/1u} 38.21u 0 52.2u 0 52.21u {columns*qbright/1u}
+ 53.2u {columns*qbright/1u} 53.21u 0)

* trim code held at mid-range, comparators off
vcode5 trim_l5 0 {vddd}
vcode0 trim_l0 0 0
vcode1 trim_l1 0 0
vcode2 trim_l2 0 0
vcode3 trim_l3 0 0
vcode4 trim_l4 0 0
vcal cal_l 0 0
vaz cmp_az_l 0 0
vlatch cmp_latch_l 0 0

* the other rows' pc gates join the line through rjoin, or sit at ground through rapart
rrows_join pc rows_pc {rjoin}
rrows_apart rows_pc 0 {rapart}

xarr vdda vdda_bias vdda_rest vddd 0 ibias_pin fd fd_two fd_rows fd_rest fd_rest_two rst s1_n pc_en pc rows_pc
+ s2_n s2 rs_n two_s2_n two_s2 two_rs_n rows_s2_n rows_s2 rows_rs_n ph_rst ph_amp
+ trim_l0 trim_l1 trim_l2 trim_l3 trim_l4 trim_l5 cal_l cmp_az_l cmp_latch_l cmp_l out col vref
+ trim_l0 trim_l1 trim_l2 trim_l3 trim_l4 trim_l5 cal_l cmp_az_l cmp_latch_l array_rows rows={rows} columns={columns}

.control
set num_threads=1
save v(out) v(vref) v(fd) v(col) v(pc) v(xarr.xcol.xpix.sample) v(xarr.xcol.xpix.c2)
tran 5n 65u 0 20n

* every read at SHS
meas tran out_one_dark find v(out) at=14.85u
meas tran vref_one_dark find v(vref) at=14.85u
meas tran out_all_dark find v(out) at=24.85u
meas tran vref_all_dark find v(vref) at=24.85u
meas tran out_one_bright find v(out) at=34.85u
meas tran vref_one_bright find v(vref) at=34.85u
meas tran out_all_bright find v(out) at=44.85u
meas tran vref_all_bright find v(vref) at=44.85u
meas tran out_all_bright_two find v(out) at=49.85u
meas tran vref_all_bright_two find v(vref) at=49.85u
meas tran out_mixed find v(out) at=59.85u
meas tran vref_mixed find v(vref) at=59.85u
meas tran out_mixed_two find v(out) at=64.85u
meas tran vref_mixed_two find v(vref) at=64.85u

* follower gains of the bright frame with every row selected
meas tran fd_rst find v(fd) at=37.1u
meas tran fd_sig find v(fd) at=38.9u
meas tran sf1_rst find v(xarr.xcol.xpix.sample) at=37.1u
meas tran sf1_sig find v(xarr.xcol.xpix.sample) at=38.9u
meas tran g2_shr find v(xarr.xcol.xpix.c2) at=41.7u
meas tran g2_shs find v(xarr.xcol.xpix.c2) at=44.85u
meas tran col_shr find v(col) at=41.7u
meas tran col_shs find v(col) at=44.85u

* pc just before the reset and signal samples of the bright frames
meas tran pc_reset_one find v(pc) at=26.99u
meas tran pc_signal_one find v(pc) at=28.99u
meas tran pc_reset_all find v(pc) at=36.99u
meas tran pc_signal_all find v(pc) at=38.99u

* the same first frames with the other rows' pc gates off the line
alterparam rjoin=1e12
alterparam rapart=1k
reset
tran 5n 35u 0 20n
meas tran out_alone_dark find v(out) at=14.85u
meas tran vref_alone_dark find v(vref) at=14.85u
meas tran out_alone_bright find v(out) at=34.85u
meas tran vref_alone_bright find v(vref) at=34.85u
meas tran pc_reset_alone find v(pc) at=26.99u
meas tran pc_signal_alone find v(pc) at=28.99u
.endc
.end
