package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches comparator_zeroing.tcl]
set scratch [makeDirectory comparator_zeroing]

# NETLISTS
# A slice with M1 in four fingers as extracted, turned round on two of them, beside M2
# and S5, which share one net each with M1
set extracted {
    "* adc_slice, extracted by Magic"
    ".subckt adc_slice VINP VINN REFP REFN RLO RHI PHI1X PHI1B PHI2XP PHI2XN PHI2B PHI7B PHI8B VBN OUTP OUTN VDDA VSSA"
    "X0 x g1 cs VSSA sg13_lv_nmos ad=0.85p w=2.5u l=0.4u"
    "X1 y g2 cs VSSA sg13_lv_nmos w=2.5u l=0.4u"
    "X2 cs g1 x VSSA sg13_lv_nmos w=2.5u l=0.4u"
    "X3 x PHI1X g1 VSSA sg13_lv_nmos w=1u l=0.2u"
    "X4 x g1 cs VSSA sg13_lv_nmos w=2.5u l=0.4u"
    "X5 cs g1 x VSSA sg13_lv_nmos w=2.5u l=0.4u"
    "X6 x y VDDA VDDA sg13_lv_pmos w=2.75u l=0.2u"
    "Cw0 x VSSA 3.1e-14"
    ".ends adc_slice"
}
set schematic {
    "* adc_slice"
    ".subckt adc_slice VINP VINN REFP REFN RLO RHI PHI1X PHI1B PHI2XP PHI2XN PHI2B PHI7B PHI8B VBN OUTP OUTN VDDA VSSA"
    "XM1 X G1 CS VSSA sg13_lv_nmos w=10u l=0.4u ng=4 m=1"
    "XM2 Y G2 CS VSSA sg13_lv_nmos w=10u l=0.4u ng=4 m=1"
    ".ends"
}

proc write_file {name lines} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

proc m1 {lines} {
    lsort [netlist::fingers [netlist::read_cells [write_file cells[incr ::files].spice $lines]] adc_slice nmos X G1 CS]
}

set files 0

# FINGERS OF M1
test fingers-1 {the four fingers of M1 in an extraction} -body {
    m1 $extracted
} -result {x0 x2 x4 x5}

test fingers-2 {the same fingers with the devices in another order} -body {
    m1 [list {*}[lrange $extracted 0 1] {*}[lreverse [lrange $extracted 2 end-1]] [lindex $extracted end]]
} -result {x0 x2 x4 x5}

test fingers-3 {M1 of the schematic is one device} -body {
    m1 $schematic
} -result xm1

test fingers-4 {a slice without M1 fails} -body {
    m1 [lreplace $schematic 2 2]
} -returnCodes error -result {adc_slice has no NMOS between X and CS with its gate on G1}

test fingers-5 {a garbled finger fails} -body {
    m1 [lreplace $extracted 2 2 "X0 x g1 VSSA sg13_lv_nmos w=2.5u l=0.4u"]
} -returnCodes error -result {MOS device x0 of adc_slice does not have four nodes}

# DECK
test expand-1 {a line that names M1 is repeated for each finger, the others kept} -body {
    zeroing::expand "let a = 1\n  alter @n.xslice.{M1}.nsg13_lv_nmos\[delvto\] = 5m\nlet b = 2" {x0 x2}
} -result "let a = 1\n  alter @n.xslice.x0.nsg13_lv_nmos\[delvto\] = 5m\n  alter @n.xslice.x2.nsg13_lv_nmos\[delvto\] = 5m\nlet b = 2"

test expand-2 {no finger fails} -body {
    zeroing::expand "alter {M1}" {}
} -returnCodes error -result {no finger of M1 to shift}

test expand-3 {a deck that never shifts M1 fails} -body {
    zeroing::expand "let a = 1" {x0}
} -returnCodes error -result {the deck has no line that shifts {M1}}

test write-1 {the run deck of the bench shifts every finger at both places} -body {
    set run [file join $scratch run.sp]
    spice_run::compose $run $zeroing::deck /kit/header.spice /run/cells.spice \
        [list apply {{fingers text} {zeroing::expand $text $fingers}} {x0 x2 x4 x5}]
    set channel [open $run]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    list [string match "* comparator_zeroing*" [lindex $lines 0]] [lrange $lines 1 2] [lindex $lines end] \
        [llength [lsearch -all $lines {*alter @n.xslice.x?.nsg13_lv_nmos\[delvto\] = $&delta}]] \
        [llength [lsearch -all $lines *{M1}*]] [llength [lsearch -all -nocase $lines .end]]
} -result {1 {{.include "/kit/header.spice"} {.include "/run/cells.spice"}} .end 8 0 1}

# LOG
set clean {
    "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"
    "decision = -3.795100e-01"
    "residual_mv = 6.250000e-01"
    "reduction = 1.488518e+01"
    "open_mv = 9.303200e+00"
    "alpha = 5.374500e-01"
}

test log-1 {a clean log has no failure, and its figures are read in order} -body {
    set text [join $clean \n]
    list [spice_run::failures $text] [zeroing::figures $text]
} -result {{} {residual_mv 6.250000e-01 reduction 1.488518e+01 open_mv 9.303200e+00 alpha 5.374500e-01}}

test log-2 {a search that found no threshold is a figure, not a failure} -body {
    set text [join [lreplace $clean 2 3 "residual_mv = failed"] \n]
    list [spice_run::failures $text] [zeroing::figures $text]
} -result {{} {residual_mv failed open_mv 9.303200e+00 alpha 5.374500e-01}}

test log-3 {errors, a failed measure and a missing device void the run} -body {
    spice_run::failures [join [list {*}$clean \
        "Error: no such device or model name n.xslice.x99.nsg13_lv_nmos" \
        " meas tran phi1_fall when v(phi1x)=0.6 fall=1 td=3n failed!" \
        "doAnalyses: TRAN:  Timestep too small"] \n]
} -result {{Error: no such device or model name n.xslice.x99.nsg13_lv_nmos} {meas tran phi1_fall when v(phi1x)=0.6 fall=1 td=3n failed!} {doAnalyses: TRAN:  Timestep too small}}

test log-4 {a log without an analysis fails} -body {
    spice_run::failures [join [lrange $clean 1 end] \n]
} -result {{no analysis ran}}

test log-5 {a garbled figure fails} -body {
    zeroing::figures [join [lreplace $clean end end "alpha = nan"] \n]
} -returnCodes error -result {unreadable figure: alpha = nan}

test log-6 {a log without alpha fails} -body {
    zeroing::figures [join [lrange $clean 0 end-1] \n]
} -returnCodes error -result {the run printed no alpha}

# WHOLE BENCH
# A stand-in for ngspice that copies the deck it was given and prints a chosen log
set bin [file join $scratch bin]
file mkdir $bin
set fake [file join $bin ngspice]
set channel [open $fake w]
puts $channel "#!/usr/bin/env tclsh"
puts $channel {file copy -force [lindex $argv end] [file join [file dirname [lindex $argv end]] seen.sp]}
puts $channel {set channel [open $env(FAKE_LOG)]; puts -nonewline [read $channel]; close $channel}
puts $channel {exit $env(FAKE_STATUS)}
close $channel
file attributes $fake -permissions 0755

proc bench {cells log {status 0}} {
    set directory [file join $::scratch bench[incr ::files]]
    file mkdir $directory
    set ::env(SIGNOFF_DIR) $directory
    set ::env(SIGNOFF_HEADER) [write_file header.spice {"* header"}]
    set ::env(SIGNOFF_NETLIST) [write_file cells[incr ::files].spice $cells]
    set ::env(FAKE_LOG) [write_file log[incr ::files].txt $log]
    set ::env(FAKE_STATUS) $status
    set ::env(PATH) "$::bin:$::path"
    set code [catch {exec tclsh [file join $::root benches comparator_zeroing.tcl] 2>@1} output]
    set ::env(PATH) $::path
    regsub {\n?child process exited abnormally$} $output {} output
    set shifts 0
    if {[file exists [file join $directory seen.sp]]} {
        set channel [open [file join $directory seen.sp]]
        set shifts [regexp -all {alter @n\.xslice\.x\d\.nsg13_lv_nmos} [read $channel]]
        close $channel
    }
    return [list $code $shifts $output]
}

set path $env(PATH)

test bench-1 {the bench shifts every finger and prints its figures with the netlist's origin} -body {
    bench $extracted $clean
} -result {0 8 {adc_slice simulated from its extracted netlist
M1 of adc_slice: X0, X2, X4, X5
residual_mv = 6.250000e-01
reduction = 1.488518e+01
open_mv = 9.303200e+00
alpha = 5.374500e-01}}

test bench-2 {a run that ngspice fails makes the bench fail} -body {
    lassign [bench $extracted $clean 1] code shifts output
    list $code [string match "*ngspice failed*" $output]
} -result {1 1}

test bench-3 {an error in the log makes the bench fail} -body {
    lassign [bench $extracted [list {*}$clean "Error: no such device or model name n.xslice.x0.nsg13_lv_nmos"]] code shifts output
    list $code [string match "*no such device*" $output]
} -result {1 1}

test bench-4 {a slice without M1 fails before any simulation} -body {
    lassign [bench [lreplace $schematic 2 2] $clean] code shifts output
    list $code $shifts $output
} -result {1 0 {comparator_zeroing: adc_slice has no NMOS between X and CS with its gate on G1}}

test bench-5 {a bench started outside signoff fails} -body {
    unset -nocomplain env(SIGNOFF_NETLIST)
    list [catch {exec tclsh [file join $root benches comparator_zeroing.tcl] 2>@1} output] [lindex [split $output \n] 0]
} -result {1 {comparator_zeroing: SIGNOFF_NETLIST is not set}}

cleanupTests
