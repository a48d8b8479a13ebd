Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it. They worked concrete cases
through the requirements and the plan by hand from the kit's model cards, ran no simulation, and reported only
faults they could show. A second review of the plan and the specification followed, again by reading alone. The
first transistor-level cut was then reviewed as netlists, benches and waveforms with extra runs (crossings of the
ranges, an over-exposed frame, up to sixteen pixels on one bus, the comparator alone), and the revised plan for the
array by hand calculation. Every case below was fixed in the plan or in the design, and no limit was eased. The
last column names the test or run that covers the case and its state in this revision, with figures from the
whole ``signoff run signoff/column.toml`` of this revision unless another run is named.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, state
   * - 1
     - A regular NMOS row select in series with SF2's source has almost no overdrive at 3.0 V and 85 C, and cuts
       the bus gain by tens of percent.
     - fatal
     - The row select is a PMOS between VDDA and SF2's drain, and COL is SF2's source.
     - read_corners and linearity at ss_hot, run by ``signoff run``. The crossing run at ff, 3.0 V, 85 C is not
       run yet and is on the pending list.
   * - 2
     - S2 closes after SHR, and its channel and overlap charge shift SF2's gate by about 6 mV, 2.4 % of full
       scale at OUT. The trim never sees it because calibration runs deselected.
     - serious
     - A PMOS dummy of S2's size on C1, gated by S2's complement, returns the charge.
     - read_typical and read_corners; the read bench prints ``read.dark_offset_mv`` at every corner.
   * - 3
     - A PMOS S1 longer than 0.5 um stalls C1 about 0.1 V short at the bright end at ss_cold, 3.0 V.
     - serious
     - S1 and S2 at L = 0.5 um, W of 1 um or more. The native followers put the bright end near 1.6 V.
     - linearity at ss_cold. The over-exposure frame is not run yet and is on the pending list.
   * - 4
     - Five edges at the row end move OUT while the next stage samples it, 3 to 9 % of full scale off.
     - serious
     - SHS at 4.85 us, PH_AMP and RS_N at 4.90 us, and nothing moves OUT, COL or INN within 50 ns after SHS.
     - Timing of every bench; settling and read_typical.
   * - 5
     - A settling reference that held only PH_AMP let the bus fall, so OUT clipped.
     - moderate
     - RS, S2, PC and PH_AMP are all held until the reference sample. Superseded by case R3 below.
     - settling.
   * - 6
     - The comparator's input switch leaving VREF at SHR kicks VREF, an offset seen only in calibration.
     - moderate
     - Auto-zero ends at 1.5 us, 200 ns before SHR, with the input moved to OUT.
     - offset_trimmed (trim bench, 30 samples).
   * - 7
     - A binary search keeps the largest code whose residual is still positive, which leaves up to one LSB.
     - moderate
     - One more unit capacitor steps half an LSB in calibration rows only, so decisions round. A bit is kept
       when OUT is above VREF.
     - offset_trimmed and offset_trimmed_stretch. The logic bench's boundaries case (an offset at each code
       boundary and half an LSB either side, on the model): every search ends at the rounded code.
   * - 8
     - The plan gave the column gain with the wrong sign, and measurement code written from the row would report
       200 % of full-scale error.
     - moderate
     - Gcol = -Cin/Cf = -4 and the output formula is written in the row's form.
     - ``tests/test_read.py``: a swapped sign of the column gain reads over 100 % of full scale, half the gain
       over 30 %.
   * - 9
     - A 2 fF trim unit is below the kit's smallest MIM, and bits drawn as larger rectangles are not binary.
     - moderate
     - The unit is one 1 x 1 um cap_mim_m3_1, bits are repeated units, VTH - VTL is about 75 mV, and 220 fF is
       budgeted on INN.
     - ``trim.lsb_mv`` from the trim bench; ota_amplify_pm and settling with the real array.
   * - 10
     - The noise budget left out VREF, the trim references and the OTA in reset.
     - moderate
     - VREF and VT* are decoupled with 5 pF, and the noise bench counts them and the OTA in reset with their CDS
       weights.
     - noise and noise_stretch.
   * - 11
     - A column with co-simulation costs 45 to 70 s a calibration sample, and a fault aimed at the trim row would
       overrun CI.
     - serious
     - Mismatch at tt only, CPU budgets for each bench, no fault aimed at trim, a maximum step of 20 ns.
     - CPU times in the design notes; the planted circuit fault is aimed at the read at tt (read_typical) and the
       layout fault at the cds cell's LVS.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, state
   * - R1
     - A slow reference still moving at the first decisions makes the search keep wrong bits, and the code is
       wrong for good.
     - serious
     - VREF and VT* are decoupled. col_cal holds CAL high for four rows (``WAIT_ROWS``) after reset before its
       first decision, so the first decision comes at 25 us. VREF is within 0.1 mV of its final value 17.5 us
       after the supply ramp at ss_hot, and the trim ladder's time constant is about 0.4 us. The trim and read
       benches start from the supply ramp and release reset at the end of the ramp, the earliest permitted time,
       and the trim bench prints how far VREF and VTM still move between the first decision and the checked row
       (``trim.ref_drift_mv``, 0.03 to 0.12 mV over the corners).
     - offset_trimmed (30 samples at tt) and the project's row trim_corners (every corner); read_typical.
   * - R2
     - C2 sampled with the row deselected takes SF2's gate charge when the row is selected, a dark read of about
       27 mV at the bus.
     - serious
     - RS_N is held low in the global sample until S2 has opened, so C2 is sampled with SF2 biased as in the
       read. A pixel run showed C2 move by 120 mV at tt with the old timing and 0.24 mV with the new one.
     - The project's row dark_read (``read.error_dark_pct`` at every corner) and ``read.dark_offset_mv``; every
       bench's global sample holds RS_N low until S1 has opened and PC is off (4.2 us). With every row selected in the global sample the rows
       share the 10 uA load and each SF2 keeps less channel charge than in its read. The smallest SF2 and a
       cancel device on C1 hold this within the project's row global_sample (array bench, every corner).
   * - R3
     - A settling reference taken from the same row held longer carries any error frozen at SHR, so the settling
       row cannot see it.
     - moderate
     - The reference is a second run after the same preceding row, with the reset phase before SHR and the
       amplify phase both 20 us longer.
     - settling.

Review of the first transistor-level cut
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, state
   * - A1
     - The PC line carries every row's PC gate, and a driver sized for one pixel left PC at 1.01 V with 63 rows
       (2.2 % of full scale at tt) and near 0.27 V with 1023 rows, where SF1 is off.
     - fatal
     - column_bias drives the line with a native follower of sixteen replica units, on only while PC_EN is high,
       its sink a copy of the replica load rather than a mirror of VBN, and the replica's mirror gate held while
       PC_EN is high. PC_EN rises with the global sample, 2 us before the reset sample.
     - The project's row pc_line (array bench): 0.082 % of full scale worst (tt) against 0.25 %. PC moves by
       1 uV or less between the samples. Every bench carries the other rows' PC gates on the line.
   * - A2
     - S2 driven as a global clock merges every other row's signal with its reset level at the first read.
     - fatal
     - S2_N, S2 and RS_N are row lines, moved in every row together only in the global sample.
     - The project's row row_isolation (array bench, two real rows with their own lines and frames): 0.078 % of
       full scale worst (ss_hot) against 0.25 %.
   * - A3
     - With every row selected in the global sample the rows share the 10 uA load, and the dark read moves by
       about -0.34 mV at the bus a doubling of the rows, 1.2 to 1.9 % of full scale at 1024 rows.
     - serious
     - SF2 is the smallest native (0.42/0.9 um), and a cancel device on C1 (0.6/0.5 um, off at every sample, its
       source and drain on COL) takes from C1 the charge that SF2 takes from C2, so both samples shift alike. The
       1 to 16 row trend (``sizing/rows.py``) confirmed the lumped pixel of the other rows, which every bench
       carries. The reasons for the choice are in the design notes (Pixel).
     - The project's row global_sample: 0.086 % of full scale worst (ff_cold) against 0.5 %.
   * - A4
     - Per-column references held 31 pF of MIM a column, and shared references took a code-dependent charge, so
       one column's read depended on the others' images and codes.
     - serious
     - array_bias drives VREF, VTL, VTM and VTH once for the array (2.8 mA, 500 pF on each line), and every trim
       unit has a complement unit switched the other way on a fixed plate, so a column's charge from the
       references does not depend on its code. The column's MIM is 1,477 um2 of devices (``sizing/mim_area.py``),
       1,597 um2 as drawn with the cds cell's dummies.
     - The project's row crosstalk (other columns all dark, all bright, at code 0 and at code 63 against the
       column alone): 0.097 % of full scale worst (ff_cold) against 0.1 %, from 0.045 % (tt) before the ota and cds
       were extracted; the four cases lie within 0.01 % of each other, so the margin is lost to the other columns'
       presence rather than to their images or codes.
   * - A5
     - The static latch could flip with its input held, because a node floated while it was transparent.
     - serious
     - A cross-coupled latch written through transmission gates while LATCH is low regenerates from LATCH's
       rising edge, and a hold latch of the same kind keeps the decision. No node floats in any phase. The
       comparator's bench places steps of 0.5 ns around LATCH's edges.
     - The project's row comparator_flips (five strobes with the input held 0.1 mV either side of the
       threshold): 0 at every corner.
   * - A6
     - The auto-zero release left the threshold 1.3 to 1.6 mV below VREF at OUT, so the search truncated.
     - moderate
     - A fully differential front stage whose two gates auto-zero on one bias node through equal switches into
       equal capacitors, so the release charge is common mode.
     - The project's rows comparator_offset (30 samples at tt): 0.16 mV at OUT worst; comparator_offset_corners:
       0.094 mV worst (ff_cold); both against 0.25 mV. The trim bench prints OUT - VREF at every strobe, and its
       decisions follow the sign of OUT - VREF at every corner.
   * - A7
     - The column stage amplified through the global sample, so OUT railed and VREF was still recovering at the
       next SHR.
     - moderate
     - PH_RST stays high and PH_AMP low for the whole global sample in every bench.
     - settling: 0.031 % of full scale worst (ss_hot) against 0.2 %, on the extracted ota and cds.
   * - A8
     - The noise estimate took SF2's gain as 1 and C1's spectrum for both samples.
     - moderate
     - The pixel term follows the mode-1 analysis of the reference paper on CDS global shutter pixels: the reset
       level sampled by SF1 on C1 + C2, the signal on C1 alone, kT/C of each, times SF2's gain from the same run.
       VREF counts as the next stage sees OUT against VREF at SHS, 4 VREF(SHS) - 4 VREF(SHR).
     - noise: 366 uV rms worst (ss_hot) against 450 uV. noise_stretch (350 uV) is missed at ss_hot and listed in
       the pending list.
   * - A9
     - Once drawn, stray capacitance on INN is a gain error and an offset.
     - moderate
     - INN is shielded from OUT and every clock in the drawn stage, and the extracted couplings are reported.
     - Rows inn_imbalance and inn_to_clock of the cds configuration, the cds_gain bench, and settling and
       offset_trimmed on the extracted core. In the extracted cds cell INN has 4.658 fF of wiring to OUT and
       18.186 fF to COL, nearly all of it each unit's top plate over its own bottom plate (4.356 fF in an
       extraction of one 6.92 um unit drawn by the same script), so the coupling to OUT that Cin's units do not match is 0.112 fF (limit 0.25 fF). The
       largest coupling to a clock is 0.063 fF to PH_RST_N and 0.040 fF to PH_RST (limit 0.1 fF); no other
       clock couples. The gain from COL to OUT around a schematic OTA is within 0.105 % of 4 at every corner,
       and in the extracted OTA INN has no wiring to OUT. Figures from ``signoff run signoff/cds.toml`` and
       ``signoff run signoff/ota.toml`` of this revision.
   * - A10
     - After a saturated frame the soft reset leaves FD low, so the next full-scale frame reads low.
     - minor
     - Reported as image lag.
     - The over-exposure bench, run outside CI (``signoff sim sizing/crossings.toml overexposure``) at tt, ss_cold
       and ss_hot: an over-exposed pixel reads 151 to 244 % of full scale, and the next full-scale frame moves by
       0.18 % of full scale at most (ss_cold).

Review of the array revision
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, state
   * - B1
     - In the global sample each of 1024 SF2s runs at about 10 nA, so C2 gives up about 1.2 fC at SHR, 2.3 % of
       full scale, and a minimum-size SF2 alone still keeps 0.8 %.
     - serious
     - As case A3: the smallest SF2 and the cancel device on C1.
     - global_sample, as case A3.
   * - B2
     - RS_N rising while FD floats steps COL and couples into FD and the PC line.
     - serious
     - RS_N stays low in every row until S1 has opened and PC is off (4.2 us).
     - Timing of every bench; global_sample and read_corners.
   * - B3
     - The references' charge depends on the code, and plain capacitors standing in for the other columns would
       pass a crosstalk bench by construction.
     - moderate
     - Complement trim units, and the other columns are one column scaled by 1023 (OTA, CDS stage with its code,
       comparator, load and bias), never plain capacitors.
     - crosstalk, as case A4.
   * - B4
     - Each decision carries about 190 uV rms of noise at the bus, so the worst of 1024 columns gains about 0.5 mV
       of offset after trim.
     - moderate
     - The offset budget carries 0.5 mV of decision noise. The model's 200-sample calibration adds each
       decision's noise.
     - ``make population`` (outside CI): the model calibrates 200 columns and then 1024 columns with each
       decision's noise from the noise estimate, 223 uV rms at the bus at tt rather than 190. The offset left has
       a sigma of 0.25 mV, and the worst of 1024 columns is 0.998 mV, against 0.50 mV in the noiseless trim
       bench's 30 samples (offset_trimmed). The 2.5 mV limit holds, and the 1 mV stretch only just.
       No redundancy was added: the comparator's own noise is not in the estimate.
