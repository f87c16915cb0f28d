# ==============================================================================
# gates_waves.tcl  Case waveforms of the gate bench tests
# ==============================================================================

# Breakpoints (ns, V) of a square wave run on the bench's timeline: c2p
# rises at 61 ns and falls at 91 ns, the run ends at 121 ns, and each pad
# edge passes 50 % 2 ns after its window opens. Every signal is linear
# between its own breakpoints and held before the first and after the last.
set gates_points {
    v(c2p)      {0 0 61 0 61.33 1.2 91 1.2 91.33 0}
    v(pad)      {0 0 62 0 64 3.3 92 3.3 94 0}
    v(xdut.pre) {0 3.3 61.5 3.3 62 0 91.5 0 92 3.3}
    v(xdut.g1p) {0 3.3 61.5 3.3 62.2 0.05 73 2.0 82 2.2 83 2.22 91 2.22 93 2.0 94 3.25 95 3.3}
    v(xdut.g1n) {0 0.7 61 0.7 62.5 0.9 63.5 0 91.5 0 92.2 3.2 93 3.2 101 1.0 112 0.8 113 0.78}
}

# Figures of these waves: on the rise, g1p falls with pre to 0.05 V, 0.10538
# ns behind it, and climbs to 2.22 V at 83 ns, within 0.1 V of it from 78.4
# ns and 20 mV/ns short of it 1 ns before; g1n goes from 0.7 V to 0.9 V and
# comes within 0.1 V of pre at 63.38889 ns. On the fall, g1n rises with pre
# to 3.2 V, 0.11094 ns behind it, and falls to 0.78 V at 113 ns, within
# 0.1 V of it from 107.6 ns and drooping 20 mV/ns; g1p goes from 2.22 V
# down to 2.0 V and comes within 0.1 V of pre at 93.96 ns.
