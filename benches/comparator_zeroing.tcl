source [file join [file dirname [file normalize [info script]]] .. scripts slice_netlist.tcl]
source [file join [file dirname [file normalize [info script]]] .. scripts spice_run.tcl]

namespace eval zeroing {
    variable deck [file join [file dirname [file normalize [info script]]] comparator_zeroing.sp]
    variable names {residual_mv reduction open_mv alpha}
}

# DECK
# Each line of the deck that names {M1} is repeated for every finger of M1.
proc zeroing::expand {text fingers} {
    if {![llength $fingers]} {
        error "no finger of M1 to shift"
    }
    set lines {}
    set count 0
    foreach line [split $text \n] {
        if {[string first "{M1}" $line] < 0} {
            lappend lines $line
            continue
        }
        incr count
        foreach finger $fingers {
            lappend lines [string map [list "{M1}" $finger] $line]
        }
    }
    if {!$count} {
        error "the deck has no line that shifts {M1}"
    }
    return [join $lines \n]
}

# The deck's figures as printed, in its order. residual_mv may be "failed".
proc zeroing::figures {text} {
    variable names
    return [spice_run::figures $text $names {open_mv alpha} {residual_mv reduction}]
}

# RUN
proc zeroing::main {} {
    variable deck
    lassign [spice_run::environment] directory header netlist
    set fingers [netlist::fingers [netlist::read_cells $netlist] adc_slice nmos X G1 CS]
    puts "adc_slice simulated from its [netlist::origin $netlist adc_slice] netlist"
    puts "M1 of adc_slice: [join [string toupper $fingers] {, }]"

    set run [file join $directory run.sp]
    spice_run::compose $run $deck $header $netlist [list apply {{fingers text} {zeroing::expand $text $fingers}} $fingers]
    set text [spice_run::run $run [file join $directory run.log]]
    foreach {name value} [figures $text] {
        puts "$name = $value"
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {zeroing::main} message]} {
        puts stderr "comparator_zeroing: $message"
        exit 1
    }
}
