* cmp_offset: comparator threshold against VREF after auto-zero, following a large decision one row earlier

.include ../spice/column.spice
.include ../spice/array_bias.spice

.param rclk=1k columns=1023
.param previous=0.5 delta=0
.param held=0

* switch charge and the release are millivolt events on volt-level nodes, so the tolerance is tightened
.options reltol=1e-5

* supplies and bias current
vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}
vbsup bsup 0 {vdd + 1}
ibias bsup ibias 10u

* bias and references; the ota current returns to VDDA, since no ota sits on it
xarray_bias vdda 0 ibias vbn vbnc vref vtl vtm vth array_bias
xbias vdda 0 vbn vbnc low pc ib_ota en ib_cmp column_bias
rota ib_ota vdda 1k

* clocks at VDDA level through the timing generator's output resistance, rows of 5 us from zero
vhigh high_s 0 {vdd}
vlow low 0 0
ren high_s en {rclk/1024}
vaz az_s 0 pwl(0 {vdd} 1.5u {vdd} 1.51u 0 5u 0 5.01u {vdd} 6.5u {vdd} 6.51u 0)
raz az_s az {rclk/1024}

* one strobe at SHS of each row; with the input held, four more in the last row
vlatch latch_s 0 pwl(0 0 4.85u 0 4.86u {vdd} 4.99u {vdd} 5u 0
+ 7.85u 0 7.86u {vdd*held} 7.99u {vdd*held} 8u 0 8.35u 0 8.36u {vdd*held} 8.49u {vdd*held} 8.5u 0
+ 8.85u 0 8.86u {vdd*held} 8.99u {vdd*held} 9u 0 9.35u 0 9.36u {vdd*held} 9.49u {vdd*held} 9.5u 0
+ 9.85u 0 9.86u {vdd} 9.99u {vdd} 10u 0)
rlatch latch_s latch {rclk/1024}

* OUT as the cds stage gives it: near VREF from each row start, the large level of the first row from its PH_AMP
vshape shape 0 pwl(0 0 1.8u 0 1.81u {previous} 5u {previous} 5.01u {delta} 10u {delta})
binp out_s 0 v = v(vref) + v(shape)
rout out_s out 1k
xnext out 0 sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3

* the comparator and its logic load
xcmp vdda 0 out vref az latch ib_cmp en dec comparator
xdown vddd 0 dec dec_l lvl_down

* the other columns' comparators on VREF and their bias on VBN and VBNC, strobed together and fed the same OUT;
* in calibration rows no row is selected, so the rest of the other columns holds still
xrest_bias vdda 0 vbn vbnc low pc_rest ib_ota_rest en ib_cmp_rest column_bias copies={columns}
rrest_ota ib_ota_rest vdda 1
rrest_out out_s out_rest {rclk/columns}
xrest_next out_rest 0 sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3 m={columns} mult={columns}
xrest_cmp vdda 0 out_rest vref az latch ib_cmp_rest en dec_rest comparator copies={columns}

* time-step limit: a breakpoint every 0.5 ns over the release of auto-zero and over LATCH's rising edges,
* so that the switch charge is resolved and the regeneration is not damped by long steps
vrelease1 steps1 0 pulse(0 1 1.495u 0.5n 0.5n 0 1n 80)
vrelease2 steps2 0 pulse(0 1 6.495u 0.5n 0.5n 0 1n 80)
vstrobe1 steps3 0 pulse(0 1 4.845u 0.5n 0.5n 0 1n 60)
vstrobe2 steps4 0 pulse(0 1 9.845u 0.5n 0.5n 0 1n 60)
vheld1 steps5 0 pulse(0 1 {held > 0.5 ? 7.845u : 20u} 0.5n 0.5n 0 1n 60)
vheld2 steps6 0 pulse(0 1 {held > 0.5 ? 8.345u : 20u} 0.5n 0.5n 0 1n 60)
vheld3 steps7 0 pulse(0 1 {held > 0.5 ? 8.845u : 20u} 0.5n 0.5n 0 1n 60)
vheld4 steps8 0 pulse(0 1 {held > 0.5 ? 9.345u : 20u} 0.5n 0.5n 0 1n 60)
rsteps1 steps1 0 1k
rsteps2 steps2 0 1k
rsteps3 steps3 0 1k
rsteps4 steps4 0 1k
rsteps5 steps5 0 1k
rsteps6 steps6 0 1k
rsteps7 steps7 0 1k
rsteps8 steps8 0 1k

.csparam logic_half = {vddd/2}

.control
set num_threads=1
save v(dec_l)

* threshold by bisection over -2 to +2 mV, after a large decision above and below
set sides = ( high low )
let side = 1
foreach level 0.5 -0.5
  set name = $sides[$&side]
  set bottom = -2e-3
  set top = 2e-3
  let trial = 1
  repeat 6
    let middle = ($bottom + $top) / 2
    alterparam previous = $level
    alterparam delta = $&middle
    alterparam held = 0
    reset
    tran 1n 10u 0 10n
    meas tran decision find v(dec_l) at=9.9u
    let above = decision gt logic_half
    let trial_mv = 1e3 * middle
    echo "{$name}_trial{$&trial}_mv = $&trial_mv"
    echo "{$name}_trial{$&trial}_decision = $&above"
    if above
      set top = "$&middle"
    else
      set bottom = "$&middle"
    end
    destroy all
    let trial = trial + 1
  end
  let threshold_{$name} = ($bottom + $top) / 2
  let side = side + 1
end

* five strobes 0.1 mV either side of the threshold with the input held, after an auto-zero at that input
let centre = (threshold_high + threshold_low) / 2
set held = ( above below )
let side = 1
foreach shift 1e-4 -1e-4
  let input = centre + $shift
  set name = $held[$&side]
  alterparam previous = $&input
  alterparam delta = $&input
  alterparam held = 1
  reset
  tran 1n 10u 0 10n
  meas tran read1 find v(dec_l) at=7.9u
  meas tran late1 find v(dec_l) at=7.98u
  meas tran read2 find v(dec_l) at=8.4u
  meas tran read3 find v(dec_l) at=8.9u
  meas tran read4 find v(dec_l) at=9.4u
  meas tran read5 find v(dec_l) at=9.9u
  meas tran late5 find v(dec_l) at=9.98u
  let input_mv = 1e3 * input
  let reads = vector(7)
  let reads[0] = read1 gt logic_half
  let reads[1] = late1 gt logic_half
  let reads[2] = read2 gt logic_half
  let reads[3] = read3 gt logic_half
  let reads[4] = read4 gt logic_half
  let reads[5] = read5 gt logic_half
  let reads[6] = late5 gt logic_half
  echo "held_{$name}_input_mv = $&input_mv"
  let index = 0
  while index < 7
    let read = reads[index]
    echo "held_{$name}_read{$&index}_decision = $&read"
    let index = index + 1
  end
  destroy all
  let side = side + 1
end
.endc

.end
