* comparator preamplifier with its auto-zero network

.subckt cmp_preamp VDDA GND INP INREF IB EN AZ SECOND FB INN FB_REF INN_REF copies=1

* bias
xm_diode IB IB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m={copies} mult={copies}  $ 2.5 uA from ib at gm/id 10
xm_off IB EN VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={copies} mult={copies}  $ holds the diode off while en is low
xm_front_tail FRONT_TAIL IB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m={copies} mult={copies}  $ 1:1 copy of the diode, 2.5 uA
xm_tail TAIL IB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m={copies} mult={copies}  $ 1:1 copy of the diode, 2.5 uA
xm_rest_source REST IB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={copies} mult={copies}  $ about 0.35 uA
xm_rest_diode REST REST GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={copies} mult={copies}  $ long, puts REST near vref

* front stage, fully differential, its offset stored at its output by the loop stage
xm_front_in FRONT_IN FRONT_GATE FRONT_TAIL FRONT_TAIL sky130_fd_pr__pfet_g5v0d10v5 w=3.7 l=1 ad=1.073 as=1.073 pd=7.98 ps=7.98 m={copies} mult={copies}  $ 1.25 uA at gm/id 14, source-tied well for headroom
xm_front_ref FRONT_REF FRONT_GATE_REF FRONT_TAIL FRONT_TAIL sky130_fd_pr__pfet_g5v0d10v5 w=3.7 l=1 ad=1.073 as=1.073 pd=7.98 ps=7.98 m={copies} mult={copies}  $ matches xm_front_in
xm_front_diode_in FRONT_IN FRONT_IN GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1.68 l=4 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 m={copies} mult={copies}  $ four units of 0.42/4, strong inversion so that mismatch moves the gain little
xm_front_cross_in FRONT_IN FRONT_REF GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1.26 l=4 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 m={copies} mult={copies}  $ three units, cancels 3/4 of the diode conductance and stays far from latching
xm_front_diode_ref FRONT_REF FRONT_REF GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1.68 l=4 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 m={copies} mult={copies}  $ matches xm_front_diode_in
xm_front_cross_ref FRONT_REF FRONT_IN GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1.26 l=4 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 m={copies} mult={copies}  $ matches xm_front_cross_in

* input capacitors, top plates on the front gates
xc_in FRONT_GATE BOTTOM sky130_fd_pr__cap_mim_m3_1 w=14 l=14 m={copies} mult={copies}  $ 400 fF, sets the gate step of the release and of its mismatch
xc_ref FRONT_GATE_REF BOTTOM_REF sky130_fd_pr__cap_mim_m3_1 w=14 l=14 m={copies} mult={copies}  $ matches xc_in
xs_ref_n BOTTOM REF INREF GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={copies} mult={copies}  $ minimum, drives only the plate
xs_ref_p BOTTOM REF_N INREF VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={copies} mult={copies}  $ minimum
xs_inp_n BOTTOM TRACK INP GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={copies} mult={copies}  $ minimum
xs_inp_p BOTTOM TRACK_N INP VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={copies} mult={copies}  $ minimum, passes out up to vref + 1 V
* the reference plate sees the same switches, both on INREF, so that both plates have one impedance at the release
xs_ref_ref_n BOTTOM_REF REF INREF GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={copies} mult={copies}  $ matches xs_ref_n
xs_ref_ref_p BOTTOM_REF REF_N INREF VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={copies} mult={copies}  $ matches xs_ref_p
xs_inp_ref_n BOTTOM_REF TRACK INREF GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={copies} mult={copies}  $ matches xs_inp_n
xs_inp_ref_p BOTTOM_REF TRACK_N INREF VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={copies} mult={copies}  $ matches xs_inp_p

* front gates rest on REST in auto-zero
* both switch pairs are equal and run from one node into equal capacitors, so their charge is common mode.
* They are minimum and carry no dummies, because a dummy's own mismatch left more difference between the
* gates than the common-mode charge that it removed.
xs_front_n REST AZ_SLOW FRONT_GATE GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={copies} mult={copies}
xs_front_p REST AZ_SLOW_N FRONT_GATE VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={copies} mult={copies}  $ off at REST, returns the nmos overlap charge
xs_front_ref_n REST AZ_SLOW FRONT_GATE_REF GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={copies} mult={copies}  $ matches xs_front_n
xs_front_ref_p REST AZ_SLOW_N FRONT_GATE_REF VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={copies} mult={copies}  $ matches xs_front_p

* loop stage, in unity feedback during auto-zero, coupled to the front stage by capacitors
xc_mid FRONT_REF INN sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m={copies} mult={copies}  $ 206 fF, the loop stage's own release error is divided by the front gain
xc_mid_ref FRONT_IN INN_REF sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m={copies} mult={copies}  $ matches xc_mid
xm_ref MIRROR INN_REF TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=3.7 l=1 ad=1.073 as=1.073 pd=7.98 ps=7.98 m={copies} mult={copies}  $ 1.25 uA at gm/id 14, source-tied well for headroom
xm_in PRE INN TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=3.7 l=1 ad=1.073 as=1.073 pd=7.98 ps=7.98 m={copies} mult={copies}  $ matches xm_ref
xm_diode_n MIRROR MIRROR GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58 m={copies} mult={copies}  $ 1.25 uA at gm/id 10, long for gain
xm_load PRE MIRROR GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58 m={copies} mult={copies}  $ matches xm_diode_n
xc_mirror MIRROR GND sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m={copies} mult={copies}  $ equals xc_balance on PRE, so both feedback switches share their charge alike

* loop stage feedback on both gates
* INN closes on PRE and INN_REF on MIRROR, which sits where PRE balances, so both pmos are diode-connected
* in auto-zero and both gates see equal switches opening on one edge
xs_fb_n PRE AZ_SLOW FB GND sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m={copies} mult={copies}  $ twice the dummy
xs_fb_p PRE AZ_SLOW_N FB VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m={copies} mult={copies}  $ twice the dummy, cancels the nmos overlap charge
xs_dummy_n INN AZ_SLOW_N INN GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={copies} mult={copies}  $ half of xs_fb_n, takes back its channel charge
xs_dummy_p INN AZ_SLOW INN VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={copies} mult={copies}  $ half of xs_fb_p
xs_fb_ref_n MIRROR AZ_SLOW FB_REF GND sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m={copies} mult={copies}  $ matches xs_fb_n
xs_fb_ref_p MIRROR AZ_SLOW_N FB_REF VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m={copies} mult={copies}  $ matches xs_fb_p
xs_dummy_ref_n INN_REF AZ_SLOW_N INN_REF GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={copies} mult={copies}  $ matches xs_dummy_n
xs_dummy_ref_p INN_REF AZ_SLOW INN_REF VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={copies} mult={copies}  $ matches xs_dummy_p

* output sample for the second stage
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
* the plate stays on INP for about 300 ns after AZ rises, so that the charge that pulls FRONT_GATE
* back onto REST comes from INP and not from INREF. When AZ falls the gates are released first, then
* the plate leaves INREF, and only then does it return to INP.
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
