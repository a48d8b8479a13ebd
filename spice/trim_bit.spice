.subckt trim_bit VDDA GND T PH_AMP_N PLATE COMPLEMENT VTL VTM VTH copies=1

* code decode
xmn_t T_N T GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m={copies} mult={copies}  $ smallest 5 v logic
xmp_t T_N T VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={copies} mult={copies}

* high = ph_amp and t
xmna_high HIGH PH_AMP_N GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m={copies} mult={copies}
xmnb_high HIGH T_N GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m={copies} mult={copies}
xmpa_high HIGH_P PH_AMP_N VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={copies} mult={copies}  $ series pair, twice the inverter pmos
xmpb_high HIGH T_N HIGH_P VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={copies} mult={copies}

* low = ph_amp and not t
xmna_low LOW PH_AMP_N GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m={copies} mult={copies}
xmnb_low LOW T GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m={copies} mult={copies}
xmpa_low LOW_P PH_AMP_N VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={copies} mult={copies}
xmpb_low LOW T LOW_P VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={copies} mult={copies}

* plate switches
xsm PLATE PH_AMP_N VTM GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={copies} mult={copies}  $ nmos passes 1.5 V below 14 kohm at 3.0 V, ss
xsh PLATE HIGH VTH GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={copies} mult={copies}
xsl PLATE LOW VTL GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={copies} mult={copies}

* complement plate, switched the other way, so that every reference gives the same charge whatever the code
xcm COMPLEMENT PH_AMP_N VTM GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={copies} mult={copies}  $ matches xsm
xch COMPLEMENT LOW VTH GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={copies} mult={copies}
xcl COMPLEMENT HIGH VTL GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={copies} mult={copies}

.ends trim_bit
