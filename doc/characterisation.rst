..
   ==============================================================================
   characterisation.rst  Liberty characterisation of skidpad_out_16ma
   ==============================================================================

=====================================
skidpad_out_16ma characterisation
=====================================

1. Design
=========

skidpad_out_16ma is characterised on the netlist that ``signoff extract`` writes (build/extracted/skidpad_out_16ma.spice), with the kit's cornerMOSlv and cornerMOShv sections, at the three corners of the locked limits file. The driver reads those corners at run time. c2p swings 0 V to vdd and the pad swings 0 V to vddio, and both are driven and loaded directly, with no package.

Every run starts from the operating point with c2p low, ramps c2p up and later down with straight ramps, and writes the waveforms and supply currents with ``wrdata``. The Tcl measurement code takes the delays, slews, energies and the c2p charge from those files by linear interpolation. Further runs per corner give the leakage in each state, the stage 2 currents and the project's DC bench (out_16ma_dc). The generated views are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - view
     - written by
   * - build/lib/skidpad_tt.lib, skidpad_ss.lib, skidpad_ff.lib
     - char/write_liberty.tcl from build/char/CORNER.results
   * - build/verilog/skidpad.v
     - char/write_verilog.tcl from build/lib/skidpad_tt.lib

2. Conditions
=============

The tables span the slews and loads in the following table. Slews are measured between 20 % and 80 % of the swing, and delays from 50 % of vdd on c2p to 50 % of vddio on the pad. An input ramp with a slew of s therefore lasts s / 0.6 from rail to rail, which is the straight ramp that the sign-off uses by default.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - axis
     - values
   * - input slew (ns)
     - 0.05, 0.2, 0.8
   * - load (pF)
     - 5, 15, 50, 100

Every run uses ``method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7 chgtol=1e-17``, a time step of at most 1/2000 of the edge window and one thread, so the figures repeat exactly. The window after each edge is 10 ns plus 0.5 ns per pF of load, and a run fails if the pad has not settled within 0.5 % of vddio by the end of it.

The energy of an edge is the charge that each supply delivers over its window, less the standing current at the end of the window, times the supply voltage. rise_power is less the load's C · vddio², which iovdd delivers on the rising edge. Leakage is the static power of the supplies alone in each state, taken at gmin = 1e-15. The gate current that the driver of c2p delivers is not in it, and at ff with c2p high it adds 180 pW. cell_leakage_power is the mean of the two states. The pin capacitance of c2p is the charge of the c2p source over its swing, the larger of all runs.

The LEF abstract states the pad pin as INOUT, as the kit's abstracts do, so the Liberty and Verilog views state it as inout too. It carries the function c2p, which makes it the cell's output for the sign-off.

3. Results
==========

The main figures of the three libraries are listed in the following table. Delays and slews are given at an input slew of 0.2 ns, and energy at 0.05 ns and 5 pF.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - figure
     - tt
     - ss
     - ff
   * - cell_rise, 15 pF (ns)
     - 1.396
     - 2.291
     - 0.967
   * - cell_fall, 15 pF (ns)
     - 1.803
     - 2.857
     - 1.253
   * - cell_rise, 100 pF (ns)
     - 3.823
     - 6.027
     - 2.646
   * - cell_fall, 100 pF (ns)
     - 3.821
     - 5.967
     - 2.704
   * - rise_transition, 100 pF (ns)
     - 4.089
     - 6.328
     - 2.828
   * - fall_transition, 100 pF (ns)
     - 3.213
     - 5.021
     - 2.288
   * - rise plus fall energy (pJ)
     - 29.51
     - 23.58
     - 37.60
   * - c2p capacitance (fF)
     - 46.3
     - 44.8
     - 48.3
   * - leakage, c2p low (pW)
     - 165.5
     - 16520
     - 802.4
   * - leakage, c2p high (pW)
     - 109.8
     - 4490
     - 133.5

The Verilog model holds cell_rise and cell_fall of the tt library at 0.2 ns and 15 pF, 1.3964 ns and 1.8034 ns.

4. Hand estimates
=================

The sign-off simulates the delay and slew tables again within 5 %, and the capacitance, leakage and energy only within a factor of 1.35. char/check_hand.tcl sets one figure of each kind against an estimate made apart from the characterisation, with bounds that fail a figure off by a factor of 2.

4.1 Delay into a heavy load
---------------------------

The load part of each delay is the delay into 100 pF less the delay into 50 pF, at 0.05 ns. While the pad swings from a rail to half of vddio, the driving stage 2 device has at least vddio / 2 across it and stays saturated, so its current hardly moves. The estimate is therefore the charge 50 pF · vddio / 2 over the mean of the stage 2 currents at vddio and at vddio / 2 across the device, which the stage 2 runs give with the gate fully driven. The bound is 10 %. Since the NMOS and PMOS differ by about 20 % in this slope, the bound also fails rise and fall tables that are exchanged.

The on-resistance R_on = VOL / 16 mA of the DC bench gives the linear resistance near the rail. It bounds the falling delay into 100 pF from below by ln 2 · R_on · C, because the device's current never exceeds Vds / R_on. The bound is three to five times below the delay, so it only catches a gross error, and the saturated current above serves as the estimate. Both are listed in the following table, from the run of section 5.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - figure
     - tt
     - ss
     - ff
   * - stage 2 NMOS current at vddio, vddio / 2 (mA)
     - 71.8, 65.7
     - 42.6, 38.4
     - 108.4, 100.2
   * - stage 2 PMOS current at vddio, vddio / 2 (mA)
     - 60.9, 52.7
     - 36.0, 31.0
     - 96.0, 83.1
   * - cell_fall, 100 less 50 pF: table, estimate (ns)
     - 1.186, 1.200
     - 1.827, 1.852
     - 0.853, 0.863
   * - cell_rise, 100 less 50 pF: table, estimate (ns)
     - 1.427, 1.452
     - 2.197, 2.237
     - 0.987, 1.005
   * - VOL at 16 mA (V), R_on (ohm)
     - 0.197, 12.3
     - 0.337, 21.1
     - 0.134, 8.4
   * - cell_fall, 100 pF, and ln 2 · R_on · 100 pF (ns)
     - 3.769, 0.852
     - 5.916, 1.460
     - 2.657, 0.579

4.2 Internal energy
-------------------

A rise and a fall charge and discharge every node that swings vddio once, so the supplies deliver C · vddio² for each of them. The switched capacitance is the gate area of the HV devices whose gates are on pre, lvl, x1_a and x1_b times their oxide capacitance, plus the extracted wiring on those nets and on the pad, plus the zero-bias junctions of the drains and sources on them. The oxide capacitance follows from toxo of the kit's model cards, 4.65 fF/um² for sg13_hv_nmos (7.43 nm) and 4.97 fF/um² for sg13_hv_pmos (6.95 nm). The junctions take the model cards' bottom and STI sidewall values, 0.86 fF/um² and 0.025 fF/um for the NMOS and 0.81 fF/um² and 0.043 fF/um for the PMOS. The parts of the estimate are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - part
     - capacitance (fF)
   * - gates on pre (stage 2)
     - 1281
   * - gates on lvl, x1_a and x1_b
     - 209
   * - extracted wiring on pad, pre, lvl, x1_a and x1_b
     - 589
   * - drain and source junctions on those nets
     - 338
   * - total
     - 2416

The crowbar current of stage 1 and stage 2 is not in the estimate, so the table lies above it, and the bound is a factor of 1.4 either way. The comparison is listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - figure
     - tt
     - ss
     - ff
   * - rise plus fall energy, table (pJ)
     - 29.51
     - 23.58
     - 37.60
   * - 2416 fF · vddio² (pJ)
     - 26.31
     - 21.74
     - 31.31
   * - ratio
     - 1.12
     - 1.08
     - 1.20

4.3 c2p capacitance
-------------------

c2p drives the gates of the LV inverter of the level-up (1 um and 2 um at 0.13 um) and of the HV pull-down XMPULL_A (10 um at 0.45 um). Their gate area times the oxide capacitance, with 15.4 fF/um² for sg13_lv_nmos and 17.5 fF/um² for sg13_lv_pmos, gives 27.5 fF, and the extracted wiring on c2p adds 19.3 fF, so the estimate is 46.8 fF. The table gives 46.3 fF at tt, 44.8 fF at ss and 48.3 fF at ff, a ratio of 0.96 to 1.03 against a bound of a factor of 1.4.

5. Runs
=======

The figures of sections 3 and 4 come from the run of 2026-12-19 on this machine (8 cores), made from the project's root with ngspice 45 by the following commands. The characterisation made 45 ngspice runs (36 edge runs and three more at each corner). The runs took 16.1 s on 8 workers and 58.5 s on 2, and the whole script about 5 s more, which goes to reading the waveforms. Both worker counts gave the same figures to the last digit.

.. code-block:: sh

   tclsh char/characterise.tcl
   tclsh char/write_liberty.tcl
   tclsh char/write_verilog.tcl
   tclsh char/check_hand.tcl

characterise.tcl takes ``-workers N`` (default: the number of cores) and ``-corners "tt ss"`` to run fewer corners. The sign-off items of the views were run with ``signoff run signoff/wip_char.toml --only liberty,logic,arcs -v`` on the same day, and liberty, logic and arcs passed at every corner.
