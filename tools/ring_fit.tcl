source [file join [file dirname [file normalize [info script]]] ring.tcl]

set usage "usage: tclsh ring_fit.tcl -table FILE -cal FILE -base UNITS ?-dac FILE?"

proc main {arguments} {
    set names {-table -cal -base}
    if {"-dac" in $arguments} {
        lappend names -dac
    }
    set options [pulse::options $arguments $names {-base}]
    set base [dict get $options -base]
    if {$base <= 0} {
        pulse::fail "-base must be positive, got $base"
    }
    set counts [ring::read_table [dict get $options -table]]
    set thresholds [ring::read_thresholds [dict get $options -cal]]

    # with a dac table, units follow the measured current, scaled to the base at code 0
    set units {}
    if {[dict exists $options -dac]} {
        set currents [ring::read_dac [dict get $options -dac]]
        foreach current $currents {
            lappend units [expr {$base * $current / [lindex $currents 0]}]
        }
    } else {
        for {set code 0} {$code < $ring::codes} {incr code} {
            lappend units [expr {$base + $code}]
        }
    }

    lassign [ring::fit $counts $units] t0 s
    set code [ring::search $counts $thresholds]
    puts [format "t0_ps = %.2f" $t0]
    puts [format "s_ps = %.1f" $s]
    puts "cal_code = $code"
    puts [format "step_pct = %.3f" [expr {100.0 * [ring::step $counts $code]}]]
}

pulse::run ring_fit $usage main $argv
