package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools pulse.tcl]
set measure_script [file join $root tools pulse_measure.tcl]
set ratio_script [file join $root tools ratio_measure.tcl]
set cases [file join $root tests cases]

# Closed form for the fifth derivative of a Gaussian, whose energy spectrum
# goes as f^10 exp(-(2 pi f sigma)^2). Its peak sqrt(5)/(2 pi sigma) is
# equation 3.1, and sigma = 51 ps is the fifth-derivative entry of Table 3.1,
# in Xin Wang, "Full-Band Impulse-Radio Ultra Wideband Transceivers With
# Integrated ESD Protection", section 3.2.1. The -10 dB edges solve
# u^10 exp(-5 (u^2 - 1)) = 0.1 with u = f / peak.
set expected(51,peak) 6.978
set expected(51,low) 3.944
set expected(51,high) 10.556
set expected(51,centre) 7.250
set expected(51,span) 6.612
set expected(45,low) 4.470
set expected(45,high) 11.963
set expected(45,centre) 8.217
set expected(40,centre) 9.244

# largest |He5(x) exp(-x^2/2)|, at x = 0.6167
set shape_peak 5.783057

# For pulses of opposite sign with widths s1 and s2 at the same place, the
# correlation is -(2 s1 s2 / (s1^2 + s2^2))^5.5.
set expected(corr,51,45) -0.9579
set expected(corr,51,40) -0.8515

set start 1e-9
set period 4e-9
set pulse_offset 0.35e-9

# 0 degrees for sign +1, first lobe negative
proc shape {time centre sign sigma amplitude} {
    set x [expr {($time - $centre) / $sigma}]
    return [expr {$sign * $amplitude / $::shape_peak * ($x**5 - 10.0 * $x**3 + 15.0 * $x) * exp(-0.5 * $x * $x)}]
}

# one window on the 1 ps grid
proc grid_pulse {sign sigma amplitude centre} {
    set samples {}
    for {set j 0} {$j < 4000} {incr j} {
        lappend samples [shape [expr {$j * 1e-12}] $centre $sign $sigma $amplitude]
    }
    return $samples
}

# Each pulse is {sign sigma amplitude}. Steps are uneven (1 to 3 ps on a
# pulse, 20 to 60 ps between), as in a simulator's output.
proc write_wave {pulses} {
    set channel [file tempfile path pulse.txt]
    set count [llength $pulses]
    set end [expr {$::start + $count * $::period + 0.2e-9}]
    set time 0.0
    set k 0
    while {$time < $end} {
        set symbol [expr {int(floor(($time - $::start) / $::period))}]
        set value 0.0
        set fine 0
        if {$symbol >= 0 && $symbol < $count} {
            lassign [lindex $pulses $symbol] sign sigma amplitude
            set centre [expr {$::start + $symbol * $::period + $::pulse_offset}]
            set value [shape $time $centre $sign $sigma $amplitude]
            set fine [expr {abs($time - $centre) < 8 * $sigma}]
        }
        puts $channel [format "%.9e %.9e" $time $value]
        incr k
        set fraction [expr {fmod($k * 0.618034, 1.0)}]
        set time [expr {$time + ($fine ? 1e-12 + 2e-12 * $fraction : 20e-12 + 40e-12 * $fraction)}]
    }
    close $channel
    return $path
}

proc run_measure {arguments {script ""}} {
    if {$script eq ""} {
        set script $::measure_script
    }
    set channel [file tempfile error_path stderr.txt]
    close $channel
    set status [catch {
        exec [info nameofexecutable] $script {*}$arguments 2> $error_path
    } output details]
    set code 0
    if {$status} {
        set code [lindex [dict get $details -errorcode] 2]
    }
    set channel [open $error_path]
    set errors [string trim [read $channel]]
    close $channel
    file delete $error_path

    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict lappend figures $name $value
        }
    }
    return [dict create code $code errors $errors figures $figures]
}

proc measure_wave {pulses bits} {
    set path [write_wave $pulses]
    set result [run_measure [list -wave $path -start $::start -period $::period -bits $bits]]
    file delete $path
    return $result
}

# failure with a message and no figure
proc refused {arguments pattern {script ""}} {
    set result [run_measure $arguments $script]
    return [list [expr {[dict get $result code] != 0}] \
        [string match $pattern [dict get $result errors]] \
        [dict size [dict get $result figures]]]
}

proc case {name} {
    return [file join $::cases $name]
}

# expected is a list of {value tolerance}
proc within {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach pair $expected value $actual {
        lassign $pair target tolerance
        if {![string is double -strict $value] || abs($value - $target) > $tolerance} {
            return 0
        }
    }
    return 1
}
customMatch within within

proc lobe_signs {samples} {
    set largest [tcl::mathfunc::max {*}[lmap sample $samples {expr {abs($sample)}}]]
    set signs {}
    foreach sample $samples {
        if {abs($sample) < 0.01 * $largest} {
            continue
        }
        set sign [expr {$sample > 0 ? 1 : -1}]
        if {[lindex $signs end] ne $sign} {
            lappend signs $sign
        }
    }
    return $signs
}

# spectrum

test spectrum-1.1 {fifth derivative with sigma 51 ps: peak and -10 dB edges} -body {
    set samples [grid_pulse 1 51e-12 0.2 0.6e-9]
    set edges [pulse::band [lindex [pulse::spectra $samples {}] 0]]
    lmap key {peak low high} {expr {[dict get $edges $key] * 1e-9}}
} -match within -result [list \
    [list $expected(51,peak) 0.02] [list $expected(51,low) 0.02] [list $expected(51,high) 0.02]]

test spectrum-1.2 {two windows sharing one transform keep their own spectra} -body {
    lassign [pulse::spectra [grid_pulse 1 51e-12 0.2 0.6e-9] [grid_pulse -1 40e-12 0.1 1.5e-9]] first second
    set first [pulse::band $first]
    set second [pulse::band $second]
    list [expr {0.5e-9 * ([dict get $first low] + [dict get $first high])}] \
        [expr {0.5e-9 * ([dict get $second low] + [dict get $second high])}]
} -match within -result [list [list $expected(51,centre) 0.02] [list $expected(40,centre) 0.02]]

test amplitude-1.1 {peak-to-peak of a 0.2 V pulse} -body {
    pulse::peak_to_peak [grid_pulse 1 51e-12 0.2 0.6e-9]
} -match within -result {{0.4 0.001}}

# polarity

test template-1.1 {template has six lobes, the first negative} -body {
    lobe_signs [pulse::template 7.25e9 1e-12 1000]
} -result {-1 1 -1 1 -1 1}

test polarity-1.1 {0 degree pulse reads +1} -body {
    pulse::polarity [grid_pulse 1 51e-12 0.2 0.6e-9] 7.25e9
} -result 1

test polarity-1.2 {180 degree pulse reads -1} -body {
    pulse::polarity [grid_pulse -1 51e-12 0.2 0.6e-9] 7.25e9
} -result -1

test polarity-1.3 {late 0 degree pulse, wider than the template} -body {
    pulse::polarity [grid_pulse 1 60e-12 0.2 2.9e-9] 7.25e9
} -result 1

test polarity-1.4 {180 degree pulse near the window start} -body {
    pulse::polarity [grid_pulse -1 45e-12 0.2 0.25e-9] 8.2e9
} -result -1

# whole measurement through the command line

test measure-1.1 {pair 10: figures in symbol order} -body {
    set figures [dict get [measure_wave {{1 51e-12 0.2} {-1 45e-12 0.2}} 10] figures]
    concat [dict get $figures fc_ghz] [dict get $figures f_low_ghz] [dict get $figures f_high_ghz] \
        [dict get $figures span_ghz] [dict get $figures vpp_mv] [dict get $figures corr] \
        [dict get $figures symbol_errors]
} -match within -result [list \
    [list $expected(51,centre) 0.02] [list $expected(45,centre) 0.02] \
    [list $expected(51,low) 0.02] [list $expected(45,low) 0.02] \
    [list $expected(51,high) 0.02] [list $expected(45,high) 0.02] \
    [list $expected(51,span) 0.04] [list [expr {$expected(45,high) - $expected(45,low)}] 0.04] \
    {400 2} {400 2} [list $expected(corr,51,45) 0.003] {0 0}]

test measure-1.2 {pair 01: same figures with the bits swapped} -body {
    set figures [dict get [measure_wave {{-1 51e-12 0.2} {1 45e-12 0.2}} 01] figures]
    concat [dict get $figures fc_ghz] [dict get $figures corr] [dict get $figures symbol_errors]
} -match within -result [list \
    [list $expected(51,centre) 0.02] [list $expected(45,centre) 0.02] \
    [list $expected(corr,51,45) 0.003] {0 0}]

test measure-2.1 {corr is the highest pair, found last (110)} -body {
    set figures [dict get [measure_wave {{1 51e-12 0.2} {1 40e-12 0.2} {-1 51e-12 0.2}} 110] figures]
    concat [dict get $figures corr] [dict get $figures symbol_errors]
} -match within -result [list [list $expected(corr,51,40) 0.003] {0 0}]

test measure-2.2 {corr is the highest pair, found first (001)} -body {
    set figures [dict get [measure_wave {{-1 40e-12 0.2} {-1 51e-12 0.2} {1 51e-12 0.2}} 001] figures]
    concat [dict get $figures corr] [dict get $figures symbol_errors]
} -match within -result [list [list $expected(corr,51,40) 0.003] {0 0}]

test measure-3.1 {symbol errors count a wrong sign and an absent pulse} -body {
    set pulses {{1 51e-12 0.2} {-1 51e-12 0.2} {-1 51e-12 0.2} {1 51e-12 0.0025}}
    set figures [dict get [measure_wave $pulses 1011] figures]
    concat [dict get $figures vpp_mv] [dict get $figures symbol_errors]
} -match within -result {{400 2} {400 2} {400 2} {5 0.1} {2 0}}

test measure-3.2 {committed pair file measures cleanly} -body {
    set figures [dict get [run_measure [list -wave [case pair.txt] -start 1e-9 -period 4e-9 -bits 10]] figures]
    concat [dict get $figures fc_ghz] [dict get $figures symbol_errors]
} -match within -result [list [list $expected(51,centre) 0.03] [list $expected(51,centre) 0.03] {0 0}]

# bad inputs

test input-1.1 {missing file} -body {
    refused [list -wave [case no_such_file.txt] -start 1e-9 -period 4e-9 -bits 10] *exist*
} -result {1 1 0}

test input-1.2 {empty file} -body {
    refused [list -wave [case empty.txt] -start 1e-9 -period 4e-9 -bits 10] *no\ waveform*
} -result {1 1 0}

test input-1.3 {truncated file, cut inside the second window} -body {
    refused [list -wave [case truncated.txt] -start 1e-9 -period 4e-9 -bits 10] *ends\ at*
} -result {1 1 0}

test input-1.4 {fewer windows than bits} -body {
    refused [list -wave [case pair.txt] -start 1e-9 -period 4e-9 -bits 10110010] *2\ of\ 8\ windows*
} -result {1 1 0}

test input-1.5 {garbled field} -body {
    refused [list -wave [case garbled_field.txt] -start 1e-9 -period 4e-9 -bits 10] *line\ 191*not\ a\ number*
} -result {1 1 0}

test input-1.6 {wrong column count} -body {
    refused [list -wave [case garbled_columns.txt] -start 1e-9 -period 4e-9 -bits 10] *line\ 191*3*
} -result {1 1 0}

test input-1.7 {nan value} -body {
    refused [list -wave [case garbled_nan.txt] -start 1e-9 -period 4e-9 -bits 10] *nan*not\ a\ number*
} -result {1 1 0}

test input-1.8 {time does not increase} -body {
    refused [list -wave [case nonincreasing.txt] -start 1e-9 -period 4e-9 -bits 10] *line\ 191*increase*
} -result {1 1 0}

test input-1.9 {repeated time, as from too few digits} -setup {
    set channel [file tempfile path repeat.txt]
    puts $channel "0.0 0.0\n1.0e-12 0.1\n1.0e-12 0.2\n2.0e-12 0.1"
    close $channel
} -body {
    refused [list -wave $path -start 0 -period 4e-9 -bits 10] *line\ 3*repeats*numdgt*
} -cleanup {
    file delete $path
} -result {1 1 0}

test input-1.10 {first window before the waveform} -body {
    refused [list -wave [case pair.txt] -start -1e-9 -period 4e-9 -bits 10] *starts\ at*
} -result {1 1 0}

test options-1.1 {unknown option} -body {
    refused [list -wave [case pair.txt] -begin 1e-9 -period 4e-9 -bits 10] *unknown\ option*
} -result {1 1 0}

test options-1.2 {missing bits} -body {
    refused [list -wave [case pair.txt] -start 1e-9 -period 4e-9] *missing\ option\ -bits*
} -result {1 1 0}

test options-1.3 {odd argument count} -body {
    refused [list -wave [case pair.txt] -start 1e-9 -period 4e-9 -bits] *pairs*
} -result {1 1 0}

test options-1.4 {period with a unit} -body {
    refused [list -wave [case pair.txt] -start 1e-9 -period 4ns -bits 10] *-period*number*
} -result {1 1 0}

test options-1.5 {zero period} -body {
    refused [list -wave [case pair.txt] -start 1e-9 -period 0 -bits 10] *period*positive*
} -result {1 1 0}

test options-1.6 {bits other than 0 and 1} -body {
    refused [list -wave [case pair.txt] -start 1e-9 -period 4e-9 -bits 1x] *bits*
} -result {1 1 0}

test options-1.7 {bits of one value leave corr undefined} -body {
    refused [list -wave [case pair.txt] -start 1e-9 -period 4e-9 -bits 11] *corr*
} -result {1 1 0}

# pulse centre over ring frequency

proc ring_file {text} {
    set channel [file tempfile path ring.txt]
    puts $channel $text
    close $channel
    return $path
}

test ratio-1.1 {mean centre of the pair over a 1.16 GHz ring} -body {
    set ring [ring_file 1.16]
    set figures [dict get [run_measure [list -wave [case pair.txt] -ring $ring -start 1e-9 -period 4e-9 -bits 10] $ratio_script] figures]
    file delete $ring
    dict get $figures fc_over_fring
} -match within -result [list [list [expr {$expected(51,centre)/1.16}] 0.03]]

test ratio-1.2 {missing ring file} -body {
    refused [list -wave [case pair.txt] -ring [case no_such_ring.txt] -start 1e-9 -period 4e-9 -bits 10] *exist* $ratio_script
} -result {1 1 0}

test ratio-1.3 {garbled ring file} -body {
    set ring [ring_file "1.16 GHz"]
    set result [refused [list -wave [case pair.txt] -ring $ring -start 1e-9 -period 4e-9 -bits 10] *not\ a\ positive\ number* $ratio_script]
    file delete $ring
    set result
} -result {1 1 0}

test ratio-1.4 {zero ring frequency} -body {
    set ring [ring_file 0]
    set result [refused [list -wave [case pair.txt] -ring $ring -start 1e-9 -period 4e-9 -bits 10] *not\ a\ positive\ number* $ratio_script]
    file delete $ring
    set result
} -result {1 1 0}

cleanupTests
