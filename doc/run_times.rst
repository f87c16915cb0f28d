=====================
skid-pad CI run times
=====================

1. Runs
=======

CI runs ``bash .ci/run`` in a fresh clone of main, which calls ``make test``. The figures below come from two such runs of commit 25db267 on 2026-12-19, each in a clone under /tmp with an empty HOME and CI=true. The first ran on all 8 cores of this machine. The second ran under ``taskset`` on 2 cores, the size of the smallest machine that CI may get. Other work shared the remaining cores during both runs, so the figures are upper bounds for a quiet machine.

2. Step times
=============

The time of each step, as ``flow/test.tcl`` prints it, is given in the following table. The signoff run covers lock, rebuilt, original, lef, pex, lvs, drc and the specification rows of skidpad_out_16ma at three corners, twelve level-up points among them.

=========================  ===========  ===========
step                       8 cores (s)  2 cores (s)
=========================  ===========  ===========
unit tests                 16.9         23.2
frame (template)           0.8          0.6
netlists (xschem)          0.1          0.0
layouts (Magic)            1.0          0.9
abstracts (Magic, LEF)     17.3         15.8
extraction                 3.6          3.1
wide-space check           1.7          1.8
signoff run                19.9         38.3
whole ``.ci/run``          61           84
=========================  ===========  ===========

The abstract step is dominated by Magic's ``lef write`` on the flattened cell. The whole run stays far inside the 60 minutes that CI allows, so the characterisation of the next views has most of that budget.
