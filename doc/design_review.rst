Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it. They worked concrete cases
through the requirements and the plan by hand from the kit's model cards, ran no simulation, and reported only
faults they could show. A second review of the plan and the specification followed, again by reading alone.
Every case below was fixed in the plan or in the design, and no limit was eased. The last column names the test
or run that covers the case and its state in the first transistor-level cut.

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
     - offset_trimmed and offset_trimmed_stretch. The logic bench cases at code boundaries come with the logic
       bench, which is not built yet.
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
     - CPU times in the design notes; the planted fault is aimed at ota_loop.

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
       (``trim.ref_drift_mv``, 0.03 to 0.06 mV over the corners).
     - offset_trimmed (30 samples at tt) and the project's row trim_corners (every corner); read_typical.
   * - R2
     - C2 sampled with the row deselected takes SF2's gate charge when the row is selected, a dark read of about
       27 mV at the bus.
     - serious
     - RS_N is held low in the global sample until S2 has opened, so C2 is sampled with SF2 biased as in the
       read. A pixel run showed C2 move by 120 mV at tt with the old timing and 0.24 mV with the new one.
     - The project's row dark_read (``read.error_dark_pct`` at every corner) and ``read.dark_offset_mv``; every
       bench's global sample holds RS_N low until 2.1 us. With every row selected in the global sample the rows
       share the 10 uA load and each SF2 keeps less channel charge than in its read. The smallest SF2 and a
       cancel device on C1 hold this within the project's row global_sample (array bench, every corner).
   * - R3
     - A settling reference taken from the same row held longer carries any error frozen at SHR, so the settling
       row cannot see it.
     - moderate
     - The reference is a second run after the same preceding row, with the reset phase before SHR and the
       amplify phase both 20 us longer.
     - settling.
