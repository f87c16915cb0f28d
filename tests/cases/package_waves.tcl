# ==============================================================================
# package_waves.tcl  Case waveforms of the package measurement tests
# ==============================================================================

# Two equal periods of 20 ns. The input rises from 0 to 0.2 ns and falls
# from 10 to 10.2 ns. The load rises from 0 V at 1 ns to its peak at 3 ns,
# falls to its trough after the rise at 5 ns and settles at 3.3 V by 7 ns;
# it falls from 3.3 V at 11 ns to its low at 13 ns, rings back to its peak
# after the fall at 15 ns and rests at 0 V at 17 ns. A case may change the
# high and rest levels and the tail level at which the load starts and ends
# each period. Times are in ns.
set package_case {
    peak         3.9
    trough       2.5
    low          -0.8
    ring         0.5
    ground_up    0.4
    ground_down  -0.3
    sag          0.6
    iovdd_peak   0.12
    iovss_peak   0.15
    iovss_back   0.05
    high         3.3
    rest         0
    tail         0
}

# Columns of one period that opens at offset, from the case values.
proc package_period {case offset} {
    set points {
        time  {0    0.2  1    3     5       7    10   10.2 11   13   15   17   20}
        c2p   {0    1.2  1.2  1.2   1.2     1.2  1.2  0    0    0    0    0    0}
        load  {TAIL TAIL TAIL PEAK  TROUGH  HIGH HIGH HIGH HIGH LOW  RING REST TAIL}
        iovdd {3.3  3.3  3.3  SUPPLY 3.3    3.3  3.3  3.3  3.3  3.3  3.3  3.3  3.3}
        iovss {0    0    0    UP    0       0    0    0    0    DOWN 0    0    0}
        idd   {0    0    0    IDD   0       0    0    0    0    0    0    0    0}
        iss   {0    0    0    0     0       0    0    0    0    ISS  BACK 0    0}
    }
    set map [list TAIL [dict get $case tail] HIGH [dict get $case high] REST [dict get $case rest] \
        PEAK [dict get $case peak] TROUGH [dict get $case trough] \
        LOW [dict get $case low] RING [dict get $case ring] \
        UP [dict get $case ground_up] DOWN [dict get $case ground_down] \
        SUPPLY [expr {3.3 - [dict get $case sag]}] \
        IDD [expr {-[dict get $case iovdd_peak]}] ISS [dict get $case iovss_peak] \
        BACK [expr {-[dict get $case iovss_back]}]]
    set columns [dict create]
    dict for {name values} $points {
        set values [string map $map $values]
        if {$name eq "time"} {
            set values [lmap value $values {expr {$value + $offset}}]
        }
        dict set columns $name $values
    }
    return $columns
}

# Two periods as a wrdata file with the bench's vector names, time in
# seconds; the second period's last point closes the run at 40 ns. The die's
# pad follows the load.
proc package_wave_file {path case {second ""}} {
    if {$second eq ""} {
        set second $case
    }
    set first [package_period $case 0]
    set next [package_period $second 20]
    set names {time v(c2p) v(load1) v(pad1) v(iovdd) v(iovss) i(viovdd) i(viovss)}
    set keys {time c2p load load iovdd iovss idd iss}
    set lines [list [join $names " "]]
    foreach part [list $first $next] drop [list 1 0] {
        set count [llength [dict get $part time]]
        for {set index 0} {$index < $count - $drop} {incr index} {
            set row {}
            foreach key $keys {
                set value [lindex [dict get $part $key] $index]
                lappend row [expr {$key eq "time" ? $value * 1e-9 : $value}]
            }
            lappend lines [join $row " "]
        }
    }
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    return $path
}
