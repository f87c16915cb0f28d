..
   ==============================================================================
   sizing.rst  Device sizes of the standard output pads
   ==============================================================================

=================================
Standard output pad device sizing
=================================

1. Design
=========

skidpad_out_16ma drives the pad from c2p through the level-up block and two HV inverters on iovdd. Stage 2 is sized for the DC rating at the ss corner (ss, vdd 1.08 V, vddio 3.0 V, 125 C) with a current margin between 10 % and 20 %, because every further micron of stage 2 raises the peak current at ff that the straps and rail cells must carry. The margin is the current that stage 2 carries at the limit voltage (0.4 V for IOL, 2.4 V for IOH) less 16 mA, as a share of 16 mA. Each stage 2 device type is drawn as two equal halves, A and B, for the metal option, and in skidpad_out_16ma the gates of both halves are strapped to pre. skidpad_out_8ma is the same layout with the metal option set to half drive, which differs from it on Metal2 alone.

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

In the cell, the level-up ports in and out are the nets c2p and lvl. Stage 2 holds 156 um of NMOS and 340 um of PMOS. Stage 1 holds 21.2 um and 45.6 um, which is stage 2 divided by 7.4 and rounded to whole hundredths per finger. The buffer holds 12 um of gate against the 66.8 um of stage 1.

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

7. Runs
=======

Every figure of this document comes from runs of 2026-12-19 on commit 63845c9, made from the project's root with ngspice 45 on the schematic netlist. The netlist was written by the following command.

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
