* level shifter from VDDA to VDDD

.subckt lvl_down VDDD GND A Y copies=1

* the first inverter takes 0 to VDDA on its gates, so it is made of 5 V devices on VDDD.
xm_input_p A_N A VDDD VDDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={copies} mult={copies}  $ 1.62 V of gate drive only at ss, -20 C
xm_input_n A_N A GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={copies} mult={copies}  $ minimum, full VDDA of gate drive
xm_output_p Y A_N VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m={copies} mult={copies}  $ logic, pmos twice the nmos width
xm_output_n Y A_N GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={copies} mult={copies}  $ logic

.ends
