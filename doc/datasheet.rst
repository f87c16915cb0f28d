..
   ==============================================================================
   datasheet.rst  Datasheet of the skid-pad I/O library
   ==============================================================================

==========================
skid-pad I/O pad datasheet
==========================

1. Design
=========

The skid-pad library holds I/O pad cells for the ihp-sg13g2 kit. This release contains three output pads, skidpad_out_16ma, skidpad_out_8ma and skidpad_out_comp, which drive the pad from the core signal c2p with the kit's 3.3 V thick-oxide devices, and the input receiver skidpad_in, which passes the pad to the core signal p2c. skidpad_out_16ma is the standard two-stage driver at full drive. skidpad_out_8ma is the same layout with its metal option set to half drive. skidpad_out_comp is the compensated driver, whose output devices turn most of their drive off once the pad has switched. skidpad_in has a Schmitt trigger as its first stage, so that a pad edge that rings back after it does not give a second edge on p2c.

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
     - core supply, for the LV inverter of the level-up, and for stages 2 to 4 of the receiver
   * - vss
     - 0 V
     - core ground, for the LV inverter and the pull-downs and buffer NMOS of the level-up, and for every stage of the receiver
   * - iovdd
     - 3.3 V
     - I/O supply, for the level-up latch and buffer, stage 1 and stage 2, and for the receiver's first stage
   * - iovss
     - 0 V
     - I/O ground, for stage 1 and stage 2 of the output pads; no device of the receiver returns to it

vss and iovss are kept apart inside each cell. The level-up, the receiver and the core-side strips are drawn under the kit's DigiBnd layer, which forms a substrate region of its own tapped only by vss, and the rest of the cell is tapped only by iovss (skid-pad design review, finding R20). The sign-off's LVS extracts the two grounds as separate nets, and it passed on every cell in run 3.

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

Every dynamic figure is measured on the netlist that ``signoff extract`` writes for the cell, which holds the wiring capacitance and no wire resistance. An output pad drives a capacitor to ground directly, with no package. Delays run from 50 % of the input's swing to 50 % of the output's (vdd on c2p and p2c, vddio on the pad), and transitions between 20 % and 80 % of the output's swing. The method is given in Output pad characterisation, sections 2 and 3. The runs behind every figure are listed in section 6.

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
- A statement of the package and load at which the pad rings clear of VIL and VIH. The ringing of skidpad_out_16ma behind a package is given in Compensated output pad behind a package, section 4, which is not the proof, and the statement waits for the proof (skid-pad architecture, section 9.3).
- A limit on the outputs that switch together on one iovdd and iovss pair. Behind 35 nH and 50 pF at ff, a skidpad_out_16ma held low on the same pair as two, three or four switching skidpad_out_16ma rings at its load past the rising switching point of skidpad_in (section 5.2), and a skidpad_in behind it toggles. This case fails, and no count of outputs per pair at which a quiet pad stays within VIL and VIH is given (open row ``cases:receiver_ground_bounce``).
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
- Package-level figures. No package run has taken in skidpad_out_8ma (Compensated output pad behind a package, section 3).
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

4. skidpad_out_comp
===================

4.1 Circuit
-----------

skidpad_out_comp is the compensated driver (skid-pad architecture, section 4.5). It is non-inverting (pad = c2p), and its level-up stage is that of section 2.1. Stage 1 drives the net pre as in skidpad_out_16ma. It is tapered by 7.4 from the whole of stage 2, whose gates pre drives during an edge, directly or through the pass gates. Each stage 2 device type is split 4:1. MNinv and MPinv have their gates on pre. M1 and M1p, four times as wide, have their gates on the nets g1n and g1p, which follow pre only until the pad has switched. During an edge the pad is driven by all five parts of one type, and once it has switched, MNinv or MPinv alone holds it.

On a falling edge pre rises. M3 is a transmission gate of an HV NMOS gated by the pad and an HV PMOS gated by sense, the output of an HV inverter on the pad. It conducts while the pad is high, so g1n follows pre up to iovdd, and M1 and MNinv pull the pad down together. As the pad falls, M3 turns off and M2, an HV PMOS from g1n to iovss with its gate on the pad, discharges g1n. With the pad low, M2 has its gate and drain at 0 V and turns itself off when g1n has fallen to about one PMOS threshold. M1 then keeps only a small share of its drive, and the pad is held through the higher output resistance of MNinv alone, which is meant to damp ringing behind a package (skid-pad architecture, section 4.5). On the next rising edge pre falls, and once the pad has risen past a threshold, M3 joins g1n to pre, which holds M1 off. The pull-up is the dual. M3p passes pre to g1p while the pad is low, and M2P, an HV NMOS from g1p to iovdd with its gate on the pad, raises g1p after a rising edge until it is about one NMOS threshold below iovdd.

M2 sits in an N-well of its own that is tied to g1n, its source, so it has no body effect and g1n ends one zero-bias threshold above iovss. M2P sits in the substrate with its body on iovss, because an isolated p-well needs the kit's isolation layer, which the extraction does not handle (skid-pad design review, finding R5). M2P therefore works with its source about 2 V above its body, and g1p ends one body-affected threshold below iovdd. This leaves M1p more residual drive than M1, as section 4.2 gives.

In the layout, M2, M2P, M3, M3p and the pad-sense inverter form a gate control block in the core band, beside stage 1. Its NMOS row stands on the iovss substrate and holds M2P, its PMOS row lies in the iovdd well of stage 1, and M2 has a row of its own in an N-well that is tied to g1n. The extracted netlist of run 8 gives M2 its body on g1n and M2P its body on iovss.

MNinv and MPinv carry the 4 mA rating alone. At ss, MNinv sinks 4.62 mA at 0.4 V and MPinv sources 4.56 mA at 2.4 V, margins of 15.4 % and 14.1 % (run 10). The devices of the schematic netlist of run 8 are listed in the following table, with the level-up stage as in section 2.1. The width is the total over all fingers. Every device whose gate can swing the full iovdd has L = 0.6 um (NMOS) or L = 0.5 um (PMOS).

.. list-table::
   :header-rows: 1
   :widths: 20 30 26 24

   * - device
     - type, L
     - width
     - drain, gate, source, body
   * - M1 (M1A to M1D)
     - sg13_hv_nmos, 0.6 um
     - 156 um in four parts of 39 um, 3 fingers each
     - pad, g1n, iovss, iovss
   * - MNinv
     - sg13_hv_nmos, 0.6 um
     - 39 um, 3 fingers
     - pad, pre, iovss, iovss
   * - M1p (M1P_A to M1P_D)
     - sg13_hv_pmos, 0.5 um
     - 340 um in four parts of 85 um, 5 fingers each
     - pad, g1p, iovdd, iovdd
   * - MPinv
     - sg13_hv_pmos, 0.5 um
     - 85 um, 5 fingers
     - pad, pre, iovdd, iovdd
   * - M2
     - sg13_hv_pmos, 0.5 um
     - 16 um, 4 fingers
     - iovss, pad, g1n, g1n
   * - M2P
     - sg13_hv_nmos, 0.6 um
     - 16 um, 4 fingers
     - iovdd, pad, g1p, iovss
   * - M3 (M3_N, M3_P)
     - sg13_hv_nmos, 0.6 um, and sg13_hv_pmos, 0.5 um
     - 10 um and 20 um, 2 fingers each
     - g1n, pad, pre, iovss and g1n, sense, pre, iovdd
   * - M3p (M3P_N, M3P_P)
     - sg13_hv_nmos, 0.6 um, and sg13_hv_pmos, 0.5 um
     - 10 um and 20 um, 2 fingers each
     - g1p, sense, pre, iovss and g1p, pad, pre, iovdd
   * - pad-sense inverter (MSENSE_N, MSENSE_P)
     - sg13_hv_nmos, 0.6 um, and sg13_hv_pmos, 0.5 um
     - 4 um and 8 um
     - sense, pad, iovss, iovss and sense, pad, iovdd, iovdd
   * - stage 1 (MPRE_N, MPRE_P)
     - sg13_hv_nmos, 0.6 um, and sg13_hv_pmos, 0.5 um
     - 26.4 um in 4 fingers and 57.6 um in 6 fingers
     - pre, lvl, iovss, iovss and pre, lvl, iovdd, iovdd

Stage 2 holds 195 um of NMOS and 425 um of PMOS, 1.25 times the stage 2 of skidpad_out_16ma.

4.2 Gate nodes and residual drive
---------------------------------

The gate bench (run 9) drives c2p of the extracted netlist with a square wave of 60 ns period at the vdd level. Its ramps take 0.333 ns from 0 % to 100 %, which is 0.2 ns between 20 % and 80 %, the middle input slew of the characterisation. The pad drives 50 pF with no package. The second period is measured, so every node starts from the state that the square wave leaves. Each gate is judged 20 ns after the pad's 50 % crossing, and it counts as settled once it stays within 0.1 V of its level at that time. The figures at tt and ss are listed in the following table. Times run from the pad's 50 % crossing.

.. list-table::
   :header-rows: 1
   :widths: 64 18 18

   * - figure
     - tt
     - ss
   * - pad fall, highest g1n as it follows pre up (V)
     - 3.190
     - 2.904
   * - pad fall, g1n behind pre at 50 % of vddio (ns)
     - 0.167
     - 0.259
   * - pad fall, g1n 20 ns after the crossing (V)
     - 0.611
     - 0.561
   * - pad fall, g1n within 0.1 V of that level from (ns)
     - 9.52
     - 11.98
   * - pad fall, g1n still falling at 20 ns (mV/ns)
     - 5.4
     - 8.2
   * - pad rise, lowest g1p as it follows pre down (V)
     - 0.061
     - 0.054
   * - pad rise, g1p behind pre at 50 % of vddio (ns)
     - 0.200
     - 0.314
   * - pad rise, g1p 20 ns after the crossing, and its distance below vddio (V)
     - 2.280, 1.020 below vddio
     - 2.002, 0.998 below vddio
   * - pad rise, g1p within 0.1 V of that level from (ns)
     - 7.04
     - 9.30
   * - pad rise, g1p still rising at 20 ns (mV/ns)
     - 2.7
     - 4.2
   * - pad rise, g1n before the edge and highest during it (V)
     - 0.581 and 0.599
     - 0.525 and 0.537
   * - pad rise, g1n within 0.1 V of pre from (ns)
     - 0.04
     - 0.16
   * - pad fall, g1p before the edge and lowest during it (V)
     - 2.295 and 2.236
     - 2.021 and 1.967
   * - pad fall, g1p within 0.1 V of pre from (ns)
     - 0.64
     - 0.98

The transmission gates take g1n and g1p to within 0.12 V of the rail during the edge, so M1 and M1p start each edge at nearly full drive. After the edge, g1n and g1p approach their final levels slowly, because M2 and M2P end each edge near their own threshold, and at 20 ns both are still moving. During the opposite edge, the gate of the device that is off moves toward on by less than 0.06 V before M3 or M3p ties it to pre, so M1 and M1p conduct little while the other side switches.

The residual drive is the current of M1 with its gate at the level of g1n 20 ns after a fall and the pad held at vddio, and of M1p with its gate at the level of g1p 20 ns after a rise and the pad held at 0 V. Each is set against the current of the same device with its gate at the opposite rail. The edge-to-hold ratio divides the drive during an edge, M1 at full drive with MNinv, by the drive that holds the pad after it, M1 at its residual drive with MNinv, all at the same pad voltage (M1p and MPinv for the pull-up). The figures of run 9 are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 64 18 18

   * - figure
     - tt
     - ss
   * - M1, gate at the settled g1n (mA)
     - 0.0433
     - 0.0301
   * - M1, gate at vddio (mA)
     - 71.8
     - 42.6
   * - M1, residual share of its full drive
     - 0.0603 %
     - 0.0708 %
   * - M1p, gate at the settled g1p (mA)
     - 1.88
     - 1.59
   * - M1p, gate at 0 V (mA)
     - 60.9
     - 36.0
   * - M1p, residual share of its full drive
     - 3.08 %
     - 4.42 %
   * - pull-down, edge to hold drive
     - 4.99 to 1
     - 4.99 to 1
   * - pull-up, edge to hold drive
     - 4.45 to 1
     - 4.25 to 1

M2P's body effect leaves M1p with the larger residual drive, and the pull-up with the smaller edge-to-hold ratio. Without residual drive both ratios would be 5 to 1, because M1 and M1p are four times MNinv and MPinv.

The settled gate levels are compared with a hand estimate (run 9). g1n settles about one PMOS threshold above iovss, and g1p about one body-affected NMOS threshold below iovdd. The thresholds come from a DC run of the netlist's own M2 and M2P, each with its gate and drain at the rail that the pad has reached, its body as the netlist connects it, and a drain current of 100 nA per square drawn through its source. A figure passes between 0.8 and 1.5 times its estimate, so half or twice the estimate fails. Once M2 is below its threshold, it discharges g1n further by about n·vT·ln(I·t/(C·n·vT)) in the time t, where I is the criterion current and C is mostly the gate oxide of M1, which comes to one or two sub-threshold swings in 20 ns. The lower bound leaves a fifth of a threshold for this. Where M2 has not reached its threshold at 20 ns, g1n lies above it by the overdrive of the current that M2 still carries, and the upper bound leaves half a threshold for that. The gate droops on after 20 ns by about one sub-threshold swing per decade of time, so the level at 20 ns is not a final one. The same holds for g1p and M2P. The estimates and ratios are listed in the following table, and every ratio lies within its bounds.

.. list-table::
   :header-rows: 1
   :widths: 64 18 18

   * - figure
     - tt
     - ss
   * - M2 threshold, body on its source (V)
     - 0.646
     - 0.582
   * - g1n 20 ns after the fall, over that threshold
     - 0.95
     - 0.96
   * - M2P threshold, body on iovss (V)
     - 1.034
     - 1.000
   * - M2P threshold with its body on its source, for comparison (V)
     - 0.617
     - 0.580
   * - vddio less g1p 20 ns after the rise, over the M2P threshold
     - 0.99
     - 1.00

4.3 Pins
--------

The pins of the abstract lef/skidpad.lef (run 8) are listed in the following table. They are placed as those of skidpad_out_16ma. Coordinates are in um from the lower left corner of the cell, and every rail runs across the full width of the cell (x 0 to 80) unless an opening is named.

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

4.4 DC ratings
--------------

The DC ratings are the locked rows out_comp_vol and out_comp_voh. Their limits and the levels measured by the sign-off on the extracted netlist in run 3 are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 30 18 17 17 18

   * - figure
     - limit
     - tt
     - ss
     - ff
   * - VOL at IOL = 4 mA
     - at most 0.4 V
     - 0.197 V
     - 0.337 V
     - 0.134 V
   * - VOH at IOH = 4 mA
     - at least 2.4 V
     - 3.038 V
     - 2.494 V
     - 3.423 V

MNINV and MPINV alone hold the levels at ss, so VOL and VOH there equal those of skidpad_out_16ma at a quarter of its current. At tt and ff the DC bench leaves g1p at 2.486 V and 2.807 V with the pad high, so M1p still conducts and VOH lies above that of skidpad_out_16ma at 4 mA. With the pad low g1n rests at 0.238 V (tt), 0.379 V (ss) and 0.363 V (ff), below the threshold of M1.

No locked row measures the level-up delay of skidpad_out_comp. Its level-up is that of skidpad_out_16ma, whose row is given in section 2.3.

4.5 Typical figures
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
     - 1.436
     - 2.272
     - 3.448
   * - cell_fall (ns)
     - 1.806
     - 2.514
     - 3.491
   * - rise_transition (ns)
     - 0.627
     - 2.051
     - 4.320
   * - fall_transition (ns)
     - 0.523
     - 1.472
     - 3.031
   * - rise energy from iovdd (pJ)
     - 16.74
     - 18.27
     - 19.98
   * - fall energy from iovdd (pJ)
     - 20.90
     - 23.86
     - 27.21
   * - rise energy from vdd (pJ)
     - -0.0056
     - -0.0056
     - -0.0056
   * - fall energy from vdd (pJ)
     - 0.0525
     - 0.0525
     - 0.0526

The further figures of the same library are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - figure at tt
     - value
   * - c2p capacitance
     - 46.3 fF
   * - leakage with c2p low (iovdd 133.3 pW, vdd 62.4 pW)
     - 195.7 pW
   * - leakage with c2p high (iovdd 34.3 pW, vdd 86.8 pW)
     - 121.1 pW
   * - cell_leakage_power, the mean of both states
     - 158.4 pW
   * - pad max_capacitance
     - 100 pF
   * - pad max_transition
     - 4.321 ns

The pad pin's max_transition is 6.424 ns at ss and 3.079 ns at ff, and its max_capacitance is 100 pF at every corner. Unlike those of skidpad_out_16ma, both iovdd energies grow with the load, the fall energy by 6.3 pJ from 15 pF to 100 pF. A longer falling edge leaves longer the time in which M1p, with g1p below iovdd by its residual level (section 4.2), conducts against the pull-down until the pass gate returns g1p to pre. No run splits the energy by device, so this reading is not measured.

4.6 Area and views
------------------

The cell is 80 um by 180 um, an area of 14400 um2, which the Liberty area and the LEF size state alike (liberty check of run 3). The sign-off reports the layout's extent as area_um2 = 14623.2 (81.24 um by 180 um) in run 3, with the frame's N-well band 0.62 um beyond each side edge. The views of the cell are listed in the following table, with the Verilog delays that run 2 wrote.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - view
     - file
     - name
   * - Liberty
     - lib/skidpad_tt.lib, lib/skidpad_ss.lib, lib/skidpad_ff.lib
     - cell skidpad_out_comp in libraries skidpad_tt, skidpad_ss and skidpad_ff
   * - LEF
     - lef/skidpad.lef
     - macro skidpad_out_comp, CLASS PAD OUTPUT, SITE sg13g2_ioSite
   * - Verilog
     - verilog/skidpad.v
     - module skidpad_out_comp, delays 1.436 ns (rise) and 1.8055 ns (fall)

In the routing trial of run 12, OpenROAD placed the abstract beside the kit's sg13g2_IOPadOut16mA, reached c2p on its Metal3 tab at the top edge and routed a net across both pads with no violation in its detailed-routing check, and it laid no wire inside the cell below the core-edge band.

4.7 Not in this release
-----------------------

The cell does not have the following in this release.

- ESD protection. The ESD clamps belong to the next release (skid-pad architecture, section 3).
- A tri-state driver or an input path. The cell has no c2p_en and no p2c pin.
- Checked pad current and device-voltage limits. No strap or rail is checked against a current density, because the ff peak-current bench and the strap-width deck are not built. For scale, at ff the whole stage 2 NMOS sinks 135.6 mA with the pad held at vddio and the whole PMOS sources 120.0 mA with the pad held at 0 V (run 10). The device-voltage bench is not built either. The ff corner puts 3.6 V on every thick-oxide gate that swings the full iovdd, while the SG13G2 Process Specification (sections 2.4 and 2.5) rates VGS at 3.3 V.
- Package-level figures and a statement of the package and load at which the pad rings clear of VIL and VIH. They wait for the package runs and the proof (skid-pad architecture, section 9.3).
- An isolated p-well for M2P (section 4.1).
- Whole iovdd and iovss rails. The two iovss rails between y 7.0 and 60.0 and the two iovdd rails are open on TopMetal1 (11.28 um) and TopMetal2 (12.0 um) to pass the pad strap (section 4.3), as in skidpad_out_16ma.

4.8 Ring and strap resistance
-----------------------------

The paths of the cell are given in the following table, by the method of section 2.7 (run 11). Every stage 2 finger carries current, since no gate is tied to its source.

.. list-table::
   :header-rows: 1
   :widths: 40 15 20 25

   * - path
     - fingers
     - metal and vias
     - contacts
   * - pad pin to the NMOS drains
     - 15
     - 0.2154 ohm
     - 1050, 0.0162 ohm
   * - NMOS sources to iovss
     - 15
     - 0.1376 ohm
     - 1050, 0.0162 ohm
   * - pad pin to the PMOS drains
     - 25
     - 0.0393 ohm
     - 2350, 0.0072 ohm
   * - PMOS sources to iovdd
     - 25
     - 0.1170 ohm
     - 2350, 0.0072 ohm

In series with the devices, the pull-down path holds 0.353 ohm of metal and vias and 0.032 ohm of contacts, and the pull-up path 0.156 ohm and 0.014 ohm, somewhat less than in skidpad_out_16ma because the wider rows spread the current over more fingers. The ring resistance that one cell adds between kit pads is listed in the following table. The rails, their stitching and their openings are those of skidpad_out_16ma, and so are the added figures within 0.001 mohm.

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
     - 24.035 mohm
     - 14.800 mohm
     - 14.996 mohm

5. skidpad_in
=============

5.1 Circuit
-----------

skidpad_in is the input receiver (skid-pad architecture, section 4.7). It is non-inverting (p2c = pad), with four stages. The first is a Schmitt trigger of HV devices on iovdd, which returns to vss, not iovss, and whose NMOS devices sit in the substrate region under DigiBnd that only vss taps (skid-pad design review, finding R17). Ground bounce on iovss therefore does not reach it. The second is an HV inverter on vdd, whose gate sees the first stage's iovdd swing, and the last two are LV inverters on vdd, the second of which drives p2c. iovss is a pin of the cell and ties the substrate under the I/O rails, but no device returns to it.

The Schmitt trigger holds two NMOS (MN_A, MN_B) and two PMOS (MP_A, MP_B) in series with their gates on the pad. Its feedback devices MN_FEED and MP_FEED, both gated by the stage's output stage1, pull the middle nodes foot_n towards iovdd while stage1 is high and foot_p towards vss while it is low. A rising pad must therefore pass a higher point to turn stage1 low than a falling pad must pass to turn it high, which gives the two switching points of section 5.2. Why the first stage has hysteresis is given in section 5.5. The devices of the schematic netlist are listed in the following table. Every device whose gate can swing the full iovdd has L = 0.6 um (NMOS) or L = 0.5 um (PMOS).

.. list-table::
   :header-rows: 1
   :widths: 24 26 20 30

   * - device
     - type, L
     - width
     - drain, gate, source, body
   * - MP_A, MP_B
     - sg13_hv_pmos, 0.5 um
     - 4 um each
     - foot_p, pad, iovdd, iovdd and stage1, pad, foot_p, iovdd
   * - MN_B, MN_A
     - sg13_hv_nmos, 0.6 um
     - 5 um each
     - stage1, pad, foot_n, vss and foot_n, pad, vss, vss
   * - MP_FEED
     - sg13_hv_pmos, 0.5 um
     - 2 um
     - vss, stage1, foot_p, iovdd
   * - MN_FEED
     - sg13_hv_nmos, 0.6 um
     - 2 um
     - iovdd, stage1, foot_n, vss
   * - MHV_P, MHV_N
     - sg13_hv_pmos, 0.5 um, and sg13_hv_nmos, 0.6 um
     - 10 um in 2 fingers and 1 um
     - stage2, stage1, vdd, vdd and stage2, stage1, vss, vss
   * - MLV1_P, MLV1_N
     - sg13_lv_pmos and sg13_lv_nmos, 0.13 um
     - 2 um and 1 um
     - stage3, stage2, vdd, vdd and stage3, stage2, vss, vss
   * - MLV2_P, MLV2_N
     - sg13_lv_pmos and sg13_lv_nmos, 0.13 um
     - 6 um in 2 fingers and 3 um
     - p2c, stage3, vdd, vdd and p2c, stage3, vss, vss

MHV_P has the least overdrive of the receiver, 0.333 V at ss and -40 C with vdd at 1.08 V, and was sized there to 6 um on the schematic. On the extracted netlist the wiring of stage2 slowed its rise so far that the p2c duty cycle at 400 MHz came within 1.0 point of its 40 % bound, and MHV_P was widened to 10 um (skid-pad design review, finding R61). Its sweep and the switching points over every corner are given in Output pad device sizing, section 9.

In the layout, the receiver sits in the core band above the edge substrate band, under a DigiBnd region across the whole cell. The NMOS row stands on two P+ tie bars to vss, the first-stage PMOS lie in an N-well tied to iovdd, and MHV_P and the LV PMOS in an N-well tied to vdd, 2.82 um from the first. The pad reaches the gates of the first stage on a 2 um Metal2 strap at x 7 to 9 um, p2c runs on Metal2 from the drains of MLV2_P and MLV2_N straight up to its core pin, and iovdd reaches the core band on Metal2 under the iovss rail. A P+ tie to iovss at y 129.65 to 130.35 um ties the substrate under the I/O rails, which would float otherwise. Every rail runs whole across the cell on every layer.

5.2 Switching points
--------------------

The switching points are the locked rows in_vth_rise and in_vth_fall, the pad voltages at which p2c rises and falls through half of vdd. The DC bench benches/in_dc.sp ramps the pad from 0 V to 3.0 V and back over 1 ms each way. The rows must hold at every corner, each at -40 C and 125 C and at vddio 3.0 V and 3.6 V. The figures of run 3 on the extracted netlist are listed in the following table, with the lowest and highest value over the four points of each corner.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - figure
     - limit
     - tt
     - ss
     - ff
   * - rising point (V)
     - 0.8 to 2.0
     - 1.573 to 1.814
     - 1.593 to 1.830
     - 1.553 to 1.796
   * - falling point (V)
     - 0.8 to 2.0
     - 1.062 to 1.266
     - 1.070 to 1.266
     - 1.053 to 1.262

The rising point is at most 1.830 V (ss, -40 C, vddio 3.6 V), 0.170 V inside VIH, and the falling point at least 1.053 V (ff, -40 C, vddio 3.0 V), 0.253 V above VIL. The hysteresis is 0.474 V to 0.598 V. vddio moves both points most, by 0.21 V to 0.24 V between 3.0 V and 3.6 V, and process and temperature by less than 0.05 V. The schematic netlist gives the same points within 1 mV. The rows run ss at -40 C and 125 C only. At ss and 25 C the schematic's rising point is 1.8325 V, 2 mV above the highest row (Output pad device sizing, section 9.2).

A hand calculation from the devices' saturation currents gives 1.615 V for the rising point at tt, 25 C and vddio 3.3 V, 5.2 % below the bench, and 1.146 V for the falling point, 1.0 % below it (Output pad device sizing, section 9.4).

5.3 Pins
--------

The pins of the abstract lef/skidpad.lef are listed in the following table. The supply rails are those of section 2.2, with every rail whole across the cell on every layer, so they are not repeated.

.. list-table::
   :header-rows: 1
   :widths: 9 11 11 45 24

   * - pin
     - direction
     - domain
     - layer and location
     - description
   * - pad
     - input
     - iovdd, iovss
     - Metal2 to TopMetal2, x 5.0 to 75.0, y 0.0 to 3.0
     - pad connection
   * - p2c
     - output
     - vdd, vss
     - Metal2 x 37.985 to 41.695, y 167.0 to 180.0, with a Metal3 tab y 179.71 to 180.0
     - core signal, which follows the pad
   * - vdd, vss, iovdd, iovss
     - inout, power and ground
     - their own
     - as in section 2.2, with no opening
     - supplies

p2c sits at the centre of the core edge, where the kit's sg13g2_IOPadIn has its p2c (x 39.83 to 40.12 um). The abstract gives the pad DIRECTION INPUT, because the cell only reads it, where the kit's sg13g2_IOPadIn says INOUT.

5.4 Typical figures
-------------------

The timing of the tt Liberty of run 2 at three points is listed in the following table. The delay runs from 50 % of vddio on the pad to 50 % of vdd on p2c. A falling pad must pass 50 % of vddio and then fall on to the falling switching point, so cell_fall grows with the pad's slew.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - figure at tt
     - 0.4 ns, 15 fF
     - 1.5 ns, 15 fF
     - 4 ns, 200 fF
   * - cell_rise (ns)
     - 0.581
     - 0.811
     - 1.218
   * - cell_fall (ns)
     - 0.614
     - 1.058
     - 1.968
   * - rise_transition (ns)
     - 0.038
     - 0.038
     - 0.171
   * - fall_transition (ns)
     - 0.035
     - 0.036
     - 0.148

At 0.4 ns and 15 fF, cell_rise and cell_fall are 0.843 ns and 0.876 ns at ss, and 0.409 ns and 0.471 ns at ff. The further figures of the same library are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - figure at tt
     - value
   * - pad capacitance
     - 0.142 pF
   * - leakage with the pad low (iovdd 0.9 pW, vdd 431.5 pW)
     - 432.4 pW
   * - leakage with the pad high (iovdd 1.4 pW, vdd 346.7 pW)
     - 348.1 pW
   * - cell_leakage_power, the mean of both states
     - 390.2 pW
   * - pad max_transition
     - 4 ns
   * - p2c max_capacitance
     - 0.2 pF
   * - p2c max_transition
     - 0.1712 ns

The pad capacitance holds about 0.1 pF of pad wiring, most of it to iovss, and the gates of the first stage. The kit's sg13g2_IOPadIn states 0.221 pF for its pad and 0.814 pF for the max_capacitance of p2c in its typical Liberty. The energies of the receiver's edges and the way they are measured are given in Output pad characterisation, sections 2 and 5.7.

5.5 Speed and ring-back, beside the kit's input pad
---------------------------------------------------

The receiver bench (run 14, Input receiver bench report) drives the pad from an ideal source through 50 ohm and 7 nH, with 10 fF on p2c, and runs the same decks on skidpad_in, on skidpad_in_plain and on the kit's sg13g2_IOPadIn. skidpad_in_plain is a study variant of skidpad_in with a plain HV inverter on iovdd (PMOS 6 um, NMOS 5 um) as its first stage and MHV_P at 6 um, drawn only as a netlist. The kit cell runs from its SPICE netlist with the diode-model workaround of "skidpad_out_16ma against sg13g2_IOPadOut16mA", section 4. skidpad_in runs from its extracted netlist, skidpad_in_plain from its netlist alone.

The switching points of the three receivers, with the pad ramped slowly at each corner's own temperature and vddio, are listed in the following table. The kit cell's first stage is an HV inverter on vdd, so it switches near half of vdd, below VIL (0.8 V) at every corner. A pad level of 0.7 V, which a compliant receiver must read as low, reads as high on it.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - receiver, p2c rises / falls at (V)
     - tt
     - ss
     - ff
   * - skidpad_in
     - 1.702 / 1.157
     - 1.591 / 1.089
     - 1.790 / 1.221
   * - skidpad_in_plain
     - 1.435 / 1.434
     - 1.355 / 1.354
     - 1.516 / 1.516
   * - sg13g2_IOPadIn
     - 0.589 / 0.588
     - 0.561 / 0.560
     - 0.614 / 0.614

The speed bench steps the toggle rate through 50, 100, 200 and 400 MHz with source edges of 10 % of the period. A rate passes when every pad edge gives exactly one p2c edge of the right sense and the p2c duty cycle lies within 40 % to 60 % in every period. The kit's own input performance report runs sg13g2_IOPadIn at its SLOW_ROOM point (ss devices, vdd 1.08 V, iovdd 2.97 V, 25 C) with edges of 10 % and 20 % of the period, and states that it works at 200 MHz with a duty ratio that depends on the pad's edge times. That point is run as well. The highest passing rate and the duty cycle there are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 22 20 20 19 19

   * - receiver
     - tt, 10 %
     - ss, 10 %
     - SLOW_ROOM, 10 %
     - SLOW_ROOM, 20 %
   * - skidpad_in
     - above 400 MHz, 51.0 %
     - above 400 MHz, 51.9 %
     - above 400 MHz, 47.9 %
     - above 400 MHz, 47.5 %
   * - skidpad_in_plain
     - above 400 MHz, 45.1 %
     - above 400 MHz, 41.7 %
     - 200 MHz, 44.7 %
     - 200 MHz, 45.6 %
   * - sg13g2_IOPadIn
     - 100 MHz, 58.0 %
     - 100 MHz, 58.8 %
     - 50 MHz, 58.0 %
     - fails at 50 MHz (64.2 %)

No receiver missed an edge or gave an extra one at any rate, so every failure is one of duty cycle. At SLOW_ROOM and 200 MHz the kit cell follows every edge with a duty cycle of 65.0 % (10 % edges) and 70.3 % (20 % edges), which agrees with its report, but lies outside 40 % to 60 %. Its low switching point turns p2c high early on a rising pad and low late on a falling one. skidpad_in keeps its duty cycle between 47.5 % and 52.0 % at every rate and corner run, with MHV_P at 10 um. With MHV_P at 6 um it fell to 41.0 % at SLOW_ROOM and 400 MHz (finding R61).

The ring-back bench gives the pad a damped LC step that rings back after the edge, and sweeps the level of the ring-back after a fall from 0.8 V up to 1.8 V and after a rise from 2.6 V down to 1.6 V, in 0.1 V steps refined to 0.01 V. The level at which p2c first shows a second edge after a fall is listed in the following table. No receiver gives a second edge after a rise down to 1.6 V at any corner.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - receiver, first second edge after a fall
     - tt
     - ss
     - ff
   * - skidpad_in
     - 1.75 V
     - 1.66 V
     - none up to 1.80 V
   * - skidpad_in_plain
     - 1.48 V
     - 1.42 V
     - 1.55 V
   * - sg13g2_IOPadIn
     - 0.80 V, the first level swept
     - 0.80 V, the first level swept
     - 0.80 V, the first level swept

Behind a package and 50 pF, skidpad_out_16ma rings back after a fall to 1.16 V with four pads at 35 nH and tt, to 1.38 V with one pad at 35 nH and ff, and to 1.45 V at most, with four pads at 35 nH and ff (Compensated output pad behind a package, sections 4.1 and 4.2). skidpad_in stays clean at all of these levels, with its first second edge 0.59 V above the first at tt and more than 0.35 V above the highest at ff. skidpad_in_plain stays clean too, but its first second edge lies only 0.10 V above the highest level at ff, and at ss (1.42 V) below it, although the package run has no ss case. The first stage therefore has hysteresis. It costs no speed. skidpad_in_plain keeps MHV_P at 6 um, and on the schematic, with MHV_P at 6 um in both, skidpad_in gave a duty cycle of 44.0 % at SLOW_ROOM and 400 MHz where skidpad_in_plain gives 38.6 % (Input receiver bench report, section 7). The kit's sg13g2_IOPadIn gives a second edge at every ring-back level swept.

5.6 Area and views
------------------

The cell is 80 um by 180 um, an area of 14400 um2, which the Liberty area and the LEF size state alike (liberty check of run 3). The sign-off reports the layout's extent as area_um2 = 14623.2 in run 3, with the frame's N-well band 0.62 um beyond each side edge. The views of the cell are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - view
     - file
     - name
   * - Liberty
     - lib/skidpad_tt.lib, lib/skidpad_ss.lib, lib/skidpad_ff.lib
     - cell skidpad_in in libraries skidpad_tt, skidpad_ss and skidpad_ff
   * - LEF
     - lef/skidpad.lef
     - macro skidpad_in, CLASS PAD INPUT, SITE sg13g2_ioSite
   * - Verilog
     - verilog/skidpad.v
     - module skidpad_in, delays 0.8107 ns (rise) and 1.0581 ns (fall), at 1.5 ns and 15 fF

In the routing trial of run 13, OpenROAD placed the abstract beside the kit's sg13g2_IOPadIn, reached p2c on its Metal3 tab at the top edge and routed a net across both pads with no violation in its detailed-routing check, and it laid no wire inside the cell below the core-edge band. The OpenSTA test (``tclsh tests/sta.test``) times a path from a pad input port through skidpad_in to a kit flip-flop.

5.7 Not in this release
-----------------------

The cell does not have the following in this release.

- ESD protection and pad clamp diodes. The pad reaches only gates, and nothing limits it to the rails. A pad that rings past the rails puts its excursion across the first stage's gate oxide. Behind 35 nH and 50 pF with four pads, skidpad_out_16ma undershoots to -1.64 V at tt and -1.92 V at ff (Compensated output pad behind a package, section 4.3), which puts 4.9 V and 5.5 V between the gate and the source of MP_A, while the SG13G2 Process Specification (section 2.5) rates VGS at 3.3 V. The device-voltage bench is not built (skid-pad design review, finding R58).
- A driver. The cell has no c2p and no c2p_en pin.
- A quiet-receiver run in the four-pad bench, which comes with the proof. Behind a skidpad_out_16ma held low beside switching skidpad_out_16ma the case already fails (section 2.6). The cause is the quiet pad's line, and the receiver's supply is not involved (open row ``cases:receiver_ground_bounce``).

6. Runs
=======

Every figure of this datasheet comes from one of the runs in the following table. Runs 1 to 4 ran on commit 0a7ed95, run 5 on commit 131f473, run 6 on commit 0713832 and run 7 on commit 48ea4b6, each from the project's root, with ngspice 45 and PDK=ihp-sg13g2, on a machine with 8 cores. The rails were stitched along their whole overlap in commit cb9810a, after runs 1 to 4. The extracted netlists of both cells came out of that change byte for byte the same, so the figures of runs 1 to 4 hold for the committed layout, and ``make test`` repeats run 3 on every commit. Runs 1 to 3 ran again on commit b19bdde with all three cells, as ``make test`` in a fresh clone (skid-pad CI run times, section 1), and runs 8 to 10 ran on the same commit. Since commit 0a7ed95 the committed views have only gained skidpad_out_comp, so the figures of the standard cells are those of either run. Run 11 ran on commit a519e15, whose layout of skidpad_out_comp is that of commit b19bdde, and run 12 on commit cdec01d. Runs 1 to 3 ran again on commit 85c044c with all four cells, run 13 on commit 3de8527, whose abstract of skidpad_in is that of commit 85c044c, and run 14 on commit 85c044c. Since commit b19bdde the committed views of the output cells have gained only the voltage groups and templates that skidpad_in brought, so the figures of the output cells are those of either run.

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
     - ``tclsh char/characterise.tcl -workers 4 -cells "skidpad_out_16ma skidpad_out_8ma"``, then ``tclsh char/write_liberty.tcl``, ``tclsh char/write_verilog.tcl`` and ``tclsh char/check_hand.tcl -parts 1``; on commit b19bdde ``tclsh flow/flow.tcl char``, which runs the same scripts on all three cells
     - Liberty and Verilog figures of sections 2.4, 2.5, 3.4, 3.5, 4.5 and 4.6, and the hand check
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
   * - 8
     - ``tclsh flow/flow.tcl netlist skidpad_out_comp``, then ``layout``, ``lef`` and ``extract`` of the same cell
     - schematic and extracted netlists of skidpad_out_comp, its device sizes and bodies, and the abstract's pins
   * - 9
     - ``make gates``, which runs ``tclsh benches/gates/gates.tcl`` and then ``tclsh benches/gates/hand.tcl``
     - gate nodes, residual drive, thresholds and the hand estimate of section 4.2
   * - 10
     - ``tclsh studies/sizing/run_sizing.tcl skidpad_out_comp stage2``
     - stage 2 currents of skidpad_out_comp at ss and ff
   * - 11
     - ``tclsh char/resistance.tcl skidpad_out_comp``
     - strap, contact and ring resistance of section 4.8
   * - 12
     - ``tclsh flow/route_trial.tcl -cell skidpad_out_comp -work build/route_trial_comp``
     - the routing trial of section 4.6
   * - 13
     - ``tclsh flow/route_trial.tcl -cell skidpad_in -work build/route_trial_in``
     - the routing trial of section 5.6
   * - 14
     - ``tclsh benches/receiver/receiver.tcl -workers 2`` (``make receiver``)
     - switching levels, toggle rates and ring-back levels of section 5.5

Run 2 made 96 ngspice runs on 4 workers in 62.5 s on commit 0a7ed95, 144 runs for three cells on 8 workers in 119.0 s on commit b19bdde, and 198 runs for four cells on 8 workers in 123.5 s on the code of commit 85c044c. The Liberty files and Verilog models that it wrote are identical to the committed lib/skidpad_tt.lib, lib/skidpad_ss.lib, lib/skidpad_ff.lib and verilog/skidpad.v, so the committed views carry the figures of this datasheet. Every row of the hand check passed for all four cells at every corner (Output pad characterisation, section 5).

Run 3 ended with SIGNOFF OPEN on every commit. lock, original, lef, rebuilt, liberty, pex, lvs, arcs, logic, drc and faults passed, and the spec rows of every built cell were met. On commit b19bdde the faults check caught all five planted faults: the two metal-option faults, the cut gates of M2 and M2P (comp_m2_gate_cut and comp_m2p_gate_cut, each failing lvs of skidpad_out_comp) and the moved level-up body (levelup_body_iovss, which the package bench's body check refuses). On commit 85c044c it also caught in_first_stage_iovss, which returns the receiver's first-stage NMOS source to iovss and fails lvs of skidpad_in. The open items are the locked rows of cells not built yet, which stand in signoff/pending. The library as a whole is therefore not signed off. abutment and routed do not apply, because no cell is a row cell, and goals does not apply, because no goal has a bound. The drc check ran without the antenna rules, and without the density rules, which it runs only on cells marked for density. pex extracted no wire resistance, because the configuration sets no parasitics = "rc" for these cells.

The project's own QA decks (the frame, latch-up and strap-width decks), the ff peak-current bench, the device-voltage bench and the package proof are not built, and each stands as an open row in signoff/pending. The first run behind a package has its own report (Compensated output pad behind a package), and it is not the proof. The OpenSTA test of the tt Liberty (``tclsh tests/sta.test``, nine tests passed on commit 85c044c) places all three output pads behind one kit flip-flop and skidpad_in before a second one.
