* cmp_loop: loop gain of the comparator preamplifier in auto-zero, by Tian's method

* array.spice brings the column's blocks, array_bias and the bus sizes that every bench shares
.include array.spice

.param rclk=1k columns=1023

* supplies and bias current
vvdda vdda 0 {vdd}
vbsup bsup 0 {vdd + 1}
vvddd vddd 0 {vddd}
ibias bsup ibias 10u

* static clocks: comparator enabled and in auto-zero
vhigh high_s 0 {vdd}
ren high_s en {rclk}
raz high_s az {rclk}
rpc_en high_s pc_en {rclk}
vlow low_s 0 0

* the other columns in calibration too: rows deselected, column stage in reset, comparators auto-zeroing
xrest vdda vddd 0 vbn vbnc vref vtl vtm vth fd_rest high_s low_s high_s low_s low_s high_s pc_rest col_rest high_s low_s
+ low_s low_s low_s low_s low_s vddd vddd vddd low_s cmp_rest out_rest column copies={columns}
xrest_bus col_rest 0 sky130_fd_pr__cap_mim_m3_1 w={rest_bus_side} l={rest_bus_side} m={columns} mult={columns}
xrest_next out_rest 0 sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3 m={columns} mult={columns}

* bias and references
xarray_bias vdda 0 ibias vbn vbnc vref vtl vtm vth array_bias
xbias vdda 0 vbn vbnc pc_en pc ib_ota en ib_cmp column_bias
* the ota current is returned to VDDA, since no ota sits on it here
rota ib_ota vdda 1k
* the pc replica's mirror gate is held on its capacitor while PC_EN is high, so these give it its level
rheld xbias.replica_held xbias.replica_pmos 1g
rheld_rest xrest.xbias.replica_held xrest.xbias.replica_pmos 1g

* the loop stage's feedback switch drives FB (x) and its gate INN (y) is its only load; the comparator joins them.
* the second gate closes on MIRROR as in the comparator.
xpreamp vdda 0 vref vref ib_cmp en az second fb inn gate_ref gate_ref cmp_preamp
vprobe_az fb inn dc 0 ac 1
iprobe_az 0 fb dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(fb) i(vprobe_az)

ac dec 20 1 10g
wrdata az_voltage.txt v(fb) i(vprobe_az)

alter vprobe_az acmag=0
alter iprobe_az acmag=1
ac dec 20 1 10g
wrdata az_current.txt v(fb) i(vprobe_az)
.endc

.end
