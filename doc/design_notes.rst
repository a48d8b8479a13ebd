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

Dark offset from unequal switch charge
   S1 opens into a follower that cannot sink current, so C1 took about 1.5 times the switch charge per micron
   that S2 put on C2, and a dark read came out at +2.3 mV at the bus at tt. S2 and its dummy are 1.4 um wide,
   which brings the dark offset within about 0.6 mV from ss_cold to ff_cold in a pixel run.

Unequal sharing of C1 and C2
   S2's dummy adds its overlap and junction capacitance to C1 alone, so C1 and C2 shared 0.505 to 0.495 and a
   bright row read 1.0 to 1.2 % of full scale high. An always-off copy of the dummy on C2 balances them, and the
   read error is 0.55 % at tt and 0.81 % at ss_cold. What is left is S1's charge, which depends on the signal.

Pixel noise from the PC line
   The pixel's noise term was 314 uV rms at the bus at tt, about twice what SF1 and its load should give onto
   100 fF. A third of it was the PC gate line, whose replica and PMOS mirror noise modulated the load current up
   to C1's bandwidth, and much of the rest the PC load's own drain noise. The PC load is now 1.4/8 um at gm/ID 5.5,
   and its replica stays on with a 5 pF MIM on its node, which PC_EN only switches onto the line. The term is
   255 uV at tt. A 150 kohm poly resistor between SF1 and S1 took it to 218 uV, but at 160 um of poly in every
   pixel it was left out, since the limit is met without it.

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
   it. The diode was moved to gm/ID 20 (15/1 um), about 0.6 us.

Trim references kicked by the bus at a row start
   When the row is selected, COL steps by up to 1.8 V and INN follows it until the OTA slews back, and the trim
   plates, which sit on VTM in the reset phase, push that charge into the ladder. At ss_hot VTM was still 1 mV off
   at SHR, which gave 0.30 % of full scale in the settling run. The ladder now carries 2.5 uA through two 15 kohm
   legs into a 30/1 um diode, so its common mode recovers in about 0.4 us, and the settling run reads 0.099 % at
   ss_hot.

VREF noise
   OUT carries 5 VREF(SHS) - 4 VREF(SHR), so VREF noise above about 50 kHz counts 41 times in power, and the
   reference branch's noise, mirrored twice into the VREF diode's 1/gm, gave 156 uV rms at the bus. Every PMOS
   mirror output now takes its gate through 190 kohm and 4 pF, and the VREF diode is 14.8/8 um on 7.5 pF, which
   gives 74 uV. VREF is now 0.91 to 1.01 V over the corners and is within 0.1 mV of its final value 17.5 us after
   the supply ramp at ss_hot, before the first decision at 25 us.

Bias lines slow after a row start
   Each row start steps the bus of every column, and the column loads' cascodes kicked VBNC by about 0.2 V and VBN
   by 45 mV. With the master at 80 uA through 5 kohm, VBNC recovered with a time constant of about 1 us, so the PC
   current differed between the reset and signal samples and the load current between SHR and SHS. In the
   crosstalk bench at tt the read in the array was 25 mV lower at OUT than the column's read alone. The master now
   runs at 400 uA through 1.1 kohm, which left 2.5 mV, and array_bias draws 2.79 mA.

Global lines slowed by the other columns' gates
   With every line across the array driven through one 1 kohm resistor, the other columns' switch gates slowed its
   edges (S2_N at 2.94 V and S1_N at 2.71 V 10 ns after their edges, against 3.30 V and 3.06 V alone). The switch
   charge on C1 and C2 then differed, and the read in the array was 2.5 mV off the column alone at OUT (tt). The
   crosstalk bench drives these lines through 1 ohm, which stands for 1 kohm in each of the 1024 columns, so that
   it compares the shared references only. The read bench still drives them through 1 kohm.

Trim ladder span
   The two ladder legs, drawn as 150 ohm at 5.73/2.55 um, measure 217 ohm at tt because about 72 ohm of each is
   contact and head resistance. VTH - VTL was 114 mV and the LSB 0.75 mV at the bus. At 5.73/1.25 um the span is
   75.5 mV and the LSB 0.50 mV at tt.

Dark read after the bias fix
   With VBN and VBNC settled before every sample, the read bench at tt gives a dark read of -11.1 mV at OUT
   (1.23 % of FS) where it gave -0.85 mV (0.14 %) before, with the same trim code (32). The PC line now moves by
   0.1 mV between the reset and signal samples, against 7.7 mV before. The shift has not been traced yet, and the
   row still holds.

OTA and CDS network
-------------------

OTA noise in the reset phase
   The folding sinks' thermal noise, at 0.68 of the input pair's gm, and bias noise reaching the sinks unfiltered
   dominated the OTA's own noise. The sinks are 4/4 um at gm/ID 5, and 0.5 pF MIMs decouple VBN and VBP.

Gain at ff_cold of 54 dB
   At 2.25 V of source-drain voltage the PMOS cascodes' impact-ionisation current went to a well on VDDA and
   bypassed the cascode. Their wells are tied to their sources, and the gain is 82 dB or more.

Folding sinks carrying too much
   The sinks carried 10 uA instead of 7.5 uA through a narrow bias diode, which pushed the top mirror into triode
   (71.5 dB at tt). The sinks and bias source were resized, the mirror's resistor raised to 160 kohm and the
   cascodes drawn at L = 2 um, which gives 85 dB.

Trim charge that depends on the code
   As drawn in the first cut, a column at code 63 took 63 units' charge from VTH in every row and a column at code 0
   took none, about 6.5 pC an edge over 1024 columns (review of the array revision, case B3). Every trim unit now
   has a complement unit with its top plate on ground, whose bottom plate moves the other way (to VTL when the unit
   goes to VTH, and to VTH when it goes to VTL), so each column takes the same charge from each reference whatever
   its code. The decode and the six plate switches of one bit are the subcircuit trim_bit. In the crosstalk bench
   the other columns at code 0 and at code 63 move the read by 0.033 and 0.051 % of FS at tt.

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

Hold droop from the simulator's gmin
   The shared C1/C2 node drifted up by 27 mV/ms at tt, which alone gave 0.40 % of full scale in the settling run.
   Every junction on the held nodes carried exactly ngspice's default gmin (1e-12 S) times its reverse voltage,
   about 1.2 pA each, while the kit's own junction leakage is below 1 fA at tt. Every bench now runs with
   a lower gmin (the spice options of the sign-off configuration, see below), and the settling error left by the
   drift is below 0.01 % of full scale. The same
   setting moved the floating diffusion's DC level in the noise bench, where gmin had pulled FD, held through a
   1 Tohm noiseless resistor, to half its intended level: the noise figure at the intended operating point is
   about 100 uV rms higher than the first estimate.

Operating point lost at gmin = 1e-15
   With gmin at 1e-15 the operating point of the settle and linearity benches failed at ss_cold, ngspice fell back
   to a transient start, and the PC replica's 5 pF node began at 0.39 V, so the first frame had no PC current.
   gmin is 1e-14, where every operating point converges and the junction artefact on held nodes is ten times
   below the one at the default.

References counted twice in the noise estimate
   The OTA's noise runs also carried VREF's and the trim ladder's noise, through the OTA's input and the trim
   plates, which the vref and vt terms count again. Bench capacitors now hold the references quiet in the OTA's
   runs, which took the ota term from 302 to 171 uV rms at tt.

Negative switch noise in the noise bench
   At ff_cold the bus spectrum went negative above 2 GHz, because the kit gives a fully-on nfet_g5v0d10v5 negative
   thermal noise. The noise bench holds the reset switch open and closes the OTA's unity loop through a noiseless
   5 kohm resistor, sweeps to 1 GHz, and takes the switch's noise from kT/C.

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

Single-thread CPU time of each bench at tt, schematic, from ``signoff sim`` on the final netlists (the trim
sample from the 34 runs of one ``signoff sim`` of the trim bench). The whole sign-off run's spec check took 215 s on 8 cores.

.. list-table::
   :header-rows: 1

   * - Bench
     - CPU time
     - Budget
   * - read (75 us with co-simulation)
     - 41 s
     - 120 s
   * - trim, one mismatch sample (60 us with co-simulation; 34 runs took 1208 s)
     - 36 s
     - 60 s
   * - linearity (70 us)
     - 13 s
     - 180 s
   * - settle (10 us and 50 us)
     - 7.8 s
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
   * - crosstalk (five 30.9 us runs and one of 15.9 us)
     - 70 s
     - 240 s
