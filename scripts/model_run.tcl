namespace eval model_run {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# PARAMETERS
# The block figures in the model's own units (volts, seconds, a share)
proc model_run::parameters {blocks} {
    foreach name {offset_mean_mv offset_sigma_mv noise_mv edge_low_mv edge_high_mv decision_offset_ns
            decision_tau_ns window_ns track_delay_ps memory_mv memory_step_mv} {
        if {![dict exists $blocks $name]} {
            error "the block runs gave no $name"
        }
    }
    set delays [dict get $blocks track_delay_ps]
    foreach level {0.4 0.6 0.8} {
        if {![dict exists $delays $level]} {
            error "the block runs gave no track delay at $level V"
        }
    }
    if {[dict get $blocks memory_step_mv] == 0} {
        error "the memory was measured without a step"
    }
    return [dict create \
        OFFSET_MEAN [expr {1e-3 * [dict get $blocks offset_mean_mv]}] \
        OFFSET_SIGMA [expr {1e-3 * [dict get $blocks offset_sigma_mv]}] \
        NOISE [expr {1e-3 * [dict get $blocks noise_mv]}] \
        EDGE_LOW [expr {1e-3 * [dict get $blocks edge_low_mv]}] \
        EDGE_HIGH [expr {1e-3 * [dict get $blocks edge_high_mv]}] \
        DECISION_OFFSET [expr {1e-9 * [dict get $blocks decision_offset_ns]}] \
        DECISION_TAU [expr {1e-9 * [dict get $blocks decision_tau_ns]}] \
        WINDOW [expr {1e-9 * [dict get $blocks window_ns]}] \
        DELAY_LOW [expr {1e-12 * [dict get $delays 0.4]}] \
        DELAY_MID [expr {1e-12 * [dict get $delays 0.6]}] \
        DELAY_HIGH [expr {1e-12 * [dict get $delays 0.8]}] \
        MEMORY [expr {abs([dict get $blocks memory_mv] / double([dict get $blocks memory_step_mv]))}]]
}

# Corner parameters that signoff sets for a command bench
proc model_run::corner_parameters {} {
    set result {}
    foreach {name variable} {VREFP SIGNOFF_VREFP VREFN SIGNOFF_VREFN VCM SIGNOFF_VCM} {
        if {![info exists ::env($variable)] || ![string is double -strict $::env($variable)]} {
            error "$variable is not set"
        }
        dict set result $name $::env($variable)
    }
    return $result
}

# BUILD
# Verilator compiles the model, the encoder RTL and a testbench with its parameters fixed.
proc model_run::build {directory testbench settings} {
    variable root
    set top [file rootname [file tail $testbench]]
    set objects [file join $directory obj]
    file delete -force $objects
    file mkdir $objects
    set options {}
    dict for {name value} $settings {
        if {[string is double -strict $value]} {
            lappend options -G$name=$value
        } else {
            lappend options "-G$name=\"$value\""
        }
    }
    set log [file join $directory verilator.log]
    if {[catch {exec verilator --binary --timing -Wno-fatal -Wno-lint -Wno-style --top-module $top -Mdir $objects \
            {*}$options [file join $root model flash_adc_model.sv] [file join $root rtl adc_encoder.sv] $testbench \
            >& $log} message]} {
        error "verilator failed on $top: [lindex [split $message \n] 0]; see $log"
    }
    set executable [file join $objects V$top]
    if {![file executable $executable]} {
        error "verilator built no $executable; see $log"
    }
    return $executable
}

proc model_run::simulate {executable directory} {
    set log [file join $directory model.log]
    set here [pwd]
    cd $directory
    set status [catch {exec $executable >& $log} message]
    cd $here
    if {$status} {
        error "the model run failed: [lindex [split $message \n] 0]; see $log"
    }
}

# Figures as "name = value" lines, in the order given
proc model_run::print {figures names} {
    foreach name $names {
        puts "$name = [dict get $figures $name]"
    }
}
