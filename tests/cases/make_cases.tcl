# writes the waveform cases in this folder: tclsh tests/cases/make_cases.tcl tests/cases
set cases [lindex $argv 0]
set start 1e-9
set period 4e-9
set bits 10
set sigma 51e-12
set lines {}
set time 0.0
set k 0
set end [expr {$start + 2*$period + 0.2e-9}]
while {$time < $end} {
    set symbol [expr {int(floor(($time - $start)/$period))}]
    set value 0.0
    set fine 0
    if {$symbol >= 0 && $symbol < 2} {
        set sign [expr {[string index $bits $symbol] ? 1 : -1}]
        set x [expr {($time - $start - $symbol*$period - 0.35e-9)/$sigma}]
        set value [expr {$sign*0.2*($x**5-10*$x**3+15*$x)*exp(-0.5*$x*$x)/5.783057}]
        if {abs($x) < 7} {set fine 1}
        if {abs($value) < 1e-9} {set value 0.0}
    }
    lappend lines [list $time [format "%.6e %.6e" $time $value]]
    incr k
    set fraction [expr {fmod($k*0.618034, 1.0)}]
    set time [expr {$time + ($fine ? 2e-12 + 4e-12*$fraction : 50e-12 + 100e-12*$fraction)}]
}
proc save {path lines} {
    set channel [open $path w]
    foreach line $lines { puts $channel [lindex $line 1] }
    close $channel
}
save $cases/pair.txt $lines
save $cases/truncated.txt [lmap line $lines {if {[lindex $line 0] > 7e-9} break; set line}]
set middle [expr {[llength $lines]/2}]
set line [lindex $lines $middle 1]
save $cases/garbled_field.txt [lreplace $lines $middle $middle [list 0 [string map {e- x-} $line]]]
save $cases/garbled_columns.txt [lreplace $lines $middle $middle [list 0 "$line 0.0"]]
save $cases/garbled_nan.txt [lreplace $lines $middle $middle [list 0 "[lindex $line 0] nan"]]
set previous [lindex $lines $middle-2 1]
save $cases/nonincreasing.txt [lreplace $lines $middle $middle [list 0 "[lindex $previous 0] [lindex $line 1]"]]
close [open $cases/empty.txt w]
