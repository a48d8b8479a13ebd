# woodshutter column

woodshutter column is the pixel-and-column readout IP of a SKY130 global-shutter machine-vision sensor, one column
of an array of 1024 rows and 1024 columns. One 8T voltage-domain pixel in each row drives a 4 pF column bus, which a
switched-capacitor CDS stage of gain 4 reads by charge sharing with S2 left closed. At power-up a SystemVerilog
state machine trims the column offset with a 6-bit capacitive array, by binary search on the decisions of an
auto-zeroed latch comparator, so that the offset left at the bus is a fraction of a millivolt rather than a
fixed-pattern term for the camera to correct. The analog runs on 5 V devices from 3.0 to 3.6 V and the logic on
1.8 V, from -20 to 85 C. Every block is hand-written SPICE on the kit's devices, sized from gm/ID tables generated
in ngspice.

```
  pixel (one per row)                                              column (one per column)

  VDDA ─ RST ─┐                       VDDA ─ RS (PMOS, drain side)
              FD ─ SF1 ─┬─ S1 ─ C1 ─ S2 ─ C2 ─ SF2 ─┬─ COL (4 pF) ─ Cin ─┬─[ OTA ]─┬─ OUT ─ next stage (1 pF)
  bench charge┘         PC   S2's dummy, cancel device  col_load (10 uA) ├── Cf ───┤
                                                                        ├─ reset ─┘
                                                                        └─ trim array (6 bit + half LSB) ← VTL VTM VTH
  column_bias: OTA and comparator currents, the PC driver for 1024 rows
  comparator (OUT against VREF, powered in calibration only) ─ lvl_down ─► col_cal (1.8 V) ─ lvl_up ─► trim, phases

  array_bias (once for the array): VBN, VBNC, VREF and VTL VTM VTH, driven and decoupled for 1024 columns
```

Every bench holds the column in its array: array_bias, the column's other 1023 rows as one pixel whose every
device is scaled by 1023, and the other 1023 columns as one column scaled the same way, each on the shared lines
(benches/array.spice). Lines across the array are driven through 1 kohm for each column in parallel.

## Results

The datasheet, doc/datasheet.rst, gives every figure at each corner with its run, the array figures, current and
area, the model and its curves, and what is not yet met.

Figures with the ota and cds cells simulated from their extracted layout (capacitance only) and every other block
from its schematic with estimated junctions, so signoff labels them as schematic figures. Each comes from the
whole `signoff run signoff/column.toml` of this revision, which ran every bench at tt, ss_hot, ss_cold and
ff_cold, the trim bench also over 30 fixed-seed mismatch samples at tt and the comparator's offset bench likewise.
The worst corner is named.

| Figure | Value | Limit | Bench |
|---|---|---|---|
| Read error after the power-up trim, worst of a dark and a bright row | 0.69 % of FS (ss_hot); 0.41 % at tt | 2 % | read |
| Dark read error alone | 0.59 % of FS (ss_hot) | 2 % (own row) | read |
| Supply current over a row, the column and its share of array_bias | 35.5 uA at tt | 60 uA | read |
| Residual offset after trim, worst of 30 samples at tt | 0.50 mV at the bus | 2.5 mV, stretch 1.0 mV | trim |
| Offset before trim, sigma of 30 samples | 0.88 mV at the bus | reported | trim |
| Residual offset after trim without mismatch | 0.57 mV at the bus (ss_hot) | 2.5 mV (own row) | trim |
| Trim LSB at the bus | 0.40 (ff_cold) to 0.70 mV (ss_hot) | | trim |
| Deviation from a straight line over 0 to 0.6 V of FD swing | 0.13 % of FS (ss_cold) | 2 % | linearity |
| Settling at SHS against the run with both phases 20 us longer | 0.031 % of FS (ss_hot) | 0.2 % | settle |
| Read noise at the bus, estimate from .noise and kT/C | 366 uV rms (ss_hot); 349 uV at tt | 450 uV, stretch 350 uV | noise |
| OTA phase margin, amplify and reset phases | 90.0 and 76.8 degrees (ff_cold) | 60 degrees | ota_loop |
| Comparator auto-zero loop phase margin | 99.8 degrees (ff_cold) | 60 degrees | cmp_loop |
| Comparator threshold against VREF after auto-zero, worst of 30 samples at tt | 0.16 mV at OUT | 0.25 mV (own row) | cmp_offset |
| Comparator threshold without mismatch | 0.094 mV at OUT (ff_cold) | 0.25 mV (own row) | cmp_offset |
| Comparator decisions changed with the input held | 0 | 0 (own row) | cmp_offset |
| Real-number model against the transistors at five levels, worst | 0.62 mV at OUT (tt) | 5 mV | model |
| col_cal after the stock OpenROAD flow: routing and antenna violations | 0 | 0 | flow |
| col_cal worst setup or hold slack with a 5 % derate, slow and fast corners | 0.176 and 0.098 ns | 0 ns | flow |
| col_cal self-checking bench around the model, failed checks of 385 | 0 | 0 | logic_bench |
| col_cal outputs unknown after reset from every state, in Icarus | 0 | 0 | logic_reset |

The noise estimate takes the pixel term from the mode-1 analysis of the reference paper on CDS global shutter
pixels (reset level sampled on C1 + C2, signal on C1, times SF2's gain measured in the same run) and weights VREF as
the next stage sees OUT, against VREF at SHS, so VREF counts as 4 VREF(SHS) - 4 VREF(SHR). The 350 uV stretch is
missed at ss_hot, where the bus term of the smallest SF2 (203 uV) is the largest.

### In the array

| Figure | Value | Limit | Bench |
|---|---|---|---|
| Dark read with every row selected in the global sample against one pixel selected | 0.086 % of FS (ff_cold) | 0.5 % (own row) | array |
| Read with the other 1023 rows' PC gates on the line against without | 0.082 % of FS (tt) | 0.25 % (own row) | array |
| Two rows on one bus read in turn, each its own frame | 0.078 % of FS (ss_hot) | 0.25 % (own row) | array |
| A column's read with the other columns all dark, all bright, at code 0 or at code 63, against alone | 0.097 % of FS (ff_cold) | 0.1 % (own row) | crosstalk |
| MIM of one column outside the pixel as drawn (ota 246, cds 487 with its dummies, comparator 764, column_bias 100 um2) | 1,597 um2 (1,477 um2 of devices) | 1,500 um2, missed | `python3 sizing/mim_area.py`, the drawn capm |
| MIM of the pixel | 97 um2 | | `python3 sizing/mim_area.py` |
| array_bias: supply current, and MIM for the whole array | 2.83 mA at tt; 1.04 mm2 | 5 mA | read |
| Analog supply current of one column with its 1,024 rows, averaged while PC_EN is high in the global sample, when every PC load conducts at once | 1.15 mA at tt; about 1.2 A for the array for 4.1 us a frame | | read |

Outside CI, on the schematic revision before the layout (not run again on the extracted core), every row also held at the crossings of the ranges (ff at 3.0 V and 85 C, ss at 3.6 V and -20 C, ff at
3.0 V and -20 C with resistors and capacitors high, tt at 3.0 V and 85 C; `make crossings`), an over-exposed pixel
reads bright with 0.18 % of FS of image lag at most (tt, ss_cold and ss_hot), and the read over 30 mismatch samples
at tt gives a dark-read spread of 0.22 mV and a spread of 0.15 mV in the offset left by the trim (`make mismatch`).
The commands and figures are in doc/design_notes.rst. A row read at tt (OUT with VREF,
the bus, and the trim code that col_cal sets from 25 us to 55 us; the dark frame's global sample starts at 60 us):

![row read at tt](doc/read_tt.png)

## Layout

The CDS stage's analog core is drawn by `layout/cds_stage.py` with gdstk and checked by signoff in KLayout's
deck, Magic's full rules and netgen (`signoff/ota.toml`, `signoff/cds.toml`). The column's benches simulate
Magic's extraction of both cells (capacitance only), given the schematics' copies parameter by
`layout/copies.py` so that the other 1023 columns take it too (`make extract`). The phase inverters, the bit
decode and the half-unit drive (cds_logic with one trim_decode a bit) stay schematic, as do the pixel, the
loads, the biases, the comparator and the level shifters.

| Cell | Size | Content |
|---|---|---|
| ota | 30.9 x 46.2 um, 1,429 um2 | input pair of 4 x 7.5 um fingers a side in one diffusion in the order AA BBBB AA with end dummies, in a well on TAIL; mirror and tail units in one VDDA row with dummies; sinks and nmos cascodes in one diffusion; each pmos cascode in its own well on its source; bias resistors as 14 and 34 high-po segments under VBP's MIM, VBN's MIM over the nmos row; guard rings on every group |
| cds | 48.8 x 53.1 um, 2,590 um2 | Cin's four units and Cf in one row (Cin Cin Cf Cin Cin) inside a ring of dummy strips; the 64 INN trim units (bits 0 to 5 and the half unit) in a common-centroid block surrounded by the 63 complement units and 17 GND dummies; one row of six plate-switch groups and the half unit's switches in a ptap ring; the reset switch and its dummy beside Cf |

INN runs on metal4 over its own top plates, with a grounded metal3 shield under the spine that leaves the trim
array. Magic counts each unit's top plate over its own bottom plate as wiring (4.36 fF for a 6.92 um unit), so
INN shows 4.66 fF to OUT and 18.19 fF to COL in the extracted cds cell. The part that Cin's units do not match,
|C(INN, OUT) - C(INN, COL) / 4|, is 0.112 fF, and the largest coupling to a clock is 0.063 fF (PH_RST_N; 0.040 fF
to PH_RST, none to any other clock). In the extracted ota, INN has no wiring to OUT. These figures come from the
couplings bench of `signoff run signoff/cds.toml` and `signoff run signoff/ota.toml`.

| Row (own configuration) | Value | Limit |
|---|---|---|
| ota: DC gain in unity feedback with the next stage and Cf as load | 73.1 dB (ss_hot); 80.8 dB at tt | 70 dB |
| ota: INN to OUT wiring | 0 fF | 0.5 fF |
| cds: gain from COL to OUT around a schematic ota, against 4 | 0.105 % (ss_cold) | 1 % |
| cds: INN to OUT coupling that Cin's units do not match | 0.112 fF | 0.25 fF |
| cds: INN to the most coupled clock | 0.063 fF (PH_RST_N) | 0.1 fF |

As drawn, the dummies bring the cds cell's MIM to 486.5 um2 (366.4 um2 of devices), so the column's MIM outside
the pixel is 1,597 um2 against the plan's 1,500 um2 (`signoff/pending`). Neither cell is fitted to a column
pitch yet: each is drawn as a block.

| ota | cds |
|---|---|
| ![ota layout](doc/layout_ota.png) | ![cds layout](doc/layout_cds.png) |

## Calibration logic

col_cal (`rtl/col_cal.sv`) is the calibration state machine of one column, synthesisable SystemVerilog on VDDD with
a 20 MHz clock and rows of 100 clocks. Once the reset's release has passed the synchroniser it raises cal, lets the
references and the comparator settle for four rows, then decides one trim bit a row from the MSB down. The bit is
set at clock 1 of its row, the comparator is strobed at SHS, and the bit is cleared one clock later if OUT was
below VREF. Cal falls at clock 1 of the row after the sixth decision. While cal is high the timing generator keeps
every row deselected.

A recalibration, a load of a stored code and the read-back of the codes serve the whole array. A request on recal
or load is sampled on every clock and takes effect at the next row start, so trim and cal never change after SHR of
a read row. If both requests arrive before that row start the later one wins, and recal wins when both come in the
same clock. Recal restarts the calibration at the row start: cal rises, trim and at_limit clear, and that row is
the first of the four settling rows. A recal during a calibration starts it again, and a recal held high restarts
it at every row start. Because cal rises at the row's first edge, the timing generator that raises recal must
deselect that row too. A load makes the chain's code the trim code at the row start, ends any calibration there
(cal falls at that edge) and clears at_limit, so a loaded 0 or 63 leaves the flag low. The flag is set only when a
calibration ends at code 0 or 63, as cal falls, and means that the column's offset may lie beyond the trim range.

| Port | Direction | Width | Meaning |
|---|---|---|---|
| clk | in | 1 | 20 MHz clock |
| rst_n | in | 1 | reset, asserted low asynchronously and released on the clock through two flops; rst_n is released, or recal requested, only once VDDA and VDDD are both within their ranges |
| row_start | in | 1 | high over the clock edge that opens each 5 us row |
| cmp | in | 1 | comparator decision, high while OUT is above VREF, read one clock after the strobe |
| recal | in | 1 | recalibration request |
| load | in | 1 | load request: the chain's code becomes the trim code at the next row start |
| capture | in | 1 | copies the trim code into the chain; wins over shift in the same clock |
| shift | in | 1 | shifts the chain one bit towards sdo |
| sdi | in | 1 | chain input, from the previous column's sdo |
| trim | out | 6 | trim code, bit 5 the MSB; a set bit lowers OUT by its weight in LSB |
| cal | out | 1 | calibration running: powers the comparator, adds the half-LSB unit, keeps rows deselected |
| cmp_az | out | 1 | comparator auto-zero, from the row start to 1.5 us, calibration rows only |
| cmp_latch | out | 1 | comparator latch strobe, from SHS (4.85 us) to the row end, calibration rows only |
| sdo | out | 1 | chain output, bit 5 of the column's chain register |
| at_limit | out | 1 | the last calibration ended at code 0 or 63 |

| Register | Width | Reset value | Meaning |
|---|---|---|---|
| reset_sync | 2 | 0 | reset release synchroniser, cleared by rst_n itself |
| count | 7 | 100 | clock within the row, held at 100 until the first row start |
| state | 2 | IDLE | IDLE, SETTLE, SEARCH or FINISH (code held, after a calibration or a load) |
| rows | 3 | 0 | settling rows counted |
| bit_index | 3 | 5 | trim bit under decision |
| trim | 6 | 0 | trim code |
| cal | 1 | 0 | calibration running |
| at_limit | 1 | 0 | range flag |
| recal_pending | 1 | 0 | recal received, waiting for the row start |
| load_pending | 1 | 0 | load received, waiting for the row start |
| chain | 6 | 0 | the column's stage of the code chain |
| cmp_az, cmp_latch | 1 each | 0 | comparator phases |

Every register but the synchroniser is cleared asynchronously by the synchroniser's output, so every output is
known as soon as rst_n falls, before any clock edge.

The columns' chains are joined sdo to sdi across the array. To read the codes back, pulse capture, then give
6 x 1024 shift clocks: the codes leave the last column's sdo first, each code MSB first. To restore stored codes,
shift them in at the first column's sdi in the same order (the last column's code first, MSB first), then pulse
load. The codes appear on trim at the next row start, and the chain must not shift between load and that row
start, since trim takes the chain as it is then. Capture and shift leave trim alone, during a calibration too.

The logic's self-checking bench around the real-number model (`benches/col_cal_bench.sv`) and its Icarus reset
test (`benches/col_cal_reset.sv`) run as the logic_bench and logic_reset rows of `signoff/column.toml` through
`python3 -m measure.logic bench` and `python3 -m measure.logic reset`. The bench reads the model's parameters from
`model/params_tt.txt` (or `--params FILE`) and runs a copy of them with the decision noise set to zero. Its cases
and results are in the design notes.

## Use

Two commands do all the set-up on a fresh machine of this project's kind (ngspice 45 with its Icarus co-simulation
library, Icarus Verilog, `signoff`, and the SKY130 kit under `$PDK_ROOT`); they install the Python packages the
project imports.

```
make read     # the main job: a row read at tt, its figures, and build/read_tt.png of OUT, COL and the trim code
make test     # the tests of the measurement code and the calibration logic
```

`make sim BENCH=ota_loop CORNER=ss_cold` runs one bench at one corner, and `make signoff` runs the whole sign-off
(the ota, cds and column configurations). `make layout` draws the GDS into build/gds, `make extract` writes the
netlists that the column's benches simulate, and `make pictures` redraws the layout pictures in doc/.
`make mismatch` and `make crossings` run the records kept outside CI. `make model-params` writes the real-number
model's parameters from its block runs at tt into model/params_tt.txt, `make population` calibrates 200 and 1024
columns in the model with each decision's noise and runs the signal ramp (doc/offset_histogram.png and
doc/transfer.png), and `make flow` takes col_cal through the stock OpenROAD flow into build/flow.

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine, which runs the benches at the
specification's corners, holds each figure to its limit and prints a verdict. Its last line is the verdict, and
only `SIGNOFF PASS` is signed off. While rows are unmet or parts are not built, the run ends `SIGNOFF OPEN` and
every open item stands in `signoff/pending`, which CI prints. `signoff/column.limits.toml` is an unchanged copy of
the locked limits.

## Layout of the repository

| Folder | Content |
|---|---|
| spice/ | one subcircuit a file: pixel, col_load, column_bias, array_bias, ota, cds, trim_switch, cds_logic, trim_decode, cmp_preamp, comparator, lvl_up, lvl_down, dbuf, and column, the top level of one column that benches include |
| layout/ | the gdstk script that draws ota and cds, the KLayout picture script, and the step that gives Magic's extraction the schematics' copies parameter |
| rtl/ | col_cal, the power-up calibration logic |
| model/ | the real-number model of the column, its bench's block decks and script, its parameters at tt, and the offset population |
| flow/ | the OpenROAD flow script of col_cal for sky130hd, its configuration, constraints and timing scripts |
| benches/ | ngspice decks, one a bench; the array around one column, the co-simulation of col_cal and its harness |
| measure/ | the measurements that the benches' post steps run |
| sizing/ | the gm/ID table generator, the sizing scripts of each block, the MIM area count, the row trend of the global sample, and the crossing corners |
| signoff/ | the column's sign-off configuration with the locked limits, the analog configurations of the drawn ota and cds cells, and the pending list |
| tests/ | tests of the measurements and the logic, and the planted faults |
| doc/ | datasheet, design review, design notes, and the pictures they show |
