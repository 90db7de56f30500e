namespace eval icarus_run {}

# FIGURE
# A count printed once as "name = N"
proc icarus_run::figure {text name} {
    set values {}
    foreach line [split $text \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(.*?)\s*$} $line -> found value] && $found eq $name} {
            lappend values $value
        }
    }
    if {![llength $values]} {
        error "the run printed no $name"
    }
    if {[llength $values] > 1} {
        error "the run printed $name [llength $values] times"
    }
    set value [lindex $values 0]
    if {![regexp {^\d+$} $value]} {
        error "unreadable figure: $name = $value"
    }
    return [scan $value %d]
}

# TOOLS
# Each tool writes its messages to a log, and a failure reports the first lines of it.
proc icarus_run::tool {what log args} {
    set status [catch {exec {*}$args >& $log} message]
    set text ""
    if {[file exists $log]} {
        set channel [open $log]
        set text [read $channel]
        close $channel
    }
    if {$status} {
        set lines [lrange [split [string trim $text] \n] 0 4]
        if {![llength $lines]} {
            set lines [list [lindex [split $message \n] 0]]
        }
        error "$what failed, see $log\n[join $lines \n]"
    }
    return $text
}

# BENCH
# Compiles the sources into SIGNOFF_DIR, runs the top module there and prints its
# messages with the figure last.
proc icarus_run::bench {top sources name} {
    if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
        error "SIGNOFF_DIR is not set"
    }
    set directory [file normalize $::env(SIGNOFF_DIR)]
    file mkdir $directory
    set program [file join $directory $top.vvp]
    file delete $program

    tool "iverilog on $top" [file join $directory compile.log] \
        iverilog -g2012 -Wall -s $top -o $program {*}$sources
    set text [tool "vvp on $top" [file join $directory run.log] vvp -n $program]
    set value [figure $text $name]

    foreach line [split [string trimright $text] \n] {
        if {![regexp "^\\s*$name\\s*=" $line] && ![string match {*$finish called*} $line]} {
            puts $line
        }
    }
    puts "$name = $value"
}
