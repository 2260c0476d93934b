package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set fit_script [file join $root tools ring_fit.tcl]

proc write_temp {name lines} {
    set channel [file tempfile path $name]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# window counts of a stage delay t0 + s / (base + code)
proc synthetic_counts {t0 s base} {
    set counts {}
    for {set code 0} {$code < 32} {incr code} {
        lappend counts [expr {16000.0 / ($t0 + $s / ($base + $code))}]
    }
    return $counts
}

proc numbered {values} {
    set lines {}
    set code 0
    foreach value $values {
        lappend lines [format "%d %.6f" $code $value]
        incr code
    }
    return $lines
}

proc table_file {counts} {
    return [write_temp ring_table.txt [numbered $counts]]
}

proc target_file {target} {
    return [write_temp cal_table.spice [list "* provisional" ".param target_cycles=$target" ".csparam target_cycles=$target"]]
}

proc threshold_file {thresholds} {
    set lines [list ".param target_cycles=100" ".csparam target_cycles=100"]
    set code 0
    foreach value $thresholds {
        lappend lines ".csparam threshold_$code=$value"
        incr code
    }
    return [write_temp cal_table.spice $lines]
}

proc run_fit {table cal {base 14} args} {
    set status [catch {exec [info nameofexecutable] $::fit_script -table $table -cal $cal -base $base {*}$args 2>@1} output]
    set figures [dict create]
    foreach {-> name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set figures $name $value
    }
    return [list $status $output $figures]
}

proc figure {result name} {
    return [dict get [lindex $result 2] $name]
}

set counts [synthetic_counts 30.0 3000.0 14]
set table [table_file $counts]

test fit-1.1 {known t0 and s come back} -body {
    set result [run_fit $table [target_file 120]]
    list [lindex $result 0] [format %.2f [figure $result t0_ps]] [format %.0f [figure $result s_ps]]
} -result {0 30.00 3000}

test fit-1.2 {a wrong base moves t0, so the base is used} -body {
    set result [run_fit $table [target_file 120] 7]
    expr {abs([figure $result t0_ps] - 30.0) > 1.0}
} -result 1

# code 0 counts 65.50, code 16 counts 123.08 and code 17 counts 126.21
test search-1.1 {target between codes 16 and 17 ends on 16} -body {
    figure [run_fit $table [target_file 124.5]] cal_code
} -result 16

test search-1.2 {a count equal to its threshold keeps the bit} -body {
    set thresholds [lrepeat 32 50.0]
    lset thresholds 16 [format %.6f [lindex $counts 16]]
    figure [run_fit $table [threshold_file $thresholds]] cal_code
} -result 16

test search-1.3 {a count just over its threshold drops the bit} -body {
    set thresholds [lrepeat 32 50.0]
    lset thresholds 16 [expr {[lindex $counts 16] - 0.01}]
    figure [run_fit $table [threshold_file $thresholds]] cal_code
} -result 0

test search-2.1 {per-code thresholds win over target_cycles, high threshold first} -body {
    set thresholds [lrepeat 32 95.0]
    lset thresholds 16 200.0
    lset thresholds 24 200.0
    figure [run_fit $table [threshold_file $thresholds]] cal_code
} -result 24

test search-2.2 {per-code thresholds, high threshold last} -body {
    set thresholds [lrepeat 32 95.0]
    lset thresholds 8 200.0
    lset thresholds 12 200.0
    figure [run_fit $table [threshold_file $thresholds]] cal_code
} -result 12

test step-1.1 {step at the chosen code, toward the next code} -body {
    set expected [expr {100.0 * (1.0 - [lindex $counts 16] / [lindex $counts 17])}]
    set result [run_fit $table [target_file 124.5]]
    expr {abs([figure $result step_pct] - $expected) < 0.001}
} -result 1

test step-1.2 {code 31 takes the step from code 30} -body {
    set expected [expr {100.0 * (1.0 - [lindex $counts 30] / [lindex $counts 31])}]
    set result [run_fit $table [target_file 1000]]
    list [figure $result cal_code] [expr {abs([figure $result step_pct] - $expected) < 0.001}]
} -result {31 1}

test input-1.1 {missing ring table} -body {
    lindex [run_fit [file join [temporaryDirectory] no_table.txt] [target_file 120]] 0
} -result 1

test input-1.2 {missing calibration table} -body {
    lindex [run_fit $table [file join [temporaryDirectory] no_cal.spice]] 0
} -result 1

test input-1.3 {garbled count} -body {
    set lines [split [string trim [read [set channel [open $table r]]]] \n]
    close $channel
    lset lines 5 "5 1O9.2"
    lindex [run_fit [write_temp ring_table.txt $lines] [target_file 120]] 0
} -result 1

test input-1.4 {table cut short} -body {
    lindex [run_fit [table_file [lrange $counts 0 30]] [target_file 120]] 0
} -result 1

test input-1.5 {codes out of order} -body {
    set lines {}
    foreach code {0 1 3 2} {
        lappend lines "$code [lindex $counts $code]"
    }
    lindex [run_fit [write_temp ring_table.txt $lines] [target_file 120]] 0
} -result 1

test input-1.6 {counts that fall with the code} -body {
    lindex [run_fit [table_file [lreverse $counts]] [target_file 120]] 0
} -result 1

test input-1.7 {calibration table without target_cycles} -body {
    lindex [run_fit $table [write_temp cal_table.spice {"* empty"}]] 0
} -result 1

test input-1.8 {garbled threshold} -body {
    lindex [run_fit $table [write_temp cal_table.spice {".param target_cycles=120" ".csparam threshold_3=abc"}]] 0
} -result 1

test input-1.9 {thresholds for some codes only} -body {
    lindex [run_fit $table [threshold_file [lrepeat 20 120]]] 0
} -result 1

# a dac whose current grows 7 % a code, with counts of t0 + s / units and 5.5 units at code 0
proc run_dac_fit {table cal dac_lines} {
    return [run_fit $table $cal 5.5 -dac [write_temp dac_table.txt $dac_lines]]
}

set currents {}
set dac_counts {}
for {set code 0} {$code < 32} {incr code} {
    set current [expr {30.0 * 1.07 ** $code}]
    lappend currents $current
    lappend dac_counts [expr {16000.0 / (40.0 + 900.0 / (5.5 * $current / 30.0))}]
}
set dac_table [table_file $dac_counts]

test dac-1.1 {known t0 and s come back through the dac table} -body {
    set result [run_dac_fit $dac_table [target_file 120] [numbered $currents]]
    list [lindex $result 0] [format %.2f [figure $result t0_ps]] [format %.0f [figure $result s_ps]]
} -result {0 40.00 900}

test dac-1.2 {without the dac table the linear units miss t0} -body {
    set result [run_fit $dac_table [target_file 120] 5.5]
    expr {abs([figure $result t0_ps] - 40.0) > 1.0}
} -result 1

test dac-2.1 {current that falls from one code to the next} -body {
    lindex [run_dac_fit $dac_table [target_file 120] [numbered [lreverse $currents]]] 0
} -result 1

test dac-2.2 {garbled current} -body {
    set lines [numbered $currents]
    lset lines 7 "7 4x.1"
    lindex [run_dac_fit $dac_table [target_file 120] $lines] 0
} -result 1

test dac-2.3 {dac table cut short} -body {
    lindex [run_dac_fit $dac_table [target_file 120] [numbered [lrange $currents 0 30]]] 0
} -result 1

test dac-2.4 {missing dac table} -body {
    lindex [run_fit $dac_table [target_file 120] 5.5 -dac [file join [temporaryDirectory] no_dac.txt]] 0
} -result 1

cleanupTests
