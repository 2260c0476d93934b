source [file join [file dirname [file normalize [info script]]] pulse.tcl]

set usage "usage: tclsh ratio_measure.tcl -wave FILE -ring FILE -start SECONDS -period SECONDS -bits BITS"

proc main {arguments} {
    set options [pulse::options $arguments {-wave -ring -start -period -bits} {-start -period}]

    set path [dict get $options -ring]
    if {![file isfile $path]} {
        pulse::fail "ring frequency file $path does not exist"
    }
    set channel [open $path r]
    set ring [string trim [read $channel]]
    close $channel
    if {![regexp $pulse::number $ring] || $ring <= 0} {
        pulse::fail "ring frequency file $path holds '$ring', not a positive number"
    }

    lassign [pulse::read_waveform [dict get $options -wave]] times values
    set result [pulse::measure $times $values [dict get $options -start] \
        [dict get $options -period] [dict get $options -bits]]

    # ring file in GHz, centres in Hz; the ratio takes the mean centre of all pulses
    set sum 0.0
    foreach pulse [dict get $result pulses] {
        set centre [expr {[dict get $pulse centre]*1e-9}]
        puts [format "fc_ghz = %.4f" $centre]
        set sum [expr {$sum + $centre}]
    }
    set mean [expr {$sum/[llength [dict get $result pulses]]}]
    puts [format "fc_over_fring = %.5f" [expr {$mean/$ring}]]
}

pulse::run ratio_measure $usage main $argv
