* model block run of the pixel: four frames on the bus with the load, the PC driver and the other rows' gates

.param qstep=0.36f rows=1023 rclk=1k rline={rclk/1024} bus_side=11.2

* supplies and bias current
vvdda vdda 0 {vdd}
vbsup bsup 0 {vdd + 1}
ibias bsup ibias 10u

* bias, the column's pc driver and load; the ota current returns to VDDA, since no ota sits on it
xarray_bias vdda 0 ibias vbn vbnc vref vtl vtm vth array_bias
xbias vdda 0 vbn vbnc pc_en pc ib_ota low ib_cmp column_bias
rota ib_ota vdda 1k
vlow low 0 0
xload vdda 0 col vbn vbnc col_load

* frames of 10 us as in the column's benches: global sample, then the row read from 5 us
vrst rst_s 0 pulse({vdd} 0 1u 10n 10n 3.19u 10u)
rrst rst_s rst {rline}
vpc pc_s 0 pulse(0 {vdd} 0 10n 10n 4.09u 10u)
rpc pc_s pc_en {rline}
vs1 s1_s 0 pulse({vdd} 0 0 10n 10n 3.99u 10u)
rs1 s1_s s1_n {rline}
vs2n s2n_s 0 pulse(0 {vdd} 2u 10n 10n 4.79u 10u)
rs2n s2n_s s2_n {rline}
vs2 s2_s 0 pulse({vdd} 0 2u 10n 10n 4.79u 10u)
rs2 s2_s s2 {rline}
vrs rs_s 0 pwl(0 {vdd} 10n 0 4.2u 0 4.21u {vdd} 5u {vdd} 5.01u 0 9.9u 0 9.91u {vdd} 10u {vdd} r=0)
rrs rs_s rs_n {rline}
vrows_s2n rows_s2n_s 0 pulse({vdd} 0 0 10n 10n 1.99u 10u)
rrows_s2n rows_s2n_s rows_s2_n {rline}
vrows_s2 rows_s2_s 0 pulse(0 {vdd} 0 10n 10n 1.99u 10u)
rrows_s2 rows_s2_s rows_s2 {rline}
vrows_rs rows_rs_s 0 pulse({vdd} 0 0 10n 10n 4.19u 10u)
rrows_rs rows_rs_s rows_rs_n {rline}

* photodiode transfer, 0, 0.2, 0.4 and 0.6 V of swing
ipd fd 0 pwl(0 0 2.2u 0 2.21u {0*qstep/1u} 3.2u {0*qstep/1u} 3.21u 0 12.2u 0 12.21u {2*qstep/1u} 13.2u {2*qstep/1u} 13.21u 0 22.2u 0 22.21u {4*qstep/1u} 23.2u {4*qstep/1u} 23.21u 0 32.2u 0 32.21u {6*qstep/1u} 33.2u {6*qstep/1u} 33.21u 0)
ipd_rows fd_rows 0 pwl(0 0 2.2u 0 2.21u {0*rows*qstep/1u} 3.2u {0*rows*qstep/1u} 3.21u 0 12.2u 0 12.21u {2*rows*qstep/1u} 13.2u {2*rows*qstep/1u} 13.21u 0 22.2u 0 22.21u {4*rows*qstep/1u} 23.2u {4*rows*qstep/1u} 23.21u 0 32.2u 0 32.21u {6*rows*qstep/1u} 33.2u {6*rows*qstep/1u} 33.21u 0)

* the pixel, the other rows, and the bus with cin's share of it
xpix vdda 0 fd rst s1_n s2_n s2 pc rs_n col pixel
xrows vdda 0 fd_rows rst s1_n rows_s2_n rows_s2 pc rows_rs_n col pixel copies={rows}
xbus col 0 sky130_fd_pr__cap_mim_m3_1 w={bus_side} l={bus_side}
xcin col 0 sky130_fd_pr__cap_mim_m3_1 w=13.8 l=13.8  $ cin, 400 fF

.control
set num_threads=1
save v(fd) v(col) v(xpix.c1) v(xpix.c2)
tran 5n 40u 0 20n
meas tran fd_rst0 find v(fd) at=2.1u
meas tran fd_sig0 find v(fd) at=3.9u
meas tran v1_0 find v(xpix.c1) at=4.6u
meas tran col_idle0 find v(col) at=4.9u
meas tran col_shr0 find v(col) at=6.7u
meas tran v2_0 find v(xpix.c2) at=6.75u
meas tran col_shs0 find v(col) at=9.85u
meas tran vb0 find v(xpix.c2) at=9.85u
meas tran settled0 when v(col)={col_shr0 + 0.99 * (col_shs0 - col_shr0)} td=6.8u cross=last
meas tran fd_rst1 find v(fd) at=12.1u
meas tran fd_sig1 find v(fd) at=13.9u
meas tran v1_1 find v(xpix.c1) at=14.6u
meas tran col_idle1 find v(col) at=14.9u
meas tran col_shr1 find v(col) at=16.7u
meas tran v2_1 find v(xpix.c2) at=16.75u
meas tran col_shs1 find v(col) at=19.85u
meas tran vb1 find v(xpix.c2) at=19.85u
meas tran settled1 when v(col)={col_shr1 + 0.99 * (col_shs1 - col_shr1)} td=16.8u cross=last
meas tran fd_rst2 find v(fd) at=22.1u
meas tran fd_sig2 find v(fd) at=23.9u
meas tran v1_2 find v(xpix.c1) at=24.6u
meas tran col_idle2 find v(col) at=24.9u
meas tran col_shr2 find v(col) at=26.7u
meas tran v2_2 find v(xpix.c2) at=26.75u
meas tran col_shs2 find v(col) at=29.85u
meas tran vb2 find v(xpix.c2) at=29.85u
meas tran settled2 when v(col)={col_shr2 + 0.99 * (col_shs2 - col_shr2)} td=26.8u cross=last
meas tran fd_rst3 find v(fd) at=32.1u
meas tran fd_sig3 find v(fd) at=33.9u
meas tran v1_3 find v(xpix.c1) at=34.6u
meas tran col_idle3 find v(col) at=34.9u
meas tran col_shr3 find v(col) at=36.7u
meas tran v2_3 find v(xpix.c2) at=36.75u
meas tran col_shs3 find v(col) at=39.85u
meas tran vb3 find v(xpix.c2) at=39.85u
meas tran settled3 when v(col)={col_shr3 + 0.99 * (col_shs3 - col_shr3)} td=36.8u cross=last
.endc
.end
