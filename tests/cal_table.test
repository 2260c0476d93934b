package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set generator [file join $root tools cal_table.tcl]

proc write_table {lines} {
    set channel [file tempfile path ring_table.txt]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# counts rising by a fixed ratio for every code
proc geometric_table {ratio} {
    set lines {}
    for {set code 0} {$code < 32} {incr code} {
        lappend lines [format "%d %.6f" $code [expr {100.0 * $ratio ** $code}]]
    }
    return $lines
}

proc run_generator {table ratio} {
    set sv [file tempfile sv_path cal.svh]
    close $sv
    set spice [file tempfile spice_path cal.spice]
    close $spice
    set status [catch {exec tclsh $::generator -ring $table -k $ratio -sv $sv_path -spice $spice_path 2>@1} output]
    set channel [open $sv_path r]
    set sv_text [read $channel]
    close $channel
    set channel [open $spice_path r]
    set spice_text [read $channel]
    close $channel
    file delete $sv_path $spice_path
    return [list $status $output $sv_text $spice_text]
}

proc threshold_of {text code} {
    regexp "5'd$code: threshold = 9'd(\[0-9\]+);" $text -> value
    return $value
}

# K = 6.75 makes the target exactly 160 cycles, and counts 4 % apart make a
# step of 1 - 1/1.04 = 3.85 %, so every threshold is 160 x 1.0192 = 163.1 and
# reads 163 (166 would mean a whole step)
test cal_table-1.1 {half a step above the target} -body {
    lassign [run_generator [write_table [geometric_table 1.04]] 6.75] status output sv spice
    list $status $output [threshold_of $sv 0] [threshold_of $sv 17] [threshold_of $sv 31] \
        [regexp {threshold_31=163} $spice]
} -result {0 {target_cycles = 160.000} 163 163 163 1}

# counts 10 % apart up to code 16 and 2 % apart above: 167 and 161
test cal_table-1.2 {each code keeps its own step, in both orders} -body {
    set rising {}
    set falling {}
    set count 100.0
    for {set code 0} {$code < 32} {incr code} {
        lappend rising "$code $count"
        set count [expr {$count * ($code < 16 ? 1.10 : 1.02)}]
    }
    set count 100.0
    for {set code 0} {$code < 32} {incr code} {
        lappend falling "$code $count"
        set count [expr {$count * ($code < 16 ? 1.02 : 1.10)}]
    }
    lassign [run_generator [write_table $rising] 6.75] status1 - sv1
    lassign [run_generator [write_table $falling] 6.75] status2 - sv2
    list $status1 [threshold_of $sv1 3] [threshold_of $sv1 20] \
        $status2 [threshold_of $sv2 3] [threshold_of $sv2 20]
} -result {0 167 161 0 161 167}

# a larger K lowers the target, so the ring is trimmed slower
test cal_table-1.3 {target follows K} -body {
    lassign [run_generator [write_table [geometric_table 1.04]] 7.5] status output sv
    list $status $output [threshold_of $sv 5]
} -result {0 {target_cycles = 144.000} 146}

test cal_table-2.1 {missing table fails} -body {
    lassign [run_generator /nonexistent/ring_table.txt 6.75] status output
    list $status [string match "*does not exist*" $output]
} -result {1 1}

test cal_table-2.2 {short table fails} -body {
    lassign [run_generator [write_table [lrange [geometric_table 1.04] 0 30]] 6.75] status output
    list $status [string match "*31 codes, not 32*" $output]
} -result {1 1}

test cal_table-2.3 {garbled count fails} -body {
    set lines [geometric_table 1.04]
    lset lines 7 "7 nan"
    lassign [run_generator [write_table $lines] 6.75] status output
    list $status [string match "*not a positive number*" $output]
} -result {1 1}

test cal_table-2.4 {codes out of order fail} -body {
    set lines [geometric_table 1.04]
    lset lines 7 "8 120.0"
    lassign [run_generator [write_table $lines] 6.75] status output
    list $status [string match "*expected code 7*" $output]
} -result {1 1}

test cal_table-2.5 {a count that does not rise fails} -body {
    set lines [geometric_table 1.04]
    lset lines 9 "9 100.0"
    lassign [run_generator [write_table $lines] 6.75] status output
    list $status [string match "*does not rise*" $output]
} -result {1 1}

cleanupTests
