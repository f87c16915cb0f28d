=====================
skid-pad CI run times
=====================

1. Runs
=======

CI runs ``bash .ci/run`` in a fresh clone of main, which calls ``make test``. The figures below come from two such runs of commit 2de1037 on 2026-12-19, each in a clone under /tmp with an empty HOME and CI=true. The first ran on all 8 cores of this machine. The second ran under ``taskset`` on 2 cores, the size of the smallest machine that CI may get, where ``nproc`` and so the characterisation's worker count is 2. Both ended with 147 passed, 0 failed and SIGNOFF OPEN.

2. Step times
=============

The time of each step, as ``flow/test.tcl`` prints it, is given in the following table. The signoff run covers lock, rebuilt, original, lef, pex, lvs, drc, logic, liberty, arcs and the specification rows of skidpad_out_16ma at three corners, twelve level-up points among them.

=========================  ===========  ===========
step                       8 cores (s)  2 cores (s)
=========================  ===========  ===========
unit tests                 11.9         23.0
frame (template)           0.7          0.9
netlists (xschem)          0.0          0.0
layouts (Magic)            0.9          0.9
abstracts (Magic, LEF)     17.3         16.2
extraction                 3.3          3.2
characterisation           16.1         57.6
wide-space check           1.6          2.4
signoff run                16.2         53.4
whole ``.ci/run``          68           158
=========================  ===========  ===========

The characterisation makes 45 ngspice runs over three corners. The abstract step is dominated by Magic's ``lef write`` on the flattened cell. The whole run stays far inside the 60 minutes that CI allows.

3. Runs outside CI
==================

``make kit-compare`` made 9 ngspice runs in 17.4 s on 8 workers and 38.4 s on 2, as doc/kit_comparison.rst states.
