source [file join [file dirname [file normalize [info script]]] model_metrics.tcl]

namespace eval plots {
    variable corners {tt slow_cold slow_hot fast_cold}
    variable terminal "pngcairo size 720,420 font 'Sans,10'"
}

# SPECTRUM
# Radix-2 FFT of a real record, returned as power in each bin up to half the rate
proc plots::spectrum {values} {
    set count [llength $values]
    if {$count < 2 || ($count & ($count - 1))} {
        error "$count samples is not a power of two"
    }
    set bits [expr {int(round(log($count) / log(2)))}]
    set re [lrepeat $count 0.0]
    set im [lrepeat $count 0.0]
    for {set n 0} {$n < $count} {incr n} {
        set reversed 0
        for {set b 0} {$b < $bits} {incr b} {
            set reversed [expr {($reversed << 1) | (($n >> $b) & 1)}]
        }
        lset re $reversed [expr {double([lindex $values $n])}]
    }
    set pi 3.141592653589793
    for {set size 2} {$size <= $count} {set size [expr {2 * $size}]} {
        set half [expr {$size / 2}]
        for {set start 0} {$start < $count} {incr start $size} {
            for {set k 0} {$k < $half} {incr k} {
                set angle [expr {-2.0 * $pi * $k / $size}]
                set wr [expr {cos($angle)}]
                set wi [expr {sin($angle)}]
                set top [expr {$start + $k}]
                set bottom [expr {$top + $half}]
                set br [lindex $re $bottom]
                set bi [lindex $im $bottom]
                set tr [expr {$wr * $br - $wi * $bi}]
                set ti [expr {$wr * $bi + $wi * $br}]
                set ar [lindex $re $top]
                set ai [lindex $im $top]
                lset re $top [expr {$ar + $tr}]
                lset im $top [expr {$ai + $ti}]
                lset re $bottom [expr {$ar - $tr}]
                lset im $bottom [expr {$ai - $ti}]
            }
        }
    }
    set power {}
    for {set k 0} {$k <= $count / 2} {incr k} {
        lappend power [expr {([lindex $re $k] ** 2 + [lindex $im $k] ** 2) / double($count) ** 2}]
    }
    return $power
}

# GNUPLOT
proc plots::write_data {path rows} {
    set channel [open $path w]
    foreach row $rows {
        puts $channel [join $row " "]
    }
    close $channel
}

proc plots::gnuplot {script} {
    variable terminal
    if {[catch {exec gnuplot << "set terminal $terminal\nset termoption noenhanced\n$script"} message]} {
        error "gnuplot: $message"
    }
}

proc plots::read_ramp_codes {path} {
    if {![file exists $path]} {
        error "no ramp codes in $path"
    }
    set channel [open $path]
    set lines [lrange [split [string trim [read $channel]] \n] 1 end]
    close $channel
    set rows {}
    foreach line $lines {
        lassign $line sample code
        if {![string is integer -strict $sample] || ![string is integer -strict $code]} {
            error "unreadable line in $path: $line"
        }
        lappend rows [list $sample $code]
    }
    return $rows
}

# PLOTS
proc plots::ramp {folder run output scratch} {
    variable corners
    set curves {}
    foreach corner $corners {
        set data [file join $scratch ramp_$corner.dat]
        write_data $data [read_ramp_codes [file join $folder adc_ramp $corner ramp_codes.txt]]
        lappend curves "'$data' using 1:2 with steps title '$corner'"
    }
    gnuplot "set output '$output'
set title \"Ramp codes, 128 samples at 300 MS/s over 1.04 FS, transistors\\n$run\" noenhanced
set xlabel 'sample'
set ylabel 'output code'
set key top left
set yrange \[-1:64\]
set grid
plot [join $curves {, }]"
}

# The draw whose peak INL is the one that 95 % of the draws meet
proc plots::linearity {record corner run output scratch} {
    set draws [model_metrics::read_records $record]
    set results {}
    dict for {seed draw} $draws {
        lappend results [list $seed [model_metrics::linearity [dict get $draw ramp codes]]]
    }
    set peaks [lmap item $results {dict get [lindex $item 1] peak_inl}]
    set target [model_metrics::held_by $peaks 0.95 max]
    foreach item $results {
        if {[dict get [lindex $item 1] peak_inl] == $target} {
            lassign $item seed result
            break
        }
    }
    set rows {}
    set k 1
    foreach dnl [dict get $result dnl] inl [lrange [dict get $result inl] 0 end-1] {
        lappend rows [list $k $dnl $inl]
        incr k
    }
    set data [file join $scratch linearity.dat]
    write_data $data $rows
    gnuplot "set output '$output'
set title \"Model DNL and INL at $corner, draw $seed, the 95 % INL of [dict size $draws] draws\\n$run\" noenhanced
set xrange \[0:63\]
set xlabel 'code'
set ylabel 'LSB'
set grid
set key top right
plot '$data' using 1:2 with steps title 'DNL', '$data' using 1:3 with lines title 'INL'"
    return $seed
}

proc plots::tone {record corner run output scratch} {
    set draws [model_metrics::read_records $record]
    set seed [lindex [dict keys $draws] 0]
    set tone [dict get $draws $seed tone codes]
    set cycles [dict get $draws $seed tone setting]
    set mean [expr {[tcl::mathop::+ {*}$tone] / double([llength $tone])}]
    set power [spectrum [lmap code $tone {expr {$code - $mean}}]]
    set peak [tcl::mathfunc::max {*}$power]
    set rows {}
    set count [llength $tone]
    set k 0
    foreach value $power {
        set frequency [expr {300.0 * $k / $count}]
        lappend rows [list $frequency [expr {10.0 * log10(max($value, 1e-20) / $peak)}]]
        incr k
    }
    set data [file join $scratch spectrum.dat]
    write_data $data $rows
    set enob [format %.2f [model_metrics::enob $tone $cycles]]
    set tone_mhz [format %.1f [expr {300.0 * $cycles / $count}]]
    gnuplot "set output '$output'
set title \"Model spectrum, $tone_mhz MHz at 300 MS/s, $corner, draw $seed, ENOB $enob\\n$run\" noenhanced
set xlabel 'frequency (MHz)'
set ylabel 'dB below the tone'
set yrange \[-100:5\]
set grid
plot '$data' using 1:2 with lines notitle"
}

# Decision points as adc_model prints them in its log
proc plots::decision_points {log} {
    if {![file exists $log]} {
        error "no log $log"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    if {![regexp -line {^decision_points: (.*)$} $text -> points] || ![llength $points]} {
        error "$log has no decision points"
    }
    foreach point $points {
        lassign $point overdrive time
        if {[llength $point] != 2 || ![string is double -strict $overdrive] || ![string is double -strict $time]} {
            error "$log has the decision point '$point'"
        }
    }
    return $points
}

proc plots::decision {folder run output scratch} {
    variable corners
    set curves {}
    foreach corner $corners {
        set logs [glob -nocomplain [file join $folder adc_model ${corner}_sample_1 command.log] \
            [file join $folder adc_model $corner command.log]]
        if {![llength $logs]} {
            error "no adc_model run at $corner in $folder"
        }
        set data [file join $scratch decision_$corner.dat]
        write_data $data [lsort -real -index 0 [decision_points [lindex $logs 0]]]
        lappend curves "'$data' using 1:2 with linespoints title '$corner'"
    }
    gnuplot "set output '$output'
set title \"Decision time against overdrive, extracted slice\\n$run\" noenhanced
set xlabel 'overdrive (mV)'
set ylabel 'decision time (ns)'
set logscale x
set grid
plot [join $curves {, }]"
}

proc plots::main {arguments} {
    if {[llength $arguments] != 5} {
        error "usage: plots.tcl RAMP_FOLDER RAMP_RUN MODEL_FOLDER MODEL_RUN OUTPUT_FOLDER"
    }
    lassign $arguments ramp_folder ramp_run model_folder model_run output
    file mkdir $output
    set scratch [file join [file dirname [file normalize $model_folder]] plots]
    file mkdir $scratch
    ramp $ramp_folder $ramp_run [file join $output ramp_codes.png] $scratch
    decision $model_folder $model_run [file join $output decision_time.png] $scratch

    # Model records of the corner with the highest peak INL
    set worst {}
    foreach corner $plots::corners {
        set record [file join $model_folder adc_model ${corner}_sample_1 model model_codes.txt]
        set figures [model_metrics::figures [model_metrics::read_records $record]]
        if {$worst eq "" || [dict get $figures inl95_lsb] > [lindex $worst 1]} {
            set worst [list $corner [dict get $figures inl95_lsb] $record]
        }
    }
    lassign $worst corner inl record
    linearity $record $corner $model_run [file join $output model_linearity.png] $scratch
    tone $record $corner $model_run [file join $output model_spectrum.png] $scratch
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {plots::main $argv} message]} {
        puts stderr "plots: $message"
        exit 1
    }
}
