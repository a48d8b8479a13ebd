* ota_open: the ota alone in unity feedback with its amplify-phase load, loop gain by Tian's method

.include ../spice/ota.spice

* supplies, bias and input level
vvdda vdda 0 {vdd}
vref ref 0 0.94
rref ref inp 1k
iib ib 0 2.5u
xdut vdda 0 inp inn out ib ota

* load: the next stage and cf in series with the inn side
xnext out 0 sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3
xcf out 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* loop broken at inn, x on the output side
vprobe out inn dc 0 ac 1
iprobe 0 out dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) i(vprobe)
ac dec 20 1 10g
wrdata open_voltage.txt v(out) i(vprobe)
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 20 1 10g
wrdata open_current.txt v(out) i(vprobe)
.endc
.end
