# Runs the block benches at the crossings of sweeps/crossings.toml and writes doc/crossings.rst.
# Usage: tclsh sweeps/crossings.tcl ?OUTPUT?

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set output [expr {$argc > 0 ? [lindex $argv 0] : "doc/crossings.rst"}]
set config sweeps/crossings.toml
set benches {comparator_reset startup comparator_timing}

# LIMITS AND CORNERS
proc read_config {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set corners {}
    set rows {}
    set section ""
    foreach line [split $text \n] {
        if {[regexp {^\[\[(\w+)\]\]} $line -> section]} {
            if {$section eq "spec"} { lappend rows [dict create] }
            continue
        }
        if {$section eq "corner" && [regexp {^name = "(\w+)"} $line -> name]} {
            lappend corners $name
        }
        if {$section eq "spec" && [regexp {^(name|figure|min|max|unit) = "?([^"]*)"?$} $line -> key value]} {
            set last [lindex $rows end]
            dict set last $key $value
            lset rows end $last
        }
    }
    return [list $corners $rows]
}

lassign [read_config $config] corners rows
if {![llength $corners] || ![llength $rows]} {
    puts stderr "crossings: no corners or rows in $config"
    exit 1
}

# RUNS
# Figures are read from each corner's own logs, "name = value" as the deck and post print
# them, because a row with any corner unmeasured leaves no values at all in values.csv.
proc read_figures {folder} {
    set figures [dict create]
    foreach log {run.log post.log} {
        set path [file join $folder $log]
        if {![file exists $path]} {
            continue
        }
        set channel [open $path]
        while {[gets $channel line] >= 0} {
            if {[regexp {^(\w+)\s*=\s*(\S+)\s*$} $line -> name value] && [string is double -strict $value]} {
                dict set figures $name $value
            }
        }
        close $channel
    }
    return $figures
}

set values [dict create]
set cpu [dict create]
foreach bench $benches {
    set start [clock milliseconds]
    catch {exec signoff sim $config $bench >@ stdout 2>@ stderr}
    dict set cpu $bench [expr {([clock milliseconds] - $start) / 1000.0}]
    foreach corner $corners {
        set figures [read_figures [file join build/signoff/crossings.sim.$bench spec $bench $corner]]
        foreach row $rows {
            lassign [split [dict get $row figure] .] owner name
            if {$owner eq $bench && [dict exists $figures $name]} {
                dict set values [dict get $row name] $corner [dict get $figures $name]
            }
        }
    }
}

# TABLE
proc verdict {row value} {
    if {[dict exists $row min] && $value < [dict get $row min]} { return unmet }
    if {[dict exists $row max] && $value > [dict get $row max]} { return unmet }
    return met
}

set misses 0
set lines {}
lappend lines "Crossings of the operating ranges" "=================================" ""
lappend lines "The block benches ran once at the crossings of the supply, temperature and passive" \
    "ranges, outside sign-off, by ``make crossings`` (sweeps/crossings.tcl) on the schematic" \
    "netlists of [exec git rev-parse --short HEAD][expr {[exec git status --porcelain] eq {} ? {} : { with local changes}}]. Each cell gives the figure and" \
    "whether it meets the limit of the same row in signoff/flash_adc.toml. A cell that says" \
    "*not measured* is a run that gave no value." ""
lappend lines ".. list-table::" "   :header-rows: 1" ""
set header "   * - Row (limit)"
lappend lines $header
foreach corner $corners { lappend lines "     - $corner" }
foreach row $rows {
    set name [dict get $row name]
    set limit {}
    if {[dict exists $row min]} { lappend limit ">= [dict get $row min]" }
    if {[dict exists $row max]} { lappend limit "<= [dict get $row max]" }
    set unit [expr {[dict exists $row unit] ? " [dict get $row unit]" : ""}]
    lappend lines "   * - $name ([join $limit {, }]$unit)"
    foreach corner $corners {
        if {[dict exists $values $name $corner]} {
            set value [dict get $values $name $corner]
            set state [verdict $row $value]
            if {$state ne "met"} { incr misses }
            lappend lines "     - [format %.4g $value] $state"
        } else {
            incr misses
            lappend lines "     - not measured"
        }
    }
}
lappend lines "" "Wall time of each bench over all crossings (seconds, runs in parallel):"
foreach bench $benches { lappend lines "[format {- %s: %.0f} $bench [dict get $cpu $bench]]" }
lappend lines ""

set channel [open $output w]
puts $channel [join $lines \n]
close $channel
puts "crossings: $misses cells unmet or not measured, written to $output"
