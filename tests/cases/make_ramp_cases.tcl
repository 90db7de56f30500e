# Writes the made-up ramp data of tests/ramp_metrics.test and tests/encoder_power.test into this folder.
# Run with: tclsh tests/cases/make_ramp_cases.tcl

set folder [file dirname [file normalize [info script]]]
set period 3.333e-9
set supply 1.2
set warmup 8
set count 128

proc ideal_codes {count} {
    set codes {}
    for {set k 0} {$k < $count} {incr k} {
        set input [expr {-0.416 + 0.832 * ($k + 0.21) / $count}]
        set code [expr {int(floor($input / 0.0125)) + 32}]
        lappend codes [expr {min(63, max(0, $code))}]
    }
    return $codes
}

proc thermometer {code} {
    set bits {}
    for {set n 0} {$n < 63} {incr n} {
        lappend bits [expr {$n < $code}]
    }
    return $bits
}

proc level {bit} {
    global supply
    switch -- $bit {
        0 {return 0}
        1 {return $supply}
        default {return [expr {$supply / 2}]}
    }
}

proc write_lines {name lines} {
    global folder
    set channel [open [file join $folder $name] w]
    puts $channel [join $lines \n]
    close $channel
}

proc header {} {
    set names {time vddd}
    for {set n 0} {$n < 63} {incr n} {
        lappend names xadc.t$n
    }
    return [concat $names {d5 d4 d3 d2 d1 d0}]
}

# Rows as the bench writes them: row j holds the thermometer of comparison j and
# the code of comparison j-1. Each sample is a code and its thermometer bits.
# A code bit of u is written at mid supply.
proc ramp_rows {samples before after} {
    global period warmup
    set therms {}
    set codes {}
    for {set j 0} {$j < $warmup} {incr j} {
        lappend therms [thermometer $before]
        lappend codes [format %06b $before]
    }
    foreach sample $samples {
        lassign $sample code bits
        lappend therms $bits
        lappend codes $code
    }
    lappend therms [thermometer $after] [thermometer $after]

    set lines [list [header]]
    set previous_code [format %06b $before]
    for {set j 0} {$j < [llength $therms]} {incr j} {
        set row [format %.6e [expr {($j + 1.375) * $period}]]
        lappend row [level 1]
        foreach bit [lindex $therms $j] {
            lappend row [level $bit]
        }
        if {$j == 0} {
            set code [format %06b $before]
        } elseif {$j - 1 < [llength $codes]} {
            set code [lindex $codes [expr {$j - 1}]]
        } else {
            set code [format %06b $after]
        }
        foreach bit [split $code ""] {
            lappend row [level $bit]
        }
        lappend lines [join $row " "]
    }
    return $lines
}

proc clean_samples {codes} {
    set samples {}
    foreach code $codes {
        lappend samples [list [format %06b $code] [thermometer $code]]
    }
    return $samples
}

set ideal [ideal_codes $count]

# IDEAL RAMP
# The warm-up holds code 5 and the row after the last sample code 10, so a
# sample taken one row early or late shows up as a falling step.
write_lines ramp_ideal.dat [ramp_rows [clean_samples $ideal] 5 10]

# FAULTS
# Codes 20 and 41 dropped, one step back down after code 31, and three single
# bubbles that the majority removes.
set faulty {}
foreach code $ideal {
    if {$code == 20} {
        set code 19
    } elseif {$code == 41} {
        set code 42
    }
    lappend faulty $code
}
set index [lsearch -exact $faulty 31]
lset faulty [expr {$index + 2}] 30
set samples [clean_samples $faulty]
foreach k {10 60 100} {
    set bits [lindex $samples $k 1]
    set flip [expr {[lsearch -exact $bits 0] - 3}]
    lset bits $flip 0
    lset samples $k 1 $bits
}
write_lines ramp_faults.dat [ramp_rows $samples 5 10]

# UNDECIDED LEVELS
# Sample 70 has comparator 35 at mid supply, sample 90 has D2 at mid supply.
set samples [clean_samples $ideal]
set bits [lindex $samples 70 1]
lset bits 35 u
lset samples 70 1 $bits
set code [split [lindex $samples 90 0] ""]
lset code 3 u
lset samples 90 0 [join $code ""]
write_lines ramp_undecided.dat [ramp_rows $samples 5 10]

# TIME RUNNING BACKWARDS
set lines [ramp_rows [clean_samples $ideal] 5 10]
set swapped [lindex $lines 60]
lset lines 60 [lindex $lines 61]
lset lines 61 $swapped
write_lines ramp_time_backwards.dat $lines

# SHORT AND GARBLED FILES
set lines [ramp_rows [clean_samples $ideal] 5 10]
write_lines ramp_short.dat [lrange $lines 0 130]

set garbled [lrange $lines 0 20]
set row [lindex $garbled 12]
lset row 40 1.2x
lset garbled 12 [join $row " "]
write_lines ramp_garbled_value.dat $garbled

set garbled [lrange $lines 0 20]
set row [lindex $garbled 12]
lset row 40 nan
lset garbled 12 [join $row " "]
write_lines ramp_nan_value.dat $garbled

set garbled [lrange $lines 0 20]
lset garbled 12 [join [lrange [lindex $garbled 12] 0 end-1] " "]
write_lines ramp_ragged_row.dat $garbled

set trimmed {}
foreach line $lines {
    lappend trimmed [join [lreplace $line 42 42] " "]
}
write_lines ramp_missing_column.dat $trimmed

# DECK LOG
# The lines of the ramp deck that the post reads. power_analog_mw comes twice, and
# the post must take the last.
write_lines ramp_run.log [list \
    "No. of Data Rows : 15111" \
    "power_supplies_mw = 1.5100000000e+01" \
    "power_analog_mw = 1.0000000000e+00" \
    "power_analog_mw = 1.4000000000e+01" \
    "power_ref_mw = 1.0000000000e+00" \
    "power_vddd_mw = 1.0000000000e-01" \
    [format "clock_period_ns = %.10e" [expr {1e9 * $period}]]]

# CODE SEQUENCES
write_lines codes_ideal.txt [list $ideal]
set dropped {}
foreach code $ideal {
    lappend dropped [expr {$code == 40 ? 39 : $code}]
}
write_lines codes_dropped.txt [list $dropped]
write_lines codes_step_down.txt [list {0 1 2 3 4 5 4 5 6 7}]
write_lines codes_worst_first.txt [list {0 1 4 5 6 8 9}]
write_lines codes_worst_last.txt [list {0 1 3 4 5 8 9}]

# THERMOMETERS (T62 on the left)
set lines {}
foreach {name code flip} {
    clean_0 0 {} clean_63 63 {} clean_20 20 {} bubble_bottom 1 {0 1}
    bubble_middle 40 10 bubble_top 63 61 bubble_gap 30 32
} {
    set bits [thermometer $code]
    foreach n $flip {
        lset bits $n [expr {1 - [lindex $bits $n]}]
    }
    lappend lines "$name [join [lreverse $bits] {}]"
}
set bits [thermometer 30]
lset bits 29 u
lappend lines "undecided [join [lreverse $bits] {}]"
write_lines thermometers.txt $lines
