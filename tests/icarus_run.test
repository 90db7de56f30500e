package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts icarus_run.tcl]
set scratch [makeDirectory icarus_run]

# FIGURE
set clean {
    "FAIL code 17, T16 and T19 flipped: therm 0000000000057fff, code 18 (010010), expected 17"
    "6720 checks: every code twice, 4032 single bubbles, 2560 double bubbles (0 draws replaced)"
    "failures = 1"
    "benches/encoder_bench.sv:160: \$finish called at 22846335 (1ps)"
}

test figure-1 {the count is read among the other messages} -body {
    icarus_run::figure [join $clean \n] failures
} -result 1

test figure-2 {a run without the figure fails} -body {
    icarus_run::figure [join [lreplace $clean 2 2] \n] failures
} -returnCodes error -result {the run printed no failures}

test figure-3 {a garbled count fails} -body {
    icarus_run::figure [join [lreplace $clean 2 2 "failures = 1x"] \n] failures
} -returnCodes error -result {unreadable figure: failures = 1x}

test figure-4 {a count that is not a whole number fails} -body {
    icarus_run::figure [join [lreplace $clean 2 2 "failures = -1"] \n] failures
} -returnCodes error -result {unreadable figure: failures = -1}

test figure-5 {a figure printed twice fails} -body {
    icarus_run::figure [join [linsert $clean 0 "failures = 0"] \n] failures
} -returnCodes error -result {the run printed failures 2 times}

# WHOLE BENCH
# Stand-ins for iverilog and vvp, which print a chosen log and exit with a chosen status
set bin [file join $scratch bin]
file mkdir $bin
foreach {tool body} {
    iverilog {
        set channel [open [lindex $argv [expr {[lsearch $argv -o] + 1}]] w]
        close $channel
        if {$env(FAKE_COMPILE)} {
            puts stderr "encoder_bench.sv:12: syntax error"
        }
        exit $env(FAKE_COMPILE)
    }
    vvp {
        set channel [open $env(FAKE_LOG)]
        puts -nonewline [read $channel]
        close $channel
        exit $env(FAKE_STATUS)
    }
} {
    set channel [open [file join $bin $tool] w]
    puts $channel "#!/usr/bin/env tclsh"
    puts $channel $body
    close $channel
    file attributes [file join $bin $tool] -permissions 0755
}

set path $env(PATH)
set files 0

proc bench {log {compile 0} {status 0}} {
    set directory [file join $::scratch run[incr ::files]]
    set ::env(SIGNOFF_DIR) $directory
    set ::env(FAKE_LOG) [file join $::scratch log$::files.txt]
    set channel [open $::env(FAKE_LOG) w]
    puts $channel [join $log \n]
    close $channel
    set ::env(FAKE_COMPILE) $compile
    set ::env(FAKE_STATUS) $status
    set ::env(PATH) "$::bin:$::path"
    set code [catch {exec tclsh [file join $::root benches encoder_bench.tcl] 2>@1} output]
    set ::env(PATH) $::path
    regsub {\n?child process exited abnormally$} $output {} output
    return [list $code $output]
}

test bench-1 {the messages are printed with the figure last} -body {
    bench [linsert $clean 2 "checks done"]
} -result {0 {FAIL code 17, T16 and T19 flipped: therm 0000000000057fff, code 18 (010010), expected 17
6720 checks: every code twice, 4032 single bubbles, 2560 double bubbles (0 draws replaced)
checks done
failures = 1}}

test bench-2 {a failed compile makes the bench fail} -body {
    lassign [bench $clean 1] code output
    list $code [string match "encoder_bench: iverilog on encoder_bench failed*syntax error" $output]
} -result {1 1}

test bench-3 {a run that stops with an error makes the bench fail} -body {
    lassign [bench [lrange $clean 0 1] 0 1] code output
    list $code [string match "encoder_bench: vvp on encoder_bench failed*" $output]
} -result {1 1}

test bench-4 {a run without the figure makes the bench fail} -body {
    bench [lreplace $clean 2 2]
} -result {1 {encoder_bench: the run printed no failures}}

test bench-5 {a bench started outside signoff fails} -body {
    unset -nocomplain env(SIGNOFF_DIR)
    list [catch {exec tclsh [file join $root benches encoder_bench.tcl] 2>@1} output] [lindex [split $output \n] 0]
} -result {1 {encoder_bench: SIGNOFF_DIR is not set}}

# RESET TEST
# The real tools on the encoder RTL, which takes well under a second
test reset-1 {the encoder has no unknown output bit after reset} -body {
    set env(SIGNOFF_DIR) [file join $scratch reset]
    lindex [split [exec tclsh [file join $root benches encoder_reset.tcl]] \n] end
} -result {unknown_outputs = 0}

cleanupTests
