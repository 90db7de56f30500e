package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches comparator_timing_post.tcl]
set scratch [makeDirectory comparator_timing_post]

# SYNTHETIC RUN
# Cycles 1 to 4 start at 2, 4, 6 and 8 ns and cycle 5 at 10 ns. Every node sits at 0.6 V
# and X, Y at 0.55 V, and every threshold is 0.3 V. PHI1X falls from 1.8 V, PHI2XP and
# PHI2XN pulse to 1.8 V from 0.3 to 0.72 ns and PHI8B to 1.2 V from 0.3 to 0.62 ns, and
# PHI7B falls at 0.7 ns, all with 120 ps edges. S3, S4 open at 160 ps, S5, S6 at 163.3 ps,
# S1, S2 close at 360 ps, S8 opens at 535 ps, S1, S2 open at 660 ps and S7 at 735 ps after
# the cycle start.

# times in ns relative to the cycle start, values in V
proc edges {relative points} {
    set value [lindex $points 1]
    if {$relative < [lindex $points 0]} {
        return $value
    }
    foreach {time level} $points {
        if {$relative >= $time} {
            set value $level
            set from_time $time
            set from_level $level
        } else {
            return [expr {$from_level + ($relative - $from_time) / ($time - $from_time) * ($level - $from_level)}]
        }
    }
    return $value
}

# Each cycle runs from 1 ns before its start to 1 ns after, so the lines step back at the
# boundary, after every event.
proc phases {shift s7 fall} {
    set lines [dict create \
        phi1x {-1 1.8 0.1 1.8 0.22 0} \
        phi8b {-1 0 0.3 0 0.42 1.2 0.5 1.2 0.62 0} \
        phi7b [list -1 1.2 [expr {0.7 + $s7}] 1.2 [expr {0.82 + $s7}] 0]]
    foreach line {phi2xp phi2xn} delay $fall {
        dict set lines $line [list -1 0 [expr {0.3 + $shift}] 0 [expr {0.42 + $shift}] 1.8 \
            [expr {0.6 + $delay}] 1.8 [expr {0.72 + $delay}] 0]
    }
    return $lines
}

# Narrow triangle of 20 ps base
proc spike {time center height} {
    set distance [expr {abs($time - $center)}]
    if {$distance >= 10e-12} {
        return 0.0
    }
    return [expr {$height * (1 - $distance / 10e-12)}]
}

# options: shift {CYCLE NS} moves the PHI2XP and PHI2XN rise of one cycle, fall {NS NS}
# moves the PHI2XP and the PHI2XN fall, level {SLICE V} sets X and
# Y of one slice, s7 NS moves the PHI7B fall, memory {NODE MV ...} offsets nodes at the
# cycle 2 and cycle 4 starts, track {DELAY04 DELAY08 DELAY06} sets the plate delays in ps,
# spike {NODE NS V ...} adds spikes, drop NODE leaves a node out and garble 1 spoils a value
proc write_run {directory args} {
    array set option {shift {} fall {0 0} level {} s7 0 memory {} track {10 30 20} spike {} drop {} garble 0}
    array set option $args
    set names {time clk phi1x phi1b phi2xp phi2xn phi2b phi7b phi8b vinp vinn vbn vdda vddclock
        tap1 tap32 tap63 outp1 outn1 outp63 outn63 xclock.ckb xclock.boot
        line04 plate04 line08 plate08 line06 plate06}
    foreach slice {1 32 63} {
        foreach node {p q g1 g2 x y} {
            lappend names xslice$slice.$node
        }
    }
    foreach slice {1 63} {
        foreach node {cs xb yb} {
            lappend names xslice$slice.$node
        }
    }
    set names [lsearch -all -inline -not -exact $names $option(drop)]
    lassign $option(track) delay04 delay08 delay06
    set channel [open [file join $directory timing_waves.txt] w]
    puts $channel [join [lmap name $names {expr {$name eq "time" ? $name : "v($name)"}}] " "]
    for {set step 0} {$step <= 2625} {incr step} {
        set time [expr {$step * 4e-12}]
        set ns [expr {$time * 1e9}]
        set cycle [expr {max(1, min(5, int(($ns + 1) / 2)))}]
        set relative [expr {$ns - 2 * $cycle}]
        set shift 0
        if {[llength $option(shift)] && [lindex $option(shift) 0] == $cycle} {
            set shift [lindex $option(shift) 1]
        }
        set wave [phases $shift $option(s7) $option(fall)]
        set row {}
        foreach name $names {
            switch -glob -- $name {
                time { set value $time }
                phi1x - phi2xp - phi2xn - phi7b - phi8b { set value [edges $relative [dict get $wave $name]] }
                phi1b { set value [expr {1.2 - [edges $relative [dict get $wave phi1x]] / 1.5}] }
                phi2b { set value [expr {1.2 - [edges $relative [dict get $wave phi2xp]] / 1.5}] }
                clk - vdda - vddclock { set value 1.2 }
                xclock.boot { set value 1.2 }
                line04 { set value [expr {0.4 + 0.1 * ($ns - 6.8)}] }
                plate04 { set value [expr {0.4 + 0.1 * ($ns - 6.8 - $delay04 * 1e-3)}] }
                line08 { set value [expr {0.8 - 0.1 * ($ns - 6.8)}] }
                plate08 { set value [expr {0.8 - 0.1 * ($ns - 6.8 - $delay08 * 1e-3)}] }
                line06 { set value [expr {0.6 + 0.1 * ($ns - 8.8)}] }
                plate06 { set value [expr {0.6 + 0.1 * ($ns - 8.8 - $delay06 * 1e-3)}] }
                xslice*.x - xslice*.y {
                    set value 0.55
                    if {[llength $option(level)] && "xslice[lindex $option(level) 0]" eq [lindex [split $name .] 0]} {
                        set value [lindex $option(level) 1]
                    }
                }
                default { set value 0.6 }
            }
            foreach {node offset} $option(memory) {
                if {$node eq $name && (abs($ns - 4) < 0.05 || abs($ns - 8) < 0.05)} {
                    set value [expr {$value + $offset * 1e-3}]
                }
            }
            foreach {node center height} $option(spike) {
                if {$node eq $name} {
                    set value [expr {$value + [spike $time [expr {$center * 1e-9}] $height]}]
                }
            }
            lappend row [format %.9g $value]
        }
        if {$option(garble) && $step == 1000} {
            lset row 3 nan
        }
        puts $channel [join $row " "]
    }
    close $channel
}

# options: skip DEVICE leaves a threshold table out, windows {CYCLE TIME ...},
# plan LINES replaces the requests
proc write_log {directory args} {
    set requests {}
    foreach cycle {2 3 4} {
        foreach slice {xslice1 xslice32 xslice63} {
            lappend requests "order $cycle $slice"
        }
    }
    lappend requests "memory xslice63 2" "memory xslice1 4" \
        "stress xslice63 1" "stress xclock 1" "stress xslice1 4" "stress xclock 4" \
        "track 3 0.4 line04 plate04 rise line04" "track 3 0.8 line08 plate08 fall line08" "track 4 0.6 line06 plate06 rise line06"
    array set option [list skip {} windows {1 2e-9 2 4e-9 3 6e-9 4 8e-9 5 10e-9} plan $requests]
    array set option $args
    set channel [open [file join $directory run.log] w]
    puts $channel "threshold garbage line"
    foreach device {s1 s3 s5 s7 s8} {
        if {$device eq $option(skip)} {
            continue
        }
        foreach level {0.2 0.4 0.6 0.8 1.0} {
            puts $channel "threshold $device $level 0.3"
        }
    }
    foreach {cycle start} $option(windows) {
        puts $channel "window $cycle $start"
    }
    puts $channel [join $option(plan) \n]
    close $channel
}

# Device lines as Magic writes them: in another order, renumbered from X0, nets of inner
# nodes in lower case, drain and source swapped on every other device, S1 in two
# parallel fingers and M1 in four
proc extract {devices} {
    set split {}
    foreach device $devices {
        set copies 1
        if {[lindex $device 0] in {XS1 XM1}} {
            set copies [dict get {XS1 2 XM1 4} [lindex $device 0]]
        }
        for {set i 0} {$i < $copies} {incr i} {
            lappend split $device
        }
    }
    set result {}
    set index 0
    foreach device [lreverse $split] {
        lassign $device name drain gate source body model
        set nodes [lmap node [list $drain $gate $source] {
            expr {$node in {X Y P Q G1 G2 CS XB YB} ? [string tolower $node] : $node}
        }]
        lassign $nodes drain gate source
        if {$index % 2} {
            lassign [list $source $drain] drain source
        }
        lappend result "X$index $drain $gate $source $body $model ad=0.34p [join [lrange $device 6 end]]"
        incr index
    }
    lappend result "Cw0 x VSSA 3.1e-14" "Cw1 OUTN y 1.2e-15" "Rtie0 VSSA 0 1m"
    return $result
}

# options: s7 NET puts the gate of S7 on NET, drop DEVICE leaves a device out,
# subckt NAME renames the slice, extra LINES adds lines to the clock generator, and
# extracted 1 writes the slice as an extraction does (see extract)
proc write_cells {directory args} {
    array set option {s7 PHI7B drop {} subckt adc_slice extra {} extracted 0}
    array set option $args
    set devices {}
    foreach device [list \
        "XS1 VINP PHI2XP P VSSA sg13_lv_nmos" "XS2 VINN PHI2XN Q VSSA sg13_lv_nmos" \
        "XS1D P PHI2B P VSSA sg13_lv_nmos" "XS2D Q PHI2B Q VSSA sg13_lv_nmos" \
        "XS3 REFP PHI1X P VSSA sg13_lv_nmos" "XS4 REFN PHI1X Q VSSA sg13_lv_nmos" \
        "XM1 X G1 CS VSSA sg13_lv_nmos" "XM2 Y G2 CS VSSA sg13_lv_nmos" "XM5 CS VBN VSSA VSSA sg13_lv_nmos" \
        "XM3 X Y VDDA VDDA sg13_lv_pmos" "XM4 Y X VDDA VDDA sg13_lv_pmos" \
        "XS5 G1 PHI1X X VSSA sg13_lv_nmos" "XS6 G2 PHI1X Y VSSA sg13_lv_nmos" \
        "XS5D G1 PHI1B G1 VSSA sg13_lv_nmos" "XS6D G2 PHI1B G2 VSSA sg13_lv_nmos" \
        "XS7 X $option(s7) Y VSSA sg13_lv_nmos" "XS8 X PHI8B Y VSSA sg13_lv_nmos" \
        "XN1P XB X VDDA VDDA sg13_lv_pmos" "XN1N XB X VSSA VSSA sg13_lv_nmos" \
        "XN2P YB Y VDDA VDDA sg13_lv_pmos" "XN2N YB Y VSSA VSSA sg13_lv_nmos" \
        "XN3P OUTN XB VDDA VDDA sg13_lv_pmos" "XN3N OUTN XB VSSA VSSA sg13_lv_nmos" \
        "XN4P OUTP YB VDDA VDDA sg13_lv_pmos" "XN4N OUTP YB VSSA VSSA sg13_lv_nmos"] {
        if {[lindex $device 0] ne $option(drop)} {
            lappend devices "$device w=1u l=0.13u ng=1 m=1"
        }
    }
    set lines {}
    if {$option(extracted)} {
        lappend lines "* $option(subckt), extracted by Magic"
        set devices [extract $devices]
    } else {
        lappend lines "* $option(subckt)"
    }
    lappend lines ".subckt $option(subckt) VINP VINN REFP REFN RLO RHI PHI1X PHI1B PHI2XP PHI2XN PHI2B PHI7B PHI8B VBN OUTP OUTN VDDA VSSA"
    lappend lines "*.PININFO VINP:I VINN:I" {*}$devices
    lappend lines "XC1 G1 P cap_cmim w=6.3e-6 l=6.3e-6 m=1" "XRSEG RHI RLO VSSA rppd w=20e-6 l=0.5e-6 m=1 b=0" ".ends"
    lappend lines ".subckt inverter A Y VDDA VSSA" \
        "XMN Y A VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1 m=1" \
        "XMP Y A VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 m=1" ".ends"
    lappend lines ".subckt clock_gen CLK VINP VINN PHI1X PHI1B PHI2XP PHI2XN PHI2B PHI7B PHI8B VDDA VSSA" \
        "XINV CLK ckb VDDA VSSA inverter" \
        "XMB PHI2XP boot VINP VSSA sg13_lv_nmos w=1u l=0.13u ng=1" "+ m=1" \
        "XCB boot VSSA cap_cmim w=5e-6 l=5e-6 m=1" {*}$option(extra) ".ends"
    set channel [open [file join $directory cells.spice] w]
    puts $channel [join $lines \n]
    close $channel
}

proc write_deck {directory args} {
    array set option {drop {}}
    array set option $args
    set lines [list "* comparator_timing" ".include cells.spice"]
    foreach {name nets} {
        Xslice1 {vinp vinn tap1 tap63 vrefn tap1 phi1x phi1b phi2xp phi2xn phi2b phi7b phi8b vbn outp1 outn1 vdda 0}
        Xslice32 {vinp vinn tap32 tap32 tap31 tap32 phi1x phi1b phi2xp phi2xn phi2b phi7b phi8b vbn outp32 outn32 vddslice 0}
        Xslice63 {vinp vinn tap63 tap1 tap62 tap63 phi1x phi1b phi2xp phi2xn phi2b phi7b phi8b vbn outp63 outn63 vdda 0}
    } {
        if {$name ne $option(drop)} {
            lappend lines "$name $nets adc_slice"
        }
    }
    lappend lines "Xgroup1 vinp vinn tap9 tap55 tap9 tap9 phi1x phi1b phi2xp phi2xn phi2b phi7b phi8b vbn o1 o2 vdda 0 adc_slice m=15"
    lappend lines "Xclock clk vinp vinn phi1x phi1b phi2xp phi2xn" "+ phi2b phi7b phi8b vddclock 0 clock_gen"
    lappend lines ".control" "xslice1 = 1" ".endc" ".end"
    set channel [open [file join $directory run.sp] w]
    puts $channel [join $lines \n]
    close $channel
}

# keys log, run, cells and deck pass options to the writers
proc figures {args} {
    set directory [file join $::scratch run[incr ::runs]]
    file mkdir $directory
    set options [dict merge {log {} run {} cells {} deck {}} $args]
    write_log $directory {*}[dict get $options log]
    write_run $directory {*}[dict get $options run]
    write_cells $directory {*}[dict get $options cells]
    write_deck $directory {*}[dict get $options deck]
    return [timing::figures $directory]
}

proc near {figures name expected {tolerance 0.5}} {
    set value [dict get $figures $name]
    if {abs($value - $expected) > $tolerance} {
        return "$name = $value, expected $expected"
    }
    return ok
}

set runs 0
set nominal [figures]

# KNOWN ANSWERS
test gaps-1 {gaps of the nominal run} -body {
    list [near $nominal gap_open_close_ps 196.7] [near $nominal gap_close_s8_ps 175] \
        [near $nominal gap_open_s7_ps 75] [near $nominal gap_s8_s7_ps 200] [near $nominal order_margin_ps 75]
} -result {ok ok ok ok ok}

test threshold-1 {threshold interpolates between levels and holds beyond them} -body {
    set table [dict create s1 {{0.4 0.3} {0.6 0.35} {0.8 0.45}}]
    lmap level {0.5 0.7 0.2 1.0} {format %.4f [timing::threshold $table s1 $level]}
} -result {0.3250 0.4000 0.3000 0.4500}

# PHI1X at 1.8 V is 1.25 V over X in every slice, and CLK at 1.2 V sits on a grounded source.
test stress-1 {gate stress of the nominal run} -body {
    list [near $nominal gate_stress_v 1.25 0.001] [near $nominal gate_stress_xclock_v 1.2 0.001] \
        [near $nominal gate_stress_xslice63_v 1.25 0.001] [dict get $nominal gate_stress_device]
} -result {ok ok ok {xslice63.xs5 source}}

test memory-1 {no residue in the nominal run} -body {
    near $nominal memory_mv 0 0.001
} -result ok

test track-1 {track delays and their spread} -body {
    list [near $nominal track_delay_04_ps 10 0.1] [near $nominal track_delay_08_ps 30 0.1] \
        [near $nominal track_delay_06_ps 20 0.1] [near $nominal track_spread_ps 20 0.1]
} -result {ok ok ok ok}

# WRONG ORDER
test order-1 {S7 opening before S1 and S2 close gives a negative margin} -body {
    set late [figures run {s7 -0.5}]
    list [near $late gap_open_s7_ps -425] [near $late order_margin_ps -425]
} -result {ok ok}

# PHI2B falls through X + 0.3 V as PHI2XP passes 0.525 V, 335 ps after the cycle start
test order-2 {S7 wired to PHI2B opens as S1 and S2 close, and the margin is negative} -body {
    set wired [figures cells {s7 PHI2B}]
    list [near $wired gap_open_s7_ps -325] [near $wired order_margin_ps -325]
} -result {ok ok}

# S7 opens at 635 ps, 275 ps after S1 and S2 close and 25 ps before they open.
test order-4 {S7 opening after S1 and S2 close but before they open gives a negative margin} -body {
    set between [figures run {s7 -0.1}]
    list [near $between gap_open_s7_ps -25] [near $between order_margin_ps -25]
} -result {ok ok}

test order-5 {S7 is held against the later of S1 and S2 opening, either switch} -body {
    set s1_late [figures run {fall {0.04 0}}]
    set s2_late [figures run {fall {0 0.04}}]
    set s2_early [figures run {fall {0 -0.04}}]
    list [near $s1_late gap_open_s7_ps 35] [near $s2_late gap_open_s7_ps 35] \
        [near $s2_early gap_open_s7_ps 75] [near $s2_late order_margin_ps 35]
} -result {ok ok ok ok}

test order-3 {PHI2XP rising before S3 to S6 open gives a negative margin} -body {
    set early [figures run {shift {3 -0.3}}]
    list [near $early gap_open_close_ps -103.3] [near $early order_margin_ps -103.3]
} -result {ok ok}

# WORST CASE
test worst-1 {the worst cycle wins, either cycle} -body {
    set second [figures run {shift {2 -0.1}}]
    set fourth [figures run {shift {4 -0.15}}]
    list [near $second gap_open_close_ps 96.7] [near $fourth gap_open_close_ps 46.7]
} -result {ok ok}

# X and Y at 0.65 V end S7 conduction 10 ps earlier, at 0.45 V 10 ps later
test worst-2 {the worst slice wins, either slice} -body {
    set first [figures run {level {1 0.65}}]
    set last [figures run {level {63 0.65}}]
    set better [figures run {level {63 0.45}}]
    list [near $first gap_open_s7_ps 65] [near $last gap_open_s7_ps 65] [near $better gap_open_s7_ps 75]
} -result {ok ok ok}

test worst-3 {the larger residue wins, with its sign, either slice} -body {
    set high [figures run {memory {xslice63.p 1.0 xslice63.q -2.0 xslice1.p 1.5}}]
    set low [figures run {memory {xslice63.p 1.0 xslice1.q -2.5 xslice1.p 1.5}}]
    list [near $high memory_mv 2.0 0.001] [near $high memory_63_mv -2.0 0.001] [near $high memory_1_mv 1.5 0.001] \
        [near $low memory_mv 2.5 0.001] [near $low memory_63_mv 1.0 0.001] [near $low memory_1_mv -2.5 0.001]
} -result {ok ok ok ok ok ok}

test worst-4 {the spread is the largest less the smallest delay, in any order} -body {
    set first [figures run {track {35 12 20}}]
    set second [figures run {track {20 35 12}}]
    list [near $first track_spread_ps 23 0.1] [near $second track_spread_ps 23 0.1]
} -result {ok ok}

# BOOT reaches 2.4 V over VINP at 0.6 V, and G1 of slice 1 falls under PHI1B at 1.2 V.
test worst-5 {the larger gate stress wins, either instance} -body {
    set clock [figures run {spike {xclock.boot 2.5 1.2 xslice1.g1 8.5 -0.9}}]
    set slice [figures run {spike {xclock.boot 2.5 0.7 xslice1.g1 8.5 -1.2}}]
    list [near $clock gate_stress_v 1.8 0.001] [dict get $clock gate_stress_device] \
        [near $clock gate_stress_xslice1_v 1.5 0.001] \
        [near $slice gate_stress_v 1.8 0.001] [dict get $slice gate_stress_device] \
        [near $slice gate_stress_xclock_v 1.3 0.001]
} -result {ok {xclock.xmb source} ok ok {xslice1.xs5d source} ok}

test stress-2 {gate stress counts a slice in its own cycle only} -body {
    set outside [figures run {spike {xslice63.g1 8.5 -1.2 xslice1.g1 2.5 -1.2}}]
    list [near $outside gate_stress_v 1.25 0.001] [near $outside gate_stress_xslice63_v 1.25 0.001]
} -result {ok ok}

test stress-3 {devices inside a child cell of the clock generator are covered} -body {
    set child [figures run {spike {clk 5.5 0.9}} log {plan {
        {order 2 xslice1} {memory xslice1 2} {stress xclock 2} {track 3 0.4 line04 plate04 rise line04}}}]
    list [near $child gate_stress_v 2.1 0.001] [dict get $child gate_stress_device]
} -result {ok {xclock.xinv.xmn source}}

# BROKEN INPUT
test input-1 {missing waveform file fails} -body {
    set directory [file join $scratch empty]
    file mkdir $directory
    write_log $directory
    write_cells $directory
    write_deck $directory
    timing::figures $directory
} -returnCodes error -match glob -result {couldn't open*}

test input-2 {missing node fails} -body {
    figures run {drop xslice32.y}
} -returnCodes error -result {waveform xslice32.y is missing}

test input-3 {garbled value fails} -body {
    figures run {garble 1}
} -returnCodes error -match glob -result {*nan is not a number}

test input-4 {missing threshold fails} -body {
    figures log {skip s8}
} -returnCodes error -match glob -result {no threshold for s8*}

test input-5 {missing cycle start fails} -body {
    figures log {windows {1 2e-9 2 4e-9 3 6e-9 4 8e-9}}
} -returnCodes error -result {no start time for cycle 5}

test input-6 {a window that starts after S1 and S2 close fails} -body {
    figures log {windows {1 2e-9 2 4.7e-9 3 6e-9 4 8e-9 5 10e-9}}
} -returnCodes error -match glob -result {*already conducting*}

test input-7 {a slice netlist without S8 fails} -body {
    figures cells {drop XS8}
} -returnCodes error -result {adc_slice has no device between X and Y for S8 with its gate on PHI8B}

test input-8 {a netlist without adc_slice fails} -body {
    figures cells {subckt other_cell}
} -returnCodes error -result {no subcircuit adc_slice}

test input-9 {a stressed device whose node is not saved fails} -body {
    figures run {drop xclock.boot}
} -returnCodes error -result {waveform xclock.boot is missing}

test input-10 {a deck without the instance fails} -body {
    figures deck {drop Xslice63}
} -returnCodes error -result {the deck has no instance xslice63}

test input-11 {a log without stress requests fails} -body {
    figures log {plan {{order 2 xslice1} {memory xslice1 2} {track 3 0.4 line04 plate04 rise line04}}}
} -returnCodes error -match glob -result {no stress lines in *}

test input-12 {a line far from its level when read fails} -body {
    figures log {plan {{order 2 xslice1} {memory xslice1 2} {stress xclock 2} {track 2 0.4 line04 plate04 rise line04}}}
} -returnCodes error -result {line04 is at 0.171 V when read in cycle 2, not near 0.4 V}

test input-12b {a line that moves the other way fails} -body {
    figures log {plan {{order 2 xslice1} {memory xslice1 2} {stress xclock 2} {track 3 0.4 line04 plate04 fall line04}}}
} -returnCodes error -result {line04 does not fall when read in cycle 3}

test input-13 {an unreadable window line fails} -body {
    figures log {windows {1 2e-9 2 4e-9 3 six 4 8e-9 5 10e-9}}
} -returnCodes error -result {unreadable window line: window 3 six}

test input-14 {a cell of the clock generator that is not in the netlist fails} -body {
    figures cells {extra {"XDRV ckb PHI1X VDDA VSSA booster"}}
} -returnCodes error -result {no subcircuit booster for xclock.xdrv}

# EXTRACTED SLICE
test extracted-1 {an extracted slice gives the figures of its schematic} -body {
    set flat [figures cells {extracted 1}]
    list [near $flat gap_open_close_ps 196.7] [near $flat gap_close_s8_ps 175] \
        [near $flat gap_open_s7_ps 75] [near $flat order_margin_ps 75] \
        [near $flat gate_stress_v 1.25 0.001] [near $flat memory_mv 0 0.001]
} -result {ok ok ok ok ok ok}

test extracted-2 {S7 wired to PHI2B is measured as wired in an extraction} -body {
    set wired [figures cells {extracted 1 s7 PHI2B}]
    list [near $wired gap_open_s7_ps -325] [near $wired order_margin_ps -325] $timing::notes
} -result {ok ok {{S7 of adc_slice has its gate on PHI2B, not PHI7B}}}

test extracted-3 {an extraction without S7 fails} -body {
    figures cells {extracted 1 drop XS7}
} -returnCodes error -result {adc_slice has no device between X and Y for S7 with its gate on PHI7B}

# SWITCH LOOKUP
# A fragment of an extracted slice: S1 in two fingers, S7 and S8 between the same nets,
# M1 in two fingers, a PMOS and S9A beside X, and the dummy S5D.
set fragment {
    "X0 y PHI8B x VSSA sg13_lv_nmos ad=0.68p w=2u l=0.13u"
    "X1 x PHI7B y VSSA sg13_lv_nmos w=1.04u l=0.3u"
    "X2 p PHI2XP VINP VSSA sg13_lv_nmos w=1u l=0.13u"
    "X3 VINP PHI2XP p VSSA sg13_lv_nmos w=1u l=0.13u"
    "X4 VINN PHI2XN q VSSA sg13_lv_nmos w=2u l=0.13u"
    "X5 p PHI1X REFP VSSA sg13_lv_nmos w=1u l=0.13u"
    "X6 REFN PHI1X q VSSA sg13_lv_nmos w=1u l=0.13u"
    "X7 g1 PHI1X x VSSA sg13_lv_nmos w=1u l=0.2u"
    "X8 y PHI1X g2 VSSA sg13_lv_nmos w=1u l=0.2u"
    "X9 x g1 cs VSSA sg13_lv_nmos w=2.5u l=0.4u"
    "X10 cs g1 x VSSA sg13_lv_nmos w=2.5u l=0.4u"
    "X11 x y VDDA VDDA sg13_lv_pmos w=2.75u l=0.2u"
    "X12 g1 PHI1B g1 VSSA sg13_lv_nmos w=1u l=0.2u"
    "X13 x PHI8B n9 VSSA sg13_lv_nmos w=2u l=0.13u"
    "X14 x g2 cs VSSA sg13_lv_nmos w=2.5u l=0.4u"
    "Cw0 x VSSA 3.1e-14"
}

proc fragment_cells {lines {header "* adc_slice, extracted by Magic"}} {
    set path [file join $::scratch fragment[incr ::runs].spice]
    set channel [open $path w]
    puts $channel $header
    puts $channel ".subckt adc_slice VINP VINN REFP REFN RLO RHI PHI1X PHI1B PHI2XP PHI2XN PHI2B PHI7B PHI8B VBN OUTP OUTN VDDA VSSA"
    puts $channel [join $lines \n]
    puts $channel ".ends adc_slice"
    close $channel
    return $path
}

proc lookup {lines} {
    set found [netlist::switches [netlist::read_cells [fragment_cells $lines]] adc_slice $timing::switches]
    dict map {name entry} $found {list [lindex $entry 0] [lsort [lindex $entry 1]]}
}

test lookup-1 {switches of a fragment by channel and gate} -body {
    lookup $fragment
} -result {s1 {phi2xp {x2 x3}} s2 {phi2xn x4} s3 {phi1x x5} s4 {phi1x x6} s5 {phi1x x7} s6 {phi1x x8} s7 {phi7b x1} s8 {phi8b x0}}

test lookup-2 {the same switches with the devices in another order and turned round} -body {
    set turned [lmap line [lreverse $fragment] {
        if {[regexp {^(X\d+) (\S+) (\S+) (\S+) (.*)$} $line -> name drain gate source rest]} {
            set line "$name $source $gate $drain $rest"
        }
        set line
    }]
    lookup $turned
} -result {s1 {phi2xp {x2 x3}} s2 {phi2xn x4} s3 {phi1x x5} s4 {phi1x x6} s5 {phi1x x7} s6 {phi1x x8} s7 {phi7b x1} s8 {phi8b x0}}

test lookup-3 {a switch with its gate on another net is taken as wired} -body {
    dict get [lookup [lreplace $fragment 1 1 "X1 x PHI2B y VSSA sg13_lv_nmos"]] s7
} -result {phi2b x1}

test lookup-4 {a missing switch fails} -body {
    lookup [lreplace $fragment 5 5]
} -returnCodes error -result {adc_slice has no NMOS between REFP and P for S3}

test lookup-5 {a garbled switch fails} -body {
    lookup [lreplace $fragment 1 1 "X1 x PHI7B VSSA sg13_lv_nmos w=1.04u l=0.3u"]
} -returnCodes error -result {MOS device x1 of adc_slice does not have four nodes}

test lookup-6 {two rewired devices on one channel fail} -body {
    lookup [lreplace $fragment 0 1 "X0 y PHI1B x VSSA sg13_lv_nmos" "X1 x PHI2B y VSSA sg13_lv_nmos"]
} -returnCodes error -result {adc_slice has 2 devices between X and Y for S7, none with its gate on PHI7B}

test fingers-1 {every finger of M1, in either orientation, and nothing else} -body {
    lsort [netlist::fingers [netlist::read_cells [fragment_cells $fragment]] adc_slice nmos X G1 CS]
} -result {x10 x9}

test fingers-2 {a device missing from the netlist fails} -body {
    netlist::fingers [netlist::read_cells [fragment_cells $fragment]] adc_slice nmos X G1 VSSA
} -returnCodes error -result {adc_slice has no NMOS between X and VSSA with its gate on G1}

test origin-1 {the netlist says whether it was extracted} -body {
    list [netlist::origin [fragment_cells $fragment] adc_slice] \
        [netlist::origin [fragment_cells $fragment "* adc_slice"] ADC_SLICE]
} -result {extracted schematic}

test origin-2 {a netlist without the cell fails} -body {
    netlist::origin [fragment_cells $fragment] clock_gen
} -returnCodes error -match glob -result {no subcircuit clock_gen in *}

cleanupTests
