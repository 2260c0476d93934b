package require Tcl 8.6
package require math::fourier

namespace eval pulse {
    variable step 1e-12
    variable points 65536
    variable order 5
    variable absent_vpp 0.020
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

proc pulse::fail {message} {
    throw PULSE $message
}

# wrdata text, two columns
proc pulse::read_waveform {path} {
    variable number

    if {![file isfile $path]} {
        fail "waveform file $path does not exist"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set times {}
    set values {}
    set previous -Inf
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $fields] != 2} {
            fail "$path line $line_number: expected 2 columns, found [llength $fields]"
        }
        foreach field $fields {
            if {![regexp $number $field]} {
                fail "$path line $line_number: '$field' is not a number"
            }
        }
        lassign $fields time value
        if {$time == $previous} {
            fail "$path line $line_number: time $time repeats, so the file needs more digits (ngspice numdgt)"
        }
        if {$time < $previous} {
            fail "$path line $line_number: time $time does not increase"
        }
        set previous $time
        lappend times [expr {double($time)}]
        lappend values [expr {double($value)}]
    }
    if {[llength $times] < 2} {
        fail "$path holds no waveform"
    }
    return [list $times $values]
}

# linear interpolation onto the 1 ps grid
proc pulse::resample {times values begin count} {
    variable step

    set last [expr {[llength $times] - 1}]
    set index [expr {min([lsearch -sorted -bisect -real $times $begin], $last - 1)}]
    set samples {}
    for {set j 0} {$j < $count} {incr j} {
        set time [expr {$begin + $j * $step}]
        while {$index < $last - 1 && [lindex $times $index+1] <= $time} {
            incr index
        }
        set t0 [lindex $times $index]
        set t1 [lindex $times $index+1]
        set v0 [lindex $values $index]
        set v1 [lindex $values $index+1]
        lappend samples [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
    }
    return $samples
}

proc pulse::remove_mean {samples} {
    set mean [expr {[tcl::mathop::+ {*}$samples] / double([llength $samples])}]
    return [lmap sample $samples {expr {$sample - $mean}}]
}

proc pulse::peak_to_peak {samples} {
    return [expr {[tcl::mathfunc::max {*}$samples] - [tcl::mathfunc::min {*}$samples]}]
}

# energy per bin from DC to Nyquist, for two windows at once
#
# math::fourier takes about 2 s for 65,536 points on its radix-2 path, and any
# length that is not a power of two falls back to its quadratic DFT. Two real
# windows share one complex transform (x + jy) to halve that time.
proc pulse::spectra {first second} {
    variable points

    if {$second eq ""} {
        set second [lrepeat [llength $first] 0.0]
    }
    set data {}
    foreach x $first y $second {
        lappend data [list $x $y]
    }
    lappend data {*}[lrepeat [expr {$points - [llength $data]}] {0.0 0.0}]
    set transform [math::fourier::dft $data]

    set first_energy {}
    set second_energy {}
    for {set k 0} {$k <= $points / 2} {incr k} {
        lassign [lindex $transform $k] real imaginary
        lassign [lindex $transform [expr {($points - $k) % $points}]] mirror_real mirror_imaginary
        lappend first_energy [expr {(($real + $mirror_real)**2 + ($imaginary - $mirror_imaginary)**2) / 4.0}]
        lappend second_energy [expr {(($imaginary + $mirror_imaginary)**2 + ($real - $mirror_real)**2) / 4.0}]
    }
    return [list $first_energy $second_energy]
}

# -10 dB edges, first crossing outward from the peak
proc pulse::band {energy} {
    variable step
    variable points

    set resolution [expr {1.0 / ($points * $step)}]
    set last [expr {[llength $energy] - 1}]
    set peak [lindex [lsort -real -decreasing -indices $energy] 0]
    set top [lindex $energy $peak]
    if {$top <= 0.0} {
        return [dict create peak 0.0 low 0.0 high 0.0]
    }
    set level [lmap bin $energy {expr {10.0 * log10(max($bin, 1e-30 * $top) / $top)}}]

    set low 0.0
    for {set i $peak} {$i > 0} {incr i -1} {
        set inner [lindex $level $i]
        set outer [lindex $level $i-1]
        if {$outer <= -10.0} {
            set low [expr {($i - ($inner + 10.0) / ($inner - $outer)) * $resolution}]
            break
        }
    }

    set high [expr {$last * $resolution}]
    for {set i $peak} {$i < $last} {incr i} {
        set inner [lindex $level $i]
        set outer [lindex $level $i+1]
        if {$outer <= -10.0} {
            set high [expr {($i + ($inner + 10.0) / ($inner - $outer)) * $resolution}]
            break
        }
    }

    return [dict create peak [expr {$peak * $resolution}] low $low high $high]
}

# fifth derivative of a Gaussian, first lobe negative, at most 2 limit + 1 long
proc pulse::template {centre spacing limit} {
    variable order

    set sigma [expr {sqrt($order) / (2.0 * acos(-1.0) * $centre)}]
    set half [expr {min(int(ceil(5.0 * $sigma / $spacing)), $limit)}]
    set shape {}
    for {set k -$half} {$k <= $half} {incr k} {
        set x [expr {$k * $spacing / $sigma}]
        lappend shape [expr {($x**5 - 10.0 * $x**3 + 15.0 * $x) * exp(-0.5 * $x * $x)}]
    }
    return $shape
}

# +1 for 0 degrees, -1 for 180 degrees
#
# The search uses every fourth sample (4 ps), still 30 points per period at
# 8 GHz, because a 1 ps search takes most of a second per pulse.
proc pulse::polarity {samples centre} {
    variable step

    set coarse [lmap {sample skip1 skip2 skip3} $samples {set sample}]
    set shape [template $centre [expr {4 * $step}] [llength $coarse]]
    set length [llength $shape]
    set padding [lrepeat [expr {($length - 1) / 2}] 0.0]
    set padded [concat $padding $coarse $padding]

    set best 0.0
    for {set lag 0} {$lag < [llength $coarse]} {incr lag} {
        set sum 0.0
        foreach weight $shape sample [lrange $padded $lag [expr {$lag + $length - 1}]] {
            set sum [expr {$sum + $weight * $sample}]
        }
        if {abs($sum) > abs($best)} {
            set best $sum
        }
    }
    return [expr {$best >= 0.0 ? 1 : -1}]
}

# zero lag, normalised
proc pulse::correlation {first second} {
    set product 0.0
    set first_energy 0.0
    set second_energy 0.0
    foreach x $first y $second {
        set product [expr {$product + $x * $y}]
        set first_energy [expr {$first_energy + $x * $x}]
        set second_energy [expr {$second_energy + $y * $y}]
    }
    if {$first_energy == 0.0 || $second_energy == 0.0} {
        return 0.0
    }
    return [expr {$product / sqrt($first_energy * $second_energy)}]
}

proc pulse::measure {times values start period bits} {
    variable step
    variable points
    variable absent_vpp

    if {![regexp {^[01]+$} $bits]} {
        fail "bits must be a string of 0 and 1, got '$bits'"
    }
    if {[string first 1 $bits] < 0 || [string first 0 $bits] < 0} {
        fail "bits must hold both a 1 and a 0 to measure corr"
    }
    if {!($period > 0.0)} {
        fail "period must be positive, got $period"
    }
    set count [expr {int(round($period / $step))}]
    if {$count < 2 || $count > $points} {
        fail "period $period s gives $count samples, outside 2 to $points"
    }

    # every window inside the file
    set symbols [string length $bits]
    set first_time [lindex $times 0]
    set last_time [lindex $times end]
    set needed [expr {$start + ($symbols - 1) * $period + ($count - 1) * $step}]
    if {$start < $first_time} {
        fail "waveform starts at $first_time s, after the first window at $start s"
    }
    if {$needed > $last_time} {
        set held [expr {max(0, int(floor(($last_time - $start) / $period)))}]
        fail "waveform ends at $last_time s, holding $held of $symbols windows (needs $needed s)"
    }

    # A static offset across the pads would add a sinc at DC taller than the
    # pulse's own band, so every window loses its mean first.
    set windows {}
    for {set k 0} {$k < $symbols} {incr k} {
        set begin [expr {$start + $k * $period}]
        lappend windows [remove_mean [resample $times $values $begin $count]]
    }

    set energies {}
    foreach {first second} $windows {
        lappend energies {*}[spectra $first $second]
    }

    # per pulse
    set pulses {}
    set symbol_errors 0
    foreach samples $windows energy [lrange $energies 0 $symbols-1] bit [split $bits ""] {
        set edges [band $energy]
        set low [dict get $edges low]
        set high [dict get $edges high]
        set centre [expr {0.5 * ($low + $high)}]
        set vpp [peak_to_peak $samples]

        set sent [expr {$bit ? 1 : -1}]
        if {$vpp < $absent_vpp || $centre <= 0.0 || [polarity $samples $centre] != $sent} {
            incr symbol_errors
        }
        lappend pulses [dict create centre $centre low $low high $high \
            span [expr {$high - $low}] vpp $vpp]
    }

    # worst 0/180 pair
    set worst -Inf
    foreach i [lsearch -all [split $bits ""] 1] {
        foreach j [lsearch -all [split $bits ""] 0] {
            set worst [expr {max($worst, [correlation [lindex $windows $i] [lindex $windows $j]])}]
        }
    }

    return [dict create pulses $pulses corr $worst symbol_errors $symbol_errors]
}

package provide pulse 1.0

# name and value pairs, every name required, numbers checked where asked
proc pulse::options {arguments names {numeric {}}} {
    variable number
    if {[llength $arguments] % 2} {
        throw {PULSE USAGE} "options come in name and value pairs"
    }
    set options [dict create]
    foreach {name value} $arguments {
        if {$name ni $names} {
            throw {PULSE USAGE} "unknown option $name"
        }
        dict set options $name $value
    }
    foreach name $names {
        if {![dict exists $options $name]} {
            throw {PULSE USAGE} "missing option $name"
        }
    }
    foreach name $numeric {
        if {![regexp $number [dict get $options $name]]} {
            throw {PULSE USAGE} "$name must be a number, got '[dict get $options $name]'"
        }
    }
    return $options
}

# command-line front end: usage and input errors exit 1, anything else 2
proc pulse::run {program usage main arguments} {
    try {
        $main $arguments
    } trap {PULSE USAGE} message {
        puts stderr "$program: $message\n$usage"
        exit 1
    } trap PULSE message {
        puts stderr "$program: $message"
        exit 1
    } on error {message details} {
        puts stderr [dict get $details -errorinfo]
        exit 2
    }
}
