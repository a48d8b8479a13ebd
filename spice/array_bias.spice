.subckt array_bias VDDA GND IBIAS VBN VBNC VREF VTL VTM VTH

* reference from the pin, as one column load
xpin_resistor IBIAS reference_cascode_gate GND sky130_fd_pr__res_high_po w=0.69 l=20.1  $ 10 kohm between the pin and the cascode gate
xlift_resistor reference_cascode_gate reference_gate GND sky130_fd_pr__res_high_po w=0.69 l=83.8  $ 40 kohm at 10 uA
xreference reference reference_gate GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2.45 l=2 ad=0.7105 as=0.7105 pd=5.48 ps=5.48 m=8 mult=8  $ 1.25 uA unit at gm/id 12
xreference_cascode reference_gate reference_cascode_gate reference GND sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=8 mult=8

* pmos reference, 10 uA
xpmos_sink pmos_cascode reference_gate GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2.45 l=2 ad=0.7105 as=0.7105 pd=5.48 ps=5.48 m=8 mult=8
xpmos_sink_cascode pmos_diode reference_cascode_gate pmos_cascode GND sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=8 mult=8
xpmos_diode pmos_diode pmos_diode VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4.8 l=2 ad=1.392 as=1.392 pd=10.18 ps=10.18 m=4 mult=4  $ 2.5 uA unit at gm/id 8
* the mirrors below carry about 2.7 mA, so the reference's noise is filtered off their gates
xgate_filter pmos_diode pmos_gate GND sky130_fd_pr__res_high_po w=0.35 l=42.8  $ 40 kohm
xgate_cap pmos_gate VDDA sky130_fd_pr__cap_mim_m3_1 w=50 l=50 m=2 mult=2  $ 10 pF, about 1.5 us with the mirror gates

* vbn and vbnc at 400 uA, a low impedance for the gates of 1024 columns
* every row start steps the bus in every column and kicks vbnc by about 0.2 V. At 80 uA through 5 kohm it took
* about 1 us to recover and moved a read in the array by 25 mV at OUT.
xmaster_source VBNC pmos_gate VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4.8 l=2 ad=1.392 as=1.392 pd=10.18 ps=10.18 m=160 mult=160
xmaster_lift VBNC VBN GND sky130_fd_pr__res_high_po w=1.41 l=3.7  $ 1.1 kohm at 400 uA keeps the 0.45 V of the column cascodes
xmaster master VBN GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2.45 l=2 ad=0.7105 as=0.7105 pd=5.48 ps=5.48 m=320 mult=320
xmaster_cascode VBN VBNC master GND sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=320 mult=320
xvbn_cap VBN GND sky130_fd_pr__cap_mim_m3_1 w=50 l=50 m=4 mult=4  $ 20 pF against the row-start kick of the mirror drains
xvbnc_cap VBNC GND sky130_fd_pr__cap_mim_m3_1 w=50 l=50 m=10 mult=10  $ 50 pF against the bus steps on the cascode gates

* vref, a 1 mA diode
xvref_source VREF pmos_gate VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4.8 l=2 ad=1.392 as=1.392 pd=10.18 ps=10.18 m=400 mult=400
xvref_diode VREF VREF GND GND sky130_fd_pr__nfet_g5v0d10v5 w=14.8 l=8 ad=4.292 as=4.292 pd=30.18 ps=30.18 m=400 mult=400  $ gm/id 11, 90 ohm, long for low 1/f
xvref_cap VREF GND sky130_fd_pr__cap_mim_m3_1 w=50 l=50 m=100 mult=100  $ 500 pF

* trim ladder, 250 uA through two legs into a 1.25 mA diode
xladder_source VTH pmos_gate VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4.8 l=2 ad=1.392 as=1.392 pd=10.18 ps=10.18 m=100 mult=100
xladder_high VTH VTM GND sky130_fd_pr__res_high_po w=5.73 l=1.25  $ 143 ohm with its contacts, 37.5 mV at 262 uA
xladder_low VTM VTL GND sky130_fd_pr__res_high_po w=5.73 l=1.25
xvtl_source VTL pmos_gate VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4.8 l=2 ad=1.392 as=1.392 pd=10.18 ps=10.18 m=400 mult=400
xladder_diode VTL VTL GND GND sky130_fd_pr__nfet_g5v0d10v5 w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 m=500 mult=500  $ gm/id 20, 40 ohm
xvth_cap VTH GND sky130_fd_pr__cap_mim_m3_1 w=50 l=50 m=100 mult=100  $ 500 pF each
xvtm_cap VTM GND sky130_fd_pr__cap_mim_m3_1 w=50 l=50 m=100 mult=100
xvtl_cap VTL GND sky130_fd_pr__cap_mim_m3_1 w=50 l=50 m=100 mult=100

.ends array_bias
