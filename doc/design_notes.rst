Design notes
============

Each entry is a failure met while the first transistor-level cut was built, with its cause and its fix. Figures
are from schematic runs in ngspice 45 at the named corner.

Pixel
-----

Floating diffusion too small
   The reset device at W = 0.5 um with default junction areas left FD at about 0.9 fF, and the falling RST
   pulled FD down by 0.55 V. The reset device's source now carries the whole diffusion's area and perimeter and
   SF1 is wider, which brings FD to about 3.4 fF at tt and the reset kick to 0.10 to 0.14 V.

S1 short of overdrive at the bright end
   With SF1 at 1.5/1 um dropping 0.56 V, S1 kept only 44 mV of overdrive at ss_cold's bright end. SF1 at 4/0.9 um
   runs in weak inversion at 1 uA, and with the narrowest reset device S1 keeps 0.22 V.

PC load current high
   An exactly scaled replica of the PC load gave 1.09 to 1.14 uA, because the load's drain sits near 2 V and the
   replica's near 0.9 V. The replica is 8 % wider, which gives 0.98 to 1.04 uA over the corners.

C2 sampled with the row deselected
   With RS_N high during the global sample, SF2's gate charge (about 12 fC with this SF2) moved C2 by 120 mV at tt
   when the row was selected for the read. RS_N is now held low until S2 has opened, and C2 moves by 0.24 mV.

Bias and references
-------------------

IBIAS and VBNC on one node
   The pin and the cascode bias are separate ports and cannot share a node inside the subcircuit, so a 10 kohm
   poly leg joins them.

Trim references slow after each row
   The trim ladder's diode at gm/ID 5 gave the three taps a common-mode time constant of about 2.4 us against their
   15 pF, so VTM was still recovering from the previous row's trim kick at SHR and the settling run saw 1.5 mV of
   it. The diode now runs at gm/ID 20 (15/1 um), about 0.6 us, and the taps settle within 0.1 mV 18 us after the
   supply ramp at tt.

OTA and CDS network
-------------------

Gain at ff_cold of 54 dB
   At 2.25 V of source-drain voltage the PMOS cascodes' impact-ionisation current went to a well on VDDA and
   bypassed the cascode. Their wells are tied to their sources, and the gain is 82 dB or more.

Folding sinks carrying too much
   The sinks carried 10 uA instead of 7.5 uA through a narrow bias diode, which pushed the top mirror into triode
   (71.5 dB at tt). The sinks and bias source were resized, the mirror's resistor raised to 160 kohm and the
   cascodes drawn at L = 2 um, which gives 85 dB.

Reset switch injection
   The reset switch alone put +18 mV on OUT at tt. A half-size dummy driven by PH_RST's complement brings it to
   about zero.

PMOS plate switches
   PMOS bottom-plate switches with their wells on VDDA do not conduct at 1.0 to 1.25 V. The plate switches are
   5 V NMOS, which pass 0.7 to 1.5 V at every corner.

Comparator and level shifters
-----------------------------

Regenerative latch stuck at balance
   A clocked regenerative latch sat at its balance point for tens of ns at the 10 to 20 ns time steps of the
   whole-column runs, because large implicit steps damp the growth away. The comparator is a preamplifier, a
   second gain stage and a static latch that holds from LATCH's rising edge.

Auto-zero switch charge
   An NMOS-only feedback switch left -4.6 mV of offset. A transmission gate with half-size dummies of both types
   leaves less than 0.6 mV, and the switches are driven through two slow inverters so that the offset does not
   depend on the driver's edge.

Kick on VREF at the start of a row
   The saturated preamplifier output jumped onto its gate when the feedback closed and reached VREF through the
   input capacitor, 7 mV. The input plate now stays on OUT for about 300 ns after AZ rises.

Current with EN low
   Pulling the second stage's output up to VDDA made its input pair conduct backwards, 22 uA. It is pulled down.

Whole column
------------

Co-simulation time reversal
   The Icarus shim reports an error each time ngspice retries a time point more than one Verilog precision step
   behind the Verilog time, which happened around the clock edges with a 1 ps precision. The logic and its bench
   harness use a 10 ns time unit and precision, and the clock runs 20 ns high and 30 ns low, so the short retries
   around edges fall within one step.

Calibration starting a row late
   The harness first started its clock at the first row, so col_cal left reset only after that row's start and
   the search ran one row late, into the dark frame's global sample. The clock now runs from time zero.

CPU time
--------

Single-thread CPU time of each bench at tt, schematic, from ``signoff sim``:

.. list-table::
   :header-rows: 1

   * - Bench
     - CPU time
     - Budget
   * - read (75 us with co-simulation)
     - 47 s
     - 120 s
   * - trim, one mismatch sample (60 us with co-simulation)
     - 41 s
     - 60 s
   * - linearity (70 us)
     - 13 s
     - 180 s
   * - settle (10 us and 50 us)
     - 8 s
     -
   * - noise (six .noise runs)
     - 4 s
     -
   * - ota_loop
     - 3 s
     -
   * - cmp_loop
     - 1.2 s
     -
