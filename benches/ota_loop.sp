* ota_loop: loop gain of the ota in the amplify and reset phases, by Tian's method at its INN pin

* array.spice brings the column's blocks, array_bias and the bus sizes that every bench shares
.include array.spice

.param rclk=1k rows=1023 columns=1023

* supplies and bias current
vvdda vdda 0 {vdd}
vbsup bsup 0 {vdd + 1}
vvddd vddd_s 0 {vddd}

* static clocks, row selected, pixel sampling with its PC load on so that every node has a dc level; the other
* rows deselected, the other columns at the same code and phase
vhigh high_s 0 {vdd}
vlow low_s 0 0
rrst high_s rst {rclk}
rs1 low_s s1_n {rclk}
rs2n low_s s2_n {rclk}
rs2 high_s s2 {rclk}
rpc high_s pc_en {rclk}
rrs low_s rs_n {rclk}
rcal low_s cal {rclk}
rrows_s2n high_s rows_s2_n {rclk}
rrows_s2 low_s rows_s2 {rclk}
rrows_rs high_s rows_rs_n {rclk}
* the pc replica's mirror gate is held on its capacitor while PC_EN is high, so the rheld resistors give it its level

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
xarray_bias_amplify vdda 0 ibias_amplify vbn_amplify vbnc_amplify vref_amplify vtl_amplify vtm_amplify vth_amplify array_bias
xpix_amplify vdda 0 fd_amplify rst s1_n s2_n s2 pc_amplify rs_n col_amplify pixel
xrows_amplify vdda 0 fd_rows_amplify rst s1_n rows_s2_n rows_s2 pc_amplify rows_rs_n col_amplify pixel copies={rows}
xload_amplify vdda 0 col_amplify vbn_amplify vbnc_amplify col_load
xbias_amplify vdda 0 vbn_amplify vbnc_amplify pc_en pc_amplify ib_amplify cal ibcmp_amplify column_bias
xota_amplify vdda 0 vref_amplify inn_ota_amplify out_amplify ib_amplify ota
xlogic_amplify vdda 0 phr_amplify pha_amplify cal t0 t1 t2 t3 t4 t5 phrn_amplify phan_amplify high0_amplify high1_amplify high2_amplify high3_amplify high4_amplify high5_amplify
+ low0_amplify low1_amplify low2_amplify low3_amplify low4_amplify low5_amplify halfm_amplify halfl_amplify cds_logic
xcds_amplify 0 col_amplify inn_amplify out_amplify phr_amplify phrn_amplify phan_amplify high0_amplify high1_amplify high2_amplify high3_amplify high4_amplify high5_amplify
+ low0_amplify low1_amplify low2_amplify low3_amplify low4_amplify low5_amplify halfm_amplify halfl_amplify vtl_amplify vtm_amplify vth_amplify cds
xrest_amplify vdda vddd_s 0 vbn_amplify vbnc_amplify vref_amplify vtl_amplify vtm_amplify vth_amplify fd_rest_amplify rst s1_n s2_n s2
+ pc_en rs_n pc_rest_amplify col_rest_amplify phr_amplify pha_amplify low_s low_s low_s low_s low_s vddd_s low_s low_s low_s
+ cmp_rest_amplify out_rest_amplify column copies={columns}
xbus_rest_amplify col_rest_amplify 0 sky130_fd_pr__cap_mim_m3_1 w={rest_bus_side} l={rest_bus_side} m={columns} mult={columns}
xnext_rest_amplify out_rest_amplify 0 sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3 m={columns} mult={columns}
xbus_amplify col_amplify 0 sky130_fd_pr__cap_mim_m3_1 w={bus_side} l={bus_side}
xnext_amplify out_amplify 0 sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3
vprobe_amplify inn_amplify inn_ota_amplify dc 0 ac 1
iprobe_amplify 0 inn_amplify dc 0 ac 0
rheld_amplify xbias_amplify.replica_held xbias_amplify.replica_pmos 1g
rheld_rest_amplify xrest_amplify.xbias.replica_held xrest_amplify.xbias.replica_pmos 1g
* INN has no dc path in this phase. The 1 Gohm gives it the level that the reset leaves and is negligible above a few kHz.
rdc_amplify inn_amplify out_amplify 1g

* reset phase: PH_RST high, PH_AMP low
rphr_reset high_s phr_reset {rclk}
rpha_reset low_s pha_reset {rclk}
ibias_reset bsup ibias_reset 10u
xarray_bias_reset vdda 0 ibias_reset vbn_reset vbnc_reset vref_reset vtl_reset vtm_reset vth_reset array_bias
xpix_reset vdda 0 fd_reset rst s1_n s2_n s2 pc_reset rs_n col_reset pixel
xrows_reset vdda 0 fd_rows_reset rst s1_n rows_s2_n rows_s2 pc_reset rows_rs_n col_reset pixel copies={rows}
xload_reset vdda 0 col_reset vbn_reset vbnc_reset col_load
xbias_reset vdda 0 vbn_reset vbnc_reset pc_en pc_reset ib_reset cal ibcmp_reset column_bias
xota_reset vdda 0 vref_reset inn_ota_reset out_reset ib_reset ota
xlogic_reset vdda 0 phr_reset pha_reset cal t0 t1 t2 t3 t4 t5 phrn_reset phan_reset high0_reset high1_reset high2_reset high3_reset high4_reset high5_reset
+ low0_reset low1_reset low2_reset low3_reset low4_reset low5_reset halfm_reset halfl_reset cds_logic
xcds_reset 0 col_reset inn_reset out_reset phr_reset phrn_reset phan_reset high0_reset high1_reset high2_reset high3_reset high4_reset high5_reset
+ low0_reset low1_reset low2_reset low3_reset low4_reset low5_reset halfm_reset halfl_reset vtl_reset vtm_reset vth_reset cds
xrest_reset vdda vddd_s 0 vbn_reset vbnc_reset vref_reset vtl_reset vtm_reset vth_reset fd_rest_reset rst s1_n s2_n s2
+ pc_en rs_n pc_rest_reset col_rest_reset phr_reset pha_reset low_s low_s low_s low_s low_s vddd_s low_s low_s low_s
+ cmp_rest_reset out_rest_reset column copies={columns}
xbus_rest_reset col_rest_reset 0 sky130_fd_pr__cap_mim_m3_1 w={rest_bus_side} l={rest_bus_side} m={columns} mult={columns}
xnext_rest_reset out_rest_reset 0 sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3 m={columns} mult={columns}
xbus_reset col_reset 0 sky130_fd_pr__cap_mim_m3_1 w={bus_side} l={bus_side}
xnext_reset out_reset 0 sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3
vprobe_reset inn_reset inn_ota_reset dc 0 ac 1
iprobe_reset 0 inn_reset dc 0 ac 0
rheld_reset xbias_reset.replica_held xbias_reset.replica_pmos 1g
rheld_rest_reset xrest_reset.xbias.replica_held xrest_reset.xbias.replica_pmos 1g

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
