..
   ==============================================================================
   sizing.rst  Device sizes of skidpad_out_16ma
   ==============================================================================

==============================
skidpad_out_16ma device sizing
==============================

1. Design
=========

skidpad_out_16ma drives the pad from c2p through the level-up block and two HV inverters on iovdd. Stage 2 is sized for the DC rating at the ss corner (ss, vdd 1.08 V, vddio 3.0 V, 125 C) with a current margin between 10 % and 20 %, because every further micron of stage 2 raises the peak current at ff that the straps and rail cells must carry. The margin is the current that stage 2 carries at the limit voltage (0.4 V for IOL, 2.4 V for IOH) divided by 16 mA. Each stage 2 device type is drawn as two equal halves, A and B, for the metal option, and in this cell the gates of both halves are strapped to pre.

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

At ff (vddio 3.6 V, -40 C) the NMOS halves sink 108 mA with the pad held at vddio, and the PMOS halves source 96 mA with the pad held at 0 V. These are static currents at full drain voltage and give the scale of the peak current that the ff peak-current bench measures on the extracted cell.

4. Level-up
===========

The pull-down to latch PMOS ratio decides whether the latch flips at all. The following table gives the delay of the level-up bench at the sizing point (ss, -40 C, vddio 3.6 V, vdd 1.08 V) with both pull-downs set to the width shown and every other device as in section 2.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - pull-down width (um, 2 fingers)
     - delay_ns
   * - 4
     - 3.03
   * - 5
     - 1.45
   * - 6
     - 1.11
   * - 8
     - 1.02
   * - 10
     - 1.00

The chosen 10 um is 2.5 times the width at which the delay reaches the 3.0 ns limit, so the latch keeps a wide margin against the cliff below 5 um. Above 8 um the delay is set by the 1 um latch PMOS charging node a on the falling edge, which is slowest at 125 C. The worst delay of the cell is therefore at ss and 125 C, not at the sizing point.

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

6. Runs
=======

The figures of section 5 come from runs of 2026-12-19 on the schematic netlist, made from the project's root with ngspice 45 through ``signoff sim``. The configuration was signoff/wip_circuit.toml, a working copy of signoff/skidpad.toml with the same benches and limits. The netlist was written by the following command.

.. code-block:: sh

   xschem -n -s -q -x \
       --tcl 'set undo_type memory; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :[pwd]/xschem' \
       --rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc \
       -o build/spice -N skidpad_out_16ma.spice xschem/skidpad_out_16ma.sch

The benches were run by the following commands. The level-up row adds temp = -40 and 125 C and vddio = 3.0 and 3.6 V at each corner.

.. code-block:: sh

   signoff sim signoff/wip_circuit.toml out_16ma_dc --schematic --corner tt
   signoff sim signoff/wip_circuit.toml out_16ma_dc --schematic --corner ss
   signoff sim signoff/wip_circuit.toml out_16ma_dc --schematic --corner ff
   signoff sim signoff/wip_circuit.toml out_16ma_levelup --schematic --corner tt
   signoff sim signoff/wip_circuit.toml out_16ma_levelup --schematic --corner ss
   signoff sim signoff/wip_circuit.toml out_16ma_levelup --schematic --corner ff
   signoff sim signoff/wip_circuit.toml out_16ma_levelup --schematic --corner ss \
       --samples 30 --at temp=-40,125 --at vddio=3.0,3.6

The figures of sections 3 and 4 come from plain ``ngspice -b`` runs of the same day on the same netlist with the kit's cornerMOShv and cornerMOSlv sections. The currents of section 3 hold the pad at the stated voltage with a source and read its current. The sweep of section 4 is the level-up bench at the sizing point, with the width of XMPULL_A and XMPULL_B edited in a copy of the netlist.
