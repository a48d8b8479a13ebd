* noise: .noise of each read phase and of the references with the switches in their DC state, for a column in its array

.include array.spice

.param vfd={vdd-0.45} vc2={vdd-1.0} rows=1023 columns=1023

* supplies and bias current
vvdda vdda 0 {vdd}
vvdda_bias vdda_bias 0 {vdd}
vvdda_rest vdda_rest 0 {vdd}
vvddd vddd 0 {vddd}
vbsup bsup 0 {vdd + 1}
ibias bsup ibias_pin 10u

* clocks as DC levels, set for each phase below; the other rows and columns stay deselected
vrst rst 0 0
vpc pc_en 0 {vdd}
vs1 s1_n 0 0
vs2n s2_n 0 0
vs2 s2 0 {vdd}
vrs rs_n 0 {vdd}
vrows_s2n rows_s2_n 0 {vdd}
vrows_s2 rows_s2 0 0
vrows_rs rows_rs_n 0 {vdd}
vphr ph_rst 0 {vdd}
vpha ph_amp 0 0
ipd fd 0 0
ipd_rows fd_rows 0 0
ipd_rest fd_rest 0 0

* input port that .noise asks for; nothing refers noise to it
vnoise nin 0 dc 0 ac 1
rnoise nin 0 1k noisy=0

* noiseless holds for the nodes a held sample leaves floating at DC
rfd fd fd_level 1e12 noisy=0
vfdl fd_level 0 {vfd}
rc2 xarr.xcol.xpix.c2 c2_level 1e12 noisy=0
vc2l c2_level 0 {vc2}
rinn xarr.xcol.inn out 1e12 noisy=0
* the pc replica's mirror gate is held on its capacitor while PC_EN is high, so DC needs its level
rheld xarr.xcol.xbias.replica_held xarr.xcol.xbias.replica_pmos 1e12 noisy=0
rheld_rest xarr.xrest.xbias.replica_held xarr.xrest.xbias.replica_pmos 1e12 noisy=0

* the kit's fully-on nfet_g5v0d10v5 gives negative thermal noise in .noise, so the reset switch is held open and,
* where the OTA must be in unity feedback, rinn stands for its on-resistance (5 kohm) without noise; kT/C is added instead.

* the references' noise reaches OUT through the OTA's input and the trim plates too, and the vref and vt terms
* count it with its own CDS weights, so these bench capacitors hold the references quiet in the OTA's runs.
cquiet_vref vref 0 1e-18
cquiet_vth xarr.vth 0 1e-18
cquiet_vtm xarr.vtm 0 1e-18
cquiet_vtl xarr.vtl 0 1e-18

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
set wr_singlescale
set wr_vecnames
op
let high = v(vdda)

* SF1 with its PC load sampling the reset level on C1 and C2 together
noise v(xarr.xcol.xpix.c1) vnoise dec 20 1 1g
setplot noise1
wrdata pixel_reset_psd.txt onoise_spectrum

* SF1 sampling the signal level on C1 alone
alter vs2n dc = op1.high
alter vs2 dc=0
noise v(xarr.xcol.xpix.c1) vnoise dec 20 1 1g
setplot noise3
wrdata pixel_signal_psd.txt onoise_spectrum

* SF2 and the column load on the bus, row selected, the OTA in unity feedback through rinn
alter vphr dc=0
alter rinn r=5k
alter vpc dc=0
alter vs1 dc = op1.high
alter vrs dc=0
noise v(col) vnoise dec 20 1 1g
setplot noise5
wrdata bus_psd.txt onoise_spectrum

* SF2's gain, from the held level on C2 stepped by 20 mV
let c2_low = op1.high - 1.01
let c2_high = op1.high - 0.99
dc vc2l $&c2_low $&c2_high 0.02
let gsf2 = (v(col)[1] - v(col)[0]) / 0.02
print gsf2

* the OTA in reset, unity feedback through rinn, row deselected so the bus adds nothing
alter vrs dc = op1.high
alter cquiet_vref c=1
alter cquiet_vth c=1
alter cquiet_vtm c=1
alter cquiet_vtl c=1
noise v(out) vnoise dec 20 1 1g
setplot noise7
wrdata reset_psd.txt onoise_spectrum

* the OTA in amplify, feedback through Cf
alter rinn r=1e12
alter vpha dc = op1.high
noise v(out) vnoise dec 20 1 1g
setplot noise9
wrdata amplify_psd.txt onoise_spectrum

* references, no longer held quiet. Their 500 pF leave under 0.1 % of the variance above 100 MHz, where the
* fully-on trim switches' negative thermal noise of the kit took VTM's density to nan near 1 GHz at ff_cold.
alter cquiet_vref c=1e-18
alter cquiet_vth c=1e-18
alter cquiet_vtm c=1e-18
alter cquiet_vtl c=1e-18
noise v(vref) vnoise dec 20 1 100meg
setplot noise11
wrdata vref_psd.txt onoise_spectrum
noise v(xarr.vtm) vnoise dec 20 1 100meg
setplot noise13
wrdata vtm_psd.txt onoise_spectrum
.endc
.end
