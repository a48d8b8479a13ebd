* ota_loop: loop gain of the ota in the amplify and reset phases, by Tian's method at its INN pin

.include ../spice/pixel.spice
.include ../spice/col_load.spice
.include ../spice/bias.spice
.include ../spice/ota.spice
.include ../spice/trim_bit.spice
.include ../spice/cds.spice

.param rclk=1k

* supplies and bias current
vvdda vdda 0 {vdd}
vbsup bsup 0 {vdd + 1}

* static clocks, row selected, pixel sampling with its PC load on so that every node has a dc level
vhigh high_s 0 {vdd}
vlow low_s 0 0
rrst high_s rst {rclk}
rs1 low_s s1_n {rclk}
rs2n low_s s2_n {rclk}
rs2 high_s s2 {rclk}
rpc high_s pc_en {rclk}
rrs low_s rs_n {rclk}
rcal low_s cal {rclk}

* trim code at mid-range
rt5 high_s t5 {rclk}
rt4 low_s t4 {rclk}
rt3 low_s t3 {rclk}
rt2 low_s t2 {rclk}
rt1 low_s t1 {rclk}
rt0 low_s t0 {rclk}

* amplify phase: PH_AMP high, PH_RST low
rphr_amplify low_s phr_amplify {rclk}
rpha_amplify high_s pha_amplify {rclk}
ibias_amplify bsup ibias_amplify 10u
xpix_amplify vdda 0 fd_amplify rst s1_n s2_n s2 pc_amplify rs_n col_amplify pixel
xload_amplify vdda 0 ibias_amplify col_amplify vbn_amplify vbnc_amplify col_load
xbias_amplify vdda 0 vbn_amplify vbnc_amplify pc_en pc_amplify ib_amplify cal ibcmp_amplify
+ vref_amplify vtl_amplify vtm_amplify vth_amplify bias
xota_amplify vdda 0 vref_amplify inn_ota_amplify out_amplify ib_amplify ota
xcds_amplify vdda 0 col_amplify inn_amplify out_amplify phr_amplify pha_amplify cal vtl_amplify vtm_amplify vth_amplify
+ t0 t1 t2 t3 t4 t5 cds
xbus_amplify col_amplify 0 sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7
xnext_amplify out_amplify 0 sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3
vprobe_amplify inn_amplify inn_ota_amplify dc 0 ac 1
iprobe_amplify 0 inn_amplify dc 0 ac 0
* INN has no dc path in this phase. The 1 Gohm gives it the level that the reset leaves and is negligible above a few kHz.
rdc_amplify inn_amplify out_amplify 1g

* reset phase: PH_RST high, PH_AMP low
rphr_reset high_s phr_reset {rclk}
rpha_reset low_s pha_reset {rclk}
ibias_reset bsup ibias_reset 10u
xpix_reset vdda 0 fd_reset rst s1_n s2_n s2 pc_reset rs_n col_reset pixel
xload_reset vdda 0 ibias_reset col_reset vbn_reset vbnc_reset col_load
xbias_reset vdda 0 vbn_reset vbnc_reset pc_en pc_reset ib_reset cal ibcmp_reset
+ vref_reset vtl_reset vtm_reset vth_reset bias
xota_reset vdda 0 vref_reset inn_ota_reset out_reset ib_reset ota
xcds_reset vdda 0 col_reset inn_reset out_reset phr_reset pha_reset cal vtl_reset vtm_reset vth_reset
+ t0 t1 t2 t3 t4 t5 cds
xbus_reset col_reset 0 sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7
xnext_reset out_reset 0 sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3
vprobe_reset inn_reset inn_ota_reset dc 0 ac 1
iprobe_reset 0 inn_reset dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(inn_amplify) i(vprobe_amplify) v(inn_reset) i(vprobe_reset)

* the two copies share no node but the supplies, so each run serves both loops
ac dec 20 1 10g
wrdata amplify_voltage.txt v(inn_amplify) i(vprobe_amplify)
wrdata reset_voltage.txt v(inn_reset) i(vprobe_reset)

alter vprobe_amplify acmag=0
alter iprobe_amplify acmag=1
alter vprobe_reset acmag=0
alter iprobe_reset acmag=1
ac dec 20 1 10g
wrdata amplify_current.txt v(inn_amplify) i(vprobe_amplify)
wrdata reset_current.txt v(inn_reset) i(vprobe_reset)
.endc
.end
