package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root scripts ramp_metrics.tcl]
source [file join $root scripts encoder_power.tcl]
source [file join $root tests edge_table.tcl]
set scratch [makeDirectory encoder_power_[pid]]
set source [file join $root rtl adc_encoder.sv]

# Ramp table with one row a period. Each row is a list of comparator levels, T0 first,
# and a missing level is 0.
proc ramp_table {supply period rows} {
    set names {time vddd}
    for {set n 0} {$n < 63} {incr n} {
        lappend names xadc.t$n
    }
    lappend names d5 d4 d3 d2 d1 d0
    set table {}
    set j 0
    foreach levels $rows {
        set row [list [expr {($j + 1.375) * $period}] $supply]
        for {set n 0} {$n < 63} {incr n} {
            set level [lindex $levels $n]
            lappend row [expr {$level eq "" ? 0.0 : $level}]
        }
        lappend table [concat $row {0 0 0 0 0 0}]
        incr j
    }
    return [dict create names $names rows $table]
}

proc ones {count supply} {
    return [lrepeat $count $supply]
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Value changes of a VCD, after its header.
proc vcd_body {path} {
    set text [read_text $path]
    return [string trim [string range $text [string first "#0" $text] end]]
}

proc vcd_start {table} {
    set path [file join $::scratch start[incr ::files].vcd]
    encoder_power::write_vcd $table $path 3.0 1 1
    regexp -line {^b([01]+) t$} [read_text $path] -> bits
    return [string range $bits end-2 end]
}

set files 0
set zeros [string repeat 0 63]

# ACTIVITY FILE
# The register takes row 1 on the second rising edge and row 2 on the third, so the
# clock starts high, falls at half a period and each new thermometer comes a quarter
# period after its rising edge. T0 is the last bit of the vector.
test vcd-known {clock edges and thermometer changes of two periods} -body {
    set table [ramp_table 1.2 3e-9 [list {} [ones 1 1.2] [ones 2 1.2]]]
    set path [file join $scratch known.vcd]
    set toggles [encoder_power::write_vcd $table $path 3.0 1 2]
    list $toggles [vcd_body $path]
} -result [list 2 [join [list #0 {$dumpvars} 1c 1r "b$zeros t" {$end} \
    #750 "b[string repeat 0 62]1 t" #1500 0c #3000 1c \
    #3750 "b[string repeat 0 61]11 t" #4500 0c #6000] \n]]

test vcd-header {ports as the netlist names them} -body {
    set path [file join $scratch header.vcd]
    encoder_power::write_vcd [ramp_table 1.2 3e-9 {{} {}}] $path 3.0 1 1
    lsearch -all -inline -regexp [split [read_text $path] \n] {^\$(timescale|scope|var)}
} -result [list {$timescale 1ps $end} {$scope module adc_encoder $end} {$var wire 1 c clk $end} \
    {$var wire 1 r rst_n $end} {$var wire 63 t therm [62:0] $end}]

test vcd-threshold {a level counts as 1 above half of its own supply} -body {
    list [vcd_start [ramp_table 1.2 3e-9 {{0.65 0.55 0.61} {}}]] \
        [vcd_start [ramp_table 1.0 3e-9 {{0.55 0.45 0.51} {}}]]
} -result {101 101}

test vcd-toggles {every comparator toggling every period} -body {
    set rows {}
    for {set j 0} {$j < 11} {incr j} {
        lappend rows [expr {$j % 2 ? [ones 63 1.2] : {}}]
    }
    encoder_power::write_vcd [ramp_table 1.2 3e-9 $rows] [file join $scratch toggles.vcd] 3.0 1 10
} -result 630

test vcd-short {too few rows fail} -body {
    encoder_power::write_vcd [ramp_table 1.2 3e-9 {{} {} {}}] [file join $scratch short.vcd] 3.0 1 3
} -returnCodes error -result {3 rows, expected at least 4}

test vcd-period {a period that is not a positive number fails} -body {
    set table [ramp_table 1.2 3e-9 {{} {}}]
    list [catch {encoder_power::write_vcd $table [file join $scratch period.vcd] 0 1 1}] \
        [catch {encoder_power::write_vcd $table [file join $scratch period.vcd] 3.0ns 1 1}]
} -result {1 1}

test vcd-no-supply {a row without supply fails} -body {
    encoder_power::write_vcd [ramp_table 0 3e-9 {{} {}}] [file join $scratch supply.vcd] 3.0 1 1
} -returnCodes error -match glob -result {no supply at *}

test vcd-column {a missing comparator fails} -body {
    set table [ramp_metrics::read_table [file join $cases ramp_missing_column.dat]]
    encoder_power::write_vcd $table [file join $scratch column.vcd] 3.333 8 128
} -returnCodes error -result {column t40 is missing}

# LIBERTY
test liberty-corners {one Liberty for each process at its own supply} -body {
    list [file tail [encoder_power::liberty tt 1.2]] [file tail [encoder_power::liberty ss 1.08]] \
        [file tail [encoder_power::liberty ff 1.32]]
} -result {sg13g2_stdcell_typ_1p20V_25C.lib sg13g2_stdcell_slow_1p08V_125C.lib sg13g2_stdcell_fast_1p32V_m40C.lib}

test liberty-supply {a supply the Liberty was not made for fails} -body {
    encoder_power::liberty tt 1.08
} -returnCodes error -match glob -result {*characterised at 1.20 V, the run is at 1.08 V}

test liberty-process {a skewed process has no Liberty} -body {
    encoder_power::liberty sf 1.2
} -returnCodes error -result {no stdcell Liberty for process sf}

# DECK LOG
test log-known {the last value of each figure} -body {
    encoder_power::log_figures [file join $cases ramp_run.log] {power_analog_mw power_ref_mw clock_period_ns}
} -result {power_analog_mw 1.4000000000e+01 power_ref_mw 1.0000000000e+00 clock_period_ns 3.3330000000e+00}

test log-missing {a figure the deck did not print fails} -body {
    encoder_power::log_figures [file join $cases ramp_run.log] {power_analog_mw power_mw}
} -returnCodes error -match glob -result {*prints no power_mw}

test log-garbled {a figure that is not a number fails} -body {
    set path [write_text garbled.log "power_ref_mw = nan\npower_vddd_mw = 1.2x\n"]
    list [catch {encoder_power::log_figures $path power_ref_mw}] \
        [catch {encoder_power::log_figures $path power_vddd_mw}]
} -result {1 1}

test log-no-file {a missing log fails} -body {
    encoder_power::log_figures [file join $scratch absent.log] power_ref_mw
} -returnCodes error -match glob -result {cannot read *}

# POWER REPORT
set report {
Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           1.113417e-04 0.000000e+00 3.309616e-09 1.113450e-04  96.9%
Combinational        2.138960e-06 1.452658e-06 1.869371e-08 3.610311e-06   3.1%
Clock                0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
------------------------------------------------------------------------
Total                1.134806e-04 1.452658e-06 2.200332e-08 1.149553e-04 100.0%
                            98.7%         1.3%         0.0%
}

test report-known {groups of a report in mW} -body {
    list [encoder_power::report_mw $report Total] [encoder_power::report_mw $report Combinational]
} -result {0.1149553 0.003610311}

test report-no-total {a report cut before its total fails} -body {
    encoder_power::report_mw [string range $report 0 [string last Total $report]-1] Total
} -returnCodes error -result {the power report has no line Total}

test report-no-unit {a report without its unit fails} -body {
    encoder_power::report_mw [string map {(Watts) {}} $report] Total
} -returnCodes error -result {the power report gives no unit}

test report-garbled {a total that is not a power fails} -body {
    list [catch {encoder_power::report_mw [string map {1.149553e-04 nan} $report] Total}] \
        [catch {encoder_power::report_mw [string map {1.149553e-04 -1.149553e-04} $report] Total}] \
        [catch {encoder_power::report_mw [string map {1.149553e-04 2.299106e-04} $report] Total}]
} -result {1 1 1}

# OPENSTA ON THE SYNTHESISED ENCODER
# Every comparator toggling once a period with a duty of one half must give the power
# that OpenSTA finds with the same activity set by hand, and half that activity must not.
proc reference_mw {liberty netlist activity} {
    set script [write_text reference[incr ::files].tcl [join [list \
        "read_liberty $liberty" \
        "read_verilog $netlist" \
        "link_design adc_encoder" \
        "create_clock -name clk -period 3.0 \[get_ports clk\]" \
        "set_power_activity -input_ports \[get_ports therm*\] -activity $activity -duty 0.5" \
        "set_power_activity -input_ports \[get_ports rst_n\] -activity 0 -duty 1" \
        "report_power -digits 6"] \n]]
    return [encoder_power::report_mw [exec sta -no_init -no_splash -exit $script] Combinational]
}

test sta-activity {VCD activity against the same activity set by hand} -body {
    set liberty [encoder_power::liberty tt 1.2]
    set netlist [file join $scratch encoder.v]
    encoder_power::synthesize $source $liberty $netlist [file join $scratch synth.log]
    set rows {}
    for {set j 0} {$j < 41} {incr j} {
        lappend rows [expr {$j % 2 ? [ones 63 1.2] : {}}]
    }
    set vcd [file join $scratch alternating.vcd]
    encoder_power::write_vcd [ramp_table 1.2 3e-9 $rows] $vcd 3.0 1 40
    set report [encoder_power::run_sta $liberty $netlist $vcd 3.0 [file join $scratch sta.log]]
    set measured [encoder_power::report_mw $report Combinational]
    set full [reference_mw $liberty $netlist 1]
    set half [reference_mw $liberty $netlist 0.5]
    list [expr {abs($measured / $full - 1) < 0.01}] [expr {$half < 0.8 * $full}]
} -result {1 1}

test synthesize-bad-source {a source that does not parse fails} -body {
    set bad [write_text bad.sv "module adc_encoder (input logic clk;\nendmodule\n"]
    encoder_power::synthesize $bad [encoder_power::liberty tt 1.2] [file join $scratch bad.v] \
        [file join $scratch bad_synth.log]
} -returnCodes error -match glob -result {yosys stopped*}

test sta-bad-netlist {a netlist that does not link fails} -body {
    set netlist [write_text broken.v "module other (a);\ninput a;\nendmodule\n"]
    encoder_power::run_sta [encoder_power::liberty tt 1.2] $netlist [file join $scratch known.vcd] 3.0 \
        [file join $scratch broken_sta.log]
} -returnCodes error -match glob -result {OpenSTA stopped*}

# POST
# Runs the post on the ideal ramp and the made-up deck log at the typical corner, with
# any folder of stand-in tools put first on PATH.
proc run_post {{tools ""} {process tt} {log ramp_run.log}} {
    set folder [makeDirectory post_[pid]_[incr ::files]]
    file copy -force [file join $::cases ramp_ideal.dat] [file join $folder ramp_data.txt]
    write_table [post_edges] [file join $folder thermometer_edges.txt]
    if {$log ne ""} {
        file copy -force [file join $::cases $log] [file join $folder run.log]
    }
    set path $::env(PATH)
    if {$tools ne ""} {
        set ::env(PATH) $tools:$path
    }
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_PROCESS) $process
    set ::env(SIGNOFF_VDDD) 1.2
    set status [catch {
        exec [info nameofexecutable] [file join $::root benches adc_ramp_post.tcl] 2>@1
    } output]
    set ::env(PATH) $path
    return [list $status $output $folder]
}

proc stand_in {name script} {
    set folder [file join $::scratch tools_$name]
    file mkdir $folder
    set path [file join $folder $name]
    set channel [open $path w]
    puts $channel "#!/bin/sh\n$script"
    close $channel
    file attributes $path -permissions 0755
    return $folder
}

test post-power {the total names every part and adds the encoder} -body {
    lassign [run_post] status output
    regexp -line {^encoder_power_mw = (\S+)$} $output -> encoder
    regexp -line {^power_mw = (\S+) \(VDDA 14.0000 \+ references 1.0000 \+ VDDD buffers 0.1000 \+ encoder (\S+)\)$} \
        $output -> total part
    list $status [expr {$encoder > 0.01 && $encoder < 1}] [expr {abs($total - 15.1 - $encoder) < 2e-4}] \
        [expr {$part == $encoder}] [regexp -line {^encoder activity: VCD .* read by OpenSTA$} $output]
} -result {0 1 1 1 1}

test post-no-log {the post fails without the deck log} -body {
    lassign [run_post "" tt ""] status output
    list $status [string match {*cannot read*run.log*} $output]
} -result {1 1}

test post-corner {the post fails where the kit has no Liberty} -body {
    lassign [run_post "" sf] status output
    list $status [string match {*no stdcell Liberty*} $output] [regexp -line {^power_mw = } $output]
} -result {1 1 0}

test post-yosys {the post fails when synthesis fails} -body {
    lassign [run_post [stand_in yosys "exit 1"]] status output
    list $status [string match {*yosys stopped*} $output] [regexp -line {^power_mw = } $output]
} -result {1 1 0}

test post-sta {the post fails on a power report it cannot read} -body {
    lassign [run_post [stand_in sta "echo Total 1e-4"]] status output
    list $status [string match {*power report*} $output] [regexp -line {^power_mw = } $output]
} -result {1 1 0}

set failed $::tcltest::numTests(Failed)
set passed $::tcltest::numTests(Passed)
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
