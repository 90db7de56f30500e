package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Size attributes of an xschem device or a deck line, keyed by name
proc sizes {text pattern} {
    set found [dict create]
    foreach line [split $text \n] {
        if {![regexp $pattern $line -> name attributes]} {
            continue
        }
        set values {}
        foreach key {w l ng} {
            if {[regexp "(?:^|\\s)$key=(\\S+)" $attributes -> value]} {
                lappend values $key [expr {[string map {u e-6} $value] * 1.0}]
            }
        }
        dict set found [string toupper $name] $values
    }
    return $found
}

proc schematic_sizes {text} {
    sizes $text {^C \{sg13g2_pr/(?:rppd|sg13_lv_nmos|cap_cmim)\.sym\} \S+ \S+ \S+ \S+ \{name=(\w+) (.*)\}$}
}

proc deck_sizes {text} {
    sizes $text {^X(RREF|MB) (.*)$}
}

test reset-1 {the bias copy in comparator_reset has the sizes of bias_gen} -body {
    expr {[schematic_sizes [read_text [file join $root cells bias_gen.sch]]]
        eq [deck_sizes [read_text [file join $root benches comparator_reset.sp]]]}
} -result 1

test reset-2 {a changed size is seen} -body {
    set deck [string map {{rppd w=0.5e-6} {rppd w=0.6e-6}} [read_text [file join $root benches comparator_reset.sp]]]
    expr {[schematic_sizes [read_text [file join $root cells bias_gen.sch]]] eq [deck_sizes $deck]}
} -result 0

test reset-3 {every bias device is found on both sides} -body {
    list [lsort [dict keys [schematic_sizes [read_text [file join $root cells bias_gen.sch]]]]] \
        [lsort [dict keys [deck_sizes [read_text [file join $root benches comparator_reset.sp]]]]]
} -result {{MB RREF} {MB RREF}}

cleanupTests
