.subckt cds GND COL INN OUT PH_RST PH_RST_N PH_AMP_N HIGH0 HIGH1 HIGH2 HIGH3 HIGH4 HIGH5 LOW0 LOW1 LOW2 LOW3 LOW4 LOW5
+ HALF_MID HALF_LOW VTL VTM VTH copies=1

* input and feedback capacitors, top plates on INN
xcin0 INN COL sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 m={copies} mult={copies}  $ 100 fF unit, four make cin
xcin1 INN COL sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 m={copies} mult={copies}
xcin2 INN COL sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 m={copies} mult={copies}
xcin3 INN COL sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 m={copies} mult={copies}
xcf INN OUT sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 m={copies} mult={copies}  $ 100 fF unit, gain 4

* reset switch
xmrst OUT PH_RST INN GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={copies} mult={copies}  $ 3.4 to 5.8 kohm at 1 V keeps the reset loop above 76 degrees, extracted
xmdum INN PH_RST_N INN GND sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m={copies} mult={copies}  $ half-size dummy, without it inn keeps 1.8 fC (+18 mV at OUT, tt)

* trim units, bit k is 2^k units
xcu0_0 INN PLATE0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}  $ cu, 2.65 fF at tt
xcu1_0 INN PLATE1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcu1_1 INN PLATE1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcu2_0 INN PLATE2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcu2_1 INN PLATE2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcu2_2 INN PLATE2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcu2_3 INN PLATE2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcu3_0 INN PLATE3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcu3_1 INN PLATE3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcu3_2 INN PLATE3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcu3_3 INN PLATE3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcu3_4 INN PLATE3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcu3_5 INN PLATE3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcu3_6 INN PLATE3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcu3_7 INN PLATE3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcu4_0 INN PLATE4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcu4_1 INN PLATE4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcu4_2 INN PLATE4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcu4_3 INN PLATE4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcu4_4 INN PLATE4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcu4_5 INN PLATE4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcu4_6 INN PLATE4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcu4_7 INN PLATE4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcu4_8 INN PLATE4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcu4_9 INN PLATE4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcu4_10 INN PLATE4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcu4_11 INN PLATE4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcu4_12 INN PLATE4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcu4_13 INN PLATE4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcu4_14 INN PLATE4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcu4_15 INN PLATE4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcu5_0 INN PLATE5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcu5_1 INN PLATE5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcu5_2 INN PLATE5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcu5_3 INN PLATE5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcu5_4 INN PLATE5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcu5_5 INN PLATE5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcu5_6 INN PLATE5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcu5_7 INN PLATE5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcu5_8 INN PLATE5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcu5_9 INN PLATE5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcu5_10 INN PLATE5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcu5_11 INN PLATE5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcu5_12 INN PLATE5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcu5_13 INN PLATE5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcu5_14 INN PLATE5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcu5_15 INN PLATE5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcu5_16 INN PLATE5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcu5_17 INN PLATE5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcu5_18 INN PLATE5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcu5_19 INN PLATE5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcu5_20 INN PLATE5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcu5_21 INN PLATE5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcu5_22 INN PLATE5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcu5_23 INN PLATE5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcu5_24 INN PLATE5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcu5_25 INN PLATE5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcu5_26 INN PLATE5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcu5_27 INN PLATE5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcu5_28 INN PLATE5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcu5_29 INN PLATE5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcu5_30 INN PLATE5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcu5_31 INN PLATE5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}

* complement units on ground
xcc0_0 GND COMPLEMENT0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}  $ one for every trim unit
xcc1_0 GND COMPLEMENT1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcc1_1 GND COMPLEMENT1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcc2_0 GND COMPLEMENT2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcc2_1 GND COMPLEMENT2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcc2_2 GND COMPLEMENT2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcc2_3 GND COMPLEMENT2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcc3_0 GND COMPLEMENT3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcc3_1 GND COMPLEMENT3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcc3_2 GND COMPLEMENT3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcc3_3 GND COMPLEMENT3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcc3_4 GND COMPLEMENT3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcc3_5 GND COMPLEMENT3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcc3_6 GND COMPLEMENT3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcc3_7 GND COMPLEMENT3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcc4_0 GND COMPLEMENT4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcc4_1 GND COMPLEMENT4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcc4_2 GND COMPLEMENT4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcc4_3 GND COMPLEMENT4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcc4_4 GND COMPLEMENT4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcc4_5 GND COMPLEMENT4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcc4_6 GND COMPLEMENT4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcc4_7 GND COMPLEMENT4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcc4_8 GND COMPLEMENT4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcc4_9 GND COMPLEMENT4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcc4_10 GND COMPLEMENT4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcc4_11 GND COMPLEMENT4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcc4_12 GND COMPLEMENT4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcc4_13 GND COMPLEMENT4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcc4_14 GND COMPLEMENT4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcc4_15 GND COMPLEMENT4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcc5_0 GND COMPLEMENT5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcc5_1 GND COMPLEMENT5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcc5_2 GND COMPLEMENT5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcc5_3 GND COMPLEMENT5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcc5_4 GND COMPLEMENT5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcc5_5 GND COMPLEMENT5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcc5_6 GND COMPLEMENT5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcc5_7 GND COMPLEMENT5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcc5_8 GND COMPLEMENT5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcc5_9 GND COMPLEMENT5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcc5_10 GND COMPLEMENT5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcc5_11 GND COMPLEMENT5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcc5_12 GND COMPLEMENT5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcc5_13 GND COMPLEMENT5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcc5_14 GND COMPLEMENT5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcc5_15 GND COMPLEMENT5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcc5_16 GND COMPLEMENT5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcc5_17 GND COMPLEMENT5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcc5_18 GND COMPLEMENT5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcc5_19 GND COMPLEMENT5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcc5_20 GND COMPLEMENT5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcc5_21 GND COMPLEMENT5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcc5_22 GND COMPLEMENT5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcc5_23 GND COMPLEMENT5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcc5_24 GND COMPLEMENT5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcc5_25 GND COMPLEMENT5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcc5_26 GND COMPLEMENT5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcc5_27 GND COMPLEMENT5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcc5_28 GND COMPLEMENT5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcc5_29 GND COMPLEMENT5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcc5_30 GND COMPLEMENT5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcc5_31 GND COMPLEMENT5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}

* plate switches
xswitch0 GND PLATE0 COMPLEMENT0 PH_AMP_N HIGH0 LOW0 VTL VTM VTH trim_switch copies={copies}
xswitch1 GND PLATE1 COMPLEMENT1 PH_AMP_N HIGH1 LOW1 VTL VTM VTH trim_switch copies={copies}
xswitch2 GND PLATE2 COMPLEMENT2 PH_AMP_N HIGH2 LOW2 VTL VTM VTH trim_switch copies={copies}
xswitch3 GND PLATE3 COMPLEMENT3 PH_AMP_N HIGH3 LOW3 VTL VTM VTH trim_switch copies={copies}
xswitch4 GND PLATE4 COMPLEMENT4 PH_AMP_N HIGH4 LOW4 VTL VTM VTH trim_switch copies={copies}
xswitch5 GND PLATE5 COMPLEMENT5 PH_AMP_N HIGH5 LOW5 VTL VTM VTH trim_switch copies={copies}

* half-lsb unit, steps in calibration rows only
xcuh INN BH sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xshm BH HALF_MID VTM GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={copies} mult={copies}
xshl BH HALF_LOW VTL GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={copies} mult={copies}

.ends cds
