# Edge tables as the deck writes them, by default with a period of 1 ns and a point
# every 10 ps. CLK rises at k + 0.5 periods, the encoder clock follows it by delay, and
# each transition {bit time rising} moves one thermometer column. Every edge takes 50 ps.
proc ramp_at {time edge_time} {
    expr {min(1.0, max(0.0, ($time - $edge_time) / 50e-12 + 0.5))}
}

proc clock_level {time delay period} {
    set phase [expr {$time - $delay - 0.5 * $period}]
    set cycle [expr {floor(($phase + 0.25 * $period) / $period)}]
    set offset [expr {$phase - $cycle * $period}]
    if {$offset < 0.25 * $period} {
        return [expr {1.2 * [ramp_at $offset 0]}]
    }
    return [expr {1.2 * (1 - [ramp_at $offset [expr {0.5 * $period}]])}]
}

proc edge_table {periods delay transitions {step 10e-12} {period 1e-9}} {
    set names {time v(vddd) v(clk) encoder_clock}
    for {set n 0} {$n < 63} {incr n} {
        lappend names v(xadc.t$n)
    }
    set rows {}
    set points [expr {int(round($periods * $period / $step))}]
    for {set i 0} {$i <= $points} {incr i} {
        set time [expr {$i * $step}]
        set row [list $time 1.2 [clock_level $time 0 $period] [clock_level $time $delay $period]]
        for {set n 0} {$n < 63} {incr n} {
            set level 0.0
            foreach transition $transitions {
                lassign $transition bit edge_time rising
                if {$bit == $n} {
                    set moved [ramp_at $time $edge_time]
                    set level [expr {$rising ? $moved : 1 - $moved}]
                }
            }
            lappend row [expr {1.2 * $level}]
        }
        lappend rows $row
    }
    return [dict create names $names rows $rows]
}

proc write_table {table path} {
    set channel [open $path w]
    puts $channel [join [dict get $table names] " "]
    foreach row [dict get $table rows] {
        puts $channel [join $row " "]
    }
    close $channel
}

# The edge table beside the ramp cases, with their period and a point every fortieth
# of it. One bit changes five points (416.6 ps) after the CLK rise of sample 12.
proc post_edges {} {
    set period 3.333e-9
    edge_table 138 0 [list [list 5 [expr {20.5 * $period + 5 * $period / 40}] 1]] [expr {$period / 40}] $period
}
