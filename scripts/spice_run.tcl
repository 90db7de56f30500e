namespace eval spice_run {}

# DECK
# The deck's title, the corner's header and the cells, then the deck's body, passed
# through an optional command prefix that rewrites its text.
proc spice_run::compose {path deck header netlist {transform {}}} {
    set channel [open $deck]
    set text [read $channel]
    close $channel
    set lines [split [string trimright $text] \n]
    set title [lindex $lines 0]
    set body [lrange $lines 1 end]
    if {[string tolower [string trim [lindex $body end]]] eq ".end"} {
        set body [lrange $body 0 end-1]
    }
    set body [join $body \n]
    if {[llength $transform]} {
        set body [{*}$transform $body]
    }
    set channel [open $path w]
    puts $channel $title
    puts $channel ".include \"$header\""
    puts $channel ".include \"$netlist\""
    puts $channel $body
    puts $channel ".end"
    close $channel
}

# LOG
# Lines that void a run. ngspice exits with 0 after most of them, and an alter of a
# device that does not exist is only such a line.
proc spice_run::failures {text} {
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

# Figures printed as "name = number", in the log's order. A name in optional may
# also read "failed"; every name in required must be there.
proc spice_run::figures {text names {required {}} {optional {}}} {
    set figures {}
    foreach line [split $text \n] {
        if {![regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value] || $name ni $names} {
            continue
        }
        if {$value eq "failed" && $name in $optional} {
            lappend figures $name $value
            continue
        }
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "unreadable figure: [string trim $line]"
        }
        lappend figures $name $value
    }
    foreach name $required {
        if {$name ni $figures} {
            error "the run printed no $name"
        }
    }
    return $figures
}

# RUN
# ngspice in batch mode from the deck's folder; the log's text is returned.
proc spice_run::run {deck log} {
    set here [pwd]
    cd [file dirname $deck]
    set status [catch {exec ngspice -b [file tail $deck] >& $log} message]
    cd $here
    set text ""
    if {[file exists $log]} {
        set channel [open $log]
        set text [read $channel]
        close $channel
    }
    if {$status} {
        error "ngspice failed on [file tail $deck]: [lindex [split $message \n] 0]; see $log"
    }
    set failed [failures $text]
    if {[llength $failed]} {
        error "ngspice on [file tail $deck]: [lindex $failed 0]; see $log"
    }
    return $text
}

# Environment of a command bench
proc spice_run::environment {} {
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set"
        }
    }
    return [list [file normalize $::env(SIGNOFF_DIR)] [file normalize $::env(SIGNOFF_HEADER)] \
        [file normalize $::env(SIGNOFF_NETLIST)]]
}

# PROJECT FILES
# A deck bench names project files under $ROOT. Included files are written into the deck,
# and any other file is linked into the run folder under its own name, because d_cosim
# takes a short path best.
proc spice_run::inline_root {root directory text} {
    set lines {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.include\s+"?\$ROOT/([^"\s]+)"?\s*$} $line -> relative]} {
            set path [file join $root $relative]
            if {![file exists $path]} {
                error "the deck includes $relative, which is missing"
            }
            set channel [open $path]
            set included [string trimright [read $channel]]
            close $channel
            lappend lines [inline_root $root $directory $included]
            continue
        }
        while {[regexp {\$ROOT/([^"\s\]]+)} $line -> relative]} {
            set path [file join $root $relative]
            if {![file exists $path]} {
                error "the deck names $relative, which is missing"
            }
            set link [file join $directory [file tail $relative]]
            file delete $link
            file link -symbolic $link $path
            set line [string map [list "\$ROOT/$relative" "./[file tail $relative]"] $line]
        }
        lappend lines $line
    }
    return [join $lines \n]
}
