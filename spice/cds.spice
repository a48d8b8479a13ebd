.subckt cds VDDA GND COL INN OUT PH_RST PH_AMP CAL VTL VTM VTH T0 T1 T2 T3 T4 T5 copies=1

* input and feedback capacitors, top plates on INN
xcin0 INN COL sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 m={copies} mult={copies}  $ 100 fF unit, four make cin
xcin1 INN COL sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 m={copies} mult={copies}
xcin2 INN COL sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 m={copies} mult={copies}
xcin3 INN COL sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 m={copies} mult={copies}
xcf INN OUT sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 m={copies} mult={copies}  $ 100 fF unit, gain 4

* reset switch
xmn_rst PH_RST_N PH_RST GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m={copies} mult={copies}  $ smallest 5 v logic, it drives a few fF of gate
xmp_rst PH_RST_N PH_RST VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={copies} mult={copies}
xmrst OUT PH_RST INN GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={copies} mult={copies}  $ 3.4 to 5.8 kohm at 1 V keeps the reset loop above 78 degrees
xmdum INN PH_RST_N INN GND sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m={copies} mult={copies}  $ half-size dummy, without it inn keeps 1.8 fC (+18 mV at OUT, tt)

* phase decode
xmn_amp PH_AMP_N PH_AMP GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m={copies} mult={copies}
xmp_amp PH_AMP_N PH_AMP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={copies} mult={copies}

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

* bit decode and plate switches
xbit0 VDDA GND T0 PH_AMP_N PLATE0 COMPLEMENT0 VTL VTM VTH trim_bit copies={copies}
xbit1 VDDA GND T1 PH_AMP_N PLATE1 COMPLEMENT1 VTL VTM VTH trim_bit copies={copies}
xbit2 VDDA GND T2 PH_AMP_N PLATE2 COMPLEMENT2 VTL VTM VTH trim_bit copies={copies}
xbit3 VDDA GND T3 PH_AMP_N PLATE3 COMPLEMENT3 VTL VTM VTH trim_bit copies={copies}
xbit4 VDDA GND T4 PH_AMP_N PLATE4 COMPLEMENT4 VTL VTM VTH trim_bit copies={copies}
xbit5 VDDA GND T5 PH_AMP_N PLATE5 COMPLEMENT5 VTL VTM VTH trim_bit copies={copies}

* half-lsb unit, steps in calibration rows only
xcuh INN BH sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xmn_cal CAL_N CAL GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m={copies} mult={copies}
xmp_cal CAL_N CAL VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={copies} mult={copies}
xmna_half HALF_LOW PH_AMP_N GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m={copies} mult={copies}
xmnb_half HALF_LOW CAL_N GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m={copies} mult={copies}
xmpa_half HALF_LOW_P PH_AMP_N VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={copies} mult={copies}
xmpb_half HALF_LOW CAL_N HALF_LOW_P VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={copies} mult={copies}
xmn_half HALF_MID HALF_LOW GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m={copies} mult={copies}
xmp_half HALF_MID HALF_LOW VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={copies} mult={copies}
xshm BH HALF_MID VTM GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={copies} mult={copies}
xshl BH HALF_LOW VTL GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={copies} mult={copies}

.ends cds
