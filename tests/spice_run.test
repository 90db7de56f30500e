package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts spice_run.tcl]
set scratch [makeDirectory spice_run]

# A project with a top level that includes a block and names a cosimulation file
set project [file join $scratch project]
set run [file join $scratch run]
file mkdir [file join $project spice] [file join $project build] $run
proc put {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}
put [file join $project spice top.spice] ".subckt top a b\n.include \$ROOT/spice/block.spice\nX1 a b block\n.ends"
put [file join $project spice block.spice] ".subckt block a b\nR1 a b 1k\n.ends"
put [file join $project build encoder.vvp] "vvp"

test inline-1 {includes are written in, nested, and other files linked} -body {
    set text [spice_run::inline_root $project $run \
        "Title\n.include \$ROOT/spice/top.spice\n.model e d_cosim sim_args=\[\"\$ROOT/build/encoder.vvp\"\]"]
    list [split $text \n] [file readlink [file join $run encoder.vvp]]
} -result [list {Title {.subckt top a b} {.subckt block a b} {R1 a b 1k} .ends {X1 a b block} .ends {.model e d_cosim sim_args=["./encoder.vvp"]}} [file join $project build encoder.vvp]]

test inline-2 {a missing included file fails} -body {
    spice_run::inline_root $project $run ".include \$ROOT/spice/absent.spice"
} -returnCodes error -result {the deck includes spice/absent.spice, which is missing}

test inline-3 {a missing linked file fails} -body {
    spice_run::inline_root $project $run "sim_args=\[\"\$ROOT/build/absent.vvp\"\]"
} -returnCodes error -result {the deck names build/absent.vvp, which is missing}

test inline-4 {a deck without project files is left as it is} -body {
    spice_run::inline_root $project $run "Title\nR1 a 0 1k"
} -result "Title\nR1 a 0 1k"

cleanupTests
