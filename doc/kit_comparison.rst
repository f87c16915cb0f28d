..
   ==============================================================================
   kit_comparison.rst  skidpad_out_16ma beside the kit's 16 mA pad at tt
   ==============================================================================

============================================
skidpad_out_16ma against sg13g2_IOPadOut16mA
============================================

1. Design
=========

skidpad_out_16ma and the kit's sg13g2_IOPadOut16mA are both non-inverting output pads that drive the pad from c2p on iovdd. In skidpad_out_16ma one level-up stage drives stage 1, which drives the gates of both stage 2 devices, and stage 2 is sized for 16 mA at VOL = 0.4 V at the ss corner. In the kit cell each output device has its own level-up, whose output inverter drives that device's gate directly. The kit's output devices also serve as its ESD clamps, and a diode pair sits at its pad. skidpad_out_16ma has no ESD protection in this release.

This report sets the two cells side by side at tt. It is a report and not a gate, so no figure in it is held to a limit.

2. Device sizes
===============

The devices of both cells are listed in the following table, taken from the schematic of skidpad_out_16ma and from the kit's SPICE netlist. The width is the total over all fingers, and every LV device has L = 0.13 um.

.. list-table::
   :header-rows: 1
   :widths: 18 41 41

   * - block
     - skidpad_out_16ma
     - sg13g2_IOPadOut16mA
   * - output NMOS
     - sg13_hv_nmos, 156 um (12 fingers of 13 um), L 0.6 um
     - sg13_hv_nmos, 35.2 um (8 devices of 4.4 um), L 0.6 um
   * - output PMOS
     - sg13_hv_pmos, 340 um (20 fingers of 17 um), L 0.5 um
     - sg13_hv_pmos, 106.56 um (16 devices of 6.66 um), L 0.6 um
   * - gate drive
     - stage 1, one HV inverter for both gates, NMOS 21.2 um L 0.6 um, PMOS 45.6 um L 0.5 um
     - one level-up output inverter per gate, NMOS 1.9 um, PMOS 3.9 um, L 0.45 um
   * - level-up
     - one, LV inverter NMOS 1 um and PMOS 2 um, pull-downs 10 um L 0.45 um, latch PMOS 1 um L 0.5 um, buffer NMOS 4 um L 0.6 um and PMOS 8 um L 0.5 um
     - two, each with LV inverter NMOS 2.75 um and PMOS 4.75 um, pull-downs 1.9 um, latch PMOS 0.3 um, all HV at L 0.45 um
   * - pad diodes
     - none
     - dantenna to iovss and dpantenna to iovdd, each 2 of 27.78 um by 1.26 um
   * - gate antenna diodes
     - none
     - one per output gate, 0.48 um by 0.64 um

Stage 2 of skidpad_out_16ma holds 4.43 times the kit's NMOS width at the same length and 3.19 times its PMOS width at 0.5 um instead of 0.6 um.

3. Benches
==========

Every bench runs at the tt corner, with tt models, vdd = 1.2 V, vddio = 3.3 V and 25 C. c2p ramps from 0 to vdd in 125 ps (100 ps between 10 % and 90 %), rising 5 ns into the run and falling 100 ns later. The pad drives a capacitor of 15 pF or 50 pF to ground. vss and iovss are sources at 0 V.

The figures are defined as follows.

- Delay runs from 50 % of vdd on c2p to 50 % of vddio on the pad.
- Transition runs from 10 % to 90 % of vddio on the pad, which are the slew thresholds of the kit's Liberty.
- Energy per transition is the charge that vdd and iovdd deliver in the 100 ns window of the edge above their static current in the new state, times their voltage. On a rising edge the charge that the load took in the window is taken off iovdd at vddio. vss and iovss deliver no energy at 0 V. This is the edge measurement of the characterisation, defined in Output pad characterisation, section 2, with its bound of 1 % on the energy that a window leaves uncounted.
- IOL is the pad current with c2p low and the pad held at 0.4 V. IOH is the pad current with c2p high and the pad held at vddio - 0.4 V = 2.9 V.

The static currents come from a further run per netlist, which takes the operating point with c2p low and with c2p high, with the pad left to the cell. At both ends of every edge window the pad must lie within 0.5 % of vddio of its rail. A run that stops early, a failed measure or an ngspice error line fails the whole run. Every ngspice run has one thread and the options method=gear, reltol=1e-4, abstol=1e-13, vntol=1e-7 and chgtol=1e-17.

skidpad_out_16ma is simulated on the netlist that ``signoff extract`` writes, with its wiring capacitance, and also on its schematic netlist. The schematic netlist is the like-for-like partner of the kit netlist of section 4, which has no wiring.

4. Kit netlist
==============

``signoff extract`` cannot extract sg13g2_IOPadOut16mA. The configuration signoff/kit_compare.toml gives it the kit's GDS and SPICE netlist, the cell's ports, and the cell's iovss and iovdd rail pieces as joined, because the pad ring joins them. With it, the tool printed the following line.

.. code-block:: text

   FAIL  sg13g2_IOPadOut16mA: the layout does not match the schematic: the ports vss and iovss are shorted (that net is the substrate's)

Without the joined rails it also reported the iovss and iovdd labels as not connected. The kit's netlist puts the bodies of its level-up NMOS on vss and those of its output NMOS on iovss, while both sit in the one p-substrate, which Magic extracts as one net. The kit's own SPICE netlist of the sg13g2_io library therefore stands in for the extracted cell, so the kit's figures hold no wiring capacitance.

The darea and dperim cards of the kit's dantenna diode carry a transit time of 0.7 us. With them, ngspice 45 stopped every transient of the kit cell that was tried (1 pF, 15 pF and 50 pF, several option sets) with "Timestep too small" at the gate antenna diode of the output NMOS, about 1.7 ns after the rising c2p edge. The driver therefore writes a copy of the kit's diode models with the transit time of those two cards set to 0, and every deck of both cells includes that copy. The transit time only adds charge under forward bias, and in these runs the kit cell's pad stays between -5.5 mV and 3.303 V, which the driver reports for every netlist. No run with the unchanged models reached the end of an edge, so the effect of the transit time on the figures was not measured.

At 15 pF and 0.1 ns input transition, the kit's typical Liberty library (sg13g2_io_typ_1p2V_3p3V_25C) gives rising and falling delays of 3.15 ns and 2.78 ns and transitions of 3.55 ns and 3.27 ns. The stand-in gives 2.97 ns, 2.58 ns, 3.48 ns and 3.21 ns in the bench of section 3. It is 6 % to 7 % faster on delay and 2 % faster on transition.

5. Results
==========

The figures of both cells are listed in the following table. The ratio is that of the extracted skidpad_out_16ma to the kit cell.

.. list-table::
   :header-rows: 1
   :widths: 31 8 16 16 17 12

   * - figure
     - unit
     - skidpad_out_16ma, extracted
     - skidpad_out_16ma, schematic
     - sg13g2_IOPadOut16mA, kit SPICE
     - ratio
   * - delay, rising, 15 pF
     - ns
     - 1.327
     - 1.355
     - 2.970
     - 0.45
   * - transition, rising, 15 pF
     - ns
     - 0.977
     - 0.965
     - 3.475
     - 0.28
   * - delay, falling, 15 pF
     - ns
     - 1.758
     - 1.730
     - 2.583
     - 0.68
   * - transition, falling, 15 pF
     - ns
     - 0.784
     - 0.776
     - 3.210
     - 0.24
   * - delay, rising, 50 pF
     - ns
     - 2.326
     - 2.355
     - 6.740
     - 0.35
   * - transition, rising, 50 pF
     - ns
     - 3.048
     - 3.031
     - 11.271
     - 0.27
   * - delay, falling, 50 pF
     - ns
     - 2.590
     - 2.564
     - 6.266
     - 0.41
   * - transition, falling, 50 pF
     - ns
     - 2.355
     - 2.341
     - 10.400
     - 0.23
   * - energy, rising, 15 pF
     - pJ
     - 13.98
     - 13.16
     - 4.84
     - 2.89
   * - energy, falling, 15 pF
     - pJ
     - 14.68
     - 12.26
     - 7.78
     - 1.89
   * - energy, rising, 50 pF
     - pJ
     - 13.92
     - 13.09
     - 4.88
     - 2.85
   * - energy, falling, 50 pF
     - pJ
     - 14.35
     - 11.92
     - 5.59
     - 2.57
   * - IOL at 0.4 V
     - mA
     - 30.26
     - 30.26
     - 6.70
     - 4.52
   * - IOH at 2.9 V
     - mA
     - 20.78
     - 20.78
     - 5.52
     - 3.76

Nearly all the energy comes from iovdd, and vdd gives less than 0.06 pJ per edge in every case.

6. Why the figures differ
=========================

The kit's 16 mA pad sinks 6.70 mA at VOL = 0.4 V at tt, so its current name is not a VOL rating at 0.4 V. Stage 2 of skidpad_out_16ma is sized for 16 mA at 0.4 V at ss with a 15 % margin, which takes 4.43 times the kit's NMOS width, and it sinks 30.26 mA at tt. The IOL ratio of 4.52 follows that width ratio. The IOH ratio of 3.76 follows the PMOS width ratio of 3.19 together with the shorter gate.

The wider stage 2 and its tapered stage 1 make the transitions shorter than the kit's by a factor of 3.6 to 4.4 and the delays by a factor of 1.5 to 2.9. They cost 1.9 to 2.9 times the kit's energy per edge. That energy stays inside the cell, because the load's share is taken out, and it changes by less than 3 % between 15 pF and 50 pF. The kit cell's falling-edge energy does depend on the load (7.78 pJ at 15 pF against 5.59 pJ at 50 pF). Both of its output gates have drivers of the same size while its PMOS is three times as wide as its NMOS, which points to crowbar current in its output devices during a fast fall, but the gate voltages were not recorded in these runs.

The wiring of skidpad_out_16ma adds 6 % to 20 % to its energy per edge and changes its delays and transitions by at most 2.1 %.

7. Run
======

The figures of section 5 and those of the stand-in in section 4 come from one run on commit 0a7ed95 on 2026-12-20 at 01:07 UTC, made from the project's root with ngspice 45 on a machine with 8 cores, which other jobs shared at the time. It made 12 ngspice runs on 4 workers in 27.4 s, one per netlist and load for the edges and two per netlist for the pad currents and the static currents.

.. code-block:: sh

   tclsh char/kit_compare.tcl -workers 4

The driver runs ``signoff extract signoff/kit_compare.toml sg13g2_IOPadOut16mA`` itself, uses the netlist that it writes when it succeeds, and otherwise prints the tool's words and uses the kit's SPICE netlist. In this run the tool printed the line of section 4 again, so the kit's SPICE netlist stood in. The schematic and extracted netlists of skidpad_out_16ma were written beforehand on the same commit by the build commands of Output pad characterisation, section 6. The decks, logs and waveforms of the run lie under build/kit_compare/, one folder per worker, and the figures in build/kit_compare/kit_compare.results.
