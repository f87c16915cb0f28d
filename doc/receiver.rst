..
   ==============================================================================
   receiver.rst  Speed and ring-back of the input receivers
   ==============================================================================

=============================
Input receiver bench report
=============================

1. Design
=========

skidpad_in receives the pad on four inverting stages, so p2c follows the pad. The first stage is a Schmitt trigger on iovdd that returns to vss, the second an HV inverter on vdd and the last two LV inverters on vdd, the second of which drives p2c. The PMOS of the second stage (MHV_P) is 10 um in two fingers since commit 5a07b78 (section 7). skidpad_in_plain has a plain HV inverter (PMOS 6 um, NMOS 5 um) as its first stage and the later stages of skidpad_in before that commit, with MHV_P at 6 um. It is the variant without hysteresis against which the first stage is decided (skid-pad architecture, section 4.7, and skid-pad design review, row L8). The kit's sg13g2_IOPadIn, as its SPICE netlist gives it, has two inverting stages. The pad reaches the gate of an HV inverter on vdd (NMOS 2.65 um, PMOS 4.65 um, both at L 0.45 um) through a secondary protection of a 2 um by 1 um rppd resistor with a dantenna to iovss and a dpantenna to iovdd behind it, and an LV inverter drives p2c. Two larger diodes, one to iovss and one to iovdd, sit at its pad.

This report sets the three receivers side by side in a speed bench and a ring-back bench. It is a report and not a gate, so no figure in it is held to a limit of the sign-off.

2. Benches
==========

2.1 Corners and netlists
------------------------

Every run uses one of the corners in the following table. tt, ss and ff are the library corners of the sign-off limits. SLOW_ROOM is the point at which the kit's input performance report (SimInputPerformance) runs sg13g2_IOPadIn, with ss devices at room temperature. The resistor corner applies to the kit cell's rppd resistor only.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 28

   * - corner
     - devices
     - vdd (V)
     - vddio (V)
     - temp (C)
     - resistors
   * - tt
     - tt
     - 1.20
     - 3.30
     - 25
     - res_typ
   * - ss
     - ss
     - 1.08
     - 3.00
     - 125
     - res_wcs
   * - ff
     - ff
     - 1.32
     - 3.60
     - -40
     - res_bcs
   * - SLOW_ROOM
     - ss
     - 1.08
     - 2.97
     - 25
     - res_wcs

The supplies are ideal sources at the cell, vss and iovss are at 0 V, and p2c drives 10 fF to ground, the load of the kit's report. The netlist of each receiver is given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 22 18 60

   * - receiver
     - netlist
     - source
   * - skidpad_in
     - extracted
     - build/extracted/skidpad_in.spice, extracted by Magic from the layout, with the wiring capacitance of every net and no wiring resistance
   * - skidpad_in_plain
     - schematic
     - studies/receiver/plain_first_stage.spice, a study variant that has no layout
   * - sg13g2_IOPadIn
     - kit SPICE
     - the sg13g2_io library's SPICE netlist, without wiring

Before any run the driver checks the device bodies of the extracted netlist against the netlist written from the schematic (build/spice/skidpad_in.spice), stops on any difference, and prints which netlist it used. Every skidpad_in figure of sections 3 to 6 comes from the extracted netlist. Every skidpad_in_plain figure is schematic-level, so its stages 2 to 4 carry none of the wiring capacitance that section 7 finds in skidpad_in.

Every deck includes the copy of the kit's diode models in which the transit time of the darea and dperim cards is set to 0, the workaround of skidpad_out_16ma against sg13g2_IOPadOut16mA, section 4. Trial runs of sg13g2_IOPadIn with the unchanged models, made while the bench was written, either stopped with "Timestep too small" at the dantenna of the secondary protection once the pad undershot, or made no progress and were stopped, so no figure here uses them. The kit's rppd resistor has its body on the net sub!, which the netlist leaves local to the cell, so every deck declares sub! global and ties it to ground. Note that the kit's diode models are made for the reverse direction (their own remark), so they hardly clamp the undershoots and overshoots of section 2.4. In the ring-back runs the kit cell's pad stays within 43.4 mV of the source at its lowest and highest points.

2.2 Source network
------------------

An ideal source drives the pad through 50 ohm and 7 nH in series, in both benches. Edges at the pad are judged against the LVCMOS 3.3 V input levels: a rise counts when the pad reaches VIH (2.0 V) after it last lay at or below VIL (0.8 V), and a fall when it reaches VIL after it last lay at or above VIH. Edges at p2c are its passes through vdd/2.

2.3 Speed bench
---------------

The source is a square wave from 0 V to vddio with straight edges of 10 % of the period from rail to rail, and at SLOW_ROOM also of 20 %, as in the kit's report. The high and low times are equal between the middles of the edges. The first rise starts a quarter period into the run, and each run holds six periods, printed at one thousandth of the period. Each source edge opens a window that closes where the next source edge starts, or at the end of the run. A rate passes when the pad gives exactly one edge of the source's sense in every window, p2c passes vdd/2 exactly once in every window in the sense of its edge and never before the first, and the duty cycle of p2c lies within 40 % to 60 % in every period. The duty cycle is the time from a rise of p2c to its next fall over the period. The rates of 50, 100, 200 and 400 MHz are stepped up from the lowest, and the highest passing rate is the one before the first failure. A receiver that passes at 400 MHz is reported as above 400 MHz. A pad that misses VIL or VIH in a window, or a p2c that never passes vdd/2, is a failed measurement and stops the bench.

2.4 Ring-back bench
-------------------

The source steps in 10 ps through a series RLC and a unity-gain buffer of the capacitor voltage, so that the pad sees a damped LC step that the receiver cannot load. After a step from one level to another the capacitor turns first at to - (from - to) sqrt(q) and a second time at to + (from - to) q, where q = exp(-2 pi alpha / omega), alpha = R / 2L and omega is the ring frequency. The second turn is the ring-back, and R and L are set for each commanded level with C at 1 pF. The ring frequency is 50 MHz, a little below the 53 MHz (four pads, tt) and 85 MHz (one pad, ff) at which skidpad_out_16ma rings behind 35 nH and 50 pF (Compensated output pad behind a package, section 4), so that the pad dwells longer near its ring-back level. Each run starts from the operating point at one rail, steps 5 ns into the run and lasts six ring periods.

After a fall from vddio to 0 V the ring-back is swept from 0.8 V to 1.8 V, and after a rise from 0 V to vddio from 2.6 V to 1.6 V, in steps of 0.1 V. Between the last clean level and the first level with a second edge, a second pass runs every 0.01 V. The ring-back at the pad is the highest pad level after the pad's first turn beyond 10 % of vddio, over the rest of the run (after a rise, the lowest level after its first turn beyond 90 %), and the source's must lie within 5 mV of the commanded level. p2c must first pass vdd/2 in the sense of the edge and not before it, and each further pass is a second edge.

A damped LC step ties the first turn to the ring-back. In these runs the pad of skidpad_in undershoots from -1.55 V (ss, ring-back of 0.8 V) to -2.55 V (ff, 1.8 V) after a fall, and overshoots from 4.10 V (ss, 2.6 V) to 6.28 V (ff, 1.6 V) after a rise. skidpad_out_16ma behind 35 nH undershoots less for the same ring-back (1.64 V with a ring-back of 1.16 V, four pads, tt, in Compensated output pad behind a package, section 4.1).

2.5 Switching levels
--------------------

The pad is ramped from 0 V to vddio in 1 ms and back in 1 ms, and the switching levels are the pad levels at which p2c passes vdd/2 on the way up and down. A DC sweep was tried first and did not converge at ff where the Schmitt trigger snaps over.

3. Switching levels
===================

The switching levels of the three receivers are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 28 16 18 18 20

   * - receiver
     - corner
     - p2c rises at (V)
     - p2c falls at (V)
     - hysteresis (V)
   * - skidpad_in
     - tt
     - 1.702
     - 1.157
     - 0.545
   * - skidpad_in
     - ss
     - 1.591
     - 1.089
     - 0.502
   * - skidpad_in
     - ff
     - 1.790
     - 1.221
     - 0.569
   * - skidpad_in
     - SLOW_ROOM
     - 1.601
     - 1.067
     - 0.534
   * - skidpad_in_plain
     - tt
     - 1.435
     - 1.434
     - 0.001
   * - skidpad_in_plain
     - ss
     - 1.355
     - 1.354
     - 0.001
   * - skidpad_in_plain
     - ff
     - 1.516
     - 1.516
     - 0.000
   * - skidpad_in_plain
     - SLOW_ROOM
     - 1.315
     - 1.312
     - 0.003
   * - sg13g2_IOPadIn
     - tt
     - 0.589
     - 0.588
     - 0.001
   * - sg13g2_IOPadIn
     - ss
     - 0.561
     - 0.560
     - 0.001
   * - sg13g2_IOPadIn
     - ff
     - 0.614
     - 0.614
     - 0.000
   * - sg13g2_IOPadIn
     - SLOW_ROOM
     - 0.547
     - 0.540
     - 0.007

skidpad_in_plain and sg13g2_IOPadIn have no feedback, so the up to 7 mV between their two levels is their delay on the ramp. sg13g2_IOPadIn switches between 0.54 V and 0.61 V, below VIL, at every corner.

4. Speed
========

The highest passing rate of each receiver and the p2c duty cycle at that rate are given in the following table. Where the duty cycle differs between the periods of a run, its lowest and highest values are given.

.. list-table::
   :header-rows: 1
   :widths: 20 22 18 16 24

   * - receiver
     - corner and source edges
     - highest passing rate
     - p2c duty at that rate (%)
     - first failure
   * - skidpad_in
     - tt, edges 10 %
     - above 400 MHz
     - 51.0 to 51.1
     - none
   * - skidpad_in
     - ss, edges 10 %
     - above 400 MHz
     - 51.9 to 52.0
     - none
   * - skidpad_in
     - SLOW_ROOM, edges 10 %
     - above 400 MHz
     - 47.9
     - none
   * - skidpad_in
     - SLOW_ROOM, edges 20 %
     - above 400 MHz
     - 47.5
     - none
   * - skidpad_in_plain
     - tt, edges 10 %
     - above 400 MHz
     - 45.1
     - none
   * - skidpad_in_plain
     - ss, edges 10 %
     - above 400 MHz
     - 41.7
     - none
   * - skidpad_in_plain
     - SLOW_ROOM, edges 10 %
     - 200 MHz
     - 44.7
     - 400 MHz: duty 38.6 %
   * - skidpad_in_plain
     - SLOW_ROOM, edges 20 %
     - 200 MHz
     - 45.6
     - 400 MHz: duty 39.4 %
   * - sg13g2_IOPadIn
     - tt, edges 10 %
     - 100 MHz
     - 58.0
     - 200 MHz: duty 60.1 %
   * - sg13g2_IOPadIn
     - ss, edges 10 %
     - 100 MHz
     - 58.8
     - 200 MHz: duty 62.5 %
   * - sg13g2_IOPadIn
     - SLOW_ROOM, edges 10 %
     - 50 MHz
     - 58.0
     - 100 MHz: duty 60.1 %
   * - sg13g2_IOPadIn
     - SLOW_ROOM, edges 20 %
     - fails at 50 MHz
     - n/a
     - 50 MHz: duty 64.2 %

The p2c duty cycle at every rate is given in the following table, with the reason of each failure.

.. list-table::
   :header-rows: 1
   :widths: 20 20 15 15 15 15

   * - receiver
     - corner and source edges
     - 50 MHz, duty (%)
     - 100 MHz, duty (%)
     - 200 MHz, duty (%)
     - 400 MHz, duty (%)
   * - skidpad_in
     - tt, edges 10 %
     - 50.9
     - 50.6
     - 50.5
     - 51.0 to 51.1
   * - skidpad_in
     - ss, edges 10 %
     - 50.6
     - 50.4
     - 50.7
     - 51.9 to 52.0
   * - skidpad_in
     - SLOW_ROOM, edges 10 %
     - 50.2
     - 49.5
     - 48.7 to 48.8
     - 47.9
   * - skidpad_in
     - SLOW_ROOM, edges 20 %
     - 51.3
     - 50.5
     - 49.0
     - 47.5
   * - skidpad_in_plain
     - tt, edges 10 %
     - 50.3
     - 49.5
     - 48.0
     - 45.1
   * - skidpad_in_plain
     - ss, edges 10 %
     - 49.6
     - 48.4
     - 46.1
     - 41.7
   * - skidpad_in_plain
     - SLOW_ROOM, edges 10 %
     - 49.4
     - 47.8
     - 44.7
     - fail, duty 38.6 %
   * - skidpad_in_plain
     - SLOW_ROOM, edges 20 %
     - 50.2
     - 48.7
     - 45.6
     - fail, duty 39.4 %
   * - sg13g2_IOPadIn
     - tt, edges 10 %
     - 57.2
     - 58.0
     - fail, duty 60.1 %
     - fail, duty 65.1 %
   * - sg13g2_IOPadIn
     - ss, edges 10 %
     - 57.3
     - 58.8
     - fail, duty 62.5 %
     - fail, duty 71.0 %
   * - sg13g2_IOPadIn
     - SLOW_ROOM, edges 10 %
     - 58.0
     - fail, duty 60.1 %
     - fail, duty 65.0 %
     - fail, duty 75.8 %
   * - sg13g2_IOPadIn
     - SLOW_ROOM, edges 20 %
     - fail, duty 64.2 %
     - fail, duty 66.0 %
     - fail, duty 70.3 %
     - fail, duty 80.0 to 80.4 %

No run missed an edge or gave an extra one, and every failure is one of duty cycle. skidpad_in passes at 400 MHz at every corner, with duty cycles of 47.5 % to 52.0 % at every rate. Its lowest, 47.5 % at SLOW_ROOM and 400 MHz with edges of 20 %, lies 7.5 points above the bound of 40 %. At SLOW_ROOM p2c rises later after a pad rise than it falls after a pad fall (852 ps against 799 ps from the start of the source edge at 400 MHz with edges of 10 %, in the last period), and at tt and ss it rises earlier (606 ps against 632 ps, and 863 ps against 914 ps), so its duty cycle there lies above 50 %. skidpad_in_plain holds 41.7 % at 400 MHz at ss and drops to 38.6 % at SLOW_ROOM, on a netlist without wiring and with MHV_P at 6 um. sg13g2_IOPadIn switches low in the pad's swing, so p2c rises early on each pad rise and falls late on each fall, by a share of the edge time that grows with the rate and the edge. At SLOW_ROOM and 200 MHz its p2c follows every edge with a duty cycle of 65.0 % (edges of 10 %) and 70.3 % (edges of 20 %). The kit's report shows the same operation at 200 MHz and states that the duty cycle depends on the edge times, but it gives no duty figure and drives the pad without the 50 ohm and 7 nH.

5. Ring-back
============

The first ring-back level at which p2c shows a second edge is given in the following table, for each receiver, corner and edge, with the last level before it at which p2c stayed clean. Each entry gives the commanded level and, in parentheses, the level measured at the pad. "none" means that no level of the sweep gave a second edge, and n/a in a last clean column that the first level of the sweep already gave one.

.. list-table::
   :header-rows: 1
   :widths: 20 8 22 14 22 14

   * - receiver
     - corner
     - fall: first second edge (V)
     - fall: last clean (V)
     - rise: first second edge (V)
     - rise: last clean (V)
   * - skidpad_in
     - tt
     - 1.75 (1.750)
     - 1.74 (1.740)
     - none
     - 1.60 (1.600)
   * - skidpad_in
     - ss
     - 1.66 (1.660)
     - 1.65 (1.650)
     - none
     - 1.60 (1.600)
   * - skidpad_in
     - ff
     - none
     - 1.80 (1.800)
     - none
     - 1.60 (1.600)
   * - skidpad_in_plain
     - tt
     - 1.48 (1.480)
     - 1.47 (1.470)
     - none
     - 1.60 (1.600)
   * - skidpad_in_plain
     - ss
     - 1.42 (1.420)
     - 1.41 (1.410)
     - none
     - 1.60 (1.600)
   * - skidpad_in_plain
     - ff
     - 1.55 (1.550)
     - 1.54 (1.540)
     - none
     - 1.60 (1.600)
   * - sg13g2_IOPadIn
     - tt
     - 0.80 (0.800), at the start of the sweep
     - n/a
     - none
     - 1.60 (1.600)
   * - sg13g2_IOPadIn
     - ss
     - 0.80 (0.800), at the start of the sweep
     - n/a
     - none
     - 1.60 (1.600)
   * - sg13g2_IOPadIn
     - ff
     - 0.80 (0.800), at the start of the sweep
     - n/a
     - none
     - 1.60 (1.600)

The pad follows the commanded level within 0.34 mV at every entry of the table. In runs with a second edge it can differ more, by up to 1.6 mV (1.802 V against 1.800 V commanded for skidpad_in at ss).

Each first second edge of skidpad_in and skidpad_in_plain lies 0.03 V to 0.07 V above the receiver's rising switching level of section 3. sg13g2_IOPadIn shows a second edge at every level of the sweep at every corner, because it switches below VIL. After a rise no receiver shows a second edge down to 1.6 V.

6. Hysteresis
=============

Whether the first stage of skidpad_in needs its hysteresis is decided from a ringing pad edge, because a ring-back of the project's own output pad can cross a plain inverter's switching level (skid-pad architecture, section 4.7, and skid-pad design review, row L8). skidpad_out_16ma rings back furthest behind 35 nH and 50 pF, up to 1.45 V after a fall at ff with four pads (Compensated output pad behind a package, section 4.1, and skid-pad design review, row R48). The bench checks each receiver at the boards' levels of 1.15 V at tt (four pads, 1.16 V in section 4.1 of that report) and 1.38 V at ff (one pad, section 4.2). These levels and the first second edge of each receiver after a fall are set side by side per corner in the following table. The package run has tt and ff cases only.

.. list-table::
   :header-rows: 1
   :widths: 10 26 14 25 25

   * - corner
     - ring-back of skidpad_out_16ma, 35 nH, 50 pF (V)
     - boards' level (V)
     - skidpad_in, first second edge (V)
     - skidpad_in_plain, first second edge (V)
   * - tt
     - 1.16 (four pads), 0.87 (one pad)
     - 1.15
     - 1.75
     - 1.48
   * - ss
     - not run
     - not given
     - 1.66
     - 1.42
   * - ff
     - 1.45 (four pads), 1.38 (one pad)
     - 1.38
     - none up to 1.80
     - 1.55

Both receivers stay clean at every level of the package run at that level's own corner. skidpad_in shows its first second edge 0.59 V above the highest ring-back at tt and stays clean at least 0.35 V above it at ff, and at ss it stays clean up to 1.65 V, above the highest ring-back of either corner. skidpad_in_plain keeps 0.32 V at tt and 0.10 V at ff against the four-pad levels, and 0.17 V against the boards' level at ff. At ss it gives a second edge from 1.42 V, which lies below the 1.45 V seen at ff, so it depends on the driver ringing back less at ss, which no run here measured.

Read with these figures, the case for the hysteresis stands. Without it the least margin is 0.10 V, taken on a netlist without wiring and a bench that stands in for the package with a buffered damped LC step (section 2.4). With it the least margin is 0.35 V. The hysteresis costs no rate either. Because skidpad_in_plain keeps MHV_P at 6 um, the like comparison is with the schematic run of skidpad_in on commit 691a7b0, which had the same MHV_P (section 7). There skidpad_in passed 400 MHz at SLOW_ROOM with 44.0 % (edges of 10 %) and 44.1 % (edges of 20 %), where skidpad_in_plain fails with 38.6 % and 39.4 %. On its extracted netlist with MHV_P at 10 um, skidpad_in keeps its duty cycle at least 7.5 points inside both bounds at every rate and corner (section 4).

7. Wider MHV_P
==============

MHV_P was widened from 6 um to 10 um on commit 5a07b78, with every other device of skidpad_in unchanged. The following table sets the figures of skidpad_in from the runs of the command of section 8 on three commits side by side: 691a7b0 on the netlist written from the schematic with MHV_P at 6 um, 4f6ce24 on the extracted netlist with MHV_P at 6 um, and 85c044c on the extracted netlist with MHV_P at 10 um. skidpad_in_plain and sg13g2_IOPadIn gave the same figures in all three runs.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - figure of skidpad_in
     - schematic, 6 um, 691a7b0
     - extracted, 6 um, 4f6ce24
     - extracted, 10 um, 85c044c
   * - largest move of a switching level (mV)
     - reference
     - 3 (falling level at ss)
     - 3 (falling levels at tt and ss)
   * - p2c duty at 400 MHz, tt, edges 10 % (%)
     - 48.6
     - 47.4 to 47.5
     - 51.0 to 51.1
   * - p2c duty at 400 MHz, ss, edges 10 % (%)
     - 48.2
     - 46.2
     - 51.9 to 52.0
   * - p2c duty at 400 MHz, SLOW_ROOM, edges 10 % (%)
     - 44.0
     - 41.3 to 41.4
     - 47.9
   * - p2c duty at 400 MHz, SLOW_ROOM, edges 20 % (%)
     - 44.1
     - 41.0 to 41.1
     - 47.5
   * - first second edge after a fall, tt, ss and ff (V)
     - 1.74, 1.65, none up to 1.80
     - 1.74, 1.65, none up to 1.80
     - 1.75, 1.66, none up to 1.80

With MHV_P at 6 um the extracted netlist lowered the duty cycle at 400 MHz by 1.1 to 3.1 points from the schematic's, because its wiring delayed the rise of p2c more than its fall. Hand runs on commit 4f6ce24 traced most of that loss to stage2. The SLOW_ROOM deck at 400 MHz with edges of 10 % was copied from build/receiver/ and run with ``ngspice -b``, with the extracted coupling capacitors of one net left out at a time. Without the 6.2 fF of wiring on stage2 (4.1 fF of it to vss) the duty cycle was 48.4 % against 41.3 %, and no other net moved it by more than 1.0 point. stage2 rises through MHV_P, which has little overdrive at ss and the low vdd of SLOW_ROOM (skid-pad architecture, section 4.7).

The wider MHV_P raises the duty cycle at 400 MHz by 3.5 to 6.6 points, most at SLOW_ROOM, and puts it 2.4 to 3.9 points above the schematic's at 6 um. At SLOW_ROOM with edges of 10 % p2c now follows a pad rise after 852 ps instead of 962 ps and a pad fall after 799 ps instead of 746 ps, in the last period. At tt and ss the fall has become the slower edge, so the duty cycle there lies above 50 %. The wiring on stage2 did not shrink with the wider device, and the extracted netlist of commit 85c044c holds 6.6 fF on it, 4.2 fF of it to vss. The switching levels stay within 3 mV of the schematic's, and the first second edge after a fall moved up by one step of 0.01 V at tt and ss.

8. Run
======

Every measured figure of sections 2 to 6, and the column of commit 85c044c in section 7, comes from one run of the following command on commit 85c044c, which ended on 2026-12-20 at 08:50 UTC. It was made from the project's root with ngspice 45 and the kit under /opt/pdk/ihp-sg13g2 on a machine with 8 cores. The netlists in build/ had been written and extracted on the same commit, and the extracted netlist holds MHV_P as two fingers of 5 um. The driver took skidpad_in from build/extracted/skidpad_in.spice, and its check found the device bodies in agreement with the schematic's. Commit 63f3ed1, which follows, changes documents only.

.. code-block:: sh

   tclsh benches/receiver/receiver.tcl -workers 2

The run made 303 ngspice runs on 2 workers in 294.4 s: 12 for the switching levels, 48 for the speed bench, 198 for the ring-back sweeps in steps of 0.1 V and 45 for the steps of 0.01 V. ``make receiver`` extracts the layouts and runs the same command with its default of 2 workers. The decks, logs and waveforms lie under build/receiver/, one folder per worker and pass, the figures in build/receiver/receiver.results and the tables in build/receiver/summary.txt and build/receiver/tables.rst. The undershoots and overshoots of section 2.4, the kit pad's distance from the source in section 2.1, the pad levels of section 5 and the delays of section 4 are read from build/receiver/receiver.results, and the wiring of stage2 in section 7 from build/extracted/skidpad_in.spice. The other columns of section 7 come from runs of the same command on commit 691a7b0 and on commit 4f6ce24 (303 ngspice runs on 2 workers in 288.3 s), whose results gave the delays of 962 ps and 746 ps, and its stage2 figures from the hand runs described there. The figures of skidpad_out_16ma are those of the report and section cited beside them, and the devices of sg13g2_IOPadIn are read from the kit's SPICE netlist.
