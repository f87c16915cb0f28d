=======================
skid-pad design review
=======================

The plan of the library was reviewed before design work began, and a second reading of the plan and the specification followed. Each finding below names the failing case, its severity, the fix that the design took (or the reason for none) and the test, run or open row that covers it. An open row is a row of signoff/pending, which CI prints.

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
     - Four inversions, the last an LV inverter driving p2c.
     - open row ``library:cell:skidpad_in``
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

The second reading found the cases in the following table. Each holds for the plan as written.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R16
     - A bidirectional pad that is enabled when vdd is switched off keeps its c2p_en latch in the enabled state, because both pull-downs turn off and a held state is not overturned by a size imbalance. The locked power-up row starts with vdd already at 0 V, so it does not see this.
     - high
     - To be built with the bidirectional pad: a weak, always-on HV PMOS from iovdd to the c2p_en latch node that is high when disabled, and a bench that drops vdd while the pad is enabled, at both c2p values.
     - open row ``cases:bidir_vdd_off_enabled``
   * - R17
     - Ground bounce on iovss (about 1.4 V for four outputs switching through 7 nH) reaches a quiet receiver whose first inverter returns to iovss, and p2c pulses although the pad is still.
     - high
     - The level-up pull-downs and its buffer of skidpad_out_16ma return to vss, not iovss. The receiver's first inverter will return to vss too, and the four-pad proof bench will carry a quiet receiver held high and then low.
     - schematic of skidpad_levelup (checked by ``signoff`` lvs), open row ``cases:receiver_ground_bounce``
   * - R18
     - QA.ABUT.3 places only kit cells beside each cell, so two of the library's own outputs side by side can break the kit's wide-metal spacing while every check passes.
     - medium
     - The strip layout of QA.ABUT.3 will also place the library's own cells beside each other, every pair in both orientations.
     - open row ``cases:abut_own_pairs``
   * - R19
     - The strap deck shares the measured current over all stage 2 device width, so a half-drive cell's working half is checked for half its current.
     - high
     - The share s and each finger's current will count only stage 2 devices whose gate is not tied to their own source rail, with a half-drive case just below the correct width.
     - open row ``cases:strap_half_drive``
