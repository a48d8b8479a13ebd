.subckt trim_switch GND PLATE COMPLEMENT PH_AMP_N HIGH LOW VTL VTM VTH copies=1

* unit plate
xsm PLATE PH_AMP_N VTM GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={copies} mult={copies}  $ nmos passes 1.5 V below 14 kohm at 3.0 V, ss
xsh PLATE HIGH VTH GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={copies} mult={copies}
xsl PLATE LOW VTL GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={copies} mult={copies}

* complement plate, switched the other way, so that every reference gives the same charge whatever the code
xcm COMPLEMENT PH_AMP_N VTM GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={copies} mult={copies}  $ matches xsm
xch COMPLEMENT LOW VTH GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={copies} mult={copies}
xcl COMPLEMENT HIGH VTL GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={copies} mult={copies}

.ends trim_switch
