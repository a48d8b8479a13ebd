* col_cal in co-simulation, reaching the column through VDDD buffers; the other columns' copies follow the same logic

.subckt logic VDDD GND RSTN CMP_L TRIM_L0 TRIM_L1 TRIM_L2 TRIM_L3 TRIM_L4 TRIM_L5 CAL_L CMP_AZ_L CMP_LATCH_L
+ REST_TRIM_L0 REST_TRIM_L1 REST_TRIM_L2 REST_TRIM_L3 REST_TRIM_L4 REST_TRIM_L5 REST_CAL_L REST_AZ_L REST_LATCH_L columns=1023
ain [RSTN CMP_L] [rstn_d cmp_d] tologic
.model tologic adc_bridge(in_low={0.3*vddd} in_high={0.7*vddd} rise_delay=1n fall_delay=1n)
acal [rstn_d cmp_d] [t5_d t4_d t3_d t2_d t1_d t0_d cal_d az_d latch_d row_d] colcal
.model colcal d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/col_cal_harness.vvp"]
aout [t5_d t4_d t3_d t2_d t1_d t0_d cal_d az_d latch_d] [t5_b t4_b t3_b t2_b t1_b t0_b cal_b az_b latch_b] fromlogic
.model fromlogic dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=10n t_fall=10n)

xb0 VDDD GND t0_b TRIM_L0 dbuf
xb1 VDDD GND t1_b TRIM_L1 dbuf
xb2 VDDD GND t2_b TRIM_L2 dbuf
xb3 VDDD GND t3_b TRIM_L3 dbuf
xb4 VDDD GND t4_b TRIM_L4 dbuf
xb5 VDDD GND t5_b TRIM_L5 dbuf
xbcal VDDD GND cal_b CAL_L dbuf
xbaz VDDD GND az_b CMP_AZ_L dbuf
xblatch VDDD GND latch_b CMP_LATCH_L dbuf

xr0 VDDD GND t0_b REST_TRIM_L0 dbuf copies={columns}
xr1 VDDD GND t1_b REST_TRIM_L1 dbuf copies={columns}
xr2 VDDD GND t2_b REST_TRIM_L2 dbuf copies={columns}
xr3 VDDD GND t3_b REST_TRIM_L3 dbuf copies={columns}
xr4 VDDD GND t4_b REST_TRIM_L4 dbuf copies={columns}
xr5 VDDD GND t5_b REST_TRIM_L5 dbuf copies={columns}
xrcal VDDD GND cal_b REST_CAL_L dbuf copies={columns}
xraz VDDD GND az_b REST_AZ_L dbuf copies={columns}
xrlatch VDDD GND latch_b REST_LATCH_L dbuf copies={columns}
.ends logic
