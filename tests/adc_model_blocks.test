package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches adc_model_blocks.tcl]

proc near {value expected {tolerance 1e-9}} {
    expr {abs($value - $expected) <= $tolerance * max(1.0, abs($expected))}
}

proc near_list {values expected {tolerance 1e-9}} {
    if {[llength $values] != [llength $expected]} {
        return 0
    }
    foreach value $values goal $expected {
        if {![near $value $goal $tolerance]} {
            return 0
        }
    }
    return 1
}

# SYNTHETIC WAVEFORMS
# Times in ps from 0 to 8000 in 5 ps steps. Each signal is piecewise linear through the
# listed {time_ps volts} points and flat beyond them.
set times {}
for {set step 0} {$step <= 1600} {incr step} {
    lappend times [expr {$step * 5e-12}]
}

proc signal {points} {
    set values {}
    foreach time $::times {
        set picosecond [expr {$time * 1e12}]
        lassign [lindex $points 0] t0 v0
        set value $v0
        foreach point [lrange $points 1 end] {
            lassign $point t1 v1
            if {$picosecond <= $t0} {
                break
            }
            if {$picosecond <= $t1} {
                set value [expr {$v0 + ($picosecond - $t0) / ($t1 - $t0) * ($v1 - $v0)}]
                break
            }
            set t0 $t1
            set v0 $v1
            set value $v1
        }
        lappend values $value
    }
    return $values
}

proc waves {signals} {
    set waves [dict create time $::times vdda [lrepeat [llength $::times] 1.2]]
    dict for {name points} $signals {
        dict set waves $name [signal $points]
    }
    return $waves
}

# Cycles start at 1000, 4000 and 7000 ps. In each, PHI2XP rises through 0.6 V at +300 ps,
# PHI8B falls through 0.6 V at +600 ps and rises at +1900 ps, PHI7B falls through 0.6 V at
# +800 ps and rises at +2000 ps.
proc phases {} {
    set phi2xp {}
    set phi8b {}
    set phi7b {}
    foreach start {1000 4000} {
        lappend phi2xp [list [expr {$start + 250}] 0] [list [expr {$start + 350}] 1.2] \
            [list [expr {$start + 1700}] 1.2] [list [expr {$start + 1800}] 0]
        lappend phi8b [list [expr {$start + 550}] 1.2] [list [expr {$start + 650}] 0] \
            [list [expr {$start + 1850}] 0] [list [expr {$start + 1950}] 1.2] \
            [list [expr {$start + 2100}] 1.2] [list [expr {$start + 2200}] 0]
        lappend phi7b [list [expr {$start + 750}] 1.2] [list [expr {$start + 850}] 0] \
            [list [expr {$start + 1950}] 0] [list [expr {$start + 2050}] 1.2]
    }
    return [dict create phi2xp $phi2xp phi8b [linsert $phi8b 0 {0 0}] phi7b [linsert $phi7b 0 {0 1.2}]]
}

set plan [dict create windows {1 1000e-12 2 4000e-12 3 7000e-12}]

# NUMBERS
test mean-1 {mean and sample spread of known values} -body {
    list [model_blocks::mean {1 2 3 4}] [format %.6f [model_blocks::sigma {1 2 3 4}]]
} -result {2.5 1.290994}

test sigma-1 {a spread of one value fails} -body {
    model_blocks::sigma {1}
} -returnCodes error -result {a spread needs two values or more, got 1}

# OFFSET
test zero-1 {the zero of a line of gain 2 through an offset of 0.7 mV} -body {
    near [model_blocks::zero_crossing -0.006 [expr {2 * (-0.006 - 0.0007)}] 0.003 [expr {2 * (0.003 - 0.0007)}]] 0.0007
} -result 1

test zero-2 {a response that falls with the input fails} -body {
    model_blocks::zero_crossing -0.006 0.01 0.003 -0.005
} -returnCodes error -match glob -result {the response does not grow with the input*}

test zero-3 {inputs in the wrong order fail} -body {
    model_blocks::zero_crossing 0.003 0.01 -0.006 -0.005
} -returnCodes error -result {inputs out of order: 0.003 and -0.006}

# Three slices of gain 3 with offsets of -1, 0.5 and 2 mV, read 100 ps after PHI7B falls
# through VDDA/2 (900 and 3900 ps). Before that their Y-X is wrong by 5 mV, which the read
# must not see.
proc offset_waves {offsets} {
    set signals [dict create phi7b {{0 1.2} {750 1.2} {850 0} {2950 0} {3750 1.2} {3850 0}}]
    set index 0
    foreach offset $offsets {
        incr index
        set low [expr {3 * (-0.006 - $offset)}]
        set high [expr {3 * (0.003 - $offset)}]
        dict set signals xunit$index.xslice.x {{0 0.5}}
        dict set signals xunit$index.xslice.y [list {0 0.5} {790 0.505} {800 0.5} \
            [list 900 [expr {0.5 + $low}]] [list 1200 0.5] [list 3790 0.505] [list 3800 0.5] \
            [list 3900 [expr {0.5 + $high}]] [list 4200 0.5]]
    }
    set waves [waves $signals]
    return $waves
}

# phi7b crosses 0.6 V at 800 and 3800 ps here.
set model_blocks::delay 100e-12
set offset_text "window 2 0\nwindow 3 3000e-12\nwindow 4 6000e-12\ninputs -0.006 0.003\n"

test offsets-1 {offsets of three slices, their mean, spread and count} -body {
    set figures [model_blocks::offset_figures $offset_text [offset_waves {-0.001 0.0005 0.002}] 3]
    list [near [dict get $figures offset_mean_mv] 0.5 1e-6] [near [dict get $figures offset_sigma_mv] 1.5 1e-6] \
        [dict get $figures offset_count]
} -result {1 1 3}

test offsets-2 {each slice keeps its own sign} -body {
    near_list [model_blocks::read_offsets $offset_text [offset_waves {0.002 -0.001}]] {0.002 -0.001} 1e-6
} -result 1

test offsets-3 {a missing input line fails} -body {
    model_blocks::read_offsets "window 2 0\nwindow 3 3000e-12\nwindow 4 6000e-12\n" [offset_waves {0.001 0.002}]
} -returnCodes error -result {the run printed no inputs}

test offsets-4 {a garbled input fails} -body {
    model_blocks::read_offsets [string map {0.003 0.0o3} $offset_text] [offset_waves {0.001 0.002}]
} -returnCodes error -result {an input is not a number: 0.0o3}

test offsets-5 {a slice missing from the waveforms fails} -body {
    model_blocks::read_offsets $offset_text [offset_waves {0.001 0.002}] 3
} -returnCodes error -result {2 slices in the waveforms, expected 3}

test offsets-6 {a slice whose Y-X does not follow the input fails} -body {
    set waves [offset_waves {0.001 0.002}]
    dict set waves xunit2.xslice.y [dict get $waves xunit2.xslice.x]
    model_blocks::read_offsets $offset_text $waves
} -returnCodes error -match glob -result {slice 2: the response does not grow*}

# NOISE
# Noise of three states, in V. alpha 0.5 and gain 4, so the input-referred squares are
# (2e-4 / 0.5)^2, (3e-4)^2 and (8e-4 / 4)^2, 29e-8 V^2 in all. The string (xseg7 and the
# slice's own rppd) has 1e-4 V in autozero, 4e-8 V^2 at the input, and 1e-5 V while tracking.
# The device totals are wrong on purpose, as ngspice prints them for OSDI devices.
set noise_log {
alpha = 5.0e-01
gain = 4.0e+00
state tracking
onoise_total = 3.0e-04
onoise_total_n.xslice.x38.nsg13_lv_nmos = 5.0e-02
onoise_total_n.xslice.x38.nsg13_lv_nmos_idid = 2.9983328701e-04
onoise_total_n.xseg7.nr1 = 1.0
onoise_total_n.xseg7.nr1_body thermal noise = 1.0e-05
state comparing
onoise_total = 8.0e-04
onoise_total_n.xslice.x4.nsg13_lv_nmos_idid = 8.0e-04
state autozero
onoise_total = 2.0e-04
onoise_total_n.xslice.x11.nr1 = 3.0
onoise_total_n.xslice.x11.nr1_body thermal noise = 6.0e-05
onoise_total_n.xseg7.nr1_end 1 resistance thermal noise = 8.0e-05
onoise_total_n.xbias.xrref.nr1_body thermal noise = 1.0e-04
onoise_total_n.xslice.x43.nsg13_lv_nmos_idid = 1.4142135624e-04
}

test noise-1 {input-referred noise and the string's share of known sources} -body {
    set figures [model_blocks::noise_figures $noise_log]
    list [near [dict get $figures noise_mv] [expr {1000 * sqrt(29e-8)}] 1e-6] \
        [near [dict get $figures string_noise_fraction] [expr {(4e-8 + 1e-10) / 29e-8}] 1e-6]
} -result {1 1}

test noise-2 {alpha and gain swapped give another noise} -body {
    set swapped [string map {"alpha = 5.0e-01" "alpha = 4.0e+00" "gain = 4.0e+00" "gain = 5.0e-01"} $noise_log]
    near [dict get [model_blocks::noise_figures $swapped] noise_mv] [expr {1000 * sqrt(29e-8)}] 1e-3
} -result 0

test noise-3 {a missing state fails} -body {
    model_blocks::noise_figures [string range $noise_log 0 [string first "state autozero" $noise_log]-1]
} -returnCodes error -result {no noise for state autozero}

test noise-4 {a string that makes no noise fails} -body {
    model_blocks::noise_figures [string map {xseg7 xbias.xr7 xslice.x11 xbias.xr11} $noise_log]
} -returnCodes error -result {the string makes no noise}

test noise-5 {sources that do not add up to their total fail} -body {
    model_blocks::noise_figures [string map {"onoise_total = 8.0e-04" "onoise_total = 9.0e-04"} $noise_log]
} -returnCodes error -result {the noise sources of state comparing do not add up to its total}

test noise-6 {a garbled noise value fails} -body {
    model_blocks::noise_figures [string map {"onoise_total = 2.0e-04" "onoise_total = 2.0e-0x"} $noise_log]
} -returnCodes error -result {noise of the output is not a number: 2.0e-0x}

test noise-7 {a missing alpha fails} -body {
    model_blocks::noise_figures [string map {"alpha = 5.0e-01" ""} $noise_log]
} -returnCodes error -result {the run printed no alpha}

# DECISION
# t = 1.5 ns + 0.2 ns ln(1 mV / overdrive), with a 0.1 ns lead on the plus side
proc reading {overdrive} {
    set seconds [expr {1.5e-9 + 0.2e-9 * log(1e-3 / abs($overdrive)) + ($overdrive > 0 ? -0.1e-9 : 0.1e-9)}]
    list $overdrive $seconds [expr {$overdrive > 0 ? "p" : "n"}]
}

set readings {}
foreach overdrive {0.3e-3 1e-3 3e-3 10e-3 100e-3} {
    lappend readings [reading $overdrive] [reading -$overdrive]
}

test decision-1 {points are the means of both signs, and the fit finds tau and offset} -body {
    set points [model_blocks::decision_points $readings]
    set fit [model_blocks::fit_decision $points]
    list [llength $points] [near [lindex $points 0 0] 0.3] [near [lindex $points 0 1] [expr {1.5 + 0.2 * log(1 / 0.3)}]] \
        [near [dict get $fit decision_tau_ns] 0.2] [near [dict get $fit decision_offset_ns] 1.5]
} -result {5 1 1 1 1}

test decision-2 {readings in reverse order give the same points} -body {
    expr {[model_blocks::decision_points [lreverse $readings]] eq [model_blocks::decision_points $readings]}
} -result 1

test decision-3 {a large overdrive decided the wrong way fails} -body {
    model_blocks::decision_points [lreplace $readings end end [lreplace [lindex $readings end] 2 2 p]]
} -returnCodes error -result {the slice at -100.0 mV decided OUTP}

test decision-3b {the wrong-way decision is reported as the circuit failing} -body {
    catch {model_blocks::decision_points [lreplace $readings end end [lreplace [lindex $readings end] 2 2 p]]} message options
    dict get $options -errorcode
} -result {MODEL_BLOCKS CIRCUIT}

test decision-3c {a garbled reading is no circuit failure} -body {
    catch {model_blocks::decision_points [lreplace $readings 0 0 {0.3e-3 1.2e-9x p}]} message options
    expr {[lrange [dict get $options -errorcode] 0 1] eq {MODEL_BLOCKS CIRCUIT}}
} -result 0

test decision-4 {a small overdrive may decide either way} -body {
    llength [model_blocks::decision_points [lreplace $readings 1 1 [lreplace [lindex $readings 1] 2 2 p]]]
} -result 5

test decision-5 {an overdrive read with one sign only fails} -body {
    model_blocks::decision_points [lrange $readings 1 end]
} -returnCodes error -result {the overdrive of 0.0003 V is read with one sign only}

test decision-6 {a garbled decision time fails} -body {
    model_blocks::decision_points [lreplace $readings 0 0 {0.3e-3 1.2e-9x p}]
} -returnCodes error -result {a decision time is not a number: 1.2e-9x}

test fit-1 {a fit over one overdrive fails} -body {
    model_blocks::fit_decision {{3 1.0} {3 1.1}}
} -returnCodes error -result {the points share one overdrive}

test fit-2 {a negative overdrive fails} -body {
    model_blocks::fit_decision {{3 1.0} {-1 1.1}}
} -returnCodes error -result {bad point: -1 1.1}

# Decision slice 1 at +/-3 mV: OUTP rises through 1.08 V at +1500 ps in cycle 1, OUTN at
# +1700 ps in cycle 2, and the other output stays low.
test reading-1 {decision time from PHI2XP to the output that rises} -body {
    set waves [waves [dict merge [phases] {
        outpd1 {{0 0} {2400 0} {2600 1.2} {3000 1.2} {3200 0}}
        outnd1 {{0 0} {5600 0} {5800 1.2}}
    }]]
    set first [model_blocks::decision_reading $waves $plan 1 1]
    set second [model_blocks::decision_reading $waves $plan 1 2]
    list [near [lindex $first 0] 1.2e-9 1e-6] [lindex $first 1] [near [lindex $second 0] 1.4e-9 1e-6] [lindex $second 1]
} -result {1 p 1 n}

test reading-2 {a slice that does not decide fails} -body {
    set waves [waves [dict merge [phases] {outpd1 {{0 0}} outnd1 {{0 0}}}]]
    model_blocks::decision_reading $waves $plan 1 1
} -returnCodes error -result {decision slice 1 does not decide in cycle 1}

test reading-3 {a slice that does not decide is reported as the circuit failing} -body {
    set waves [waves [dict merge [phases] {outpd1 {{0 0}} outnd1 {{0 0}}}]]
    catch {model_blocks::decision_reading $waves $plan 1 1} message options
    dict get $options -errorcode
} -result {MODEL_BLOCKS CIRCUIT}

test reading-4 {a missing output waveform is no circuit failure} -body {
    set waves [waves [phases]]
    catch {model_blocks::decision_reading $waves $plan 1 1} message options
    list [expr {[lrange [dict get $options -errorcode] 0 1] eq {MODEL_BLOCKS CIRCUIT}}] [expr {$message ne ""}]
} -result {0 1}

# WINDOW
# In cycle 1 output oa reaches 1.08 V at 2000 ps and is pulled back through 0.6 V at 2900 ps,
# ob at 2100 and 3000 ps, and oc never decides.
proc window_waves {} {
    waves [dict merge [phases] {
        oa {{0 0} {1900 0} {2000 1.08} {2800 1.2} {3000 0}}
        ob {{0 0} {2000 0} {2100 1.08} {2900 1.2} {3100 0}}
        oc {{0 0}}
    }]
}

test window-1 {from PHI2XP rising to the first decided output pulled back} -body {
    near [model_blocks::window [window_waves] $plan 1 {oa ob oc}] 1.6e-9 1e-6
} -result 1

test window-2 {the same with the outputs in the other order} -body {
    near [model_blocks::window [window_waves] $plan 1 {oc ob oa}] 1.6e-9 1e-6
} -result 1

test window-3 {no decided output fails} -body {
    model_blocks::window [window_waves] $plan 1 {oc}
} -returnCodes error -result {no output of oc decides and returns in cycle 1}

test shift-1 {the mean offset goes into the timing deck} -body {
    model_blocks::shift -0.00095 "* deck\n.param shift=0\nV1 a 0 1"
} -result "* deck\n.param shift=-0.00095\nV1 a 0 1"

test shift-2 {a deck without the line fails} -body {
    model_blocks::shift 0.001 "* deck\nV1 a 0 1"
} -returnCodes error -result {the timing deck has no line .param shift=0}

# MEMORY
# Slice A keeps 0.4 mV of a 400 mV step on P, slice B 0.9 mV of a 380 mV step on Q.
proc memory_waves {} {
    waves {
        xa.p {{0 0.8} {2500 0.8} {2600 0.4004}}
        xa.q {{0 0.4} {2500 0.4} {2600 0.79995}}
        xb.p {{0 0.6} {2500 0.6} {2600 0.6001}}
        xb.q {{0 0.22} {2500 0.22} {2600 0.5991}}
        ta {{0 0.4}} tb {{0 0.8}} tc {{0 0.6}}
    }
}

test memory-1 {the larger residue and its own step} -body {
    set figures [model_blocks::memory [memory_waves] $plan {{xa 2 ta tb} {xb 2 tc tc}}]
    list [near [dict get $figures memory_mv] 0.9 1e-6] [near [dict get $figures memory_step_mv] 380 1e-6]
} -result {1 1}

test memory-2 {the same with the slices in the other order} -body {
    set figures [model_blocks::memory [memory_waves] $plan {{xb 2 tc tc} {xa 2 ta tb}}]
    list [near [dict get $figures memory_mv] 0.9 1e-6] [near [dict get $figures memory_step_mv] 380 1e-6]
} -result {1 1}

# EDGE
# At 550 ps (50 ps before PHI8B falls in cycle 1) the source is 387.5 mV and P-Q 337.5 mV,
# and autozero left P-Q 1 mV above the nominal 387.5 mV at the cycle start.
test edge-1 {line error plus what autozero left} -body {
    set waves [waves [dict merge [phases] {
        inps {{0 0.79375}} inns {{0 0.40625}}
        xe.p {{0 0.794} {1000 0.794} {1300 0.76875}} xe.q {{0 0.4055} {1000 0.4055} {1300 0.43125}}
    }]]
    list [near [model_blocks::edge $waves $plan xe 1 0.3875] 51.0 1e-6] \
        [near [model_blocks::edge $waves $plan xe 1 -0.3875] 826.0 1e-6]
} -result {1 1}

# PLAN
set plan_text {
window 1 1e-9
window 2 4e-9
comparison 1 outp1 outn1
edge xslice63 1 0.3875
memory xslice1 2 tap1 tap63
track 1 0.4 vinp xdecision3.p rise inps
decision 1 1 0.0003
still 0.4 2 xdecision3.p inps
}

test plan-1 {every kind of line is read} -body {
    set plan [model_blocks::read_plan $plan_text]
    list [dict get $plan windows] [dict get $plan comparison] [dict get $plan edge] [dict get $plan decision]
} -result {{1 1e-9 2 4e-9} {1 outp1 outn1} {{xslice63 1 0.3875}} {{1 1 0.0003}}}

test plan-2 {a missing kind of line fails} -body {
    model_blocks::read_plan [string map {"comparison 1 outp1 outn1" ""} $plan_text]
} -returnCodes error -result {the run printed no comparison lines}

test plan-3 {a short line fails} -body {
    model_blocks::read_plan [string map {"memory xslice1 2 tap1 tap63" "memory xslice1 2"} $plan_text]
} -returnCodes error -result {unreadable line: memory xslice1 2}

# TRACK DELAY
set cycles_plan [dict create windows {1 1000e-12 2 4000e-12 3 7000e-12}]

# A source that ramps at 0.2 V/ns in cycle 1 and stands at 0.4 V in cycle 2, and a plate
# 10 mV low at rest that also lags by 50 ps on the ramp
test delay-1 {the static error is taken off, and the rest divided by the slope} -body {
    set waves [dict merge [waves [phases]] [waves {
        src {{0 0.3} {1000 0.3} {2000 0.5} {3000 0.4} {9000 0.4}}
        plate {{0 0.28} {1000 0.28} {2000 0.48} {3000 0.39} {9000 0.39}}
    }]]
    format %.2f [model_blocks::dynamic_delay $waves $cycles_plan {1 0.4 line plate rise src} {2 plate src}]
} -result 50.00

test delay-2 {a falling source gives the same lag} -body {
    set waves [dict merge [waves [phases]] [waves {
        src {{0 0.5} {1000 0.5} {2000 0.3} {3000 0.4} {9000 0.4}}
        plate {{0 0.5} {1000 0.5} {2000 0.3} {3000 0.39} {9000 0.39}}
    }]]
    format %.2f [model_blocks::dynamic_delay $waves $cycles_plan {1 0.4 line plate fall src} {2 plate src}]
} -result 50.00

test delay-3 {a still reading away from its level fails} -body {
    set waves [dict merge [waves [phases]] [waves {
        src {{0 0.3} {1000 0.3} {2000 0.5} {3000 0.6} {9000 0.6}}
        plate {{0 0.28} {1000 0.28} {2000 0.48} {3000 0.59} {9000 0.59}}
    }]]
    model_blocks::dynamic_delay $waves $cycles_plan {1 0.4 line plate rise src} {2 plate src}
} -returnCodes error -result {src is at 0.600 V in cycle 2, not at 0.4 V}

test sample-1 {the sampling instant counts from the CLK rise} -body {
    set waves [dict merge [waves [phases]] [waves {clk {{0 0} {900 0} {1100 1.2} {2500 1.2} {2700 0}}}]]
    format %.1f [expr {1e12 * [model_blocks::sample_instant $waves $cycles_plan 1]}]
} -result 550.0

# EDGE FROM DECISIONS
# Responses linear in the input offset, with zeros at +42.6 mV (slice 63) and -43.8 mV
# (slice 1) and unequal gains
set probe_calls 0
proc linear_probe {high low} {
    incr ::probe_calls
    list [expr {10 * ($high - 0.0426)}] [expr {12 * ($low + 0.0438)}]
}

proc saturating_probe {high low} {
    list [expr {tanh(40 * ($high - 0.0426))}] [expr {tanh(30 * ($low + 0.0438))}]
}

proc flat_probe {high low} {
    list 0.01 0.01
}

test decision-1 {a linear response gives its zeros exactly, in three probes} -body {
    set ::probe_calls 0
    set edges [model_blocks::decision_edges linear_probe {0.0509 -0.0506}]
    list [near_list $edges {0.0426 -0.0438}] $::probe_calls
} -result {1 3}

test decision-2 {zeros outside the first bracket are reached too} -body {
    near_list [model_blocks::decision_edges linear_probe {0.030 -0.030}] {0.0426 -0.0438}
} -result 1

test decision-3 {a response that bends still ends within 0.1 mV} -body {
    near_list [model_blocks::decision_edges saturating_probe {0.0509 -0.0506}] {0.0426 -0.0438} 2e-3
} -result 1

test decision-4 {a slice whose Y-X does not follow the input fails} -body {
    model_blocks::decision_edges flat_probe {0.0509 -0.0506}
} -returnCodes error -match glob -result {the response does not grow with the input*}

test decision-5 {the zero of two probes does not depend on their order} -body {
    list [near [model_blocks::probe_zero 0.05 0.074 0.04 -0.026] 0.0426] \
        [near [model_blocks::probe_zero 0.04 -0.026 0.05 0.074] 0.0426]
} -result {1 1}

set timing_line ".param c1=-0.416 c2=0.3875 c3=-0.3875 slope=0.1e9 tcross=0.6n\n.param t7={t6+thigh+tper/2} tstop={t7+thigh}\n"

test probe-1 {a probe moves the inputs of cycles 2 and 3 and ends after cycle 3} -body {
    model_blocks::probe_inputs 0.0426 -0.0438 $timing_line
} -result ".param c1=-0.416 c2=0.4301 c3=-0.4313 slope=0.1e9 tcross=0.6n\n.param t7={t6+thigh+tper/2} tstop={t3+1.6n}\n"

test probe-2 {a deck without the input line fails} -body {
    model_blocks::probe_inputs 0.0426 -0.0438 [string map {c2=0.3875 c2=0.39} $timing_line]
} -returnCodes error -result {the timing deck has no line .param c1=... c2=0.3875 c3=-0.3875}

# PHI7B falls through VDDA/2 at 4800 ps in cycle 2 and at 7800 ps in cycle 3, and Y-X is
# read 100 ps later here. Slice 63 reads +20 mV in cycle 2 and -50 mV in cycle 3; slice 1
# reads +30 mV in cycle 2 and -80 mV in cycle 3.
set probe_text [string map {"window 1 1e-9\nwindow 2 4e-9" "window 1 1e-9\nwindow 2 4e-9\nwindow 3 7e-9\nwindow 4 10e-9"} $plan_text]
proc probe_waves {} {
    waves {
        phi7b {{0 1.2} {4750 1.2} {4850 0} {6000 0} {6100 1.2} {7750 1.2} {7850 0}}
        xslice63.y {{0 0.52} {6000 0.52} {6100 0.45}} xslice63.x {{0 0.5}}
        xslice1.y {{0 0.47}} xslice1.x {{0 0.44} {7000 0.44} {7800 0.5} {8000 0.6}}
    }
}

test probe-3 {Y-X of slice 63 in cycle 2 and of slice 1 in cycle 3} -body {
    near_list [model_blocks::probe_readings $probe_text [probe_waves]] {0.02 -0.08} 1e-6
} -result 1

test probe-4 {a slice missing from the probe waveforms fails} -body {
    model_blocks::probe_readings $probe_text [dict remove [probe_waves] xslice1.y]
} -returnCodes error -result {waveform xslice1.y is missing}

cleanupTests
