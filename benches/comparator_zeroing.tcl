source [file join [file dirname [file normalize [info script]]] .. scripts slice_netlist.tcl]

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

# The deck's title, the corner's header and the cells, then the deck's body
proc zeroing::write_run {path deck header netlist fingers} {
    set channel [open $deck]
    set text [read $channel]
    close $channel
    set lines [split [string trimright $text] \n]
    set title [lindex $lines 0]
    set body [lrange $lines 1 end]
    if {[string tolower [string trim [lindex $body end]]] eq ".end"} {
        set body [lrange $body 0 end-1]
    }
    set channel [open $path w]
    puts $channel $title
    puts $channel ".include \"$header\""
    puts $channel ".include \"$netlist\""
    puts $channel [expand [join $body \n] $fingers]
    puts $channel ".end"
    close $channel
}

# LOG
# Lines that void a run. ngspice exits with 0 after most of them, and an alter of a
# device that does not exist is only such a line.
proc zeroing::failures {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)\M|simulation\(s\) aborted|timestep too small|no such (vector|device)|\mfailed!\s*$} $line]} {
            lappend found [string trim $line]
        }
    }
    if {![regexp {Doing analysis at TEMP} $text]} {
        lappend found "no analysis ran"
    }
    return $found
}

# The deck's figures as printed, in its order. residual_mv may be "failed".
proc zeroing::figures {text} {
    variable names
    set figures {}
    foreach line [split $text \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value] && $name in $names} {
            if {$value ne "failed" && (![string is double -strict $value] || [regexp -nocase {nan|inf} $value])} {
                error "unreadable figure: [string trim $line]"
            }
            lappend figures $name $value
        }
    }
    foreach name {open_mv alpha} {
        if {$name ni $figures} {
            error "the run printed no $name"
        }
    }
    return $figures
}

# RUN
proc zeroing::main {} {
    variable deck
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists ::env($name)]} {
            error "$name is not set"
        }
    }
    set directory [file normalize $::env(SIGNOFF_DIR)]
    set netlist [file normalize $::env(SIGNOFF_NETLIST)]
    set fingers [netlist::fingers [netlist::read_cells $netlist] adc_slice nmos X G1 CS]
    puts "adc_slice simulated from its [netlist::origin $netlist adc_slice] netlist"
    puts "M1 of adc_slice: [join [string toupper $fingers] {, }]"

    set run [file join $directory run.sp]
    set log [file join $directory run.log]
    write_run $run $deck [file normalize $::env(SIGNOFF_HEADER)] $netlist $fingers
    cd $directory
    set status [catch {exec ngspice -b $run >& $log} message]
    set channel [open $log]
    set text [read $channel]
    close $channel
    if {$status} {
        error "ngspice failed: [lindex [split $message \n] 0]; see $log"
    }
    set failed [failures $text]
    if {[llength $failed]} {
        error "ngspice: [lindex $failed 0]; see $log"
    }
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
