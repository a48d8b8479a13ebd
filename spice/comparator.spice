* auto-zeroed comparator

.subckt comparator VDDA GND INP INREF AZ LATCH IB EN DEC copies=1

* preamplifier and second stage, auto-zero loops closed on both gates
xpreamp VDDA GND INP INREF IB EN AZ SECOND GATE GATE GATE_REF GATE_REF cmp_preamp copies={copies}

* decision to logic levels
xm_decide_p DECISION SECOND VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={copies} mult={copies}  $ weak, limits the crowbar current near balance
xm_decide_n DECISION SECOND GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={copies} mult={copies}  $ weak, limits the crowbar current near balance
xm_square_p DECISION_N DECISION VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={copies} mult={copies}
xm_square_n DECISION_N DECISION GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={copies} mult={copies}

* strobe phases
xm_strobe_n_p LATCH_N LATCH VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={copies} mult={copies}
xm_strobe_n_n LATCH_N LATCH GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={copies} mult={copies}
xm_strobe_p LATCH_B LATCH_N VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={copies} mult={copies}
xm_strobe_n LATCH_B LATCH_N GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={copies} mult={copies}

* regenerative latch, written through transmission gates while LATCH is low
* the cross-coupled pair is never cut from its supplies and every gate passes between two driven nodes, so no
* node floats whatever the skew of LATCH_N and LATCH_B. From LATCH's rising edge the pair regenerates alone.
xs_sample_n SAMPLE LATCH_N DECISION GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={copies} mult={copies}
xs_sample_p SAMPLE LATCH_B DECISION VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={copies} mult={copies}
xs_sample_bar_n SAMPLE_N LATCH_N DECISION_N GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={copies} mult={copies}
xs_sample_bar_p SAMPLE_N LATCH_B DECISION_N VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={copies} mult={copies}
xm_regen_p SAMPLE SAMPLE_N VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={copies} mult={copies}  $ weak, the write overpowers it
xm_regen_n SAMPLE SAMPLE_N GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={copies} mult={copies}  $ weak, the write overpowers it
xm_regen_bar_p SAMPLE_N SAMPLE VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={copies} mult={copies}  $ matches xm_regen_p
xm_regen_bar_n SAMPLE_N SAMPLE GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={copies} mult={copies}  $ matches xm_regen_n
xm_copy_p COPY SAMPLE_N VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={copies} mult={copies}
xm_copy_n COPY SAMPLE_N GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={copies} mult={copies}
xm_copy_bar_p COPY_N SAMPLE VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={copies} mult={copies}
xm_copy_bar_n COPY_N SAMPLE GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={copies} mult={copies}

* hold latch, follows the regenerative latch while LATCH is high and keeps the decision until the next strobe
xs_hold_n HELD LATCH_B COPY GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={copies} mult={copies}
xs_hold_p HELD LATCH_N COPY VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={copies} mult={copies}
xs_hold_bar_n HELD_N LATCH_B COPY_N GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={copies} mult={copies}
xs_hold_bar_p HELD_N LATCH_N COPY_N VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={copies} mult={copies}
xm_keep_p HELD HELD_N VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={copies} mult={copies}  $ weak, the write overpowers it
xm_keep_n HELD HELD_N GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={copies} mult={copies}  $ weak, the write overpowers it
xm_keep_bar_p HELD_N HELD VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={copies} mult={copies}  $ matches xm_keep_p
xm_keep_bar_n HELD_N HELD GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={copies} mult={copies}  $ matches xm_keep_n

* output
xm_dec_n_p DEC_N HELD VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={copies} mult={copies}
xm_dec_n_n DEC_N HELD GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={copies} mult={copies}
xm_out_p DEC DEC_N VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={copies} mult={copies}  $ drives lvl_down and wiring
xm_out_n DEC DEC_N GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m={copies} mult={copies}  $ drives lvl_down and wiring

.ends
