.subckt ota VDDA GND INP INN OUT IB copies=1

* reference branch from IB
xmpr VBP VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4.8 l=2 ad=1.392 as=1.392 pd=10.18 ps=10.18 m={copies} mult={copies}  $ 2.5 uA unit at gm/id 8, l=2 for matching
xcbp VBP VDDA sky130_fd_pr__cap_mim_m3_1 w=11.1 l=11.1 m={copies} mult={copies}  $ 0.25 pF, filters ib and diode noise off the tail and nbias branch
* rbp as drawn: 14 segments in series, shortened so that with their extra heads they match one of l=171
xrbp1 VBP RBP1 GND sky130_fd_pr__res_high_po w=0.35 l=11.315 m={copies} mult={copies}  $ 160 kohm in all, IB sits 0.4 V under VBP and sets the mirror's vds
xrbp2 RBP1 RBP2 GND sky130_fd_pr__res_high_po w=0.35 l=11.315 m={copies} mult={copies}
xrbp3 RBP2 RBP3 GND sky130_fd_pr__res_high_po w=0.35 l=11.315 m={copies} mult={copies}
xrbp4 RBP3 RBP4 GND sky130_fd_pr__res_high_po w=0.35 l=11.315 m={copies} mult={copies}
xrbp5 RBP4 RBP5 GND sky130_fd_pr__res_high_po w=0.35 l=11.315 m={copies} mult={copies}
xrbp6 RBP5 RBP6 GND sky130_fd_pr__res_high_po w=0.35 l=11.315 m={copies} mult={copies}
xrbp7 RBP6 RBP7 GND sky130_fd_pr__res_high_po w=0.35 l=11.315 m={copies} mult={copies}
xrbp8 RBP7 RBP8 GND sky130_fd_pr__res_high_po w=0.35 l=11.315 m={copies} mult={copies}
xrbp9 RBP8 RBP9 GND sky130_fd_pr__res_high_po w=0.35 l=11.315 m={copies} mult={copies}
xrbp10 RBP9 RBP10 GND sky130_fd_pr__res_high_po w=0.35 l=11.315 m={copies} mult={copies}
xrbp11 RBP10 RBP11 GND sky130_fd_pr__res_high_po w=0.35 l=11.315 m={copies} mult={copies}
xrbp12 RBP11 RBP12 GND sky130_fd_pr__res_high_po w=0.35 l=11.315 m={copies} mult={copies}
xrbp13 RBP12 RBP13 GND sky130_fd_pr__res_high_po w=0.35 l=11.315 m={copies} mult={copies}
xrbp14 RBP13 IB GND sky130_fd_pr__res_high_po w=0.35 l=11.315 m={copies} mult={copies}

* tail
xmt1 TAIL VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4.8 l=2 ad=1.392 as=1.392 pd=10.18 ps=10.18 m={copies} mult={copies}  $ four units, 10 uA
xmt2 TAIL VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4.8 l=2 ad=1.392 as=1.392 pd=10.18 ps=10.18 m={copies} mult={copies}
xmt3 TAIL VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4.8 l=2 ad=1.392 as=1.392 pd=10.18 ps=10.18 m={copies} mult={copies}
xmt4 TAIL VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4.8 l=2 ad=1.392 as=1.392 pd=10.18 ps=10.18 m={copies} mult={copies}

* input pair, wells on the tail
xmp1 F1 INP TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 m={copies} mult={copies}  $ 5 uA at gm/id 16.5, 83 uS
xmp2 F2 INN TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 m={copies} mult={copies}  $ 5 uA at gm/id 16.5, 83 uS

* sink and cascode bias
xmpn VBNC VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={copies} mult={copies}  $ about 1.3 uA at its 1.7 V of vds
* rbn as drawn: 34 segments in series, shortened so that with their extra heads they match one of l=400
xrbn1 VBNC RBN1 GND sky130_fd_pr__res_high_po w=0.35 l=10.825 m={copies} mult={copies}  $ 373 kohm in all, 0.5 V of lift gives the sinks 0.58 V of vds
xrbn2 RBN1 RBN2 GND sky130_fd_pr__res_high_po w=0.35 l=10.825 m={copies} mult={copies}
xrbn3 RBN2 RBN3 GND sky130_fd_pr__res_high_po w=0.35 l=10.825 m={copies} mult={copies}
xrbn4 RBN3 RBN4 GND sky130_fd_pr__res_high_po w=0.35 l=10.825 m={copies} mult={copies}
xrbn5 RBN4 RBN5 GND sky130_fd_pr__res_high_po w=0.35 l=10.825 m={copies} mult={copies}
xrbn6 RBN5 RBN6 GND sky130_fd_pr__res_high_po w=0.35 l=10.825 m={copies} mult={copies}
xrbn7 RBN6 RBN7 GND sky130_fd_pr__res_high_po w=0.35 l=10.825 m={copies} mult={copies}
xrbn8 RBN7 RBN8 GND sky130_fd_pr__res_high_po w=0.35 l=10.825 m={copies} mult={copies}
xrbn9 RBN8 RBN9 GND sky130_fd_pr__res_high_po w=0.35 l=10.825 m={copies} mult={copies}
xrbn10 RBN9 RBN10 GND sky130_fd_pr__res_high_po w=0.35 l=10.825 m={copies} mult={copies}
xrbn11 RBN10 RBN11 GND sky130_fd_pr__res_high_po w=0.35 l=10.825 m={copies} mult={copies}
xrbn12 RBN11 RBN12 GND sky130_fd_pr__res_high_po w=0.35 l=10.825 m={copies} mult={copies}
xrbn13 RBN12 RBN13 GND sky130_fd_pr__res_high_po w=0.35 l=10.825 m={copies} mult={copies}
xrbn14 RBN13 RBN14 GND sky130_fd_pr__res_high_po w=0.35 l=10.825 m={copies} mult={copies}
xrbn15 RBN14 RBN15 GND sky130_fd_pr__res_high_po w=0.35 l=10.825 m={copies} mult={copies}
xrbn16 RBN15 RBN16 GND sky130_fd_pr__res_high_po w=0.35 l=10.825 m={copies} mult={copies}
xrbn17 RBN16 RBN17 GND sky130_fd_pr__res_high_po w=0.35 l=10.825 m={copies} mult={copies}
xrbn18 RBN17 RBN18 GND sky130_fd_pr__res_high_po w=0.35 l=10.825 m={copies} mult={copies}
xrbn19 RBN18 RBN19 GND sky130_fd_pr__res_high_po w=0.35 l=10.825 m={copies} mult={copies}
xrbn20 RBN19 RBN20 GND sky130_fd_pr__res_high_po w=0.35 l=10.825 m={copies} mult={copies}
xrbn21 RBN20 RBN21 GND sky130_fd_pr__res_high_po w=0.35 l=10.825 m={copies} mult={copies}
xrbn22 RBN21 RBN22 GND sky130_fd_pr__res_high_po w=0.35 l=10.825 m={copies} mult={copies}
xrbn23 RBN22 RBN23 GND sky130_fd_pr__res_high_po w=0.35 l=10.825 m={copies} mult={copies}
xrbn24 RBN23 RBN24 GND sky130_fd_pr__res_high_po w=0.35 l=10.825 m={copies} mult={copies}
xrbn25 RBN24 RBN25 GND sky130_fd_pr__res_high_po w=0.35 l=10.825 m={copies} mult={copies}
xrbn26 RBN25 RBN26 GND sky130_fd_pr__res_high_po w=0.35 l=10.825 m={copies} mult={copies}
xrbn27 RBN26 RBN27 GND sky130_fd_pr__res_high_po w=0.35 l=10.825 m={copies} mult={copies}
xrbn28 RBN27 RBN28 GND sky130_fd_pr__res_high_po w=0.35 l=10.825 m={copies} mult={copies}
xrbn29 RBN28 RBN29 GND sky130_fd_pr__res_high_po w=0.35 l=10.825 m={copies} mult={copies}
xrbn30 RBN29 RBN30 GND sky130_fd_pr__res_high_po w=0.35 l=10.825 m={copies} mult={copies}
xrbn31 RBN30 RBN31 GND sky130_fd_pr__res_high_po w=0.35 l=10.825 m={copies} mult={copies}
xrbn32 RBN31 RBN32 GND sky130_fd_pr__res_high_po w=0.35 l=10.825 m={copies} mult={copies}
xrbn33 RBN32 RBN33 GND sky130_fd_pr__res_high_po w=0.35 l=10.825 m={copies} mult={copies}
xrbn34 RBN33 VBN GND sky130_fd_pr__res_high_po w=0.35 l=10.825 m={copies} mult={copies}
xmnd VBN VBN GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.8 l=4 ad=0.232 as=0.232 pd=2.18 ps=2.18 m={copies} mult={copies}  $ gm/id 5, one fifth of a sink
xcbn VBN GND sky130_fd_pr__cap_mim_m3_1 w=11.1 l=11.1 m={copies} mult={copies}  $ 0.25 pF, filters bias noise off the sinks above 2 MHz

* folding sinks
xmn1 F1 VBN GND GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m={copies} mult={copies}  $ 7.1 uA at gm/id 5, low gm and l=4 for noise
xmn2 F2 VBN GND GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m={copies} mult={copies}  $ 7.1 uA at gm/id 5, low gm and l=4 for noise

* nmos cascodes
xmn3 D1 VBNC F1 GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m={copies} mult={copies}  $ 2.1 uA at gm/id 12, l=2 for gm/gds
xmn4 OUT VBNC F2 GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m={copies} mult={copies}  $ 2.1 uA at gm/id 12, l=2 for gm/gds

* low-voltage cascode mirror
xmp5 S5 D1 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4.8 l=2 ad=1.392 as=1.392 pd=10.18 ps=10.18 m={copies} mult={copies}  $ 2.1 uA at gm/id 8
xmp6 S6 D1 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4.8 l=2 ad=1.392 as=1.392 pd=10.18 ps=10.18 m={copies} mult={copies}  $ 2.1 uA at gm/id 8

* the cascode wells are tied to their sources. With the well on VDDA, impact ionisation at 2.3 V of vsd
* (ff, 3.6 V, OUT at VREF) bypassed the cascode and cut the gain to 54 dB.
xmp7 D1 IB S5 S5 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 m={copies} mult={copies}  $ 2.1 uA at gm/id 12
xmp8 OUT IB S6 S6 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 m={copies} mult={copies}  $ 2.1 uA at gm/id 12

.ends ota
