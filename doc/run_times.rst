..
   ==============================================================================
   run_times.rst  Measured CI step times of the library
   ==============================================================================

=====================
skid-pad CI run times
=====================

1. Runs
=======

CI runs ``bash .ci/run`` in a fresh clone of main, which calls ``make test``. The figures below come from two such runs of commit 4903e1d on 2026-12-20, each in a clone under /tmp with an empty HOME, CI=true and a copy of the shared folder beside it. The first ran on all 8 cores of this machine. The second ran under ``taskset -c 0,1`` on 2 cores, the size of the smallest machine that CI may get, where ``nproc`` and so the characterisation's worker count is 2. Both ended with 542 passed, 0 failed and SIGNOFF OPEN. The library then held skidpad_out_16ma and skidpad_out_8ma.

2. Step times
=============

The time of each step, as ``flow/test.tcl`` prints it, is given in the following table. The signoff run covers lock, rebuilt, original, lef, pex, lvs, drc, logic, liberty, arcs, the specification rows of both cells at three corners (twelve level-up points among them) and the two metal-option faults.

=========================  ===========  ===========
step                       8 cores (s)  2 cores (s)
=========================  ===========  ===========
unit tests                 74.8         99.2
frame (template)           0.9          1.2
netlists (xschem)          0.1          0.1
layouts (Magic)            3.0          3.1
abstracts (KLayout)        0.5          0.5
extraction                 7.3          8.4
characterisation           37.2         148.2
wide-space check           5.0          5.3
metal-option check         2.7          3.8
signoff run                44.1         108.4
whole ``.ci/run``          176          378
=========================  ===========  ===========

The characterisation makes 48 ngspice runs per cell over three corners, 96 in all, which took 29.3 s on 8 workers and 138.6 s on 2. Of the unit tests, the wide-space, metal-option and frame reader tests run KLayout and take most of the time. In the signoff run on 2 cores, arcs took 76 s, logic 49 s and drc 43 s. The whole run stays far inside the 60 minutes that CI allows.

3. Runs outside CI
==================

``make kit-compare`` made 12 ngspice runs in 27.4 s on 4 workers at commit 0a7ed95, as the report that sets skidpad_out_16ma beside sg13g2_IOPadOut16mA states in its section on the run. ``make resistance`` took 3 min 3 s for both cells at commit 131f473.
