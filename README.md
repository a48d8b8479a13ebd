# woodshutter column

woodshutter column is the pixel-and-column readout IP of a SKY130 global-shutter machine-vision sensor. One 8T
voltage-domain pixel drives a 4 pF column bus, which a switched-capacitor CDS stage of gain 4 reads by charge
sharing with S2 left closed. At power-up a SystemVerilog state machine trims the column offset with a 6-bit
capacitive array, by binary search on the decisions of an auto-zeroed latch comparator, so that the offset left
at the bus is a fraction of a millivolt rather than a fixed-pattern term for the camera to correct. The analog
runs on 5 V devices from 3.0 to 3.6 V and the logic on 1.8 V, from -20 to 85 C. Every block is hand-written
SPICE on the kit's devices, sized from gm/ID tables generated in ngspice.

```
  pixel (one per row)                                              column (one per column)

  VDDA ─ RST ─┐                       VDDA ─ RS (PMOS, drain side)
              FD ─ SF1 ─┬─ S1 ─ C1 ─ S2 ─ C2 ─ SF2 ─┬─ COL (4 pF) ─ Cin ─┬─[ OTA ]─┬─ OUT ─ next stage (1 pF)
  bench charge┘         PC        S2's dummy        col_load (10 uA)     ├── Cf ───┤
                                                                        ├─ reset ─┘
                                                                        └─ trim array (6 bit + half LSB) ← VTL VTM VTH
  bias: VREF, VTL VTM VTH, the OTA and comparator currents, the PC line
  comparator (OUT against VREF, powered in calibration only) ─ lvl_down ─► col_cal (1.8 V) ─ lvl_up ─► trim, phases
```

## Results

Figures of the first transistor-level cut, on schematics with estimated junctions (no layout is extracted yet).
Each comes from the whole `signoff run signoff/column.toml` of this revision, which ran every bench at tt,
ss_hot, ss_cold and ff_cold, and the trim bench also over 30 fixed-seed mismatch samples at tt. The worst corner
is named.

| Figure | Value | Limit | Bench |
|---|---|---|---|
| Read error after the power-up trim, worst of a dark and a bright row | 0.81 % of FS (ss_cold); 0.55 % at tt | 2 % | read |
| Dark read error alone | 0.45 % of FS (ff_cold) | 2 % (own row) | read |
| Supply current over a row | 35.9 uA at tt | 60 uA | read |
| Residual offset after trim, worst of 30 samples at tt | 0.80 mV at the bus | 2.5 mV, stretch 1.0 mV | trim |
| Offset before trim, sigma of 30 samples | 0.98 mV at the bus | reported | trim |
| Residual offset after trim without mismatch | 0.56 mV at the bus (tt) | 2.5 mV (own row) | trim |
| Trim LSB at the bus | 0.37 (ff_cold) to 0.66 mV (ss_hot) | | trim |
| Deviation from a straight line over 0 to 0.6 V of FD swing | 0.18 % of FS (ss_cold) | 2 % | linearity |
| Settling at SHS against the run with both phases 20 us longer | 0.066 % of FS (ss_hot) | 0.2 % | settle |
| Read noise at the bus, estimate from .noise and kT/C | 371 uV rms (ss_hot) | 450 uV, stretch 350 uV | noise |
| OTA phase margin, amplify and reset phases | 89.6 and 78.2 degrees (ff_cold) | 60 degrees | ota_loop |
| Comparator auto-zero loop phase margin | 89.4 degrees (ff_cold) | 60 degrees | cmp_loop |

The noise stretch of 350 uV is missed at tt and ss_hot. The model, the logic's bench, reset test and flow, and the
drawn CDS stage are not built yet, and their rows stand open in `signoff/pending`. A row read at tt (OUT with
VREF, the bus, and the trim code that col_cal sets from 25 us to 55 us):

![row read at tt](doc/read_tt.png)

## Use

Two commands do all the set-up on a fresh machine of this project's kind (ngspice 45 with its Icarus co-simulation
library, Icarus Verilog, `signoff`, and the SKY130 kit under `$PDK_ROOT`); they install the Python packages the
project imports.

```
make read     # the main job: a row read at tt, its figures, and build/read_tt.png of OUT, COL and the trim code
make test     # the tests of the measurement code and the calibration logic
```

`make sim BENCH=ota_loop CORNER=ss_cold` runs one bench at one corner, and `make signoff` runs the whole sign-off.

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine, which runs the benches at the
specification's corners, holds each figure to its limit and prints a verdict. Its last line is the verdict, and
only `SIGNOFF PASS` is signed off. While rows are unmet or parts are not built, the run ends `SIGNOFF OPEN` and
every open item stands in `signoff/pending`, which CI prints. `signoff/column.limits.toml` is an unchanged copy of
the locked limits.

## Layout of the repository

| Folder | Content |
|---|---|
| spice/ | one subcircuit a file: pixel, col_load, bias, ota, cds, cmp_preamp, comparator, lvl_up, lvl_down, dbuf, and column, the top level that benches include |
| rtl/ | col_cal, the power-up calibration logic |
| benches/ | ngspice decks, one a bench, and the co-simulation harness of col_cal |
| measure/ | the measurements that the benches' post steps run |
| sizing/ | the gm/ID table generator and the sizing scripts of each block |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | tests of the measurements and the logic, and the planted faults |
| doc/ | design review, design notes |
