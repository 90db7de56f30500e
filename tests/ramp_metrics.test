package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root scripts ramp_metrics.tcl]
source [file join $root tests edge_table.tcl]

proc case_codes {name} {
    set channel [open [file join $::cases $name] r]
    set codes [string trim [read $channel]]
    close $channel
    return $codes
}

# Thermometer cases are stored with T62 on the left.
proc case_thermometer {name} {
    set channel [open [file join $::cases thermometers.txt] r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    foreach line $lines {
        lassign $line label text
        if {$label eq $name} {
            return [lreverse [split $text ""]]
        }
    }
    error "no thermometer case $name"
}

proc case_figures {name} {
    set table [ramp_metrics::read_table [file join $::cases $name]]
    set figures [ramp_metrics::figures [ramp_metrics::samples $table 8 128]]
    dict unset figures codes
    return $figures
}

# Runs the post on a copy of a case, the edge table of post_edges and the deck log in a
# fresh folder at the typical corner, and returns its exit status and output.
proc run_post {name {edges written}} {
    set folder [makeDirectory post_[pid]_[incr ::run_count]]
    if {$name ne ""} {
        file copy -force [file join $::cases $name] [file join $folder ramp_data.txt]
    }
    set path [file join $folder thermometer_edges.txt]
    switch -- $edges {
        written {
            write_table [post_edges] $path
        }
        garbled {
            set table [post_edges]
            dict set table rows [lreplace [dict get $table rows] 40 40 [lreplace [lindex [dict get $table rows] 40] 8 8 0.1x]]
            write_table $table $path
        }
    }
    file copy -force [file join $::cases ramp_run.log] [file join $folder run.log]
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_PROCESS) tt
    set ::env(SIGNOFF_VDDD) 1.2
    set status [catch {
        exec [info nameofexecutable] [file join $::root benches adc_ramp_post.tcl] 2>@1
    } output]
    return [list $status $output $folder]
}

# Samples read 0.875 ns after their CLK rise, as the deck's rows are
proc sample_times {warmup count} {
    set times {}
    for {set k 0} {$k < $count} {incr k} {
        lappend times [expr {($warmup + $k + 1.375) * 1e-9}]
    }
    return $times
}

# Figures in ns, rounded to the picosecond
proc timing_ns {table warmup count} {
    set timing [ramp_metrics::thermometer_timing $table [sample_times $warmup $count]]
    dict map {name value} $timing {
        expr {$name eq "samples" ? $value : round($value * 1e12) / 1e3}
    }
}

set run_count 0

# CODE SEQUENCES

test missing-ideal {every code seen} -body {
    ramp_metrics::missing_codes [case_codes codes_ideal.txt]
} -result 0

test missing-dropped {one dropped code} -body {
    ramp_metrics::missing_codes [case_codes codes_dropped.txt]
} -result 1

test missing-empty {no sample sees any code} -body {
    ramp_metrics::missing_codes {}
} -result 64

test missing-ends {codes 0 and 63 count too} -body {
    ramp_metrics::missing_codes [lrange [case_codes codes_ideal.txt] 5 end-4]
} -result 2

test falls-ideal {an ideal ramp never falls} -body {
    ramp_metrics::nonmonotonic_steps [case_codes codes_ideal.txt]
} -result 0

test falls-step-down {a code repeated after a step down} -body {
    ramp_metrics::nonmonotonic_steps [case_codes codes_step_down.txt]
} -result 1

test falls-reversed {a falling ramp falls at every step} -body {
    ramp_metrics::nonmonotonic_steps [lreverse [case_codes codes_step_down.txt]]
} -result 8

test falls-undecided {an undecided code falls from the one before} -body {
    ramp_metrics::nonmonotonic_steps {3 4 -1 5 6}
} -result 1

test step-ideal {an ideal ramp rises one code at a time} -body {
    ramp_metrics::largest_step [case_codes codes_ideal.txt]
} -result 1

test step-dropped {a dropped code is a step of two} -body {
    ramp_metrics::largest_step [case_codes codes_dropped.txt]
} -result 2

test step-worst-first {the larger jump comes first} -body {
    ramp_metrics::largest_step [case_codes codes_worst_first.txt]
} -result 3

test step-worst-last {the larger jump comes last} -body {
    ramp_metrics::largest_step [case_codes codes_worst_last.txt]
} -result 3

# THERMOMETERS

test bubble-clean {clean codes have no bubble} -body {
    list [ramp_metrics::has_bubble [case_thermometer clean_0]] \
        [ramp_metrics::has_bubble [case_thermometer clean_20]] \
        [ramp_metrics::has_bubble [case_thermometer clean_63]]
} -result {0 0 0}

test bubble-found {a 0 below a 1 anywhere is a bubble} -body {
    list [ramp_metrics::has_bubble [case_thermometer bubble_bottom]] \
        [ramp_metrics::has_bubble [case_thermometer bubble_middle]] \
        [ramp_metrics::has_bubble [case_thermometer bubble_top]] \
        [ramp_metrics::has_bubble [case_thermometer bubble_gap]] \
        [ramp_metrics::has_bubble [case_thermometer undecided]]
} -result {1 1 1 1 1}

test suppressed-clean {ones of a clean thermometer} -body {
    list [ramp_metrics::suppressed_code [case_thermometer clean_0]] \
        [ramp_metrics::suppressed_code [case_thermometer clean_20]] \
        [ramp_metrics::suppressed_code [case_thermometer clean_63]]
} -result {0 20 63}

test suppressed-bubbles {the majority removes single bubbles} -body {
    list [ramp_metrics::suppressed_code [case_thermometer bubble_bottom]] \
        [ramp_metrics::suppressed_code [case_thermometer bubble_middle]] \
        [ramp_metrics::suppressed_code [case_thermometer bubble_gap]]
} -result {1 40 30}

test suppressed-top {T62 alone above a 0 is voted down} -body {
    ramp_metrics::suppressed_code [case_thermometer bubble_top]
} -result 62

test suppressed-undecided {an undecided comparator gives no code} -body {
    ramp_metrics::suppressed_code [case_thermometer undecided]
} -result -1

# LEVELS

test level-thresholds {logic levels scale with the supply} -body {
    list [ramp_metrics::logic_level 0.35 1.2] [ramp_metrics::logic_level 0.37 1.2] \
        [ramp_metrics::logic_level 0.83 1.2] [ramp_metrics::logic_level 0.85 1.2] \
        [ramp_metrics::logic_level 0.85 1.32] [ramp_metrics::logic_level 0.93 1.32]
} -result {0 u u 1 u 1}

test level-code {D5 is the most significant bit} -body {
    ramp_metrics::output_code {1.2 0 0 0 0 0 1.2} {0 1 2 3 4 5} 1.2
} -result 32

test level-code-lsb {D0 is the least significant bit} -body {
    ramp_metrics::output_code {1.2 0 0 0 0 0 1.2} {1 2 3 4 5 6} 1.2
} -result 1

# WHOLE RAMPS

test ramp-ideal {ideal ramp, aligned to the one-clock latency} -body {
    case_figures ramp_ideal.dat
} -result {ramp_errors 0 missing_codes 0 nonmonotonic_steps 0 bubbles 0 code_mismatches 0 largest_code_step 1}

test ramp-ideal-codes {first and last counted codes} -body {
    set table [ramp_metrics::read_table [file join $cases ramp_ideal.dat]]
    set codes [dict get [ramp_metrics::figures [ramp_metrics::samples $table 8 128]] codes]
    list [llength $codes] [lrange $codes 0 5] [lrange $codes end-4 end]
} -result {128 {0 0 0 0 0 1} {62 63 63 63 63}}

test ramp-faults {two dropped codes, one fall and three bubbles} -body {
    case_figures ramp_faults.dat
} -result {ramp_errors 6 missing_codes 2 nonmonotonic_steps 1 bubbles 3 code_mismatches 0 largest_code_step 2}

test ramp-undecided {undecided comparator and output bit} -body {
    case_figures ramp_undecided.dat
} -result {ramp_errors 2 missing_codes 0 nonmonotonic_steps 1 bubbles 1 code_mismatches 2 largest_code_step 1}

test ramp-late {a sample late reads the row after the ramp} -body {
    set table [ramp_metrics::read_table [file join $cases ramp_ideal.dat]]
    dict get [ramp_metrics::figures [ramp_metrics::samples $table 9 128]] nonmonotonic_steps
} -result 1

test ramp-early {a sample early reads the warm-up} -body {
    set table [ramp_metrics::read_table [file join $cases ramp_ideal.dat]]
    dict get [ramp_metrics::figures [ramp_metrics::samples $table 7 128]] nonmonotonic_steps
} -result 1

# BAD INPUT

test bad-missing-file {a missing file fails} -body {
    ramp_metrics::read_table [file join $cases no_such_file.dat]
} -returnCodes error -match glob -result {cannot read *}

test bad-garbled {a value that is not a number fails} -body {
    ramp_metrics::read_table [file join $cases ramp_garbled_value.dat]
} -returnCodes error -match glob -result {*line 13 has a value that is not a number: 1.2x}

test bad-nan {nan fails} -body {
    ramp_metrics::read_table [file join $cases ramp_nan_value.dat]
} -returnCodes error -match glob -result {*not a number: nan}

test bad-ragged {a short row fails} -body {
    ramp_metrics::read_table [file join $cases ramp_ragged_row.dat]
} -returnCodes error -match glob -result {*line 13 has 70 fields, expected 71}

test bad-column {a missing comparator fails} -body {
    case_figures ramp_missing_column.dat
} -returnCodes error -result {column t40 is missing}

test bad-twice {a column written twice fails} -body {
    ramp_metrics::column [dict create names {time v(xadc.t5) v(t5)} rows {}] t5
} -returnCodes error -result {column t5 appears 2 times}

test bad-short {too few rows fail} -body {
    case_figures ramp_short.dat
} -returnCodes error -result {130 rows, expected at least 137}

test bad-time {rows out of order fail} -body {
    case_figures ramp_time_backwards.dat
} -returnCodes error -match glob -result {time does not increase at *}

# THERMOMETER TIMING
# Sample k (warm-up 2) is compared after the CLK rise at k + 2.5 ns, and with a delay of
# 0.3 ns its window starts at k + 2.8 ns.

test timing-known {latest and earliest transition after the encoder clock} -body {
    timing_ns [edge_table 12 0.3e-9 {{5 4.22e-9 1} {6 6.41e-9 1}}] 2 8
} -result {arrival 0.61 earliest 0.42 after_clock 0.91 clock_delay_min 0.3 clock_delay_max 0.3 samples 2}

test timing-order {the same figures with the later transition first} -body {
    timing_ns [edge_table 12 0.3e-9 {{5 4.41e-9 1} {6 6.22e-9 1}}] 2 8
} -result {arrival 0.61 earliest 0.42 after_clock 0.91 clock_delay_min 0.3 clock_delay_max 0.3 samples 2}

test timing-falling {a falling bit counts as a rising one} -body {
    timing_ns [edge_table 12 0.3e-9 {{5 4.22e-9 0} {6 6.41e-9 0}}] 2 8
} -result {arrival 0.61 earliest 0.42 after_clock 0.91 clock_delay_min 0.3 clock_delay_max 0.3 samples 2}

test timing-one-sample {two bits of one sample, the later first in the columns} -body {
    timing_ns [edge_table 12 0.3e-9 {{9 4.25e-9 1} {8 4.05e-9 1}}] 2 8
} -result {arrival 0.45 earliest 0.25 after_clock 0.75 clock_delay_min 0.3 clock_delay_max 0.3 samples 1}

test timing-same-clock {the encoder on CLK itself} -body {
    timing_ns [edge_table 12 0 {{5 5.72e-9 1}}] 2 8
} -result {arrival 0.22 earliest 0.22 after_clock 0.22 clock_delay_min 0.0 clock_delay_max 0.0 samples 1}

test timing-before-clock {a change before the encoder clock belongs to the sample before} -body {
    timing_ns [edge_table 12 0.3e-9 {{5 6.6e-9 1}}] 2 8
} -result {arrival 0.8 earliest 0.8 after_clock 1.1 clock_delay_min 0.3 clock_delay_max 0.3 samples 1}

test timing-uncounted {changes in the warm-up and after the last counted period are left out} -body {
    timing_ns [edge_table 12 0.3e-9 {{5 1.9e-9 1} {6 6.22e-9 1} {7 11.0e-9 1}}] 2 8
} -result {arrival 0.42 earliest 0.42 after_clock 0.72 clock_delay_min 0.3 clock_delay_max 0.3 samples 1}

test timing-quiet {a run where no bit changes fails} -body {
    ramp_metrics::thermometer_timing [edge_table 12 0.3e-9 {}] [sample_times 2 8]
} -returnCodes error -result {no thermometer bit changes in the 8 counted periods}

test timing-short {a run shorter than the counted periods fails} -body {
    ramp_metrics::thermometer_timing [edge_table 8 0.3e-9 {{5 5.72e-9 1}}] [sample_times 2 8]
} -returnCodes error -match glob -result {no CLK rise before and after the sample read at 8.375e-9*}

test timing-no-encoder-clock {an encoder clock that never rises fails} -body {
    set table [edge_table 12 0.3e-9 {{5 5.72e-9 1}}]
    dict set table rows [lmap row [dict get $table rows] {lreplace $row 3 3 0.0}]
    ramp_metrics::thermometer_timing $table [sample_times 2 8]
} -returnCodes error -match glob -result {the encoder clock does not rise between the CLK rises at *}

test timing-missing-clock {a table without the encoder clock fails} -body {
    set table [edge_table 12 0.3e-9 {{5 5.72e-9 1}}]
    dict set table names [lreplace [dict get $table names] 3 3 v(other)]
    ramp_metrics::thermometer_timing $table [sample_times 2 8]
} -returnCodes error -result {column encoder_clock is missing}

test timing-missing-bit {a table without one comparator fails} -body {
    set table [edge_table 12 0.3e-9 {{5 5.72e-9 1}}]
    dict set table names [lreplace [dict get $table names] 50 50 v(other)]
    ramp_metrics::thermometer_timing $table [sample_times 2 8]
} -returnCodes error -result {column t46 is missing}


# POST

test post-ideal {the post prints every ramp figure and writes the codes} -body {
    lassign [run_post ramp_ideal.dat] status output folder
    set lines [lsearch -all -inline -regexp [split $output \n] { = }]
    set lines [lsearch -all -inline -not -regexp $lines {power_mw = }]
    set channel [open [file join $folder ramp_codes.txt] r]
    set written [llength [split [string trim [read $channel]] \n]]
    close $channel
    list $status $lines $written
} -result {0 {{ramp_errors = 0} {missing_codes = 0} {nonmonotonic_steps = 0} {bubbles = 0} {code_mismatches = 0} {largest_code_step = 1} {thermometer_arrival_ns = 0.4166} {thermometer_earliest_ns = 0.4166} {thermometer_after_clk_ns = 0.4166} {encoder_clock_delay_ns = 0.0000}} 129}

test post-faults {the post sums the faults} -body {
    lassign [run_post ramp_faults.dat] status output
    list $status [lsearch -inline [split $output \n] {ramp_errors = *}]
} -result {0 {ramp_errors = 6}}

test post-missing {the post fails without its data} -body {
    lassign [run_post ""] status output
    list $status [string match {*cannot read*} $output]
} -result {1 1}

test post-edges-missing {the post fails without its edge table} -body {
    lassign [run_post ramp_ideal.dat none] status output
    list $status [string match {*cannot read*thermometer_edges.txt*} $output]
} -result {1 1}

test post-edges-garbled {the post fails on a garbled edge table} -body {
    lassign [run_post ramp_ideal.dat garbled] status output
    list $status [string match {*not a number: 0.1x*} $output]
} -result {1 1}

test post-garbled {the post fails on garbled data} -body {
    lassign [run_post ramp_garbled_value.dat] status output
    list $status [string match {*not a number*} $output]
} -result {1 1}

test post-no-folder {the post fails without a run folder} -body {
    unset -nocomplain ::env(SIGNOFF_DIR)
    list [catch {
        exec [info nameofexecutable] [file join $root benches adc_ramp_post.tcl] 2>@1
    }]
} -result 1

set failed $::tcltest::numTests(Failed)
set passed $::tcltest::numTests(Passed)
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
