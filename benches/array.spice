* one column in its array: array_bias, the column's other 1023 rows as one lumped pixel, and the other
* 1023 columns as one column whose every device is scaled by 1023, on the shared lines

.include ../spice/column.spice
.include ../spice/array_bias.spice

* bus capacitors of the column under test and of the other columns, which every bench shares
.param bus_side=11.2 rest_bus_side=42.1

.subckt array VDDA VDDA_BIAS VDDA_REST VDDD GND IBIAS FD FD_ROWS FD_REST RST S1_N PC_EN
+ S2_N S2 RS_N ROWS_S2_N ROWS_S2 ROWS_RS_N PH_RST PH_AMP
+ TRIM_L0 TRIM_L1 TRIM_L2 TRIM_L3 TRIM_L4 TRIM_L5 CAL_L CMP_AZ_L CMP_LATCH_L CMP_L OUT COL VREF
+ REST_TRIM_L0 REST_TRIM_L1 REST_TRIM_L2 REST_TRIM_L3 REST_TRIM_L4 REST_TRIM_L5 REST_CAL_L REST_AZ_L REST_LATCH_L
+ rows=1023 columns=1023

* shared references and bias
xbias VDDA_BIAS GND IBIAS VBN VBNC VREF VTL VTM VTH array_bias

* the column under test, with its bus and the next stage
xcol VDDA VDDD GND VBN VBNC VREF VTL VTM VTH FD RST S1_N S2_N S2 PC_EN RS_N PC COL PH_RST PH_AMP
+ TRIM_L0 TRIM_L1 TRIM_L2 TRIM_L3 TRIM_L4 TRIM_L5 CAL_L CMP_AZ_L CMP_LATCH_L CMP_L OUT column
* COL totals 4 pF at 1.5 V and tt with every row deselected and the stage in reset: the other rows give 3.2 pF,
* cin 0.4 pF, and the bus capacitor the rest
xrows VDDA GND FD_ROWS RST S1_N ROWS_S2_N ROWS_S2 PC ROWS_RS_N COL pixel copies={rows}
xbus COL GND sky130_fd_pr__cap_mim_m3_1 w={bus_side} l={bus_side}
xnext OUT GND sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3

* the other columns, reading the same row
xrest VDDA_REST VDDD GND VBN VBNC VREF VTL VTM VTH FD_REST RST S1_N S2_N S2 PC_EN RS_N REST_PC REST_COL PH_RST PH_AMP
+ REST_TRIM_L0 REST_TRIM_L1 REST_TRIM_L2 REST_TRIM_L3 REST_TRIM_L4 REST_TRIM_L5 REST_CAL_L REST_AZ_L REST_LATCH_L REST_CMP
+ REST_OUT column copies={columns}
xrest_bus REST_COL GND sky130_fd_pr__cap_mim_m3_1 w={rest_bus_side} l={rest_bus_side} m={columns} mult={columns}  $ with one pixel and cin, 4 pF
xrest_next REST_OUT GND sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3 m={columns} mult={columns}

.ends array
