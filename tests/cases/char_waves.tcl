# ==============================================================================
# char_waves.tcl  Case waveforms of the edge measurement tests
# ==============================================================================

# Input edges at 1 ns and 11 ns, and a pad that follows between 2 and 3 ns
# and between 12 and 13 ns. iovdd carries a 1 uA standing current, and the
# input source gives 10 fC on each edge. Times are in ns.
set grid {0 1 1.1 2 3 4 10 11 11.1 12 13 14 20}

set low_first [dict create \
    time      $grid \
    v(c2p)    {0 0 1.2 1.2 1.2 1.2 1.2 1.2 0 0 0 0 0} \
    v(pad)    {0 0 0 0 3.3 3.3 3.3 3.3 3.3 3.3 0 0 0} \
    i(vin)    {0 0 -2e-5 0 0 0 0 0 2e-5 0 0 0 0} \
    i(vvdd)   {0 0 -1e-4 0 0 0 0 0 -1e-4 0 0 0 0} \
    i(viovdd) {-1e-6 -1e-6 -1e-6 -2.001e-3 -2.001e-3 -1e-6 -1e-6 -1e-6 -1e-6 -2.01e-4 -2.01e-4 -1e-6 -1e-6}]

set high_first [dict create \
    time      $grid \
    v(c2p)    {1.2 1.2 0 0 0 0 0 0 1.2 1.2 1.2 1.2 1.2} \
    v(pad)    {3.3 3.3 3.3 3.3 0 0 0 0 0 0 3.3 3.3 3.3} \
    i(vin)    {0 0 2e-5 0 0 0 0 0 -2e-5 0 0 0 0} \
    i(vvdd)   {0 0 -1e-4 0 0 0 0 0 -1e-4 0 0 0 0} \
    i(viovdd) {-1e-6 -1e-6 -1e-6 -2.01e-4 -2.01e-4 -1e-6 -1e-6 -1e-6 -1e-6 -2.001e-3 -2.001e-3 -1e-6 -1e-6}]

# Figures of both: 1.45 ns delay, 0.6 ns from 20 % to 80 % and 0.8 ns from
# 10 % to 90 %; 3.9 pC and 0.39 pC from iovdd, 0.05 pC from vdd.
set wave_rise_charge 3.9e-12
set wave_fall_charge 0.39e-12
set wave_vdd_charge  0.05e-12
set wave_input_charge 10e-15

# The columns as a waves dict, time in seconds.
proc wave_seconds {columns} {
    dict set columns time [lmap value [dict get $columns time] {expr {$value * 1e-9}}]
    return $columns
}

# The columns as a wrdata file, time in seconds.
proc wave_file {path columns} {
    set names [dict keys $columns]
    set lines [list [join $names " "]]
    set count [llength [dict get $columns time]]
    for {set index 0} {$index < $count} {incr index} {
        set row {}
        foreach column $names {
            set value [lindex [dict get $columns $column] $index]
            lappend row [expr {$column eq "time" ? $value * 1e-9 : $value}]
        }
        lappend lines [join $row " "]
    }
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    return $path
}
