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

This report gives the first run of skidpad_out_comp behind a package, beside skidpad_out_16ma and the kit's sg13g2_IOPadOut16mA. It is a report and not a gate: no figure in it is held to a limit, and the paper's claimed win, a driver that rings less at the same edge rate, is reported and not required. It makes no statement of the packages and loads at which any driver is clean, which is left to the proof (skid-pad architecture, section 9.3), whose receiver and toggle rate this run does not have.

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

Two set-ups are run. In the one-pad set-up a single pad has the iovdd and iovss inductors to itself. In the four-pad set-up, the plan's set-up, four copies of the cell switch together from one c2p source behind one iovdd and one iovss inductor, and each copy has its own pad line and load. The load figures are taken at the first copy's load, and the supply currents in the four-pad set-up are those of all four copies. The four-pad set-up is the one that matters, because one pad per supply pair understates the bounce.

The core supplies are ideal, so the core and c2p see no bounce, and the die's iovss moves against vss. The die has no decoupling between iovdd and iovss other than the cells' own capacitance, which in the extracted netlists is 0.64 pF of wiring per cell and in the kit's netlist is none. The die's rails therefore ring freely on their inductors at the start of each edge.

2.2 Input and run length
------------------------

c2p is a straight ramp of 0.333 ns between the rails, which is 0.2 ns between 20 % and 80 % (the middle input slew of the characterisation), with equal high and low times of 25 ns between the ramp midpoints. Each run starts from the operating point with c2p low, lets c2p rise 5 ns later and runs five periods of 50 ns. The figures are taken from the fifth period, which must repeat the fourth within 5 mV at the load and at the die's iovss, or the run fails. Behind 35 nH and 100 pF the ring lasts longer than half a period, so one edge still rings when the next begins, and the figures are those of that steady state.

2.3 Netlists, corners and models
--------------------------------

skidpad_out_comp and skidpad_out_16ma are simulated on the netlists that ``signoff extract`` writes, with wiring capacitance and without wire resistance. ``signoff extract`` cannot extract sg13g2_IOPadOut16mA, so the kit's own SPICE netlist stands in, without wiring (skidpad_out_16ma against sg13g2_IOPadOut16mA, section 4). Every deck includes a copy of the kit's diode models in which the transit time of the darea and dperim cards is set to 0, the workaround of the same section, because with it ngspice 45 stops every transient of the kit cell with "Timestep too small". The transit time only adds charge under forward bias, which section 4.3 takes up for this run.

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

Every ngspice run has one thread, the options method=gear, reltol=1e-4, abstol=1e-13, vntol=1e-7 and chgtol=1e-17, a print step of 10 ps and a time step of at most 50 ps.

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

Every combination of the values in the following table is run, 48 cases in all. A further run per driver and corner gives the pad currents with ideal supplies that section 5 uses.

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

4.1 Four pads
-------------

The edges of the four-pad set-up are given in the following table. Delays and edges are taken at the load of the first copy.

.. list-table::
   :header-rows: 1
   :widths: 12 22 8 8 8 9 9 8 8 8

   * - set-up
     - driver
     - corner
     - L (nH)
     - C (pF)
     - delay rise (ns)
     - delay fall (ns)
     - rise (ns)
     - fall (ns)
     - ring (MHz)
   * - four pads
     - skidpad_out_comp
     - tt
     - 7
     - 50
     - 3.14
     - 3.47
     - 2.80
     - 2.39
     - 79
   * - four pads
     - skidpad_out_comp
     - tt
     - 7
     - 100
     - 4.46
     - 4.62
     - 5.24
     - 4.07
     - n/a
   * - four pads
     - skidpad_out_comp
     - tt
     - 35
     - 50
     - 4.91
     - 5.20
     - 5.18
     - 4.65
     - 50
   * - four pads
     - skidpad_out_comp
     - tt
     - 35
     - 100
     - 7.55
     - 7.41
     - 6.83
     - 6.40
     - n/a
   * - four pads
     - skidpad_out_comp
     - ff
     - 7
     - 50
     - 2.59
     - 2.79
     - 2.29
     - 2.01
     - 105
   * - four pads
     - skidpad_out_comp
     - ff
     - 7
     - 100
     - 3.64
     - 3.74
     - 3.87
     - 3.22
     - 47
   * - four pads
     - skidpad_out_comp
     - ff
     - 35
     - 50
     - 4.49
     - 4.78
     - 4.99
     - 4.47
     - 51
   * - four pads
     - skidpad_out_comp
     - ff
     - 35
     - 100
     - 6.64
     - 6.52
     - 7.06
     - 7.05
     - n/a
   * - four pads
     - skidpad_out_16ma
     - tt
     - 7
     - 50
     - 3.21
     - 3.45
     - 2.87
     - 2.46
     - 116
   * - four pads
     - skidpad_out_16ma
     - tt
     - 7
     - 100
     - 4.72
     - 4.73
     - 5.43
     - 4.40
     - 81
   * - four pads
     - skidpad_out_16ma
     - tt
     - 35
     - 50
     - 4.80
     - 5.17
     - 5.13
     - 4.54
     - 53
   * - four pads
     - skidpad_out_16ma
     - tt
     - 35
     - 100
     - 7.28
     - 7.55
     - 9.94
     - 8.03
     - n/a
   * - four pads
     - skidpad_out_16ma
     - ff
     - 7
     - 50
     - 2.66
     - 2.79
     - 2.34
     - 2.04
     - 118
   * - four pads
     - skidpad_out_16ma
     - ff
     - 7
     - 100
     - 3.72
     - 3.80
     - 4.07
     - 3.42
     - 83
   * - four pads
     - skidpad_out_16ma
     - ff
     - 35
     - 50
     - 4.25
     - 4.66
     - 4.70
     - 4.31
     - 52
   * - four pads
     - skidpad_out_16ma
     - ff
     - 35
     - 100
     - 5.71
     - 6.14
     - n/a
     - 8.98
     - n/a
   * - four pads
     - sg13g2_IOPadOut16mA
     - tt
     - 7
     - 50
     - 7.03
     - 6.45
     - 10.88
     - 10.07
     - n/a
   * - four pads
     - sg13g2_IOPadOut16mA
     - tt
     - 7
     - 100
     - 11.52
     - 10.02
     - n/a
     - 20.41
     - n/a
   * - four pads
     - sg13g2_IOPadOut16mA
     - tt
     - 35
     - 50
     - 7.82
     - 7.28
     - 10.11
     - 9.54
     - n/a
   * - four pads
     - sg13g2_IOPadOut16mA
     - tt
     - 35
     - 100
     - 12.93
     - 10.90
     - 20.68
     - 19.68
     - n/a
   * - four pads
     - sg13g2_IOPadOut16mA
     - ff
     - 7
     - 50
     - 5.08
     - 4.62
     - 7.36
     - 6.99
     - n/a
   * - four pads
     - sg13g2_IOPadOut16mA
     - ff
     - 7
     - 100
     - 8.80
     - 8.23
     - 15.12
     - 14.26
     - n/a
   * - four pads
     - sg13g2_IOPadOut16mA
     - ff
     - 35
     - 50
     - 5.94
     - 5.38
     - 7.37
     - 7.02
     - 51
   * - four pads
     - sg13g2_IOPadOut16mA
     - ff
     - 35
     - 100
     - 10.96
     - 9.95
     - 13.76
     - 13.46
     - n/a

The ringing, supply currents and supply levels of the four-pad set-up are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 9 17 6 6 6 7 8 8 8 7 7 6 6

   * - set-up
     - driver
     - corner
     - L (nH)
     - C (pF)
     - overshoot (V)
     - undershoot (V)
     - after fall (V)
     - after rise (V)
     - iovss peak (mA)
     - iovdd peak (mA)
     - iovss bounce (V)
     - lowest supply (V)
   * - four pads
     - skidpad_out_comp
     - tt
     - 7
     - 50
     - 0.37
     - 0.72
     - 0.01
     - 3.28
     - 261
     - 221
     - 1.36
     - 1.94
   * - four pads
     - skidpad_out_comp
     - tt
     - 7
     - 100
     - 0.04
     - 0.30
     - -0.01
     - 3.30
     - 299
     - 250
     - 1.35
     - 1.93
   * - four pads
     - skidpad_out_comp
     - tt
     - 35
     - 50
     - 1.11
     - 1.29
     - 0.35
     - 2.90
     - 139
     - 125
     - 2.38
     - 1.67
   * - four pads
     - skidpad_out_comp
     - tt
     - 35
     - 100
     - 0.85
     - 1.06
     - -0.18 (cut)
     - 3.44 (cut)
     - 194
     - 178
     - 1.56
     - 1.07
   * - four pads
     - skidpad_out_comp
     - ff
     - 7
     - 50
     - 0.81
     - 1.22
     - 0.14
     - 3.47
     - 342
     - 295
     - 1.95
     - 1.73
   * - four pads
     - skidpad_out_comp
     - ff
     - 7
     - 100
     - 0.35
     - 0.75
     - 0.00
     - 3.59
     - 411
     - 348
     - 1.95
     - 1.72
   * - four pads
     - skidpad_out_comp
     - ff
     - 35
     - 50
     - 1.44
     - 1.62
     - 0.63
     - 2.93
     - 159
     - 141
     - 2.93
     - 1.49
   * - four pads
     - skidpad_out_comp
     - ff
     - 35
     - 100
     - 1.21
     - 1.40
     - 0.01 (cut)
     - 3.54 (cut)
     - 217
     - 199
     - 1.93
     - 0.90
   * - four pads
     - skidpad_out_16ma
     - tt
     - 7
     - 50
     - 0.56
     - 0.92
     - 0.43
     - 3.11
     - 241
     - 206
     - 1.75
     - 1.75
   * - four pads
     - skidpad_out_16ma
     - tt
     - 7
     - 100
     - 0.23
     - 0.49
     - 0.17
     - 3.26
     - 261
     - 222
     - 1.75
     - 1.74
   * - four pads
     - skidpad_out_16ma
     - tt
     - 35
     - 50
     - 1.27
     - 1.64
     - 1.16 (past VIL)
     - 2.50
     - 140
     - 114
     - -4.43
     - 1.29
   * - four pads
     - skidpad_out_16ma
     - tt
     - 35
     - 100
     - 1.02
     - 1.42
     - 0.05 (cut)
     - 3.39 (cut)
     - 182
     - 148
     - 1.73
     - 1.03
   * - four pads
     - skidpad_out_16ma
     - ff
     - 7
     - 50
     - 1.12
     - 1.50
     - 0.87 (past VIL)
     - 3.06
     - 328
     - 280
     - 2.19
     - 1.53
   * - four pads
     - skidpad_out_16ma
     - ff
     - 7
     - 100
     - 0.64
     - 0.99
     - 0.46
     - 3.38
     - 372
     - 317
     - 2.18
     - 1.53
   * - four pads
     - skidpad_out_16ma
     - ff
     - 35
     - 50
     - 1.60
     - 1.92
     - 1.45 (past VIL)
     - 2.43
     - 157
     - 132
     - -5.96
     - 1.13
   * - four pads
     - skidpad_out_16ma
     - ff
     - 35
     - 100
     - 1.36
     - 1.75
     - 0.54 (cut)
     - 3.30 (cut)
     - 209
     - 171
     - 1.93
     - 0.95
   * - four pads
     - sg13g2_IOPadOut16mA
     - tt
     - 7
     - 50
     - 0.00
     - 0.00
     - 0.00
     - 3.29
     - 63
     - 62
     - 0.77
     - 2.38
   * - four pads
     - sg13g2_IOPadOut16mA
     - tt
     - 7
     - 100
     - 0.00
     - 0.00
     - 0.18
     - 2.97 (short)
     - 65
     - 63
     - 0.79
     - 2.42
   * - four pads
     - sg13g2_IOPadOut16mA
     - tt
     - 35
     - 50
     - 0.12
     - 0.20
     - 0.00
     - 3.33
     - 61
     - 59
     - 1.41
     - 1.43
   * - four pads
     - sg13g2_IOPadOut16mA
     - tt
     - 35
     - 100
     - 0.00
     - 0.00
     - 0.12
     - 2.97
     - 62
     - 61
     - 1.60
     - 1.65
   * - four pads
     - sg13g2_IOPadOut16mA
     - ff
     - 7
     - 50
     - 0.00
     - 0.02
     - 0.00
     - 3.60
     - 95
     - 96
     - 1.24
     - 2.11
   * - four pads
     - sg13g2_IOPadOut16mA
     - ff
     - 7
     - 100
     - 0.00
     - 0.00
     - 0.01
     - 3.54
     - 96
     - 98
     - 1.24
     - 2.12
   * - four pads
     - sg13g2_IOPadOut16mA
     - ff
     - 35
     - 50
     - 0.45
     - 0.54
     - 0.19
     - 3.48
     - 89
     - 87
     - 1.94
     - 1.38
   * - four pads
     - sg13g2_IOPadOut16mA
     - ff
     - 35
     - 100
     - 0.13
     - 0.22
     - -0.22
     - 3.72
     - 94
     - 95
     - 2.10
     - 1.31

In the four-pad set-up skidpad_out_16ma rings past VIL after a fall in three cases: to 1.16 V at tt and 1.45 V at ff behind 35 nH and 50 pF, and to 0.87 V at ff behind 7 nH and 50 pF. A receiver that switches anywhere inside the LVCMOS levels can therefore see a second edge after each fall there. Behind 35 nH and 100 pF its ring lasts longer than half a period and the next edge cuts it short, so the figures there give the level at the next edge and not the height of the ring. skidpad_out_comp rings back to at most 0.63 V after a fall (ff, 35 nH, 50 pF) and to at least 2.90 V after a rise, and the kit's pad to at most 0.19 V and at least 2.97 V, so neither passes VIL or VIH in any case. No driver passes VIH after a rise in any case of this set-up.

4.2 One pad
-----------

The edges of the one-pad set-up are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 12 22 8 8 8 9 9 8 8 8

   * - set-up
     - driver
     - corner
     - L (nH)
     - C (pF)
     - delay rise (ns)
     - delay fall (ns)
     - rise (ns)
     - fall (ns)
     - ring (MHz)
   * - one pad
     - skidpad_out_comp
     - tt
     - 7
     - 50
     - 2.53
     - 2.83
     - 2.55
     - 1.95
     - n/a
   * - one pad
     - skidpad_out_comp
     - tt
     - 7
     - 100
     - 3.70
     - 3.83
     - 5.97
     - 3.93
     - n/a
   * - one pad
     - skidpad_out_comp
     - tt
     - 35
     - 50
     - 3.58
     - 3.84
     - 3.19
     - 2.76
     - 77
   * - one pad
     - skidpad_out_comp
     - tt
     - 35
     - 100
     - 4.95
     - 5.05
     - 5.21
     - 4.39
     - n/a
   * - one pad
     - skidpad_out_comp
     - ff
     - 7
     - 50
     - 1.95
     - 2.14
     - 1.79
     - 1.45
     - 124
   * - one pad
     - skidpad_out_comp
     - ff
     - 7
     - 100
     - 2.79
     - 2.87
     - 3.66
     - 2.66
     - n/a
   * - one pad
     - skidpad_out_comp
     - ff
     - 35
     - 50
     - 3.07
     - 3.25
     - 2.82
     - 2.51
     - 80
   * - one pad
     - skidpad_out_comp
     - ff
     - 35
     - 100
     - 4.29
     - 4.34
     - 4.48
     - 3.86
     - 49
   * - one pad
     - skidpad_out_16ma
     - tt
     - 7
     - 50
     - 2.60
     - 2.86
     - 2.70
     - 2.15
     - 178
   * - one pad
     - skidpad_out_16ma
     - tt
     - 7
     - 100
     - 4.03
     - 4.05
     - 5.54
     - 4.29
     - n/a
   * - one pad
     - skidpad_out_16ma
     - tt
     - 35
     - 50
     - 3.22
     - 3.67
     - 3.52
     - 2.73
     - 84
   * - one pad
     - skidpad_out_16ma
     - tt
     - 35
     - 100
     - 5.23
     - 5.11
     - 5.52
     - 4.68
     - 58
   * - one pad
     - skidpad_out_16ma
     - ff
     - 7
     - 50
     - 1.97
     - 2.15
     - 1.86
     - 1.56
     - 184
   * - one pad
     - skidpad_out_16ma
     - ff
     - 7
     - 100
     - 2.96
     - 3.02
     - 3.68
     - 3.03
     - 126
   * - one pad
     - skidpad_out_16ma
     - ff
     - 35
     - 50
     - 2.69
     - 3.07
     - n/a
     - 2.67
     - 85
   * - one pad
     - skidpad_out_16ma
     - ff
     - 35
     - 100
     - 4.83
     - 4.54
     - 4.02
     - 3.71
     - 60
   * - one pad
     - sg13g2_IOPadOut16mA
     - tt
     - 7
     - 50
     - 6.87
     - 6.35
     - 11.12
     - 10.27
     - n/a
   * - one pad
     - sg13g2_IOPadOut16mA
     - tt
     - 7
     - 100
     - 11.27
     - 9.94
     - n/a
     - 20.62
     - n/a
   * - one pad
     - sg13g2_IOPadOut16mA
     - tt
     - 35
     - 50
     - 7.07
     - 6.58
     - 10.53
     - 9.82
     - n/a
   * - one pad
     - sg13g2_IOPadOut16mA
     - tt
     - 35
     - 100
     - 11.67
     - 10.22
     - 21.64
     - 20.07
     - n/a
   * - one pad
     - sg13g2_IOPadOut16mA
     - ff
     - 7
     - 50
     - 4.86
     - 4.49
     - 7.65
     - 7.18
     - n/a
   * - one pad
     - sg13g2_IOPadOut16mA
     - ff
     - 7
     - 100
     - 8.52
     - 8.04
     - 15.45
     - 14.49
     - n/a
   * - one pad
     - sg13g2_IOPadOut16mA
     - ff
     - 35
     - 50
     - 5.16
     - 4.77
     - 7.05
     - 6.80
     - n/a
   * - one pad
     - sg13g2_IOPadOut16mA
     - ff
     - 35
     - 100
     - 8.98
     - 8.51
     - 14.60
     - 13.93
     - n/a

The ringing, supply currents and supply levels of the one-pad set-up are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 9 17 6 6 6 7 8 8 8 7 7 6 6

   * - set-up
     - driver
     - corner
     - L (nH)
     - C (pF)
     - overshoot (V)
     - undershoot (V)
     - after fall (V)
     - after rise (V)
     - iovss peak (mA)
     - iovdd peak (mA)
     - iovss bounce (V)
     - lowest supply (V)
   * - one pad
     - skidpad_out_comp
     - tt
     - 7
     - 50
     - 0.02
     - 0.29
     - -0.00
     - 3.30
     - 78
     - 66
     - 0.68
     - 2.58
   * - one pad
     - skidpad_out_comp
     - tt
     - 7
     - 100
     - 0.00
     - 0.00
     - 0.00
     - 3.30
     - 83
     - 71
     - 0.68
     - 2.58
   * - one pad
     - skidpad_out_comp
     - tt
     - 35
     - 50
     - 0.72
     - 1.07
     - 0.12
     - 3.17
     - 55
     - 48
     - 1.26
     - 1.87
   * - one pad
     - skidpad_out_comp
     - tt
     - 35
     - 100
     - 0.34
     - 0.68
     - 0.00 (cut)
     - 3.28
     - 69
     - 60
     - 1.28
     - 1.88
   * - one pad
     - skidpad_out_comp
     - ff
     - 7
     - 50
     - 0.29
     - 0.77
     - 0.01
     - 3.59
     - 112
     - 95
     - 1.07
     - 2.44
   * - one pad
     - skidpad_out_comp
     - ff
     - 7
     - 100
     - 0.00
     - 0.26
     - -0.00
     - 3.60
     - 123
     - 106
     - 1.07
     - 2.44
   * - one pad
     - skidpad_out_comp
     - ff
     - 35
     - 50
     - 1.19
     - 1.56
     - 0.38
     - 3.24
     - 67
     - 59
     - 1.67
     - 1.69
   * - one pad
     - skidpad_out_comp
     - ff
     - 35
     - 100
     - 0.74
     - 1.15
     - 0.11
     - 3.49
     - 87
     - 75
     - 1.70
     - 1.80
   * - one pad
     - skidpad_out_16ma
     - tt
     - 7
     - 50
     - 0.14
     - 0.37
     - 0.11
     - 3.28
     - 69
     - 58
     - 0.98
     - 2.47
   * - one pad
     - skidpad_out_16ma
     - tt
     - 7
     - 100
     - 0.01
     - 0.13
     - 0.02
     - 3.30
     - 70
     - 60
     - 0.98
     - 2.47
   * - one pad
     - skidpad_out_16ma
     - tt
     - 35
     - 50
     - 1.00
     - 1.45
     - 0.87 (past VIL)
     - 2.82
     - 55
     - 46
     - 1.52
     - 1.80
   * - one pad
     - skidpad_out_16ma
     - tt
     - 35
     - 100
     - 0.56
     - 0.91
     - 0.44
     - 3.11
     - 62
     - 53
     - 1.55
     - 2.05
   * - one pad
     - skidpad_out_16ma
     - ff
     - 7
     - 50
     - 0.49
     - 0.82
     - 0.36
     - 3.45
     - 101
     - 87
     - 1.39
     - 2.31
   * - one pad
     - skidpad_out_16ma
     - ff
     - 7
     - 100
     - 0.17
     - 0.40
     - 0.12
     - 3.57
     - 105
     - 91
     - 1.39
     - 2.31
   * - one pad
     - skidpad_out_16ma
     - ff
     - 35
     - 50
     - 1.41
     - 1.99
     - 1.38 (past VIL)
     - 2.75
     - 67
     - 53
     - 1.79
     - 1.87
   * - one pad
     - skidpad_out_16ma
     - ff
     - 35
     - 100
     - 1.19
     - 1.58
     - 0.94 (past VIL)
     - 3.01
     - 86
     - 77
     - -1.84
     - 1.83
   * - one pad
     - sg13g2_IOPadOut16mA
     - tt
     - 7
     - 50
     - 0.00
     - 0.00
     - 0.00
     - 3.29
     - 16
     - 16
     - 0.27
     - 2.95
   * - one pad
     - sg13g2_IOPadOut16mA
     - tt
     - 7
     - 100
     - 0.00
     - 0.00
     - 0.19
     - 2.97 (short)
     - 16
     - 16
     - 0.27
     - 2.97
   * - one pad
     - sg13g2_IOPadOut16mA
     - tt
     - 35
     - 50
     - 0.00
     - 0.02
     - 0.00
     - 3.30
     - 16
     - 16
     - 0.76
     - 2.18
   * - one pad
     - sg13g2_IOPadOut16mA
     - tt
     - 35
     - 100
     - 0.00
     - 0.00
     - 0.17
     - 2.98
     - 17
     - 16
     - 0.78
     - 2.22
   * - one pad
     - sg13g2_IOPadOut16mA
     - ff
     - 7
     - 50
     - 0.00
     - 0.00
     - 0.00
     - 3.60
     - 25
     - 24
     - 0.50
     - 2.89
   * - one pad
     - sg13g2_IOPadOut16mA
     - ff
     - 7
     - 100
     - 0.00
     - 0.00
     - 0.03
     - 3.52
     - 25
     - 25
     - 0.50
     - 2.89
   * - one pad
     - sg13g2_IOPadOut16mA
     - ff
     - 35
     - 50
     - 0.07
     - 0.15
     - 0.02
     - 3.59
     - 24
     - 24
     - 1.14
     - 1.91
   * - one pad
     - sg13g2_IOPadOut16mA
     - ff
     - 35
     - 100
     - 0.00
     - 0.03
     - -0.03
     - 3.57
     - 24
     - 24
     - 1.15
     - 1.92

With one pad per supply pair skidpad_out_16ma rings past VIL after a fall in three cases: to 0.87 V at tt and 1.38 V at ff behind 35 nH and 50 pF, and to 0.94 V at ff behind 35 nH and 100 pF. skidpad_out_comp rings back to at most 0.38 V and the kit's pad to at most 0.19 V, and no driver passes VIH.

4.3 Reading the figures
-----------------------

Behind 35 nH and 50 pF, the case in which skidpad_out_16ma rings past VIL in both set-ups, skidpad_out_comp cuts the undershoot from 1.64 V to 1.29 V at tt and from 1.92 V to 1.62 V at ff with four pads, and the ring-back after a fall from 1.16 V to 0.35 V and from 1.45 V to 0.63 V. This is the paper's claimed win, a fast driver that rings less, and it is reported here, not required. skidpad_out_comp does so without losing speed. With four pads behind 35 nH its delays lie within 0.3 ns of skidpad_out_16ma's, except the rising delay at ff into 100 pF (6.64 ns against 5.71 ns), and its 10 % to 90 % edges lie within 0.3 ns into 50 pF and are shorter into 100 pF (6.83 ns against 9.94 ns rising and 6.40 ns against 8.03 ns falling at tt), where the paper reports 1 to 2 ns of added delay for its compensated buffer at low and medium frequencies. With its wider stage 2, skidpad_out_comp draws up to 7 % more peak current in the iovss inductor than skidpad_out_16ma behind 35 nH and up to 15 % more behind 7 nH (299 mA against 261 mA at tt, 7 nH, 100 pF, four pads).

The kit's pad has about twice the delay and two to four times the edge time of both own drivers and never rings past a level. At tt its rise into 100 pF does not reach 90 % of vddio (2.97 V) before the next edge behind 7 nH, in both set-ups, and barely passes it behind 35 nH.

The bounce of the die's iovss has its largest excursion below board ground in two cases of skidpad_out_16ma, -4.43 V at tt and -5.96 V at ff with four pads behind 35 nH and 50 pF. It comes at the start of the rise, while the current in the shared iovss inductor falls, and the die's iovdd moves down with it. Because the die carries no decoupling between iovdd and iovss (section 2.1), these excursions depend on the capacitance that a real pad ring puts there, and they are figures of this set-up only. The lowest die supply comes to 0.90 V (skidpad_out_comp, ff, 35 nH, 100 pF, four pads) and 0.95 V (skidpad_out_16ma, the same case).

A rise or fall marked n/a in skidpad_out_16ma's rows is one whose load the ringing of the previous edge had already carried past 10 % when c2p rose. A ring frequency of n/a means that the load rang back by less than 10 % of vddio after its first turn, or that the next edge cut the ring short. skidpad_out_comp has seven such cases against three of skidpad_out_16ma, most of them because its load rings back by less than 10 % of vddio.

Over all cases the die's pad of skidpad_out_comp lay between -1.325 V and 4.784 V, that of skidpad_out_16ma between -1.592 V and 5.009 V and that of the kit's pad between -0.441 V and 3.963 V, all against board ground. The kit's pad diodes to the die's iovss and iovdd can therefore have been forward biased in some cases, where the transit time that the diode workaround leaves out adds charge, and its effect on those rows was not measured.

5. Hand check
=============

The ring frequency after a fall is compared with a second-order estimate for skidpad_out_16ma at tt behind 35 nH and 50 pF, in both set-ups. After the undershoot stage 2's NMOS is in its linear region, so the load, the pad line and the supply inductor form a series loop of L, R and C with L C v'' + R C v' + v = 0, which rings at f = sqrt(1 / LC - (R / 2L)^2) / 2 pi. With n pads switching together, each pad sees its own pad line and n times the shared iovss inductor, because that inductor carries n equal currents, so L = L_pin + n L_supply. R is the NMOS's on-resistance, 0.4 V over the 30.26 mA that the pad sinks at 0.4 V with ideal supplies, plus 0.1 ohm for each of the same inductors. The figures are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 18 18 20

   * - set-up
     - L
     - R
     - estimate
     - measured
     - difference
   * - one pad
     - 70 nH
     - 13.42 ohm
     - 83.7 MHz
     - 83.7 MHz
     - below 0.1 %
   * - four pads
     - 175 nH
     - 13.72 ohm
     - 53.4 MHz
     - 52.9 MHz
     - 1.0 %

The tolerance is 10 % of the measured frequency. The estimate leaves out the capacitance at the die's pad and the ringing of the die's supplies, and the damping term moves the frequency by under 2 %, so a sound run lies well inside the tolerance. A factor of 2 in L or C moves the frequency by 41 %, counting the full period as half a period by 100 %, and leaving out the shared supply inductor of four pads by 58 %, so each of these is caught.

The first undershoot was not taken for the hand check. The peak iovss current of one standard pad behind 35 nH at tt is 55 mA, below the 71.75 mA that its NMOS carries with the full vddio across it and ideal supplies, because the bounce of the die's iovss takes gate drive away during the edge. An undershoot estimate limited to that saturation current would therefore overstate the undershoot.

6. Runs
=======

Every figure of this report comes from the runs in the following table, made from the project's root with ngspice 45 and PDK=ihp-sg13g2 on a machine with 8 cores, which other jobs shared at the time. Runs 1 to 3 ran on commit 477e780 and run 4 on commit e91fd0e. The faults check of ``make test`` repeats run 4 on every commit, and it passed on commit b19bdde.

.. list-table::
   :header-rows: 1
   :widths: 8 52 40

   * - run
     - commands
     - figures
   * - 1
     - ``tclsh flow/flow.tcl template``, ``netlist``, ``layout``, ``lef`` and ``extract`` (``make extract``)
     - schematic and extracted netlists of skidpad_out_comp and skidpad_out_16ma
   * - 2
     - ``tclsh benches/package/package.tcl``
     - the tables of section 4, the die's pad range and the pad currents of section 5
   * - 3
     - ``tclsh benches/package/hand.tcl``
     - the hand check of section 5
   * - 4
     - ``signoff run`` with a [[fault]] of patch tests/faults/levelup_body_iovss.patch, build ``tclsh flow/flow.tcl extract skidpad_out_16ma``, command ``tclsh benches/package/package.tcl -bodies skidpad_out_16ma`` and says BODY-MISMATCH, ``--only faults``
     - the planted fault of section 2.4

Run 2 made 54 ngspice runs (48 cases and 6 pad-current runs) on 3 workers in 1220.2 s, about 20 minutes, on 2026-12-20. Before the runs it checked the bodies of every driver, and it ran ``signoff extract signoff/kit_compare.toml sg13g2_IOPadOut16mA``, which printed the line of skidpad_out_16ma against sg13g2_IOPadOut16mA, section 4, again, so the kit's SPICE netlist stood in. The fifth period of every case repeated the fourth within 1.17 mV at the load and 2.71 mV at the die's iovss. The decks, logs and waveforms lie under build/package/, one folder per worker, the figures in build/package/package.results and the tables in build/package/table.rst. ``make package`` makes runs 2 and 3, outside CI.

Run 3 passed both rows. In run 4 the fault check passed: the command exited with 1 and printed BODY-MISMATCH, and it passed on the clean copy.
