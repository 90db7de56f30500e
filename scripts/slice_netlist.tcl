namespace eval netlist {}

# READING
# SPICE lines with continuations joined and comments dropped
proc netlist::spice_lines {path} {
    set channel [open $path]
    set lines {}
    while {[gets $channel line] >= 0} {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} {
                close $channel
                error "$path starts with a continuation line"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
            continue
        }
        lappend lines $line
    }
    close $channel
    return $lines
}

# Nodes, name and model of an instance line, without its parameters
proc netlist::instance_fields {line} {
    set fields {}
    foreach word [regexp -all -inline {\S+} $line] {
        if {[string first = $word] >= 0} {
            break
        }
        lappend fields [string tolower $word]
    }
    return $fields
}

# Every subcircuit of a netlist: its ports, its MOS devices {name model d g s b} and
# its instances of other subcircuits {name model nodes}. Names are in lower case.
proc netlist::read_cells {path} {
    set cells [dict create]
    set current ""
    foreach line [spice_lines $path] {
        if {[regexp -nocase {^\.subckt\s+(\S+)(.*)$} $line -> name rest]} {
            set current [string tolower $name]
            dict set cells $current [dict create ports [instance_fields $rest] devices {} instances {}]
            continue
        }
        if {[regexp -nocase {^\.ends} $line]} {
            set current ""
            continue
        }
        if {$current eq "" || ![string match -nocase x* $line]} {
            continue
        }
        set fields [instance_fields $line]
        set model [lindex $fields end]
        if {[regexp {^sg13_(lv|hv)_[np]mos$} $model]} {
            if {[llength $fields] != 6} {
                error "MOS device [lindex $fields 0] of $current does not have four nodes"
            }
            dict with cells $current {
                lappend devices [list [lindex $fields 0] $model {*}[lrange $fields 1 4]]
            }
        } else {
            dict with cells $current {
                lappend instances [list [lindex $fields 0] $model [lrange $fields 1 end-1]]
            }
        }
    }
    if {![dict size $cells]} {
        error "no subcircuit in $path"
    }
    return $cells
}

# Where the netlist of a cell came from. signoff heads an extracted cell with
# "* CELL, extracted by Magic" and a schematic one with "* CELL".
proc netlist::origin {path cell} {
    set channel [open $path]
    set comment ""
    set found ""
    while {[gets $channel line] >= 0} {
        set line [string trim $line]
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name] && [string equal -nocase $name $cell]} {
            set found [expr {[string match -nocase "*extracted*" $comment] ? "extracted" : "schematic"}]
            break
        }
        if {[string index $line 0] eq "*"} {
            set comment $line
        } elseif {$line ne ""} {
            set comment ""
        }
    }
    close $channel
    if {$found eq ""} {
        error "no subcircuit $cell in $path"
    }
    return $found
}

# DEVICES BY CONNECTIVITY
# Extraction renumbers the devices and splits a device of several fingers into
# parallel instances, so devices are found by their nets. The result groups the
# devices of a type whose channel joins the two nets, one group per gate net:
# gate -> {name ...}. Drain and source may come in either order.
proc netlist::channel_groups {cells cell type first second} {
    set cell [string tolower $cell]
    if {![dict exists $cells $cell]} {
        error "no subcircuit $cell"
    }
    set pair [lsort [list [string tolower $first] [string tolower $second]]]
    set groups [dict create]
    foreach device [dict get $cells $cell devices] {
        lassign $device name model drain gate source
        if {![string match *$type $model]} {
            continue
        }
        if {[lsort [list $drain $source]] eq $pair} {
            dict lappend groups $gate $name
        }
    }
    return $groups
}

# Every finger of one device: its type, gate and the two nets of its channel
proc netlist::fingers {cells cell type drain gate source} {
    set groups [channel_groups $cells $cell $type $drain $source]
    set gate [string tolower $gate]
    if {![dict exists $groups $gate]} {
        error "$cell has no [string toupper $type] between [string toupper $drain] and [string toupper $source] with its gate on [string toupper $gate]"
    }
    return [dict get $groups $gate]
}

# Switches {NAME {NET NET GATE} ...}, all NMOS. Each takes the group on its channel
# with its own gate net. A switch whose gate net is not found takes the one group on
# its channel that no other switch claims, so that a rewired gate is measured as
# wired. The result is NAME -> {gate {device ...}}.
proc netlist::switches {cells cell wanted} {
    set claimed [dict create]
    set groups [dict create]
    dict for {name nets} $wanted {
        lassign [string tolower $nets] first second gate
        set found [channel_groups $cells $cell nmos $first $second]
        if {![dict size $found]} {
            error "$cell has no NMOS between [string toupper $first] and [string toupper $second] for [string toupper $name]"
        }
        dict set groups $name $found
        dict set claimed [lsort [list $first $second]] $gate $name
    }
    set result [dict create]
    set rewired {}
    dict for {name nets} $wanted {
        lassign [string tolower $nets] first second gate
        set found [dict get $groups $name]
        if {[dict exists $found $gate]} {
            dict set result $name [list $gate [dict get $found $gate]]
            continue
        }
        set channel [lsort [list $first $second]]
        set free {}
        foreach other [dict keys $found] {
            if {![dict exists $claimed $channel $other] && "$channel $other" ni $rewired} {
                lappend free $other
            }
        }
        set label "between [string toupper $first] and [string toupper $second] for [string toupper $name]"
        if {![llength $free]} {
            error "$cell has no device $label with its gate on [string toupper $gate]"
        }
        if {[llength $free] > 1} {
            error "$cell has [llength $free] devices $label, none with its gate on [string toupper $gate]"
        }
        set other [lindex $free 0]
        lappend rewired "$channel $other"
        dict set result $name [list $other [dict get $found $other]]
    }
    return $result
}
