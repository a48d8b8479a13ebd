* level shifter from VDDD to VDDA

.subckt lvl_up VDDA VDDD GND A Y copies=1

* input phase on VDDD
xm_invert_p A_N A VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m={copies} mult={copies}  $ logic, pmos twice the nmos width
xm_invert_n A_N A GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={copies} mult={copies}  $ logic

* cross-coupled pair on VDDA
xm_pull_set SET_N A GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={copies} mult={copies}  $ overpowers xm_hold_set with 1.62 V of gate drive at ss, -20 C
xm_pull_clear SET A_N GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={copies} mult={copies}  $ matches xm_pull_set
xm_hold_set SET_N SET VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={copies} mult={copies}  $ weak so the pull-downs win
xm_hold_clear SET SET_N VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={copies} mult={copies}  $ weak so the pull-downs win

* output
xm_drive_p Y SET_N VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={copies} mult={copies}  $ 100 fF of switch gates in a few ns
xm_drive_n Y SET_N GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={copies} mult={copies}  $ 100 fF of switch gates in a few ns

.ends
