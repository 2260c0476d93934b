source [file join [file dirname [file normalize [info script]]] ring.tcl]

set usage "usage: tclsh cal_table.tcl -ring FILE -k RATIO -sv FILE -spice FILE"

# A trial code is kept while its count is at most its threshold, so the threshold
# sits half the step from the code below above the target, and the search ends
# on the code nearest the target instead of truncating. Code 0 is never a trial
# and takes the step to code 1.
proc thresholds {counts target} {
    set result {}
    for {set code 0} {$code < 32} {incr code} {
        set lower [expr {max($code - 1, 0)}]
        if {[lindex $counts $lower+1] <= [lindex $counts $lower]} {
            pulse::fail "ring count does not rise from code $lower to [expr {$lower + 1}]"
        }
        set step [ring::step $counts $lower]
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
    set counts [ring::read_table [dict get $options -ring]]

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
