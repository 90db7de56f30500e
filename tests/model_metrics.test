package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts model_metrics.tcl]
set scratch [makeDirectory model_metrics]

# RAMPS
# A ramp with the given sample count in each code
proc ramp_of {widths} {
    set codes {}
    set code 0
    foreach width $widths {
        lappend codes {*}[lrepeat $width $code]
        incr code
    }
    return $codes
}

proc widths {{changes {}}} {
    set widths [lrepeat 64 4]
    foreach {code width} $changes {
        lset widths $code $width
    }
    return $widths
}

proc rounded {values} {
    lmap value $values {format %.3f $value}
}

test linearity-1 {an ideal ramp has no DNL or INL} -body {
    set result [model_metrics::linearity [ramp_of [widths]]]
    list [dict get $result peak_dnl] [dict get $result peak_inl] [llength [dict get $result dnl]] [llength [dict get $result inl]]
} -result {0.0 0.0 62 63}

test linearity-2 {a code 1.5 LSB wide before one 0.5 LSB wide} -body {
    set result [model_metrics::linearity [ramp_of [widths {10 6 11 2}]]]
    list [rounded [lrange [dict get $result dnl] 8 11]] [rounded [lrange [dict get $result inl] 9 12]] \
        [format %.3f [dict get $result peak_dnl]] [format %.3f [dict get $result peak_inl]]
} -result {{0.000 0.500 -0.500 0.000} {0.000 0.500 0.000 0.000} 0.500 0.500}

test linearity-3 {the same codes in the other order move the transition the other way} -body {
    set result [model_metrics::linearity [ramp_of [widths {10 2 11 6}]]]
    list [rounded [lrange [dict get $result inl] 10 11]] [format %.3f [dict get $result peak_inl]]
} -result {{-0.500 0.000} 0.500}

test linearity-4 {a missing code has a DNL of -1} -body {
    set result [model_metrics::linearity [ramp_of [widths {20 0 21 8}]]]
    rounded [lrange [dict get $result dnl] 19 20]
} -result {-1.000 1.000}

test linearity-5 {a ramp that misses an end code fails} -body {
    model_metrics::linearity [ramp_of [lrange [widths] 0 end-1]]
} -returnCodes error -result {the ramp does not reach both end codes}

# TONES
proc tone_of {bits count cycles} {
    set step [expr {1 << (6 - $bits)}]
    set amplitude [expr {31.5}]
    set codes {}
    for {set n 0} {$n < $count} {incr n} {
        set value [expr {32 + $amplitude * sin(2 * 3.141592653589793 * $cycles * $n / $count)}]
        set code [expr {$step * int(floor($value / $step))}]
        lappend codes [expr {min(63, max(0, $code))}]
    }
    return $codes
}

test enob-1 {a 6-bit quantized full-scale sine gives about 6 bits} -body {
    set enob [model_metrics::enob [tone_of 6 1024 479] 479]
    expr {$enob > 5.9 && $enob < 6.1}
} -result 1

test enob-2 {the same sine on 5 bits gives about 5 bits} -body {
    set enob [model_metrics::enob [tone_of 5 1024 479] 479]
    expr {$enob > 4.9 && $enob < 5.1}
} -result 1

test enob-3 {a tone record with too few samples for its cycles fails} -body {
    model_metrics::enob [tone_of 6 16 9] 9
} -returnCodes error -result {9 cycles in 16 samples}

# STATISTICS
test held-1 {the peak that 95 % of 20 draws stay at, in both orders} -body {
    set values {}
    for {set k 1} {$k <= 20} {incr k} {
        lappend values [expr {0.1 * $k}]
    }
    list [model_metrics::held_by $values 0.95 max] [model_metrics::held_by [lreverse $values] 0.95 max] \
        [model_metrics::held_by $values 0.95 min] [model_metrics::held_by [lreverse $values] 0.95 min]
} -result {1.9000000000000001 1.9000000000000001 0.2 0.2}

test held-2 {no draw fails} -body {
    model_metrics::held_by {} 0.95 max
} -returnCodes error -result {no draw to judge}

# RECORDS
proc write_record {name lines} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

set good [list "ramp 7 4 [ramp_of [widths]]" "tone 7 479 [tone_of 6 1024 479]" \
    "ramp 8 4 [ramp_of [widths {10 6 11 2}]]" "tone 8 479 [tone_of 5 1024 479]"]

test records-1 {two draws read and judged} -body {
    set figures [model_metrics::figures [model_metrics::read_records [write_record good.txt $good]]]
    list [dict get $figures draws] [format %.3f [dict get $figures dnl95_lsb]] [format %.3f [dict get $figures inl95_lsb]] \
        [expr {[dict get $figures enob_bits] < 5.1}] [expr {[dict get $figures enob_lowest_bits] == [dict get $figures enob_bits]}]
} -result {2 0.500 0.500 1 1}

test records-2 {a missing record file fails} -body {
    model_metrics::read_records [file join $scratch absent.txt]
} -returnCodes error -match glob -result {no model record *absent.txt}

test records-3 {a garbled code fails} -body {
    model_metrics::read_records [write_record garbled.txt [lreplace $good 0 0 "ramp 7 4 0 0 x 1"]]
} -returnCodes error -match glob -result {line 1 of * has the code 'x'}

test records-4 {a code beyond 63 fails} -body {
    model_metrics::read_records [write_record high.txt [lreplace $good 1 1 "tone 7 479 3 64 2"]]
} -returnCodes error -match glob -result {line 2 of * has the code '64'}

test records-5 {a draw without its tone fails} -body {
    model_metrics::read_records [write_record lone.txt [lrange $good 0 2]]
} -returnCodes error -match glob -result {draw 8 of * has no tone}

test records-6 {an unknown line fails} -body {
    model_metrics::read_records [write_record unknown.txt [linsert $good 1 "spectrum 7 1 2 3"]]
} -returnCodes error -match glob -result {line 2 of * is not a record}

test records-7 {an empty record fails} -body {
    model_metrics::read_records [write_record empty.txt {}]
} -returnCodes error -match glob -result {* holds no record}

# AGREEMENT
test compare-1 {equal records agree} -body {
    model_metrics::compare {0 1 2 3} {0 1 2 3}
} -result {mismatched_samples 0 max_code_difference 0}

test compare-2 {differences are counted and the largest is kept, in both orders} -body {
    list [model_metrics::compare {0 1 5 3 4} {0 2 2 3 4}] [model_metrics::compare {0 2 2 3 4} {0 1 5 3 4}] \
        [model_metrics::compare {9 1 2} {7 1 3}]
} -result {{mismatched_samples 2 max_code_difference 3} {mismatched_samples 2 max_code_difference 3} {mismatched_samples 2 max_code_difference 2}}

test compare-3 {records of unequal length fail} -body {
    model_metrics::compare {0 1 2} {0 1}
} -returnCodes error -result {3 model codes against 2 transistor codes}

test codes-1 {a code line is read} -body {
    model_metrics::read_codes [write_record codes.txt {" 0 0 1 63"}]
} -result {0 0 1 63}

test codes-2 {a garbled or empty code line fails} -body {
    list [catch {model_metrics::read_codes [write_record codes_bad.txt {" 0 1.5 2"}]} message] $message \
        [catch {model_metrics::read_codes [write_record codes_empty.txt {""}]}]
} -match glob -result {1 {* has the code '1.5'} 1}

cleanupTests
