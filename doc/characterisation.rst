..
   ==============================================================================
   characterisation.rst  Liberty characterisation of the pads
   ==============================================================================

=======================
Pad characterisation
=======================

1. Design
=========

Every cell of the sign-off configuration's library is characterised on the netlist that ``signoff extract`` writes (build/extracted/CELL.spice), with the kit's cornerMOSlv and cornerMOShv sections, at the three corners of the locked limits file. That netlist holds the wiring capacitance and no wire resistance, because the configuration does not set parasitics = "rc" for these cells. The driver reads those corners at run time. A core pin (c2p, p2c) swings 0 V to vdd and the pad swings 0 V to vddio. The input of each cell is driven by an ideal source and its output is loaded by a capacitor, with no package. An output cell is driven on c2p and loaded on its pad, and an input cell is driven on its pad and loaded on its core output.

All that the characterisation knows of a cell comes from its description in char/cells.tcl, so a new cell needs a description and no new code. ``make char`` characterises every cell of the configuration and fails on a cell that has no description. Every edge run starts from the operating point with the input low, ramps it up and later down with straight ramps, and writes the waveforms and supply currents with ``wrdata``. One edge measurement in char/measure.tcl takes the delays, slews, energies and the input charge from those files by linear interpolation, and the kit comparison uses the same measurement. Further runs per cell and corner give the leakage in each state and the currents of the output stage. An output cell also has a run of the pad levels at the rated currents and one of its DC bench, which an input cell lacks, because it has no rated pad current. The leakage run also gives the static supply currents that the edge measurement subtracts, and the level of every net of the description in each state.

The description of each cell holds the keys in the following table.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - key
     - skidpad_out_16ma
     - skidpad_out_8ma
     - skidpad_out_comp
     - skidpad_in
   * - ports, in order
     - c2p iovdd iovss pad vdd vss
     - c2p iovdd iovss pad vdd vss
     - c2p iovdd iovss pad vdd vss
     - iovdd iovss p2c pad vdd vss
   * - width (um)
     - 80
     - 80
     - 80
     - 80
   * - arc
     - c2p to pad, positive_unate, function c2p
     - c2p to pad, positive_unate, function c2p
     - c2p to pad, positive_unate, function c2p
     - pad to p2c, positive_unate, function pad
   * - pad pin direction
     - output
     - output
     - output
     - input
   * - output (input cells)
     - not set
     - not set
     - not set
     - p2c
   * - DC bench and figures
     - out_16ma_dc, vol and voh
     - out_8ma_dc, vol and voh
     - out_comp_dc, vol and voh
     - not set
   * - IOL and IOH
     - 16 mA
     - 8 mA
     - 4 mA
     - not set
   * - nets that swing when the input rises
     - x1_inb falls on vdd, x1_a falls, x1_b rises, lvl rises, pre falls and pad rises on iovdd
     - the same
     - those of skidpad_out_16ma, and g1n, g1p and sense, which fall on iovdd
     - stage1, foot_p and foot_n fall on iovdd, stage2 rises, stage3 falls and p2c rises on vdd
   * - settle_ns (ns)
     - not set
     - not set
     - 20
     - not set
   * - follow
     - not set
     - not set
     - g1n follows pre, g1p follows pre
     - not set
   * - partial
     - not set
     - not set
     - not set
     - foot_p and foot_n

All four cells stand in the configuration's cell list. ``make char`` characterises each of them on its extracted netlist, and sections 2 to 4 give their figures. Sections 5.1 to 5.5 give the hand check of skidpad_out_16ma and skidpad_out_8ma, the standard cells, section 5.6 that of skidpad_out_comp and section 5.7 that of skidpad_in, the input receiver.

The keys that a description needs depend on its direction. An output cell names its DC bench with the figures that the bench prints, and its IOL and IOH. An input cell names its core output (output), and its input must be its pad, which the reader checks. Each cell gets the table axes of its direction (section 2).

The keys settle_ns and follow are optional, and only skidpad_out_comp sets them. settle_ns replaces the fixed 10 ns part of the window after each edge (section 2). skidpad_out_comp needs 20 ns, because after a rising edge at ff and 100 pF M2P is still charging g1p below threshold when the standard window closes, and that tail exceeds the uncounted share that section 2 allows. follow names nets that follow another net during an edge, as g1n and g1p follow pre through the pass gates of skidpad_out_comp, and the stage 2 runs join each of them to the net it follows by a 0 V source (section 5.1). partial names nets whose driver stops a threshold short of the rail, which the hand check of the energy then moves straight between their two rest levels (section 5.7). In skidpad_in MP_FEED takes foot_p down only to about 0.93 V and MN_FEED takes foot_n up only to about 2.68 V at tt, as the leakage runs give.

2. Conditions
=============

Every threshold is a share of the swing of its own pin, 0 V to vdd on a core pin and 0 V to vddio on the pad. Slews are measured between 20 % and 80 % of the swing, and delays from 50 % of the input's swing to 50 % of the output's. An output cell's delay therefore runs from 0.5 · vdd on c2p to 0.5 · vddio on the pad, and an input cell's from 0.5 · vddio on the pad to 0.5 · vdd on p2c. An input ramp with a slew of s lasts s / 0.6 from rail to rail, which is the straight ramp that the sign-off uses by default.

The tables span the slews and loads in the following table. The pad of an input cell sees board edges, so its slews reach into nanoseconds, and p2c drives core gates and the wire that reaches them.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - axis
     - output cells
     - input cells
   * - input slew (ns)
     - 0.05, 0.2, 0.8
     - 0.1, 0.4, 1.5, 4
   * - load (pF)
     - 5, 15, 50, 100
     - 0.002, 0.015, 0.05, 0.2

The first stage of skidpad_in is a Schmitt trigger. Its switching point lies above 50 % of vddio on a rising pad and below it on a falling pad, so each delay holds the time that the pad ramp takes from 50 % to the switching point, which grows with the slew. Liberty has no form for the hysteresis itself, and the tables carry it only through this growth. At tt cell_fall into 2 fF grows from 0.487 ns at 0.1 ns to 1.861 ns at 4 ns, and cell_rise from 0.457 ns to 1.107 ns.

Every run uses ``method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7 chgtol=1e-17``, a time step of at most 1/2000 of the edge window (``-points``) and one thread, so the figures repeat exactly. The window after each edge is 10 ns plus 0.55 ns per pF of load, and 20 ns plus 0.55 ns per pF for skidpad_out_comp, whose description sets settle_ns. The output must lie within 0.5 % of its swing of its old rail when a window opens and of its new rail when it closes, or the run fails. On skidpad_in the step limit is 5.1 ps against p2c edges of 19 ps to 267 ps, and a run with ten times as many points moved its delays by at most 0.22 ps and its transitions by at most 0.54 ps (1.8 %) at tt (section 6).

The energy of an edge is, for each supply, the charge that it delivers over the window above its static current, times its voltage. The static current is that of the state in which the edge leaves the cell, from the static power of the leakage run over the supply's voltage. On the output's rising edge the charge that the load took in the window, C times the change of the output voltage between the window's ends, is taken off the output's supply at its voltage, iovdd for a pad and vdd for p2c. The sign-off's arcs check takes the load's C · vddio² instead, and the two differ by less than the settling band of 0.5 % of the swing. An edge on which the supplies together deliver less than nothing fails the characterisation. One supply alone may deliver less than nothing, and sections 5.4 and 5.7 explain where vdd does.

An input cell's supplies are counted without the pad's wiring to vdd and iovdd, because the charge of that wiring is moved by the pad's driver. The capacitance C from the pad to each supply is read from the cell's extracted netlist, and C · V_supply times the change of the pad voltage over the window is added back to that supply. skidpad_in has 14.79 fF from its pad to iovdd and 0.19 fF to vdd. On a fast rising pad edge the driver pushes the charge of the 14.79 fF into iovdd, which would otherwise show more than the cell's own energy as negative. The energies of the rising edge at 0.1 ns and 2 fF with and without the rule are listed in the following table (fJ).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - skidpad_in, rising edge, 0.1 ns, 2 fF
     - tt
     - ss
     - ff
   * - iovdd, with the rule
     - 94.38
     - 60.45
     - 156.83
   * - iovdd, without the rule
     - -66.56
     - -72.55
     - -34.70
   * - both supplies, with the rule
     - 190.73
     - 137.03
     - 277.28
   * - both supplies, without the rule
     - 29.03
     - 3.40
     - 84.84

Without the rule the edge fails the bound on the uncounted energy below at tt and at ss. The slow tail of the first stage leaves 0.30 fJ uncounted at tt, 1.03 % of a total of 29.03 fJ, and 0.40 fJ at ss, 11.6 % of a total of 3.40 fJ. The iovdd current of that tail at tt falls only from 43 nA 4 ns after the edge to 16 nA 8 ns after it. With the rule the share is 0.157 % at tt and 0.289 % at ss. The core input of an output cell couples a few fF to vdd, and that wiring stays in its energy (section 5.4).

A window must not close while a supply still carries much more than its static current. The excess of each supply at the window's end and one tenth of the window earlier defines an exponential tail, and the charge of that tail beyond the window is extrapolated. An excess that does not decay over that tenth is taken as an error of the static current and counted over the whole window. The energy that the supplies leave uncounted in this way must stay below 1 % of the edge's energy, or the characterisation fails. The largest share of any table point is 0.661 %, on the rising edge of skidpad_out_8ma at ss, 0.8 ns and 100 pF. The largest of skidpad_out_comp is 0.0605 %, on the rising edge at tt, 0.8 ns and 50 pF, and every point of skidpad_out_16ma stays below 1e-5 %. That of skidpad_in is 0.289 %, on the rising edge at ss, 0.1 ns and 2 fF. The load's own tail is counted in that share, although the energy leaves it out on both sides, so the bound is conservative.

Leakage is the static power of the supplies alone in each state, taken at gmin = 1e-15, and cell_leakage_power is the mean of the two states. The output must sit within 10 % of its swing of the rail that the input asks for in both states. The pin capacitance of the input, c2p or the pad of an input cell, is the charge of its source over its swing in the edge runs, the larger of all runs and of the two edges. For skidpad_in the pad swings to vddio, so this charge holds the gates of MP_A, MP_B, MN_A and MN_B with the Miller charge of stage1, as an integrator's driver would see it, and the 100.7 fF of the pad's extracted wiring. That wiring includes the capacitance to vdd and iovdd that the energies leave out.

3. Views
========

The views are written as listed in the following table. Each Liberty file holds every characterised cell of its corner.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - view
     - written by
   * - build/lib/skidpad_tt.lib, skidpad_ss.lib, skidpad_ff.lib
     - char/write_liberty.tcl from build/char/CORNER/CELL.results
   * - build/verilog/skidpad.v, one module per cell
     - char/write_verilog.tcl from build/lib/skidpad_tt.lib

Each pin names its voltage group: input_voltage (core) or (pad) and output_voltage (core) or (pad), which hold 0 V and the supply of the pin, as the kit's sg13g2_io library does. Each set of table axes has its own pair of templates, delay_3x4 and energy_3x4 for the output cells and delay_4x4 and energy_4x4 for skidpad_in. Axes of one shape but other values would take a number (delay_4x4_2), given in the order of the cell names.

The output pin carries the arc, with the function of its description, and the Verilog model declares it ``output``. Its max_capacitance is the largest load of its tables, 100 pF on a pad and 0.2 pF on p2c. Its max_transition is the slowest entry of its rise and fall transition tables, rounded up in the fourth digit, so that a timer reports no slew violation inside the characterised range. The slowest entry differs per cell, so max_transition does too. The library's default_max_transition is twice the top slew of the output cells' tables, 1.6 ns, and applies to c2p only. The pad of an input cell is an input with is_pad, related to iovdd and iovss, with the capacitance of section 2, and with a max_transition of 4 ns, the top of its slew axis. p2c is related to vdd and vss. The limits of the output pin of each cell are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 22 22 18 19 19

   * - cell
     - pad pin limit
     - tt
     - ss
     - ff
   * - skidpad_out_16ma
     - max_capacitance (pF)
     - 100
     - 100
     - 100
   * - skidpad_out_16ma
     - max_transition (ns)
     - 4.089
     - 6.328
     - 2.829
   * - skidpad_out_8ma
     - max_capacitance (pF)
     - 100
     - 100
     - 100
   * - skidpad_out_8ma
     - max_transition (ns)
     - 8.157
     - 12.63
     - 5.641
   * - skidpad_out_comp
     - max_capacitance (pF)
     - 100
     - 100
     - 100
   * - skidpad_out_comp
     - max_transition (ns)
     - 4.321
     - 6.424
     - 3.079
   * - skidpad_in, p2c
     - max_capacitance (pF)
     - 0.2
     - 0.2
     - 0.2
   * - skidpad_in, p2c
     - max_transition (ns)
     - 0.1712
     - 0.2675
     - 0.1105

The Verilog model takes each delay from the tt tables at the middle slew and a load by the output pin, 0.2 ns and 15 pF on a pad, a board trace with one input on it, and 1.5 ns and 15 fF on p2c, a few gates and their wire.

The unit tests run OpenSTA on the committed tt library with a kit flip-flop (sg13g2_dfrbp_1 of sg13g2_stdcell_typ_1p20V_25C) driving c2p of all three output cells at once, and a second one taking p2c of skidpad_in, whose pad is the input port pad_in with a 1.5 ns edge. With 50 pF and with 100 pF on every output port it reports no slew or capacitance violation. At 100.5 pF it reports both for every pad, and a copy of the library without the max_transition limits reports the slew violation of every pad at 50 pF. The path from pad_in to the second flip-flop passes receiver/p2c with a delay inside its tables at 1.5 ns, and a copy of the library without the receiver's timing group leaves no such path. A pad edge of 4 ns raises no violation and one of 4.05 ns raises the slew violation of the receiver's pad. With 195 fF of wire on p2c besides the flip-flop's D pin (1.55 fF) it raises none, and with 199 fF it raises both the capacitance and the slew violation of p2c, because the load then lies past 0.2 pF, the top of the tables.

4. Results
==========

The main figures of the standard cells are listed in the following table. Delays and slews are given at an input slew of 0.2 ns, and energies at 0.05 ns and 5 pF.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - figure
     - skidpad_out_16ma, tt
     - skidpad_out_16ma, ss
     - skidpad_out_16ma, ff
     - skidpad_out_8ma, tt
     - skidpad_out_8ma, ss
     - skidpad_out_8ma, ff
   * - cell_rise, 15 pF (ns)
     - 1.396
     - 2.291
     - 0.967
     - 1.707
     - 2.777
     - 1.175
   * - cell_fall, 15 pF (ns)
     - 1.803
     - 2.857
     - 1.253
     - 2.015
     - 3.184
     - 1.408
   * - cell_rise, 100 pF (ns)
     - 3.823
     - 6.027
     - 2.646
     - 6.558
     - 10.246
     - 4.533
   * - cell_fall, 100 pF (ns)
     - 3.821
     - 5.967
     - 2.704
     - 6.048
     - 9.396
     - 4.310
   * - rise_transition, 100 pF (ns)
     - 4.089
     - 6.328
     - 2.828
     - 8.156
     - 12.626
     - 5.641
   * - fall_transition, 100 pF (ns)
     - 3.213
     - 5.021
     - 2.288
     - 6.408
     - 10.009
     - 4.565
   * - rise_power of iovdd (pJ)
     - 14.285
     - 11.465
     - 18.162
     - 9.605
     - 7.871
     - 11.775
   * - rise_power of vdd (pJ)
     - -0.0037
     - -0.0026
     - -0.0051
     - -0.0037
     - -0.0026
     - -0.0051
   * - fall_power of iovdd (pJ)
     - 15.177
     - 12.081
     - 19.378
     - 10.336
     - 8.478
     - 12.659
   * - fall_power of vdd (pJ)
     - 0.0521
     - 0.0408
     - 0.0661
     - 0.0521
     - 0.0408
     - 0.0661
   * - c2p capacitance (fF)
     - 46.3
     - 44.8
     - 48.3
     - 46.3
     - 44.8
     - 48.3
   * - leakage, c2p low (pW)
     - 165.5
     - 16520
     - 802.4
     - 165.5
     - 16520
     - 802.4
   * - leakage, c2p high (pW)
     - 109.8
     - 4490
     - 133.5
     - 109.8
     - 4490
     - 133.5

The same figures of skidpad_out_comp are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - figure
     - skidpad_out_comp, tt
     - skidpad_out_comp, ss
     - skidpad_out_comp, ff
   * - cell_rise, 15 pF (ns)
     - 1.436
     - 2.366
     - 0.988
   * - cell_fall, 15 pF (ns)
     - 1.806
     - 2.880
     - 1.248
   * - cell_rise, 100 pF (ns)
     - 3.448
     - 5.450
     - 2.392
   * - cell_fall, 100 pF (ns)
     - 3.491
     - 5.494
     - 2.457
   * - rise_transition, 100 pF (ns)
     - 4.320
     - 6.423
     - 3.079
   * - fall_transition, 100 pF (ns)
     - 3.031
     - 4.967
     - 2.106
   * - rise_power of iovdd (pJ)
     - 15.530
     - 12.622
     - 19.024
   * - rise_power of vdd (pJ)
     - -0.0048
     - -0.0035
     - -0.0064
   * - fall_power of iovdd (pJ)
     - 19.062
     - 16.800
     - 22.463
   * - fall_power of vdd (pJ)
     - 0.0530
     - 0.0416
     - 0.0672
   * - c2p capacitance (fF)
     - 46.3
     - 44.8
     - 48.3
   * - leakage, c2p low (pW)
     - 195.7
     - 21400
     - 993.0
   * - leakage, c2p high (pW)
     - 121.1
     - 6840
     - 211.9

The energy from iovdd at ss and an input slew of 0.2 ns, the corner with the slowest tails, is listed in the following table. That of the standard cells changes by less than 5 % between 5 pF and 100 pF.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - energy from iovdd at ss, 0.2 ns (pJ)
     - 5 pF
     - 15 pF
     - 50 pF
     - 100 pF
   * - skidpad_out_16ma, rise_power
     - 11.47
     - 11.29
     - 11.26
     - 11.27
   * - skidpad_out_16ma, fall_power
     - 12.07
     - 11.74
     - 11.57
     - 11.51
   * - skidpad_out_8ma, rise_power
     - 7.87
     - 7.92
     - 7.95
     - 7.96
   * - skidpad_out_8ma, fall_power
     - 8.47
     - 8.49
     - 8.51
     - 8.52
   * - skidpad_out_comp, rise_power
     - 12.62
     - 13.56
     - 14.72
     - 16.01
   * - skidpad_out_comp, fall_power
     - 16.79
     - 18.46
     - 21.35
     - 24.58

skidpad_out_8ma has the level-up and stage 1 of skidpad_out_16ma, so its delays into 5 pF lie within 3.1 % of those of skidpad_out_16ma at every corner. The load part of its delay (100 pF less 50 pF) is 2.00 times that of skidpad_out_16ma, and its transitions into 100 pF are 1.99 to 2.00 times as long. Its c2p capacitance, leakage and vdd energies equal those of skidpad_out_16ma to the digits given.

skidpad_out_comp has the level-up of skidpad_out_16ma and a stage 2 that is 1.25 times as wide. Its delays into 5 pF lie within 5.3 % of those of skidpad_out_16ma at every corner, and the load part of its delay is 0.82 to 0.83 times that of skidpad_out_16ma. Its fall_transition into 100 pF is 0.92 to 0.99 times that of skidpad_out_16ma, but its rise_transition is 1.02 to 1.09 times as long. Its c2p capacitance and vdd leakage equal those of skidpad_out_16ma to the digits given, and its iovdd leakage is 1.28 to 1.30 times as high with c2p low and 1.49 to 1.85 times as high with c2p high.

Unlike those of the standard cells, the iovdd energies of skidpad_out_comp grow with the load, at ss by 27 % on the rising edge and by 46 % on the falling edge from 5 pF to 100 pF. The skid-pad I/O pad datasheet (section 4.5) reads the growth on the falling edge as M1p conducting against the pull-down until the pass gate returns g1p to pre, and no run splits the energy by device, so that reading is not measured.

The Verilog models hold cell_rise and cell_fall of the current tt library at 0.2 ns and 15 pF. They are 1.3965 ns and 1.8034 ns for skidpad_out_16ma, 1.707 ns and 2.0152 ns for skidpad_out_8ma, and 1.436 ns and 1.8055 ns for skidpad_out_comp. The model of skidpad_in holds 0.8107 ns and 1.0581 ns, at 1.5 ns and 15 fF.

The leakage does not hold the gate current that the driver of c2p delivers. At ff with c2p high the sign-off's arcs check finds 313.7 pW from all sources against the 133.5 pW of the library in each standard cell, so that current adds 180 pW. That sign-off run was made before skidpad_out_comp was built, so it gives no such figure for skidpad_out_comp.

The figures of skidpad_in are listed in the following table. Energies are given at 0.1 ns and 2 fF, and the leakage of each supply in each state.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - figure
     - skidpad_in, tt
     - skidpad_in, ss
     - skidpad_in, ff
   * - cell_rise, 0.1 ns, 2 fF (ns)
     - 0.457
     - 0.706
     - 0.307
   * - cell_fall, 0.1 ns, 2 fF (ns)
     - 0.487
     - 0.775
     - 0.334
   * - cell_rise, 1.5 ns, 15 fF (ns)
     - 0.811
     - 1.185
     - 0.559
   * - cell_fall, 1.5 ns, 15 fF (ns)
     - 1.058
     - 1.353
     - 0.888
   * - cell_rise, 4 ns, 200 fF (ns)
     - 1.218
     - 1.793
     - 0.804
   * - cell_fall, 4 ns, 200 fF (ns)
     - 1.968
     - 2.355
     - 1.770
   * - rise_transition, 4 ns, 200 fF (ps)
     - 171.1
     - 267.4
     - 110.4
   * - fall_transition, 4 ns, 200 fF (ps)
     - 147.6
     - 239.8
     - 102.6
   * - rise_power of iovdd (pJ)
     - 0.0944
     - 0.0605
     - 0.1568
   * - rise_power of vdd (pJ)
     - 0.0964
     - 0.0766
     - 0.1205
   * - fall_power of iovdd (pJ)
     - 0.688
     - 0.569
     - 0.840
   * - fall_power of vdd (pJ)
     - -0.0074
     - -0.0051
     - -0.0112
   * - pad capacitance (fF)
     - 142.3
     - 140.2
     - 144.7
   * - leakage, pad low, vdd and iovdd (pW)
     - 431.5 and 0.89
     - 2691 and 138.9
     - 862.6 and 3.95
   * - leakage, pad high, vdd and iovdd (pW)
     - 346.7 and 1.36
     - 1700 and 372.1
     - 594.5 and 8.98

The pad capacitance holds the bond pad and its extracted wiring, 100.7 fF in all, of which 14.79 fF go to iovdd. The energy of iovdd grows with the pad's slew, at tt from 0.094 pJ at 0.1 ns to 2.20 pJ at 4 ns on the rising edge and from 0.69 pJ to 1.73 pJ on the falling edge, because both halves of the first stage conduct while the pad ramps through them. That of vdd changes by at most 1.7 % on the rising edge over the same slews, at every corner and load. On the falling edge vdd delivers less than nothing at every point of the tables, -0.0074 pJ at tt, 0.1 ns and 2 fF. stage1 rises by vddio and pushes MHV_P, whose well is vdd, into accumulation, and the charge that vdd takes back through the well and the channel exceeds the charge that stage3, p2c and their wiring draw (section 5.7). That energy falls further as the slew grows, by 2.3 fJ at tt, 1.6 fJ at ss and 2.9 fJ to 3.0 fJ at ff from 0.1 ns to 4 ns at every load. Between 2 fF and 200 fF on p2c a delay grows by at most 111 ps at tt, 176 ps at ss and 72 ps at ff.

5. Hand estimates
=================

The sign-off simulates the delay and slew tables again within 5 %, and the capacitance, leakage and the sum of rise and fall energy only within a factor of 1.35. char/check_hand.tcl sets the other figures of each cell at each corner against estimates made apart from the characterisation. Every row is bounded on both sides, and a row outside its bounds makes the script exit non-zero. Every row that is judged by its ratio to the estimate fails a figure off by a factor of 2, and the one row that is judged by its distance does not (section 5.7). The script reads the junction areas and perimeters of every device from the extracted netlist and fails on a netlist that lacks them, as a schematic netlist does. The rows of the output cells are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 40 20

   * - row
     - estimate
     - bounds
   * - cell_fall and cell_rise, 100 less 50 pF
     - 50 pF · vddio / 2 over the mean stage 2 current
     - 0.9 to 1.1
   * - cell_fall and cell_rise, 100 pF
     - ln 2 · R_eq · 100 pF
     - 1 to 2
   * - VOL and vddio less VOH of the DC bench
     - pad levels at the description's IOL and IOH
     - 0.98 to 1.02
   * - rise and fall energy of iovdd and of vdd
     - charge of the switched nets, section 5.3
     - 1 / 1.4 to 1.4
   * - c2p capacitance
     - gate area times Cox and wiring on c2p
     - 1 / 1.4 to 1.4

Delays are compared at the smallest slew, and energies at the smallest slew and load. The rows of an input cell are those of the load part of the delay, the energies and the input capacitance, with the changes of section 5.7.

5.1 Delay into a heavy load
---------------------------

The load part of each delay is the delay into 100 pF less the delay into 50 pF. While the pad swings from a rail to half of vddio, the driving stage 2 device has at least vddio / 2 across it and stays saturated, so its current hardly moves. The estimate is therefore the charge 50 pF · vddio / 2 over the mean of the stage 2 currents at vddio and at vddio / 2 across the device, which the stage 2 runs give with the gate fully driven. Since the NMOS and PMOS differ by about 20 % in this slope, the bound also fails rise and fall tables that are exchanged.

A net that follows another during the edge is joined to it by a 0 V source in a copy of the cell's subcircuit for these runs. In DC the cell's own devices would pull such a net where they pull it only after the edge, and the currents at vddio / 2 would then belong to a later part of the edge than the one that the slope describes.

The whole delay into 100 pF is set against ln 2 · R_eq · C, where R_eq = 3/4 · vddio / I is the switching resistance of the stage 2 device over the first half of the swing, from its current I at full voltage. The delay lies above it by the delay of the level-up and stage 1, and below twice it, because at 100 pF the load part is the larger. The two rows of skidpad_out_16ma are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - figure, estimate (ns)
     - tt
     - ss
     - ff
   * - cell_fall, 100 less 50 pF
     - 1.186, 1.200
     - 1.827, 1.852
     - 0.853, 0.863
   * - cell_rise, 100 less 50 pF
     - 1.427, 1.452
     - 2.197, 2.237
     - 0.987, 1.005
   * - cell_fall, 100 pF, and ln 2 · R_eq · C
     - 3.769, 2.391
     - 5.916, 3.663
     - 2.657, 1.726
   * - cell_rise, 100 pF, and ln 2 · R_eq · C
     - 3.740, 2.816
     - 5.943, 4.328
     - 2.568, 1.950

The same rows of skidpad_out_8ma, whose stage 2 current is that of half A alone, are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - figure, estimate (ns)
     - tt
     - ss
     - ff
   * - cell_fall, 100 less 50 pF
     - 2.372, 2.401
     - 3.654, 3.703
     - 1.707, 1.725
   * - cell_rise, 100 less 50 pF
     - 2.853, 2.905
     - 4.393, 4.475
     - 1.975, 2.011
   * - cell_fall, 100 pF, and ln 2 · R_eq · C
     - 5.996, 4.782
     - 9.345, 7.326
     - 4.263, 3.452
   * - cell_rise, 100 pF, and ln 2 · R_eq · C
     - 6.475, 5.632
     - 10.161, 8.656
     - 4.455, 3.900

5.2 Pad levels at the rated currents
------------------------------------

A run per cell and corner forces the description's IOL into the pad with c2p low and draws its IOH with c2p high, and the pad levels must equal VOL and VOH of the cell's DC bench within 2 %. The bench sets its own current, so a description whose rating differs from the bench's fails here. VOH is compared as its distance from vddio. skidpad_out_16ma gives VOL = 0.197 V, 0.337 V and 0.134 V and VOH = 3.001 V, 2.491 V and 3.400 V at tt, ss and ff in both runs. skidpad_out_8ma gives the same levels at 8 mA, to the digits given, in both runs.

5.3 Energy per edge and supply
------------------------------

The estimate follows the charge of every capacitor of the extracted netlist on each edge, in two phases. In the first, each net of the description is driven from its level before the edge to the rail of its direction. In the second, it relaxes from that rail into its level after the edge. Both levels are those of the leakage runs in the two input states, and the rails stay. A capacitor takes, on each plate, C times the change of the voltage across it in each phase, and the supply that drives the plate's net in that phase delivers that charge: a rail its own source, a rising net the supply that charges it, and a falling net ground, at no energy. A net that rests within 0.5 % of its swing of the rail it was driven to, the settling band of section 2, is held there by its driver in the second phase, so the charge that a relaxing net couples onto it goes to that rail. The extracted wiring capacitors and the drain and source junctions at zero bias count this way, with the bottom and STI sidewall values of the kit's model cards.

The charge that a rail delivers through wiring to a switched net therefore depends only on the change between the net's two levels, and that is how g1n and g1p of section 5.6 reach vdd. The charge that a net draws from its own supply depends also on the path, because a net that falls into ground in the first phase and rises again in the second is charged from its supply. Every net of skidpad_out_16ma and skidpad_out_8ma rests on its rails, so their second phase is empty to the digits printed, and every row of their hand check is the same as with one phase.

The gate charge follows the gate's level. An NMOS gate at V holds Cox · W · L · (V - Vt) of channel charge, and a PMOS gate at V holds Cox · W · L · (S - V - Vt), where S is the supply of the gate's net, or the supply of the PMOS's well where that lies lower. The charge that moves in a phase is the difference between its two ends, and channel charge leaves or enters half through the source and half through the drain. For a gate that swings between its rails this is the charge of the whole swing, and a gate that relaxes within strong inversion moves channel charge only. Below threshold the gate keeps the share Cd / (Cox + Cd) of Cox against the body, where Cd is the depletion capacitance at strong inversion from the substrate doping of the model cards. Past flat band it holds the whole Cox against the body, of the opposite sign, which only a PMOS on a lower well meets (section 5.7). Flat band lies below zero overdrive by the surface potential 2 · kT/q · ln(N / ni) and the depletion charge at strong inversion over Cox, less Vt, 0.98 V for the HV PMOS. Cox follows from toxo of the model cards, and Vt is the target of the SG13G2 Process Specification (sections 2.1, 2.2, 2.4 and 2.5), 0.50 V, 0.47 V, 0.70 V and 0.65 V for the LV NMOS, LV PMOS, HV NMOS and HV PMOS. Overlap capacitance and crowbar current are not in the estimate. The comparison for skidpad_out_16ma is listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - figure, estimate (pJ), ratio
     - tt
     - ss
     - ff
   * - rise energy of iovdd
     - 14.29, 15.83, 0.90
     - 11.47, 12.91, 0.89
     - 18.16, 19.05, 0.95
   * - rise energy of vdd
     - -0.0037, -0.0034, 1.08
     - -0.0026, -0.0026, 0.97
     - -0.0051, -0.0043, 1.19
   * - fall energy of iovdd
     - 15.18, 15.18, 1.00
     - 12.08, 12.38, 0.98
     - 19.38, 18.27, 1.06
   * - fall energy of vdd
     - 0.0521, 0.0426, 1.22
     - 0.0408, 0.0330, 1.24
     - 0.0661, 0.0535, 1.24

The comparison for skidpad_out_8ma is listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - figure, estimate (pJ), ratio
     - tt
     - ss
     - ff
   * - rise energy of iovdd
     - 9.60, 10.59, 0.91
     - 7.87, 8.65, 0.91
     - 11.77, 12.72, 0.93
   * - rise energy of vdd
     - -0.0037, -0.0034, 1.08
     - -0.0026, -0.0026, 0.97
     - -0.0051, -0.0043, 1.19
   * - fall energy of iovdd
     - 10.34, 11.08, 0.93
     - 8.48, 9.06, 0.94
     - 12.66, 13.30, 0.95
   * - fall energy of vdd
     - 0.0521, 0.0426, 1.22
     - 0.0408, 0.0330, 1.24
     - 0.0661, 0.0535, 1.24

On the rising edge iovdd supplies the channel charge of the stage 2 PMOS, which turns on as pre falls, and half that of the stage 2 NMOS, which leaves through the pad. On the falling edge it charges the stage 2 gates on pre, and half of the PMOS channel charge returns to it. The two edges therefore cost iovdd about the same. Taking the load's C · vddio² off the falling edge instead of the rising one moves 54 pJ at tt and 5 pF from one row to the other, which fails both iovdd rows and makes the falling edge's total negative.

In skidpad_out_8ma the gates of half B stay on their rails, so only half of the stage 2 gate and channel charge moves on either edge. Its estimate for iovdd is therefore lower by 5.24 pJ on the rising edge and 4.10 pJ on the falling edge at tt, and its vdd estimate is that of skidpad_out_16ma.

5.4 Negative vdd energy on the rising edge
------------------------------------------

vdd delivers -0.0037 pJ on the rising edge at tt, so it takes back more charge than it gives. The estimate of -0.0034 pJ names the parts in the following table, at tt. They are the same in both standard cells.

.. list-table::
   :header-rows: 1
   :widths: 70 30

   * - part of the vdd energy, rising edge
     - pJ
   * - extracted wiring between c2p and vdd (4.78 fF), back to vdd as c2p rises
     - -0.0069
   * - half the channel charge of the LV inverter's PMOS, back through its source as it turns off
     - -0.0020
   * - depletion charge of the same PMOS, back through its body
     - -0.0003
   * - wiring between pre and vdd, as pre falls by vddio
     - 0.0050
   * - junctions and wiring of x1_inb to vdd, as x1_inb falls
     - 0.0017
   * - wiring between lvl and vdd, back to vdd as lvl rises by vddio
     - -0.0011

c2p's coupling to vdd and the PMOS's channel charge return 0.0092 pJ to vdd as c2p rises, and the falling nets pre and x1_inb draw 0.0067 pJ back from it, so the edge comes out negative. The crowbar current of the LV inverter is not in the estimate, and the ratio of 0.97 to 1.19 leaves little room for it.

5.5 c2p capacitance
-------------------

c2p drives the gates of the LV inverter of the level-up and of the HV pull-down XMPULL_A. Their gate area times Cox, with the extracted wiring on c2p, gives 46.8 fF. The tables of both standard cells give 46.3 fF at tt, 44.8 fF at ss and 48.3 fF at ff, a ratio of 0.96 to 1.03.

5.6 Compensated driver
----------------------

In skidpad_out_comp the transmission gate M3 holds g1n at pre while the pad leaves the high rail, and M3P holds g1p at pre while it leaves the low rail, so M1 and MNINV pull down together and M1p and MPINV pull up together. After the edge M2 and M2P take the two nets off the rails. Both facts enter the hand check, the first through the stage 2 runs of section 5.1 and the second through the rest levels of section 5.3. The leakage runs give the rest levels in the following table (V).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - net, state
     - tt
     - ss
     - ff
   * - g1n, c2p low (after a fall)
     - 0.058
     - 0.061
     - 0.238
   * - g1n, c2p high
     - 0.000
     - 0.000
     - 0.000
   * - g1p, c2p low
     - 3.300
     - 3.000
     - 3.600
   * - g1p, c2p high (after a rise)
     - 2.707
     - 2.561
     - 2.957

On the rising edge g1p falls from vddio to ground and relaxes to its rest level, charged from iovdd through M2P, while g1n moves only from its rest level to ground. On the falling edge g1n is charged to vddio and relaxes into iovss through M2, while g1p rises from its rest level to vddio. The rows that depend on these nets are listed in the following table, as figure, estimate and ratio. Delays are in ns and energies in pJ.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - row
     - tt
     - ss
     - ff
   * - cell_fall, 100 less 50 pF
     - 0.9767, 0.9706, 1.006
     - 1.515, 1.500, 1.010
     - 0.7011, 0.6972, 1.006
   * - cell_rise, 100 less 50 pF
     - 1.176, 1.188, 0.990
     - 1.802, 1.824, 0.988
     - 0.8198, 0.8253, 0.993
   * - rise energy of iovdd
     - 15.53, 19.75, 0.79
     - 12.62, 16.14, 0.78
     - 19.02, 23.76, 0.80
   * - rise energy of vdd
     - -0.0048, -0.0046, 1.03
     - -0.0035, -0.0037, 0.95
     - -0.0064, -0.0057, 1.12
   * - fall energy of iovdd
     - 19.06, 17.06, 1.12
     - 16.80, 13.93, 1.21
     - 22.46, 20.46, 1.10
   * - fall energy of vdd
     - 0.0530, 0.0439, 1.21
     - 0.0416, 0.0340, 1.22
     - 0.0672, 0.0549, 1.23

The energy of iovdd lies further from its estimate than in the standard cells, below it on the rising edge and above it on the falling edge. The estimate takes g1p to ground and g1n to vddio within the edge. Into 5 pF the pad can finish its edge before that, and the transmission gate then cuts off with M1p or M1 only partly on. The estimate also leaves out the current that flows from pre through M3 and M2 on the falling edge, and from M2P through M3P into pre on the rising edge, while both devices of a pair conduct. The energies of iovdd grow with the load, at tt and 0.05 ns from 15.53 pJ at 5 pF to 19.97 pJ at 100 pF on the rising edge and from 19.06 pJ to 27.23 pJ on the falling edge, where those of skidpad_out_16ma stay within 7 %. The other rows of this cell print as they did before the follow key and the second phase.

5.7 Input receiver
------------------

The rows of skidpad_in differ from those of the output cells in six ways. The load part of the delay is taken between the two heaviest loads, 50 fF and 200 fF, from the p2c driver currents at vdd and vdd / 2, and its bounds are 1 to 1.5. The gate of the p2c driver can still be moving while p2c swings, so the driver delivers at most its full current and the figure cannot lie below the estimate. Between 50 fF and 200 fF it lies above the estimate by 1.004 to 1.033 times. The ln 2 · R_eq · C rows and the pad levels have no counterpart, because the receiver's delay is set by its first stages and it has no rated pad current. The energies are taken at zero slew, extrapolated through the two smallest slews at the smallest load, because the crowbar current of the first stage grows with the pad's slew (section 4). An energy whose estimate is a difference of like parts is judged by its distance from the estimate instead of by the ratio, as described below. The input capacitance is that of the pad. The energy estimate leaves out the pad's wiring to vdd and iovdd, as the characterisation does (section 2), and keeps the pad's wiring to the nets of the cell, such as foot_n, foot_p and stage1.

Three parts of the estimate were added for this cell and leave the rows of the output cells as section 5.3 gives them. MHV_P, the HV PMOS that drives stage2 (10 um wide in two fingers, 0.5 um long), sits in a vdd well while its gate swings to vddio, so its channel forms only below vdd less Vt. stage1 at vddio drives it 1.12 V past flat band, where its whole Cox of 24.9 fF couples stage1 to vdd. That accumulation charge is the largest part of the vdd energy on either edge (0.0390 pJ at tt). On the falling edge it returns to vdd and exceeds the charge of the gates on stage3 (0.0181 pJ) and of the wiring between p2c and vdd (0.0086 pJ), and the estimate comes to -0.0109 pJ at tt. foot_p and foot_n are partial (section 1), so they move between their rest levels only.

An energy estimate of an input cell that is smaller than half of the sum of the sizes of its parts is a difference of like parts. Its ratio to the figure says little, because a small error in one large part moves the difference by a large share of itself. Such a row takes the distance of the figure from the estimate over the sum of the parts, which must lie within 0.4 either way, the energy bound of 1.4 less one. The output cells keep their ratio rows, although the rising edge's vdd energy of section 5.4 is also such a difference. In skidpad_in the rule applies to the falling edge's vdd energy alone. At tt the parts sum to 0.1065 pJ by size, and the figure of -0.0071 pJ lies 0.0037 pJ above the estimate of -0.0109 pJ. That is a distance of 0.035, where the ratio would be 0.66.

The distance row is much looser than a ratio row, and the unit test hand-17 lists this as a known miss. The row passes its figure doubled and its figure halved, and it fails only a figure moved by more than 0.4 of its parts, which is 0.043 pJ at tt. A falling vdd energy of skidpad_in that is wrong by a factor of two therefore passes the hand check. The energy tables were also compared with the second run of section 6 at ten times as many points, which moved them by at most 1.24 %. The zero-slew energies of both runs at tt, extrapolated in the same way, are listed in the following table (pJ).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - energy at zero slew, tt
     - main run
     - ten times the points
     - estimate
   * - rise energy of vdd
     - 0.09658
     - 0.09649
     - 0.1093
   * - rise energy of iovdd
     - 0.02815
     - 0.02791
     - 0.04157
   * - fall energy of iovdd
     - 0.6727
     - 0.6727
     - 0.7869
   * - fall energy of vdd
     - -0.007142
     - -0.007234
     - -0.01089

The falling vdd energy of the second run lies at a distance of 0.034 from its estimate, so the time step moves that row by less than 0.001 of its parts.

The rising edge's iovdd energy has no row. At zero slew it is the difference of parts of like size. At tt the PMOS devices on the pad return 0.0435 pJ of channel charge and 0.0121 pJ of body charge to iovdd, against 0.029 pJ into the junctions of foot_p, 0.024 pJ of channel charge of MN_FEED, 0.016 pJ into the junctions of stage1 and 0.025 pJ into the wiring of stage1, foot_p and foot_n to iovdd. The estimate is 0.042 pJ and the zero-slew figure 0.028 pJ. The table grows from 0.094 pJ at 0.1 ns to 0.293 pJ at 0.4 ns, so at 0.1 ns the crowbar current, about 0.066 pJ by the same extrapolation, already exceeds that difference. The script prints a NOTE line for it at every corner. The falling edge's iovdd energy is dominated by the gates on stage1 and the channels of the first stage and has its row.

The pad capacitance is set against W · L · Cox of MP_A, MP_B, MN_A and MN_B, 2 um² each of HV PMOS and 3 um² each of HV NMOS, 47.8 fF, with the 100.7 fF of extracted wiring on the pad, 148.5 fF in all. The rows of skidpad_in are listed in the following table, as figure, estimate and ratio, or figure, estimate and distance for the falling edge's vdd energy. Delays are in ns, energies in pJ and capacitance in pF.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - row
     - tt
     - ss
     - ff
   * - cell_fall, 200 less 50 fF
     - 0.07488, 0.07251, 1.033
     - 0.1224, 0.1193, 1.026
     - 0.05075, 0.04936, 1.028
   * - cell_rise, 200 less 50 fF
     - 0.0801, 0.07976, 1.004
     - 0.1271, 0.1265, 1.004
     - 0.05128, 0.05063, 1.013
   * - rise energy of vdd, zero slew
     - 0.09658, 0.1093, 0.883
     - 0.07669, 0.08448, 0.908
     - 0.1207, 0.1372, 0.880
   * - fall energy of iovdd, zero slew
     - 0.6727, 0.7869, 0.855
     - 0.5699, 0.631, 0.903
     - 0.7963, 0.9573, 0.832
   * - fall energy of vdd, zero slew
     - -0.007142, -0.01089, 0.035
     - -0.005008, -0.007576, 0.031
     - -0.01081, -0.01469, 0.029
   * - sum of the parts of the fall energy of vdd
     - 0.1065
     - 0.08266
     - 0.1333
   * - pad capacitance
     - 0.1423, 0.1485, 0.958
     - 0.1402, 0.1485, 0.944
     - 0.1447, 0.1485, 0.974

The cell_rise rows lie nearest their bounds, within 0.4 % of the lower bound at tt and ss. The falling vdd energy lies above its estimate at every corner, by 0.0026 pJ to 0.0039 pJ, and the crowbar current of the core stages, which the estimate leaves out, is drawn from vdd.

6. Runs
=======

Every run of this section that names no other commit was made on commit 85c044c, from the project's root, with ngspice 45 on a machine with 8 cores, which other jobs shared at the time. It used the extracted netlists of the main branch's build of that commit, which ``make extract`` writes by the following steps.

.. code-block:: sh

   tclsh flow/flow.tcl netlist
   tclsh flow/flow.tcl template
   tclsh flow/flow.tcl layout
   tclsh flow/flow.tcl lef
   tclsh flow/flow.tcl extract

``tclsh flow/flow.tcl char``, which ``make char`` calls, runs characterise.tcl on the configuration's four cells and then the three other scripts. The run that gave the figures of sections 2 to 5 took the same commands one by one, as follows.

.. code-block:: sh

   tclsh char/characterise.tcl -cells "skidpad_out_16ma skidpad_out_8ma skidpad_out_comp skidpad_in" -workers 3
   tclsh char/write_liberty.tcl
   tclsh char/write_verilog.tcl
   tclsh char/check_hand.tcl
   tclsh char/check_hand.tcl -parts 1

``-workers 3`` keeps the run to three ngspice jobs, where characterise.tcl otherwise starts one worker per core. The run made 198 ngspice runs. Each output cell has 16 at each corner (12 edge runs, the leakage, the stage 2 currents, the pad levels at the rated currents and the DC bench), and skidpad_in has 18 (16 edge runs, the leakage and the p2c driver currents). They took 309.6 s on 3 workers, and characterise.tcl took 5 min 55 s in all. It prints the largest uncounted share of section 2 for each cell and corner. The Liberty files and the Verilog models that it wrote are identical to the committed lib/skidpad_tt.lib, lib/skidpad_ss.lib, lib/skidpad_ff.lib and verilog/skidpad.v, as ``diff`` showed, so the committed views, renewed on 85c044c, print the same. The hand check passed all 117 rows, 11 for each output cell and 6 for skidpad_in at tt, ss and ff, among them the distance row of section 5.7, and printed the NOTE line of the rising iovdd energy of skidpad_in at each corner. The parts of the energy estimates in sections 5.3, 5.4 and 5.7 come from the run with ``-parts 1``, which passed the same rows.

characterise.tcl takes ``-cells`` (``make char`` gives it the configuration's cells), ``-workers N`` (default: the number of cores), ``-corners "tt ss"`` to run fewer corners, ``-out DIR`` for another results folder and ``-points N`` (default 2000) for the time steps of each window. The rows of the hand check agree with the tables of sections 5.1, 5.3, 5.6 and 5.7 to the digits given. The figures of the output cells in sections 2 to 5 are those of a run on commit 3c89ac2 with the same setup and their own Liberty groups, and the runs on 4f6ce24 and 85c044c printed them again to the digits given. Those of the standard cells printed the same in a run on commit a40f6bc, before the second phase of section 5.3 and the follow key.

The energies of skidpad_in without the pad-coupling rule in section 2 were taken from the waveforms of the same run. char::edge_figures of char/characterise.tcl was called in tclsh on the edge runs at 0.1 ns and 2 fF, once as it stands and once with char::coupling returning no capacitance to either supply, with measure::tail_share set to 1 so that the uncounted share was printed rather than failed. The figures with the rule equal the tables to the digits given.

The run with ten times as many points of section 2 was ``tclsh char/characterise.tcl -cells skidpad_in -corners tt -points 20000 -workers 3 -out build/char_fine``. Its 18 runs took 101.3 s, and its tables were compared entry by entry with those at tt of the main run. The delays moved by at most 0.22 ps (0.04 %), the transitions by at most 0.54 ps (1.8 %), the energies by at most 1.24 % (the falling edge's vdd energy at 0.1 ns and 2 fF, 0.09 fJ) and the pad capacitance by 0.004 %. The zero-slew energies of section 5.7 were extrapolated from both sets of tables in tclsh, through the two smallest slews at 2 fF, as check_hand.tcl does.

The OpenSTA test of section 3, ``tclsh tests/sta.test``, passed its nine tests on commit 85c044c with the committed tt library, within ``tclsh tests/all.tcl``, which passed 871 tests in all.

The 313.7 pW of all sources in section 4 comes from the arcs check of ``signoff run signoff/skidpad.toml`` on commit 0a7ed95, in which liberty, logic and arcs passed for the standard cells at every corner, and rebuilt passed for every view committed then. This document cites no sign-off run with skidpad_out_comp.
