* cmp_loop: loop gain of the comparator preamplifier in auto-zero, by Tian's method

.include ../spice/col_load.spice
.include ../spice/bias.spice
.include ../spice/cmp_preamp.spice

.param rclk=1k

* supplies and bias current
vvdda vdda 0 {vdd}
vbsup bsup 0 {vdd + 1}
ibias bsup ibias 10u

* static clocks: comparator enabled and in auto-zero
vhigh high_s 0 {vdd}
ren high_s en {rclk}
raz high_s az {rclk}
rpc_en high_s pc_en {rclk}

* bias and references
xload vdda 0 ibias col vbn vbnc col_load
xbias vdda 0 vbn vbnc pc_en pc ib_ota en ib_cmp vref vtl vtm vth bias
* the bus and the ota current are returned to VDDA, since no pixel or ota sits on them here
rcol col vdda 1k
rota ib_ota vdda 1k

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
