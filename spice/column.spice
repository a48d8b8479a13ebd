* woodshutter column: one pixel, the column load and bias, the cds stage and the calibration comparator

.include pixel.spice
.include col_load.spice
.include column_bias.spice
.include ota.spice
.include trim_decode.spice
.include cds_logic.spice
.include trim_switch.spice
.include cds.spice
.include cmp_preamp.spice
.include comparator.spice
.include lvl_up.spice
.include lvl_down.spice

.subckt column VDDA VDDD GND VBN VBNC VREF VTL VTM VTH FD RST S1_N S2_N S2 PC_EN RS_N PC COL PH_RST PH_AMP
+ TRIM_L0 TRIM_L1 TRIM_L2 TRIM_L3 TRIM_L4 TRIM_L5 CAL_L CMP_AZ_L CMP_LATCH_L CMP_L OUT copies=1

* pixel and bus
xpix VDDA GND FD RST S1_N S2_N S2 PC RS_N COL pixel copies={copies}
xload VDDA GND COL VBN VBNC col_load copies={copies}

* column currents and pc driver
xbias VDDA GND VBN VBNC PC_EN PC IB_OTA CAL IB_CMP column_bias copies={copies}

* cds stage
xota VDDA GND VREF INN OUT IB_OTA ota copies={copies}
xlogic VDDA GND PH_RST PH_AMP CAL T0 T1 T2 T3 T4 T5 PH_RST_N PH_AMP_N HIGH0 HIGH1 HIGH2 HIGH3 HIGH4 HIGH5
+ LOW0 LOW1 LOW2 LOW3 LOW4 LOW5 HALF_MID HALF_LOW cds_logic copies={copies}
xcds GND COL INN OUT PH_RST PH_RST_N PH_AMP_N HIGH0 HIGH1 HIGH2 HIGH3 HIGH4 HIGH5 LOW0 LOW1 LOW2 LOW3 LOW4 LOW5
+ HALF_MID HALF_LOW VTL VTM VTH cds copies={copies}

* calibration comparator
xcmp VDDA GND OUT VREF AZ LATCH IB_CMP CAL DEC comparator copies={copies}

* logic interface
xup0 VDDA VDDD GND TRIM_L0 T0 lvl_up copies={copies}
xup1 VDDA VDDD GND TRIM_L1 T1 lvl_up copies={copies}
xup2 VDDA VDDD GND TRIM_L2 T2 lvl_up copies={copies}
xup3 VDDA VDDD GND TRIM_L3 T3 lvl_up copies={copies}
xup4 VDDA VDDD GND TRIM_L4 T4 lvl_up copies={copies}
xup5 VDDA VDDD GND TRIM_L5 T5 lvl_up copies={copies}
xupcal VDDA VDDD GND CAL_L CAL lvl_up copies={copies}
xupaz VDDA VDDD GND CMP_AZ_L AZ lvl_up copies={copies}
xuplatch VDDA VDDD GND CMP_LATCH_L LATCH lvl_up copies={copies}
xdown VDDD GND DEC CMP_L lvl_down copies={copies}

.ends column
