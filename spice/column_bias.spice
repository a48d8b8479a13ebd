.subckt column_bias VDDA GND VBN VBNC PC_EN PC IB_OTA CMP_EN IB_CMP copies=1

* ota current
xota IB_OTA_MIRROR VBN GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2.45 l=2 ad=0.7105 as=0.7105 pd=5.48 ps=5.48 m={2*copies} mult={2*copies}  $ two units, 2.5 uA
xota_cascode IB_OTA VBNC IB_OTA_MIRROR GND sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 m={2*copies} mult={2*copies}

* comparator current
* the switch in the mirror sources cuts the current to zero while CMP_EN is low
xcomparator comparator_mirror VBN comparator_source GND sky130_fd_pr__nfet_g5v0d10v5 w=2.45 l=2 ad=0.7105 as=0.7105 pd=5.48 ps=5.48 m={2*copies} mult={2*copies}
xcomparator_cascode IB_CMP VBNC comparator_mirror GND sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 m={2*copies} mult={2*copies}
xcomparator_switch comparator_source CMP_EN GND GND sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m={copies} mult={copies}  $ wide, about 1 mV at 2.5 uA

* pc replica: a native follower on a copy of the pixel's pc load, fed from a pmos mirror of one unit
xreplica_sink replica_pmos_cascode VBN GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2.45 l=2 ad=0.7105 as=0.7105 pd=5.48 ps=5.48 m={copies} mult={copies}
xreplica_sink_cascode replica_pmos VBNC replica_pmos_cascode GND sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 m={copies} mult={copies}
xreplica_pmos replica_pmos replica_pmos VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2.3 l=4 ad=0.667 as=0.667 pd=5.18 ps=5.18 m={copies} mult={copies}  $ 1.25 uA at gm/id 8
* the mirror gate is held while PC_EN is high: every column's bus steps at the start of the global sample and
* kicks VBN and VBNC for about a microsecond, which would move PC between the reset and signal samples
xhold replica_pmos PC_EN replica_held VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={copies} mult={copies}  $ opens early in PC_EN's rise
xhold_cap replica_held VDDA sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m={copies} mult={copies}  $ 0.2 pF, 2.5 mV of switch charge, the same in both samples
xreplica_source follower_gate replica_held VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2.3 l=4 ad=0.667 as=0.667 pd=5.18 ps=5.18 m={copies} mult={copies}
xreplica_follower follower_gate follower_gate replica_load GND sky130_fd_pr__nfet_05v0_nvt w=1 l=0.9 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={copies} mult={copies}  $ one sixteenth of the follower
* the pixel's load drain sits near 2 V against the replica's 1.15 V, so the replica is 8 % wider for 1 uA in the pixel
xreplica_load replica_load replica_load GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1.89 l=8 ad=0.548 as=0.548 pd=4.36 ps=4.36 m={copies} mult={copies}  $ pixel pc load at 1.25/1.08 uA

* pc driver: a native follower of sixteen replica units, on only while PC_EN is high
* its sink mirrors the replica load from the line itself, so it stops when the line is pulled down and
* nothing on the line reaches VBN
xpc_follower PC follower_gate pc_drain GND sky130_fd_pr__nfet_05v0_nvt w=1 l=0.9 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={16*copies} mult={16*copies}  $ 20 uA, about 0.3 mS into 1024 pc gates
xpc_supply pc_drain PC_EN_N VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m={copies} mult={copies}  $ passes the follower's charging current
xpc_sink PC replica_load GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1.89 l=8 ad=0.548 as=0.548 pd=4.36 ps=4.36 m={16*copies} mult={16*copies} $ sixteen replica loads, 20 uA at the line's level
xpc_pulldown PC PC_EN_N GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={copies} mult={copies}  $ empties the line after the sample
xpc_inverter_p PC_EN_N PC_EN VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={copies} mult={copies}
xpc_inverter_n PC_EN_N PC_EN GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={copies} mult={copies}

.ends column_bias
