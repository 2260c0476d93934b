source [file join [file dirname [file normalize [info script]]] pulse.tcl]

set usage "usage: tclsh plot_pulse.tcl -wave FILE -start SECONDS -period SECONDS -out FOLDER"

proc write_columns {path rows} {
    set channel [open $path w]
    foreach row $rows {
        puts $channel [join $row " "]
    }
    close $channel
}

proc main {arguments} {
    set options [pulse::options $arguments {-wave -start -period -out} {-start -period}]
    set out [dict get $options -out]
    lassign [pulse::read_waveform [dict get $options -wave]] times values
    set start [dict get $options -start]
    set period [dict get $options -period]
    set count [expr {int(round($period / $pulse::step))}]

    # first two symbols, 0 and 180 degrees
    set first [pulse::remove_mean [pulse::resample $times $values $start $count]]
    set second [pulse::remove_mean [pulse::resample $times $values [expr {$start + $period}] $count]]
    lassign [pulse::spectra $first $second] energy_first energy_second

    set rows {}
    for {set i 0} {$i < 1500} {incr i} {
        lappend rows [list $i [expr {1e3*[lindex $first $i]}] [expr {1e3*[lindex $second $i]}]]
    }
    write_columns [file join $out pulse.dat] $rows

    set resolution [expr {1.0 / ($pulse::points * $pulse::step)}]
    set top [tcl::mathfunc::max {*}$energy_first]
    set rows {}
    for {set k 1} {$k * $resolution < 15e9} {incr k} {
        set level [expr {10.0*log10(max([lindex $energy_first $k], 1e-12*$top)/$top)}]
        lappend rows [list [expr {$k * $resolution * 1e-9}] $level]
    }
    write_columns [file join $out spectrum.dat] $rows

    set edges [pulse::band $energy_first]
    set low [expr {[dict get $edges low]*1e-9}]
    set high [expr {[dict get $edges high]*1e-9}]
    set channel [open [file join $out plots.gp] w]
    puts $channel [string map [list @out@ $out @low@ $low @high@ $high] {
set terminal pngcairo size 640,360 font ",10" noenhanced
set grid
set output "@out@/pulse.png"
set xlabel "time from the tx_clk edge (ps)"
set ylabel "v(padp) - v(padn) (mV)"
plot "@out@/pulse.dat" using 1:2 with lines title "tx_data = 1", "" using 1:3 with lines title "tx_data = 0"
set output "@out@/spectrum.png"
set xlabel "frequency (GHz)"
set ylabel "energy spectrum (dB)"
set yrange [-40:2]
set arrow from @low@,-40 to @low@,2 nohead dashtype 2
set arrow from @high@,-40 to @high@,2 nohead dashtype 2
plot "@out@/spectrum.dat" using 1:2 with lines title "tx_data = 1", -10 with lines dashtype 3 title "-10 dB"
}]
    close $channel
    exec gnuplot [file join $out plots.gp]
}

pulse::run plot_pulse $usage main $argv
