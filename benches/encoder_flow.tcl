set clock_period 3.333
set corners {slow slow_1p08V_125C fast fast_1p32V_m40C}

proc fail {message} {
    puts stderr "encoder_flow: $message"
    exit 1
}

proc write_file {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

proc read_file {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

foreach name {SIGNOFF_DIR FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set"
    }
}
set root [file dirname [file dirname [file normalize [info script]]]]
set source [file join $root rtl adc_encoder.sv]
set work [file join [file normalize $env(SIGNOFF_DIR)] flow]
set lib_dir [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib]
foreach {corner lib} $corners {
    set liberty($corner) [file join $lib_dir sg13g2_stdcell_$lib.lib]
}

file delete -force $work
file mkdir $work

# ENCODER CLOCK AND THERMOMETER ARRIVAL
# The delays are the limits to which the transistor ramps hold the thermometer and the
# encoder clock, which follows the CLK rise when S7 opens.
source [file join $root scripts results_table.tcl]
if {[catch {results::read_rows [list [file join $root signoff flash_adc.toml]]} rows]} {
    fail $rows
}
proc row_limit {rows name key} {
    foreach row $rows {
        if {[dict get $row name] eq $name} {
            if {![dict exists $row $key] || ![string is double -strict [dict get $row $key]]} {
                fail "the row $name has no number for $key"
            }
            return [dict get $row $key]
        }
    }
    fail "no row $name in signoff/flash_adc.toml"
}
set arrival_latest [row_limit $rows thermometer_arrival max]
set arrival_earliest [row_limit $rows thermometer_earliest min]
set clock_delay [row_limit $rows encoder_clock_delay max]

# CONSTRAINTS
# D5 to D0 are taken by the next CLK rise, which comes up to clock_delay before the
# encoder clock's next rise, so that delay adds to the outputs' budget of a fifth of a period.
write_file [file join $work constraint.sdc] [string map [list @PERIOD@ $clock_period \
        @LATEST@ $arrival_latest @EARLIEST@ $arrival_earliest @CLOCK_DELAY@ $clock_delay] {
current_design adc_encoder
create_clock -name clk -period @PERIOD@ [get_ports clk]
set_input_delay -max @LATEST@ -clock clk [get_ports therm*]
set_input_delay -min @EARLIEST@ -clock clk [get_ports therm*]
set_input_delay [expr {0.2 * @PERIOD@}] -clock clk [get_ports rst_n]
set_output_delay [expr {0.2 * @PERIOD@ + @CLOCK_DELAY@}] -clock clk [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports therm*]
set_driving_cell -lib_cell sg13g2_inv_2 -pin Y [get_ports clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
}]

# TRACKS AND ROUTING LAYERS
# The cell pins sit on a 0.48 x 0.42 grid, which the platform's tracks miss. A layer
# adjustment of 0.3 in place of 0.05 spreads the global routes, which shortens detailed routing.
set tracks {}
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    append tracks "make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42\n"
}
append tracks "make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28\n"
append tracks "make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0"
write_file [file join $work make_tracks.tcl] $tracks
write_file [file join $work fastroute.tcl] {
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
}

# FLOW CONFIGURATION
# The Liberty fanout limit of 8 binds the clock tree too. Decap cells are kept out of
# the fill, a known trap of the ihp-sg13g2 platform.
write_file [file join $work config.mk] [join [list \
    "export DESIGN_NAME = adc_encoder" \
    "export DESIGN_NICKNAME = adc_encoder" \
    "export PLATFORM = ihp-sg13g2" \
    "export VERILOG_FILES = $source" \
    "export SDC_FILE = [file join $work constraint.sdc]" \
    "export CORE_UTILIZATION = 40" \
    "export PLACE_DENSITY = 0.6" \
    "export CORNERS = slow fast" \
    "export SLOW_LIB_FILES = $liberty(slow)" \
    "export FAST_LIB_FILES = $liberty(fast)" \
    "export HOLD_SLACK_MARGIN = 0.05" \
    "export SETUP_SLACK_MARGIN = 0.05" \
    "export CTS_CLUSTER_SIZE = 8" \
    "export CTS_BUF_DISTANCE = 100" \
    "export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2" \
    "export MAKE_TRACKS = [file join $work make_tracks.tcl]" \
    "export FASTROUTE_TCL = [file join $work fastroute.tcl]"] \n]

# FLOW
# make runs from the run folder, because the extraction leaves a file in its working folder.
cd $work
if {[catch {
    exec make -f [file join $env(FLOW_HOME) Makefile] DESIGN_CONFIG=[file join $work config.mk] \
        WORK_HOME=$work NUM_CORES=2 finish >& [file join $work flow.log]
} message]} {
    fail "the flow stopped, see [file join $work flow.log]: [lindex [split $message \n] 0]"
}
set results [file join $work results ihp-sg13g2 adc_encoder base]
set reports [file join $work reports ihp-sg13g2 adc_encoder base]
set logs [file join $work logs ihp-sg13g2 adc_encoder base]

# ROUTING VIOLATIONS
set route_log [read_file [file join $logs 5_2_route.log]]
set counts [regexp -all -inline {Number of violations = (\d+)} $route_log]
if {[llength $counts] == 0} {
    fail "the detailed routing log gives no violation count"
}
set route_violations [lindex $counts end]
set report [file join $reports 5_route_drc.rpt]
set listed [regexp -all -line {^violation type:} [read_file $report]]
if {$listed != $route_violations} {
    fail "the routing log gives $route_violations violations and $report lists $listed"
}

# TIMING ONE CORNER AT A TIME
foreach {corner lib} $corners {
    set script [file join $work sta_$corner.tcl]
    write_file $script [join [list \
        "read_liberty $liberty($corner)" \
        "read_db [file join $results 6_final.odb]" \
        "read_sdc [file join $work constraint.sdc]" \
        "read_spef [file join $results 6_final.spef]" \
        "set_propagated_clock \[all_clocks\]" \
        "report_worst_slack -max -digits 4" \
        "report_worst_slack -min -digits 4" \
        "report_checks -path_delay min_max -format full_clock_expanded -digits 3"] \n]
    set log [file join $work sta_$corner.log]
    if {[catch {exec openroad -no_init -exit -threads 1 $script >& $log} message]} {
        fail "timing at the $corner corner stopped, see $log"
    }
    set text [read_file $log]
    if {[regexp -line {^\[WARNING STA-\d+\].*} $text warning]} {
        fail "timing at the $corner corner warned: $warning"
    }
    foreach {check type} {setup max hold min} {
        if {![regexp -line "^worst slack $type (\\S+)\$" $text -> slack]
                || ![string is double -strict $slack] || abs($slack) > 1e3} {
            fail "no $check slack at the $corner corner in $log"
        }
        lappend slacks($check) $slack
    }
}

puts "thermometer input delays: $arrival_earliest to $arrival_latest ns after the encoder clock,\
    which follows CLK by up to $clock_delay ns"
puts "route_violations = $route_violations"
puts [format "setup_slack_ns = %.4f" [tcl::mathfunc::min {*}$slacks(setup)]]
puts [format "hold_slack_ns = %.4f" [tcl::mathfunc::min {*}$slacks(hold)]]
