..
   ==============================================================================
   run_times.rst  Measured CI step times of the library
   ==============================================================================

=====================
skid-pad CI run times
=====================

1. Runs
=======

CI runs ``bash .ci/run`` in a fresh clone of main, which calls ``make test``. The figures below come from two such runs of commit b19bdde on 2026-12-20, each in a clone under /tmp with an empty HOME, CI=true and a copy of the shared folder beside it. The first ran on all 8 cores of this machine. The second ran under ``taskset -c 0,1`` on 2 cores, the size of the smallest machine that CI may get, where ``nproc`` and so the characterisation's worker count is 2. Both ended with 689 passed, 0 failed and SIGNOFF OPEN. The library then held skidpad_out_16ma, skidpad_out_8ma and skidpad_out_comp. Earlier runs of commit 4903e1d, with the two standard cells only, took 176 s and 378 s.

2. Step times
=============

The time of each step, as ``flow/test.tcl`` prints it, is given in the following table. The signoff run covers lock, rebuilt, original, lef, pex, lvs, drc, logic, liberty, arcs, the specification rows of the three cells at three corners (twelve level-up points among them) and five planted faults.

=========================  ===========  ===========
step                       8 cores (s)  2 cores (s)
=========================  ===========  ===========
unit tests                 132.2        161.8
frame (template)           1.6          1.9
netlists (xschem)          0.2          0.2
layouts (Magic)            6.4          6.6
abstracts (KLayout)        1.0          1.3
extraction                 14.1         22.9
characterisation           149.0        389.5
wide-space check           13.4         11.7
metal-option check         5.6          6.4
signoff run                151.9        274.0
whole ``.ci/run``          476          876
=========================  ===========  ===========

The characterisation makes 48 ngspice runs per cell over three corners, 144 in all, which took 119.0 s on 8 workers and 367.6 s on 2. The windows of skidpad_out_comp are 10 ns longer than those of the standard cells (Output pad characterisation, section 2), so each of its runs takes longer. Of the unit tests, the wide-space, metal-option and frame reader tests run KLayout and take most of the time. In the signoff run on 8 cores, drc took 105 s, arcs 68 s and logic 50 s, and on 2 cores arcs took 185 s, logic 115 s and drc 114 s, with the five faults at 45 s and 86 s. The frame step, which did the same work in both, took 1.6 s here against 0.9 s in the run of commit 4903e1d on 8 cores, so part of the growth comes from the machine and not from the third cell. The whole run stays far inside the 60 minutes that CI allows.

3. Runs outside CI
==================

``make kit-compare`` made 12 ngspice runs in 27.4 s on 4 workers at commit 0a7ed95, as the report that sets skidpad_out_16ma beside sg13g2_IOPadOut16mA states in its section on the run. ``make resistance`` took 3 min 3 s for both standard cells at commit 131f473, and ``tclsh char/resistance.tcl skidpad_out_comp`` 5 min 32 s at commit a519e15, on a machine that other jobs shared. ``make gates`` took 57 s on commit b19bdde, its build steps included, and ``make package`` made 54 ngspice runs in 1220.2 s on 3 workers at commit 477e780 (Compensated output pad behind a package, section 6). ``make receiver`` extracts the layouts and runs ``tclsh benches/receiver/receiver.tcl -workers 2``, which made 303 ngspice runs in 294.4 s on 2 workers at commit 85c044c, with skidpad_in on its extracted netlist and MHV_P at 10 um (Input receiver bench report, section 8).
