..
   ==============================================================================
   run_times.rst  Measured CI step times of the library
   ==============================================================================

=====================
skid-pad CI run times
=====================

1. Runs
=======

CI runs ``bash .ci/run`` in a fresh clone of main, which calls ``make test``. The figures below come from two such runs of commit 6b581f1 on 2026-12-20, each in a clone under /tmp with an empty HOME, CI=true and a copy of the shared folder beside it. The first ran on all 8 cores of this machine. The second ran under ``taskset -c 0,1`` on 2 cores, the size of the smallest machine that CI may get, where ``nproc`` and so the characterisation's worker count is 2. Both ended with 880 passed, 0 failed and SIGNOFF OPEN. The library then held skidpad_out_16ma, skidpad_out_8ma, skidpad_out_comp and skidpad_in. The runs of commit b19bdde, with the three output cells only, took 476 s and 876 s.

2. Step times
=============

The time of each step, as ``flow/test.tcl`` prints it, is given in the following table. The signoff run covers lock, rebuilt, original, lef, pex, lvs, drc, logic, liberty, arcs, the specification rows of the four cells at three corners (twelve level-up and twenty-four receiver points among them) and six planted faults.

=========================  ===========  ===========
step                       8 cores (s)  2 cores (s)
=========================  ===========  ===========
unit tests                 139.5        154.3
frame (template)           1.8          1.3
netlists (xschem)          0.4          0.3
layouts (Magic)            8.6          6.6
abstracts (KLayout)        1.6          1.1
extraction                 15.0         19.7
characterisation           164.7        429.9
wide-space check           16.8         16.8
metal-option check         5.3          5.8
signoff run                157.9        363.8
whole ``.ci/run``          512          1000
=========================  ===========  ===========

The characterisation makes 48 ngspice runs per output cell and 54 for skidpad_in over three corners, 198 in all. The receiver's runs are short, so the step grew by about a tenth on 8 cores over the run of commit b19bdde. Of the unit tests, the wide-space, metal-option and frame reader tests run KLayout and take most of the time. In the signoff run on 8 cores, drc took 105 s, arcs 76 s and logic 53 s, and on 2 cores arcs took 204 s, logic 148 s and drc 130 s, with the six faults at 50 s and 127 s. The whole run stays far inside the 60 minutes that CI allows.

3. Runs outside CI
==================

``make kit-compare`` made 12 ngspice runs in 27.4 s on 4 workers at commit 0a7ed95, as the report that sets skidpad_out_16ma beside sg13g2_IOPadOut16mA states in its section on the run. ``make resistance`` took 3 min 3 s for both standard cells at commit 131f473, and ``tclsh char/resistance.tcl skidpad_out_comp`` 5 min 32 s at commit a519e15, on a machine that other jobs shared. ``make gates`` took 57 s on commit b19bdde, its build steps included, and ``make package`` made 54 ngspice runs in 1220.2 s on 3 workers at commit 477e780 (Compensated output pad behind a package, section 6). ``make receiver`` extracts the layouts and runs ``tclsh benches/receiver/receiver.tcl -workers 2``, which made 303 ngspice runs in 294.4 s on 2 workers at commit 85c044c, with skidpad_in on its extracted netlist and MHV_P at 10 um (Input receiver bench report, section 8).
