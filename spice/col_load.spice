.subckt col_load VDDA GND COL VBN VBNC copies=1

* bus load, eight units of the master in array_bias
xload load VBN GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2.45 l=2 ad=0.7105 as=0.7105 pd=5.48 ps=5.48 m={8*copies} mult={8*copies}  $ 1.25 uA unit at gm/id 12, l=2 for matching
xload_cascode COL VBNC load GND sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98 m={2*copies} mult={2*copies}  $ small gate: 1024 loads leaving triode at a row start kick VBNC

.ends col_load
