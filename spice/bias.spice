.subckt bias VDDA GND VBN VBNC PC_EN PC IB_OTA CMP_EN IB_CMP VREF VTL VTM VTH

* ota current
xota1 ota_mirror VBN GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2.45 l=2 ad=0.7105 as=0.7105 pd=5.48 ps=5.48  $ two col_load units, 2.5 uA
xota2 ota_mirror VBN GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2.45 l=2 ad=0.7105 as=0.7105 pd=5.48 ps=5.48
xota_cascode1 IB_OTA VBNC ota_mirror GND sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xota_cascode2 IB_OTA VBNC ota_mirror GND sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=1 ad=0.348 as=0.348 pd=2.98 ps=2.98

* comparator current
* the switch in the mirror sources cuts the current to zero while CMP_EN is low
xcomparator1 comparator_mirror VBN comparator_source GND sky130_fd_pr__nfet_g5v0d10v5 w=2.45 l=2 ad=0.7105 as=0.7105 pd=5.48 ps=5.48
xcomparator2 comparator_mirror VBN comparator_source GND sky130_fd_pr__nfet_g5v0d10v5 w=2.45 l=2 ad=0.7105 as=0.7105 pd=5.48 ps=5.48
xcomparator_cascode1 IB_CMP VBNC comparator_mirror GND sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcomparator_cascode2 IB_CMP VBNC comparator_mirror GND sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcomparator_switch comparator_source CMP_EN GND GND sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ wide, about 1 mV at 2.5 uA

* pmos reference
xreference1 reference_mirror VBN GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2.45 l=2 ad=0.7105 as=0.7105 pd=5.48 ps=5.48
xreference_cascode1 pmos_gate VBNC reference_mirror GND sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xpmos_diode1 pmos_gate pmos_gate VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2.3 l=4 ad=0.667 as=0.667 pd=5.18 ps=5.18  $ 0.625 uA unit at gm/id 8, l=4 for matching
xpmos_diode2 pmos_gate pmos_gate VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2.3 l=4 ad=0.667 as=0.667 pd=5.18 ps=5.18
* the reference branch's noise, mirrored twice into VREF, is filtered off every pmos output
xgate_filter pmos_gate mirror_gate GND sky130_fd_pr__res_high_po w=0.35 l=203.6  $ 190 kohm, 0.76 us with 4 pF; the 1.25 uA reference must slew this cap at power-up
xgate_cap mirror_gate VDDA sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57

* vref
xvref_source1 VREF mirror_gate VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2.3 l=4 ad=0.667 as=0.667 pd=5.18 ps=5.18
xvref_source2 VREF mirror_gate VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2.3 l=4 ad=0.667 as=0.667 pd=5.18 ps=5.18
xvref_source3 VREF mirror_gate VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2.3 l=4 ad=0.667 as=0.667 pd=5.18 ps=5.18
xvref_source4 VREF mirror_gate VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2.3 l=4 ad=0.667 as=0.667 pd=5.18 ps=5.18
xvref_diode VREF VREF GND GND sky130_fd_pr__nfet_g5v0d10v5 w=14.8 l=8 ad=4.292 as=4.292 pd=30.18 ps=30.18  $ 2.5 uA at gm/id 11, long for low 1/f, about 0.93 V
xvref_cap VREF GND sky130_fd_pr__cap_mim_m3_1 w=61.09 l=61.09  $ 7.5 pF, 0.3 us, row-start kicks gone by shr

* trim ladder
xladder_source1 VTH mirror_gate VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2.3 l=4 ad=0.667 as=0.667 pd=5.18 ps=5.18
xladder_source2 VTH mirror_gate VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2.3 l=4 ad=0.667 as=0.667 pd=5.18 ps=5.18
xladder_source3 VTH mirror_gate VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2.3 l=4 ad=0.667 as=0.667 pd=5.18 ps=5.18
xladder_source4 VTH mirror_gate VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2.3 l=4 ad=0.667 as=0.667 pd=5.18 ps=5.18
xladder_high VTH VTM GND sky130_fd_pr__res_high_po w=0.69 l=30.7  $ 15 kohm, 37.5 mV at 2.5 uA
xladder_low VTM VTL GND sky130_fd_pr__res_high_po w=0.69 l=30.7
xladder_diode VTL VTL GND GND sky130_fd_pr__nfet_g5v0d10v5 w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58  $ gm/id 20, 20 kohm into 15 pF: the taps recover from a row start's bus step in 0.4 us
xvth_cap VTH GND sky130_fd_pr__cap_mim_m3_1 w=49.9 l=49.9
xvtm_cap VTM GND sky130_fd_pr__cap_mim_m3_1 w=49.9 l=49.9
xvtl_cap VTL GND sky130_fd_pr__cap_mim_m3_1 w=49.9 l=49.9

* pc line
* the replica stays on and its node is decoupled, so the pc load sees no mirror noise above about 50 kHz and the line only shares charge with it at PC_EN
xpc_source pc_bias mirror_gate VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1.15 l=4 ad=0.3335 as=0.3335 pd=2.88 ps=2.88  $ half unit, 0.31 uA
xpc_replica pc_bias pc_bias GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.55 l=8 ad=0.1595 as=0.1595 pd=1.68 ps=1.68  $ pc load at 0.31 uA, width set for 1.0 uA at tt
xpc_cap pc_bias GND sky130_fd_pr__cap_mim_m3_1 w=49.9 l=49.9  $ 5 pF, so the line takes about 0.4 % of its charge when PC_EN rises
xpc_switch PC PC_EN pc_bias GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpc_pulldown PC pc_off GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpc_inverter_p pc_off PC_EN VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpc_inverter_n pc_off PC_EN GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends bias
