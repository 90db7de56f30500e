namespace eval model_metrics {
    variable codes 64
}

# RECORDS
# One line a record: "ramp SEED STEPS code ..." or "tone SEED CYCLES code ...", a ramp
# and a tone for every draw.
proc model_metrics::read_records {path} {
    variable codes
    if {![file exists $path]} {
        error "no model record $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set draws {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        lassign $fields kind seed setting
        set values [lrange $fields 3 end]
        if {$kind ni {ramp tone} || ![string is integer -strict $seed] || ![string is integer -strict $setting]
                || $setting <= 0 || [llength $values] < 2} {
            error "line $number of $path is not a record"
        }
        foreach value $values {
            if {![string is integer -strict $value] || $value < 0 || $value >= $codes} {
                error "line $number of $path has the code '$value'"
            }
        }
        if {[dict exists $draws $seed $kind]} {
            error "line $number of $path repeats the $kind of draw $seed"
        }
        dict set draws $seed $kind [dict create setting $setting codes $values]
    }
    if {![dict size $draws]} {
        error "$path holds no record"
    }
    dict for {seed draw} $draws {
        foreach kind {ramp tone} {
            if {![dict exists $draw $kind]} {
                error "draw $seed of $path has no $kind"
            }
        }
    }
    return $draws
}

# LINEARITY
# Transition k sits after every sample of a code below k. DNL and INL are taken against
# the mean width of the inner codes, which is the line through the first and last
# transitions, in LSB.
proc model_metrics::linearity {ramp} {
    variable codes
    set counts [lrepeat $codes 0]
    foreach code $ramp {
        lset counts $code [expr {[lindex $counts $code] + 1}]
    }
    if {[lindex $counts 0] == 0 || [lindex $counts end] == 0} {
        error "the ramp does not reach both end codes"
    }
    set transitions {}
    set below 0
    for {set k 1} {$k < $codes} {incr k} {
        incr below [lindex $counts [expr {$k - 1}]]
        lappend transitions $below
    }
    set first [lindex $transitions 0]
    set width [expr {double([lindex $transitions end] - $first) / ($codes - 2)}]
    if {$width <= 0} {
        error "the ramp has no inner code"
    }
    set dnl {}
    for {set k 1} {$k < $codes - 1} {incr k} {
        lappend dnl [expr {[lindex $counts $k] / $width - 1.0}]
    }
    set inl {}
    set k 0
    foreach transition $transitions {
        lappend inl [expr {($transition - $first) / $width - $k}]
        incr k
    }
    return [dict create dnl $dnl inl $inl peak_dnl [peak $dnl] peak_inl [peak $inl]]
}

proc model_metrics::peak {values} {
    set largest 0.0
    foreach value $values {
        set largest [expr {max($largest, abs($value))}]
    }
    return $largest
}

# TONE
# Least-squares fit of a sine at the record's known frequency, with an offset. The cycle
# count is odd and the record coherent, so the three terms are orthogonal.
proc model_metrics::enob {tone cycles} {
    set count [llength $tone]
    if {$cycles <= 0 || 2 * $cycles >= $count} {
        error "$cycles cycles in $count samples"
    }
    set pi 3.141592653589793
    set sum_cos 0.0
    set sum_sin 0.0
    set sum 0.0
    set n 0
    foreach code $tone {
        set phase [expr {2.0 * $pi * $cycles * $n / $count}]
        set sum_cos [expr {$sum_cos + $code * cos($phase)}]
        set sum_sin [expr {$sum_sin + $code * sin($phase)}]
        set sum [expr {$sum + $code}]
        incr n
    }
    set a [expr {2.0 * $sum_cos / $count}]
    set b [expr {2.0 * $sum_sin / $count}]
    set mean [expr {$sum / $count}]

    set error_power 0.0
    set n 0
    foreach code $tone {
        set phase [expr {2.0 * $pi * $cycles * $n / $count}]
        set fit [expr {$mean + $a * cos($phase) + $b * sin($phase)}]
        set error_power [expr {$error_power + ($code - $fit) ** 2}]
        incr n
    }
    set error_power [expr {$error_power / $count}]
    set signal_power [expr {($a * $a + $b * $b) / 2.0}]
    if {$error_power <= 0 || $signal_power <= 0} {
        error "the tone record has no signal or no error"
    }
    set sinad [expr {10.0 * log10($signal_power / $error_power)}]
    return [expr {($sinad - 1.76) / 6.02}]
}

# STATISTICS
# The figure that share of the draws meet: a peak that many stay at or below ("max"),
# or a figure that many reach or exceed ("min").
proc model_metrics::held_by {values share sense} {
    if {![llength $values]} {
        error "no draw to judge"
    }
    switch -- $sense {
        max {set sorted [lsort -real -increasing $values]}
        min {set sorted [lsort -real -decreasing $values]}
        default {error "unknown sense $sense"}
    }
    set index [expr {int(ceil($share * [llength $sorted] - 1e-9)) - 1}]
    return [lindex $sorted [expr {max($index, 0)}]]
}

# Figures of every draw, then those that 95 % of the draws meet
proc model_metrics::figures {draws} {
    set dnl {}
    set inl {}
    set enob {}
    dict for {seed draw} $draws {
        set result [linearity [dict get $draw ramp codes]]
        lappend dnl [dict get $result peak_dnl]
        lappend inl [dict get $result peak_inl]
        lappend enob [enob [dict get $draw tone codes] [dict get $draw tone setting]]
    }
    return [dict create draws [dict size $draws] \
        dnl95_lsb [held_by $dnl 0.95 max] inl95_lsb [held_by $inl 0.95 max] enob_bits [held_by $enob 0.95 min] \
        dnl_worst_lsb [peak $dnl] inl_worst_lsb [peak $inl] enob_lowest_bits [lindex [lsort -real $enob] 0]]
}

# AGREEMENT
# One line of codes, as the ramp testbench writes it
proc model_metrics::read_codes {path} {
    variable codes
    if {![file exists $path]} {
        error "no model record $path"
    }
    set channel [open $path]
    set values [regexp -all -inline {\S+} [read $channel]]
    close $channel
    if {![llength $values]} {
        error "$path holds no code"
    }
    foreach value $values {
        if {![string is integer -strict $value] || $value < 0 || $value >= $codes} {
            error "$path has the code '$value'"
        }
    }
    return $values
}

proc model_metrics::compare {model transistor} {
    if {![llength $model] || [llength $model] != [llength $transistor]} {
        error "[llength $model] model codes against [llength $transistor] transistor codes"
    }
    set mismatched 0
    set largest 0
    foreach a $model b $transistor {
        if {$a != $b} {
            incr mismatched
            set largest [expr {max($largest, abs($a - $b))}]
        }
    }
    return [dict create mismatched_samples $mismatched max_code_difference $largest]
}
