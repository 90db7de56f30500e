package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts plots.tcl]
set scratch [makeDirectory plots]

proc tone_record {count bin amplitude} {
    set values {}
    for {set n 0} {$n < $count} {incr n} {
        lappend values [expr {$amplitude * cos(2 * 3.141592653589793 * $bin * $n / $count)}]
    }
    return $values
}

test spectrum-1 {a tone of amplitude 2 in bin 5 of 64 has power 1 there and nowhere else} -body {
    set power [plots::spectrum [tone_record 64 5 2.0]]
    list [llength $power] [format %.6f [lindex $power 5]] [format %.6f [lindex $power 4]] [format %.6f [lindex $power 6]]
} -result {33 1.000000 0.000000 0.000000}

test spectrum-2 {a record that is not a power of two fails} -body {
    plots::spectrum [tone_record 48 5 1.0]
} -returnCodes error -result {48 samples is not a power of two}

test decision-1 {decision points are read from the bench's log} -body {
    set log [makeFile "offset_sigma_mv = 1.5\ndecision_points: {0.3 1.62} {1 1.40} {100 0.71}\n" decision.log $scratch]
    plots::decision_points $log
} -result {{0.3 1.62} {1 1.40} {100 0.71}}

test decision-2 {a garbled or missing decision line fails} -body {
    set garbled [makeFile "decision_points: {0.3 x}\n" garbled.log $scratch]
    set none [makeFile "offset_sigma_mv = 1.5\n" none.log $scratch]
    list [catch {plots::decision_points $garbled} message] $message [catch {plots::decision_points $none}]
} -match glob -result {1 {* has the decision point '0.3 x'} 1}

cleanupTests
