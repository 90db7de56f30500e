package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

# Attributes of every kit device in a schematic, by instance name.
proc devices {path} {
    set channel [open $path]
    set result [dict create]
    while {[gets $channel line] >= 0} {
        if {[regexp {^C \{sg13g2_pr/[^\}]+\} \S+ \S+ \S+ \S+ \{(.*)\}$} $line -> attributes]} {
            set fields [dict create]
            foreach item $attributes {
                if {[regexp {^(\w+)=(.*)$} $item -> key value]} {
                    dict set fields $key $value
                }
            }
            dict set result [dict get $fields name] $fields
        }
    }
    close $channel
    return $result
}

proc deck_params {path} {
    set channel [open $path]
    set result [dict create]
    while {[gets $channel line] >= 0} {
        if {[string match ".param *" $line]} {
            foreach {-> key value} [regexp -all -inline {(\w+)=(\S+)} $line] {
                dict set result $key $value
            }
        }
    }
    close $channel
    return $result
}

# 3u, 3e-6 and 3.0u are one size
proc metres {value} {
    if {[regexp {^([0-9.eE+-]+)u$} $value -> number]} {
        return [expr {$number * 1e-6}]
    }
    return [expr {double($value)}]
}

# deck parameters against the slice: {device {w l ng}}, ng empty where the deck has none
set mapping {
    S1 {w1 l1 ng1} S2 {w1 l1 ng1} S3 {w3 l3 ng3} S4 {w3 l3 ng3}
    S5 {w5 l5 {}} S6 {w5 l5 {}} S7 {w7 l7 {}} S8 {w8 l8 {}} RSEG {segw segl {}}
}

proc mismatches {slice params} {
    set found {}
    foreach {device names} $::mapping {
        if {![dict exists $slice $device]} {
            lappend found "$device missing from the slice"
            continue
        }
        foreach name $names key {w l ng} {
            if {$name eq ""} {
                if {[dict exists $slice $device ng] && [dict get $slice $device ng] != 1} {
                    lappend found "$device has ng=[dict get $slice $device ng], the deck assumes 1"
                }
                continue
            }
            set drawn [dict get $slice $device $key]
            set copied [dict get $params $name]
            if {$key eq "ng"} {
                set equal [expr {$drawn == $copied}]
            } else {
                set equal [expr {abs([metres $drawn] - [metres $copied]) < 1e-9 * [metres $drawn]}]
            }
            if {!$equal} {
                lappend found "$device $key=$drawn, deck $name=$copied"
            }
        }
    }
    return $found
}

test sizes-1 {reference devices and string segments of the deck follow the slice} -body {
    mismatches [devices [file join $root cells adc_slice.sch]] \
        [deck_params [file join $root benches comparator_timing.sp]]
} -result {}

test sizes-2 {a changed switch is caught} -body {
    set slice [devices [file join $root cells adc_slice.sch]]
    dict set slice S7 w 2u
    dict unset slice S8
    mismatches $slice [deck_params [file join $root benches comparator_timing.sp]]
} -match glob -result {{S7 w=2u, deck w7=*} {S8 missing from the slice}}

test sizes-4 {the top segment of the whole-array deck follows the slice} -body {
    set slice [devices [file join $root cells adc_slice.sch]]
    set params [deck_params [file join $root benches comparator_timing_array.sp]]
    lmap {key name} {w segw l segl} {
        expr {abs([metres [dict get $slice RSEG $key]] - [metres [dict get $params $name]]) < 1e-12}
    }
} -result {1 1}

test sizes-3 {unit forms compare as numbers} -body {
    lmap value {3u 3e-6 3.0u 0.13u} {format %.3e [metres $value]}
} -result {3.000e-06 3.000e-06 3.000e-06 1.300e-07}

cleanupTests
