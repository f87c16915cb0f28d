=======================
skid-pad design review
=======================

The plan of the library was reviewed before design work began, a second reading of the plan and the specification followed, and the first signed-off cell was then tried from outside as a chip integrator and a library engineer would try it. Each finding below names the failing case, its severity, the fix that the design took (or the reason for none) and the test, run or open row that covers it. An open row is a row of signoff/pending, which CI prints.

1. Findings of the plan review
==============================

The findings of the first review are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R1
     - A receiver of three inversions gives p2c as the complement of the pad.
     - high
     - Four inversions, the last an LV inverter driving p2c. skidpad_in is built so.
     - ``signoff`` logic and arcs of skidpad_in (p2c = pad)
   * - R2
     - A bidirectional decode of NAND2, NOR2 and inverter before non-inverting level-ups turns on both output devices with c2p_en low.
     - high
     - Stage 2 PMOS on only for c2p and c2p_en high, NMOS only for c2p low and c2p_en high, decoded in HV gates after the level-ups.
     - open row ``library:cell:skidpad_bidir_16ma``
   * - R3
     - The kit's cells carry well and tie strips at their side edges that the LEF does not show, so a cell built from the LEF alone fails the kit DRC beside a kit cell.
     - high
     - The frame reader takes the strips from the kit GDS, and every generator draws them at both side edges with their overhang.
     - tests/template.test (strip values), ``signoff`` drc of skidpad_out_16ma, open rows ``decks:QA.ABUT.2`` and ``decks:QA.ABUT.3``
   * - R4
     - Finger stripes counted as straps make every clean cell fail the strap rule.
     - high
     - Buses outside the stage 2 Activ are rated by the current across each cut, fingers by contact and via counts.
     - open row ``decks:STRAP``
   * - R5
     - A single NMOS pass device and an M2 in the iovdd well leave M1 of the compensated driver with most of its drive after the edge.
     - medium
     - Transmission gates for M3 and M3p, M2 in its own N-well tied to g1n, and a bench that measures g1n and g1p.
     - open row ``library:cell:skidpad_out_comp``
   * - R6
     - With iovdd up and vdd off, the bidirectional pad's latches settle by chance and may drive the pad or crowbar.
     - high
     - Decode after the level-ups, a c2p_en level-up that comes up disabled, and the locked row bidir_16ma_powerup_ipad.
     - open row ``skidpad:spec:bidir_16ma_powerup_ipad``
   * - R7
     - At ff the pad rings beyond the 3.3 V rating of the thick-oxide gates, which ``signoff`` does not check.
     - high
     - A device-voltage bench on the extracted netlists that reports every excess as unmet.
     - open row ``proof:device_voltage``
   * - R8
     - Views written in place make a rebuilt comparison compare a file with itself, and a committed peak current is never renewed.
     - high
     - Every step writes under build/, committed views are copied by ``make views``, and ``[[rebuilt]]`` compares them with fresh builds.
     - ``signoff`` rebuilt of template/padframe.tcl and lef/skidpad.lef in every CI run; peak current: open row ``proof:peak_current``
   * - R9
     - The level-up has least overdrive at ss, 1.08 V and -40 C against the strongest latch PMOS at 3.6 V, and no corner combines slow devices with cold.
     - medium
     - Level-up sized at ss, -40 C and vddio 3.6 V, and the locked delay row holds at temp -40 and 125 and vddio 3.0 and 3.6 at every corner.
     - ``signoff`` spec row out_16ma_levelup_delay in every CI run
   * - R10
     - A toggle-rate search that counts edges loosely passes a pad that has stopped switching the next input.
     - medium
     - Edges matched one to one, the search stops at the first failure, a failure at the lowest rate fails the measurement.
     - open row ``proof:toggle_rate``
   * - R11
     - The iovdd rail cell must carry about 360 mA past iovss rails that fill Metal3 and above.
     - high
     - Rails must be whole only within 4.0 um of each side edge, so a cell may open TopMetal1 or TopMetal2 inside to pass a pad strap.
     - open row ``library:cell:skidpad_iovdd``
   * - R12
     - The same as R4, from the budget side.
     - high
     - As R4.
     - open row ``decks:STRAP``
   * - R13
     - One abutment strip per pair of cells overruns the CI budget.
     - high
     - One strip layout per library and one kit DRC run, with the full kit QA outside CI as ``make qa-kit``.
     - open rows ``decks:QA.ABUT.3`` and ``qa:kit``
   * - R14
     - The strap deck had no peak current for the kit's cells.
     - high
     - ``make qa-kit`` runs the kit's driver cells through the ff peak-current bench and commits their currents.
     - open row ``qa:kit``
   * - R15
     - The ff corner puts 3.6 V on every full-swing thick-oxide gate, 9 % above its rating.
     - medium
     - Stated in the datasheet and measured by the device-voltage bench.
     - open row ``proof:device_voltage``

2. Findings of the second reading
=================================

The second reading found the cases in the following table. Each was run on a stand-in circuit or layout, as described with its figures in the review case stand-ins (studies/cases/README.rst, runs of 2026-12-19), and each held for the plan as written.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R16
     - A bidirectional pad that is enabled when vdd is switched off keeps its c2p_en latch enabled. On a level-up of the drawn sizes the latch node stays below 0.2 V after 100 us at tt and 125 C, and at ss, -40 C and 3.6 V the output is still 2.9 V after 100 s. The locked power-up row starts with vdd at 0 V, so no row sees this.
     - high
     - To be built with the bidirectional pad: a weak always-on HV PMOS (0.3 um by 5 um in the stand-in) from iovdd to the c2p_en latch node that is high when disabled, which released the stand-in as vdd fell through 0.6 to 0.8 V, and an own specification row with a bench that drops vdd while the pad is enabled, at both c2p values.
     - open row ``cases:bidir_vdd_off_enabled``
   * - R17
     - With the receiver's first inverter returning to iovss, a triangle bounce of 1.4 V on iovss pulls p2c fully low for 1.2 ns (tt) to 1.5 ns (ss, -40 C) while the pad is held high, and 0.9 V is enough at tt.
     - high
     - The level-up of skidpad_out_16ma returns its pull-downs and buffer to vss, with their substrate under DigiBnd tied to vss. The receiver's first inverter will return to vss, which kept p2c still at every corner of the stand-in, and its NMOS must sit in vss-tied substrate, because in iovss-tied substrate its source junction is forward biased during the bounce. The four-pad proof will carry a quiet receiver held high and then low.
     - schematic of skidpad_levelup (``signoff`` lvs of skidpad_out_16ma), ``signoff`` lvs of skidpad_in, whose first stage returns to vss in substrate under DigiBnd, the fault in_first_stage_iovss, open row ``cases:receiver_ground_bounce``
   * - R18
     - Two wide Metal2 buses 0.22 um apart across an abutment break M2.e and M2.f, and the kit's KLayout deck, and so ``signoff`` drc, reports nothing, because it checks each metal against its own wide part with shielding on. Placing the library's own cells side by side in the QA.ABUT.3 strip therefore does not catch the case by itself.
     - high
     - The own check decks/wide_space.drc repeats the width-dependent spacing rules without shielding and runs on every cell in CI. The QA.ABUT.3 strip will place the library's own cells beside each other and run it too.
     - tests/wide_space.test, the wide-space step of ``make test``, open rows ``decks:kit_wide_space`` and ``cases:abut_own_pairs``
   * - R19
     - The strap rule shares the measured current over all stage 2 width, so in a half-drive cell the working half's Metal2 bus is checked for 12.5 um where it carries 50 mA and needs 25 um, and each working finger for half its contacts and vias.
     - high
     - The share s and each finger's current will count only stage 2 devices whose gate is not tied to their own source rail, with a half-drive case just below the correct width. The drawn buses of skidpad_out_8ma are those of the full-drive cell, so the layout is not affected.
     - open row ``cases:strap_half_drive``

3. Findings while building the first cell
=========================================

The following findings came up while the frame reader and the first layout were built. They concern the plan or the kit, not the drawn cell.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R20
     - Magic joins every substrate tap into one node, so vss and iovss, which both tap the substrate, would be shorted in extraction and LVS would fail.
     - high
     - The core region (level-up and the core-side strips) is drawn under the kit's DigiBnd layer, which Magic extracts as a substrate of its own, tapped only by vss. The rest is tapped only by iovss.
     - ``signoff`` lvs of skidpad_out_16ma
   * - R21
     - sg13g2_Filler2000 differs from sg13g2_IOPadOut16mA at the side edges (the substrate band is split in three, its Activ stops 0.25 um short of the edge, there is no tie at y 157), so the frame values hold for the signal pad only.
     - low
     - The frame is read from sg13g2_IOPadOut16mA, and the reader lists the filler's differences in the committed frame.
     - tests/template.test
   * - R22
     - The kit's c2p strap of sg13g2_IOPadOut16mA is centred at x 40.0, which is on neither the Metal2 nor the Metal3 track grid, and sg13g2_IOPadIOVss has Metal2 reaching its left edge, so QA.PITCH.2 and QA.ABUT.2 as written will flag kit cells.
     - low
     - None in the cells, because the rules are stated for any library. The kit QA report will list these as the kit's misses. The c2p strap of skidpad_out_16ma is centred at x 39.84, on the Metal2 grid.
     - open rows ``decks:QA.PITCH.2``, ``decks:QA.ABUT.2`` and ``qa:kit``
   * - R23
     - The kit's antenna diode cards carry a transit time of 0.7 us, and ngspice 45 stops every transient of sg13g2_IOPadOut16mA with "Timestep too small" at the output NMOS gate diode. The planned ff peak-current bench on the kit's driver cells will meet the same stop.
     - medium
     - The kit comparison simulates a copy of the diode models with that transit time set to 0, which adds charge only under forward bias, while the kit cell's pad stays between -5.5 mV and 3.303 V. No run with the unchanged models reached the end of an edge, so the effect on the figures is not measured. The kit QA run will need the same, stated in its report.
     - doc/kit_comparison.rst, open row ``qa:kit``
   * - R24
     - The kit's level-up uses thick-oxide devices of L 0.45 um on gates that see the full iovdd swing, shorter than the 0.5 um and 0.6 um that the plan requires of the library's own cells for a 3.3 V gate.
     - low
     - None in the library's cells, which keep the plan's lengths. The kit QA report will state it.
     - open row ``qa:kit``

4. Findings of the review of the first landing
==============================================

The first landed cell, skidpad_out_16ma, was tried in OpenSTA with the kit's standard cells, in an OpenROAD pad ring beside kit pads, behind package inductance against the kit's 16 mA pad, and by changing the project's own measurement code to see which test failed. The findings and their repairs are listed in the following table. R25 to R28 concern the views, R29 to R33 the characterisation and its tests, and R34 to R36 the records.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R25
     - OpenSTA with a kit flip-flop driving c2p and 50 pF on the pad reports a max-slew violation on the pad pin, because the library's default_max_transition of 1.6 ns lies below the pad's own slew near 40 pF while max_capacitance allows 100 pF.
     - high
     - The pad pin carries max_capacitance, the largest load of its tables, and max_transition, the slowest entry of its transition tables rounded up in the fourth digit, per cell and corner.
     - tests/sta.test (no violation at 50 and 100 pF, both at 100.5 pF, the slew violation with the old limits), tests/liberty.test (transition-1 to transition-3, capacitance-3)
   * - R26
     - The Liberty pad pin of an output-only pad was inout with a function and no three_state, and the abstract stated it INOUT.
     - medium
     - The pad pin is an output in Liberty and Verilog, and the abstract takes its direction from the cell class (OUTPUT for PAD OUTPUT). The kit's own abstract states INOUT where its Liberty states output, and ``signoff`` refuses that disagreement in the project's views.
     - ``signoff`` liberty (pins agree with the abstract) at every corner, tests/write_lef.test (direction by class), tests/liberty.test (write-3)
   * - R27
     - The abstract left Metal1 and Metal2 open near the side edges and above y 167, had no Via1 and Via2 obstruction, and obstructed the c2p Metal3 tab, the only place where a router reaches c2p on Metal3.
     - high
     - The abstract takes the kit pads' obstructions: Metal1, Via1, Metal2 and Via2 over the whole cell, Metal3 to TopMetal1 from side edge to side edge below the 2.0 um core-edge band, TopMetal2 over the height of its metal. The writer checks pin access on what it writes and refuses a side-edge opening below the band or an obstruction over a core-side pin's tab. The abstract is read from the GDS without Magic, which took the step from about 17 s to 0.3 s per cell.
     - tests/write_lef.test (openings at each side edge, cover 5 nm short of the band, an obstruction over and into the c2p tab, the kit's 22 abstracts pass), the routing trial flow/route_trial.tcl (c2p reached on the Metal3 tab, no wire below the band)
   * - R28
     - The iovdd and iovss rails of the signal pad are cut on TopMetal1 (x 34.36 to 45.64) and TopMetal2 (x 34 to 46) to pass the pad strap, where the kit's signal pads keep every rail whole.
     - medium
     - None in the cell, because the pad connection cannot pass under the rails: about 100 mA would cross the PMOS row on Metal1 and Metal2, where about 67 of the 80 um are taken. The ring resistance that one pad adds against a kit pad is measured for each rail and stated in the datasheet.
     - char/resistance.tcl and tests/resistance.test (the kit pad's rails against length over width times sheet resistance), datasheet sections on ring and strap resistance
   * - R29
     - Taking the load's C·V² off the falling instead of the rising edge passed the unit tests, the hand check and the ``signoff`` arcs check, which judges only rise plus fall.
     - high
     - The hand check compares the energy of each edge and supply with an estimate from the netlist's gate, junction and wiring capacitance, and the characterisation refuses an edge on which the supplies together deliver less than nothing. The negative vdd figure of the rising edge (about -0.0037 pJ at tt) is the charge that the c2p wiring to vdd and the channel of the level-up's LV PMOS return to vdd, less what vdd spends on coupling to pre and x1_inb. The hand estimate gives -0.0034 pJ.
     - tests/char.test (hand-8, the load's energy taken off the wrong edge fails both iovdd rows), the hand check in every ``make char``
   * - R30
     - The edge figures, the settle check and the check that the pad follows c2p had no unit test, and the characterisation and the kit comparison measured an edge twice with different energy formulas and settle checks.
     - medium
     - One edge measurement in char/measure.tcl serves both, with one energy formula (the load's C·vddio² off iovdd on the rising edge) and one settle check.
     - tests/measure.test (synthetic waveforms, both edge orders, a case just past each limit, garbled and missing input, interpolation and the charge tail)
   * - R31
     - The hand check's exit path could be disabled without a failing test, its ln2 row had no upper bound, and its IOL was a constant.
     - medium
     - Every row is bounded on both sides, the delay row uses the equivalent resistance three quarters of vddio over the stage 2 current, and IOL and IOH come from the cell's description and are forced into the pad in a run of their own, whose levels must match the DC bench.
     - tests/char.test (hand-5, each row fails doubled and halved; hand-6 and hand-7; the script run as a process on a doubled case exits non-zero)
   * - R32
     - The characterisation named one cell in its code (cell, ports, bench, area, current).
     - medium
     - Each cell is described once in char/cells.tcl, and ``make char`` characterises every cell of the sign-off configuration into one Liberty per corner. skidpad_out_8ma needed a description and no new code.
     - tests/char.test (describe-1 to describe-8), ``signoff`` liberty, logic and arcs of skidpad_out_16ma and skidpad_out_8ma
   * - R33
     - Test gaps: the pick of the larger pin capacitance was tested in one order, the Liberty reader had no truncated or garbled case, 28 of the 41 failure branches of the frame reader could be turned into notes without a failing test, and the wide-space deck had no case for its inductor exclusion or corner-to-corner space and stepped its limits by two grid steps.
     - medium
     - The cases were added.
     - tests/liberty.test (capacitance-1 and capacitance-2), tests/char.test and tests/liberty.test (reader cases), tests/template.test, tests/wide_space.test
   * - R34
     - Figures in the sizing, characterisation and kit comparison reports came from runs that were never committed, two reports named an ignored working configuration, and the run times were taken on a commit before the worker pool changed.
     - medium
     - The sizing figures come from studies/sizing/run_sizing.tcl and ``signoff sim`` on the committed configuration. The gate-current figure of the characterisation report is taken from the sign-off's own leakage line, and the two hand-run figures of the kit comparison were dropped. The run times were taken again.
     - tests/sizing.test, the runs sections of each report
   * - R35
     - The open row of the kit pad's extraction left out that, with the substrate split, the kit's layout still differs from its own netlist in the gate antenna diodes, and the open row of the datasheet named a file that did not exist.
     - low
     - The row states the diode areas from studies/kit_extract/run_split.tcl (dantenna 0.6084 against 0.3072 um², dpantenna 0.2304 against 0.3072 um²). The datasheet exists and its row is gone.
     - open row ``qa:kit_extract``
   * - R36
     - The extracted netlist holds no wire resistance, though the pad's straps carry about 100 mA at ff. Magic's resistance extraction joins the level-up's LV NMOS body to iovss across the DigiBnd split, and with that body on iovss its junction clamps iovss to vss and hides the ground bounce.
     - medium
     - parasitics stays "c" on both output cells, and an open row records what the tool printed. The smallest own check stands in: the resistance from the pad pin to the stage 2 drains and from the stage 2 sources to their rails, computed from the drawn metal and the kit's sheet and via resistances, stated in the datasheet for the package runs.
     - open row ``pex:parasitics_rc``, char/resistance.tcl and tests/resistance.test

5. Findings while building the half-drive cell
==============================================

The following findings came up while skidpad_out_8ma and the repairs above were built.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R37
     - The metal option changed Metal1, Via1 and Metal2 between the full and the half drive, so the two cells were not one layout with a metal option.
     - medium
     - Both cells carry the same Via1 and Metal2 landings on the half B gate pads and on the guard rings, and only a Metal2 piece differs (to the pre channel for full drive, to the ring landing for half drive). The project's metal-option check compares the two GDS on every layer.
     - tests/metal_option.test (a 5 nm Activ shift caught, a Metal2 change allowed, a change above the option layer caught, missing or garbled GDS fail), the metal-option step of ``make test``, the faults half_strap_full and out_16ma_half
   * - R38
     - The plan's pin-access rule asks for cover only below the core-edge band, and the wire of the review's router run entered at local y 179.6, inside the band, so an abstract with Metal2 open there would pass the rule.
     - low
     - The abstract obstructs Metal1 to Via2 up to the top edge as the kit does. The rule stays as the plan states it, and the frame deck that will carry it comes with its own issue.
     - open row ``decks:QA.PIN.3``
   * - R39
     - The rail layers of the output pads were joined only in 4 um via blocks, so beside the TopMetal openings the ring current crowded through the nearest block, and one pad added 16.1 mohm (iovss) and 21.9 mohm (iovdd) to a ring of kit pads, against 8.1 and 9.2 mohm for a whole kit pad.
     - medium
     - The rails are stitched along their whole overlap on every via level from Via3 to TopVia2, 1.0 um short of each side edge and 2.5 um clear of the openings on TopVia1 and TopVia2, which lowered the added figures to 11.2 and 15.0 mohm. The rest comes from the openings themselves. The extracted netlists did not change.
     - char/resistance.tcl (datasheet, section 2.7), ``signoff`` drc of both cells, the wide-space and metal-option steps of ``make test``

6. Findings while building the compensated driver
=================================================

The following findings came up while skidpad_out_comp was drawn, characterised and compared behind a package.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R40
     - With M2 and M2P 4 um wide, g1n was still at 1.36 V 3 ns after the pad fell, where M1 drives slightly more than MNINV, and g1p stayed more than 1.1 V below iovdd for 10 ns after a rise, so the compensation acted well after the edge.
     - medium
     - M2 and M2P are 16 um wide in four fingers. The edges at 50 pF became 12 % (fall) and 16 % (rise) slower at tt, and the 50 % delays changed by less than 0.02 ns.
     - studies/comp_edges/run_edges.tcl (Output pad device sizing, section 7), ``make gates`` (datasheet, section 4.2)
   * - R41
     - After a rise M2P charges g1p below threshold, and at ff, 0.2 ns and 100 pF the supplies still left 0.277 pJ uncounted when the rising window closed, more than 1 % of the edge's 25.1 pJ, so the characterisation stopped.
     - medium
     - A cell description may set its own fixed part of the edge window. skidpad_out_comp takes 20 ns instead of 10 ns, and its largest tail fell to 0.027 %. The tail limit is unchanged.
     - tests/char.test (describe-4 refuses a zero or garbled settle_ns, describe-10 checks the window), ``make char``
   * - R42
     - The hand estimates took the slope from the stage 2 currents at DC, where M2P has already raised g1p at half the pad swing, and moved every described net fully between the rails, while g1n and g1p rest between them. Six rows of skidpad_out_comp failed (cell_rise slope ratio 0.81, vdd rise energy ratio 1.76), and the iovdd rise energy passed only at 0.72 against a bound of 0.714.
     - medium
     - The description lists the nets that follow pre during an edge, and the stage 2 runs join them to pre. The leakage runs record the rest level of every described net, and the energy estimate adds a second phase in which each net relaxes from its driven rail to its rest level. The bounds are unchanged, and the rows of the standard cells print as before.
     - tests/char.test (follow key, rest levels, two-phase motion in both orders), the hand check of ``make char`` (Output pad characterisation, section 5.6)
   * - R43
     - The ngspice log reader did not fail on an ``Error:`` line, because ``\b`` in a Tcl expression is a backspace and not a word boundary, so a run that printed an error and still wrote figures would have been read.
     - medium
     - The reader uses ``\y``, and a bare error line fails too.
     - tests/measure.test (log-6), tests/package.test
   * - R44
     - The extracted netlist holds no junction between M2's N-well on g1n (x 59.0 to 65.2 um, y 128.9 to 136.1 um, about 45 um²) and the iovss substrate, so the benches miss that capacitance on g1n and the diode that would conduct if g1n fell more than a junction drop below iovss.
     - low
     - None in this cell. The devices on g1n (M2, M3_N and M3_P) conduct only toward iovss or pre, which stay within the rails, and the well's capacitance is small beside the gate oxide of M1 (156 um by 0.6 um) that g1n carries.
     - no test; the gate bench (``make gates``) runs without the junction
   * - R45
     - The OpenSTA test placed skidpad_out_16ma only, so the views of the other pads were not tried in a timer.
     - low
     - One kit flip-flop drives all three output pads. The test checks for no violation at 50 and 100 pF, the slew violation of every pad with the old limits, and both limits of every pad just past 100 pF.
     - tests/sta.test
   * - R46
     - No locked row bounds the level-up delay of skidpad_out_comp, although its stage 1 loads the level-up buffer with 84 um of gate against 66.8 um in skidpad_out_16ma.
     - low
     - None here: the locked rows are the specification's. The sizing run gives the delay at the sizing point, 1.041 ns against 1.002 ns for skidpad_out_16ma.
     - ``tclsh studies/sizing/run_sizing.tcl skidpad_out_comp`` (Output pad device sizing, section 7)
   * - R47
     - The package runs have no decoupling on the die between iovdd and iovss beyond the cells' own 0.64 pF of wiring, so with four standard pads behind 35 nH and 50 pF the die's iovss swings to -4.43 V (tt) and -5.96 V (ff) against board ground.
     - high
     - None in the first run, which states its set-up and calls those excursions figures of the set-up only. The proof must state the die's decoupling before it is built.
     - open row ``proof:four_pad``, ``make package`` (Compensated output pad behind a package, section 4.3)
   * - R48
     - Behind a package skidpad_out_16ma rings back past VIL after a fall in three of the eight four-pad cases (up to 1.45 V at ff, 35 nH, 50 pF) and in three of the eight one-pad cases, so a compliant receiver can see a second edge.
     - high
     - The compensated driver rings back to at most 0.63 V after a fall and stays above 2.90 V after a rise in every case, with delays within 0.3 ns of skidpad_out_16ma's but one. The datasheet gives no package at which a driver is clean until the proof is built.
     - ``make package`` (Compensated output pad behind a package, sections 4.1 and 4.2), open rows ``proof:four_pad`` and ``proof:toggle_rate``
   * - R49
     - The body check adds up the gate width of each device model per body net, because extracted devices cannot be paired with the schematic's. Equal widths of one model swapped between two body nets cancel, and bodies on two different inner nets that are not the device's own terminals count alike.
     - low
     - None. LVS of each cell compares the bodies of the layout device by device, and the body check guards only what happens to the netlist after extraction.
     - tests/package.test, the fault levelup_body_iovss
   * - R50
     - The edge measurement's linear interpolation divided as integers when its times and values were whole numbers, so a sample between whole-number points came out truncated. ngspice output never has whole-number times, so no figure changed.
     - low
     - The interpolation divides in floating point.
     - tests/measure.test (sample-5)
   * - R51
     - M2's N-well on g1n and the other devices of the gate control block sit in the core band beside stage 1, not inside the stage 2 band, so the stage 2 guard rings do not enclose them.
     - low
     - None. The pad net is only a gate in the control block, so plan section 5 asks no guard ring of its own there, and the double guard ring of the stage 2 NMOS block lies between the block and every output device. The stage 2 blocks have no room for a further well inside their rings. The kit's well spacing (2.0 um from the iovdd well against 1.8 um for wells on different nets) and latch-up tap rules pass in the sign-off's drc. The project's latch-up deck, which would check the double rings, is not built.
     - ``signoff`` drc of skidpad_out_comp, open rows ``decks:LU.GR.1`` to ``decks:LU.TAP.2``

7. Findings while building the input receiver
=============================================

The following findings came up while skidpad_in was designed, drawn, characterised and set beside the kit's sg13g2_IOPadIn.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R52
     - A receiver whose first stage is a plain HV inverter (skidpad_in_plain, switching at 1.355 V to 1.516 V over the corners) gives a second p2c edge after a fall that rings back to 1.42 V at ss, 1.48 V at tt and 1.55 V at ff. Behind 35 nH skidpad_out_16ma rings back to 1.45 V at ff, only 0.10 V below the plain stage's point there, and the plain stage's ss point lies below that level.
     - medium
     - The first stage is a Schmitt trigger with 0.47 V to 0.60 V of hysteresis. skidpad_in gives its first second edge at 1.75 V at tt and 1.66 V at ss, and none up to 1.80 V at ff, and it passes every toggle rate that the plain stage passes.
     - ``make receiver`` (Input receiver bench report), the locked rows in_vth_rise and in_vth_fall
   * - R53
     - The kit's sg13g2_IOPadIn switches at 0.54 V to 0.61 V, below VIL (0.8 V), because its first stage is an HV inverter on vdd. A pad at 0.7 V reads as high, every ring-back after a fall that was swept gives a second edge, and its p2c duty cycle leaves 40 % to 60 % from 200 MHz at tt.
     - high
     - None in the kit's cell, which the project does not change. skidpad_in switches inside the LVCMOS levels, and the datasheet sets the two side by side.
     - ``make receiver`` (Input receiver bench report), datasheet section 5.5
   * - R54
     - On a fast pad edge the pad's driver pushes charge through the pad's 14.8 fF of wiring to iovdd into that supply, so with MHV_P at 6 um the rising edge of skidpad_in showed -74.7 fJ on iovdd at tt, the edge's total came out below zero at ss (-18.1 fJ), and the slow tail of foot_p failed the 1 % tail bound against a total of 0.38 fJ.
     - medium
     - An input cell's supply energies are counted without the pad's wiring to vdd and iovdd, which the input's driver charges, and the hand check leaves that wiring out too. The output cells keep their core input's few fF.
     - tests/measure.test (edges-13, edges-14), tests/char.test (coupling-1 to coupling-3, energy-11, energy-12), ``tclsh char/check_hand.tcl``
   * - R55
     - The first DC bench swept the pad up and then down. The second sweep starts from a fresh operating point with the pad at 3.0 V, which the snapping first stage made ngspice reach only by its transient fallback, and the sign-off noted that a node might float.
     - low
     - The bench ramps the pad over 1 ms each way in one transient run. Its switching points agree with the sweeps within 0.5 mV.
     - ``signoff`` spec rows in_vth_rise and in_vth_fall
   * - R56
     - The first tables of skidpad_in ended at 50 fF on p2c, so its max_capacitance was 50 fF, where the kit's sg13g2_IOPadIn allows 0.814 pF and a p2c route into the core can carry 0.1 pF of wire.
     - medium
     - The p2c load axis runs to 0.2 pF, which is the max_capacitance of p2c.
     - tests/sta.test (sta-9)
   * - R57
     - With no device on iovss, the substrate under the I/O rails of skidpad_in had no tie, and ``signoff extract`` wrote an untied substrate node.
     - medium
     - A P+ tie to iovss runs under the iovss rail at y 129.65 to 130.35 um, as the output pads tie that substrate through their stage 2 rings.
     - ``signoff`` lvs of skidpad_in
   * - R58
     - skidpad_in has no pad clamp diodes, so a pad that rings past the rails puts its excursion across the gate oxide of the first stage. Behind 35 nH and 50 pF with four pads, skidpad_out_16ma undershoots to -1.64 V at tt and -1.92 V at ff, which puts 4.9 V and 5.5 V between the gate and source of MP_A, against the 3.3 V that the SG13G2 Process Specification (section 2.5) rates.
     - high
     - None in this release, which has no ESD protection or clamps (skid-pad architecture, section 3). The datasheet states it, and the device-voltage bench is not built.
     - open row ``proof:device_voltage``, datasheet section 5.7
   * - R59
     - Liberty holds one delay threshold per pin, so the hysteresis shows only as a delay that grows with the pad's slew. At tt and 2 fF cell_fall grows from 0.49 ns at a pad slew of 0.1 ns to 1.86 ns at 4 ns, because a falling pad must pass 50 % of vddio and then fall 0.49 V further.
     - low
     - The pad's max_transition is 4 ns, the top of the slew axis, so a timer flags a slower pad edge.
     - tests/sta.test (sta-8)
   * - R60
     - The hand calculation from the two devices of each edge put the falling point at 1.594 V, 37.7 % above the bench, because the NMOS stack still holds stage1 low when MP_B begins to conduct.
     - low
     - The falling point is taken where MP_B's current meets the NMOS stack's, 1.146 V, 1.0 % below the bench. The 15 % bound fails a point off by a factor of 2 or taken from the other edge, but not one device current off by a factor of 2 (Output pad device sizing, section 9.4).
     - ``tclsh studies/receiver/hand.tcl``, tests/receiver_hand.test
   * - R61
     - On the extracted netlist, 6.2 fF of wiring on stage2 (4.1 fF of it to vss) slowed its rise through MHV_P on vdd, and with MHV_P at 6 um the p2c duty cycle at the kit report's SLOW_ROOM point and 400 MHz fell to 41.0 %, 1.0 point above the 40 % bound.
     - medium
     - MHV_P is 10 um in two fingers, which gives 47.5 % at that point and 47.5 % to 52.0 % at every rate and corner of the bench, with the first stage unchanged.
     - ``make receiver`` on commits 4f6ce24 and 85c044c (Input receiver bench report)
   * - R62
     - The locked rows run ss at -40 C and 125 C only, while the highest rising point of the schematic lies at ss and 25 C (1.8325 V), 2 mV above the highest row.
     - low
     - None: the rows are the specification's, and the point is 0.17 V inside VIH.
     - ``tclsh studies/receiver/run_thresholds.tcl`` (Output pad device sizing, section 9.2)
   * - R63
     - The abstract gives the pad of skidpad_in DIRECTION INPUT, where the kit's sg13g2_IOPadIn gives INOUT.
     - low
     - None. The cell only reads its pad, the OpenROAD routing trial placed it beside the kit's input pad, and OpenSTA times the pad as an input port.
     - ``tclsh flow/route_trial.tcl -cell skidpad_in``, tests/sta.test

8. Findings after the input receiver landed
===========================================

The following finding came up after skidpad_in landed.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R64
     - At ff, 35 nH, 50 pF, a skidpad_out_16ma held low beside two to four switching ones rings past skidpad_in's switching point, and skidpad_in toggles.
     - medium
     - No limit is set; datasheet 2.6 and 5.7 state it.
     - open row ``cases:receiver_ground_bounce``
