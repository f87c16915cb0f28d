..
   ==============================================================================
   compensated.rst  The compensated output pad behind a package
   ==============================================================================

==========================================
Compensated output pad behind a package
==========================================

1. Design
=========

skidpad_out_comp is the compensated output driver of the gate-array I/O buffer paper (section 5, New PAD design), rated at 4 mA. Its level-up block and stage 1 are those of skidpad_out_16ma, and its stage 2 is split into a DC part and a switched part. The DC part (MNINV and MPINV) has its gates on the pre-driver output and holds the pad after each edge. The switched part (M1 and M1p, four times the DC part) is fed through transmission gates that the pad and a pad-sense inverter switch. Once the pad has fallen past threshold M2 discharges the gate of M1 to about one PMOS threshold, so that M1 turns into a large resistance and damps the ringing of the package, and M2P does the same for M1p after a rise. Stage 2 of skidpad_out_comp holds 195 um of NMOS and 425 um of PMOS, 1.25 times the width of skidpad_out_16ma's stage 2 (Output pad device sizing, section 7), so every figure below must be read with that ratio in mind.

This report gives the first run of skidpad_out_comp behind a package, beside skidpad_out_16ma and the kit's sg13g2_IOPadOut16mA. It is a report and not a gate: no figure in it is held to a limit, and the paper's claimed win, a driver that rings less at the same edge rate, is reported and not required. It makes no statement of the packages and loads at which any driver is clean, which is left to the proof of the architecture's section 9.3, whose receiver and toggle rate this run does not have.

2. Set-up
=========

2.1 Package and loads
---------------------

Each pad drives its load through its own pad line, and the die's iovdd and iovss reach the board through one inductor each. The elements are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - element
     - value
   * - pad line
     - 0.1 ohm in series with 7 nH or 35 nH, from the die's pad to the load
   * - load
     - 50 pF or 100 pF from the far end of the pad line to board ground
   * - iovdd supply
     - vddio at the board, 0.1 ohm and the same inductance as the pad line, to the die's iovdd
   * - iovss supply
     - board ground, 0.1 ohm and the same inductance as the pad line, to the die's iovss
   * - vdd and vss
     - ideal sources at the die, vss at board ground
   * - c2p
     - 20 MHz square wave from 0 V to vdd, referred to vss

Two set-ups are run. In the one-pad set-up a single pad has the iovdd and iovss inductors to itself. In the four-pad set-up, the plan's set-up, four copies of the cell switch together from one c2p source behind one iovdd and one iovss inductor, and each copy has its own pad line and load. Every figure is taken at the first copy's load, and the supply currents in the four-pad set-up are those of all four copies. The four-pad set-up is the one that matters, because one pad per supply pair understates the bounce.

The core supplies are ideal, so the core and c2p see no bounce, and the die's iovss moves against vss. The die has no decoupling between iovdd and iovss other than the cells' own capacitance, which in the extracted netlists is 0.64 pF of wiring per cell and in the kit's netlist is none. The die's rails therefore ring freely on their inductors at the start of each edge.

2.2 Input and run length
------------------------

c2p is a straight ramp of 0.333 ns between the rails, which is 0.2 ns between 20 % and 80 % (the middle input slew of the characterisation), with equal high and low times of 25 ns between the ramp midpoints. Each run starts from the operating point with c2p low, lets c2p rise 5 ns later and runs five periods of 50 ns. The figures are taken from the fifth period, which must repeat the fourth within 5 mV at the load and at the die's iovss, or the run fails. In the slowest case (four pads, 35 nH, 100 pF) the fourth period differed from the third by about 20 mV on the die's iovss and the fifth from the fourth by under 2 mV. Behind 35 nH and 100 pF the ring lasts longer than half a period, so one edge still rings when the next begins, and the figures are those of that steady state.

2.3 Netlists, corners and models
--------------------------------

skidpad_out_comp and skidpad_out_16ma are simulated on the netlists that ``signoff extract`` writes, with wiring capacitance and without wire resistance. ``signoff extract`` cannot extract sg13g2_IOPadOut16mA, so the kit's own SPICE netlist stands in, without wiring (skidpad_out_16ma against sg13g2_IOPadOut16mA, section 4). Every deck includes a copy of the kit's diode models in which the transit time of the darea and dperim cards is set to 0, the workaround of the same section, because with it ngspice 45 stops every transient of the kit cell with "Timestep too small". The transit time only adds charge under forward bias. In this run the kit cell's load stays between the figures of section 4, so its pad diodes do conduct where the load rings past a rail.

The corners are those of the locked limits file, listed in the following table, with the kit's cornerMOSlv and cornerMOShv sections of the same process.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - corner
     - vdd
     - vddio
     - temperature
   * - tt
     - 1.20 V
     - 3.30 V
     - 25 C
   * - ff
     - 1.32 V
     - 3.60 V
     - -40 C

Every ngspice run has one thread, the options method=gear, reltol=1e-4, abstol=1e-13, vntol=1e-7 and chgtol=1e-17, a print step of 10 ps and a time step of at most 50 ps. A check run with a time step of at most 10 ps moved no level by more than 3 mV.

2.4 Body check
--------------

The package runs see ground bounce only if every device body sits where the schematic puts it, because a body moved from vss to iovss clamps the two grounds together through its junction and hides most of the bounce. Before any run the bench compares the bodies of the netlist that it simulates with those of the schematic's netlist (the kit's own netlist is its own reference), and it refuses to run, with the word BODY-MISMATCH, where they differ. Devices cannot be paired between the two netlists, because the extracted netlist names its devices afresh and splits every finger into a device of its own. The check therefore adds up the width of each device model per body net over the whole flattened cell and compares the sums. A body on a port keeps the port's name, and a body on an inner net counts as tied to the device's own drain or source, to its own gate or to another inner net, because inner net names differ between the netlists too. M2 of skidpad_out_comp, whose well is tied to g1n, counts as tied to its own source. A body moved from one net to another moves its width between two sums, and sums that differ by more than 1e-4 of the larger one fail.

The planted fault of the check moves the body of the level-up's LV NMOS (MINV_N) to iovss in a copy. A layout that does this was tried first: with the level-up's digisub region cut away under MINV_N alone and its vss tie kept inside the region, Magic's netlist put the device's body on the main substrate, which is iovss, and ``signoff extract`` refused it with the words "in the layout, port iovss also has 1 sg13_lv_nmos body; in the layout, port vss lacks 1 sg13_lv_nmos body" and wrote no netlist. The fault therefore moves the body in the extracted netlist after ``signoff extract`` has written it, as an extraction that joins the grounds would. The command ``tclsh benches/package/package.tcl -bodies skidpad_out_16ma`` then prints BODY-MISMATCH and fails.

2.5 Figures
-----------

The figures of each case are defined in the following table. The thresholds are shares of the corner's vddio, and the input levels are those of LVCMOS 3.3 V (VIL 0.8 V and VIH 2.0 V).

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - figure
     - definition
   * - delay
     - from c2p passing 50 % of vdd to the load's first pass through 50 % of vddio
   * - rise and fall
     - from the load's last pass through 10 % (90 % on the fall) before its 50 % pass to its first pass through 90 % (10 %); n/a where the ringing of the previous edge had already carried the load past 10 % (90 %) when c2p passed 50 %, or where the load stayed short of 90 % (10 %) until the next edge
   * - ring
     - ring frequency after the fall, one over twice the time from the load's first turn past 10 % to its highest level after it; n/a where that level lies less than 10 % of vddio above the turn or the next edge cut it short
   * - overshoot and undershoot
     - the load's highest level above vddio and lowest level below 0 V over the period, 0 where it stays between them
   * - after fall
     - the highest level of the load after its first turn past 10 % and before the next c2p edge, marked past VIL above 0.8 V
   * - after rise
     - the lowest level of the load after its first turn past 90 % and before the next c2p edge, marked past VIH below 2.0 V
   * - iovss and iovdd peak
     - the largest current in the iovss and iovdd inductors, either way
   * - iovss bounce
     - the die's iovss at its farthest from board ground, with its sign
   * - lowest supply
     - the lowest voltage between the die's iovdd and iovss

An after-fall or after-rise level marked cut is one towards which the load still moved when the next edge began, so the next edge cut the ring short, and one marked short is the level of a load that never passed 10 % (90 %), taken where the next edge began.

3. Cases
========

Every combination of the values in the following table is run, 48 cases in all. A further run per driver and corner gives the pad currents of section 5 with ideal supplies.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - axis
     - values
   * - driver
     - skidpad_out_comp (extracted), skidpad_out_16ma (extracted), sg13g2_IOPadOut16mA (kit SPICE)
   * - corner
     - tt, ff
   * - set-up
     - four pads, one pad
   * - inductance of each inductor
     - 7 nH, 35 nH
   * - load
     - 50 pF, 100 pF

4. Results
==========

RESULTS

5. Hand check
=============

HAND

6. Runs
=======

RUNS
