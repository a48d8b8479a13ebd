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

* bit 0
xcu0_0 INN B0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}  $ cu, 2.65 fF at tt
xmn_t0 TN0 T0 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m={copies} mult={copies}
xmp_t0 TN0 T0 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={copies} mult={copies}
xmna_high0 HIGH0 PH_AMP_N GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m={copies} mult={copies}
xmnb_high0 HIGH0 TN0 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m={copies} mult={copies}
xmpa_high0 HIGH0_P PH_AMP_N VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={copies} mult={copies}
xmpb_high0 HIGH0 TN0 HIGH0_P VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={copies} mult={copies}
xmna_low0 LOW0 PH_AMP_N GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m={copies} mult={copies}
xmnb_low0 LOW0 T0 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m={copies} mult={copies}
xmpa_low0 LOW0_P PH_AMP_N VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={copies} mult={copies}
xmpb_low0 LOW0 T0 LOW0_P VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={copies} mult={copies}
xsm0 B0 PH_AMP_N VTM GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={copies} mult={copies}  $ nmos passes 1.5 V below 14 kohm at 3.0 V, ss
xsh0 B0 HIGH0 VTH GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={copies} mult={copies}
xsl0 B0 LOW0 VTL GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={copies} mult={copies}

* bit 1
xcu1_0 INN B1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcu1_1 INN B1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xmn_t1 TN1 T1 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m={copies} mult={copies}
xmp_t1 TN1 T1 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={copies} mult={copies}
xmna_high1 HIGH1 PH_AMP_N GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m={copies} mult={copies}
xmnb_high1 HIGH1 TN1 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m={copies} mult={copies}
xmpa_high1 HIGH1_P PH_AMP_N VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={copies} mult={copies}
xmpb_high1 HIGH1 TN1 HIGH1_P VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={copies} mult={copies}
xmna_low1 LOW1 PH_AMP_N GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m={copies} mult={copies}
xmnb_low1 LOW1 T1 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m={copies} mult={copies}
xmpa_low1 LOW1_P PH_AMP_N VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={copies} mult={copies}
xmpb_low1 LOW1 T1 LOW1_P VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={copies} mult={copies}
xsm1 B1 PH_AMP_N VTM GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={copies} mult={copies}
xsh1 B1 HIGH1 VTH GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={copies} mult={copies}
xsl1 B1 LOW1 VTL GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={copies} mult={copies}

* bit 2
xcu2_0 INN B2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcu2_1 INN B2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcu2_2 INN B2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcu2_3 INN B2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xmn_t2 TN2 T2 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m={copies} mult={copies}
xmp_t2 TN2 T2 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={copies} mult={copies}
xmna_high2 HIGH2 PH_AMP_N GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m={copies} mult={copies}
xmnb_high2 HIGH2 TN2 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m={copies} mult={copies}
xmpa_high2 HIGH2_P PH_AMP_N VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={copies} mult={copies}
xmpb_high2 HIGH2 TN2 HIGH2_P VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={copies} mult={copies}
xmna_low2 LOW2 PH_AMP_N GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m={copies} mult={copies}
xmnb_low2 LOW2 T2 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m={copies} mult={copies}
xmpa_low2 LOW2_P PH_AMP_N VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={copies} mult={copies}
xmpb_low2 LOW2 T2 LOW2_P VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={copies} mult={copies}
xsm2 B2 PH_AMP_N VTM GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={copies} mult={copies}
xsh2 B2 HIGH2 VTH GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={copies} mult={copies}
xsl2 B2 LOW2 VTL GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={copies} mult={copies}

* bit 3
xcu3_0 INN B3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcu3_1 INN B3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcu3_2 INN B3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcu3_3 INN B3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcu3_4 INN B3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcu3_5 INN B3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcu3_6 INN B3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcu3_7 INN B3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xmn_t3 TN3 T3 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m={copies} mult={copies}
xmp_t3 TN3 T3 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={copies} mult={copies}
xmna_high3 HIGH3 PH_AMP_N GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m={copies} mult={copies}
xmnb_high3 HIGH3 TN3 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m={copies} mult={copies}
xmpa_high3 HIGH3_P PH_AMP_N VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={copies} mult={copies}
xmpb_high3 HIGH3 TN3 HIGH3_P VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={copies} mult={copies}
xmna_low3 LOW3 PH_AMP_N GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m={copies} mult={copies}
xmnb_low3 LOW3 T3 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m={copies} mult={copies}
xmpa_low3 LOW3_P PH_AMP_N VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={copies} mult={copies}
xmpb_low3 LOW3 T3 LOW3_P VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={copies} mult={copies}
xsm3 B3 PH_AMP_N VTM GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={copies} mult={copies}
xsh3 B3 HIGH3 VTH GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={copies} mult={copies}
xsl3 B3 LOW3 VTL GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={copies} mult={copies}

* bit 4
xcu4_0 INN B4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcu4_1 INN B4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcu4_2 INN B4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcu4_3 INN B4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcu4_4 INN B4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcu4_5 INN B4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcu4_6 INN B4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcu4_7 INN B4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcu4_8 INN B4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcu4_9 INN B4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcu4_10 INN B4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcu4_11 INN B4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcu4_12 INN B4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcu4_13 INN B4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcu4_14 INN B4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcu4_15 INN B4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xmn_t4 TN4 T4 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m={copies} mult={copies}
xmp_t4 TN4 T4 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={copies} mult={copies}
xmna_high4 HIGH4 PH_AMP_N GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m={copies} mult={copies}
xmnb_high4 HIGH4 TN4 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m={copies} mult={copies}
xmpa_high4 HIGH4_P PH_AMP_N VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={copies} mult={copies}
xmpb_high4 HIGH4 TN4 HIGH4_P VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={copies} mult={copies}
xmna_low4 LOW4 PH_AMP_N GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m={copies} mult={copies}
xmnb_low4 LOW4 T4 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m={copies} mult={copies}
xmpa_low4 LOW4_P PH_AMP_N VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={copies} mult={copies}
xmpb_low4 LOW4 T4 LOW4_P VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={copies} mult={copies}
xsm4 B4 PH_AMP_N VTM GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={copies} mult={copies}
xsh4 B4 HIGH4 VTH GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={copies} mult={copies}
xsl4 B4 LOW4 VTL GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={copies} mult={copies}

* bit 5
xcu5_0 INN B5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcu5_1 INN B5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcu5_2 INN B5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcu5_3 INN B5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcu5_4 INN B5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcu5_5 INN B5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcu5_6 INN B5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcu5_7 INN B5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcu5_8 INN B5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcu5_9 INN B5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcu5_10 INN B5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcu5_11 INN B5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcu5_12 INN B5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcu5_13 INN B5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcu5_14 INN B5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcu5_15 INN B5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcu5_16 INN B5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcu5_17 INN B5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcu5_18 INN B5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcu5_19 INN B5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcu5_20 INN B5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcu5_21 INN B5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcu5_22 INN B5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcu5_23 INN B5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcu5_24 INN B5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcu5_25 INN B5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcu5_26 INN B5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcu5_27 INN B5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcu5_28 INN B5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcu5_29 INN B5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcu5_30 INN B5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xcu5_31 INN B5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={copies} mult={copies}
xmn_t5 TN5 T5 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m={copies} mult={copies}
xmp_t5 TN5 T5 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={copies} mult={copies}
xmna_high5 HIGH5 PH_AMP_N GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m={copies} mult={copies}
xmnb_high5 HIGH5 TN5 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m={copies} mult={copies}
xmpa_high5 HIGH5_P PH_AMP_N VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={copies} mult={copies}
xmpb_high5 HIGH5 TN5 HIGH5_P VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={copies} mult={copies}
xmna_low5 LOW5 PH_AMP_N GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m={copies} mult={copies}
xmnb_low5 LOW5 T5 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m={copies} mult={copies}
xmpa_low5 LOW5_P PH_AMP_N VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={copies} mult={copies}
xmpb_low5 LOW5 T5 LOW5_P VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={copies} mult={copies}
xsm5 B5 PH_AMP_N VTM GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={copies} mult={copies}
xsh5 B5 HIGH5 VTH GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={copies} mult={copies}
xsl5 B5 LOW5 VTL GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={copies} mult={copies}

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
