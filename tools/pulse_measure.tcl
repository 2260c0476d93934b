source [file join [file dirname [file normalize [info script]]] pulse.tcl]

set usage "usage: tclsh pulse_measure.tcl -wave FILE -start SECONDS -period SECONDS -bits BITS"

proc main {arguments} {
    set options [pulse::options $arguments {-wave -start -period -bits} {-start -period}]
    lassign [pulse::read_waveform [dict get $options -wave]] times values
    set result [pulse::measure $times $values [dict get $options -start] \
        [dict get $options -period] [dict get $options -bits]]

    foreach pulse [dict get $result pulses] {
        foreach {name key scale} {
            fc_ghz centre 1e-9 f_low_ghz low 1e-9 f_high_ghz high 1e-9
            span_ghz span 1e-9 vpp_mv vpp 1e3
        } {
            puts [format "%s = %.4f" $name [expr {[dict get $pulse $key] * $scale}]]
        }
    }
    puts [format "corr = %.4f" [dict get $result corr]]
    puts [format "symbol_errors = %d" [dict get $result symbol_errors]]
}

pulse::run pulse_measure $usage main $argv
