* crosstalk: one column's dark and full-scale reads with the other 1023 columns all dark, all bright, all at code 0
* and all at code 63, and the same reads with the column alone on the shared lines

.include array.spice

.param others=1023 rows=1023 code=63 rest_code=32 qrest=0 qfull=2.15f rclk=1k rline={rclk/1024}
.param tg1=1u tp1=6u tr1=11u tg2=16u tp2=21u tr2=26u

* supplies, settled; the other columns on their own source
vvdda vdda_s 0 {vdd}
rvdda vdda_s vdda 1
vvdda_bias vdda_bias_s 0 {vdd}
rvdda_bias vdda_bias_s vdda_bias 1
vvdda_rest vdda_rest_s 0 {vdd}
rvdda_rest vdda_rest_s vdda_rest 0.001
vvddd vddd_s 0 {vddd}
rvddd vddd_s vddd 1
vbsup bsup 0 {vdd + 1}
ibias bsup ibias_pin 10u

* two frames, each a global sample, a deselected row with the column clocks running and the read row
* lines across the array are driven through 1 kohm for each column in parallel, so that their edges do not
* depend on how many columns the bench holds
vrst rst_s 0 pwl(0 {vdd} {tg1+1u} {vdd} {tg1+1.01u} 0 {tg1+4.2u} 0 {tg1+4.21u} {vdd}
+ {tg2+1u} {vdd} {tg2+1.01u} 0 {tg2+4.2u} 0 {tg2+4.21u} {vdd})
rrst rst_s rst {rline}
vpc pc_s 0 pwl(0 0 {tg1} 0 {tg1+10n} {vdd} {tg1+4.1u} {vdd} {tg1+4.11u} 0
+ {tg2} 0 {tg2+10n} {vdd} {tg2+4.1u} {vdd} {tg2+4.11u} 0)
rpc pc_s pc_en {rline}
vs1 s1_s 0 pwl(0 {vdd} {tg1} {vdd} {tg1+10n} 0 {tg1+4u} 0 {tg1+4.01u} {vdd}
+ {tg2} {vdd} {tg2+10n} 0 {tg2+4u} 0 {tg2+4.01u} {vdd})
rs1 s1_s s1_n {rline}

* row lines of the read row
vs2n s2n_s 0 pwl(0 {vdd} {tg1} {vdd} {tg1+10n} 0 {tg1+2u} 0 {tg1+2.01u} {vdd} {tr1+1.8u} {vdd} {tr1+1.81u} 0
+ {tg2+2u} 0 {tg2+2.01u} {vdd} {tr2+1.8u} {vdd} {tr2+1.81u} 0)
rs2n s2n_s s2_n {rline}
vs2 s2_s 0 pwl(0 0 {tg1} 0 {tg1+10n} {vdd} {tg1+2u} {vdd} {tg1+2.01u} 0 {tr1+1.8u} 0 {tr1+1.81u} {vdd}
+ {tg2+2u} {vdd} {tg2+2.01u} 0 {tr2+1.8u} 0 {tr2+1.81u} {vdd})
rs2 s2_s s2 {rline}
vrs rs_s 0 pwl(0 {vdd} {tg1} {vdd} {tg1+10n} 0 {tg1+4.2u} 0 {tg1+4.21u} {vdd} {tr1} {vdd} {tr1+10n} 0 {tr1+4.9u} 0 {tr1+4.91u} {vdd}
+ {tg2} {vdd} {tg2+10n} 0 {tg2+4.2u} 0 {tg2+4.21u} {vdd} {tr2} {vdd} {tr2+10n} 0 {tr2+4.9u} 0 {tr2+4.91u} {vdd})
rrs rs_s rs_n {rline}

* row lines of the other rows, the global sample only
vrows_s2n rows_s2n_s 0 pwl(0 {vdd} {tg1} {vdd} {tg1+10n} 0 {tg1+2u} 0 {tg1+2.01u} {vdd}
+ {tg2} {vdd} {tg2+10n} 0 {tg2+2u} 0 {tg2+2.01u} {vdd})
rrows_s2n rows_s2n_s rows_s2_n {rline}
vrows_s2 rows_s2_s 0 pwl(0 0 {tg1} 0 {tg1+10n} {vdd} {tg1+2u} {vdd} {tg1+2.01u} 0
+ {tg2} 0 {tg2+10n} {vdd} {tg2+2u} {vdd} {tg2+2.01u} 0)
rrows_s2 rows_s2_s rows_s2 {rline}
vrows_rs rows_rs_s 0 pwl(0 {vdd} {tg1} {vdd} {tg1+10n} 0 {tg1+4.2u} 0 {tg1+4.21u} {vdd}
+ {tg2} {vdd} {tg2+10n} 0 {tg2+4.2u} 0 {tg2+4.21u} {vdd})
rrows_rs rows_rs_s rows_rs_n {rline}

* column clocks, in reset through each global sample
vphr phr_s 0 pwl(0 {vdd} {tp1+1.69u} {vdd} {tp1+1.7u} 0 {tr1} 0 {tr1+10n} {vdd} {tr1+1.69u} {vdd} {tr1+1.7u} 0
+ {tg2} 0 {tg2+10n} {vdd} {tp2+1.69u} {vdd} {tp2+1.7u} 0 {tr2} 0 {tr2+10n} {vdd} {tr2+1.69u} {vdd} {tr2+1.7u} 0)
rphr phr_s ph_rst {rline}
vpha pha_s 0 pwl(0 0 {tp1+1.8u} 0 {tp1+1.81u} {vdd} {tp1+4.9u} {vdd} {tp1+4.91u} 0 {tr1+1.8u} 0 {tr1+1.81u} {vdd}
+ {tr1+4.9u} {vdd} {tr1+4.91u} 0 {tp2+1.8u} 0 {tp2+1.81u} {vdd} {tp2+4.9u} {vdd} {tp2+4.91u} 0
+ {tr2+1.8u} 0 {tr2+1.81u} {vdd} {tr2+4.9u} {vdd} {tr2+4.91u} 0)
rpha pha_s ph_amp {rline}

* a dark then a full-scale frame in the column under test and its rows; the other columns keep one image
ipd fd 0 pwl(0 0 {tg2+2.2u} 0 {tg2+2.21u} {qfull/1u} {tg2+3.2u} {qfull/1u} {tg2+3.21u} 0)
ipd_rows fd_rows 0 pwl(0 0 {tg2+2.2u} 0 {tg2+2.21u} {rows*qfull/1u} {tg2+3.2u} {rows*qfull/1u} {tg2+3.21u} 0)
ipd_rest fd_rest 0 pwl(0 0 {tg1+2.2u} 0 {tg1+2.21u} {others*qrest/1u} {tg1+3.2u} {others*qrest/1u} {tg1+3.21u} 0
+ {tg2+2.2u} 0 {tg2+2.21u} {others*qrest/1u} {tg2+3.2u} {others*qrest/1u} {tg2+3.21u} 0)

* trim codes held through the logic's output resistance, comparators off
vt0 t0_s 0 {vddd*(floor(code/1) - 2*floor(code/2))}
vt1 t1_s 0 {vddd*(floor(code/2) - 2*floor(code/4))}
vt2 t2_s 0 {vddd*(floor(code/4) - 2*floor(code/8))}
vt3 t3_s 0 {vddd*(floor(code/8) - 2*floor(code/16))}
vt4 t4_s 0 {vddd*(floor(code/16) - 2*floor(code/32))}
vt5 t5_s 0 {vddd*(floor(code/32) - 2*floor(code/64))}
rt0 t0_s trim_l0 {rclk}
rt1 t1_s trim_l1 {rclk}
rt2 t2_s trim_l2 {rclk}
rt3 t3_s trim_l3 {rclk}
rt4 t4_s trim_l4 {rclk}
rt5 t5_s trim_l5 {rclk}
vrt0 rt0_s 0 {vddd*(floor(rest_code/1) - 2*floor(rest_code/2))}
vrt1 rt1_s 0 {vddd*(floor(rest_code/2) - 2*floor(rest_code/4))}
vrt2 rt2_s 0 {vddd*(floor(rest_code/4) - 2*floor(rest_code/8))}
vrt3 rt3_s 0 {vddd*(floor(rest_code/8) - 2*floor(rest_code/16))}
vrt4 rt4_s 0 {vddd*(floor(rest_code/16) - 2*floor(rest_code/32))}
vrt5 rt5_s 0 {vddd*(floor(rest_code/32) - 2*floor(rest_code/64))}
rrt0 rt0_s rest_trim_l0 {rclk}
rrt1 rt1_s rest_trim_l1 {rclk}
rrt2 rt2_s rest_trim_l2 {rclk}
rrt3 rt3_s rest_trim_l3 {rclk}
rrt4 rt4_s rest_trim_l4 {rclk}
rrt5 rt5_s rest_trim_l5 {rclk}
vcal cal_s 0 0
rcal cal_s cal_l {rclk}
vaz az_s 0 0
raz az_s cmp_az_l {rclk}
vlatch latch_s 0 0
rlatch latch_s cmp_latch_l {rclk}
vrest_cal rest_cal_s 0 0
rrest_cal rest_cal_s rest_cal_l {rclk}
vrest_az rest_az_s 0 0
rrest_az rest_az_s rest_az_l {rclk}
vrest_latch rest_latch_s 0 0
rrest_latch rest_latch_s rest_latch_l {rclk}

* the column in its array
xarr vdda vdda_bias vdda_rest vddd 0 ibias_pin fd fd_rows fd_rest rst s1_n pc_en s2_n s2 rs_n rows_s2_n rows_s2 rows_rs_n
+ ph_rst ph_amp trim_l0 trim_l1 trim_l2 trim_l3 trim_l4 trim_l5 cal_l cmp_az_l cmp_latch_l cmp_l out col vref
+ rest_trim_l0 rest_trim_l1 rest_trim_l2 rest_trim_l3 rest_trim_l4 rest_trim_l5 rest_cal_l rest_az_l rest_latch_l array
+ rows={rows} columns={others}

.control
set num_threads=1
save v(out) v(vref) v(col) v(fd) v(xarr.xcol.xpix.sample) v(xarr.xcol.xpix.c2) v(xarr.vth) v(xarr.vtm) v(xarr.vtl)

* SHS of the dark and full-scale reads at 15.85 and 30.85 us

* alone, with the follower gains for full scale
* the other columns are scaled to a millionth of one column rather than removed, because copies=0 is no
* device and any .if in a deck with the kit's model files stops ngspice on their parameters
alterparam others=1e-6
reset
tran 5n 30.9u 0 20n
meas tran out_alone_d find v(out) at=15.85u
meas tran vref_alone_d find v(vref) at=15.85u
meas tran out_alone_b find v(out) at=30.85u
meas tran vref_alone_b find v(vref) at=30.85u
meas tran fd_rst find v(fd) at=18.1u
meas tran fd_sig find v(fd) at=19.9u
meas tran sf1_rst find v(xarr.xcol.xpix.sample) at=18.1u
meas tran sf1_sig find v(xarr.xcol.xpix.sample) at=19.9u
meas tran g2_shr find v(xarr.xcol.xpix.c2) at=27.7u
meas tran g2_shs find v(xarr.xcol.xpix.c2) at=30.85u
meas tran col_shr find v(col) at=27.7u
meas tran col_shs find v(col) at=30.85u
meas tran vth_shs find v(xarr.vth) at=30.85u
meas tran vtm_shs find v(xarr.vtm) at=30.85u
meas tran vtl_shs find v(xarr.vtl) at=30.85u

* the other columns all dark, at mid code
alterparam others=1023
alterparam qrest=0
alterparam rest_code=32
reset
tran 5n 30.9u 0 20n
meas tran out_dark_d find v(out) at=15.85u
meas tran vref_dark_d find v(vref) at=15.85u
meas tran out_dark_b find v(out) at=30.85u
meas tran vref_dark_b find v(vref) at=30.85u

* all bright
alterparam qrest=2.15f
reset
tran 5n 30.9u 0 20n
meas tran out_bright_d find v(out) at=15.85u
meas tran vref_bright_d find v(vref) at=15.85u
meas tran out_bright_b find v(out) at=30.85u
meas tran vref_bright_b find v(vref) at=30.85u

* all dark at code 0, then at code 63
alterparam qrest=0
alterparam rest_code=0
reset
tran 5n 30.9u 0 20n
meas tran out_code0_d find v(out) at=15.85u
meas tran vref_code0_d find v(vref) at=15.85u
meas tran out_code0_b find v(out) at=30.85u
meas tran vref_code0_b find v(vref) at=30.85u

alterparam rest_code=63
reset
tran 5n 30.9u 0 20n
meas tran out_code63_d find v(out) at=15.85u
meas tran vref_code63_d find v(vref) at=15.85u
meas tran out_code63_b find v(out) at=30.85u
meas tran vref_code63_b find v(vref) at=30.85u

* lsb: the dark read alone at code 0 against code 63
alterparam others=1e-6
alterparam code=0
reset
tran 5n 15.9u 0 20n
meas tran out_lsb_d find v(out) at=15.85u
meas tran vref_lsb_d find v(vref) at=15.85u
rusage totaltime
.endc
.end
