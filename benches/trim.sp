* trim: power-up calibration by col_cal, then one deselected row with the code held

.include ../spice/column.spice
.include ../spice/dbuf.spice

.param tramp=2u trelease=2u rclk=1k
.param tfirst=25u tcheck=55u tend=60u

* supplies and bias current
vvdda vdda_s 0 pwl(0 0 {tramp} {vdd})
rvdda vdda_s vdda 1
vvddd vddd_s 0 pwl(0 0 {tramp} {vddd})
rvddd vddd_s vddd 1
vbsup bsup 0 {vdd + 1}
ibias bsup ibias_pin pwl(0 0 {tramp} 10u)

* pixel held in reset with its row deselected
vrst rst_s 0 pwl(0 0 {tramp} {vdd})
rrst rst_s rst {rclk}
vpc pc_s 0 0
rpc pc_s pc_en {rclk}
vs1 s1_s 0 pwl(0 0 {tramp} {vdd})
rs1 s1_s s1_n {rclk}
vs2n s2n_s 0 pwl(0 0 {tramp} {vdd})
rs2n s2n_s s2_n {rclk}
vs2 s2_s 0 0
rs2 s2_s s2 {rclk}
vrs rs_s 0 pwl(0 0 {tramp} {vdd})
rrs rs_s rs_n {rclk}

* column clocks on the 5 us row grid from 5 us
vphr phr_s 0 pulse(0 {vdd} 5u 10n 10n 1.69u 5u)
rphr phr_s ph_rst {rclk}
vpha pha_s 0 pulse(0 {vdd} 6.8u 10n 10n 3.09u 5u)
rpha pha_s ph_amp {rclk}
vfd fd_s 0 0
ipd fd 0 0

* calibration logic in co-simulation, reaching the column through VDDD buffers
vrstn rstn_s 0 pwl(0 0 {trelease} 0 {trelease+10n} {vddd})
ain [rstn_s cmp_l] [rstn_d cmp_d] tologic
.model tologic adc_bridge(in_low={0.3*vddd} in_high={0.7*vddd} rise_delay=1n fall_delay=1n)
acal [rstn_d cmp_d] [t5_d t4_d t3_d t2_d t1_d t0_d cal_d az_d latch_d row_d] colcal
.model colcal d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/col_cal_harness.vvp"]
aout [t5_d t4_d t3_d t2_d t1_d t0_d cal_d az_d latch_d] [t5_b t4_b t3_b t2_b t1_b t0_b cal_b az_b latch_b] fromlogic
.model fromlogic dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=10n t_fall=10n)
xb0 vddd 0 t0_b trim_l0 dbuf
xb1 vddd 0 t1_b trim_l1 dbuf
xb2 vddd 0 t2_b trim_l2 dbuf
xb3 vddd 0 t3_b trim_l3 dbuf
xb4 vddd 0 t4_b trim_l4 dbuf
xb5 vddd 0 t5_b trim_l5 dbuf
xbcal vddd 0 cal_b cal_l dbuf
xbaz vddd 0 az_b cmp_az_l dbuf
xblatch vddd 0 latch_b cmp_latch_l dbuf

* the column, its 4 pF bus and the next stage's 1 pF
xcol vdda vddd 0 ibias_pin fd rst s1_n s2_n s2 pc_en rs_n col ph_rst ph_amp
+ trim_l0 trim_l1 trim_l2 trim_l3 trim_l4 trim_l5 cal_l cmp_az_l cmp_latch_l cmp_l out vref column
xbus col 0 sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7
xnext out 0 sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3

.control
set num_threads=1
save v(out) v(vref) v(xcol.vtm) v(xcol.cal) v(xcol.t0) v(xcol.t1) v(xcol.t2) v(xcol.t3) v(xcol.t4) v(xcol.t5)
tran 5n 60u 0 20n

* OUT - VREF at SHS of the six decision rows, in mV
let strobe = 1
while strobe <= 6
  let at = 29.85e-6 + 5e-6 * (strobe - 1)
  meas tran strobe_out find v(out) at=$&at
  meas tran strobe_vref find v(vref) at=$&at
  let strobe_mv = 1e3 * (strobe_out - strobe_vref)
  echo "strobe{$&strobe}_mv = $&strobe_mv"
  unlet strobe_out strobe_vref
  let strobe = strobe + 1
end

* first two decision rows, and the deselected row after calibration
meas tran out_first find v(out) at=29.85u
meas tran vref_first find v(vref) at=29.85u
meas tran out_second find v(out) at=34.85u
meas tran vref_second find v(vref) at=34.85u
meas tran bit5 find v(xcol.t5) at=34u
meas tran out_trimmed find v(out) at=59.85u
meas tran vref_trimmed find v(vref) at=59.85u
meas tran cal_check find v(xcol.cal) at=59u

* references at the SHR of the first decision and of the checked row
meas tran vref_early find v(vref) at=26.7u
meas tran vref_late find v(vref) at=56.7u
meas tran vtm_early find v(xcol.vtm) at=26.7u
meas tran vtm_late find v(xcol.vtm) at=56.7u
meas tran trim0 find v(xcol.t0) at=59u
meas tran trim1 find v(xcol.t1) at=59u
meas tran trim2 find v(xcol.t2) at=59u
meas tran trim3 find v(xcol.t3) at=59u
meas tran trim4 find v(xcol.t4) at=59u
meas tran trim5 find v(xcol.t5) at=59u
.endc
.end
