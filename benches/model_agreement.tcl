set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts spice_run.tcl]
source [file join $here .. scripts ramp_metrics.tcl]
source [file join $here .. scripts model_run.tcl]
source [file join $here .. scripts model_metrics.tcl]
source [file join $here adc_model_blocks.tcl]

namespace eval agreement {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable deck [file join $root benches adc_ramp.sp]
    variable testbench [file join $root model flash_adc_model_tb.sv]
    variable warmup 8
    variable count 128
}

# TRANSISTOR RAMP
# The deck of adc_ramp, run again, because benches share no results.
proc agreement::transistor_codes {directory header netlist} {
    variable root
    variable deck
    variable warmup
    variable count
    set folder [file join $directory transistors]
    file mkdir $folder
    set run [file join $folder run.sp]
    spice_run::compose $run $deck $header $netlist [list spice_run::inline_root $root $folder]
    spice_run::run $run [file join $folder run.log]
    set table [ramp_metrics::read_table [file join $folder ramp_data.txt]]
    return [lmap sample [ramp_metrics::samples $table $warmup $count] {lindex $sample 0}]
}

# MODEL RAMP
# Noise and random offsets stay off, as in the transistor run.
proc agreement::model_codes {directory blocks} {
    variable testbench
    variable warmup
    variable count
    if {![dict exists $blocks sample_ns]} {
        error "the block runs gave no sample_ns"
    }
    set settings [dict merge [model_run::corner_parameters] [model_run::parameters $blocks]]
    dict set settings OFFSET_SIGMA 0.0
    dict set settings NOISE 0.0
    dict set settings APERTURE [expr {1e-9 * [dict get $blocks sample_ns]}]
    dict set settings RAMP_WARMUP $warmup
    dict set settings RAMP_COUNT $count
    set folder [file join $directory model]
    file mkdir $folder
    set record [file join $folder model_ramp.txt]
    dict set settings RECORD $record
    puts "model parameters: $settings"
    model_run::simulate [model_run::build $folder $testbench $settings] $folder
    return [model_metrics::read_codes $record]
}

proc agreement::main {} {
    lassign [spice_run::environment] directory header netlist
    set transistors [transistor_codes $directory $header $netlist]
    set blocks_folder [file join $directory blocks]
    file mkdir $blocks_folder
    set blocks [model_blocks::run $blocks_folder $header $netlist]
    set model [model_codes $directory $blocks]
    puts "transistor codes: $transistors"
    puts "model codes: $model"
    set figures [model_metrics::compare $model $transistors]
    model_run::print $figures {mismatched_samples max_code_difference}
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {agreement::main} message]} {
        puts stderr "model_agreement: $message"
        exit 1
    }
}
