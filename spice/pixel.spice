.subckt pixel VDDA GND FD RST S1_N S2_N S2 PC RS_N COL copies=1

* floating diffusion
* the reset source area and perimeter stand for the whole diffusion, about 3.4 fF on FD with sf1's gate at tt
xreset VDDA RST FD GND sky130_fd_pr__nfet_05v0_nvt w=0.42 l=0.9 ad=0.1218 as=1.5 pd=1.42 ps=5 m={copies} mult={copies}  $ narrowest, for a small reset kick
xfollower1 VDDA FD sample GND sky130_fd_pr__nfet_05v0_nvt w=4 l=0.9 ad=1.16 as=1.16 pd=8.58 ps=8.58 m={copies} mult={copies}  $ gm/id 26 at 1 uA, keeps s1 on at the bright end
xpc_load sample PC GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1.4 l=8 ad=0.406 as=0.406 pd=3.38 ps=3.38 m={copies} mult={copies}  $ 1 uA at gm/id 5.5: low gm, and area against 1/f

* sample and hold
* s1, s2 and the dummy share one c1 diffusion, so each has half a strip there
xs1 sample S1_N c1 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.145 pd=2.58 ps=0.58 m={copies} mult={copies}  $ only the 0.5 um bin keeps overdrive at ss_cold
* s2 is wider than s1 because s1 opens into a follower that cannot sink, so more of its charge lands on c1
xs2 c1 S2_N c2 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=0.5 ad=0.203 as=0.406 pd=0.58 ps=3.38 m={copies} mult={copies}  $ c2's kick matches s1's on c1
xs2_dummy c1 S2 c1 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=0.5 ad=0.203 as=0.203 pd=0.58 ps=0.58 m={copies} mult={copies}  $ returns s2's charge to c1
xc1 c1 GND sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 m={copies} mult={copies}  $ 100 fF
xc2 c2 GND sky130_fd_pr__cap_mim_m3_1 w=7.04 l=7.04 m={copies} mult={copies}  $ 3.4 fF more: c1 alone carries the cancel device and s1's drain
* an always-off copy of s2's dummy on c2 balances the dummy's overlap and junction on c1, so the two share equally
xc2_balance c2 VDDA c2 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=0.5 ad=0.203 as=0.203 pd=0.58 ps=0.58 m={copies} mult={copies}

* row readout
* a deselected row puts sf2's channel, both drains and the cancel device on the bus, so each is the smallest that works
xrow_select row RS_N VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={copies} mult={copies}  $ drops 0.27 V at 10 uA
xfollower2 row c2 COL GND sky130_fd_pr__nfet_05v0_nvt w=0.42 l=0.9 ad=0.1218 as=0.174 pd=1.42 ps=1.78 m={copies} mult={copies}  $ least channel charge for 10 uA, gm/id 2.8
* in the global sample every row shares the load, so sf2 holds less gate charge than in its read and c2 alone gives
* it up at shr. the bus sits higher in the sample, and as it falls back to its read level the cancel device's overlap
* takes the same charge from c1, so both samples shift alike. it is off at every sample
xcancel COL c1 COL GND sky130_fd_pr__nfet_g5v0d10v5 w=0.6 l=0.5 ad=0.174 as=0 pd=1.78 ps=0 m={copies} mult={copies}  $ shares sf2's source strip
xcancel_balance VDDA c2 VDDA GND sky130_fd_pr__nfet_g5v0d10v5 w=0.6 l=0.5 ad=0.174 as=0.174 pd=1.78 ps=1.78 m={copies} mult={copies}  $ its gate capacitance on c2

.ends pixel
