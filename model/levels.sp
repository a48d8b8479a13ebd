* model levels: the column in its array at five levels from dark to 0.6 V of floating-diffusion swing

.include ../benches/array.spice

.param qstep=0.36f rows=1023 columns=1023 rclk=1k rline={rclk/1024}

* supplies, settled
vvdda vdda 0 {vdd}
vvdda_bias vdda_bias 0 {vdd}
vvdda_rest vdda_rest 0 {vdd}
vvddd vddd 0 {vddd}
vbsup bsup 0 {vdd + 1}
ibias bsup ibias_pin 10u

* frame of 10 us: global sample, then the row read from 5 us; the column stage held in reset through the global sample
* lines across the array are driven through 1 kohm for each column in parallel
vrst rst_s 0 pulse({vdd} 0 1u 10n 10n 3.19u 10u)
rrst rst_s rst {rline}
vpc pc_s 0 pulse(0 {vdd} 0 10n 10n 4.09u 10u)
rpc pc_s pc_en {rline}
vs1 s1_s 0 pulse({vdd} 0 0 10n 10n 3.99u 10u)
rs1 s1_s s1_n {rline}
vs2n s2n_s 0 pulse(0 {vdd} 2u 10n 10n 4.79u 10u)
rs2n s2n_s s2_n {rline}
vs2 s2_s 0 pulse({vdd} 0 2u 10n 10n 4.79u 10u)
rs2 s2_s s2 {rline}
vrs rs_s 0 pwl(0 {vdd} 10n 0 4.2u 0 4.21u {vdd} 5u {vdd} 5.01u 0 9.9u 0 9.91u {vdd} 10u {vdd} r=0)
rrs rs_s rs_n {rline}

* the other rows: the global sample only
vrows_s2n rows_s2n_s 0 pulse({vdd} 0 0 10n 10n 1.99u 10u)
rrows_s2n rows_s2n_s rows_s2_n {rline}
vrows_s2 rows_s2_s 0 pulse(0 {vdd} 0 10n 10n 1.99u 10u)
rrows_s2 rows_s2_s rows_s2 {rline}
vrows_rs rows_rs_s 0 pulse({vdd} 0 0 10n 10n 4.19u 10u)
rrows_rs rows_rs_s rows_rs_n {rline}
vphr phr_s 0 pulse(0 {vdd} 0 10n 10n 6.68u 10u)
rphr phr_s ph_rst {rline}
vpha pha_s 0 pulse(0 {vdd} 6.8u 10n 10n 3.09u 10u)
rpha pha_s ph_amp {rline}

* photodiode transfer at 0, 0.15, 0.3, 0.45 and 0.6 V of swing, the same image in every pixel
ipd fd 0 pwl(0 0 2.2u 0 2.21u {0*qstep/1u} 3.2u {0*qstep/1u} 3.21u 0 12.2u 0 12.21u {1.5*qstep/1u} 13.2u {1.5*qstep/1u} 13.21u 0 22.2u 0 22.21u {3*qstep/1u} 23.2u {3*qstep/1u} 23.21u 0 32.2u 0 32.21u {4.5*qstep/1u} 33.2u {4.5*qstep/1u} 33.21u 0 42.2u 0 42.21u {6*qstep/1u} 43.2u {6*qstep/1u} 43.21u 0)
ipd_rows fd_rows 0 pwl(0 0 2.2u 0 2.21u {0*rows*qstep/1u} 3.2u {0*rows*qstep/1u} 3.21u 0 12.2u 0 12.21u {1.5*rows*qstep/1u} 13.2u {1.5*rows*qstep/1u} 13.21u 0 22.2u 0 22.21u {3*rows*qstep/1u} 23.2u {3*rows*qstep/1u} 23.21u 0 32.2u 0 32.21u {4.5*rows*qstep/1u} 33.2u {4.5*rows*qstep/1u} 33.21u 0 42.2u 0 42.21u {6*rows*qstep/1u} 43.2u {6*rows*qstep/1u} 43.21u 0)
ipd_rest fd_rest 0 pwl(0 0 2.2u 0 2.21u {0*columns*qstep/1u} 3.2u {0*columns*qstep/1u} 3.21u 0 12.2u 0 12.21u {1.5*columns*qstep/1u} 13.2u {1.5*columns*qstep/1u} 13.21u 0 22.2u 0 22.21u {3*columns*qstep/1u} 23.2u {3*columns*qstep/1u} 23.21u 0 32.2u 0 32.21u {4.5*columns*qstep/1u} 33.2u {4.5*columns*qstep/1u} 33.21u 0 42.2u 0 42.21u {6*columns*qstep/1u} 43.2u {6*columns*qstep/1u} 43.21u 0)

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
tran 5n 50u 0 20n
meas tran fd_rst0 find v(fd) at=2.1u
meas tran fd_sig0 find v(fd) at=3.9u
meas tran out0 find v(out) at=9.85u
meas tran vref0 find v(vref) at=9.85u
meas tran fd_rst1 find v(fd) at=12.1u
meas tran fd_sig1 find v(fd) at=13.9u
meas tran out1 find v(out) at=19.85u
meas tran vref1 find v(vref) at=19.85u
meas tran fd_rst2 find v(fd) at=22.1u
meas tran fd_sig2 find v(fd) at=23.9u
meas tran out2 find v(out) at=29.85u
meas tran vref2 find v(vref) at=29.85u
meas tran fd_rst3 find v(fd) at=32.1u
meas tran fd_sig3 find v(fd) at=33.9u
meas tran out3 find v(out) at=39.85u
meas tran vref3 find v(vref) at=39.85u
meas tran fd_rst4 find v(fd) at=42.1u
meas tran fd_sig4 find v(fd) at=43.9u
meas tran out4 find v(out) at=49.85u
meas tran vref4 find v(vref) at=49.85u
.endc
.end
