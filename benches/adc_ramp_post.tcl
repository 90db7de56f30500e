set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts ramp_metrics.tcl]
source [file join $root scripts encoder_power.tcl]

set warmup 8
set count 128

proc fail {message} {
    puts stderr "adc_ramp_post: $message"
    exit 1
}

if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
    fail "SIGNOFF_DIR is not set"
}
set folder $env(SIGNOFF_DIR)

if {[catch {
    set table [ramp_metrics::read_table [file join $folder ramp_data.txt]]
    set samples [ramp_metrics::samples $table $warmup $count]
    set figures [ramp_metrics::figures $samples]
} message]} {
    fail $message
}

# CODE SEQUENCE
set channel [open [file join $folder ramp_codes.txt] w]
puts $channel "sample code thermometer_T62_to_T0"
set k 0
foreach sample $samples {
    lassign $sample code bits
    puts $channel [format "%3d %3d %s" $k $code [ramp_metrics::thermometer_text $bits]]
    incr k
}
close $channel

puts "codes: [dict get $figures codes]"
foreach name {ramp_errors missing_codes nonmonotonic_steps bubbles code_mismatches largest_code_step} {
    puts "$name = [dict get $figures $name]"
}

# THERMOMETER TIMING
# Crossings of half of VDDD at the encoder inputs and clock pin, counted from the
# encoder clock's rise in the period of each sample
if {[catch {
    set edges [ramp_metrics::read_table [file join $folder thermometer_edges.txt]]
    set time_column [ramp_metrics::column $table time]
    set sample_times [lmap row [lrange [dict get $table rows] $warmup [expr {$warmup + $count - 1}]] {
        lindex $row $time_column
    }]
    set timing [ramp_metrics::thermometer_timing $edges $sample_times]
} message]} {
    fail $message
}
puts "thermometer timing: [dict get $timing samples] of $count samples change a bit"
puts [format "thermometer_arrival_ns = %.4f" [expr {1e9 * [dict get $timing arrival]}]]
puts [format "thermometer_earliest_ns = %.4f" [expr {1e9 * [dict get $timing earliest]}]]
puts [format "thermometer_after_clk_ns = %.4f" [expr {1e9 * [dict get $timing after_clock]}]]
puts [format "encoder clock: rises %.4f to %.4f ns after CLK" [expr {1e9 * [dict get $timing clock_delay_min]}] \
    [expr {1e9 * [dict get $timing clock_delay_max]}]]
puts [format "encoder_clock_delay_ns = %.4f" [expr {1e9 * [dict get $timing clock_delay_max]}]]

# ENCODER POWER
# The deck runs the encoder in d_cosim, so VDDD carries only its input buffers. The
# encoder's own power comes from OpenSTA on a netlist synthesised at the run's corner,
# with the thermometer of this ramp as its activity.
if {[catch {
    foreach name {SIGNOFF_PROCESS SIGNOFF_VDDD} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "$name is not set"
        }
    }
    set supplies [encoder_power::log_figures [file join $folder run.log] \
        {power_analog_mw power_ref_mw power_vddd_mw clock_period_ns}]
    set period [dict get $supplies clock_period_ns]
    set liberty [encoder_power::liberty $env(SIGNOFF_PROCESS) $env(SIGNOFF_VDDD)]
    set vcd [file join $folder encoder_activity.vcd]
    set netlist [file join $folder encoder_synth.v]
    set toggles [encoder_power::write_vcd $table $vcd $period $warmup $count]
    encoder_power::synthesize [file join $root rtl adc_encoder.sv] $liberty $netlist \
        [file join $folder encoder_synth.log]
    set report [encoder_power::run_sta $liberty $netlist $vcd $period [file join $folder encoder_sta.log]]
    set encoder_mw [encoder_power::report_mw $report Total]
} message]} {
    fail $message
}

puts "encoder activity: VCD of clk, rst_n and T0 to T62 over $count periods from ramp_data.txt,\
    each level against half of v(vddd), $toggles thermometer toggles, read by OpenSTA"
puts "encoder netlist: Yosys onto [file tail $liberty]"
puts [format "encoder_power_mw = %.4f" $encoder_mw]
set total [expr {[dict get $supplies power_analog_mw] + [dict get $supplies power_ref_mw]
                 + [dict get $supplies power_vddd_mw] + $encoder_mw}]
puts [format "power_mw = %.4f (VDDA %.4f + references %.4f + VDDD buffers %.4f + encoder %.4f)" \
    $total [dict get $supplies power_analog_mw] [dict get $supplies power_ref_mw] \
    [dict get $supplies power_vddd_mw] $encoder_mw]
