woodshutter column datasheet
============================

woodshutter column is one column of the pixel array and column readout of a SKY130 global-shutter
machine-vision sensor of 1024 rows and 1024 columns. An 8T voltage-domain pixel in each row stores its reset
and signal levels on two 100 fF MIM capacitors during a global sample. In the read, a native follower puts the
stored levels on a 4 pF column bus, and a switched-capacitor CDS stage of gain 4 reads them by charge sharing
with S2 left closed. At power-up a SystemVerilog state machine (col_cal) trims the column offset with a 6-bit
capacitive array, by binary search on the decisions of an auto-zeroed latch comparator. The analog part runs on
5 V devices from 3.0 to 3.6 V and the logic on 1.8 V, from -20 to 85 C.

The output is

.. math::

   OUT - VREF = G_{col} \cdot \frac{C_1}{C_1 + C_2} \cdot G_{sf2} \cdot G_{sf1} \cdot (V_{fd,signal} - V_{fd,reset}) + V_{os}

with :math:`G_{col} = -C_{in}/C_f = -4` and :math:`V_{os}` the offset left by the trim. The stage inverts, so
OUT rises from VREF with light. Full scale (FS) is :math:`|OUT - VREF|` for 0.6 V of floating-diffusion swing,
0.87 to 0.88 V over the corners.

Block diagram
-------------

::

    pixel (one per row)                                             column (one per column)

    VDDA ─ RST ─┐                       VDDA ─ RS (PMOS)
                FD ─ SF1 ─┬─ S1 ─ C1 ─ S2 ─ C2 ─ SF2 ─┬─ COL (4 pF) ─ Cin ─┬─[ OTA ]─┬─ OUT ─ next stage (1 pF)
    charge ─────┘         PC   S2's dummy, cancel device  col_load (10 uA) ├── Cf ───┤
                                                                          ├─ reset ─┘
                                                                          └─ trim array (6 bit + half LSB) ← VTL VTM VTH
    column_bias: OTA and comparator currents, the PC driver for 1024 rows
    comparator (OUT against VREF, powered in calibration) ─ lvl_down ─► col_cal (1.8 V) ─ lvl_up ─► trim, phases

    array_bias (once for the array): VBN, VBNC, VREF and VTL VTM VTH, driven and decoupled for 1024 columns

.. list-table:: Blocks
   :header-rows: 1
   :widths: 18 82

   * - Block
     - Content
   * - pixel
     - native reset, native SF1 with its PC load, PMOS S1, S2 and S2's dummy, C1 and C2 of 100 fF, native SF2,
       PMOS row select RS, and a MOS capacitor from C1 to the bus that cancels the global sample's charge error
   * - col_load
     - 10 uA cascode load of the bus from VBN and VBNC
   * - column_bias
     - the column's mirrors of VBN and VBNC: OTA current, comparator current gated by CAL, PC driver for 1024
       gates switched by PC_EN
   * - ota
     - PMOS-input folded cascode, single-ended, with its own cascode bias from IB (drawn)
   * - cds
     - Cin = 400 fF, Cf = 100 fF, reset switch and its dummy, 64 trim units on INN with 63 complement units,
       their plate switches (drawn); cds_logic and trim_decode drive the plates from PH_AMP and the code
   * - comparator
     - input capacitor switched from VREF to OUT, preamplifier in unity feedback during auto-zero, regenerative
       latch strobed by LATCH, held output; off while CAL is low
   * - lvl_up, lvl_down, dbuf
     - 1.8 V to VDDA level shifters for col_cal's outputs, VDDA to 1.8 V buffer for the decision
   * - array_bias
     - once for the array: the IBIAS master, VBN and VBNC for every column, VREF, VTL, VTM and VTH with their
       drivers and decoupling
   * - col_cal
     - the calibration state machine on VDDD, synthesised with the sky130hd library

Pins
----

.. list-table:: Ports of the column
   :header-rows: 1
   :widths: 26 14 60

   * - Port
     - Level
     - Function
   * - VDDA, VDDD, GND
     - supplies
     - 3.0 to 3.6 V, 1.62 to 1.98 V
   * - VBN, VBNC, VREF, VTL, VTM, VTH
     - analog
     - shared lines from array_bias
   * - FD
     - analog
     - the pixel's floating diffusion, where the photodiode and transfer gate inject charge
   * - RST, S1_N, PC_EN
     - 0 / VDDA
     - global clocks of the pixels
   * - S2_N, S2, RS_N
     - 0 / VDDA
     - row lines (S2 is the complement of S2_N); every row together in the global sample, one row at a time in
       the read
   * - PH_RST, PH_AMP
     - 0 / VDDA
     - column clocks
   * - TRIM_L[5:0], CAL_L, CMP_AZ_L, CMP_LATCH_L
     - 0 / VDDD
     - from col_cal; CAL_L also powers the comparator
   * - CMP_L
     - 0 / VDDD
     - comparator decision to col_cal
   * - OUT
     - analog
     - CDS output, read against VREF by the next stage at SHS
   * - COL
     - analog
     - the column bus, shared by the 1024 pixels of the column

.. list-table:: Ports of array_bias
   :header-rows: 1
   :widths: 26 74

   * - Port
     - Function
   * - VDDA, GND
     - analog supply
   * - IBIAS
     - 10 uA into the array, once
   * - VBN, VBNC, VREF, VTL, VTM, VTH
     - bias and reference lines for every column

col_cal's ports and registers, with the shift chain that loads and reads back the codes of every column, are
given in the README (section Calibration logic).

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Condition
     - Value
     - Note
   * - Analog supply VDDA
     - 3.0 to 3.6 V
     -
   * - Logic supply VDDD
     - 1.62 to 1.98 V
     -
   * - Temperature
     - -20 to 85 C
     -
   * - IBIAS
     - 10 uA
     - once for the array
   * - col_cal clock
     - 20 MHz
     - 100 clocks a row
   * - Row time
     - 5 us
     -
   * - Clock and row-line edges
     - 10 ns or slower
     - each line driven through 1 kohm for every column on it
   * - Bus capacitance
     - 4 pF
     - including the rows' junctions and Cin
   * - Load on OUT
     - 1 pF
     - the next stage's sampling capacitor
   * - Array
     - 1024 rows, 1024 columns
     -

The corners of the results below are tt (3.3 V, 27 C), ss_hot (ss devices, resistors and capacitors high,
3.0 V, 85 C), ss_cold (the same at -20 C) and ff_cold (ff devices, resistors and capacitors low, 3.6 V,
-20 C), with VDDD at 1.8, 1.62, 1.62 and 1.98 V.

Timing
------

A frame starts with the global sample, the same in every pixel, and every row is then read in turn.

.. image:: timing.png
   :width: 100%

.. list-table:: Global sample
   :header-rows: 1
   :widths: 15 85

   * - Time
     - Event
   * - 0
     - PC_EN, S1 and S2 on in every pixel, every row selected; the column stage in reset
   * - 1.0 us
     - RST falls
   * - 2.0 us
     - S2 opens: C2 holds the reset level
   * - 2.2 to 3.2 us
     - charge transfer into FD
   * - 4.0 us
     - S1 opens: C1 holds the signal level
   * - 4.1 us
     - PC_EN falls
   * - 4.2 us
     - RST rises and every row is deselected

.. list-table:: Row read (5 us)
   :header-rows: 1
   :widths: 15 85

   * - Time
     - Event
   * - 0
     - RS_N falls (row selected), PH_RST rises
   * - 1.5 us
     - the comparator leaves VREF for OUT (calibration rows)
   * - 1.7 us
     - PH_RST falls: SHR, Cin holds the bus reset level
   * - 1.8 us
     - S2 closes in the selected row only, PH_AMP rises (the trim step)
   * - 4.85 us
     - SHS: the next stage takes OUT; col_cal strobes the comparator
   * - 4.90 us
     - PH_AMP falls, RS_N rises
   * - 5.0 us
     - next row

Nothing may move OUT, COL or INN within 50 ns after SHS, and the column stage stays in reset (PH_RST high,
PH_AMP low) through the whole global sample.

Calibration
-----------

rst_n is released, or recal requested, only once VDDA and VDDD are both within their ranges. After reset
col_cal raises CAL, which powers the comparator and asks the timing generator to keep every row deselected while
the column clocks run. It waits four rows for the references to settle, then decides one trim bit a row from the
MSB down: the bit is set at the row's start, the comparator is strobed at SHS and the bit is kept while OUT is
above VREF. While CAL is high, a half-LSB unit steps OUT up so that the search rounds rather
than truncates. After six decisions CAL falls at the start of the next row, 50 to 55 us after the reset's
release. A set bit lowers OUT by one LSB times its weight about mid-code 31.5. The LSB at the bus is 0.40 mV
(ff_cold) to 0.70 mV (ss_hot), so the range is 31.5 LSB either side, 12.7 to 22 mV.

A recalibration request (recal) or a load of a stored code (load) takes effect at the next row start, so the
code and CAL never change after SHR of a read row. A six-bit chain through every column reads the codes back
(capture, then 6 x 1024 shift clocks) and restores them (shift in, then load). at_limit is set when a
calibration ends at code 0 or 63, where the column's offset may lie beyond the trim range. The README (section
Calibration logic) gives col_cal's ports and registers.

.. list-table:: col_cal
   :header-rows: 1
   :widths: 50 20 30

   * - Figure
     - Value
     - Run
   * - Failed checks of the self-checking bench around the model (385 checks, three chained columns)
     - 0
     - logic_bench
   * - Outputs unknown after reset from each of 16 states, in Icarus
     - 0
     - logic_reset
   * - Routing and antenna violations after the stock OpenROAD flow (sky130hd)
     - 0
     - flow
   * - Worst setup or hold slack, 5 % derate, slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V)
     - 0.176 and 0.098 ns
     - flow
   * - Standard-cell area, routed, without fill
     - 2,293 um2
     - flow

Results
-------

Each row of the specification is held at the corners it names, in the whole circuit with the rest of the array on
its shared lines (the other 1023 rows as one pixel scaled by 1023, the other 1023 columns as one column scaled
the same way). The figures below come from the whole ``signoff run signoff/column.toml`` in CI on this
revision. The ota and cds cells are simulated from Magic's extraction of their layout (capacitance only) and
every other block from its schematic with estimated junctions; signoff labels these figures as schematic.

.. list-table:: Results by corner
   :header-rows: 1
   :widths: 34 9 9 9 9 12 18

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Limit
     - Bench
   * - Read error after the power-up trim, worst of a dark and a bright row (% of FS)
     - 0.41
     - 0.69
     - 0.030
     - 0.30
     - 2
     - read
   * - Dark read error alone (% of FS)
     - 0.41
     - 0.59
     - 0.030
     - 0.30
     - 2 (own)
     - read
   * - Full scale (V)
     - 0.878
     - 0.870
     - 0.875
     - 0.885
     -
     - read
   * - Supply current over a row, the column with its share of array_bias (uA)
     - 35.5
     - 35.2
     - 35.3
     - 36.3
     - 60 at tt
     - read
   * - Deviation from a line over 0 to 0.6 V of FD swing (% of FS)
     - 0.086
     - 0.079
     - 0.13
     - 0.080
     - 2
     - linearity
   * - Settling at SHS against 20 us longer (% of FS)
     - 0.0032
     - 0.031
     - 0.0064
     - 0.0036
     - 0.2
     - settle
   * - Read noise at the bus, estimate (uV rms)
     - 349
     - 366
     - 316
     - 334
     - 450, stretch 350
     - noise
   * - Offset after the power-up trim, no mismatch (mV at the bus)
     - 0.22
     - 0.57
     - 0.11
     - 0.055
     - 2.5 (own)
     - trim
   * - Trim LSB (mV at the bus)
     - 0.52
     - 0.70
     - 0.67
     - 0.40
     -
     - trim
   * - OTA phase margin, amplify (degrees)
     - 90.4
     - 90.9
     - 90.8
     - 90.0
     - 60
     - ota_loop
   * - OTA phase margin, reset (degrees)
     - 78.1
     - 78.4
     - 79.0
     - 76.8
     - 60
     - ota_loop
   * - Comparator auto-zero phase margin (degrees)
     - 100.7
     - 101.8
     - 100.7
     - 99.8
     - 60
     - cmp_loop
   * - Comparator threshold against VREF, no mismatch (mV at OUT)
     - 0.031
     - 0.031
     - 0.031
     - 0.094
     - 0.25 (own)
     - cmp_offset
   * - Comparator decisions changed with the input held 0.1 mV from the threshold
     - 0
     - 0
     - 0
     - 0
     - 0 (own)
     - cmp_offset

.. list-table:: Mismatch, 30 fixed-seed samples at tt
   :header-rows: 1
   :widths: 50 15 15 20

   * - Figure
     - Value
     - Limit
     - Bench
   * - Offset after the power-up trim, worst sample (mV at the bus)
     - 0.50
     - 2.5, stretch 1.0
     - trim
   * - Offset before the trim, sigma (mV at the bus)
     - 0.88
     - reported
     - trim
   * - Comparator threshold against VREF after auto-zero, worst sample (mV at OUT)
     - 0.16
     - 0.25 (own)
     - cmp_offset

The noise is an estimate, since ngspice has no periodic noise analysis: .noise of each phase with the switches
in their DC state, weighted by how CDS samples it, plus kT/C of C1, C2, Cin and the output load. Floating
diffusion reset noise cancels in CDS. The 350 uV stretch is missed at tt and ss_hot.

.. image:: noise.png
   :width: 80%

Drawn cells
-----------

The ota and cds cells are drawn by one gdstk script and are clean in KLayout's and Magic's DRC and matched by
netgen. Each has its own sign-off configuration with rows on the cell alone (``signoff run signoff/ota.toml``
and ``signoff/cds.toml`` in CI on this revision, extracted).

.. list-table::
   :header-rows: 1
   :widths: 46 9 9 9 9 18

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Limit
   * - ota: DC gain in unity feedback with its loads (dB)
     - 80.8
     - 73.1
     - 81.8
     - 85.4
     - 70
   * - cds: gain from COL to OUT against 4 (%)
     - 0.0089
     - 0.037
     - 0.105
     - 0.026
     - 1
   * - ota: INN to OUT wiring (fF)
     - 0
     -
     -
     -
     - 0.5
   * - cds: INN to OUT coupling not matched by Cin (fF)
     - 0.112
     -
     -
     -
     - 0.25
   * - cds: INN to the most coupled clock, PH_RST_N (fF)
     - 0.063
     -
     -
     -
     - 0.1

.. list-table::
   :header-rows: 0
   :widths: 50 50

   * - .. image:: layout_ota.png
          :width: 90%
     - .. image:: layout_cds.png
          :width: 90%

In the array
------------

.. list-table::
   :header-rows: 1
   :widths: 40 9 9 9 9 10 14

   * - Figure (% of FS)
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Limit
     - Bench
   * - Dark read with every row selected in the global sample, against one pixel
     - 0.020
     - 0.0027
     - 0.042
     - 0.086
     - 0.5 (own)
     - array
   * - Read with the other 1023 rows' PC gates on the line, against without
     - 0.082
     - 0.034
     - 0.042
     - 0.081
     - 0.25 (own)
     - array
   * - Two rows on one bus read in turn, each with its own frame
     - 0.048
     - 0.078
     - 0.039
     - 0.058
     - 0.25 (own)
     - array
   * - A column's read with the other columns all dark, all bright, at code 0 or at code 63
     - 0.060
     - 0.059
     - 0.038
     - 0.097
     - 0.1 (own)
     - crosstalk

The crosstalk row holds with 0.003 % of FS to spare at ff_cold, and its four cases lie within 0.01 % of each
other, so the cause is not one case.

Current and area
----------------

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Item
     - Value
     - Source
   * - Analog supply current of one column over a row, with its share of array_bias
     - 35.5 uA at tt
     - read bench
   * - array_bias supply current for the array
     - 2.83 mA at tt
     - read bench
   * - Analog supply current of one column with its 1,024 rows, averaged while PC_EN is high in the global
       sample, when every PC load conducts at once
     - 1.15 mA at tt; about 1.2 A for the array for 4.1 us a frame
     - read bench
   * - MIM of one column outside the pixel (ota 246, cds 487 with its dummies, comparator 764, column_bias
       100 um2)
     - 1,597 um2
     - ``python3 sizing/mim_area.py``, the drawn cells' capm
   * - MIM of one pixel
     - 97 um2
     - ``python3 sizing/mim_area.py``
   * - array_bias MIM for the whole array
     - 1.04 mm2
     - ``python3 sizing/mim_area.py``
   * - ota cell, drawn
     - 30.9 x 46.2 um, 1,429 um2
     - layout/cds_stage.py
   * - cds cell, drawn
     - 48.8 x 53.1 um, 2,590 um2
     - layout/cds_stage.py
   * - col_cal, routed by the stock flow
     - 2,293 um2 of cells (184 after synthesis)
     - flow bench

Model
-----

model/column_model.sv is a real-number SystemVerilog model of the column that reads like the equation above:
SF1 and SF2 as quadratics about their operating points, the step that S2's opening leaves on C2, the sharing
of C1 and C2 with its charge step, the bus settling with one time constant, the stage gain with its finite-gain
error, the column offset, the trim LSB about mid-code with the half unit, VREF, and the comparator's threshold
and decision noise. The model bench takes every parameter from block runs at the corner it is given (the pixel
on its bus with the load and the other rows' gates, the cds stage with its ota driven from the bus, the
comparator's offset bench, and the noise estimate), then runs the model in Icarus and the whole column at five
floating-diffusion levels from dark to full scale.

.. list-table:: Model against the transistors at tt (mV at OUT)
   :header-rows: 1

   * - 0 V
     - 0.15 V
     - 0.3 V
     - 0.45 V
     - 0.6 V
     - Worst
     - Limit
   * - 0.46
     - 0.42
     - 0.13
     - 0.38
     - 0.62
     - 0.62
     - 5

.. list-table:: Model parameters at tt (model/params_tt.txt)
   :header-rows: 1
   :widths: 30 20 50

   * - Parameter
     - Value
     - Block run
   * - sf1_gain, sf1_curvature
     - 0.874, 0.0033 /V
     - pixel, four frames
   * - share, share_step_mv
     - 0.498, 1.85 mV
     - pixel
   * - sf2_gain, sf2_curvature
     - 0.844, 0.0057 /V
     - pixel
   * - bus_tau_ns
     - 102 ns
     - pixel, the brightest frame
   * - gcol
     - -3.994
     - cds stage, three bus steps
   * - offset_mv
     - -0.40 mV
     - cds stage, code 32
   * - lsb_mv, half_mv
     - 0.526, 0.254 mV
     - cds stage, codes 0 and 63, calibration row
   * - vref_v
     - 0.944 V
     - cds stage
   * - cmp_offset_mv
     - 0.031 mV at OUT
     - comparator offset bench
   * - noise_uv
     - 223 uV rms at the bus
     - noise estimate without the pixel, with the bus's kT/C

The signal ramp through the model (61 levels, ``make population``) gives the transfer curve and its deviation
from a straight line, 0.067 % of FS at tt.

.. image:: transfer.png
   :width: 70%

Each decision of the calibration carries the column's own noise, which a noiseless transient cannot show. The
model calibrates 200 columns whose offsets are drawn with the spread of the trim bench's 30 samples (0.88 mV at
the bus) and whose comparator thresholds are drawn with that of the cmp_offset bench (0.061 mV at OUT), each
decision with 223 uV rms at the bus (``make population``, seeds 1). The offset left has a sigma of 0.25 mV and
a worst of 0.72 mV; the codes span 26 to 35. A second population of 1024 columns (seeds 2) gives a worst of
0.998 mV, where the noiseless trim bench's worst of 30 is 0.50 mV; 352 of the 1024 end more than half an LSB
from zero.

.. image:: offset_histogram.png
   :width: 100%

Not yet met
-----------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - Reason
   * - Read noise stretch, 350 uV
     - 366 uV at ss_hot and 349 uV at tt. The bus term of the smallest SF2 that the 4 pF bus allows, the pixel
       and the OTA are the largest terms. A stretch row gates nothing.
   * - MIM of one column, 1,500 um2 budget
     - 1,597 um2 as drawn; the dummy strips around Cin and Cf and the trim array's GND dummies add 120 um2.
   * - Column pitch
     - Neither drawn cell is fitted to a column pitch; both are drawn as blocks, and the pixel, the loads, the
       biases, the comparator and the level shifters are not drawn.
   * - Offset after trim in the worst of 1024 columns
     - 0.998 mV in the model with each decision's noise, just inside the 1 mV stretch; the 2.5 mV limit holds. The
       comparator's own noise is not in the decision noise.
