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
