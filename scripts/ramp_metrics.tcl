namespace eval ramp_metrics {
    variable code_count 64
    variable comparators 63

    # A level counts as logic only outside the middle 40 % of the supply.
    variable low_fraction 0.3
    variable high_fraction 0.7
}

# READING

proc ramp_metrics::read_table {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel

    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $names] < 2 || [string tolower [lindex $names 0]] ne "time"} {
        error "$path has no header starting with time"
    }
    set width [llength $names]

    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            error "$path line $number has [llength $fields] fields, expected $width"
        }
        foreach field $fields {
            if {![string is double -strict $field] || [string match -nocase *nan* $field]
                    || [string match -nocase *inf* $field]} {
                error "$path line $number has a value that is not a number: $field"
            }
        }
        lappend rows $fields
    }
    return [dict create names $names rows $rows]
}

# Column names as ngspice writes them, with or without v() and the instance path.
proc ramp_metrics::bare_name {name} {
    set name [string tolower $name]
    regexp {^v\((.*)\)$} $name -> name
    return [lindex [split $name .] end]
}

proc ramp_metrics::column {table name} {
    set found {}
    set index 0
    foreach candidate [dict get $table names] {
        if {[bare_name $candidate] eq $name} {
            lappend found $index
        }
        incr index
    }
    switch [llength $found] {
        0 {error "column $name is missing"}
        1 {return [lindex $found 0]}
        default {error "column $name appears [llength $found] times"}
    }
}

# LEVELS TO BITS

proc ramp_metrics::logic_level {value supply} {
    variable low_fraction
    variable high_fraction
    if {$value <= $low_fraction * $supply} {
        return 0
    }
    if {$value >= $high_fraction * $supply} {
        return 1
    }
    return u
}

# Thermometer as a list indexed by comparator, T0 first.
proc ramp_metrics::thermometer {row columns supply} {
    set bits {}
    foreach index $columns {
        lappend bits [logic_level [lindex $row $index] $supply]
    }
    return $bits
}

# Output code from D5 to D0, or -1 when any bit is undecided.
proc ramp_metrics::output_code {row columns supply} {
    set code 0
    foreach index $columns {
        set bit [logic_level [lindex $row $index] $supply]
        if {$bit eq "u"} {
            return -1
        }
        set code [expr {2 * $code + $bit}]
    }
    return $code
}

# SAMPLES
# Row j is taken just before clock edge j+1. It holds the latched thermometer of
# comparison j and the registered code of comparison j-1.

proc ramp_metrics::samples {table warmup count} {
    variable comparators
    set time_column [column $table time]
    set supply_column [column $table vddd]
    set therm_columns {}
    for {set n 0} {$n < $comparators} {incr n} {
        lappend therm_columns [column $table t$n]
    }
    set code_columns {}
    foreach bit {5 4 3 2 1 0} {
        lappend code_columns [column $table d$bit]
    }

    set rows [dict get $table rows]
    set needed [expr {$warmup + $count + 1}]
    if {[llength $rows] < $needed} {
        error "[llength $rows] rows, expected at least $needed"
    }

    set previous_time {}
    foreach row [lrange $rows 0 [expr {$needed - 1}]] {
        set time [lindex $row $time_column]
        if {$previous_time ne "" && $time <= $previous_time} {
            error "time does not increase at $time"
        }
        set previous_time $time
        if {[lindex $row $supply_column] <= 0} {
            error "no supply at $time"
        }
    }

    set result {}
    for {set k 0} {$k < $count} {incr k} {
        set therm_row [lindex $rows [expr {$warmup + $k}]]
        set code_row [lindex $rows [expr {$warmup + $k + 1}]]
        lappend result [list \
            [output_code $code_row $code_columns [lindex $code_row $supply_column]] \
            [thermometer $therm_row $therm_columns [lindex $therm_row $supply_column]]]
    }
    return $result
}

# FIGURES

proc ramp_metrics::missing_codes {codes} {
    variable code_count
    set missing 0
    for {set code 0} {$code < $code_count} {incr code} {
        if {$code ni $codes} {
            incr missing
        }
    }
    return $missing
}

# An undecided code (-1) counts as a fall from the code before it.
proc ramp_metrics::nonmonotonic_steps {codes} {
    set falls 0
    foreach previous [lrange $codes 0 end-1] code [lrange $codes 1 end] {
        if {$code < $previous} {
            incr falls
        }
    }
    return $falls
}

proc ramp_metrics::largest_step {codes} {
    set largest 0
    foreach previous [lrange $codes 0 end-1] code [lrange $codes 1 end] {
        if {$previous >= 0 && $code - $previous > $largest} {
            set largest [expr {$code - $previous}]
        }
    }
    return $largest
}

# A 0 below a 1, or an undecided comparator, is a bubble.
proc ramp_metrics::has_bubble {bits} {
    if {"u" in $bits} {
        return 1
    }
    set first_zero [lsearch -exact $bits 0]
    set last_one [lsearch -exact -all $bits 1]
    if {$first_zero < 0 || [llength $last_one] == 0} {
        return 0
    }
    return [expr {$first_zero < [lindex $last_one end]}]
}

# Code the encoder should give: ones after a majority of each comparator and its
# neighbours, with 1 below the scale and 0 above it.
proc ramp_metrics::suppressed_code {bits} {
    if {"u" in $bits} {
        return -1
    }
    set padded [list 1 {*}$bits 0]
    set ones 0
    for {set n 1} {$n <= [llength $bits]} {incr n} {
        set votes [expr {[lindex $padded [expr {$n - 1}]] + [lindex $padded $n]
                         + [lindex $padded [expr {$n + 1}]]}]
        if {$votes >= 2} {
            incr ones
        }
    }
    return $ones
}

proc ramp_metrics::figures {samples} {
    set codes {}
    set bubbles 0
    set mismatches 0
    foreach sample $samples {
        lassign $sample code bits
        lappend codes $code
        if {[has_bubble $bits]} {
            incr bubbles
        }
        if {$code != [suppressed_code $bits]} {
            incr mismatches
        }
    }
    set missing [missing_codes $codes]
    set falls [nonmonotonic_steps $codes]
    return [dict create \
        ramp_errors [expr {$missing + $falls + $bubbles}] \
        missing_codes $missing \
        nonmonotonic_steps $falls \
        bubbles $bubbles \
        code_mismatches $mismatches \
        largest_code_step [largest_step $codes] \
        codes $codes]
}

# Thermometer as text, T62 on the left.
proc ramp_metrics::thermometer_text {bits} {
    return [join [lreverse $bits] ""]
}

# THERMOMETER TIMING
# Crossings of a column through half of VDDD, interpolated between time points, as
# {time rising} pairs.
proc ramp_metrics::crossings {table name} {
    set time_column [column $table time]
    set supply_column [column $table vddd]
    set column [column $table $name]
    set result {}
    set previous {}
    foreach row [dict get $table rows] {
        set time [lindex $row $time_column]
        set level [expr {[lindex $row $column] - 0.5 * [lindex $row $supply_column]}]
        if {$previous ne ""} {
            lassign $previous previous_time previous_level
            if {$time <= $previous_time} {
                error "time does not increase at $time"
            }
            if {($previous_level < 0) != ($level < 0)} {
                set fraction [expr {$previous_level / ($previous_level - $level)}]
                lappend result [list [expr {$previous_time + $fraction * ($time - $previous_time)}] \
                    [expr {$level > $previous_level}]]
            }
        }
        set previous [list $time $level]
    }
    return $result
}

proc ramp_metrics::rising {crossings} {
    set times {}
    foreach crossing $crossings {
        lassign $crossing time rising
        if {$rising} {
            lappend times $time
        }
    }
    return $times
}

# Each sample is read at its time in sample_times, and was compared after the last CLK
# rise before it. It is registered at the encoder clock's rise one period later, so its
# window runs from the encoder clock's first rise at or after that CLK rise to the next
# one, and every thermometer crossing inside it belongs to the sample. A crossing before
# the encoder clock in its period thus counts as a very late one of the sample before.
proc ramp_metrics::thermometer_timing {table sample_times} {
    variable comparators
    set clock [rising [crossings $table clk]]
    set encoder_clock [rising [crossings $table encoder_clock]]
    set transitions {}
    for {set n 0} {$n < $comparators} {incr n} {
        foreach crossing [crossings $table t$n] {
            lappend transitions [lindex $crossing 0]
        }
    }
    set transitions [lsort -real $transitions]

    set latest {}
    set earliest {}
    set after_clock {}
    set delays {}
    foreach time $sample_times {
        set index [lsearch -real -sorted -bisect $clock $time]
        if {$index < 0 || $index + 1 >= [llength $clock]} {
            error "no CLK rise before and after the sample read at $time"
        }
        set rise [lindex $clock $index]
        set next_rise [lindex $clock [expr {$index + 1}]]
        set index [lsearch -real -sorted -bisect $encoder_clock $rise]
        if {$index < 0 || [lindex $encoder_clock $index] < $rise} {
            incr index
        }
        set start [lindex $encoder_clock $index]
        set stop [lindex $encoder_clock [expr {$index + 1}]]
        if {$start eq "" || $start >= $next_rise} {
            error "the encoder clock does not rise between the CLK rises at $rise and $next_rise"
        }
        if {$stop eq ""} {
            error "the encoder clock does not rise again after $start"
        }
        lappend delays [expr {$start - $rise}]
        set inside {}
        foreach transition $transitions {
            if {$transition >= $start && $transition < $stop} {
                lappend inside $transition
            }
        }
        if {[llength $inside]} {
            lappend latest [expr {[lindex $inside end] - $start}]
            lappend earliest [expr {[lindex $inside 0] - $start}]
            lappend after_clock [expr {[lindex $inside end] - $rise}]
        }
    }
    if {![llength $latest]} {
        error "no thermometer bit changes in the [llength $sample_times] counted periods"
    }
    return [dict create \
        arrival [tcl::mathfunc::max {*}$latest] \
        earliest [tcl::mathfunc::min {*}$earliest] \
        after_clock [tcl::mathfunc::max {*}$after_clock] \
        clock_delay_min [tcl::mathfunc::min {*}$delays] \
        clock_delay_max [tcl::mathfunc::max {*}$delays] \
        samples [llength $latest]]
}
