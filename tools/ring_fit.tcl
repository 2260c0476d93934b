source [file join [file dirname [file normalize [info script]]] ring.tcl]

set usage "usage: tclsh ring_fit.tcl -table FILE -cal FILE -base UNITS"

proc main {arguments} {
    set options [pulse::options $arguments {-table -cal -base} {-base}]
    set base [dict get $options -base]
    if {$base <= 0} {
        pulse::fail "-base must be positive, got $base"
    }
    set counts [ring::read_table [dict get $options -table]]
    set thresholds [ring::read_thresholds [dict get $options -cal]]

    lassign [ring::fit $counts $base] t0 s
    set code [ring::search $counts $thresholds]
    puts [format "t0_ps = %.2f" $t0]
    puts [format "s_ps = %.1f" $s]
    puts "cal_code = $code"
    puts [format "step_pct = %.3f" [expr {100.0 * [ring::step $counts $code]}]]
}

pulse::run ring_fit $usage main $argv
