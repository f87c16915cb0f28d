# ==============================================================================
# char_tail_waves.tcl  Case waveforms with a slow charging tail
# ==============================================================================

# A pad into 100 pF that rises with a time constant of 5 ns and falls with
# one of 2 ns, on a 0.05 ns grid. Each edge window lasts 60 ns, so the
# rising one closes while iovdd still charges the load. Times are in ns.
set tail_step    0.05
set tail_window  60.0
set tail_rise_tau 5.0
set tail_fall_tau 2.0
set tail_load    100e-12
set tail_swing   3.3

# Static currents with the pad low and high, A
set tail_static [dict create \
    fall {vdd 2.0e-10 iovdd 5.4e-9} \
    rise {vdd 8.0e-10 iovdd 1.2e-9}]

# Internal charge of each edge: iovdd and vdd pulses of 0.55 ns, C
set tail_pulse_ns  0.55
set tail_iovdd_charge {rise 0.33e-12 fall 0.27e-12}
set tail_vdd_charge   {rise 0.02e-12 fall 0.05e-12}

# Columns of a run whose first pad edge is $first, with edges at 1 ns and
# one window later. The load current is a geometric series on the grid,
# scaled so that its trapezoid sum charges the load to the full swing, and
# the pad is that sum over the load.
proc tail_columns {first} {
    global tail_step tail_window tail_rise_tau tail_fall_tau tail_load tail_swing
    global tail_static tail_pulse_ns tail_iovdd_charge tail_vdd_charge
    set second [expr {$first eq "rise" ? "fall" : "rise"}]
    set starts [list $first 1.0 $second [expr {1.0 + $tail_window}]]
    set count [expr {int(round((2.0 * $tail_window + 1.0) / $tail_step)) + 1}]
    set columns [dict create time {} v(c2p) {} v(pad) {} i(vin) {} i(vvdd) {} i(viovdd) {}]
    set pad [expr {$first eq "rise" ? 0.0 : $tail_swing}]
    set state [expr {$first eq "rise" ? "fall" : "rise"}]
    set previous 0.0
    for {set index 0} {$index < $count} {incr index} {
        set time [expr {$index * $tail_step}]
        set load 0.0
        set iovdd 0.0
        set vdd 0.0
        set input [expr {$state eq "rise" ? 1.2 : 0.0}]
        dict for {direction start} $starts {
            set since [expr {$time - $start}]
            if {$since < -1e-9} {
                continue
            }
            set state $direction
            set input [expr {$direction eq "rise" ? 1.2 : 0.0}]
            set tau [expr {$direction eq "rise" ? $tail_rise_tau : $tail_fall_tau}]
            set ratio [expr {exp(-$tail_step / $tau)}]
            set current [expr {$tail_load * $tail_swing * (1.0 - $ratio) / ($tail_step * 1e-9) * pow($ratio, round($since / $tail_step))}]
            set load [expr {$direction eq "rise" ? $current : -$current}]
            if {$since <= $tail_pulse_ns - $tail_step + 1e-9} {
                set iovdd [expr {[dict get $tail_iovdd_charge $direction] / ($tail_pulse_ns * 1e-9)}]
                set vdd [expr {[dict get $tail_vdd_charge $direction] / ($tail_pulse_ns * 1e-9)}]
            }
        }
        if {$index > 0} {
            set pad [expr {$pad + ($previous + $load) / 2.0 * $tail_step * 1e-9 / $tail_load}]
        }
        set previous $load
        set charging [expr {max($load, 0.0)}]
        dict lappend columns time $time
        dict lappend columns v(c2p) $input
        dict lappend columns v(pad) $pad
        dict lappend columns i(vin) 0.0
        dict lappend columns i(vvdd) [expr {-[dict get $tail_static $state vdd] - $vdd}]
        dict lappend columns i(viovdd) [expr {-[dict get $tail_static $state iovdd] - $iovdd - $charging}]
    }
    return $columns
}
