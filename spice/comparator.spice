* auto-zeroed comparator

.subckt comparator VDDA GND INP INREF AZ LATCH IB EN DEC copies=1

* preamplifier and second stage, auto-zero loop closed on GATE
xpreamp VDDA GND INP INREF IB EN AZ SECOND GATE GATE cmp_preamp copies={copies}

* decision to logic levels
xm_decide_p DECISION SECOND VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={copies} mult={copies}  $ weak, limits the crowbar current near balance
xm_decide_n DECISION SECOND GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={copies} mult={copies}  $ weak, limits the crowbar current near balance
xm_square_p DECISION_N DECISION VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={copies} mult={copies}  $ logic
xm_square_n DECISION_N DECISION GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={copies} mult={copies}  $ logic

* strobe, low while EN is low
xm_strobe_pl STROBE_N LATCH VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={copies} mult={copies}  $ logic
xm_strobe_pe STROBE_N EN VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={copies} mult={copies}  $ logic
xm_strobe_nl STROBE_N LATCH STROBE_MID GND sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m={copies} mult={copies}  $ logic, doubled for the series stack
xm_strobe_ne STROBE_MID EN GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m={copies} mult={copies}  $ logic, doubled for the series stack
xm_strobe_p STROBE STROBE_N VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={copies} mult={copies}  $ logic
xm_strobe_n STROBE STROBE_N GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={copies} mult={copies}  $ logic

* latch, transparent while STROBE is low
xm_pass_p1 PASS_P DECISION_N VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={copies} mult={copies}  $ logic
xm_pass_p2 STORE STROBE PASS_P VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={copies} mult={copies}  $ logic
xm_pass_n2 STORE STROBE_N PASS_N GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={copies} mult={copies}  $ logic
xm_pass_n1 PASS_N DECISION_N GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={copies} mult={copies}  $ logic
xm_store_p STORE_N STORE VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={copies} mult={copies}  $ logic
xm_store_n STORE_N STORE GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={copies} mult={copies}  $ logic
xm_keep_p1 KEEP_P STORE_N VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={copies} mult={copies}  $ logic
xm_keep_p2 STORE STROBE_N KEEP_P VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={copies} mult={copies}  $ logic
xm_keep_n2 STORE STROBE KEEP_N GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={copies} mult={copies}  $ logic
xm_keep_n1 KEEP_N STORE_N GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={copies} mult={copies}  $ logic

* output, the stored decision while STROBE is high
xm_gate_ps DEC_N STORE VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={copies} mult={copies}  $ logic
xm_gate_pt DEC_N STROBE VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={copies} mult={copies}  $ logic
xm_gate_ns DEC_N STORE GATE_MID GND sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m={copies} mult={copies}  $ logic, doubled for the series stack
xm_gate_nt GATE_MID STROBE GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m={copies} mult={copies}  $ logic, doubled for the series stack
xm_out_p DEC DEC_N VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={copies} mult={copies}  $ drives lvl_down and wiring
xm_out_n DEC DEC_N GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m={copies} mult={copies}  $ drives lvl_down and wiring

.ends
