* linearity: seven frames over 0 to 0.6 V of floating-diffusion swing, one global sample and one row read each

.include ../spice/column.spice

.param qstep=0.36f rclk=1k

* supplies, settled
vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}
vbsup bsup 0 {vdd + 1}
ibias bsup ibias_pin 10u

* frame of 10 us: global sample, then the row read from 5 us
vrst rst_s 0 pulse({vdd} 0 1u 10n 10n 3.19u 10u)
rrst rst_s rst {rclk}
vpc pc_s 0 pulse(0 {vdd} 0 10n 10n 4.09u 10u)
rpc pc_s pc_en {rclk}
vs1 s1_s 0 pulse({vdd} 0 0 10n 10n 3.99u 10u)
rs1 s1_s s1_n {rclk}
vs2n s2n_s 0 pulse(0 {vdd} 2u 10n 10n 4.79u 10u)
rs2n s2n_s s2_n {rclk}
vs2 s2_s 0 pulse({vdd} 0 2u 10n 10n 4.79u 10u)
rs2 s2_s s2 {rclk}
vrs rs_s 0 pwl(0 {vdd} 10n 0 2.1u 0 2.11u {vdd} 5u {vdd} 5.01u 0 9.9u 0 9.91u {vdd} 10u {vdd} r=0)
rrs rs_s rs_n {rclk}
vphr phr_s 0 pulse(0 {vdd} 0 10n 10n 1.69u 5u)
rphr phr_s ph_rst {rclk}
vpha pha_s 0 pulse(0 {vdd} 1.8u 10n 10n 3.09u 5u)
rpha pha_s ph_amp {rclk}

* photodiode transfer, one step more charge each frame
ipd fd 0 pwl(0 0 2.2u 0 2.21u {0*qstep/1u} 3.2u {0*qstep/1u} 3.21u 0 12.2u 0 12.21u {1*qstep/1u} 13.2u {1*qstep/1u} 13.21u 0
+ 22.2u 0 22.21u {2*qstep/1u} 23.2u {2*qstep/1u} 23.21u 0 32.2u 0 32.21u {3*qstep/1u} 33.2u {3*qstep/1u} 33.21u 0 42.2u 0 42.21u {4*qstep/1u}
+ 43.2u {4*qstep/1u} 43.21u 0 52.2u 0 52.21u {5*qstep/1u} 53.2u {5*qstep/1u} 53.21u 0 62.2u 0 62.21u {6*qstep/1u} 63.2u {6*qstep/1u} 63.21u 0)

* trim code held at mid-range, comparator off
vcode5 trim_l5 0 {vddd}
vcode0 trim_l0 0 0
vcode1 trim_l1 0 0
vcode2 trim_l2 0 0
vcode3 trim_l3 0 0
vcode4 trim_l4 0 0
vcal cal_l 0 0
vaz cmp_az_l 0 0
vlatch cmp_latch_l 0 0

* the column, its 4 pF bus and the next stage's 1 pF
xcol vdda vddd 0 ibias_pin fd rst s1_n s2_n s2 pc_en rs_n col ph_rst ph_amp
+ trim_l0 trim_l1 trim_l2 trim_l3 trim_l4 trim_l5 cal_l cmp_az_l cmp_latch_l cmp_l out vref column
xbus col 0 sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7
xnext out 0 sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3

.control
set num_threads=1
save v(out) v(vref) v(fd)
tran 5n 70u 0 20n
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
meas tran fd_rst5 find v(fd) at=52.1u
meas tran fd_sig5 find v(fd) at=53.9u
meas tran out5 find v(out) at=59.85u
meas tran vref5 find v(vref) at=59.85u
meas tran fd_rst6 find v(fd) at=62.1u
meas tran fd_sig6 find v(fd) at=63.9u
meas tran out6 find v(out) at=69.85u
meas tran vref6 find v(vref) at=69.85u
.endc
.end
