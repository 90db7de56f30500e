source [file join [file dirname [file normalize [info script]]] .. scripts spice_run.tcl]
source [file join [file dirname [file normalize [info script]]] comparator_timing_post.tcl]

namespace eval model_blocks {
    variable here [file dirname [file normalize [info script]]]
    variable keys {
        offset_mean_mv offset_sigma_mv offset_count noise_mv string_noise_fraction
        decision_points decision_tau_ns decision_offset_ns window_ns track_delay_ps
        track_ramp_ps memory_mv memory_step_mv edge_low_mv edge_high_mv sample_ns
    }
    variable slices 40     ;# slices of the offset deck
    variable delay 150e-12 ;# read of Y-X after PHI7B falls through VDDA/2
    variable checked 0.010 ;# overdrive from which a slice must decide its own way
}

# NUMBERS
proc model_blocks::number {value what} {
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
        error "$what is not a number: $value"
    }
    return $value
}

proc model_blocks::mean {values} {
    if {![llength $values]} {
        error "no values to average"
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# Sample standard deviation
proc model_blocks::sigma {values} {
    set count [llength $values]
    if {$count < 2} {
        error "a spread needs two values or more, got $count"
    }
    set average [mean $values]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $average) ** 2}]
    }
    return [expr {sqrt($sum / ($count - 1))}]
}

# OFFSET
# Input at which a response linear in the input vanishes, from two inputs and their responses.
# The response must grow with the input.
proc model_blocks::zero_crossing {low low_response high high_response} {
    if {$high <= $low} {
        error "inputs out of order: $low and $high"
    }
    set gain [expr {($high_response - $low_response) / ($high - $low)}]
    if {$gain <= 0} {
        error "the response does not grow with the input (gain $gain)"
    }
    return [expr {$low - $low_response / $gain}]
}

# Instant at which Y-X is read in a cycle: delay after PHI7B falls through VDDA/2
proc model_blocks::read_instant {waves plan cycle delay} {
    set start [timing::cycle_start $plan $cycle]
    set middle [expr {[timing::value_at $waves vdda $start] / 2}]
    set fall [first_crossing $waves phi7b $middle fall $start [timing::cycle_end $plan $cycle] "cycle $cycle"]
    return [expr {$fall + $delay}]
}

# Offset in V of every slice xunitK of the offset run, from its Y-X in cycles 2 and 3, which
# see the inputs of the line "inputs LOW HIGH"
proc model_blocks::read_offsets {text waves {count {}}} {
    variable delay
    set plan [dict create windows {}]
    set inputs {}
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        switch -- [lindex $fields 0] {
            window {
                if {[llength $fields] != 3 || ![string is integer -strict [lindex $fields 1]]} {
                    error "unreadable line: $line"
                }
                dict set plan windows [lindex $fields 1] [number [lindex $fields 2] "start of cycle [lindex $fields 1]"]
            }
            inputs {
                if {[llength $fields] != 3} {
                    error "unreadable line: $line"
                }
                set inputs [lmap value [lrange $fields 1 2] {number $value "an input"}]
            }
        }
    }
    if {![llength $inputs]} {
        error "the run printed no inputs"
    }
    lassign $inputs low high
    set slices [lsort -integer [lmap name [dict keys $waves] {
        if {![regexp {^xunit(\d+)\.xslice\.y$} $name -> index]} continue
        set index
    }]]
    if {$count ne "" && [llength $slices] != $count} {
        error "[llength $slices] slices in the waveforms, expected $count"
    }
    if {![llength $slices]} {
        error "no slice in the waveforms"
    }
    set instants [lmap cycle {2 3} {read_instant $waves $plan $cycle $delay}]
    set offsets {}
    foreach index $slices {
        set leads [lmap instant $instants {
            expr {[timing::value_at $waves xunit$index.xslice.y $instant] - [timing::value_at $waves xunit$index.xslice.x $instant]}
        }]
        if {[catch {zero_crossing $low [lindex $leads 0] $high [lindex $leads 1]} offset]} {
            error "slice $index: $offset"
        }
        lappend offsets $offset
    }
    return $offsets
}

proc model_blocks::offset_figures {text waves {count {}}} {
    set offsets [read_offsets $text $waves $count]
    set millivolts [lmap offset $offsets {expr {1000 * $offset}}]
    return [dict create offset_mean_mv [mean $millivolts] offset_sigma_mv [sigma $millivolts] \
        offset_count [llength $offsets]]
}

# NOISE
# Each state's section starts with "state NAME" and holds the integrated output noise as
# "onoise_total = V" and one line a noise source. A source name that another name extends is
# a device total, which ngspice prints wrongly for the OSDI devices, so only the sources count.
proc model_blocks::read_noise {text} {
    set sections [dict create]
    set state ""
    foreach line [split $text \n] {
        if {[regexp {^state (\w+)\s*$} $line -> state]} {
            dict set sections $state [dict create total {} sources {}]
            continue
        }
        if {$state eq "" || ![regexp {^onoise_total(?:_(.*\S))?\s*=\s*(\S+)\s*$} $line -> name value]} {
            continue
        }
        set value [number $value "noise of [expr {$name eq {} ? {the output} : $name}]"]
        if {$name eq ""} {
            dict set sections $state total $value
        } else {
            dict set sections $state sources [concat [dict get $sections $state sources] [list $name $value]]
        }
    }
    dict for {state section} $sections {
        if {[dict get $section total] eq ""} {
            error "no integrated noise in state $state"
        }
    }
    return $sections
}

# Squared noise of the sources whose names match pattern, and of all sources
proc model_blocks::noise_power {sources pattern} {
    set names [dict keys $sources]
    set matched 0.0
    set all 0.0
    foreach {name value} $sources {
        set device 0
        foreach other $names {
            if {[string first ${name}_ $other] == 0} {
                set device 1
                break
            }
        }
        if {$device} {
            continue
        }
        set all [expr {$all + $value ** 2}]
        if {[regexp $pattern $name]} {
            set matched [expr {$matched + $value ** 2}]
        }
    }
    return [list $matched $all]
}

# States autozero, tracking and comparing, with alpha and the gain of the comparing state
# printed as "alpha = A" and "gain = G". The string is every rppd of the deck's segments and
# the slice's own segment.
proc model_blocks::noise_figures {text} {
    set figures [spice_run::figures $text {alpha gain} {alpha gain}]
    set alpha [dict get $figures alpha]
    set gain [dict get $figures gain]
    if {$alpha <= 0 || $gain <= 0} {
        error "alpha $alpha and gain $gain must be positive"
    }
    set sections [read_noise $text]
    set scales [dict create autozero [expr {1 / $alpha}] tracking 1.0 comparing [expr {1 / $gain}]]
    set total 0.0
    set string 0.0
    dict for {state scale} $scales {
        if {![dict exists $sections $state]} {
            error "no noise for state $state"
        }
        set section [dict get $sections $state]
        lassign [noise_power [dict get $section sources] {^n\.(xseg\d+|xslice\.[^.]+)\.nr1_}] matched all
        set output [dict get $section total]
        if {abs($all - $output ** 2) > 0.01 * $output ** 2} {
            error "the noise sources of state $state do not add up to its total"
        }
        set total [expr {$total + ($scale * $output) ** 2}]
        set string [expr {$string + $scale ** 2 * $matched}]
    }
    if {$string <= 0} {
        error "the string makes no noise"
    }
    return [dict create noise_mv [expr {1000 * sqrt($total)}] string_noise_fraction [expr {$string / $total}]]
}

# TIMING RUN
# Requests of the timing deck: window CYCLE TIME, comparison CYCLE OUTPUT...,
# edge INSTANCE CYCLE THRESHOLD, memory INSTANCE CYCLE REFP REFN,
# track CYCLE LEVEL LINE PLATE rise|fall SOURCE, decision SLICE CYCLE OVERDRIVE
proc model_blocks::read_plan {text} {
    set plan [dict create windows {} comparison {} edge {} memory {} track {} decision {} still {}]
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        set kind [lindex $fields 0]
        switch -- $kind {
            window {
                if {[llength $fields] != 3 || ![string is integer -strict [lindex $fields 1]]} {
                    error "unreadable line: $line"
                }
                dict set plan windows [lindex $fields 1] [number [lindex $fields 2] "start of cycle [lindex $fields 1]"]
            }
            comparison {
                if {[llength $fields] < 3} {
                    error "unreadable line: $line"
                }
                dict set plan comparison [lrange $fields 1 end]
            }
            still {
                if {[llength $fields] != 5 || ![string is double -strict [lindex $fields 1]]
                        || ![string is integer -strict [lindex $fields 2]]} {
                    error "unreadable line: $line"
                }
                dict set plan still [lindex $fields 1] [lrange $fields 2 end]
            }
            edge - memory - track - decision {
                set sizes {edge 4 memory 5 track 7 decision 4}
                if {[llength $fields] != [dict get $sizes $kind]} {
                    error "unreadable line: $line"
                }
                dict lappend plan $kind [lrange $fields 1 end]
            }
        }
    }
    foreach kind {windows comparison edge memory track decision still} {
        if {![llength [dict get $plan $kind]]} {
            error "the run printed no $kind lines"
        }
    }
    return $plan
}

proc model_blocks::first_crossing {waves name level edge from to what} {
    set found [timing::crossings $waves $name $level $edge $from $to]
    if {![llength $found]} {
        error "$what: [string toupper $name] does not $edge through [format %.3f $level] V\
            between [format %.4g $from] and [format %.4g $to] s"
    }
    return [lindex $found 0]
}

# A slice that decides the wrong way or not at all is the circuit failing, not the simulation
# or the reading, so its error carries the code MODEL_BLOCKS CIRCUIT for the bench to tell apart.
proc model_blocks::circuit_failure {message} {
    return -code error -errorcode {MODEL_BLOCKS CIRCUIT} $message
}

# The comparison phase starts when PHI2XP rises through VDDA/2.
proc model_blocks::phase_start {waves plan cycle} {
    set start [timing::cycle_start $plan $cycle]
    set middle [expr {[timing::value_at $waves vdda $start] / 2}]
    return [first_crossing $waves phi2xp $middle rise $start [timing::cycle_end $plan $cycle] "cycle $cycle"]
}

# DECISION
# Decision time of decision slice SLICE in a cycle, from the start of the comparison phase
# to OUTP or OUTN at 0.9 VDDA, and the side that won (p or n)
proc model_blocks::decision_reading {waves plan slice cycle} {
    set start [phase_start $waves $plan $cycle]
    set end [timing::cycle_end $plan $cycle]
    set level [expr {0.9 * [timing::value_at $waves vdda $start]}]
    set best ""
    foreach side {p n} {
        set found [timing::crossings $waves out${side}d$slice $level rise $start $end]
        if {[llength $found] && ($best eq "" || [lindex $found 0] < [lindex $best 0])} {
            set best [list [lindex $found 0] $side]
        }
    }
    if {$best eq ""} {
        circuit_failure "decision slice $slice does not decide in cycle $cycle"
    }
    return [list [expr {[lindex $best 0] - $start}] [lindex $best 1]]
}

# readings: list of {overdrive seconds side}, one for each sign of every overdrive. A point is
# the overdrive in mV against the mean of its two decision times in ns. From checked up, a
# slice must decide its own way (OUTP for a positive overdrive).
proc model_blocks::decision_points {readings} {
    variable checked
    set sizes [dict create]
    foreach reading $readings {
        if {[llength $reading] != 3} {
            error "bad reading: $reading"
        }
        lassign $reading overdrive seconds side
        number $overdrive "an overdrive"
        number $seconds "a decision time"
        if {$side ni {p n}} {
            error "unknown side $side"
        }
        if {$overdrive == 0} {
            error "an overdrive of zero"
        }
        if {$seconds <= 0} {
            error "a decision time of $seconds s"
        }
        if {abs($overdrive) >= $checked && ($overdrive > 0) != ($side eq "p")} {
            circuit_failure "the slice at [expr {1000 * $overdrive}] mV decided [string toupper out$side]"
        }
        set size [format %.6g [expr {abs($overdrive)}]]
        set sign [expr {$overdrive > 0 ? "plus" : "minus"}]
        if {[dict exists $sizes $size $sign]} {
            error "two readings at $overdrive V"
        }
        dict set sizes $size $sign $seconds
    }
    set points {}
    foreach size [lsort -real [dict keys $sizes]] {
        set pair [dict get $sizes $size]
        if {![dict exists $pair plus] || ![dict exists $pair minus]} {
            error "the overdrive of $size V is read with one sign only"
        }
        lappend points [list [expr {1000 * $size}] [expr {1e9 * ([dict get $pair plus] + [dict get $pair minus]) / 2}]]
    }
    return $points
}

# Least squares of t = offset + tau ln(1 mV / overdrive) over {overdrive_mv decision_ns} points
proc model_blocks::fit_decision {points} {
    if {[llength $points] < 2} {
        error "a fit needs two points or more"
    }
    set xs {}
    set ys {}
    foreach point $points {
        lassign $point overdrive time
        if {[llength $point] != 2 || [number $overdrive "an overdrive"] <= 0} {
            error "bad point: $point"
        }
        lappend xs [expr {log(1.0 / $overdrive)}]
        lappend ys [number $time "a decision time"]
    }
    set x0 [mean $xs]
    set y0 [mean $ys]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $x0) ** 2}]
        set sxy [expr {$sxy + ($x - $x0) * ($y - $y0)}]
    }
    if {$sxx == 0} {
        error "the points share one overdrive"
    }
    set tau [expr {$sxy / $sxx}]
    return [dict create decision_tau_ns $tau decision_offset_ns [expr {$y0 - $tau * $x0}]]
}

# WINDOW
# From the start of the comparison phase until autozero pulls a decided output back through
# VDDA/2. A decision whose output has reached 0.9 VDDA by then has set its latch. outputs
# are those of slices that decide far from their thresholds in that cycle, and the first
# one pulled back counts.
proc model_blocks::window {waves plan cycle outputs} {
    set start [phase_start $waves $plan $cycle]
    set end [timing::cycle_end $plan $cycle]
    set supply [timing::value_at $waves vdda $start]
    set falls {}
    foreach output $outputs {
        set rises [timing::crossings $waves $output [expr {0.9 * $supply}] rise $start $end]
        if {![llength $rises]} {
            continue
        }
        set found [timing::crossings $waves $output [expr {0.5 * $supply}] fall [lindex $rises 0] $end]
        if {[llength $found]} {
            lappend falls [lindex $found 0]
        }
    }
    if {![llength $falls]} {
        error "no output of [join $outputs {, }] decides and returns in cycle $cycle"
    }
    return [expr {[tcl::mathfunc::min {*}$falls] - $start}]
}

# TRACK DELAY
# The plate's lag behind the source on a ramp holds the static error that the
# bootstraps leave at that level as well. The same reading on a still input at the
# same level is taken off, so the rest scales with the slope.
proc model_blocks::plate_error {waves plan cycle plate source} {
    set start [timing::cycle_start $plan $cycle]
    set end [timing::cycle_end $plan $cycle]
    set middle [expr {[timing::value_at $waves vdda $start] / 2}]
    set read [expr {[first_crossing $waves phi8b $middle fall $start $end "cycle $cycle"] - 50e-12}]
    return [list $read [expr {[timing::value_at $waves $source $read] - [timing::value_at $waves $plate $read]}]]
}

proc model_blocks::dynamic_delay {waves plan ramp still} {
    lassign $ramp cycle level wire plate edge source
    lassign [plate_error $waves $plan $cycle $plate $source] read moving
    set slope [expr {([timing::value_at $waves $source [expr {$read + 20e-12}]]
        - [timing::value_at $waves $source [expr {$read - 20e-12}]]) / 40e-12}]
    if {abs($slope) < 1e6} {
        error "$source does not move when read in cycle $cycle"
    }
    lassign $still still_cycle still_plate still_source
    lassign [plate_error $waves $plan $still_cycle $still_plate $still_source] still_read static
    set level_now [timing::value_at $waves $still_source $still_read]
    if {abs($level_now - $level) > 0.02} {
        error "$still_source is at [format %.3f $level_now] V in cycle $still_cycle, not at $level V"
    }
    return [expr {1e12 * ($moving - $static) / $slope}]
}

# SAMPLING INSTANT
# From the CLK rise to the instant where the track delay is read, 50 ps before PHI8B ends
# its second window. The model samples the input there.
proc model_blocks::sample_instant {waves plan cycle} {
    set start [timing::cycle_start $plan $cycle]
    set end [timing::cycle_end $plan $cycle]
    set middle [expr {[timing::value_at $waves vdda $start] / 2}]
    set rise [first_crossing $waves clk $middle rise [expr {$start - 0.5e-9}] $end "cycle $cycle"]
    set fall [first_crossing $waves phi8b $middle fall $start $end "cycle $cycle"]
    set instant [expr {$fall - 50e-12 - $rise}]
    if {$instant <= 0} {
        error "PHI8B ends its window before CLK rises in cycle $cycle"
    }
    return $instant
}

# MEMORY
# Residue of each plate on its tap at the CLK rise that ends autozero, as comparator_timing
# reads it, and the step that autozero had to remove, the plate against its tap at the CLK
# fall that started it. The plate with the larger residue counts.
proc model_blocks::memory {waves plan requests} {
    set best ""
    foreach request $requests {
        lassign $request instance cycle refp refn
        set end [timing::cycle_start $plan $cycle]
        set previous [timing::cycle_start $plan [expr {$cycle - 1}]]
        set begin [expr {($previous + $end) / 2}]
        foreach plate {p q} tap [list $refp $refn] {
            set step [expr {[timing::value_at $waves $instance.$plate $begin] - [timing::value_at $waves $tap $begin]}]
            set residue [expr {[timing::value_at $waves $instance.$plate $end] - [timing::value_at $waves $tap $end]}]
            if {$best eq "" || abs($residue) > [lindex $best 0]} {
                set best [list [expr {abs($residue)}] [expr {abs($step)}]]
            }
        }
    }
    if {$best eq ""} {
        error "no memory request"
    }
    return [dict create memory_mv [expr {1000 * [lindex $best 0]}] memory_step_mv [expr {1000 * [lindex $best 1]}]]
}

# EDGE
# Threshold error of a slice from one run at its nominal threshold: what the line takes
# from the input by the time the plates are read (50 ps before PHI8B falls through VDDA/2,
# as for the track delay), plus what autozero leaves of P-Q against the nominal threshold.
proc model_blocks::edge {waves plan instance cycle threshold} {
    set start [timing::cycle_start $plan $cycle]
    set middle [expr {[timing::value_at $waves vdda $start] / 2}]
    set read [expr {[first_crossing $waves phi8b $middle fall $start [timing::cycle_end $plan $cycle] "cycle $cycle"] - 50e-12}]
    set source [expr {[timing::value_at $waves inps $read] - [timing::value_at $waves inns $read]}]
    set sampled [expr {[timing::value_at $waves $instance.p $read] - [timing::value_at $waves $instance.q $read]}]
    set stored [expr {[timing::value_at $waves $instance.p $start] - [timing::value_at $waves $instance.q $start]}]
    return [expr {1000 * ($source - $sampled + $stored - $threshold)}]
}

# EDGE FROM DECISIONS
# The one-run edge reads the plates before S1 and S2 open and misses what the slice does
# after. The edge slices are run again over cycles 1 to 3 with the inputs of cycles 2 and 3
# moved off their nominal thresholds, and the edge is the input at which Y-X, read as the
# offsets are, crosses zero. Two probes bracket the one-run figure and a third refines it.
proc model_blocks::probe_inputs {high low text} {
    set count [regsub -line {^(\.param c1=\S+) c2=0\.3875 c3=-0\.3875 } $text \
        [format {\1 c2=%.6g c3=%.6g } [expr {0.3875 + $high}] [expr {-0.3875 + $low}]] text]
    if {$count != 1} {
        error "the timing deck has no line .param c1=... c2=0.3875 c3=-0.3875"
    }
    if {[regsub {tstop=\{t7\+thigh\}} $text {tstop={t3+1.6n}} text] != 1} {
        error "the timing deck has no tstop={t7+thigh}"
    }
    return $text
}

# Y-X of the edge slices in a probe run: {slice 63 in cycle 2, slice 1 in cycle 3}
proc model_blocks::probe_readings {text waves} {
    variable delay
    set plan [read_plan $text]
    set readings {}
    foreach {instance cycle} {xslice63 2 xslice1 3} {
        set instant [read_instant $waves $plan $cycle $delay]
        lappend readings [expr {[timing::value_at $waves $instance.y $instant]
            - [timing::value_at $waves $instance.x $instant]}]
    }
    return $readings
}

proc model_blocks::probe_run {directory header netlist high low} {
    variable probes
    incr probes
    set folder [file join $directory edge_probe$probes]
    file mkdir $folder
    set text [simulate $folder $header $netlist adc_model_timing [list model_blocks::probe_inputs $high $low]]
    return [probe_readings $text [timing::read_waves [file join $folder timing_waves.txt]]]
}

# Zero of a response from two probes in either order
proc model_blocks::probe_zero {first first_response second second_response} {
    if {$first < $second} {
        return [zero_crossing $first $first_response $second $second_response]
    }
    return [zero_crossing $second $second_response $first $first_response]
}

# probe: command prefix that takes the input offsets {high low} in V and returns the
# readings {high low}. start: the one-run edges {high low} in V.
proc model_blocks::decision_edges {probe start {step 0.008}} {
    set first $start
    set second [lmap value $start {expr {$value - ($value < 0 ? -$step : $step)}}]
    set first_responses [{*}$probe {*}$first]
    set second_responses [{*}$probe {*}$second]
    set third {}
    foreach a $first ra $first_responses b $second rb $second_responses {
        lappend third [probe_zero $a $ra $b $rb]
    }
    set third_responses [{*}$probe {*}$third]
    set edges {}
    foreach a $first ra $first_responses b $second rb $second_responses c $third rc $third_responses {
        lassign [expr {abs($a - $c) < abs($b - $c) ? [list $a $ra] : [list $b $rb]}] near near_response
        if {abs($near - $c) < 1e-6} {
            lappend edges $c
        } else {
            lappend edges [probe_zero $near $near_response $c $rc]
        }
    }
    return $edges
}

proc model_blocks::timing_figures {text waves} {
    set plan [read_plan $text]
    set readings {}
    foreach request [dict get $plan decision] {
        lassign $request slice cycle overdrive
        lassign [decision_reading $waves $plan $slice $cycle] seconds side
        lappend readings [list $overdrive $seconds $side]
    }
    set points [decision_points $readings]
    set figures [dict merge [dict create decision_points $points] [fit_decision $points]]
    set comparison [dict get $plan comparison]
    dict set figures window_ns [expr {1e9 * [window $waves $plan [lindex $comparison 0] [lrange $comparison 1 end]]}]

    set track [timing::track_figures $waves $plan]
    set ramp_delays {}
    set delays {}
    foreach level {0.4 0.6 0.8} {
        set name track_delay_[string map {. {}} $level]_ps
        if {![dict exists $track $name]} {
            error "no track delay at $level V"
        }
        lappend ramp_delays $level [dict get $track $name]
    }
    foreach request [dict get $plan track] {
        lassign $request cycle level wire plate edge source
        if {![dict exists $plan still $level]} {
            error "no still reading at $level V"
        }
        lappend delays $level [dynamic_delay $waves $plan $request [dict get $plan still $level]]
    }
    dict set figures track_ramp_ps $ramp_delays
    dict set figures track_delay_ps [lsort -stride 2 -real -index 0 $delays]
    set cycles [lmap request [dict get $plan track] {lindex $request 0}]
    dict set figures sample_ns [expr {1e9 * [sample_instant $waves $plan [lindex $cycles end]]}]

    set figures [dict merge $figures [memory $waves $plan [dict get $plan memory]]]
    foreach request [dict get $plan edge] {
        lassign $request instance cycle threshold
        dict set figures edge_[dict get {xslice1 low xslice63 high} $instance]_mv \
            [edge $waves $plan $instance $cycle [number $threshold "a threshold"]]
    }
    foreach name {edge_low_mv edge_high_mv} {
        if {![dict exists $figures $name]} {
            error "no edge line for [dict get {edge_low_mv xslice1 edge_high_mv xslice63} $name]"
        }
    }
    return $figures
}

# RUN
proc model_blocks::simulate {directory header netlist name {transform {}}} {
    variable here
    set run [file join $directory $name.sp]
    spice_run::compose $run [file join $here $name.sp] $header $netlist $transform
    return [spice_run::run $run [file join $directory $name.log]]
}

# The timing deck's line ".param shift=0" takes the mean offset in V.
proc model_blocks::shift {offset text} {
    set count [regsub -line {^\.param shift=0$} $text ".param shift=[format %.6g $offset]" text]
    if {$count != 1} {
        error "the timing deck has no line .param shift=0"
    }
    return $text
}

proc model_blocks::run {directory header netlist} {
    variable keys
    variable slices
    set directory [file normalize $directory]
    set header [file normalize $header]
    set netlist [file normalize $netlist]
    set text [simulate $directory $header $netlist adc_model_offset]
    set figures [offset_figures $text [timing::read_waves [file join $directory offset_waves.txt]] $slices]
    set figures [dict merge $figures [noise_figures [simulate $directory $header $netlist adc_model_noise]]]
    set offset [expr {[dict get $figures offset_mean_mv] / 1000}]
    set text [simulate $directory $header $netlist adc_model_timing [list model_blocks::shift $offset]]
    set waves [timing::read_waves [file join $directory timing_waves.txt]]
    set figures [dict merge $figures [timing_figures $text $waves]]
    variable probes 0
    set start [lmap name {edge_high_mv edge_low_mv} {expr {[dict get $figures $name] / 1000}}]
    lassign [decision_edges [list model_blocks::probe_run $directory $header $netlist] $start] high low
    dict set figures edge_high_mv [expr {1000 * $high}]
    dict set figures edge_low_mv [expr {1000 * $low}]
    set result [dict create]
    foreach key $keys {
        if {![dict exists $figures $key]} {
            error "no figure $key"
        }
        dict set result $key [dict get $figures $key]
    }
    return $result
}

proc model_blocks::main {} {
    lassign [spice_run::environment] directory header netlist
    dict for {name value} [run $directory $header $netlist] {
        puts "$name = $value"
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {model_blocks::main} message]} {
        puts stderr "adc_model_blocks: $message"
        exit 1
    }
}
