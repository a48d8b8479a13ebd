* logic buffer on VDDD

.subckt dbuf VDDD GND A Y copies=1

xm_first_p A_N A VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m={copies} mult={copies}  $ logic, pmos twice the nmos width
xm_first_n A_N A GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={copies} mult={copies}  $ logic
xm_second_p Y A_N VDDD VDDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 m={copies} mult={copies}  $ drives the lvl_up input
xm_second_n Y A_N GND GND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m={copies} mult={copies}  $ drives the lvl_up input

.ends
