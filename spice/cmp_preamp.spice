* comparator preamplifier with its auto-zero network

.subckt cmp_preamp VDDA GND INP INREF IB EN AZ SECOND FB INN copies=1

* bias
xm_diode IB IB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m={copies} mult={copies}  $ 2.5 uA from ib at gm/id 10
xm_off IB EN VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={copies} mult={copies}  $ holds the diode off while en is low
xm_tail TAIL IB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m={copies} mult={copies}  $ 1:1 copy of the diode, 2.5 uA

* input pair and mirror load
xm_ref MIRROR INREF TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=3.7 l=1 ad=1.073 as=1.073 pd=7.98 ps=7.98 m={copies} mult={copies}  $ 1.25 uA at gm/id 14, source-tied well for headroom
xm_in PRE INN TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=3.7 l=1 ad=1.073 as=1.073 pd=7.98 ps=7.98 m={copies} mult={copies}  $ matches xm_ref
xm_diode_n MIRROR MIRROR GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58 m={copies} mult={copies}  $ 1.25 uA at gm/id 10, long for gain
xm_load PRE MIRROR GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58 m={copies} mult={copies}  $ matches xm_diode_n

* input capacitor, top plate on the preamp gate
xc_in INN BOTTOM sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m={copies} mult={copies}  $ 206 fF, 0.4 fC of injection is 2 mV
xs_ref_n BOTTOM REF INREF GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={copies} mult={copies}  $ minimum, drives only the plate
xs_ref_p BOTTOM REF_N INREF VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={copies} mult={copies}  $ minimum
xs_inp_n BOTTOM TRACK INP GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={copies} mult={copies}  $ minimum
xs_inp_p BOTTOM TRACK_N INP VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={copies} mult={copies}  $ minimum, passes out up to vref + 1 V

* auto-zero feedback and output sample
xs_fb_n PRE AZ_SLOW FB GND sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m={copies} mult={copies}  $ twice the dummy
xs_fb_p PRE AZ_SLOW_N FB VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m={copies} mult={copies}  $ twice the dummy, cancels the nmos overlap charge
xs_dummy_n INN AZ_SLOW_N INN GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={copies} mult={copies}  $ half of xs_fb_n, takes back its channel charge
xs_dummy_p INN AZ_SLOW INN VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={copies} mult={copies}  $ half of xs_fb_p
xs_hold_n PRE AZ_SLOW HOLD GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={copies} mult={copies}  $ minimum, error divided by the preamp gain
xs_hold_p PRE AZ_SLOW_N HOLD VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={copies} mult={copies}  $ minimum
xc_hold HOLD GND sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m={copies} mult={copies}  $ 102 fF, second stage reference
xc_balance PRE GND sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m={copies} mult={copies}  $ equals xc_hold so that the hold switch charge is common mode

* second stage, PRE against its value at the end of auto-zero
xm_second_tail SECOND_TAIL IB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m={copies} mult={copies}  $ copy of the preamp tail, 2.5 uA
xm_second_pre SECOND_MIRROR PRE SECOND_TAIL SECOND_TAIL sky130_fd_pr__pfet_g5v0d10v5 w=3.7 l=1 ad=1.073 as=1.073 pd=7.98 ps=7.98 m={copies} mult={copies}  $ 1.25 uA at gm/id 14, as in the preamp
xm_second_hold SECOND HOLD SECOND_TAIL SECOND_TAIL sky130_fd_pr__pfet_g5v0d10v5 w=3.7 l=1 ad=1.073 as=1.073 pd=7.98 ps=7.98 m={copies} mult={copies}  $ matches xm_second_pre
xm_second_diode SECOND_MIRROR SECOND_MIRROR GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58 m={copies} mult={copies}  $ 1.25 uA at gm/id 10, long for gain
xm_second_load SECOND SECOND_MIRROR GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58 m={copies} mult={copies}  $ matches xm_second_diode
xm_idle SECOND EN_N GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={copies} mult={copies}  $ minimum, defines SECOND while EN is low
xm_enable_p EN_N EN VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={copies} mult={copies}  $ logic
xm_enable_n EN_N EN GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={copies} mult={copies}  $ logic

* switch phases
* the switches see the edges of the long inverters below, not those of AZ, so that their charge
* injection does not depend on the driver of AZ.
* the plate stays on INP for about 300 ns after AZ rises, so that the jump of a saturated preamp
* onto INN is absorbed by INP and not by INREF. When AZ falls the feedback opens first, then the
* plate leaves INREF, and only then does it return to INP.
xm_az_p AZ_N AZ VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={copies} mult={copies}  $ long, sets the switch edges
xm_az_n AZ_N AZ GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={copies} mult={copies}  $ long, sets the switch edges
xm_az_slow_p AZ_SLOW AZ_N VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={copies} mult={copies}  $ long, sets the switch edges
xm_az_slow_n AZ_SLOW AZ_N GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={copies} mult={copies}  $ long, sets the switch edges
xm_az_slow_n_p AZ_SLOW_N AZ_SLOW VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={copies} mult={copies}  $ logic, complement of AZ_SLOW with little skew
xm_az_slow_n_n AZ_SLOW_N AZ_SLOW GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={copies} mult={copies}  $ logic
xm_ramp_source RAMP_SOURCE IB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={copies} mult={copies}  $ about 0.25 uA from the bias diode
xm_ramp_switch RAMP AZ_N RAMP_SOURCE VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={copies} mult={copies}  $ minimum
xm_ramp_reset RAMP AZ_N GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={copies} mult={copies}  $ minimum
xc_ramp RAMP GND sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m={copies} mult={copies}  $ 53 fF, about 300 ns to the inverter threshold
xm_settled_p SETTLED_N RAMP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={copies} mult={copies}  $ weak, limits the crowbar current on the slow ramp
xm_settled_n SETTLED_N RAMP GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={copies} mult={copies}  $ weak, limits the crowbar current on the slow ramp
xm_settled_buffer_p SETTLED SETTLED_N VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={copies} mult={copies}  $ logic
xm_settled_buffer_n SETTLED SETTLED_N GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={copies} mult={copies}  $ logic
xm_delay1_p DELAY1 SETTLED VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={copies} mult={copies}  $ long for a few ns a stage
xm_delay1_n DELAY1 SETTLED GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={copies} mult={copies}  $ long for a few ns a stage
xm_delay2_p DELAY2 DELAY1 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={copies} mult={copies}  $ long for a few ns a stage
xm_delay2_n DELAY2 DELAY1 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={copies} mult={copies}  $ long for a few ns a stage
xm_delay3_p REF_N DELAY2 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={copies} mult={copies}  $ long for a few ns a stage
xm_delay3_n REF_N DELAY2 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={copies} mult={copies}  $ long for a few ns a stage
xm_ref_p REF REF_N VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={copies} mult={copies}  $ logic
xm_ref_n REF REF_N GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={copies} mult={copies}  $ logic
xm_nor1_p NOR_MID SETTLED VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={copies} mult={copies}  $ logic
xm_nor2_p TRACK REF NOR_MID VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={copies} mult={copies}  $ logic
xm_nor1_n TRACK SETTLED GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={copies} mult={copies}  $ logic
xm_nor2_n TRACK REF GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={copies} mult={copies}  $ logic
xm_track_p TRACK_N TRACK VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={copies} mult={copies}  $ logic
xm_track_n TRACK_N TRACK GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={copies} mult={copies}  $ logic

.ends
