package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches adc_model.tcl]

# ENDING: the exit code, and what the bench prints on its output and its error output
test finish-1 {a finished run exits 0 and prints nothing more} -body {
    adc_model::finish 0 "" {-code 0 -level 0}
} -result 0 -output {} -errorOutput {}

test finish-2 {a circuit failure in the block runs exits 0 and says so on the output} -body {
    adc_model::finish 1 "decision slice 5 does not decide in cycle 6" {-errorcode {MODEL_BLOCKS CIRCUIT} -code 1}
} -result 0 -errorOutput {} \
  -output "adc_model: the circuit fails in the block runs, so the model gets no parameters: decision slice 5 does not decide in cycle 6\n"

test finish-3 {any other error exits 1 on the error output} -body {
    adc_model::finish 1 "ngspice: Timestep too small" {-errorcode NONE -code 1}
} -result 1 -output {} -errorOutput "adc_model: ngspice: Timestep too small\n"

test finish-4 {a circuit code further down the list is no circuit failure} -body {
    adc_model::finish 1 "verilator failed" {-errorcode {TCL MODEL_BLOCKS CIRCUIT} -code 1}
} -result 1 -output {} -errorOutput "adc_model: verilator failed\n"

test finish-5 {the code of an error raised by the block runs reaches the ending} -body {
    set status [catch {model_blocks::circuit_failure "slice 3 decided OUTN"} message options]
    adc_model::finish $status $message $options
} -result 0 -output "adc_model: the circuit fails in the block runs, so the model gets no parameters: slice 3 decided OUTN\n"

cleanupTests
