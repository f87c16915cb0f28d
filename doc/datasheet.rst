..
   ==============================================================================
   datasheet.rst  Datasheet of the skid-pad I/O library
   ==============================================================================

==========================
skid-pad I/O pad datasheet
==========================

1. Design
=========

The skid-pad library holds I/O pad cells for the ihp-sg13g2 kit. This release contains two output pads, skidpad_out_16ma and skidpad_out_8ma, which drive the pad from the core signal c2p with the kit's 3.3 V thick-oxide devices. skidpad_out_16ma is the standard two-stage driver at full drive. skidpad_out_8ma is the same layout with its metal option set to half drive.

Every cell uses the pad frame of the kit's signal pads, 80 um wide and 180 um high, and is placed on 80 sites of the kit's sg13g2_ioSite (1 um by 180 um). The frame is read from the kit's sg13g2_IOPadOut16mA. Its rails, pin positions and the well and tie strips at its side edges are therefore those of the kit's pads. The pad pin lies at the bottom edge, and the core pins at the top edge, which faces the core.

The cells use the four supplies in the following table.

.. list-table::
   :header-rows: 1
   :widths: 14 16 70

   * - supply
     - nominal
     - use
   * - vdd
     - 1.2 V
     - core supply, for the LV inverter of the level-up
   * - vss
     - 0 V
     - core ground, for the LV inverter and the pull-downs and buffer NMOS of the level-up
   * - iovdd
     - 3.3 V
     - I/O supply, for the level-up latch and buffer, stage 1 and stage 2
   * - iovss
     - 0 V
     - I/O ground, for stage 1 and stage 2

vss and iovss are kept apart inside each cell. The level-up and the core-side strips are drawn under the kit's DigiBnd layer, which forms a substrate region of its own tapped only by vss, and the rest of the cell is tapped only by iovss (skid-pad design review, finding R20). The sign-off's LVS extracts the two grounds as separate nets, and it passed on both cells in run 3.

The corners of this datasheet are those of the locked limits file (signoff/skidpad.limits.toml), which match the kit's I/O Liberty corners. They are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - corner
     - process
     - vdd
     - vddio (iovdd)
     - temperature
   * - tt
     - tt
     - 1.20 V
     - 3.30 V
     - 25 C
   * - ss
     - ss
     - 1.08 V
     - 3.00 V
     - 125 C
   * - ff
     - ff
     - 1.32 V
     - 3.60 V
     - -40 C

Every dynamic figure is measured on the netlist that ``signoff extract`` writes for the cell, which holds the wiring capacitance and no wire resistance. The pad drives a capacitor to ground directly, with no package. Delays run from 50 % of vdd on c2p to 50 % of vddio on the pad, and transitions between 20 % and 80 % of vddio. The method is given in Output pad characterisation, sections 2 and 3. The runs behind every figure are listed in section 4.

2. skidpad_out_16ma
===================

2.1 Circuit
-----------

skidpad_out_16ma is non-inverting (pad = c2p). A level-up stage shifts c2p from vdd to iovdd levels onto the net lvl. Its LV inverter on vdd gives the true and complement of c2p, which drive the two HV NMOS pull-downs of a cross-coupled HV PMOS latch on iovdd, and an HV inverter buffers the latch output. Stage 1 (the pre-driver, one HV inverter) drives the net pre, and stage 2 (the output inverter) drives the pad. Each stage 2 device type is drawn as two equal halves, A and B, whose gates are both strapped to pre in this cell.

Stage 2 is sized for 16 mA at VOL = 0.4 V and VOH = 2.4 V at the ss corner, and stage 1 is tapered from it by 7.4 for each device type. At ss the stage 2 NMOS sinks 18.47 mA at 0.4 V and the PMOS sources 18.26 mA at 2.4 V (run 4). The level-up is sized at ss, -40 C and vddio 3.6 V, where its pull-downs have the least overdrive against the latch. Every HV gate that swings the full iovdd has L = 0.6 um (NMOS) or L = 0.5 um (PMOS). The device sizes of Output pad device sizing, section 2, which the schematic netlist of run 1 holds, are summarised in the following table. The width is the total over all fingers.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - block
     - NMOS
     - PMOS
   * - level-up, LV inverter
     - sg13_lv_nmos, 1 um, L 0.13 um
     - sg13_lv_pmos, 2 um, L 0.13 um
   * - level-up, latch
     - two pull-downs sg13_hv_nmos, 10 um each, L 0.45 um
     - two sg13_hv_pmos, 1 um each, L 0.5 um
   * - level-up, buffer
     - sg13_hv_nmos, 4 um, L 0.6 um
     - sg13_hv_pmos, 8 um, L 0.5 um
   * - stage 1
     - sg13_hv_nmos, 21.2 um, L 0.6 um
     - sg13_hv_pmos, 45.6 um, L 0.5 um
   * - stage 2
     - sg13_hv_nmos, 156 um in two halves of 78 um, L 0.6 um
     - sg13_hv_pmos, 340 um in two halves of 170 um, L 0.5 um

2.2 Pins
--------

The pins of the abstract lef/skidpad.lef, which run 1 rebuilt and the rebuilt check of run 3 found identical to the committed file, are listed in the following table. Coordinates are in um from the lower left corner of the cell, and every rail runs across the full width of the cell (x 0 to 80) unless an opening is named.

.. list-table::
   :header-rows: 1
   :widths: 9 11 11 45 24

   * - pin
     - direction
     - domain
     - layer and location
     - description
   * - c2p
     - input
     - vdd, vss
     - Metal2 x 37.985 to 41.695, y 167.0 to 180.0, with a Metal3 tab y 179.71 to 180.0
     - core signal, which the pad follows
   * - pad
     - output
     - iovdd, iovss
     - Metal2 to TopMetal2, x 5.0 to 75.0, y 0.0 to 3.0
     - pad connection
   * - vdd
     - inout, power
     - vdd
     - Metal3 y 160.0 to 178.0, Metal4 y 140.0 to 155.8, Metal5 and TopMetal1 y 140.0 to 158.0
     - core supply
   * - vss
     - inout, ground
     - vss
     - Metal3 y 140.0 to 158.0, Metal4 y 162.2 to 178.0, Metal5 and TopMetal1 y 160.0 to 178.0
     - core ground
   * - iovdd
     - inout, power
     - iovdd
     - Metal3 to TopMetal1 y 66.0 to 91.5 and 93.5 to 119.0, TopMetal2 y 67.5 to 90.0 and 95.0 to 117.5, with TopMetal1 open at x 34.36 to 45.64 and TopMetal2 open at x 34.0 to 46.0
     - I/O supply
   * - iovss
     - inout, ground
     - iovss
     - Metal3 to TopMetal1 y 7.0 to 32.5, 34.5 to 60.0 and 126.0 to 134.0, TopMetal2 y 8.5 to 31.0, 36.0 to 58.5 and 127.5 to 132.5, with the two lower rails open on TopMetal1 at x 34.36 to 45.64 and on TopMetal2 at x 34.0 to 46.0
     - I/O ground

2.3 DC ratings
--------------

The DC ratings are the locked rows out_16ma_vol and out_16ma_voh. Their limits and the levels measured by the sign-off on the extracted netlist in run 3 are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 30 18 17 17 18

   * - figure
     - limit
     - tt
     - ss
     - ff
   * - VOL at IOL = 16 mA
     - at most 0.4 V
     - 0.197 V
     - 0.337 V
     - 0.134 V
   * - VOH at IOH = 16 mA
     - at least 2.4 V
     - 3.001 V
     - 2.491 V
     - 3.400 V

The locked row out_16ma_levelup_delay holds the delay from c2p to the level-up output (50 % to 50 %, the worse edge) to at most 3.0 ns at every corner, each at -40 C and 125 C and at vddio 3.0 V and 3.6 V. Run 3 measured 0.597 ns to 1.484 ns over those twelve points, the largest at ss, 125 C and vddio 3.0 V.

2.4 Typical figures
-------------------

The timing and energy of the tt Liberty at an input slew of 0.2 ns, as run 2 wrote it, are listed in the following table. The energies are per transition and exclude the static power. On the rising edge they also exclude the charge that iovdd gives the load, at vddio.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - figure at tt, input slew 0.2 ns
     - 15 pF
     - 50 pF
     - 100 pF
   * - cell_rise (ns)
     - 1.396
     - 2.396
     - 3.823
   * - cell_fall (ns)
     - 1.803
     - 2.636
     - 3.821
   * - rise_transition (ns)
     - 0.654
     - 2.065
     - 4.089
   * - fall_transition (ns)
     - 0.529
     - 1.624
     - 3.213
   * - rise energy from iovdd (pJ)
     - 13.99
     - 13.94
     - 13.94
   * - fall energy from iovdd (pJ)
     - 14.61
     - 14.29
     - 14.19
   * - rise energy from vdd (pJ)
     - -0.0045
     - -0.0045
     - -0.0045
   * - fall energy from vdd (pJ)
     - 0.0516
     - 0.0516
     - 0.0516

The further figures of the same library are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - figure at tt
     - value
   * - c2p capacitance
     - 46.3 fF
   * - leakage with c2p low (iovdd 103.1 pW, vdd 62.4 pW)
     - 165.5 pW
   * - leakage with c2p high (iovdd 23.0 pW, vdd 86.8 pW)
     - 109.8 pW
   * - cell_leakage_power, the mean of both states
     - 137.7 pW
   * - pad max_capacitance
     - 100 pF
   * - pad max_transition
     - 4.089 ns

The pad pin's max_transition is 6.328 ns at ss and 2.829 ns at ff, and its max_capacitance is 100 pF at every corner. The leakage does not hold the gate current that the driver of c2p delivers (Output pad characterisation, section 4).

2.5 Area and views
------------------

The cell is 80 um by 180 um, an area of 14400 um2, which the Liberty area and the LEF size state alike (liberty check of run 3). The layout extends 0.62 um beyond each side edge with the frame's N-well band, and the sign-off reports its extent as area_um2 = 14623.2 (81.24 um by 180 um) in run 3. The views of the cell are listed in the following table, with the Verilog delays that run 2 wrote.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - view
     - file
     - name
   * - Liberty
     - lib/skidpad_tt.lib, lib/skidpad_ss.lib, lib/skidpad_ff.lib
     - cell skidpad_out_16ma in libraries skidpad_tt, skidpad_ss and skidpad_ff
   * - LEF
     - lef/skidpad.lef
     - macro skidpad_out_16ma, CLASS PAD OUTPUT, SITE sg13g2_ioSite
   * - Verilog
     - verilog/skidpad.v
     - module skidpad_out_16ma, delays 1.3965 ns (rise) and 1.8034 ns (fall)

2.6 Not in this release
-----------------------

The cell does not have the following in this release.

- ESD protection. The ESD clamps belong to the next release (skid-pad architecture, section 3).
- A tri-state driver or an input path. The cell has no c2p_en and no p2c pin.
- Checked pad current and device-voltage limits. No strap or rail is checked against a current density, because the ff peak-current bench and the strap-width deck are not built. For scale, at ff the stage 2 NMOS sinks 108.5 mA with the pad held at vddio and the PMOS sources 95.97 mA with the pad held at 0 V (run 4). The device-voltage bench is not built either. The ff corner puts 3.6 V on every thick-oxide gate that swings the full iovdd, while the SG13G2 Process Specification (sections 2.4 and 2.5) rates VGS at 3.3 V.
- Package-level figures. Figures of the ringing behind a package come with the compensated driver.
- Whole iovdd and iovss rails. The two iovss rails between y 7.0 and 60.0 and the two iovdd rails are open on TopMetal1 (11.28 um) and TopMetal2 (12.0 um) to pass the pad strap (section 2.2). Along the openings the ring current passes the cell on Metal3 to Metal5. The kit's signal pads keep these rails whole, and the ring resistance that the openings add is given in section 2.7.

2.7 Ring and strap resistance
-----------------------------

The netlist that ``signoff extract`` writes holds no wire resistance (open row ``pex:parasitics_rc``), so the wire resistance of the cell is computed from its drawn metal with a resistor mesh (run 5). Every metal of a net is divided into cells of at most 0.5 um on a grid through every metal edge, and each via cut joins the two metals in its grid cell. The sheet and via resistances are the target values of the SG13G2 Process Specification, sections 2.13 and 2.14, which the following table lists.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - layer
     - resistance
     - unit
   * - Metal1
     - 110
     - mohm per square
   * - Metal2 to Metal5
     - 88
     - mohm per square
   * - TopMetal1
     - 18
     - mohm per square
   * - TopMetal2
     - 11
     - mohm per square
   * - Via1 to Via4
     - 9
     - ohm per cut
   * - TopVia1
     - 2.2
     - ohm per cut
   * - TopVia2
     - 1.1
     - ohm per cut
   * - Cont
     - 17
     - ohm per contact

The pad end of a path is the bottom edge of the pad pin on Metal2 to TopMetal2. The device end is the Metal1 over the contact columns of every stage 2 finger, all tied together, so each figure is the resistance to the fingers in parallel. A rail end is the metal of its net at both side edges of the cell, where the ring continues. The contacts are not part of the mesh and are listed apart. The paths of the cell are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 15 20 25

   * - path
     - fingers
     - metal and vias
     - contacts
   * - pad pin to the NMOS drains
     - 12
     - 0.2305 ohm
     - 840, 0.0202 ohm
   * - NMOS sources to iovss
     - 12
     - 0.1525 ohm
     - 840, 0.0202 ohm
   * - pad pin to the PMOS drains
     - 20
     - 0.0481 ohm
     - 1880, 0.0090 ohm
   * - PMOS sources to iovdd
     - 20
     - 0.1259 ohm
     - 1880, 0.0090 ohm

In series with the devices, the pull-down path therefore holds 0.383 ohm of metal and vias and 0.040 ohm of contacts, and the pull-up path 0.174 ohm and 0.018 ohm. These are the series resistances for the package runs, which the capacitance-only netlist lacks. Most of the NMOS drain figure is the TopMetal pad strap. On a uniform piece of it, 8 um wide and 105 um long, the mesh gives 0.0896 ohm, and its length over its width times TopMetal1 and TopMetal2 in parallel gives the same. Halving the mesh step to 0.25 um lowered every strap figure by 0.4 % to 0.7 % (run 6). The figures are not scaled with temperature. The Process Specification gives metal temperature coefficients of 3400 to 3800 ppm/K, a sheet resistance spread of about 17 % (32 % on TopMetal2) and via resistances of 5 ohm to 20 ohm around the 9 ohm target.

The iovss and iovdd rails of the cell are open on TopMetal1 (x 34.36 to 45.64 um) and TopMetal2 (x 34 to 46 um) to pass the pad strap, where the kit's sg13g2_IOPadOut16mA keeps them whole on Metal3 to TopMetal2. The rail layers of each net are joined by via arrays along their whole overlap, 1.0 um short of each side edge and 2.5 um clear of the openings on TopVia1 and TopVia2. The ring resistance is taken on the rail layers of each net with their vias, from the left side edge to the right. The following table gives it for one cell alone, with each edge tied across its layers, and for the cell placed between two kit pads on each side, less five kit pads. The second figure is the resistance that one cell adds in a ring of kit pads, and it is the one to use, because the tied edges of the cell alone let the current change layers without passing a via.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - net
     - kit pad
     - this cell
     - added, cell alone
     - added, between kit pads
   * - iovss
     - 8.134 mohm
     - 17.778 mohm
     - 9.643 mohm
     - 11.203 mohm
   * - iovdd
     - 9.235 mohm
     - 24.033 mohm
     - 14.799 mohm
     - 14.995 mohm

The kit pad's figures agree within 0.003 % with 80 um over the sum of width over sheet resistance of its rail layers, 8.1345 mohm for iovss and 9.2348 mohm for iovdd. The current crowding at the ends of the openings is included, because the mesh places every via where it is drawn and resolves the metal around the openings. Before the rails were stitched along their whole overlap, one cell added 16.118 mohm (iovss) and 21.946 mohm (iovdd) between kit pads (run 7). What is left comes from the openings themselves, where TopMetal2, which carries the largest share of each rail's current, must hand it to the layers below through TopVia2.

3. skidpad_out_8ma
==================

3.1 Circuit
-----------

skidpad_out_8ma has every device and every drawn shape of skidpad_out_16ma but its metal option, which lies on Metal2 alone. The option ties the gates of half B of each stage 2 type to that half's own source rail, so the NMOS half B stays off on iovss and the PMOS half B stays off on iovdd, and half A alone drives the pad. The level-up and stage 1 are those of section 2.1, and the cell is non-inverting (pad = c2p).

Half A carries the 8 mA rating. At ss, half A of the NMOS sinks 9.24 mA at 0.4 V and half A of the PMOS sources 9.13 mA at 2.4 V (run 4). The sign-off tells the two cells apart by LVS, because each has its own schematic, and run 3 checked this with two planted faults. The metal option of skidpad_out_8ma set to full drive (half_strap_full) failed its LVS, and the metal option of skidpad_out_16ma set to half drive (out_16ma_half) failed its own. The stage 2 devices are listed in the following table, and the table of section 2.1 holds for the other devices.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - block
     - NMOS
     - PMOS
   * - stage 2, half A, gate on pre
     - sg13_hv_nmos, 78 um, L 0.6 um
     - sg13_hv_pmos, 170 um, L 0.5 um
   * - stage 2, half B, gate on its source
     - sg13_hv_nmos, 78 um, L 0.6 um, gate on iovss
     - sg13_hv_pmos, 170 um, L 0.5 um, gate on iovdd

3.2 Pins
--------

The pins of the abstract lef/skidpad.lef (run 1) are listed in the following table. The macro skidpad_out_8ma is the macro of skidpad_out_16ma under another name. Coordinates are in um from the lower left corner of the cell, and every rail runs across the full width of the cell (x 0 to 80) unless an opening is named.

.. list-table::
   :header-rows: 1
   :widths: 9 11 11 45 24

   * - pin
     - direction
     - domain
     - layer and location
     - description
   * - c2p
     - input
     - vdd, vss
     - Metal2 x 37.985 to 41.695, y 167.0 to 180.0, with a Metal3 tab y 179.71 to 180.0
     - core signal, which the pad follows
   * - pad
     - output
     - iovdd, iovss
     - Metal2 to TopMetal2, x 5.0 to 75.0, y 0.0 to 3.0
     - pad connection
   * - vdd
     - inout, power
     - vdd
     - Metal3 y 160.0 to 178.0, Metal4 y 140.0 to 155.8, Metal5 and TopMetal1 y 140.0 to 158.0
     - core supply
   * - vss
     - inout, ground
     - vss
     - Metal3 y 140.0 to 158.0, Metal4 y 162.2 to 178.0, Metal5 and TopMetal1 y 160.0 to 178.0
     - core ground
   * - iovdd
     - inout, power
     - iovdd
     - Metal3 to TopMetal1 y 66.0 to 91.5 and 93.5 to 119.0, TopMetal2 y 67.5 to 90.0 and 95.0 to 117.5, with TopMetal1 open at x 34.36 to 45.64 and TopMetal2 open at x 34.0 to 46.0
     - I/O supply
   * - iovss
     - inout, ground
     - iovss
     - Metal3 to TopMetal1 y 7.0 to 32.5, 34.5 to 60.0 and 126.0 to 134.0, TopMetal2 y 8.5 to 31.0, 36.0 to 58.5 and 127.5 to 132.5, with the two lower rails open on TopMetal1 at x 34.36 to 45.64 and on TopMetal2 at x 34.0 to 46.0
     - I/O ground

3.3 DC ratings
--------------

The DC ratings are the locked rows out_8ma_vol and out_8ma_voh. Their limits and the levels measured by the sign-off on the extracted netlist in run 3 are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 30 18 17 17 18

   * - figure
     - limit
     - tt
     - ss
     - ff
   * - VOL at IOL = 8 mA
     - at most 0.4 V
     - 0.197 V
     - 0.337 V
     - 0.134 V
   * - VOH at IOH = 8 mA
     - at least 2.4 V
     - 3.001 V
     - 2.491 V
     - 3.400 V

No locked row measures the level-up delay of skidpad_out_8ma. Its level-up is that of skidpad_out_16ma, whose row is given in section 2.3.

3.4 Typical figures
-------------------

The timing and energy of the tt Liberty at an input slew of 0.2 ns, as run 2 wrote it, are listed in the following table. The energies are per transition and exclude the static power. On the rising edge they also exclude the charge that iovdd gives the load, at vddio.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - figure at tt, input slew 0.2 ns
     - 15 pF
     - 50 pF
     - 100 pF
   * - cell_rise (ns)
     - 1.707
     - 3.705
     - 6.558
   * - cell_fall (ns)
     - 2.015
     - 3.676
     - 6.048
   * - rise_transition (ns)
     - 1.278
     - 4.110
     - 8.156
   * - fall_transition (ns)
     - 1.004
     - 3.229
     - 6.408
   * - rise energy from iovdd (pJ)
     - 9.68
     - 9.72
     - 9.73
   * - fall energy from iovdd (pJ)
     - 10.33
     - 10.33
     - 10.33
   * - rise energy from vdd (pJ)
     - -0.0045
     - -0.0045
     - -0.0045
   * - fall energy from vdd (pJ)
     - 0.0516
     - 0.0516
     - 0.0516

The further figures of the same library are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - figure at tt
     - value
   * - c2p capacitance
     - 46.3 fF
   * - leakage with c2p low (iovdd 103.1 pW, vdd 62.4 pW)
     - 165.5 pW
   * - leakage with c2p high (iovdd 23.0 pW, vdd 86.8 pW)
     - 109.8 pW
   * - cell_leakage_power, the mean of both states
     - 137.7 pW
   * - pad max_capacitance
     - 100 pF
   * - pad max_transition
     - 8.157 ns

The pad pin's max_transition is 12.63 ns at ss and 5.641 ns at ff, and its max_capacitance is 100 pF at every corner. The leakage does not hold the gate current that the driver of c2p delivers (Output pad characterisation, section 4).

3.5 Area and views
------------------

The cell is 80 um by 180 um, an area of 14400 um2, which the Liberty area and the LEF size state alike (liberty check of run 3). The layout extends 0.62 um beyond each side edge with the frame's N-well band, and the sign-off reports its extent as area_um2 = 14623.2 (81.24 um by 180 um) in run 3. The views of the cell are listed in the following table, with the Verilog delays that run 2 wrote.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - view
     - file
     - name
   * - Liberty
     - lib/skidpad_tt.lib, lib/skidpad_ss.lib, lib/skidpad_ff.lib
     - cell skidpad_out_8ma in libraries skidpad_tt, skidpad_ss and skidpad_ff
   * - LEF
     - lef/skidpad.lef
     - macro skidpad_out_8ma, CLASS PAD OUTPUT, SITE sg13g2_ioSite
   * - Verilog
     - verilog/skidpad.v
     - module skidpad_out_8ma, delays 1.707 ns (rise) and 2.0152 ns (fall)

3.6 Not in this release
-----------------------

The cell does not have the following in this release.

- ESD protection. The ESD clamps belong to the next release (skid-pad architecture, section 3).
- A tri-state driver or an input path. The cell has no c2p_en and no p2c pin.
- Checked pad current and device-voltage limits. No strap or rail is checked against a current density, because the ff peak-current bench and the strap-width deck are not built. For scale, at ff half A of the NMOS sinks 54.25 mA with the pad held at vddio and half A of the PMOS sources 47.98 mA with the pad held at 0 V (run 4). The device-voltage bench is not built either. The ff corner puts 3.6 V on every thick-oxide gate that swings the full iovdd, while the SG13G2 Process Specification (sections 2.4 and 2.5) rates VGS at 3.3 V.
- Package-level figures. Figures of the ringing behind a package come with the compensated driver.
- Whole iovdd and iovss rails. The two iovss rails between y 7.0 and 60.0 and the two iovdd rails are open on TopMetal1 (11.28 um) and TopMetal2 (12.0 um) to pass the pad strap (section 3.2). Along the openings the ring current passes the cell on Metal3 to Metal5. The kit's signal pads keep these rails whole, and the ring resistance that the openings add is given in section 2.7.

3.7 Ring and strap resistance
-----------------------------

skidpad_out_8ma has the rails and pad strap of skidpad_out_16ma, and its ring figures are those of section 2.7 (run 5). The gates of its half B devices are tied to their sources, so only the 6 NMOS and 10 PMOS fingers of half A carry current, and only their contact columns form the device end. The paths are given in the following table, by the method of section 2.7.

.. list-table::
   :header-rows: 1
   :widths: 40 15 20 25

   * - path
     - fingers
     - metal and vias
     - contacts
   * - pad pin to the NMOS drains
     - 6
     - 0.3244 ohm
     - 420, 0.0405 ohm
   * - NMOS sources to iovss
     - 6
     - 0.2170 ohm
     - 420, 0.0405 ohm
   * - pad pin to the PMOS drains
     - 10
     - 0.0959 ohm
     - 940, 0.0181 ohm
   * - PMOS sources to iovdd
     - 10
     - 0.1715 ohm
     - 940, 0.0181 ohm

4. Runs
=======

Every figure of this datasheet comes from one of the runs in the following table. Runs 1 to 4 ran on commit 0a7ed95, run 5 on commit 131f473, run 6 on commit 0713832 and run 7 on commit 48ea4b6, each from the project's root, with ngspice 45 and PDK=ihp-sg13g2, on a machine with 8 cores. The rails were stitched along their whole overlap in commit cb9810a, after runs 1 to 4. The extracted netlists of both cells came out of that change byte for byte the same, so the figures of runs 1 to 4 hold for the committed layout, and ``make test`` repeats run 3 on every commit.

.. list-table::
   :header-rows: 1
   :widths: 8 52 40

   * - run
     - commands
     - figures
   * - 1
     - ``make setup``, then ``tclsh flow/flow.tcl template``, ``netlist``, ``layout``, ``lef`` and ``extract``
     - schematic and extracted netlists, device sizes, the abstract's pins and rail openings
   * - 2
     - ``tclsh char/characterise.tcl -workers 4 -cells "skidpad_out_16ma skidpad_out_8ma"``, then ``tclsh char/write_liberty.tcl``, ``tclsh char/write_verilog.tcl`` and ``tclsh char/check_hand.tcl -parts 1``
     - Liberty and Verilog figures of sections 2.4, 2.5, 3.4 and 3.5, and the hand check
   * - 3
     - ``signoff run signoff/skidpad.toml``
     - VOL, VOH, level-up delay, area_um2, LVS and faults
   * - 4
     - ``tclsh studies/sizing/run_sizing.tcl skidpad_out_16ma stage2`` and ``tclsh studies/sizing/run_sizing.tcl skidpad_out_8ma stage2``
     - stage 2 currents at ss and ff
   * - 5
     - ``tclsh char/resistance.tcl skidpad_out_16ma skidpad_out_8ma`` (``make resistance``)
     - strap, contact and ring resistance of sections 2.7 and 3.7, and their hand checks
   * - 6
     - ``tclsh char/resistance.tcl -grid 0.25 -out build/resistance_fine``
     - the change of the strap figures with a halved mesh step
   * - 7
     - ``tclsh char/resistance.tcl skidpad_out_16ma``, on the layout with rails stitched in 4 um blocks
     - the ring resistance before the stitching change

Run 2 made 96 ngspice runs on 4 workers in 62.5 s. The Liberty files and Verilog models that it wrote are identical to the committed lib/skidpad_tt.lib, lib/skidpad_ss.lib, lib/skidpad_ff.lib and verilog/skidpad.v, so the committed views carry the figures of this datasheet. Every row of the hand check passed for both cells at every corner (Output pad characterisation, section 5).

Run 3 ended with SIGNOFF OPEN. lock, original, lef, rebuilt, liberty, pex, lvs, arcs, logic, drc and faults passed, and the spec rows of both cells were met. The open items are the locked rows of cells not built yet, which stand in signoff/pending. The library as a whole is therefore not signed off. abutment and routed do not apply, because no cell is a row cell, and goals does not apply, because no goal has a bound. The drc check ran without the antenna rules, and without the density rules, which it runs only on cells marked for density. pex extracted no wire resistance, because the configuration sets no parasitics = "rc" for these cells.

The project's own QA decks (the frame, latch-up and strap-width decks), the ff peak-current bench, the device-voltage bench and the package proof are not built, and each stands as an open row in signoff/pending. The OpenSTA test of the tt Liberty (``tclsh tests/sta.test``, five tests passed on the same commit) places skidpad_out_16ma only.
