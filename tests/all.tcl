package require tcltest 2.5
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
if {[llength [glob -nocomplain -directory $here *.test]] == 0} {
    puts stderr "no test files in $here"
    exit 1
}

configure -testdir $here {*}$argv
exit [runAllTests]
