.subckt cds_logic VDDA GND PH_RST PH_AMP CAL T0 T1 T2 T3 T4 T5 PH_RST_N PH_AMP_N HIGH0 HIGH1 HIGH2 HIGH3 HIGH4 HIGH5
+ LOW0 LOW1 LOW2 LOW3 LOW4 LOW5 HALF_MID HALF_LOW copies=1

* phase inverters
xmn_rst PH_RST_N PH_RST GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m={copies} mult={copies}  $ smallest 5 v logic, it drives a few fF of gate
xmp_rst PH_RST_N PH_RST VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={copies} mult={copies}
xmn_amp PH_AMP_N PH_AMP GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m={copies} mult={copies}
xmp_amp PH_AMP_N PH_AMP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={copies} mult={copies}

* bit decode
xdecode0 VDDA GND T0 PH_AMP_N HIGH0 LOW0 trim_decode copies={copies}
xdecode1 VDDA GND T1 PH_AMP_N HIGH1 LOW1 trim_decode copies={copies}
xdecode2 VDDA GND T2 PH_AMP_N HIGH2 LOW2 trim_decode copies={copies}
xdecode3 VDDA GND T3 PH_AMP_N HIGH3 LOW3 trim_decode copies={copies}
xdecode4 VDDA GND T4 PH_AMP_N HIGH4 LOW4 trim_decode copies={copies}
xdecode5 VDDA GND T5 PH_AMP_N HIGH5 LOW5 trim_decode copies={copies}

* half-lsb unit drive, low in calibration rows while PH_AMP is high
xmn_cal CAL_N CAL GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m={copies} mult={copies}
xmp_cal CAL_N CAL VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={copies} mult={copies}
xmna_half HALF_LOW PH_AMP_N GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m={copies} mult={copies}
xmnb_half HALF_LOW CAL_N GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m={copies} mult={copies}
xmpa_half HALF_LOW_P PH_AMP_N VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={copies} mult={copies}
xmpb_half HALF_LOW CAL_N HALF_LOW_P VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={copies} mult={copies}
xmn_half HALF_MID HALF_LOW GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m={copies} mult={copies}
xmp_half HALF_MID HALF_LOW VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={copies} mult={copies}

.ends cds_logic
