source [file join [file dirname [file normalize [info script]]] pulse.tcl]

set usage "usage: tclsh cal_table.tcl -ring FILE -k RATIO -sv FILE -spice FILE"

# ring table: code and window count, one line each, codes 0 to 31 in order
proc read_ring_table {path} {
    if {![file isfile $path]} {
        pulse::fail "ring table $path does not exist"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel

    set counts {}
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2} {
            pulse::fail "$path: expected code and count, got '$line'"
        }
        lassign $fields code count
        if {![string is integer -strict $code] || $code != [llength $counts]} {
            pulse::fail "$path: expected code [llength $counts], got '$code'"
        }
        if {![regexp $pulse::number $count] || $count <= 0} {
            pulse::fail "$path: count for code $code is '$count', not a positive number"
        }
        lappend counts [expr {double($count)}]
    }
    if {[llength $counts] != 32} {
        pulse::fail "$path holds [llength $counts] codes, not 32"
    }
    return $counts
}

# Each threshold sits half the relative step above the target, so the search
# rounds to the nearest code instead of truncating. The step at code 31 is
# taken from codes 30 and 31.
proc thresholds {counts target} {
    set result {}
    for {set code 0} {$code < 32} {incr code} {
        set lower [expr {min($code, 30)}]
        set step [expr {([lindex $counts $lower+1] - [lindex $counts $lower]) / [lindex $counts $lower]}]
        if {$step <= 0.0} {
            pulse::fail "ring count does not rise from code $lower to [expr {$lower + 1}]"
        }
        lappend result [expr {int(floor($target * (1.0 + $step / 2.0)))}]
    }
    return $result
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc main {arguments} {
    set options [pulse::options $arguments {-ring -k -sv -spice} {-k}]
    set ratio [dict get $options -k]
    if {$ratio <= 0} {
        pulse::fail "-k must be positive, got $ratio"
    }
    set counts [read_ring_table [dict get $options -ring]]

    # 160 ns window, 6.75 ghz centre
    set target [expr {160e-9 * 6.75e9 / $ratio}]
    set table [thresholds $counts $target]
    set source [file tail [dict get $options -ring]]

    set sv "// written by tools/cal_table.tcl from $source and K = $ratio; do not edit\n"
    append sv "function automatic logic \[8:0\] threshold(input logic \[4:0\] trial);\n"
    append sv "  case (trial)\n"
    for {set code 0} {$code < 32} {incr code} {
        append sv [format "    5'd%d: threshold = 9'd%d;\n" $code [lindex $table $code]]
    }
    append sv "    default: threshold = 9'd0;\n  endcase\nendfunction\n"
    write_file [dict get $options -sv] $sv

    set spice "* written by tools/cal_table.tcl from $source and K = $ratio; do not edit\n"
    append spice [format ".param target_cycles=%.3f\n.csparam target_cycles=%.3f\n" $target $target]
    for {set code 0} {$code < 32} {incr code} {
        append spice [format ".csparam threshold_%d=%d\n" $code [lindex $table $code]]
    }
    write_file [dict get $options -spice] $spice

    puts [format "target_cycles = %.3f" $target]
}

if {[info exists argv0] && [file tail $argv0] eq "cal_table.tcl"} {
    pulse::run cal_table $usage main $argv
}
