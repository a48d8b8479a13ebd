.subckt col_load VDDA GND IBIAS COL VBN VBNC

* cascode bias
xpin_resistor IBIAS VBNC GND sky130_fd_pr__res_high_po w=0.69 l=20.1  $ 10 kohm between the pin and vbnc
xbias_resistor VBNC VBN GND sky130_fd_pr__res_high_po w=0.69 l=83.8  $ 40 kohm at 10 uA, mirror drains near 0.3 V

* master diode, eight units
xmaster1 master VBN GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2.45 l=2 ad=0.7105 as=0.7105 pd=5.48 ps=5.48  $ 1.25 uA unit at gm/id 12, l=2 for matching
xmaster2 master VBN GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2.45 l=2 ad=0.7105 as=0.7105 pd=5.48 ps=5.48
xmaster3 master VBN GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2.45 l=2 ad=0.7105 as=0.7105 pd=5.48 ps=5.48
xmaster4 master VBN GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2.45 l=2 ad=0.7105 as=0.7105 pd=5.48 ps=5.48
xmaster5 master VBN GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2.45 l=2 ad=0.7105 as=0.7105 pd=5.48 ps=5.48
xmaster6 master VBN GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2.45 l=2 ad=0.7105 as=0.7105 pd=5.48 ps=5.48
xmaster7 master VBN GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2.45 l=2 ad=0.7105 as=0.7105 pd=5.48 ps=5.48
xmaster8 master VBN GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2.45 l=2 ad=0.7105 as=0.7105 pd=5.48 ps=5.48
xmaster_cascode1 VBN VBNC master GND sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=1 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ gm/id 13, vdsat about 0.15 V
xmaster_cascode2 VBN VBNC master GND sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmaster_cascode3 VBN VBNC master GND sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmaster_cascode4 VBN VBNC master GND sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmaster_cascode5 VBN VBNC master GND sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmaster_cascode6 VBN VBNC master GND sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmaster_cascode7 VBN VBNC master GND sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmaster_cascode8 VBN VBNC master GND sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=1 ad=0.348 as=0.348 pd=2.98 ps=2.98

* bus load, eight units
xload1 load VBN GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2.45 l=2 ad=0.7105 as=0.7105 pd=5.48 ps=5.48
xload2 load VBN GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2.45 l=2 ad=0.7105 as=0.7105 pd=5.48 ps=5.48
xload3 load VBN GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2.45 l=2 ad=0.7105 as=0.7105 pd=5.48 ps=5.48
xload4 load VBN GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2.45 l=2 ad=0.7105 as=0.7105 pd=5.48 ps=5.48
xload5 load VBN GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2.45 l=2 ad=0.7105 as=0.7105 pd=5.48 ps=5.48
xload6 load VBN GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2.45 l=2 ad=0.7105 as=0.7105 pd=5.48 ps=5.48
xload7 load VBN GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2.45 l=2 ad=0.7105 as=0.7105 pd=5.48 ps=5.48
xload8 load VBN GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2.45 l=2 ad=0.7105 as=0.7105 pd=5.48 ps=5.48
xload_cascode1 COL VBNC load GND sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xload_cascode2 COL VBNC load GND sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xload_cascode3 COL VBNC load GND sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xload_cascode4 COL VBNC load GND sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xload_cascode5 COL VBNC load GND sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xload_cascode6 COL VBNC load GND sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xload_cascode7 COL VBNC load GND sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xload_cascode8 COL VBNC load GND sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=1 ad=0.348 as=0.348 pd=2.98 ps=2.98

.ends col_load
