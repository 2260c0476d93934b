source [file join [file dirname [file normalize [info script]]] pulse.tcl]

namespace eval ring {
    variable codes 32
    # a window count is the cycles of 10 stage delays in 160 ns
    variable window_ps 16000.0
}

proc ring::read_lines {path what} {
    if {![file isfile $path]} {
        pulse::fail "$what $path does not exist"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [split $text \n]
}

# code and a positive value, one line each, codes 0 to 31 in order
proc ring::read_per_code {path what quantity} {
    variable codes
    set values {}
    foreach line [read_lines $path $what] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0 || [string index [lindex $fields 0] 0] eq "*"} {
            continue
        }
        if {[llength $fields] != 2} {
            pulse::fail "$path: expected code and $quantity, got '$line'"
        }
        lassign $fields code value
        if {![string is integer -strict $code] || $code != [llength $values]} {
            pulse::fail "$path: expected code [llength $values], got '$code'"
        }
        if {![regexp $pulse::number $value] || $value <= 0} {
            pulse::fail "$path: $quantity for code $code is '$value', not a positive number"
        }
        lappend values [expr {double($value)}]
    }
    if {[llength $values] != $codes} {
        pulse::fail "$path holds [llength $values] codes, not $codes"
    }
    return $values
}

proc ring::read_table {path} {
    return [read_per_code $path "ring table" count]
}

# the dac's output current must rise with the code
proc ring::read_dac {path} {
    set currents [read_per_code $path "dac table" current]
    for {set code 1} {$code < [llength $currents]} {incr code} {
        if {[lindex $currents $code] <= [lindex $currents [expr {$code - 1}]]} {
            pulse::fail "$path: current does not rise from code [expr {$code - 1}] to $code"
        }
    }
    return $currents
}

# a table that holds only target_cycles gives that count to every code
proc ring::read_thresholds {path} {
    variable codes
    set values [dict create]
    foreach line [read_lines $path "calibration table"] {
        if {![regexp {^\s*\.(?:cs)?param\s+(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            continue
        }
        if {![regexp $pulse::number $value] || $value <= 0} {
            pulse::fail "$path: $name is '$value', not a positive number"
        }
        dict set values $name [expr {double($value)}]
    }
    if {![dict exists $values target_cycles]} {
        pulse::fail "$path sets no target_cycles"
    }
    set found [llength [dict keys $values threshold_*]]
    if {$found == 0} {
        return [lrepeat $codes [dict get $values target_cycles]]
    }
    set thresholds {}
    for {set code 0} {$code < $codes} {incr code} {
        if {![dict exists $values threshold_$code]} {
            pulse::fail "$path has $found thresholds but none for code $code"
        }
        lappend thresholds [dict get $values threshold_$code]
    }
    return $thresholds
}

# least squares of D = t0 + s / units, with D from the count and units the dac
# current of each code in base units
proc ring::fit {counts units} {
    variable window_ps
    set n [llength $counts]
    set sum_x 0.0
    set sum_y 0.0
    set sum_xx 0.0
    set sum_xy 0.0
    foreach count $counts unit $units {
        set x [expr {1.0 / $unit}]
        set y [expr {$window_ps / $count}]
        set sum_x [expr {$sum_x + $x}]
        set sum_y [expr {$sum_y + $y}]
        set sum_xx [expr {$sum_xx + $x * $x}]
        set sum_xy [expr {$sum_xy + $x * $y}]
    }
    set s [expr {($n * $sum_xy - $sum_x * $sum_y) / ($n * $sum_xx - $sum_x * $sum_x)}]
    set t0 [expr {($sum_y - $s * $sum_x) / $n}]
    if {$s <= 0.0} {
        pulse::fail "the ring does not speed up with the code (fitted s = [format %.1f $s] ps)"
    }
    return [list $t0 $s]
}

# successive approximation from the msb, as the logic runs it
proc ring::search {counts thresholds} {
    set code 0
    for {set bit 4} {$bit >= 0} {incr bit -1} {
        set trial [expr {$code | (1 << $bit)}]
        if {[lindex $counts $trial] <= [lindex $thresholds $trial]} {
            set code $trial
        }
    }
    return $code
}

# relative delay step to the next code; code 31 takes the step from 30
proc ring::step {counts code} {
    set lower [expr {min($code, [llength $counts] - 2)}]
    return [expr {1.0 - [lindex $counts $lower] / [lindex $counts $lower+1]}]
}

package provide ring 1.0
