source [file join [file dirname [file normalize [info script]]] .. scripts slice_netlist.tcl]

namespace eval timing {
    # switch: the nets of its channel and its gate in adc_slice
    variable switches {
        s1 {VINP P PHI2XP} s2 {VINN Q PHI2XN} s3 {REFP P PHI1X} s4 {REFN Q PHI1X}
        s5 {G1 X PHI1X} s6 {G2 Y PHI1X} s7 {X Y PHI7B} s8 {X Y PHI8B}
    }
    # switch: the threshold table of its reference device
    variable keys {s1 s1 s2 s1 s3 s3 s4 s3 s5 s5 s6 s5 s7 s7 s8 s8}
    variable tables {s1 s3 s5 s7 s8}
    variable notes {}
}

# NETLISTS
# Top-level instances of the deck that was run: name -> {model nodes}
proc timing::read_deck {path} {
    set instances [dict create]
    set depth 0
    set control 0
    foreach line [netlist::spice_lines $path] {
        if {[regexp -nocase {^\.subckt} $line]} {
            incr depth
        } elseif {[regexp -nocase {^\.ends} $line]} {
            incr depth -1
        } elseif {[regexp -nocase {^\.control} $line]} {
            set control 1
        } elseif {[regexp -nocase {^\.endc} $line]} {
            set control 0
        } elseif {$depth == 0 && !$control && [string match -nocase x* $line]} {
            set fields [netlist::instance_fields $line]
            dict set instances [lindex $fields 0] [list [lindex $fields end] [lrange $fields 1 end-1]]
        }
    }
    return $instances
}

# Waveform name of every node of an instance: ports take the nets they are wired to,
# inner nodes are prefixed with the instance path, and ground stays 0.
proc timing::node_map {cells model nets path} {
    if {![dict exists $cells $model]} {
        error "no subcircuit $model for $path"
    }
    set ports [dict get $cells $model ports]
    if {[llength $ports] != [llength $nets]} {
        error "$path has [llength $nets] nodes, $model has [llength $ports] ports"
    }
    set map [dict create]
    foreach port $ports net $nets {
        dict set map $port $net
    }
    return $map
}

proc timing::wave_of {map path node} {
    if {$node eq "0"} {
        return 0
    }
    if {[dict exists $map $node]} {
        return [dict get $map $node]
    }
    return $path.$node
}

# Every MOS device under a top-level instance, with the waveform names of its nodes:
# {path model drain gate source body}. Passives of the kit are left out, and any other
# instance must be a subcircuit of cells.spice.
proc timing::flatten {cells deck instance} {
    set instance [string tolower $instance]
    if {![dict exists $deck $instance]} {
        error "the deck has no instance $instance"
    }
    lassign [dict get $deck $instance] model nets
    return [flatten_cell $cells $model $nets $instance]
}

proc timing::flatten_cell {cells model nets path} {
    set map [node_map $cells $model $nets $path]
    set result {}
    foreach device [dict get $cells $model devices] {
        lassign $device name kind drain gate source body
        lappend result [list $path.$name $kind {*}[lmap node [list $drain $gate $source $body] {wave_of $map $path $node}]]
    }
    foreach child [dict get $cells $model instances] {
        lassign $child name child_model child_nodes
        if {[regexp {^(cap_\w+|rppd|rhigh|rsil|cparasitic)$} $child_model]} {
            continue
        }
        set child_nets [lmap node $child_nodes {wave_of $map $path $node}]
        lappend result {*}[flatten_cell $cells $child_model $child_nets $path.$name]
    }
    return $result
}

# RUN LOG
# Lines "threshold DEVICE LEVEL VT", one per reference device
proc timing::read_thresholds {path} {
    variable tables
    set channel [open $path]
    set table [dict create]
    while {[gets $channel line] >= 0} {
        if {![regexp {^threshold (\w+) (\S+) (\S+)\s*$} $line -> device level value]} {
            continue
        }
        if {![string is double -strict $level] || ![string is double -strict $value]
                || [regexp -nocase {nan|inf} "$level $value"]} {
            close $channel
            error "unreadable threshold line: $line"
        }
        dict lappend table $device [list $level $value]
    }
    close $channel
    foreach device $tables {
        if {![dict exists $table $device]} {
            error "no threshold for $device in $path"
        }
        dict set table $device [lsort -real -index 0 [dict get $table $device]]
    }
    return $table
}

# Cycle starts ("window CYCLE TIME") and the requests of the deck:
# order CYCLE INSTANCE, memory INSTANCE CYCLE, stress INSTANCE CYCLE,
# track CYCLE LEVEL LINE PLATE rise|fall SOURCE
proc timing::read_plan {path} {
    set channel [open $path]
    set plan [dict create windows {} order {} memory {} stress {} track {}]
    while {[gets $channel line] >= 0} {
        if {[regexp {^window (\d+) (\S+)\s*$} $line -> cycle start]} {
            if {![string is double -strict $start]} {
                close $channel
                error "unreadable window line: $line"
            }
            dict set plan windows $cycle $start
        } elseif {[regexp {^(order|memory|stress) (\S+) (\S+)\s*$} $line -> kind first second]} {
            dict lappend plan $kind [list $first $second]
        } elseif {[regexp {^track (\d+) (\S+) (\S+) (\S+) (rise|fall) (\S+)\s*$} $line -> cycle level wire plate edge source]} {
            if {![string is double -strict $level]} {
                close $channel
                error "unreadable track line: $line"
            }
            dict lappend plan track [list $cycle $level $wire $plate $edge $source]
        }
    }
    close $channel
    foreach kind {order memory stress track} {
        if {![llength [dict get $plan $kind]]} {
            error "no $kind lines in $path"
        }
    }
    return $plan
}

proc timing::cycle_start {plan cycle} {
    if {![dict exists $plan windows $cycle]} {
        error "no start time for cycle $cycle"
    }
    return [dict get $plan windows $cycle]
}

proc timing::cycle_end {plan cycle} {
    return [cycle_start $plan [expr {$cycle + 1}]]
}

# Linear in the node voltage between reference levels, held beyond the ends.
proc timing::threshold {table device level} {
    set points [dict get $table $device]
    lassign [lindex $points 0] first_level first_value
    if {$level <= $first_level} {
        return $first_value
    }
    foreach point [lrange $points 1 end] {
        lassign $point next_level next_value
        if {$level <= $next_level} {
            set share [expr {($level - $first_level) / ($next_level - $first_level)}]
            return [expr {$first_value + $share * ($next_value - $first_value)}]
        }
        set first_level $next_level
        set first_value $next_value
    }
    return $first_value
}

# WAVEFORMS
# wrdata with one time column and a header of vector names
proc timing::read_waves {path} {
    set channel [open $path]
    set header [gets $channel]
    set names {}
    foreach name $header {
        regsub {^v\((.*)\)$} $name {\1} name
        lappend names [string tolower $name]
    }
    if {[lindex $names 0] ne "time"} {
        close $channel
        error "$path does not start with a time column"
    }
    set count [llength $names]
    set rows {}
    set row 0
    while {[gets $channel line] >= 0} {
        if {[string trim $line] eq ""} {
            continue
        }
        incr row
        if {[llength $line] != $count} {
            close $channel
            error "$path row $row has [llength $line] values, expected $count"
        }
        foreach value $line {
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                close $channel
                error "$path row $row: $value is not a number"
            }
        }
        lappend rows $line
    }
    close $channel
    if {$row < 2} {
        error "$path holds no waveform"
    }
    set columns [dict create]
    set index 0
    foreach name $names {
        dict set columns $name [lmap line $rows {lindex $line $index}]
        incr index
    }
    return $columns
}

proc timing::column {waves name} {
    if {$name eq "0"} {
        return [lrepeat [llength [dict get $waves time]] 0.0]
    }
    if {![dict exists $waves $name]} {
        error "waveform $name is missing"
    }
    return [dict get $waves $name]
}

# First index at or after time
proc timing::index_from {times time} {
    set count [llength $times]
    for {set i 0} {$i < $count} {incr i} {
        if {[lindex $times $i] >= $time} {
            return $i
        }
    }
    return $count
}

proc timing::value_at {waves name time} {
    set times [column $waves time]
    set values [column $waves $name]
    set last [expr {[llength $times] - 1}]
    if {$time < [lindex $times 0] || $time > [lindex $times $last]} {
        error "time $time is outside the waveform"
    }
    set i [expr {max(1, [index_from $times $time])}]
    set t0 [lindex $times [expr {$i - 1}]]
    set t1 [lindex $times $i]
    set v0 [lindex $values [expr {$i - 1}]]
    set v1 [lindex $values $i]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($time - $t0) / ($t1 - $t0) * ($v1 - $v0)}]
}

# Crossings of level in one direction between from and to, interpolated
proc timing::crossings {waves name level edge from to} {
    set times [column $waves time]
    set values [column $waves $name]
    set found {}
    set count [llength $times]
    for {set i [expr {max(1, [index_from $times $from])}]} {$i < $count} {incr i} {
        set t1 [lindex $times $i]
        if {$t1 > $to} {
            break
        }
        set v0 [expr {[lindex $values [expr {$i - 1}]] - $level}]
        set v1 [expr {[lindex $values $i] - $level}]
        if {($edge eq "rise" && $v0 < 0 && $v1 >= 0) || ($edge eq "fall" && $v0 > 0 && $v1 <= 0)} {
            set t0 [lindex $times [expr {$i - 1}]]
            lappend found [expr {$t0 + $v0 / ($v0 - $v1) * ($t1 - $t0)}]
        }
    }
    return $found
}

# SWITCH ORDER
# Overdrive beyond threshold, positive while the switch conducts.
proc timing::nmos_drive {table device gate a b} {
    set low [expr {min($a, $b)}]
    return [expr {$gate - $low - [threshold $table $device $low]}]
}

proc timing::pmos_drive {table device gate a b} {
    set high [expr {max($a, $b)}]
    return [expr {$high - $gate - [threshold $table $device $high]}]
}

# switch: list of {type table gate a b} with waveform names, one entry per device
proc timing::drive {columns table switch i} {
    set best ""
    foreach device $switch {
        lassign $device type key gate a b
        lassign [lmap name [list $gate $a $b] {lindex [dict get $columns $name] $i}] vgate va vb
        if {$type eq "nmos"} {
            set value [nmos_drive $table $key $vgate $va $vb]
        } else {
            set value [pmos_drive $table $key $vgate $va $vb]
        }
        if {$best eq "" || $value > $best} {
            set best $value
        }
    }
    return $best
}

# First time in the window where the switch turns on (close), or turns off after having
# conducted (open). S8 is open when the window starts and closes before it opens again.
proc timing::event {waves table switch kind from to label} {
    set times [column $waves time]
    set columns [dict create]
    foreach device $switch {
        foreach name [lrange $device 2 4] {
            dict set columns $name [column $waves $name]
        }
    }
    set previous ""
    set previous_time ""
    set count [llength $times]
    for {set i [index_from $times $from]} {$i < $count} {incr i} {
        set time [lindex $times $i]
        if {$time > $to} {
            break
        }
        set present [drive $columns $table $switch $i]
        if {$previous eq "" && $kind eq "close" && $present > 0} {
            error "switch $label is already conducting at [format %.4g $from] s"
        }
        if {$previous ne "" && (($kind eq "open" && $previous > 0 && $present <= 0)
                || ($kind eq "close" && $present > 0))} {
            set share [expr {$previous / ($previous - $present)}]
            return [expr {$previous_time + $share * ($time - $previous_time)}]
        }
        set previous $present
        set previous_time $time
    }
    error "switch $label does not $kind between [format %.4g $from] and [format %.4g $to] s"
}

# Event times of one slice in the cycle whose CLK rise is at start. The switch devices and
# their nets come from the simulated netlist, so a change of wiring is measured. The
# parallel fingers of a switch share its nets, so the first one stands for all.
proc timing::slice_events {waves table cells deck instance start} {
    variable switches
    variable keys
    variable notes
    set instance [string tolower $instance]
    if {![dict exists $deck $instance]} {
        error "the deck has no instance $instance"
    }
    set model [lindex [dict get $deck $instance] 0]
    set found [netlist::switches $cells $model $switches]
    set devices [dict create]
    foreach device [flatten $cells $deck $instance] {
        dict set devices [lindex $device 0] $device
    }
    set from [expr {$start - 0.3e-9}]
    set to [expr {$start + 1.6e-9}]
    set events [dict create]
    dict for {name entry} $found {
        lassign $entry wired names
        set wanted [string tolower [lindex [dict get $switches $name] 2]]
        if {$wired ne $wanted} {
            set note "[string toupper $name] of $model has its gate on [string toupper $wired], not [string toupper $wanted]"
            if {$note ni $notes} {
                lappend notes $note
            }
        }
        lassign [dict get $devices $instance.[lindex $names 0]] path kind drain gate source
        set switch [list [list nmos [dict get $keys $name] $gate $drain $source]]
        if {$name in {s1 s2}} {
            dict set events $name [event $waves $table $switch close $from $to "$name of $instance"]
            dict set events ${name}_open [event $waves $table $switch open $from $to "$name of $instance"]
        } else {
            dict set events $name [event $waves $table $switch open $from $to "$name of $instance"]
        }
    }
    return $events
}

# S1 and S2 must close after the last of S3 to S6 opens, and S7 must open after the
# later of S1 and S2 opens.
proc timing::gaps {events} {
    set opened [tcl::mathfunc::max {*}[lmap name {s3 s4 s5 s6} {dict get $events $name}]]
    set first_close [expr {min([dict get $events s1], [dict get $events s2])}]
    set last_close [expr {max([dict get $events s1], [dict get $events s2])}]
    set last_open [expr {max([dict get $events s1_open], [dict get $events s2_open])}]
    return [dict create \
        gap_open_close_ps [expr {($first_close - $opened) * 1e12}] \
        gap_open_s7_ps [expr {([dict get $events s7] - $last_open) * 1e12}] \
        gap_close_s8_ps [expr {([dict get $events s8] - $last_close) * 1e12}] \
        gap_s8_s7_ps [expr {([dict get $events s7] - [dict get $events s8]) * 1e12}]]
}

proc timing::order_figures {waves table cells deck plan} {
    set worst [dict create]
    foreach request [dict get $plan order] {
        lassign $request cycle instance
        set events [slice_events $waves $table $cells $deck $instance [cycle_start $plan $cycle]]
        dict for {name value} [gaps $events] {
            if {![dict exists $worst $name] || $value < [dict get $worst $name]} {
                dict set worst $name $value
            }
        }
    }
    dict set worst order_margin_ps [expr {min([dict get $worst gap_open_close_ps], [dict get $worst gap_open_s7_ps])}]
    return $worst
}

# MEMORY
# Residue of P and Q on their taps at the CLK rise that ends autozero
proc timing::memory_figures {waves cells deck plan} {
    set worst 0.0
    set figures [dict create]
    foreach request [dict get $plan memory] {
        lassign $request instance cycle
        set instance [string tolower $instance]
        if {![dict exists $deck $instance]} {
            error "the deck has no instance $instance"
        }
        lassign [dict get $deck $instance] model nets
        set map [node_map $cells $model $nets $instance]
        set time [cycle_start $plan $cycle]
        set largest 0.0
        foreach {plate tap} {p refp q refn} {
            if {![dict exists $map $tap]} {
                error "$model has no port [string toupper $tap]"
            }
            set residue [expr {1000 * ([value_at $waves [wave_of $map $instance $plate] $time]
                - [value_at $waves [dict get $map $tap] $time])}]
            if {abs($residue) > abs($largest)} {
                set largest $residue
            }
        }
        dict set figures memory_[regsub {^xslice} $instance {}]_mv $largest
        set worst [expr {max($worst, abs($largest))}]
    }
    dict set figures memory_mv $worst
    return $figures
}

# TRACK DELAY
# The plate is read 50 ps before PHI8B falls through VDDA/2 at the end of its second window,
# before S1 and S2 open. The delay is the plate's lag behind the ramping source of its line at
# that time, over the source's slope, so it includes what is left of the line's own kick.
proc timing::track_figures {waves plan} {
    set figures [dict create]
    set delays {}
    foreach request [dict get $plan track] {
        lassign $request cycle level wire plate edge source
        set start [cycle_start $plan $cycle]
        set middle [expr {[value_at $waves vdda $start] / 2}]
        set falls [crossings $waves phi8b $middle fall $start [cycle_end $plan $cycle]]
        if {![llength $falls]} {
            error "PHI8B does not fall in cycle $cycle"
        }
        set read [expr {[lindex $falls 0] - 50e-12}]
        set line [value_at $waves $wire $read]
        if {abs($line - $level) > 0.1} {
            error "$wire is at [format %.3f $line] V when read in cycle $cycle, not near $level V"
        }
        set slope [expr {([value_at $waves $source [expr {$read + 20e-12}]]
            - [value_at $waves $source [expr {$read - 20e-12}]]) / 40e-12}]
        if {($edge eq "rise" && $slope <= 0) || ($edge eq "fall" && $slope >= 0)} {
            error "$wire does not $edge when read in cycle $cycle"
        }
        set delay [expr {([value_at $waves $source $read] - [value_at $waves $plate $read]) / $slope * 1e12}]
        dict set figures track_delay_[string map {. {}} [format %.1f $level]]_ps $delay
        lappend delays $delay
    }
    dict set figures track_spread_ps [expr {[tcl::mathfunc::max {*}$delays] - [tcl::mathfunc::min {*}$delays]}]
    return $figures
}

# GATE STRESS
# Largest gate-source or gate-drain voltage of every MOS device of the instance over the cycle
proc timing::stress {waves devices from to} {
    set times [column $waves time]
    set first [index_from $times $from]
    set last [expr {[index_from $times $to] - 1}]
    if {$first >= $last} {
        error "no waveform between [format %.4g $from] and [format %.4g $to] s"
    }
    set worst [list 0.0 "" ""]
    foreach device $devices {
        lassign $device path model drain gate source
        set gates [lrange [column $waves $gate] $first $last]
        foreach {terminal node} [list source $source drain $drain] {
            if {$node eq $gate} {
                continue
            }
            foreach vg $gates vt [lrange [column $waves $node] $first $last] {
                set value [expr {abs($vg - $vt)}]
                if {$value > [lindex $worst 0]} {
                    set worst [list $value $path $terminal]
                }
            }
        }
    }
    return $worst
}

proc timing::stress_figures {waves cells deck plan} {
    set figures [dict create]
    set worst [list 0.0 "" ""]
    foreach request [dict get $plan stress] {
        lassign $request instance cycle
        set devices [flatten $cells $deck $instance]
        if {![llength $devices]} {
            error "$instance holds no MOS device"
        }
        set result [stress $waves $devices [cycle_start $plan $cycle] [cycle_end $plan $cycle]]
        set name gate_stress_[string tolower $instance]_v
        if {![dict exists $figures $name] || [lindex $result 0] > [dict get $figures $name]} {
            dict set figures $name [lindex $result 0]
        }
        if {[lindex $result 0] > [lindex $worst 0]} {
            set worst $result
        }
    }
    dict set figures gate_stress_v [lindex $worst 0]
    dict set figures gate_stress_device [lrange $worst 1 2]
    return $figures
}

# FIGURES
proc timing::figures {directory} {
    variable notes {}
    set log [file join $directory run.log]
    set table [read_thresholds $log]
    set plan [read_plan $log]
    set cells [netlist::read_cells [file join $directory cells.spice]]
    set deck [read_deck [file join $directory run.sp]]
    set waves [read_waves [file join $directory timing_waves.txt]]
    return [dict merge \
        [order_figures $waves $table $cells $deck $plan] \
        [memory_figures $waves $cells $deck $plan] \
        [track_figures $waves $plan] \
        [stress_figures $waves $cells $deck $plan]]
}

proc timing::main {directory} {
    variable notes
    set figures [figures $directory]
    puts "adc_slice simulated from its [netlist::origin [file join $directory cells.spice] adc_slice] netlist"
    foreach note $notes {
        puts $note
    }
    dict for {name value} $figures {
        if {$name eq "gate_stress_device"} {
            puts "largest gate stress on [lindex $value 0], gate to [lindex $value 1]"
        } elseif {[string match gate_stress* $name]} {
            puts [format "%s = %.3f" $name $value]
        } else {
            puts [format "%s = %.2f" $name $value]
        }
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        puts stderr "SIGNOFF_DIR is not set"
        exit 1
    }
    if {[catch {timing::main $::env(SIGNOFF_DIR)} message]} {
        puts stderr "comparator_timing_post: $message"
        exit 1
    }
}
