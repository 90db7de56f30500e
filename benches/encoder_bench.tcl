source [file join [file dirname [file normalize [info script]]] .. scripts icarus_run.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]
set sources {}
foreach path {model/flash_adc_model.sv rtl/adc_encoder.sv benches/encoder_bench.sv} {
    lappend sources [file join $root $path]
}

if {[catch {icarus_run::bench encoder_bench $sources failures} message]} {
    puts stderr "encoder_bench: $message"
    exit 1
}
