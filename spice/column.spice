* woodshutter column: one pixel, the column load, bias, the cds stage and the calibration comparator

.include pixel.spice
.include col_load.spice
.include bias.spice
.include ota.spice
.include cds.spice
.include cmp_preamp.spice
.include comparator.spice
.include lvl_up.spice
.include lvl_down.spice

.subckt column VDDA VDDD GND IBIAS FD RST S1_N S2_N S2 PC_EN RS_N COL PH_RST PH_AMP
+ TRIM_L0 TRIM_L1 TRIM_L2 TRIM_L3 TRIM_L4 TRIM_L5 CAL_L CMP_AZ_L CMP_LATCH_L CMP_L OUT VREF

* pixel and bus
xpix VDDA GND FD RST S1_N S2_N S2 PC RS_N COL pixel
xload VDDA GND IBIAS COL VBN VBNC col_load

* references and bias currents
xbias VDDA GND VBN VBNC PC_EN PC IB_OTA CAL IB_CMP VREF VTL VTM VTH bias

* cds stage
xota VDDA GND VREF INN OUT IB_OTA ota
xcds VDDA GND COL INN OUT PH_RST PH_AMP CAL VTL VTM VTH T0 T1 T2 T3 T4 T5 cds

* calibration comparator
xcmp VDDA GND OUT VREF AZ LATCH IB_CMP CAL DEC comparator

* logic interface
xup0 VDDA VDDD GND TRIM_L0 T0 lvl_up
xup1 VDDA VDDD GND TRIM_L1 T1 lvl_up
xup2 VDDA VDDD GND TRIM_L2 T2 lvl_up
xup3 VDDA VDDD GND TRIM_L3 T3 lvl_up
xup4 VDDA VDDD GND TRIM_L4 T4 lvl_up
xup5 VDDA VDDD GND TRIM_L5 T5 lvl_up
xupcal VDDA VDDD GND CAL_L CAL lvl_up
xupaz VDDA VDDD GND CMP_AZ_L AZ lvl_up
xuplatch VDDA VDDD GND CMP_LATCH_L LATCH lvl_up
xdown VDDD GND DEC CMP_L lvl_down

.ends column
