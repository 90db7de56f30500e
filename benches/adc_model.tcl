set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts spice_run.tcl]
source [file join $here .. scripts model_run.tcl]
source [file join $here .. scripts model_metrics.tcl]
source [file join $here adc_model_blocks.tcl]

namespace eval adc_model {
    variable testbench [file join [file dirname [file dirname [file normalize [info script]]]] model flash_adc_model_tb.sv]
    variable draws 200
}

proc adc_model::main {} {
    variable testbench
    variable draws
    lassign [spice_run::environment] directory header netlist
    set seed [expr {[info exists ::env(SIGNOFF_SEED)] ? $::env(SIGNOFF_SEED) : 1}]
    if {![string is integer -strict $seed]} {
        error "SIGNOFF_SEED is not a number"
    }

    # BLOCK RUNS
    set blocks [model_blocks::run $directory $header $netlist]
    dict for {name value} $blocks {
        if {[llength $value] == 1} {
            puts "$name = $value"
        } else {
            puts "$name: $value"
        }
    }
    set settings [dict merge [model_run::corner_parameters] [model_run::parameters $blocks]]
    puts "model parameters: $settings"

    # MISMATCH DRAWS
    # Each sample of the corner has its own fixed seeds.
    set model [file join $directory model]
    file mkdir $model
    set record [file join $model model_codes.txt]
    dict set settings DRAWS $draws
    dict set settings FIRST_SEED [expr {1000 * $seed + 1}]
    dict set settings RECORD $record
    model_run::simulate [model_run::build $model $testbench $settings] $model

    set figures [model_metrics::figures [model_metrics::read_records $record]]
    if {[dict get $figures draws] != $draws} {
        error "the model record holds [dict get $figures draws] draws, not $draws"
    }
    puts "draws = $draws"
    model_run::print $figures {dnl95_lsb inl95_lsb enob_bits dnl_worst_lsb inl_worst_lsb enob_lowest_bits}
}

# ENDING
# A failed simulation, reading or model run exits 1, so the sign-off counts the bench as
# broken. A circuit that the block runs show failing (a slice deciding the wrong way or not at
# all) is a result: the bench says so on its output, prints no model figure and exits 0, so
# that the model rows fail as not measured. Returns the exit code.
proc adc_model::finish {status message options} {
    if {!$status} {
        return 0
    }
    if {[lrange [dict get $options -errorcode] 0 1] eq {MODEL_BLOCKS CIRCUIT}} {
        puts "adc_model: the circuit fails in the block runs, so the model gets no parameters: $message"
        return 0
    }
    puts stderr "adc_model: $message"
    return 1
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [adc_model::finish [catch {adc_model::main} message options] $message $options]
}
