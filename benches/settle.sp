* settle: a full-scale row read at SHS, against the same row with its reset and amplify phases both 20 us longer

.include array.spice

.param tlong=0 qfull=2.15f rows=1023 columns=1023 rclk=1k rline={rclk/1024}

* supplies, settled
vvdda vdda 0 {vdd}
vvdda_bias vdda_bias 0 {vdd}
vvdda_rest vdda_rest 0 {vdd}
vvddd vddd 0 {vddd}
vbsup bsup 0 {vdd + 1}
ibias bsup ibias_pin 10u

* global sample, 0 to 5 us, a full-scale transfer in every pixel
* lines across the array are driven through 1 kohm for each column in parallel
vrst rst_s 0 pwl(0 {vdd} 1u {vdd} 1.01u 0 4.2u 0 4.21u {vdd})
rrst rst_s rst {rline}
vpc pc_s 0 pwl(0 0 10n {vdd} 4.1u {vdd} 4.11u 0)
rpc pc_s pc_en {rline}
vs1 s1_s 0 pwl(0 0 4u 0 4.01u {vdd})
rs1 s1_s s1_n {rline}
ipd fd 0 pwl(0 0 2.2u 0 2.21u {qfull/1u} 3.2u {qfull/1u} 3.21u 0)
ipd_rows fd_rows 0 pwl(0 0 2.2u 0 2.21u {rows*qfull/1u} 3.2u {rows*qfull/1u} 3.21u 0)
ipd_rest fd_rest 0 pwl(0 0 2.2u 0 2.21u {columns*qfull/1u} 3.2u {columns*qfull/1u} 3.21u 0)

* the other rows: the global sample only
vrows_s2n rows_s2n_s 0 pwl(0 0 2u 0 2.01u {vdd})
rrows_s2n rows_s2n_s rows_s2_n {rline}
vrows_s2 rows_s2_s 0 pwl(0 {vdd} 2u {vdd} 2.01u 0)
rrows_s2 rows_s2_s rows_s2 {rline}
vrows_rs rows_rs_s 0 pwl(0 0 4.2u 0 4.21u {vdd})
rrows_rs rows_rs_s rows_rs_n {rline}

* the measured row from 5 us; tlong lengthens its reset phase and its amplify phase
vs2n s2n_s 0 pwl(0 0 2u 0 2.01u {vdd} {6.8u+tlong} {vdd} {6.81u+tlong} 0)
rs2n s2n_s s2_n {rline}
vs2 s2_s 0 pwl(0 {vdd} 2u {vdd} 2.01u 0 {6.8u+tlong} 0 {6.81u+tlong} {vdd})
rs2 s2_s s2 {rline}
vrs rs_s 0 pwl(0 0 4.2u 0 4.21u {vdd} 5u {vdd} 5.01u 0 {9.9u+2*tlong} 0 {9.91u+2*tlong} {vdd})
rrs rs_s rs_n {rline}
vphr phr_s 0 pwl(0 {vdd} {6.69u+tlong} {vdd} {6.7u+tlong} 0)
rphr phr_s ph_rst {rline}
vpha pha_s 0 pwl(0 0 {6.8u+tlong} 0 {6.81u+tlong} {vdd} {9.9u+2*tlong} {vdd} {9.91u+2*tlong} 0)
rpha pha_s ph_amp {rline}

* trim code held at mid-range in every column, comparators off
vcode5 trim_l5 0 {vddd}
vcode0 trim_l0 0 0
vcode1 trim_l1 0 0
vcode2 trim_l2 0 0
vcode3 trim_l3 0 0
vcode4 trim_l4 0 0
vcal cal_l 0 0
vaz cmp_az_l 0 0
vlatch cmp_latch_l 0 0

* the column in its array, the other columns at the same code
xarr vdda vdda_bias vdda_rest vddd 0 ibias_pin fd fd_rows fd_rest rst s1_n pc_en s2_n s2 rs_n rows_s2_n rows_s2 rows_rs_n
+ ph_rst ph_amp trim_l0 trim_l1 trim_l2 trim_l3 trim_l4 trim_l5 cal_l cmp_az_l cmp_latch_l cmp_l out col vref
+ trim_l0 trim_l1 trim_l2 trim_l3 trim_l4 trim_l5 cal_l cmp_az_l cmp_latch_l array

.control
set num_threads=1
save v(out) v(vref) v(fd)
tran 5n 10u 0 20n
meas tran fd_rst find v(fd) at=2.1u
meas tran fd_sig find v(fd) at=3.9u
meas tran out_row find v(out) at=9.85u
meas tran vref_row find v(vref) at=9.85u
alterparam tlong=20u
reset
tran 5n 50u 0 20n
meas tran out_long find v(out) at=49.85u
meas tran vref_long find v(vref) at=49.85u
.endc
.end
