package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [makeDirectory startup]

# The control block of the bench, run on sources that draw known waveforms
proc control_block {} {
    set channel [open [file join $::root benches startup.sp]]
    set text [read $channel]
    close $channel
    if {![regexp {\n(\.control\n.*\n\.endc)\n} $text -> block]} {
        error "no control block in benches/startup.sp"
    }
    return $block
}

# One pulse a period: PHI2XP in the first half, PHI1X in the second, and Q from the
# period given on. Levels are fractions of the final level, one a period.
proc waveform {name starts levels high} {
    set points [list 0 0]
    foreach start $starts level $levels {
        set rise [expr {$start + 0.2e-9}]
        set fall [expr {$start + 1.4e-9}]
        lappend points [format %.4e $rise] 0 [format %.4e [expr {$rise + 50e-12}]] [expr {$level * $high}]
        lappend points [format %.4e $fall] [expr {$level * $high}] [format %.4e [expr {$fall + 50e-12}]] 0
    }
    return "V$name $name 0 PWL([join $points { }])"
}

proc run_count {phi1x phi2xp decided args} {
    set vdd 1.2
    set period 3.3333e-9
    set first 3.78e-9
    set count [llength $phi1x]
    set starts {}
    set halves {}
    for {set k 0} {$k < $count} {incr k} {
        lappend starts [expr {$first + $k * $period}]
        lappend halves [expr {$first + $k * $period + $period / 2}]
    }
    set q_from [expr {$first + ($decided - 1) * $period + 1.0e-9}]
    set lines [list "* startup count on known waveforms"]
    lappend lines [waveform phi2xp $starts $phi2xp 1.9]
    lappend lines [waveform phi1x $halves $phi1x 1.74]
    if {"noq" ni $args} {
        lappend lines "Vq q 0 PWL(0 0 [format %.4e $q_from] 0 [format %.4e [expr {$q_from + 50e-12}]] $vdd)"
    }
    lappend lines "Vqb qb 0 PWL(0 $vdd [format %.4e $q_from] $vdd [format %.4e [expr {$q_from + 50e-12}]] 0)"
    set tstop [expr {$first + $count * $period}]
    lappend lines ".csparam vdd=$vdd tper=$period tfirst=$first tstop=$tstop nper=$count"
    lappend lines [control_block] .end
    set deck [file join $::scratch count[incr ::decks].sp]
    set channel [open $deck w]
    puts $channel [join $lines \n]
    close $channel
    catch {exec ngspice -b $deck 2>@1} output
    if {[regexp -line {^startup_periods\s*=\s*(\S+)} $output -> value]} {
        return [expr {int($value)}]
    }
    return none
}

set decks 0
set settled {1 1 1 1 1 1 1 1 1 1}

test startup-1 {levels reach their final values in period 4} -body {
    run_count {0.8 0.8 0.8 1 1 1 1 1 1 1} {0.9 0.9 0.9 1 1 1 1 1 1 1} 1
} -result 4

test startup-2 {the latch decides correctly from period 6 on} -body {
    run_count $settled $settled 6
} -result 6

test startup-3 {a period 6 % low after one 3 % low restarts the count} -body {
    run_count {0.97 0.94 1 1 1 1 1 1 1 1} $settled 1
} -result 3

test startup-4 {a period 6 % high on PHI2XP restarts the count} -body {
    run_count $settled {1 1 1 1 1.06 1 1 1 1 1} 1
} -result 6

test startup-5 {both lines within 5 % from the start give one period} -body {
    run_count {0.96 1 1 1 1 1 1 1 1 1} {1.04 1 1 1 1 1 1 1 1 1} 1
} -result 1

test startup-6 {a wrong decision in the last period gives no count} -body {
    run_count $settled $settled 11
} -result none

test startup-7 {PHI1X without a boost gives no count} -body {
    run_count {0.6 0.6 0.6 0.6 0.6 0.6 0.6 0.6 0.6 0.6} $settled 1
} -result none

test startup-8 {a missing latch output gives no count} -body {
    run_count $settled $settled 1 noq
} -result none

cleanupTests
