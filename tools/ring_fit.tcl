source [file join [file dirname [file normalize [info script]]] ring.tcl]

set usage "usage: tclsh ring_fit.tcl -table FILE -cal FILE -base UNITS ?-dac FILE?"

# code and dac output current, one line each, codes 0 to 31 in order, rising
proc read_dac {path} {
    set currents {}
    foreach line [ring::read_lines $path "dac table"] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0 || [string index [lindex $fields 0] 0] eq "*"} {
            continue
        }
        if {[llength $fields] != 2} {
            pulse::fail "$path: expected code and current, got '$line'"
        }
        lassign $fields code current
        if {![string is integer -strict $code] || $code != [llength $currents]} {
            pulse::fail "$path: expected code [llength $currents], got '$code'"
        }
        if {![regexp $pulse::number $current] || $current <= 0} {
            pulse::fail "$path: current for code $code is '$current', not a positive number"
        }
        if {[llength $currents] > 0 && $current <= [lindex $currents end]} {
            pulse::fail "$path: current does not rise from code [expr {$code - 1}] to $code"
        }
        lappend currents [expr {double($current)}]
    }
    if {[llength $currents] != $ring::codes} {
        pulse::fail "$path holds [llength $currents] codes, not $ring::codes"
    }
    return $currents
}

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
        set currents [read_dac [dict get $options -dac]]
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
