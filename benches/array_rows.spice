* the array with a second real row on the bus, for reading two rows in turn, and the other rows' PC gates
* on a port of their own

.include array.spice

.subckt array_rows VDDA VDDA_BIAS VDDA_REST VDDD GND IBIAS FD FD_TWO FD_ROWS FD_REST FD_REST_TWO RST S1_N PC_EN PC ROWS_PC
+ S2_N S2 RS_N TWO_S2_N TWO_S2 TWO_RS_N ROWS_S2_N ROWS_S2 ROWS_RS_N PH_RST PH_AMP
+ TRIM_L0 TRIM_L1 TRIM_L2 TRIM_L3 TRIM_L4 TRIM_L5 CAL_L CMP_AZ_L CMP_LATCH_L CMP_L OUT COL VREF
+ REST_TRIM_L0 REST_TRIM_L1 REST_TRIM_L2 REST_TRIM_L3 REST_TRIM_L4 REST_TRIM_L5 REST_CAL_L REST_AZ_L REST_LATCH_L
+ rows=1022 columns=1023

xbias VDDA_BIAS GND IBIAS VBN VBNC VREF VTL VTM VTH array_bias

* the column under test and its second row, the other rows, the bus and the next stage
xcol VDDA VDDD GND VBN VBNC VREF VTL VTM VTH FD RST S1_N S2_N S2 PC_EN RS_N PC COL PH_RST PH_AMP
+ TRIM_L0 TRIM_L1 TRIM_L2 TRIM_L3 TRIM_L4 TRIM_L5 CAL_L CMP_AZ_L CMP_LATCH_L CMP_L OUT column
xtwo VDDA GND FD_TWO RST S1_N TWO_S2_N TWO_S2 PC TWO_RS_N COL pixel
xrows VDDA GND FD_ROWS RST S1_N ROWS_S2_N ROWS_S2 ROWS_PC ROWS_RS_N COL pixel copies={rows}
xbus COL GND sky130_fd_pr__cap_mim_m3_1 w={bus_side} l={bus_side}
xnext OUT GND sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3

* the other columns, each with a first and a second row
xrest VDDA_REST VDDD GND VBN VBNC VREF VTL VTM VTH FD_REST RST S1_N S2_N S2 PC_EN RS_N REST_PC REST_COL PH_RST PH_AMP
+ REST_TRIM_L0 REST_TRIM_L1 REST_TRIM_L2 REST_TRIM_L3 REST_TRIM_L4 REST_TRIM_L5 REST_CAL_L REST_AZ_L REST_LATCH_L REST_CMP
+ REST_OUT column copies={columns}
xrest_two VDDA_REST GND FD_REST_TWO RST S1_N TWO_S2_N TWO_S2 REST_PC TWO_RS_N REST_COL pixel copies={columns}
xrest_bus REST_COL GND sky130_fd_pr__cap_mim_m3_1 w={rest_bus_side} l={rest_bus_side} m={columns} mult={columns}
xrest_next REST_OUT GND sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3 m={columns} mult={columns}

.ends array_rows
