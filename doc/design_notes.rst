Design notes
============

Each entry is a failure met while the column was built and then placed in its array of 1024 rows and 1024
columns, with its cause and its fix. Figures are from schematic runs in ngspice 45 at the named corner.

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

Bus loaded by the other rows
   With the other 1023 rows as one lumped pixel on COL, their deselected SF2s (native 2/1 um, channel on with the
   gate on C2) and row-select drains put about 8.6 pF on the bus at tt, more than the whole 4 pF. SF2 is now the
   smallest native (0.42/0.9 um) and the row select the smallest PMOS (0.42/0.5 um), which drops 0.27 V at
   10 uA. With the cancel device below, the other rows give 3.2 pF at COL = 1.5 V, cin 0.4 pF, and the bus
   capacitor (11.2 x 11.2 um, about 0.27 pF) makes COL's total 4.00 pF at tt. The total was measured by an AC
   run of the array deck at 100 kHz, with COL driven by a DC source carrying 1 V of AC, every row deselected
   and holding its reset level, and the stage in reset, as C = -Im(I)/(2 pi f). It is 4.20 pF at COL = 0.5 V
   and 3.04 pF at 2.2 V, where the deselected channels turn off.

Dark read moved by the global sample
   In the global sample every row is selected and the 1024 SF2s share the 10 uA load, so each keeps far less
   channel charge on C2 than in its read. C2 alone gives that charge up at SHR, and C1 and C2 share it at SHS,
   so the dark read moves. ``sizing/rows.py`` runs one frame with 1, 2, 4, 8 and 16 real rows selected (the
   other rows lumped and deselected on the bus), and with the read row and the lumped 1023 rows selected. The
   table gives the dark read's shift at the bus against one row, in % of full scale, from
   ``python3 rows.py --corner tt`` and ``--corner ss_hot``. The previous pixel ran with
   ``--pixel previous_pixel.spice --bus 38``, its netlist taken by ``git show 5a713f5:spice/pixel.spice`` and its
   38 um bus capacitor.

   .. list-table::
      :header-rows: 1

      * - Rows selected
        - Previous pixel, tt
        - Previous pixel, ss_hot
        - This pixel, tt
        - This pixel, ss_hot
      * - 2
        - 0.28
        - 0.30
        - 0.025
        - 0.019
      * - 4
        - 0.44
        - 0.47
        - 0.046
        - 0.044
      * - 8
        - 0.54
        - 0.58
        - 0.053
        - 0.054
      * - 16
        - 0.61
        - 0.67
        - 0.053
        - 0.057
      * - 1024, lumped
        - 0.89
        - 0.98
        - 0.024
        - 0.035

   For the previous pixel each doubling adds about 0.7 times what the last one did, which carries the 16-row
   run to about 0.8 % at 1024 rows at tt, close to the lumped run's 0.89 %. For this pixel the real rows
   settle at 0.05 % from 8 rows on, and the lumped run agrees within 0.03 % of full scale, so the lumped pixel
   stands for the other rows in every bench.

   Of the three ways planned, opening S2 row by row with only that row selected would take 1024 selections while
   FD floats, and would move RS_N in that time, which the global sample's timing forbids. The smallest SF2 alone
   (first attempt) left 0.50 % at tt and 0.55 % at ss_hot, because its charge goes as L^2 over the overdrive and
   0.9 um is the shortest native. The pixel therefore adds a cancellation that tracks the corners by itself. The
   bus sits higher in the global sample than in the read, by the difference of SF2's gate-source voltage at
   10 nA and at 10 uA, and a small capacitance from C1 to the bus takes the same charge from C1 as the bus falls
   back, so both samples shift alike. A second attempt drew it as an always-off PMOS of 1.2/0.5 um, which
   cancelled to within 0.05 mV at the bus at every corner but added 1.4 fF a row to the bus. The device kept is
   an NMOS of 0.6/0.5 um (gate on C1, source and drain on COL, off at every sample since its source sits above
   1 V), sharing SF2's source strip, which adds 1.1 fF a row and cancels to within 0.1 mV at the bus at every
   corner. A copy with its source and drain on VDDA puts the same gate capacitance on C2. The array bench's
   global_sample row, which also holds the other columns, reads 0.19 % at tt and 0.23 % at ss_hot, most of it
   from the shared bias (below).

Unequal sharing after the bus changes
   The cancel device's gate on C1 and the smaller SF2 on C2 raised C1's share to 0.508 to 0.510, and a bright
   row read 0.9 to 1.2 % of full scale high. C2 is now 7.04 um on a side (3.4 fF more than C1), which brings the
   share to 0.4998 to 0.5014 over the corners in a pixel run and the bright read error to 0.19 to 0.58 %.

PC line moved by the shared bias
   The first read on the array read 0.60 % of full scale at tt, with PC 7.7 mV lower at the signal sample than
   at the reset sample. Every column's bus and PC-line sink step at the start of the global sample and kick VBN
   by about 70 mV and VBNC by about 260 mV, which recover over about a microsecond, and the PC replica's current
   came from VBN. The replica's PMOS mirror gate is now held on 0.5 pF while PC_EN is high, so the replica
   current stays at its value before the global sample. The follower's sink mirrors the replica's load diode
   from the line itself rather than VBN, so it also stops once the line is pulled down, and no column's PC line
   kicks the shared bias. PC settles within 0.1 mV in 0.5 to 1 us of PC_EN, dips 0.4 mV during a bright
   transfer and is back by the signal sample, and moves by less than 1 uV between the samples at every corner.

Dark read moved by the row start of every column
   With PC steady, the dark read error of the read bench rose to 2.0 % at tt and 3.4 % at ss_hot. After the
   global sample every bus falls to 0 V, and at the first row's start the 1024 column loads leave triode
   together. Their cascodes' channel charge kicked VBNC by about 130 mV, whose recovery through array_bias
   still held VBN 0.7 mV high at SHR at tt. The load current was then 0.8 % high, which the smaller SF2 (gm/ID
   2.8) turns into 2.9 mV at the bus. The drift of PC had hidden it by chance. The load's cascode is now two
   units of 1.2/0.5 um in place of eight of 1.2/1 um, an eighth of the gate, and keeps 10 uA within 2 % over
   COL = 0.5 to 2.5 V. The dark read error is 0.99 % at tt and 1.39 % at ss_hot. The read bench with one
   column in place of 1024 moves the dark read by 1.1 mV at the bus at tt and 1.9 mV at ss_hot (0.5 and 0.9 %
   of full scale), so most of what is left still comes from VBN's recovery in array_bias. The same drift is most of a settling error of 0.38 % at tt and 0.80 % at ss_hot in a scratch run
   on the array (a full-scale row against the row held 20 us longer), against 1.85 % and 3.06 % for the
   previous pixel, PC driver and load on the same deck. With one column in place of 1024 the same run settles
   to 0.003 % at tt and 0.006 % at ss_hot, so the bus itself settles and the rest belongs to array_bias. With
   the 400 uA master in array_bias the settling row reads 0.0014 % at tt and 0.021 % at ss_hot, and the dark
   read 0.35 % and 0.52 % (whole sign-off run).

Bus noise of the smaller SF2
   SF2 at 0.42/0.9 um runs at gm/ID 2.8, so the load's noise current reaches the bus through a third of the
   previous transconductance, and its small gate has more 1/f noise. A scratch .noise run at ss_hot (the
   selected SF2 with its gate on a source, the load, array_bias, the lumped rows deselected and the 4 pF bus),
   weighted by the CDS difference over the 3.15 us from SHR to SHS, gives 200 uV rms at the bus against 69 uV
   for the previous SF2, load and bus. SF2 gives 145 uV of it (134 uV of 1/f), the load's mirror 117 uV and
   array_bias's master 35 uV. A larger SF2 would cut this but does not fit in the 4 pF bus. The noise bench on
   the array, with the pixel term of the mode-1 analysis and SF2's measured gain, gives a bus term of 188 uV at
   tt and 203 uV at ss_hot, and a total of 349 and 366 uV rms (whole sign-off run), so the 350 uV stretch is
   missed at ss_hot.

Second row read with the other columns idle
   The array bench's other columns first followed only the first row's lines, so the second row was read with
   every other column deselected and read 1.6 % of full scale off its read in the frame where both rows held
   the same image. The other columns now carry a second lumped row on the second row's lines, and the row
   isolation reads 0.09 % at tt and 0.20 % at ss_hot.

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
   runs at 400 uA through 1.1 kohm, which left 2.5 mV, and array_bias draws 2.79 mA. The settle bench on the array
   showed the same drift: 1.88 % of full scale at tt with the 80 uA master, 0.25 % with the other columns' PC
   drivers cut off VBN, and 0.0014 % with the 400 uA master and the PC sink off VBN.

Global lines slowed by the other columns' gates
   With every line across the array driven through one 1 kohm resistor, the other columns' switch gates slowed its
   edges (S2_N at 2.94 V and S1_N at 2.71 V 10 ns after their edges, against 3.30 V and 3.06 V alone). The switch
   charge on C1 and C2 then differed, and the read in the array was 2.5 mV off the column alone at OUT (tt). Every
   bench now drives the lines across the array (RST, S1_N, PC_EN, the row lines and the column clocks) through
   1 kohm for each of the 1024 columns in parallel, so that an edge does not depend on how many columns a bench
   holds.

Trim ladder span
   The two ladder legs, drawn as 150 ohm at 5.73/2.55 um, measure 217 ohm at tt because about 72 ohm of each is
   contact and head resistance. VTH - VTL was 114 mV and the LSB 0.75 mV at the bus. At 5.73/1.25 um the span is
   75.5 mV and the LSB 0.50 mV at tt.

Dark read after the bias fix
   With VBN and VBNC settled before every sample, the read bench at tt gave a dark read of -11.1 mV at OUT
   (1.23 % of FS) where it gave -0.85 mV (0.14 %) before, with the same trim code (32). The cause was the
   row-start kick of every column's load cascode on VBNC, found and fixed in the pixel's notes (Dark read moved
   by the row start of every column). With the smaller cascode and the 400 uA master together, the dark read is
   0.35 % of FS at tt and 0.52 % at ss_hot.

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
   its code. The decode and the six plate switches of one bit were the subcircuit trim_bit, since split into
   trim_decode (schematic, in cds_logic) and trim_switch (drawn in the cds cell). In the crosstalk bench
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
   whole-column runs, because large implicit steps damp the growth away. A static latch that held from LATCH's
   rising edge replaced it for a while (see the next entry). The latch is regenerative again, and the
   comparator's own bench places a breakpoint every 0.5 ns over each rising edge of LATCH instead.

Static latch flipping with its input held
   In the static latch the node between the two keeper PMOS floated near 3.5 V while the latch was transparent,
   and STROBE_N led STROBE by about 1 ns, so the stored bit could change at the strobe (tt, -1.5 mV in). The latch
   is now a weak cross-coupled pair written through transmission gates while LATCH is low, which regenerates
   alone from LATCH's rising edge, followed by a hold latch of the same kind that copies it while LATCH is high.
   Every gate passes between two driven nodes and neither pair is cut from its supplies, so no node floats
   whatever the skew of the two strobe phases. The cmp_offset bench reads 0 flips at every corner.

Auto-zero release on one gate only
   With VREF wired to the second gate, the feedback switch's charge landed on the input gate alone and moved the
   threshold by 1.3 to 1.6 mV at OUT in the column. Auto-zeroing the second gate onto MIRROR, the node where PRE
   balances, through an equal switch left 3.3 mV between the two gates at tt, because MIRROR carried about 25 fF
   against 210 fF on PRE. A 206 fF MIM on MIRROR brought it to 1.2 mV, and a 412 fF one only to 1.0 mV, because
   the high-gain loop on PRE pulls its gate back while the switch turns off and the diode on MIRROR does not.
   Faster switch edges left it at 1.1 mV. A fully differential front stage now comes first. Its two gates rest
   on one bias node (REST) through equal switches in auto-zero, so their charge is common mode, and its offset
   is stored at its output on the input capacitors of the loop stage, whose own release error is divided by
   the front gain.

Front stage release unequal between its gates
   The input plate sat behind its switches to INREF while the reference plate was wired to INREF, so the plate
   impedance at the release differed and the gates moved by -1.3 and -4.3 mV at tt. The reference plate now goes
   through the same switches, both ends on INREF, and both gates move by the same 2.6 mV.

Release error set by the simulator's tolerance
   The charge that the release left on the gates changed by up to 2 mV with the maximum time step, and at ff_cold
   the threshold came out 0.19 mV apart after a high and after a low previous row. Both came from the default
   reltol of 1e-3, which accepts millivolt errors on a node near 1 V. The cmp_offset bench runs at reltol 1e-5
   with a breakpoint every 0.5 ns over the release and over each strobe, and both previous rows then give the
   same node voltages to 10 uV.

Front stage close to latching with mismatch
   The first front loads, eight diode and seven cross-coupled units of 0.42/2 um, ran in weak inversion, where a
   few millivolts of threshold mismatch brought the cross-coupled pair near a loop gain of one. In the 30-sample
   run at tt the threshold moved by up to 1.4 mV between a high and a low previous row, and the worst offset was
   1.28 mV. The loads are now four diode and three cross-coupled units of 0.42/4 um in strong inversion. Wider
   units of 0.84/4 um lowered the front gain and raised the offset without mismatch to 0.22 mV at ff_cold, so
   they were not kept.

Dummy mismatch on the front gates
   With half-size dummies on the front switches, the next 30-sample run left up to 0.25 mV between the two front
   gates after the release, and 5 samples exceeded 0.25 mV (worst 0.47 mV). The dummies' own threshold mismatch
   outweighed the common-mode charge that they removed. Minimum transmission gates without dummies brought the
   worst sample to 0.28 mV. The input capacitors are now 400 fF (14 x 14 um) in place of 206 fF, which scales the
   gate step of the release down in proportion.

Loop stage release error at ff_cold
   The loop stage's two feedback switches leave up to 0.9 mV between its gates at ff_cold, which the front gain
   of about 8 divides, and the threshold sat 0.16 mV above VREF. A 400 fF capacitor on MIRROR made it 0.22 mV,
   while one equal to xc_balance on PRE (102 fF) gives 0.09 mV, so MIRROR carries 102 fF. With it the 30-sample
   run at tt has its worst sample at 0.09 mV and no flips.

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

Lumped rows and columns that did not scale
   The other rows and columns were first lumped with mult= on the kit's devices. In the kit's continuous models
   mult only divides a device's mismatch and leaves its size alone, so an AC run at COL saw 9 fF from the 1023
   other rows where they give about 9 pF. Every kit device now carries m= and mult= together, so its size and
   its mismatch both scale, and the stand-ins are the project's own subcircuits with a copies parameter.

PC replica floating in an operating point
   The PC replica's mirror gate is held on its capacitor while PC_EN is high, so an operating point taken with
   PC_EN high leaves it where gmin puts it. The settle bench, which began its global sample with PC_EN high,
   read an FD swing of 0.49 V for 2.15 fC. It now raises PC_EN 10 ns into the transient, and the noise, ota_loop
   and cmp_loop benches, which need PC on at DC, tie the held gate to the mirror gate through 1 Tohm (noiseless
   in the noise bench) or 1 Gohm.

Column MIM over the pitch budget
   The comparator's symmetric front stage (764 um2) and the PC replica's 0.5 pF hold capacitor took the column's
   MIM to 1,870 um2, against 1,500 um2 for a 10 um column pitch. The OTA's two bias decoupling capacitors are now
   0.25 pF each and the hold capacitor 0.2 pF (2.5 mV of switch charge, the same in both samples), which gives
   1,477 um2 (``sizing/mim_area.py``). The noise estimate at tt moved from 348.7 to 349.3 uV rms.

Comparator bench with the whole of the other columns
   With the other 1023 columns as a scaled column, the comparator's offset bench (14 runs at reltol 1e-5 with
   0.5 ns steps around its edges) took 298 s of CPU at tt. In calibration rows no row is selected and the rest
   of the other columns holds still, so the bench now carries their comparators on VREF and their bias on VBN
   and VBNC, strobed with the comparator under test, which takes 66 s.

Loop benches with their own bus sizes
   The ota_loop and cmp_loop benches, which build the column from its blocks to break the loop at INN, kept bus
   capacitors of their own (a 2.9 pF bus for the column under test and 4.1 pF a column for the others), so COL's
   total there was about 6.5 pF rather than the array's 4 pF. Every bench now takes both sizes from
   benches/array.spice. The amplify-phase margin moved from 89.5 to 90.4 degrees at tt, and the worst corner
   now gives 90.0 and 77.6 degrees in the amplify and reset phases (ff_cold).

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

Layout
------

The ota and cds cells are drawn by ``layout/cds_stage.py`` and checked with KLayout's deck, Magic's full rules and netgen.
Capacitances below are from Magic's extraction of the cell. Magic reports 4.356 fF between the plates of a
lone 6.92 um unit and 0.129 fF for a lone 1 x 1 um unit, outside the device, because it counts the top plate's
metal4 over the bottom plate. That share is taken off before a figure is called wiring.

OTA
~~~

Bias moved by the resistor heads
   The bias resistors are drawn as series segments of res_high_po, w = 0.35 um, joined at their heads. Each
   segment adds a head of about 0.72 kohm and 0.25 um of body, so 14 and 34 segments of the schematic's total
   lengths (171 and 400 um) lowered IB by 31.3 mV and raised VBNC by 40.9 mV at tt, 7 to 8 % more drop across
   each resistor. The segments are shortened to 11.315 um (rbp) and 10.825 um (rbn), which gives back 171.4 and
   399.6 kohm, and the schematic lists them as drawn, because the LVS compares the summed length of series
   resistors (a first drawing of ten shortened rbp segments gave L = 162.3 um against 171 um). Extracted, the
   OTA gives the schematic's VBP, VBNC, VBN and IB within 0.01 mV and its supply current within 0.01 % at tt.

NPC slots in the nmos row
   mn4, the sinks and mn3 are three devices abutted on their shared strips in one diffusion. The npc that each
   draws over its gate heads left slots narrower than the 0.27 um npc spacing (npc.2). One npc covers the heads
   of the whole row.

PSDM split in the VDDA row
   The four diffusions of the VDDA well are 0.6 um apart, which left their psdm 0.35 um apart against the
   0.38 um of psdm.1. One psdm covers the row.

Well, tap and marker spacings
   A trial of two tap rings gave the rules that set the floor plan. Wells on different nets need 2.0 um between
   them (nwell.8), an ntap ring needs 0.76 um to a ptap ring (diff/tap.20), and the thick-oxide markers of
   neighbouring rings need 0.7 um (hvi.2a). The wells of the input pair, of each cascode and of the VDDA row are
   2.0 um apart, the nmos ring is 0.76 um from the pair's ring, and one hvi covers the whole cell.

Top-plate islands close to the MIMs
   The m3 islands that take VBN and VBP up to the MIM top plates were first 0.5 and 0.6 um from the capm.
   Magic asks 1.34 um from a MIM to unrelated m3 (capm.11) and KLayout 1.2 um from the bottom plate
   (capm.2b_a). The islands are now 1.34 um clear of the capm.

INP on the input pair's well
   The LVS found INP on the bodies of the input pair. INP's bar over the gate heads had been placed one head
   height too high, so the m1 pad of its via to m3 reached the m1 of the pair's TAIL ring. The bar was lowered
   and the ring raised by 0.05 um.

Input pair's well left open
   The LVS then found the pair's well apart from TAIL, because the outer TAIL strips stopped 0.11 um short of
   the ring's m1. They now run into it.

cbn's top plate off VBN
   The LVS found cbn's top plate on a net of its own. Its m3 island had been placed at the height of the VBP
   gate bar, whose name the script had reused, instead of at the VBN bar. Every bar now has its own name.

Metal 1 at the ring edges
   The VBP gate bar, its via to m2, the F1 via and the VBN entry via were 0.05 to 0.135 um from the m1 of their
   rings (m1.2, met1.2), and the VDDA and GND pins covered the whole tap width, which is wider than the ring's
   m1. The VBP bar was lowered, the ring boxes were grown by 0.05 um where needed, and the pins are drawn on the
   ring's m1 alone.

CDS network
~~~~~~~~~~~

Via2 too close to the MIM capacitor
   Magic reported capm.8 on all 208 via2s of the bottom plates, which sat 0.13 um from the capm where KLayout's
   deck asks for 0.1 um. Magic measures from its via2 contact, which is the 0.2 um cut grown by the 0.04 um
   metal2 enclosure, so the cut itself needs 0.14 um. Every via2 now sits 0.15 um from the capm on a
   bottom-plate tab 0.44 um wide.

Metal3 corner near a dummy strip
   Magic reported capm.11 (1.34 um from a capm to unrelated metal3) and KLayout m3.2 where the via stack from
   the reset switch's tap ring put a metal3 pad beside the ground shield under the INN spine. The shield joins
   the dummy ring's own metal3, but the pad's free corner faced a dummy strip 0.55 um away, and Magic checks every
   metal3 edge and corner that faces a capm, whatever the metal3 joins elsewhere. The pad also left a 0.11 um
   notch. It now lies inside the shield.

Corners of the dummy ring
   KLayout reported capm.2b at the four inner corners of the ring of dummy strips around the main capacitors.
   The strips share one metal3 plate and stood 0.84 um apart, which capm.2a allows, but the deck also wants
   1.2 um between the plates grown 0.14 um around each capm wherever the space between them is not metal3, as
   inside the ring's corners. The side strips now end 1.48 um short of the top and bottom strips.

Metal2 notch at a via pad
   Both checkers reported metal2 spacing where a complement riser met a 0.26 um line whose 0.32 um via1 pad
   stood out of the line and left a 0.075 um notch. Via1 pads on lines are now as high as the line, and every
   line runs 0.16 um past its last via.

Trim units with unequal wiring to INN
   In the first extraction each unit of bits 0 to 2 and the half unit had 0.12 to 0.15 fF of wiring to INN, and
   each unit of bits 3 to 5 had 0.063 to 0.070 fF. The extra came from the INN spine, which runs in the gap
   between the two middle columns where the small bits sit, and made a step of about 0.2 LSB at the middle code.
   Every column gap between INN units now carries an INN line like the spine. Each unit of bits 3 to 5 has
   0.172 fF of wiring to INN and each unit of bits 0 to 2 has 0.19 to 0.21 fF, because their bottom-plate tracks
   run past more units. Less the coupling of their complement units, the units of every bit lie within 0.03 fF.

Cf with more INN metal than a Cin unit
   With bridges only between neighbours and the spine entering Cf alone, Cf had 0.205 fF more coupling to INN
   than a Cin unit (0.2 % of gain), and the OUT line stuck out 0.11 um from under the ground ring below INN
   stubs. Every main unit now has half a bridge on each side and a twin of the spine below it, and the OUT line
   lies under the ring's metal3. Cf has 0.112 fF more than a Cin unit, of which 0.086 fF is the reset switch's own
   strips.

The extracted couplings of INN in the drawn cell are given below, as the sum of Magic's wiring capacitances.
No clock other than the two reset phases couples to INN. DRC took 6.8 s of CPU, LVS 2.0 s and the extraction
2.2 s.

.. list-table::
   :header-rows: 1

   * - INN to
     - Extracted
     - Less the units' own share
   * - OUT
     - 4.658 fF
     - 0.302 fF
   * - COL
     - 18.186 fF
     - 0.762 fF
   * - PLATE5, PLATE4, PLATE3
     - 9.647, 4.822, 2.411 fF
     - 5.52, 2.76, 1.38 fF
   * - PLATE2, PLATE1, PLATE0, BH
     - 1.294, 0.643, 0.340, 0.303 fF
     - 0.78, 0.39, 0.21, 0.17 fF
   * - PH_RST, PH_RST_N
     - 0.040, 0.063 fF
     -
   * - GND
     - 16.21 fF
     -
   * - every net
     - 60.69 fF
     -

PH_AMP_N beside the trim references
   The first drawing ran PH_AMP_N on metal3 0.3 um from VTH along the whole switch row, 4.1 fF a column and
   4.2 pF over the array's columns, so every PH_AMP edge kicked VTH through the other columns. PH_AMP_N now runs
   below a grounded metal3 line on the switch ring, and its coupling to VTH is 0.64 fF (VTM 1.42 fF, mostly the
   gate bar over VTM's strip between the two PH_AMP_N gates of each bit).

Unit fringe counted as wiring on INN
   The first coupling rows held Magic's INN-to-OUT and INN-to-COL wiring to 0.5 and 1 fF, but Magic counts each
   unit's top-plate metal over its own bottom plate as wiring (4.356 fF for a lone 6.92 um unit), so the rows read
   4.66 and 18.2 fF although the units match. That share belongs to Cf and Cin as drawn and cancels in their
   ratio. The row inn_imbalance holds \|C(INN, OUT) - C(INN, COL) / 4\|, the part that moves the gain, to 0.25 fF,
   the tighter of the two first limits on the common scale, and the cds_gain bench measures the gain itself.

Extracted core in the column
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Extraction without the copies parameter
   Magic's flat netlist has no parameters, so a column lumped over 1023 copies cannot instance it (ngspice stops
   with a parameter mismatch). ``layout/copies.py`` gives the extracted subcircuit copies=1 and every device and
   capacitor m={copies}, as the schematics have, and the column's configuration simulates that netlist
   (``make extract``). signoff checks that it matches the schematic and holds at least half of Magic's
   capacitance; it holds all of it, since only the copies parameter and the resistor names below change.

Lumped columns unbiased through the resistor wrapper
   With the extracted OTA the dark read at tt went from 0.34 to 1.06 % of full scale, the trim at ss_cold left
   2.97 mV (limit 2.5 mV) after a non-monotonic search, and the settling error at ss_hot rose from 0.021 to
   0.176 %. The OTA alone matched its schematic in bias, gain and margin, and the error appeared only when the
   column under test and the other columns both took the extracted OTA. Removing the wiring capacitance, the
   dummies, the junction areas or the drain and source order, and changing the integration method, the time step
   or reltol, changed nothing. Magic names each bias resistor segment by the kit's fixed-width wrapper
   (sky130_fd_pr__res_high_po_0p35), and with m=1023 on that wrapper the other columns' IB_OTA sat at 0.4 mV
   instead of 1.31 V in the settle bench, so their 1023 OTAs ran unbiased and disturbed VREF. ``layout/copies.py``
   now writes each such segment as the wrapper's body, sky130_fd_pr__res_high_po with w = 0.35 um. The dark read
   is then 0.41 % at tt, the trim 0.11 mV at ss_cold and the settling error 0.031 % at ss_hot (single
   ``signoff sim`` runs).

Reference noise read as nan at ff_cold
   With the extracted cells the .noise of VTM ended in nan at 1 GHz at ff_cold, where the kit's negative thermal
   noise of the fully-on trim switches outweighs the rest of the density (5.99e-13 V/sqrt(Hz) at 891 MHz), and the
   noise post step refused the file, so the whole run had no noise figure. The VREF and VTM runs now stop at
   100 MHz. In the run that failed, the variance above 100 MHz was under 0.1 % of each reference's total at every
   corner, and at ff_cold the read noise is 333.5 uV rms as before.

Crosstalk margin with the extracted cells
   The crosstalk row rose from 0.045 % of full scale (tt, schematic) to 0.097 % (ff_cold) against its 0.1 %
   limit. The four cases (other columns dark, bright, at code 0 and at code 63) lie within 0.01 % of each other,
   so the margin goes to the presence of the other 1023 extracted columns on the shared lines rather than to what
   they read or hold. Its cause is not isolated yet; the candidates are the clock couplings that remain on the
   references (PH_AMP_N 1.4 fF to VTM, 0.6 fF to VTH and 0.5 fF to VTL a column) and the plate and complement
   nets' unequal wiring (7.6 to 50 fF a net).

Calibration logic
-----------------

col_cal's bench (``benches/col_cal_bench.sv``, the logic_bench row) runs three columns, each a column_model with
its own col_cal, chained from sdo to sdi. The bench plays the timing generator: rows of 100 clocks with PH_RST,
PH_AMP, the global sample and the read rows timed as in the read bench, and every row deselected while CAL is
high or once it has raised recal. It sets each column's offset through the model's offset_mv and can invert one
decision between the model's comparator and col_cal. The model runs without decision noise, on a copy of the
parameter file with noise_uv = 0 that the runner writes into the run folder. Throughout the run a monitor counts
every change of trim, cal or at_limit later than SHR in a row, except the search clearing its bit one clock after
SHS in a calibration row, and every row selected while CAL is high. Each case ends with that count as one check.

Each answer is computed from the model's parameters. A decision keeps its bit while
m(c) = offset - LSB (c - 31.5) + half - cmp_offset / \|Gcol\| is positive, so the search must end at the largest
code with m(c) > 0, or at 0. At an offset within 1 nV of a boundary either neighbour is accepted, because the
model's decision there rests on rounding. The residual offset - LSB (c - 31.5) then lies within half an LSB of
the comparator's threshold referred to the bus (widened by the half unit's departure from half an LSB), which is
also checked for every offset inside the range. The comparator's threshold moves every decision alike, so no
search can take it out, and the half unit is what makes the search round rather than truncate. Each result is
also checked against the residual that the model's OUT shows at SHS of the next row with CAL low.

.. list-table::
   :header-rows: 1

   * - Case
     - What it runs
     - Checks
     - Failed
   * - boundaries
     - an offset at each of the 63 code boundaries and half an LSB either side, 63 calibrations of three columns
       from a reset at an odd time in a row
     - 253
     - 0
   * - range_ends
     - offsets half an LSB, 3 LSB and 20 LSB past the boundaries of codes 1 and 63, which must end at code 0 or
       63 with the flag set; the flag cleared by a recal and by a load, and left low by a loaded 0 and 63
     - 17
     - 0
   * - wrong_decision
     - for each bit, OUT a quarter LSB above or below the threshold at that bit's decision, inverted once in
       column 0; the search must end next to the right code, on the side of the error, where the bench's own
       search with the same inverted decision ends, and the other two columns at the right code
     - 49
     - 0
   * - recal_mid_frame
     - a global sample and read rows; 2.3 us into the second read row the offsets change and recal is raised;
       nothing moves in that row, CAL rises with code 0 at the next row start in a deselected row, ten strobes
       follow and the new codes are right, and reading resumes; a recal during the search of bit 4 starts it again
     - 20
     - 0
   * - reset_mid_search
     - rst_n low in the middle of the bit 4 row and between the strobe and the decision of the bit 0 row, with
       the partial code captured into the chain; every output at its reset value 1 ns later and while held, then
       a full calibration of ten strobes to the right codes
     - 25
     - 0
   * - chain
     - codes 7, 41 and 63 read back through the three columns; 33, 58 and 5 shifted in and loaded (trim unchanged
       at SHS of the load's row, the codes on trim at the next row start) and read back with capture and shift in
       one clock; a load in the bit 3 row ends the search at the next row start; a recal after a load in the
       same row wins, and so does a load after a recal; the chain shifts during a search without touching it
     - 21
     - 0

No case has failed against the committed RTL, first with a hand-written example parameter file and then with
``model/params_tt.txt`` from the block runs at tt (``signoff sim signoff/column.toml logic_bench``), so there is
no known miss. The bench was run on copies of col_cal with one change each, outside the project and with the
example file, to see that its cases catch what they aim at:

.. list-table::
   :header-rows: 1

   * - Change in a copy
     - Failed checks
     - Cases that failed
   * - the kept bit inverted at bit 3
     - 257
     - all six
   * - a recal taking effect at once rather than at the next row start
     - 5
     - range_ends, recal_mid_frame, reset_mid_search, chain
   * - a recal keeping the old code
     - 8
     - range_ends, recal_mid_frame, chain
   * - a recal not restarting the settling rows
     - 2
     - recal_mid_frame
   * - a load taking effect at once
     - 2
     - chain
   * - at_limit kept at a recalibration
     - 1
     - range_ends
   * - at_limit set by a loaded 0 or 63
     - 3
     - range_ends, chain
   * - the chain shifting out LSB first
     - 13
     - range_ends, reset_mid_search, chain
   * - shift winning over capture
     - 1
     - chain
   * - CAL falling at clock 50 of its row rather than clock 1
     - 6
     - one row timing check in every case

A copy of the model with the half unit's sign reversed failed 247 checks in every case. Copies of the example
parameter file with cmp_offset_mv at 2.0 and -0.8 mV, half_mv at 0.31 mV, lsb_mv at 0.7 mV or gcol at -3.5
passed every check, since the answers follow the parameters. The planted fault
(``tests/faults/col_cal_kept_bit.patch``, bit 2's decision inverted) gives failures = 254, in every case.

The reset test (``benches/col_cal_reset.sv``, the logic_reset row) drives one col_cal into IDLE, SETTLE, the
search at each of the six bits, the search between the strobe and the decision, FINISH with CAL still high,
FINISH with the flag set, a shifting chain, a pending recal, a pending load, a loaded code and the settling row
of a recalibration, 16 resets in all. Each pulls rst_n low 28.3 ns after a rising clock edge and counts the
outputs that are x or z 1 ns later, after three clocks held low, and four clocks after the release. Before any
clock, rst_n falls from unknown to low at 3.1 ns and every output is known at 10 ns, because every register but
the synchroniser is cleared asynchronously by the synchroniser's output. Note that Icarus raises no edge for a
rst_n that is low from time zero by its declaration, so in that case the outputs stay unknown until the first
clock edge clears the synchroniser (a scratch run). unknown_outputs is 0. With the chain or at_limit left without
a reset in a copy the test counts 34 and 31 unknown outputs, and with a synchroniser that is not cleared
asynchronously it reports six before any clock and stops, since col_cal never leaves reset.

The transistor trim bench (``signoff sim signoff/column.toml trim --corner tt --samples 0``) gives the same
figures with the new RTL as before it, every printed value equal: code 31 and 0.2225 mV at the bus.

Model
-----

The model bench (``signoff sim signoff/column.toml model --corner tt``) runs four block decks and the whole
column in its array, 134 s of CPU at tt: model/pixel.sp (the pixel on its bus with the load, the PC driver and
the other rows' gates, four frames of 0, 0.2, 0.4 and 0.6 V of swing), model/cds.sp (the cds stage, its ota,
array_bias and column_bias, with the bus driven at the pixel run's reset level through 1 kohm: three bus steps
at code 32, codes 0 and 63, and a calibration row), the comparator's offset bench and the noise bench, then
model/levels.sp (five frames from dark to full scale, code 32). At tt the model lies within 0.62 mV of the
transistors at OUT over the five levels.

Frame boundary in the model's bench
   The first model run put the four lit levels 2.1 to 2.7 mV above the transistors and the dark one 0.46 mV
   above. model/levels_tb.sv raised S2_N at the end of each read and lowered it again at the start of the next
   frame in the same time step, so the model took the glitch as S2 opening with S1 closed and added the S2
   opening step to C2 a second time, which is one LSB at OUT by coincidence. S2_N now stays low from the read
   to the next global sample, as in the deck; the worst level moved from 2.73 to 0.62 mV.

Decision noise with SF2 conducting
   The first decision noise took every term of the read estimate but the pixel's and came to 288 uV rms at
   the bus at tt. Its bus term is SF2 and the load with the row selected, which a calibration row never has.
   The load alone holds the bus then, so the bus's kT/C at SHR and SHS stands for that term, giving 223 uV.
   The comparator's own noise is still not counted.

Planted fault that moves the model
   tests/faults/c1_two_units.patch draws C1 as two units. On a patched copy at tt the model bench read a
   sharing ratio of 0.660 against 0.498 and the model still agreed with the transistors within 0.90 mV, since it
   takes the ratio from its pixel run; the read bench gave a read error of 26.3 % of full scale, so read_typical
   is the row that catches it (both by ``signoff sim`` at tt on the copy).

Parameter file in Icarus
   Icarus 13 rejected an associative array keyed by name and compared strings in a case statement wrongly, so
   the model reads its file with an if chain over the names and a mask of those found; a missing name, an
   unknown one or a line without a value stops the run.

Calibration logic flow
----------------------

``bash flow/run.sh WORK`` takes rtl/col_cal.sv through the stock OpenROAD flow scripts on sky130hd, from
synthesis in Yosys (with its built-in slang reader) to detailed routing, fill and OpenRCX extraction, in the folder
WORK or, without an argument, in $SIGNOFF_DIR. The tree is rebuilt from empty each time on two threads. The script
then counts the violations in the detailed router's report, runs ``check_antennas`` on the final database, and
times the routed design in two OpenROAD sessions of its own, each with one corner's Liberty, the SPEF of the final
design and flow/col_cal.sdc. It prints the sum of the two counts and the worst of the setup and hold slacks at each
corner. The flow bench of signoff/column.toml runs it in its run folder, and ``make flow`` runs it into build/flow.
It fails without figures when a step fails, a report is missing or a number cannot be read.

The slow corner is the kit's ss view at 100 C and 1.60 V, just beyond the logic's slow end of 1.62 V and 85 C, and
the fast corner its ff view at -40 C and 1.95 V, the fastest view the kit has and 30 mV short of 1.98 V. The
platform ships only the typical view, which synthesis uses. The flow repairs at both corners with a hold margin of
0.1 ns. The die is 80 x 80 um with a 70 x 70 um core, about half full.

The SDC clocks clk at 50 ns with a 5 % derate, early and late. Every other port has a budget of a quarter period
(12.5 ns) as its maximum delay and none as its minimum, counted from the mean clock arrival at the registers
(``at_mean_arrival`` from signoff's sdc.tcl), so that the budgets follow the clock tree once it is built. The ports
are listed by all_inputs and all_outputs, and rst_n is the only one named. Inputs are driven by a buf_2, and each
output carries 10 fF (one lvl_up input, about 8 fF of gate, and its wire) with a 1 ns limit on its transition.
rst_n asserts asynchronously and is released through col_cal's two-flop synchroniser, so it keeps only a bound of
half a period from the clock edge and no hold check. Because the port budgets exist only after the tree, the
flow's repair after clock tree synthesis is skipped (SKIP_CTS_REPAIR_TIMING = 1) and flow/post_cts.tcl reads the
SDC again, repairs setup and hold, and legalises. Each tie cell (conb_1, two in this netlist) gets a site of
padding on either side at every legalisation, because conb_1 beside some cells breaks the kit's npc.2 rule.

.. list-table::
   :header-rows: 1

   * - Slack
     - Slow
     - Fast
   * - Worst of every check, as printed
     - 0.176 ns
     - 0.098 ns
   * - Worst hold or removal slack (slow: cmp_latch's reset removal from the synchronised reset; fast: hold from
       recal to load_pending)
     - 0.176 ns
     - 0.098 ns
   * - Worst setup or recovery slack, on rst_n's bound
     - 11.845 ns
     - 12.209 ns
   * - Worst setup slack between clocked ports and registers (row_start to trim[0])
     - 34.587 ns
     - 36.542 ns

These figures are from ``signoff sim signoff/column.toml flow --corner tt`` with the finished col_cal (the
recalibration request, the code chain and the range flag included); the paths behind them are in its run
folder's timing_slow.log and timing_fast.log. It printed 0 violations (none in the detailed router's report and
no antenna violation). Yosys mapped 184 cells of 1,934 um2 (synth_stat.txt in the run's reports), and the routed
design's area is 2,293 um2 without fill, 48 % of the 70 x 70 um core (6_report.log). The hold and removal
slacks sit near the flow's 0.1 ns hold margin, where its repair stops. The first cut of the flow, on col_cal
before those additions, gave 0.357 and 0.187 ns with 120 cells of 1,364 um2; ``/usr/bin/time make flow`` then
took 79 s of user CPU and 10 s of system CPU in 69 s, with 20 s in global and 25 s in detailed routing.

Clock port given an input delay
   The port list of the first SDC was taken by ``all_inputs -no_clocks`` before ``create_clock``, so it held clk,
   and OpenSTA refused its input delay (STA-0441). The list is now taken after the clock is defined.

Tool files outside the work folder
   The first runs left KLayout's settings folder in HOME, and OpenROAD's image writer fell back to
   /tmp/runtime-root. The script now sets HOME and XDG_RUNTIME_DIR to a folder inside the work folder.

Runs outside CI
---------------

Crossings of the ranges
   ``make crossings`` runs each block's shortest bench through ``signoff sim sizing/crossings.toml`` at four
   corners outside the sign-off set: ff at 3.0 V and 85 C, ss at 3.6 V and -20 C, ff at 3.0 V and -20 C with
   resistors and capacitors high, and tt at 3.0 V and 85 C. Every row held at every crossing. The worst
   figures were ota_amplify_pm 89.9 and ota_reset_pm 76.1 degrees (ff, 3.0 V, 85 C; run again after the loop
   benches took the array's bus sizes), comparator_az_pm
   100.3 degrees, comparator offset 0.031 mV at OUT with no flip, settling 0.013 % (tt, 3.0 V, 85 C),
   linearity 0.088 % (tt, 3.0 V, 85 C), global_sample 0.024 %, pc_line 0.039 % and row_isolation 0.068 % of
   full scale, and crosstalk 0.056 % (ff, 3.0 V, 85 C).

Over-exposed frames
   ``signoff sim sizing/crossings.toml overexposure --corner C`` reads a full-scale frame, then a frame with FD
   pulled about 1.4 V below its reset level (5.1 fC) or down to the ground (15 fC), then the full-scale frame
   again. At tt, ss_cold and ss_hot (85 C) the over-exposed pixel reads bright, 151 to 244 % of full scale with
   OUT at its upper rail, and the next full-scale frame moves by 0.12 % (tt), 0.18 % (ss_cold) and 0.02 %
   (ss_hot) of full scale. FD came down to 0.16, 0.06 and 0.20 V with 15 fC.

Pixel mismatch
   ``make mismatch`` runs the read bench over 30 fixed-seed mismatch samples at tt (93 CPU minutes, 12.4 minutes
   on 8 cores). The dark read at the bus has a mean of 0.89 mV and a spread (sigma) of 0.22 mV, worst 1.31 mV.
   The offset left by the trim, read from a deselected row after calibration, has a mean of 0.24 mV, a spread of
   0.15 mV and a worst of 0.48 mV, and the pixel's own part of the dark read a mean of 0.66 mV and a spread of
   0.14 mV (pixel fixed-pattern noise). The trim codes span 28 to 34 around a mean of 31.4.

Offset population and ramp in the model
   ``make population`` calibrates columns in the model with col_cal, each decision with 223 uV rms of noise at
   the bus (the model's parameters at tt from ``make model-params``), offsets drawn with the trim bench's spread
   of 0.88 mV at the bus and comparator thresholds with the cmp_offset bench's spread of 0.061 mV at OUT (both
   from the 30 samples at tt of a whole sign-off run). Of 200 columns (seeds 1), the offset left has a mean of
   -0.04 mV, a sigma of 0.25 mV and a worst of 0.72 mV at the bus, and the codes span 26 to 35; of 1024 columns
   (seeds 2) the worst is 0.998 mV and 352 end more than half an LSB from zero. The 61-level ramp through the
   model deviates from a straight line by 0.067 % of full scale. The run took 54 s of CPU. The figures are in
   doc/offset_histogram.png and doc/transfer.png.

CPU time
--------

User CPU time of each bench at tt with the ota and cds cells extracted, from one ``signoff sim`` each with eight
of them running at once on 8 cores (cmp_offset and cmp_loop from the schematic revision, not run again). The
extracted cells add 20 to 75 % to each bench. The whole runs of signoff/ota.toml and signoff/cds.toml (DRC,
LVS, extraction and their benches at four corners) took 9 and 15 s of user CPU. Before the layout, the whole
``signoff run signoff/column.toml`` took 19 minutes 47 seconds on 8 cores and 151 CPU minutes against the plan's
60. The read and trim benches miss their budgets because the other 1023 columns, one column scaled by 1023,
double the devices that every step solves, and the trim bench runs 33 times (30 samples at tt). The first
whole run with the extracted cells took 26 minutes 50 seconds in a clean clone, and a second one, on the same
work but a slower turn of the machine, 36 minutes 14 seconds (253 CPU minutes, 149 of them in the trim bench
and 63 in cmp_offset). The trim bench now runs with KLU, which took its tt run from 137 to 95 s of CPU with
the offset unchanged within 10 uV at the bus, and the whole run in a clean clone then took 27 minutes 4 seconds
(191 CPU minutes). KLU failed the operating point of cmp_offset, so that bench and
the others keep the default solver.

.. list-table::
   :header-rows: 1

   * - Bench
     - CPU time
     - Budget
   * - read (80 us with co-simulation)
     - 154 s
     - 120 s, missed
   * - trim, one mismatch sample (60 us with co-simulation)
     - 147 s with the default solver; with KLU 95 s against 137 s, one run of each side by side
     - 60 s, missed
   * - linearity (70 us)
     - 44 s
     - 180 s
   * - cmp_offset (14 runs of 10 us at reltol 1e-5)
     - 66 s
     -
   * - crosstalk (five 30.9 us runs and one of 15.9 us)
     - 98 s
     -
   * - array (65 us, then the first 35 us again with the other rows' PC gates off the line)
     - 60 s
     -
   * - settle (10 us and 50 us)
     - 31 s
     -
   * - noise (seven .noise runs and a DC step)
     - 27 s
     -
   * - ota_loop
     - 18 s
     -
   * - cmp_loop
     - 3 s
     -
   * - flow (``make flow`` alone, two threads)
     - 79 s, and 10 s of system time
     -
   * - model (four block runs, 50 us of the column in its array, Icarus; ``signoff sim`` alone)
     - 134 s
     -
   * - logic_bench (Icarus, 5.48 ms of three columns; two runs alone, with the compile)
     - 13 and 17 s
     -
   * - logic_reset (Icarus, one run alone, with the compile)
     - 1.5 s
     -
