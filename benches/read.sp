* read: power-up, calibration by col_cal, then a dark and a bright frame, one row each

.include ../spice/column.spice
.include ../spice/dbuf.spice

.param tramp=2u trelease=2u
.param tdg=55u tdr=60u tbg=65u tbr=70u tend=75u
.param qdark=0 qbright=1.6f
.param rclk=1k

* supplies and bias current
vvdda vdda_s 0 pwl(0 0 {tramp} {vdd})
rvdda vdda_s vdda 1
vvddd vddd_s 0 pwl(0 0 {tramp} {vddd})
rvddd vddd_s vddd 1
vbsup bsup 0 {vdd + 1}
ibias bsup ibias_pin pwl(0 0 {tramp} 10u)

* global clocks of the pixel, through the timing generator's output resistance
vrst rst_s 0 pwl(0 0 {tramp} {vdd} {tdg+1u} {vdd} {tdg+1.01u} 0 {tdg+4.2u} 0 {tdg+4.21u} {vdd}
+ {tbg+1u} {vdd} {tbg+1.01u} 0 {tbg+4.2u} 0 {tbg+4.21u} {vdd})
rrst rst_s rst {rclk}
vpc pc_s 0 pwl(0 0 {tdg} 0 {tdg+10n} {vdd} {tdg+4.1u} {vdd} {tdg+4.11u} 0
+ {tbg} 0 {tbg+10n} {vdd} {tbg+4.1u} {vdd} {tbg+4.11u} 0)
rpc pc_s pc_en {rclk}
vs1 s1_s 0 pwl(0 0 {tramp} {vdd} {tdg} {vdd} {tdg+10n} 0 {tdg+4u} 0 {tdg+4.01u} {vdd}
+ {tbg} {vdd} {tbg+10n} 0 {tbg+4u} 0 {tbg+4.01u} {vdd})
rs1 s1_s s1_n {rclk}
vs2n s2n_s 0 pwl(0 0 {tramp} {vdd} {tdg} {vdd} {tdg+10n} 0 {tdg+2u} 0 {tdg+2.01u} {vdd}
+ {tdr+1.8u} {vdd} {tdr+1.81u} 0 {tbg+2u} 0 {tbg+2.01u} {vdd} {tbr+1.8u} {vdd} {tbr+1.81u} 0)
rs2n s2n_s s2_n {rclk}
vs2 s2_s 0 pwl(0 0 {tdg} 0 {tdg+10n} {vdd} {tdg+2u} {vdd} {tdg+2.01u} 0
+ {tdr+1.8u} 0 {tdr+1.81u} {vdd} {tbg+2u} {vdd} {tbg+2.01u} 0 {tbr+1.8u} 0 {tbr+1.81u} {vdd})
rs2 s2_s s2 {rclk}

* row select: held low in the global sample until S2 has opened, so C2 sees SF2 biased as in the read
vrs rs_s 0 pwl(0 0 {tramp} {vdd} {tdg} {vdd} {tdg+10n} 0 {tdg+2.1u} 0 {tdg+2.11u} {vdd}
+ {tdr} {vdd} {tdr+10n} 0 {tdr+4.9u} 0 {tdr+4.91u} {vdd}
+ {tbg} {vdd} {tbg+10n} 0 {tbg+2.1u} 0 {tbg+2.11u} {vdd}
+ {tbr} {vdd} {tbr+10n} 0 {tbr+4.9u} 0 {tbr+4.91u} {vdd})
rrs rs_s rs_n {rclk}

* column clocks on the 5 us row grid from 5 us
vphr phr_s 0 pulse(0 {vdd} 5u 10n 10n 1.69u 5u)
rphr phr_s ph_rst {rclk}
vpha pha_s 0 pulse(0 {vdd} 6.8u 10n 10n 3.09u 5u)
rpha pha_s ph_amp {rclk}

* photodiode transfer: charge into the floating diffusion, 2.2 to 3.2 us into the global sample
ipd fd 0 pwl(0 0 {tdg+2.2u} 0 {tdg+2.21u} {qdark/1u} {tdg+3.2u} {qdark/1u} {tdg+3.21u} 0
+ {tbg+2.2u} 0 {tbg+2.21u} {qbright/1u} {tbg+3.2u} {qbright/1u} {tbg+3.21u} 0)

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
save v(out) v(vref) v(col) v(fd) v(xcol.xpix.sample) v(xcol.xpix.c2) v(xcol.cal) i(vvdda)
+ v(xcol.t0) v(xcol.t1) v(xcol.t2) v(xcol.t3) v(xcol.t4) v(xcol.t5)
tran 5n 75u 0 20n

* floating diffusion and SF1, bright frame
meas tran fd_rst_b find v(fd) at=67.1u
meas tran fd_sig_b find v(fd) at=68.9u
meas tran sf1_rst_b find v(xcol.xpix.sample) at=67.1u
meas tran sf1_sig_b find v(xcol.xpix.sample) at=68.9u
meas tran fd_rst_d find v(fd) at=57.1u
meas tran fd_sig_d find v(fd) at=58.9u

* SF2 and the bus at SHR and SHS of each read row
meas tran g2_shr_b find v(xcol.xpix.c2) at=71.7u
meas tran g2_shs_b find v(xcol.xpix.c2) at=74.85u
meas tran col_shr_b find v(col) at=71.7u
meas tran col_shs_b find v(col) at=74.85u
meas tran out_shs_b find v(out) at=74.85u
meas tran vref_shs_b find v(vref) at=74.85u
meas tran out_shs_d find v(out) at=64.85u
meas tran vref_shs_d find v(vref) at=64.85u

* supply over the bright row, calibration state at the read
meas tran idda_row avg i(vvdda) from=70u to=75u
meas tran cal_read find v(xcol.cal) at=61u
meas tran trim0 find v(xcol.t0) at=74u
meas tran trim1 find v(xcol.t1) at=74u
meas tran trim2 find v(xcol.t2) at=74u
meas tran trim3 find v(xcol.t3) at=74u
meas tran trim4 find v(xcol.t4) at=74u
meas tran trim5 find v(xcol.t5) at=74u

set wr_singlescale
set wr_vecnames
linearize v(out) v(col) v(vref) v(xcol.t0) v(xcol.t1) v(xcol.t2) v(xcol.t3) v(xcol.t4) v(xcol.t5)
wrdata read_wave.txt v(out) v(col) v(vref) v(xcol.t0) v(xcol.t1) v(xcol.t2) v(xcol.t3) v(xcol.t4) v(xcol.t5)
.endc
.end
