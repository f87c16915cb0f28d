..
   ==============================================================================
   sizing.rst  Device sizes of the output pads
   ==============================================================================

========================
Output pad device sizing
========================

1. Design
=========

skidpad_out_16ma drives the pad from c2p through the level-up block and two HV inverters on iovdd. Stage 2 is sized for the DC rating at the ss corner (ss, vdd 1.08 V, vddio 3.0 V, 125 C) with a current margin between 10 % and 20 %, because every further micron of stage 2 raises the peak current at ff that the straps and rail cells must carry. The margin is the current that stage 2 carries at the limit voltage (0.4 V for IOL, 2.4 V for IOH) less 16 mA, as a share of 16 mA. Each stage 2 device type is drawn as two equal halves, A and B, for the metal option, and in skidpad_out_16ma the gates of both halves are strapped to pre. skidpad_out_8ma is the same layout with the metal option set to half drive, which differs from it on Metal2 alone. skidpad_out_comp, the compensated driver, follows the same rules and is described in section 7.

Stage 1 is tapered from stage 2 by 7.4 for each device type, the factor of the paper's Table 1 for two stages. The level-up buffer drives stage 1. The latch is sized at ss, -40 C, vddio 3.6 V and vdd 1.08 V, where the pull-downs have the least overdrive against the strongest latch PMOS.

2. Device sizes
===============

Every device of the cell is listed in the following table. The width w is the total over all fingers, ng is the number of fingers, and every device has m = 1. Devices of the level-up block sit in instance x1, and xschem writes each name with the prefix X (XMOUT_NA).

.. list-table::
   :header-rows: 1
   :widths: 12 14 16 9 5 9 7 28

   * - block
     - instance
     - device
     - w (um)
     - ng
     - w/ng (um)
     - l (um)
     - d, g, s, b
   * - stage 2
     - MOUT_NA
     - sg13_hv_nmos
     - 78.00
     - 6
     - 13.00
     - 0.60
     - pad, pre, iovss, iovss
   * - stage 2
     - MOUT_NB
     - sg13_hv_nmos
     - 78.00
     - 6
     - 13.00
     - 0.60
     - pad, pre, iovss, iovss
   * - stage 2
     - MOUT_PA
     - sg13_hv_pmos
     - 170.00
     - 10
     - 17.00
     - 0.50
     - pad, pre, iovdd, iovdd
   * - stage 2
     - MOUT_PB
     - sg13_hv_pmos
     - 170.00
     - 10
     - 17.00
     - 0.50
     - pad, pre, iovdd, iovdd
   * - stage 1
     - MPRE_N
     - sg13_hv_nmos
     - 21.20
     - 4
     - 5.30
     - 0.60
     - pre, lvl, iovss, iovss
   * - stage 1
     - MPRE_P
     - sg13_hv_pmos
     - 45.60
     - 6
     - 7.60
     - 0.50
     - pre, lvl, iovdd, iovdd
   * - level-up
     - MINV_N
     - sg13_lv_nmos
     - 1.00
     - 1
     - 1.00
     - 0.13
     - inb, in, vss, vss
   * - level-up
     - MINV_P
     - sg13_lv_pmos
     - 2.00
     - 1
     - 2.00
     - 0.13
     - inb, in, vdd, vdd
   * - level-up
     - MPULL_A
     - sg13_hv_nmos
     - 10.00
     - 2
     - 5.00
     - 0.45
     - a, in, vss, vss
   * - level-up
     - MPULL_B
     - sg13_hv_nmos
     - 10.00
     - 2
     - 5.00
     - 0.45
     - b, inb, vss, vss
   * - level-up
     - MLATCH_A
     - sg13_hv_pmos
     - 1.00
     - 1
     - 1.00
     - 0.50
     - a, b, iovdd, iovdd
   * - level-up
     - MLATCH_B
     - sg13_hv_pmos
     - 1.00
     - 1
     - 1.00
     - 0.50
     - b, a, iovdd, iovdd
   * - level-up
     - MBUF_N
     - sg13_hv_nmos
     - 4.00
     - 1
     - 4.00
     - 0.60
     - out, a, vss, vss
   * - level-up
     - MBUF_P
     - sg13_hv_pmos
     - 8.00
     - 1
     - 8.00
     - 0.50
     - out, a, iovdd, iovdd

In the cell, the level-up ports in and out are the nets c2p and lvl. Stage 2 holds 156 um of NMOS and 340 um of PMOS. Stage 1 holds 21.2 um and 45.6 um, which is stage 2 divided by 7.4 to within 1 %. The buffer holds 12 um of gate against the 66.8 um of stage 1.

3. Stage 2
==========

At ss, the four stage 2 devices carry the currents in the following table at the limit voltages, with c2p held at the level that turns the measured device on.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - figure
     - pad voltage
     - current
     - margin
   * - IOL, stage 2 NMOS
     - 0.4 V
     - 18.47 mA
     - 15 %
   * - IOH, stage 2 PMOS
     - 2.4 V
     - 18.26 mA
     - 14 %

At ff (vddio 3.6 V, -40 C) the NMOS halves sink 108.5 mA with the pad held at vddio, and the PMOS halves source 96.0 mA with the pad held at 0 V. These are static currents at full drain voltage and give the scale of the peak current that the ff peak-current bench measures on the extracted cell.

skidpad_out_8ma keeps every device of skidpad_out_16ma, and its metal option ties the gates of half B of each stage 2 type to that half's own source rail, so half A alone drives the pad. Its stage 2 currents against its rating of 8 mA are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - figure
     - pad voltage
     - current
     - margin
   * - IOL, stage 2 NMOS half A
     - 0.4 V
     - 9.24 mA
     - 15 %
   * - IOH, stage 2 PMOS half A
     - 2.4 V
     - 9.13 mA
     - 14 %

At ff, half A sinks 54.25 mA and sources 47.98 mA at full drain voltage, half the figures of the full-drive cell.

4. Level-up
===========

The pull-down to latch PMOS ratio decides whether the latch flips at all. The following table gives the delay of the level-up bench at the sizing point (ss, -40 C, vddio 3.6 V, vdd 1.08 V) with both pull-downs set to the width shown and every other device as in section 2.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - pull-down width (um, 2 fingers)
     - delay_ns
   * - 4
     - 3.035
   * - 5
     - 1.451
   * - 6
     - 1.112
   * - 8
     - 1.024
   * - 10
     - 1.002

By linear interpolation between 4 and 5 um, the delay reaches the 3.0 ns limit at 4.02 um. The drawn 10 um is 2.49 times that width, so the latch keeps a wide margin against the cliff below 5 um. From 8 um up the falling edge is the slower one, with 1.024 ns against 0.952 ns for the rising edge at 8 um and 1.002 ns against 0.822 ns at 10 um. On that edge the 1 um latch PMOS charges node a, and the edge is slowest at 125 C. The worst delay of the cell is therefore at ss and 125 C, not at the sizing point.

5. Results
==========

The DC bench gives the output levels at 16 mA in the following table, against VOL of at most 0.4 V and VOH of at least 2.4 V.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - corner
     - vol (V)
     - voh (V)
   * - tt
     - 0.197
     - 3.001
   * - ss
     - 0.337
     - 2.491
   * - ff
     - 0.134
     - 3.400

The level-up bench drives c2p with 100 ps edges and loads the pad with 15 pF. Its delays from 50 % of vdd on c2p to 50 % of vddio on lvl are listed in the following table, against a limit of 3.0 ns on the worse edge.

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 17 17 18

   * - corner
     - temp (C)
     - vddio (V)
     - rising (ns)
     - falling (ns)
     - delay_ns
   * - tt
     - -40
     - 3.0
     - 0.399
     - 0.766
     - 0.766
   * - tt
     - -40
     - 3.6
     - 0.411
     - 0.686
     - 0.686
   * - tt
     - 125
     - 3.0
     - 0.531
     - 1.092
     - 1.092
   * - tt
     - 125
     - 3.6
     - 0.546
     - 0.964
     - 0.964
   * - ss
     - -40
     - 3.0
     - 0.737
     - 1.023
     - 1.023
   * - ss
     - -40
     - 3.6
     - 0.822
     - 1.002
     - 1.002
   * - ss
     - 125
     - 3.0
     - 0.853
     - 1.350
     - 1.350
   * - ss
     - 125
     - 3.6
     - 0.945
     - 1.270
     - 1.270
   * - ff
     - -40
     - 3.0
     - 0.299
     - 0.646
     - 0.646
   * - ff
     - -40
     - 3.6
     - 0.290
     - 0.565
     - 0.565
   * - ff
     - 125
     - 3.0
     - 0.408
     - 0.948
     - 0.948
   * - ff
     - 125
     - 3.6
     - 0.397
     - 0.819
     - 0.819

With mismatch, 30 samples at each of the four ss points keep delay_ns between 0.974 ns and 1.362 ns.

6. Rail openings
================

The pad strap passes the iovss and iovdd rails through openings in TopMetal1 (11.28 um) and TopMetal2 (12.0 um). The pad connection cannot move under the rails instead, because the stage 2 PMOS plates take most of the Metal2 past the PMOS row, and about 100 mA at ff would have to cross that row on Metal1 and Metal2. Stitching the rail layers along their whole overlap, where they had been joined in 4 um via blocks, lowered the ring resistance that one cell adds between kit pads from 16.1 to 11.2 mohm on iovss and from 21.9 to 15.0 mohm on iovdd (skid-pad I/O pad datasheet, section 2.7). No floorplan of this cell closes the rest of the gap, which comes from the openings themselves. Only a narrower pad strap, which would raise the pull-down path's 0.383 ohm, or a whole TopMetal2 rail with the strap on TopMetal1 alone, would lower it.

7. Compensated output pad
=========================

7.1 Circuit
-----------

skidpad_out_comp is the compensated driver, rated at 4 mA. Its level-up block and stage 1 are those of skidpad_out_16ma, and stage 2 is split into a DC part and a switched part. The DC part is MNINV and MPINV, whose gates sit on pre as in the standard driver. The switched part is M1 (four parts, M1A to M1D, gate g1n) and M1p (four parts, M1P_A to M1P_D, gate g1p), four times the DC part. At the start of a falling edge a transmission gate passes pre to g1n, so M1 and MNINV pull the pad down together. As the pad falls the gate cuts off and M2 discharges g1n to about one PMOS threshold above the pad, so M1 becomes a large resistance and MNINV alone holds the pad. The pull-up is the dual, with M3P, M2P and g1p. The pad-sense inverter gives the complement of the pad for the two transmission gates. The role of each device that the standard driver does not have is given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - instance
     - role
   * - M1A to M1D
     - switched pull-down, four times MNINV, on during a falling edge and turned down after it
   * - MNINV
     - DC pull-down, gate on pre, carries IOL
   * - M1P_A to M1P_D
     - switched pull-up, four times MPINV, on during a rising edge and turned down after it
   * - MPINV
     - DC pull-up, gate on pre, carries IOH
   * - M3_N, M3_P
     - transmission gate from pre to g1n, on while the pad is high (M3_N gate on the pad, M3_P gate on sense)
   * - M3P_N, M3P_P
     - transmission gate from pre to g1p, on while the pad is low (M3P_N gate on sense, M3P_P gate on the pad)
   * - M2
     - HV PMOS from g1n to iovss with its gate on the pad, which pulls g1n down after a fall. It sits in an N-well of its own tied to g1n, so g1n can fall to one threshold above the pad.
   * - M2P
     - HV NMOS from g1p to iovdd with its gate on the pad, which pulls g1p up after a rise. It sits in the substrate, so its body effect stops g1p about 1 V below iovdd (section 7.4).
   * - MSENSE_N, MSENSE_P
     - pad-sense inverter on iovdd, output sense

7.2 Device sizes
----------------

Every device of the cell outside the level-up block is listed in the following table, in the form of section 2. The level-up block, instance x1, is that of section 2 unchanged.

.. list-table::
   :header-rows: 1
   :widths: 13 14 16 9 5 9 7 27

   * - block
     - instance
     - device
     - w (um)
     - ng
     - w/ng (um)
     - l (um)
     - d, g, s, b
   * - stage 2
     - M1A
     - sg13_hv_nmos
     - 39.00
     - 3
     - 13.00
     - 0.60
     - pad, g1n, iovss, iovss
   * - stage 2
     - M1B
     - sg13_hv_nmos
     - 39.00
     - 3
     - 13.00
     - 0.60
     - pad, g1n, iovss, iovss
   * - stage 2
     - M1C
     - sg13_hv_nmos
     - 39.00
     - 3
     - 13.00
     - 0.60
     - pad, g1n, iovss, iovss
   * - stage 2
     - M1D
     - sg13_hv_nmos
     - 39.00
     - 3
     - 13.00
     - 0.60
     - pad, g1n, iovss, iovss
   * - stage 2
     - MNINV
     - sg13_hv_nmos
     - 39.00
     - 3
     - 13.00
     - 0.60
     - pad, pre, iovss, iovss
   * - stage 2
     - M1P_A
     - sg13_hv_pmos
     - 85.00
     - 5
     - 17.00
     - 0.50
     - pad, g1p, iovdd, iovdd
   * - stage 2
     - M1P_B
     - sg13_hv_pmos
     - 85.00
     - 5
     - 17.00
     - 0.50
     - pad, g1p, iovdd, iovdd
   * - stage 2
     - M1P_C
     - sg13_hv_pmos
     - 85.00
     - 5
     - 17.00
     - 0.50
     - pad, g1p, iovdd, iovdd
   * - stage 2
     - M1P_D
     - sg13_hv_pmos
     - 85.00
     - 5
     - 17.00
     - 0.50
     - pad, g1p, iovdd, iovdd
   * - stage 2
     - MPINV
     - sg13_hv_pmos
     - 85.00
     - 5
     - 17.00
     - 0.50
     - pad, pre, iovdd, iovdd
   * - compensation
     - M2
     - sg13_hv_pmos
     - 16.00
     - 4
     - 4.00
     - 0.50
     - iovss, pad, g1n, g1n
   * - compensation
     - M2P
     - sg13_hv_nmos
     - 16.00
     - 4
     - 4.00
     - 0.60
     - iovdd, pad, g1p, iovss
   * - compensation
     - M3_N
     - sg13_hv_nmos
     - 10.00
     - 2
     - 5.00
     - 0.60
     - g1n, pad, pre, iovss
   * - compensation
     - M3_P
     - sg13_hv_pmos
     - 20.00
     - 2
     - 10.00
     - 0.50
     - g1n, sense, pre, iovdd
   * - compensation
     - M3P_N
     - sg13_hv_nmos
     - 10.00
     - 2
     - 5.00
     - 0.60
     - g1p, sense, pre, iovss
   * - compensation
     - M3P_P
     - sg13_hv_pmos
     - 20.00
     - 2
     - 10.00
     - 0.50
     - g1p, pad, pre, iovdd
   * - compensation
     - MSENSE_N
     - sg13_hv_nmos
     - 4.00
     - 1
     - 4.00
     - 0.60
     - sense, pad, iovss, iovss
   * - compensation
     - MSENSE_P
     - sg13_hv_pmos
     - 8.00
     - 1
     - 8.00
     - 0.50
     - sense, pad, iovdd, iovdd
   * - stage 1
     - MPRE_N
     - sg13_hv_nmos
     - 26.40
     - 4
     - 6.60
     - 0.60
     - pre, lvl, iovss, iovss
   * - stage 1
     - MPRE_P
     - sg13_hv_pmos
     - 57.60
     - 6
     - 9.60
     - 0.50
     - pre, lvl, iovdd, iovdd

MNINV and MPINV are each one quarter of the stage 2 of skidpad_out_16ma, with the same finger widths of 13 and 17 um. Stage 2 holds 195 um of NMOS and 425 um of PMOS, 1.25 times the 156 um and 340 um of skidpad_out_16ma, and the comparison of both drivers behind a package must be read with that ratio in mind. Stage 1 drives the gates of all of stage 2 during an edge, so it is retapered to 195 um / 7.4 and 425 um / 7.4, to the nearest 0.1 um per finger. The level-up buffer is unchanged and holds 12 um of gate against the 84 um of stage 1, a taper of 7.0 where skidpad_out_16ma has 5.6. At the sizing point of section 4 the level-up delay rises from 1.002 ns to 1.041 ns with the drawn 10 um pull-downs, and the delay reaches 3.0 ns at 4.05 um instead of 4.02 um.

M2 and M2P were first drawn at 4 um and are now 16 um, in four fingers of 4 um, after the sweep of section 7.4. The sizes of M3_*, M3P_* and MSENSE_* are the first values.

7.3 DC rating
-------------

MNINV and MPINV carry the rating alone. At ss their currents at the limit voltages, with c2p held at the level that turns the measured device on, are listed in the following table against 4 mA. The whole pad, with M1 and M1p at the gate levels that leakage leaves, carries 4.62 mA at 0.4 V and 4.59 mA at 2.4 V, so M1 and M1p add less than 1 % there.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - figure
     - pad voltage
     - current
     - margin
   * - IOL, MNINV
     - 0.4 V
     - 4.62 mA
     - 15 %
   * - IOH, MPINV
     - 2.4 V
     - 4.56 mA
     - 14 %

At ff (vddio 3.6 V, -40 C) the whole stage 2 sinks 135.58 mA with the pad held at vddio, where M3 holds g1n at pre, and sources 119.96 mA with the pad held at 0 V. Both are 1.25 times the figures of skidpad_out_16ma.

In DC, g1n and g1p are held by leakage alone, between the transmission gate that is off and M2 or M2P. The DC bench gives the levels at 4 mA and the gate levels in the following table, against VOL of at most 0.4 V and VOH of at least 2.4 V. The operating point converges at each corner, at ff through the dynamic gmin stepping of ngspice, as it does for the DC bench of skidpad_out_16ma.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - corner
     - vol (V)
     - voh (V)
     - g1n, pad low (V)
     - g1p, pad high (V)
   * - tt
     - 0.197
     - 3.038
     - 0.263
     - 2.486
   * - ss
     - 0.337
     - 2.494
     - 0.379
     - 2.521
   * - ff
     - 0.134
     - 3.422
     - 0.396
     - 2.812

With the pad low, g1n stays below 0.4 V, where M1 is off at tt and ss (section 7.4), so VOL is set by MNINV. With the pad high, g1p ends 0.81 V below iovdd at tt and 0.79 V at ff, where M1p still conducts a part of MPINV's current, so VOH at those corners is held in part by M1p. At ss, the corner of the rating, g1p is 0.48 V below iovdd, and M1p adds less than 1 % to MPINV's current at 2.4 V.

7.4 Compensation at the edges
-----------------------------

The edge study runs the schematic netlist at tt and ss. It drives c2p at 20 MHz with 100 ps edges and loads the pad with 50 pF directly, with no package. It measures the second period, because the first starts from the DC state. The share of M1 in the hold current, with g1n held at a level and the pad held 0.2 V above iovss, over the current of MNINV alone, is listed in the following table together with the dual share of M1p, by the drop of g1p below iovdd. It gives the scale for the gate levels below.

.. list-table::
   :header-rows: 1
   :widths: 14 16 14 14 14 14 14

   * - corner
     - device
     - 0.6 V
     - 0.8 V
     - 1.0 V
     - 1.2 V
     - 1.4 V
   * - tt
     - M1
     - 0.003
     - 0.091
     - 0.377
     - 0.792
     - 1.241
   * - tt
     - M1p
     - 0.010
     - 0.144
     - 0.479
     - 0.911
     - 1.348
   * - ss
     - M1
     - 0.012
     - 0.137
     - 0.450
     - 0.869
     - 1.316
   * - ss
     - M1p
     - 0.046
     - 0.272
     - 0.692
     - 1.187
     - 1.672

On the falling edge, the figures of the drawn cell are listed in the following table. The delay runs from 50 % of vdd on c2p to 50 % of vddio on the pad, and the edge from 90 % to 10 % of vddio. The lag runs from 50 % of vddio on pre to 50 % of vddio on g1n. The levels of g1n are taken 1, 3 and 10 ns after the pad reaches 10 % of vddio, and at the end of the half period. The M2 charge and the iovdd charge are the charges through M2 and from iovdd over the half period, as a share of the charge into iovss.

.. list-table::
   :header-rows: 1
   :widths: 10 10 10 10 10 10 10 10 10 10

   * - corner
     - delay (ns)
     - edge (ns)
     - lag (ns)
     - g1n +1 ns (V)
     - g1n +3 ns (V)
     - g1n +10 ns (V)
     - g1n end (V)
     - M2 charge (%)
     - iovdd charge (%)
   * - tt
     - 2.417
     - 2.350
     - 0.164
     - 1.218
     - 0.900
     - 0.671
     - 0.591
     - 0.73
     - 4.81
   * - ss
     - 3.820
     - 3.930
     - 0.253
     - 1.178
     - 0.915
     - 0.638
     - 0.542
     - 0.68
     - 5.45

On the rising edge, the figures are listed in the following table in the same form, with the edge from 10 % to 90 % of vddio, the lag from pre to g1p, the drop of g1p below iovdd taken after the pad reaches 90 % of vddio, and the charges through M2P and into iovss over the charge from iovdd.

.. list-table::
   :header-rows: 1
   :widths: 10 10 10 10 10 10 10 10 10 10

   * - corner
     - delay (ns)
     - edge (ns)
     - lag (ns)
     - drop +1 ns (V)
     - drop +3 ns (V)
     - drop +10 ns (V)
     - drop end (V)
     - M2P charge (%)
     - iovss charge (%)
   * - tt
     - 2.273
     - 3.311
     - 0.229
     - 1.382
     - 1.193
     - 1.058
     - 1.020
     - 1.03
     - 3.02
   * - ss
     - 3.650
     - 4.921
     - 0.358
     - 1.375
     - 1.211
     - 1.045
     - 1.001
     - 0.95
     - 2.91

M1 and M1p switch with pre, because g1n and g1p follow it within 0.26 ns and 0.36 ns, against c2p-to-pad delays of 2.27 ns and more. After a fall, g1n is at about 0.9 V 3 ns after the pad has reached 10 %, where M1 adds less than half of MNINV's current, and it ends at 0.59 V (tt) and 0.54 V (ss). After a rise, g1p ends 1.0 V below iovdd, where M1p still adds 0.5 (tt) to 0.7 (ss) of MPINV's current. That residual drive comes from the body effect of M2P in the substrate, and a wider M2P lowers it only a little. The charge through M2 and M2P is at most 1.03 % of the edge charge. The charge from the other rail, which also holds the charging of pre and the gates and any shoot-through, is at most 5.45 %.

M2 and M2P were chosen by the sweep in the following table at tt, in which both take the width shown. At the first size of 4 um, g1n was still at 1.364 V 3 ns after the fall, where M1 drives slightly more than MNINV, and g1p stayed more than 1.1 V below iovdd for 10 ns after the rise, so the compensation acted well after the edge had ended. At 16 um, g1n is at 1.218 V 1 ns after the fall and at 0.900 V after 3 ns. g1p gains less, 0.20 V at 3 ns, because M2P is limited by its body effect. The 50 % delays change by less than 0.02 ns, and the edges grow by 12 % (fall) and 16 % (rise) because M1 and M1p are turned down before the edge ends. The charge from the other rail on the fall drops from 5.30 % to 4.81 %.

.. list-table::
   :header-rows: 1
   :widths: 10 12 12 12 12 14 14 14

   * - M2, M2P (um)
     - fall edge (ns)
     - g1n +3 ns (V)
     - g1n +10 ns (V)
     - rise edge (ns)
     - drop +3 ns (V)
     - drop +10 ns (V)
     - iovdd charge on the fall (%)
   * - 4
     - 2.097
     - 1.364
     - 0.915
     - 2.853
     - 1.394
     - 1.165
     - 5.30
   * - 8
     - 2.176
     - 1.073
     - 0.763
     - 3.059
     - 1.267
     - 1.099
     - 4.95
   * - 12
     - 2.263
     - 0.960
     - 0.704
     - 3.205
     - 1.219
     - 1.073
     - 4.85
   * - 16
     - 2.350
     - 0.900
     - 0.671
     - 3.311
     - 1.193
     - 1.058
     - 4.81

8. Runs
=======

The figures of sections 1 to 6 come from runs of 2026-12-19 on commit 63845c9, made from the project's root with ngspice 45 on the schematic netlist. The netlist was written by the following command.

.. code-block:: sh

   tclsh flow/flow.tcl netlist

The figures of sections 3 and 4 come from the sizing driver, run by the following command. It made 7 ngspice runs on 3 workers, each run with one thread in its own folder, with the kit's cornerMOSlv and cornerMOShv sections at the process of each corner.

.. code-block:: sh

   tclsh studies/sizing/run_sizing.tcl skidpad_out_16ma

The driver's stage 2 deck holds four copies of the cell, each with its pad held by a voltage source whose current is read. It runs at ss for the limit voltages and at ff for full drain voltage. The sweep runs the level-up bench of section 5 at the sizing point, with the width of XMPULL_A and XMPULL_B set in a copy of the netlist. The driver takes the cell as its argument, and a further argument stage2 limits it to section 3, so that ``tclsh studies/sizing/run_sizing.tcl skidpad_out_8ma stage2`` gives the stage 2 currents of skidpad_out_8ma against 8 mA. The figures of skidpad_out_8ma in section 3 come from that command, run on commit 0ea0c76 of the same day. Its decks and logs lie under build/sizing/skidpad_out_16ma/, one folder per worker, and its tables in build/sizing/skidpad_out_16ma/report.txt.

The figures of section 5 come from the project's sign-off configuration, run by the following commands. The level-up row adds temp = -40 and 125 C and vddio = 3.0 and 3.6 V at each corner, and the option -j 3 limits each command to three ngspice runs at a time.

.. code-block:: sh

   signoff sim signoff/skidpad.toml out_16ma_dc --schematic --corner tt -j 3
   signoff sim signoff/skidpad.toml out_16ma_dc --schematic --corner ss -j 3
   signoff sim signoff/skidpad.toml out_16ma_dc --schematic --corner ff -j 3
   signoff sim signoff/skidpad.toml out_16ma_levelup --schematic --corner tt -j 3
   signoff sim signoff/skidpad.toml out_16ma_levelup --schematic --corner ss -j 3
   signoff sim signoff/skidpad.toml out_16ma_levelup --schematic --corner ff -j 3
   signoff sim signoff/skidpad.toml out_16ma_levelup --schematic --corner ss -j 3 \
       --samples 30 --at temp=-40,125 --at vddio=3.0,3.6

The figures of section 7 come from the following commands, run from the project's root with ngspice 45 on the schematic netlist of skidpad_out_comp, on the tree of commit 5074968. The stage 2 rows of section 7 came out the same on commit b19bdde. The sizing driver made 7 runs and the edge study 10, each on 3 workers with one thread per run.

.. code-block:: sh

   tclsh flow/flow.tcl netlist skidpad_out_comp
   tclsh studies/sizing/run_sizing.tcl skidpad_out_comp
   signoff sim signoff/skidpad.toml out_comp_dc --schematic --corner tt -j 3
   signoff sim signoff/skidpad.toml out_comp_dc --schematic --corner ss -j 3
   signoff sim signoff/skidpad.toml out_comp_dc --schematic --corner ff -j 3
   tclsh studies/comp_edges/run_edges.tcl 4 8 12 16

For skidpad_out_comp the sizing driver reads the currents of MNINV and MPINV through a zero-volt source that it places in the source lead of each in a copy of the netlist, and it reports the whole pad current beside them. The edge study sets M2 and M2P to each width of its arguments in a copy of the netlist, in fingers of 4 um, and without arguments it runs the drawn cell. It also runs the residual-drive deck, which holds g1n and g1p with voltage sources, once per corner. Its decks and logs lie under build/comp_edges/, and its tables in build/comp_edges/report.txt.

9. Input receiver
=================

9.1 Circuit
-----------

skidpad_in passes the pad to p2c through four inversions, so p2c follows the pad. Stage 1 is a Schmitt trigger of HV devices on iovdd, which returns to vss in vss-tied substrate, away from the bounce of iovss. Stage 2 is an HV inverter on vdd, thick-oxide because its gate sees iovdd levels. Stages 3 and 4 are LV inverters on vdd, and stage 4 drives p2c. The iovss port connects to no device. Every device of the cell is listed in the following table in the form of section 2. MHV_P is 10 um since commit 5a07b78 (section 9.3). The studies of sections 9.2 and 9.4 ran before, with MHV_P at 6 um, which does not take part in the switching of stage 1.

.. list-table::
   :header-rows: 1
   :widths: 12 14 16 9 5 9 7 28

   * - block
     - instance
     - device
     - w (um)
     - ng
     - w/ng (um)
     - l (um)
     - d, g, s, b
   * - stage 1
     - MP_A
     - sg13_hv_pmos
     - 4.00
     - 1
     - 4.00
     - 0.50
     - foot_p, pad, iovdd, iovdd
   * - stage 1
     - MP_B
     - sg13_hv_pmos
     - 4.00
     - 1
     - 4.00
     - 0.50
     - stage1, pad, foot_p, iovdd
   * - stage 1
     - MP_FEED
     - sg13_hv_pmos
     - 2.00
     - 1
     - 2.00
     - 0.50
     - vss, stage1, foot_p, iovdd
   * - stage 1
     - MN_B
     - sg13_hv_nmos
     - 5.00
     - 1
     - 5.00
     - 0.60
     - stage1, pad, foot_n, vss
   * - stage 1
     - MN_A
     - sg13_hv_nmos
     - 5.00
     - 1
     - 5.00
     - 0.60
     - foot_n, pad, vss, vss
   * - stage 1
     - MN_FEED
     - sg13_hv_nmos
     - 2.00
     - 1
     - 2.00
     - 0.60
     - iovdd, stage1, foot_n, vss
   * - stage 2
     - MHV_P
     - sg13_hv_pmos
     - 10.00
     - 2
     - 5.00
     - 0.50
     - stage2, stage1, vdd, vdd
   * - stage 2
     - MHV_N
     - sg13_hv_nmos
     - 1.00
     - 1
     - 1.00
     - 0.60
     - stage2, stage1, vss, vss
   * - stage 3
     - MLV1_P
     - sg13_lv_pmos
     - 2.00
     - 1
     - 2.00
     - 0.13
     - stage3, stage2, vdd, vdd
   * - stage 3
     - MLV1_N
     - sg13_lv_nmos
     - 1.00
     - 1
     - 1.00
     - 0.13
     - stage3, stage2, vss, vss
   * - stage 4
     - MLV2_P
     - sg13_lv_pmos
     - 6.00
     - 2
     - 3.00
     - 0.13
     - p2c, stage3, vdd, vdd
   * - stage 4
     - MLV2_N
     - sg13_lv_nmos
     - 3.00
     - 1
     - 3.00
     - 0.13
     - p2c, stage3, vss, vss

In stage 1, MN_B and MN_A pull stage1 down in series through foot_n, and MP_B and MP_A pull it up in series through foot_p. While stage1 is high, MN_FEED feeds foot_n from iovdd and raises the source of MN_B, so the pad must rise further before MN_B conducts and the stage flips. While stage1 is low, MP_FEED draws foot_p towards vss in the same way. The rising switching point VT+ therefore lies above the falling point VT-, and their difference is the hysteresis of the receiver.

9.2 Switching points
--------------------

A receiver without hysteresis flips at each crossing of its one switching point, so a pad edge that rings back across that point gives a second edge on p2c. Behind 35 nH at ff the load of the standard pad rings back to 1.38 V, which is within a few tenths of a volt of a plain inverter's switching point (skid-pad design review, row L8). The ring-back figures that decide whether the receiver needs its hysteresis come from the ring-back bench of the Input receiver bench report, which belongs to another part of the work and was not run for this document. This section gives the switching points that those figures must be set against.

The threshold study runs the DC bench of the locked rows in_vth_rise and in_vth_fall on the schematic netlist of skidpad_in and of skidpad_in_plain. skidpad_in_plain is the same cell with a plain HV inverter on iovdd in place of the Schmitt trigger (PMOS 6 um, NMOS 5 um, returning to vss). Each point takes the process and vdd of its corner, which are 1.2 V at tt, 1.08 V at ss and 1.32 V at ff. The bench sweeps the pad from 0 V to 3.0 V and back in 1 mV steps, and takes each switching point where p2c passes half of vdd. The switching points are listed in the following table. The rising and falling points of skidpad_in_plain agree at every point, so they are given in one column.

.. list-table::
   :header-rows: 1
   :widths: 12 12 12 16 16 16 16

   * - corner
     - temp (C)
     - vddio (V)
     - VT+ (V)
     - VT- (V)
     - hysteresis (V)
     - plain (V)
   * - tt
     - -40
     - 3.0
     - 1.6005
     - 1.0615
     - 0.5390
     - 1.2955
   * - tt
     - -40
     - 3.3
     - 1.7075
     - 1.1455
     - 0.5620
     - 1.4095
   * - tt
     - -40
     - 3.6
     - 1.8115
     - 1.2265
     - 0.5850
     - 1.5265
   * - tt
     - 25
     - 3.0
     - 1.5905
     - 1.0695
     - 0.5210
     - 1.3145
   * - tt
     - 25
     - 3.3
     - 1.7035
     - 1.1575
     - 0.5460
     - 1.4345
   * - tt
     - 25
     - 3.6
     - 1.8145
     - 1.2415
     - 0.5730
     - 1.5575
   * - tt
     - 125
     - 3.0
     - 1.5735
     - 1.0845
     - 0.4890
     - 1.3445
   * - tt
     - 125
     - 3.3
     - 1.6945
     - 1.1755
     - 0.5190
     - 1.4725
   * - tt
     - 125
     - 3.6
     - 1.8135
     - 1.2655
     - 0.5480
     - 1.6045
   * - ss
     - -40
     - 3.0
     - 1.6235
     - 1.0695
     - 0.5540
     - 1.3075
   * - ss
     - -40
     - 3.3
     - 1.7285
     - 1.1535
     - 0.5750
     - 1.4215
   * - ss
     - -40
     - 3.6
     - 1.8305
     - 1.2325
     - 0.5980
     - 1.5365
   * - ss
     - 25
     - 3.0
     - 1.6125
     - 1.0765
     - 0.5360
     - 1.3255
   * - ss
     - 25
     - 3.3
     - 1.7235
     - 1.1625
     - 0.5610
     - 1.4445
   * - ss
     - 25
     - 3.6
     - 1.8325
     - 1.2455
     - 0.5870
     - 1.5665
   * - ss
     - 125
     - 3.0
     - 1.5925
     - 1.0895
     - 0.5030
     - 1.3545
   * - ss
     - 125
     - 3.3
     - 1.7125
     - 1.1785
     - 0.5340
     - 1.4825
   * - ss
     - 125
     - 3.6
     - 1.8295
     - 1.2665
     - 0.5630
     - 1.6135
   * - ff
     - -40
     - 3.0
     - 1.5765
     - 1.0525
     - 0.5240
     - 1.2825
   * - ff
     - -40
     - 3.3
     - 1.6845
     - 1.1365
     - 0.5480
     - 1.3975
   * - ff
     - -40
     - 3.6
     - 1.7905
     - 1.2185
     - 0.5720
     - 1.5165
   * - ff
     - 25
     - 3.0
     - 1.5675
     - 1.0625
     - 0.5050
     - 1.3035
   * - ff
     - 25
     - 3.3
     - 1.6825
     - 1.1505
     - 0.5320
     - 1.4235
   * - ff
     - 25
     - 3.6
     - 1.7955
     - 1.2355
     - 0.5600
     - 1.5485
   * - ff
     - 125
     - 3.0
     - 1.5525
     - 1.0795
     - 0.4730
     - 1.3345
   * - ff
     - 125
     - 3.3
     - 1.6755
     - 1.1715
     - 0.5040
     - 1.4625
   * - ff
     - 125
     - 3.6
     - 1.7955
     - 1.2625
     - 0.5330
     - 1.5935

The ranges over all 27 points and their margins to the limits of 0.8 V and 2.0 V are listed in the following table. A margin is the distance from the nearer end of the range to the limit.

.. list-table::
   :header-rows: 1
   :widths: 14 10 10 17 10 17 11 11

   * - cell
     - point
     - lowest (V)
     - at
     - highest (V)
     - at
     - to 0.8 V
     - to 2.0 V
   * - skidpad_in
     - VT+
     - 1.5525
     - ff, 125 C, 3.0 V
     - 1.8325
     - ss, 25 C, 3.6 V
     - 0.7525
     - 0.1675
   * - skidpad_in
     - VT-
     - 1.0525
     - ff, -40 C, 3.0 V
     - 1.2665
     - ss, 125 C, 3.6 V
     - 0.2525
     - 0.7335
   * - skidpad_in_plain
     - both
     - 1.2825
     - ff, -40 C, 3.0 V
     - 1.6135
     - ss, 125 C, 3.6 V
     - 0.4825
     - 0.3865

Every point of both cells lies within 0.8 V to 2.0 V. The Schmitt trigger holds 0.473 V to 0.598 V of hysteresis, least at ff, 125 C and vddio 3.0 V and greatest at ss, -40 C and vddio 3.6 V. It pays for the hysteresis with margin, because its VT+ comes within 0.1675 V of 2.0 V and its VT- within 0.2525 V of 0.8 V, where the plain inverter keeps 0.3865 V and 0.4825 V. vddio sets most of the spread. From 3.0 V to 3.6 V it raises VT+ by 0.21 V to 0.24 V and VT- by 0.16 V to 0.18 V, while temperature and the process corner each move a point by less than 0.05 V. The highest VT+ lies at 25 C, 2.0 mV above its value at ss, -40 C and vddio 3.6 V.

After a falling edge the pad must climb back to VT+, at least 1.5525 V, before p2c gives a second edge, and after a rising edge it must fall back to VT-, at most 1.2665 V. The switching point of skidpad_in_plain spans 1.2825 V to 1.6135 V, so a ring-back to 1.38 V crosses it at some points of the study and not at others.

9.3 Stage 2
-----------

Stage 2 turns the 0 V and vddio levels of stage1 into vdd levels. MHV_N sees the full vddio on its gate and is strong at every corner, while MHV_P has only vdd less its threshold as overdrive. That overdrive is least at ss and -40 C with vdd at 1.08 V, the sizing point of stage 2, which is run at vddio 3.0 V and 3.6 V. MHV_P and MHV_N were first drawn at 6 um and 1 um, for nearly equal edges at tt and a rising edge within 0.8 ns at the sizing point, and MHV_P was later widened to 10 um, as the end of this section gives. The threshold of the drawn MHV_P, as the kit's model gives it with the gate and drain at vss and the source and well at vdd, and the overdrive that it leaves, are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - corner
     - temp (C)
     - vdd (V)
     - threshold (V)
     - overdrive (V)
   * - tt
     - 25
     - 1.20
     - 0.640
     - 0.560
   * - ss
     - -40
     - 1.08
     - 0.747
     - 0.333

The stage 2 sweep runs a transient bench on the schematic netlist with MHV_P and MHV_N at the widths shown and their finger counts as drawn (2 and 1). The pad ramps from rail to rail in 333 ps, which is 0.2 ns between 20 % and 80 %, and p2c drives 10 fF. Each delay runs from 50 % of vddio on the pad to 50 % of vdd on p2c, and a rising delay is that of a rising p2c. The delays are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 10 10 10 10 10 10 10 10

   * - MHV_P (um)
     - MHV_N (um)
     - tt rise (ns)
     - tt fall (ns)
     - ss, -40 C, 3.0 V, rise (ns)
     - ss, -40 C, 3.0 V, fall (ns)
     - ss, -40 C, 3.6 V, rise (ns)
     - ss, -40 C, 3.6 V, fall (ns)
   * - 4
     - 1
     - 0.507
     - 0.412
     - 0.825
     - 0.469
     - 0.819
     - 0.418
   * - 4
     - 2
     - 0.541
     - 0.392
     - 0.897
     - 0.450
     - 0.886
     - 0.400
   * - 6
     - 1
     - 0.473
     - 0.438
     - 0.728
     - 0.498
     - 0.718
     - 0.441
   * - 6
     - 2
     - 0.497
     - 0.413
     - 0.776
     - 0.472
     - 0.764
     - 0.417
   * - 8
     - 1
     - 0.461
     - 0.464
     - 0.684
     - 0.525
     - 0.672
     - 0.463
   * - 8
     - 2
     - 0.480
     - 0.434
     - 0.720
     - 0.494
     - 0.707
     - 0.435

At ss and -40 C the rising edge, on which MHV_P charges stage2, is the slower one at every size, and vddio changes it by at most 0.013 ns. A 2 um MHV_N slows that edge by 0.035 ns to 0.072 ns and speeds the falling edge by at most 0.031 ns, so MHV_N stays at 1 um. With MHV_P at 6 um the rising edge takes 0.728 ns at the sizing point, within 0.8 ns, and the two edges at tt (0.473 ns and 0.438 ns) lie within 8 % of each other. At 4 um the rising edge takes 0.825 ns at the sizing point. At 8 um it gains 0.044 ns there and the tt edges come within 1 % of each other, but the falling edge slows by 0.026 ns at tt and 0.027 ns at the sizing point, and stage 1 carries 2 um more gate. 6 um is therefore the narrowest width of the sweep that keeps the rising edge within 0.8 ns at the sizing point, and the sweep alone does not rule out 8 um.

The sweep runs on the schematic netlist, which holds no wiring. The extracted netlist of the drawn cell on commit 4f6ce24 carries 6.2 fF of wiring on stage2, 4.1 fF of it to vss, which slows the rising edge of stage2 through MHV_P. With MHV_P at 6 um the receiver bench on commit 4f6ce24 gave a p2c duty cycle of 41.0 % at the kit report's SLOW_ROOM point and 400 MHz, 1.0 point above its 40 % bound (Input receiver bench report). MHV_P was therefore widened to 10 um in two fingers on commit 5a07b78, with MHV_N and the first stage unchanged. The receiver bench's figures with the wider device are given in that report and in the skid-pad I/O pad datasheet, section 5.5.

9.4 Hand calculation
--------------------

The switching points at tt, 25 C and vddio 3.3 V are estimated from the currents of the first-stage devices, simulated alone or in stacks of two, and compared with the DC bench of section 9.2. VT+ is estimated under the following approximation.

- At VT+ stage1 is still at iovdd, so MN_FEED has its gate and drain at iovdd and works as a saturated source follower into foot_n, with the body effect of its body at vss.
- MN_B is about to conduct, so foot_n lies one threshold of MN_B below the pad, with that threshold taken at the source voltage of MN_B and its drain at iovdd.
- MN_A, with its gate on the pad, is in saturation. VT+ is the pad voltage at which the current of MN_A equals that of MN_FEED.
- The stage flips as soon as MN_B conducts, because the feedback then takes over. The current of the PMOS stack is neglected.

The dual of this model, in which MP_FEED is saturated from foot_p to vss, foot_p lies one threshold of MP_B above the pad and MP_A carries the current of MP_FEED, gives the pad voltage at which MP_B begins to conduct. It is called the onset of MP_B here. Taken as VT-, the onset lies 37.7 % above the bench, because the NMOS stack still holds stage1 at vss there (the states table below). VT- is therefore estimated under the following approximation.

- Until the stage flips, stage1 stays near vss. MP_FEED then has its gate at vss, and MN_FEED is off.
- foot_p is set by MP_A and MP_FEED alone. MP_B takes its source from a copy of foot_p, so its own current does not pull foot_p down.
- MP_B has its gate on the pad and its drain at vss, where it is saturated.
- The stack of MN_A and MN_B, with both gates on the pad, sinks at most its saturation current, taken with its drain tied to the gates. With stage1 exactly at vss it would sink nothing.
- VT- is the pad voltage at which the current of MP_B equals that of the stack. The feedback of MP_FEED and MN_FEED on a rising stage1 is neglected until then.

Each deck holds the devices at their drawn sizes with the kit's tt sections and is swept from 0 V to 3.3 V in 5 mV steps. The decks are listed in the following table. MN_B and MP_B give the threshold of the kit's PSP model (its vth output) against their source voltage.

.. list-table::
   :header-rows: 1
   :widths: 14 24 26 24 12

   * - deck
     - devices
     - swept
     - held
     - gives
   * - mn_a
     - MN_A
     - gate and drain together
     - source at vss
     - current
   * - mn_feed
     - MN_FEED
     - source
     - gate and drain at iovdd
     - current
   * - mn_b
     - MN_B
     - gate and source together
     - drain at iovdd
     - threshold
   * - mp_a
     - MP_A
     - gate and drain together
     - source at iovdd
     - current
   * - mp_feed
     - MP_FEED
     - source
     - gate and drain at vss
     - current
   * - mp_b
     - MP_B
     - gate and source together
     - drain at vss
     - threshold
   * - mn_stack
     - MN_B over MN_A
     - both gates and the drain of MN_B together
     - source of MN_A at vss
     - current
   * - mp_stack
     - MP_A over MP_FEED
     - gate of MP_A
     - gate and drain of MP_FEED at vss
     - foot_p
   * - mp_b_drive
     - MP_A over MP_FEED, and MP_B
     - gates of MP_A and MP_B together
     - source of MP_B at a copy of foot_p, drain at vss
     - current

Every NMOS body is at vss and every PMOS well at iovdd. The points are solved by linear interpolation between the swept points and bisection, and each balance must change sign exactly once over the sweep. The bench is run on the schematic netlist at tt, 25 C and vddio 3.3 V with the kit's model lines added. The hand points, with the foot voltage and the balanced current at each, are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 16 14 18 16 16 20

   * - point
     - hand (V)
     - foot (V)
     - current (uA)
     - bench (V)
     - error (%)
   * - VT+
     - 1.615
     - 0.834 (foot_n)
     - 475.8
     - 1.7035
     - -5.2
   * - VT-
     - 1.146
     - 2.707 (foot_p)
     - 66.2
     - 1.1575
     - -1.0
   * - onset of MP_B
     - 1.594
     - 2.502 (foot_p)
     - 150.8
     - 1.1575
     - +37.7

Each of VT+ and VT- must lie within 15 % of the bench's, and VT+ must lie above VT- in both. A point off by a factor of 2 misses by 50 % or more, and a pair swapped between the edges misses by 32 % and 47 % and fails the order. The onset of MP_B is reported but not bounded. VT+ lies 5.2 % and VT- 1.0 % below the bench, so the comparison passes. The hand points are 0.469 V apart, where the bench gives 0.546 V of hysteresis.

The nodes and currents of the schematic on the bench's sweeps, at each hand point, at the onset of MP_B and 5 mV before each point of the bench, are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 8 9 8 8 8 8 8 8 9 8 8 10

   * - sweep
     - point
     - pad (V)
     - stage1 (V)
     - foot_n (V)
     - foot_p (V)
     - MN_A (uA)
     - MN_B (uA)
     - MN_FEED (uA)
     - MP_A (uA)
     - MP_B (uA)
     - MP_FEED (uA)
   * - up
     - hand
     - 1.615
     - 3.299
     - 0.895
     - 3.300
     - 445.97
     - 0.10
     - 445.87
     - 0.10
     - 0.10
     - 0.00
   * - up
     - bench
     - 1.699
     - 3.183
     - 0.742
     - 3.244
     - 492.75
     - 18.81
     - 473.96
     - 18.81
     - 18.80
     - 0.00
   * - down
     - onset
     - 1.594
     - 0.000
     - 0.000
     - 2.453
     - 0.07
     - 0.07
     - 0.00
     - 139.44
     - 0.07
     - 139.37
   * - down
     - hand
     - 1.146
     - 3.300
     - 1.598
     - 3.300
     - 138.97
     - 0.00
     - 138.97
     - 0.00
     - 0.00
     - 0.00
   * - down
     - bench
     - 1.162
     - 0.233
     - 0.089
     - 2.671
     - 54.33
     - 54.33
     - 0.00
     - 206.21
     - 54.33
     - 151.88

On the rising sweep the approximation holds. Just before the bench's VT+, the PMOS stack still feeds 18.8 uA into stage1, 4 % of the current of MN_FEED, so it hardly delays the flip. On the falling sweep MP_B conducts at the onset, but MN_A and MN_B, with their gates on the pad at 1.59 V, hold stage1 at vss. The pad must fall to 1.16 V before MP_B, at 54 uA, overcomes the NMOS stack, which then carries 26 % of the current of MP_A. VT- is therefore set by MP_B against MN_A and MN_B, not by MP_A against MP_FEED, which is why the VT- model balances those two currents. At the hand VT- the schematic has already flipped, as it must at a pad voltage below the bench's VT-.

At the pad voltage of the bench row (1.1625 V) the VT- model gives 61.7 uA for MP_B and 70.8 uA for the stack, with foot_p at 2.701 V, where the schematic carries 54.33 uA in both with foot_p at 2.671 V. The model thus overstates MP_B by 14 % and the stack by 30 %, and the two errors offset in part. In the schematic the stack is still in its linear region (stage1 at 0.233 V) when the feedback turns the stage, and foot_p lies 30 mV below the model's, because MP_A supplies MP_B as well as MP_FEED. Both currents change steeply with the pad voltage, so the balance moves little with either of them. With the stack's current doubled the hand VT- moves to 1.060 V (-8.4 %), and with it halved to 1.229 V (+6.1 %). The bound therefore catches a point off by a factor of 2, a swapped edge or the wrong pair of devices, but not a single current off by a factor of 2.

9.5 Runs
--------

Apart from the ring-back level that section 9.2 cites from the design review, the figures of sections 9.2 and 9.3 come from runs of 2026-12-20 on commit 7b81636 and those of section 9.4 from a run of the same day on commit f6e26fe, made from the project's root with ngspice 45 on the schematic netlist of skidpad_in, by the following commands. The studies run outside CI. Each study makes at most two ngspice runs at a time, each with one thread in its own folder, with the kit's cornerMOSlv and cornerMOShv sections at the process of each point.

.. code-block:: sh

   tclsh flow/flow.tcl netlist skidpad_in
   tclsh studies/receiver/run_thresholds.tcl -workers 2
   tclsh studies/receiver/run_stage2.tcl -workers 2
   tclsh studies/receiver/hand.tcl -workers 2

The threshold study gives section 9.2 and adds the subcircuit of studies/receiver/plain_first_stage.spice to the netlist for skidpad_in_plain. The stage 2 sweep gives section 9.3, with its bench in studies/receiver/stage2_delay.sp and the widths set in a copy of the netlist. The hand calculation gives section 9.4 and exits with an error when VT+ or VT- lies outside its bound or VT+ does not lie above VT-. It passed on commit f6e26fe. Each writes its decks and logs under build/receiver/ (thresholds, stage2 and hand) and its tables to report.txt there. The runs and their wall-clock times on two workers are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - command
     - ngspice runs
     - time (s)
   * - run_thresholds.tcl
     - 54
     - 56
   * - run_stage2.tcl
     - 20
     - 68
   * - hand.tcl
     - 11
     - 5.5
