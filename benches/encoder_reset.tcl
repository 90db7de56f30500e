source [file join [file dirname [file normalize [info script]]] .. scripts icarus_run.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]
set sources {}
foreach path {rtl/adc_encoder.sv benches/encoder_reset.sv} {
    lappend sources [file join $root $path]
}

if {[catch {icarus_run::bench encoder_reset $sources unknown_outputs} message]} {
    puts stderr "encoder_reset: $message"
    exit 1
}
