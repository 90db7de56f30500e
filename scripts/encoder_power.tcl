namespace eval encoder_power {
    variable comparators 63
    variable pdk_root /opt/pdk
    if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""} {
        set pdk_root $::env(PDK_ROOT)
    }
    variable lib_dir [file join $pdk_root ihp-sg13g2 libs.ref sg13g2_stdcell lib]

    # Liberty of each process corner and its supply
    variable libraries {
        tt {typ_1p20V_25C 1.20}
        ss {slow_1p08V_125C 1.08}
        ff {fast_1p32V_m40C 1.32}
    }

    # Cells that the kit's own flow keeps out of synthesis
    variable dont_use {sg13g2_dfrbp_2 sg13g2_sighold sg13g2_lgcp_1 sg13g2_slgcp_1}
}

# LIBERTY OF THE CORNER

proc encoder_power::liberty {process supply} {
    variable libraries
    variable lib_dir
    if {![dict exists $libraries $process]} {
        error "no stdcell Liberty for process $process"
    }
    lassign [dict get $libraries $process] name volts
    if {![string is double -strict $supply] || abs($supply - $volts) > 0.005} {
        error "the $name Liberty is characterised at $volts V, the run is at $supply V"
    }
    set path [file join $lib_dir sg13g2_stdcell_$name.lib]
    if {![file readable $path]} {
        error "cannot read $path"
    }
    return $path
}

# FIGURES OF THE DECK LOG

# Last value printed as "name = number" for each name.
proc encoder_power::log_figures {path names} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set figures {}
    foreach name $names {
        set found [regexp -all -inline -line "^\\s*$name\\s*=\\s*(\\S+)" $text]
        if {[llength $found] == 0} {
            error "$path prints no $name"
        }
        set value [lindex $found end]
        if {![string is double -strict $value] || [string match -nocase *nan* $value]
                || [string match -nocase *inf* $value]} {
            error "$path gives $name = $value, not a number"
        }
        dict set figures $name $value
    }
    return $figures
}

# ACTIVITY FILE
# Each row of the ramp table holds the thermometer that the next rising edge registers.
# The comparators decide while the clock is high, so the new thermometer is placed a
# quarter period after the rising edge. Row first-1 sets the starting values, and rows
# first to first+count-1 give one period each.

proc encoder_power::thermometer_bits {row supply_column therm_columns} {
    set supply [lindex $row $supply_column]
    if {$supply <= 0} {
        error "no supply at [lindex $row 0]"
    }
    set bits {}
    foreach index $therm_columns {
        lappend bits [expr {[lindex $row $index] > 0.5 * $supply}]
    }
    return $bits
}

proc encoder_power::write_vcd {table path period_ns first count} {
    variable comparators
    if {![string is double -strict $period_ns] || $period_ns <= 0} {
        error "clock period $period_ns ns is not a positive number"
    }
    set rows [dict get $table rows]
    if {$first < 1 || $count < 1 || $first + $count > [llength $rows]} {
        error "[llength $rows] rows, expected at least [expr {$first + $count}]"
    }
    set period [expr {1000.0 * $period_ns}]
    set supply_column [ramp_metrics::column $table vddd]
    set therm_columns {}
    for {set n 0} {$n < $comparators} {incr n} {
        lappend therm_columns [ramp_metrics::column $table t$n]
    }

    set channel [open $path w]
    puts $channel "\$timescale 1ps \$end"
    puts $channel "\$scope module adc_encoder \$end"
    puts $channel "\$var wire 1 c clk \$end"
    puts $channel "\$var wire 1 r rst_n \$end"
    puts $channel "\$var wire 63 t therm \[62:0\] \$end"
    puts $channel "\$upscope \$end"
    puts $channel "\$enddefinitions \$end"

    set toggles 0
    set previous [thermometer_bits [lindex $rows [expr {$first - 1}]] $supply_column $therm_columns]
    puts $channel "#0"
    puts $channel "\$dumpvars"
    puts $channel "1c"
    puts $channel "1r"
    puts $channel "b[join [lreverse $previous] {}] t"
    puts $channel "\$end"
    for {set k 0} {$k < $count} {incr k} {
        set start [expr {$k * $period}]
        if {$k > 0} {
            puts $channel [format "#%.0f" $start]
            puts $channel "1c"
        }
        set bits [thermometer_bits [lindex $rows [expr {$first + $k}]] $supply_column $therm_columns]
        if {$bits ne $previous} {
            foreach old $previous new $bits {
                incr toggles [expr {$old != $new}]
            }
            puts $channel [format "#%.0f" [expr {$start + 0.25 * $period}]]
            puts $channel "b[join [lreverse $bits] {}] t"
        }
        puts $channel [format "#%.0f" [expr {$start + 0.5 * $period}]]
        puts $channel "0c"
        set previous $bits
    }
    puts $channel [format "#%.0f" [expr {$count * $period}]]
    close $channel
    return $toggles
}

# SYNTHESIS AND POWER

proc encoder_power::synthesize {source liberty netlist log} {
    variable dont_use
    set excluded {}
    foreach cell $dont_use {
        append excluded " -dont_use $cell"
    }
    set script [file rootname $netlist].ys
    set channel [open $script w]
    puts $channel "read_verilog -sv $source"
    puts $channel "synth -top adc_encoder -flatten"
    puts $channel "dfflibmap -liberty $liberty$excluded"
    puts $channel "abc -liberty $liberty$excluded"
    puts $channel "opt_clean -purge"
    puts $channel "hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO"
    puts $channel "write_verilog -noattr -noexpr $netlist"
    close $channel
    if {[catch {exec yosys -q -l $log $script >& /dev/null} message]} {
        error "yosys stopped, see $log: $message"
    }
    if {![file exists $netlist] || [file size $netlist] == 0} {
        error "yosys wrote no netlist, see $log"
    }
}

proc encoder_power::run_sta {liberty netlist vcd period_ns log} {
    set script [file rootname $log].tcl
    set channel [open $script w]
    puts $channel "read_liberty $liberty"
    puts $channel "read_verilog $netlist"
    puts $channel "link_design adc_encoder"
    puts $channel "create_clock -name clk -period $period_ns \[get_ports clk\]"
    puts $channel "read_vcd -scope adc_encoder $vcd"
    puts $channel "report_activity_annotation"
    puts $channel "report_power -digits 6"
    close $channel
    if {[catch {exec sta -no_init -no_splash -exit $script > $log 2>@1} message]} {
        error "OpenSTA stopped, see $log"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    return $text
}

# Power of one group of the report (Sequential, Combinational, Total) in mW.
# OpenSTA gives watts.
proc encoder_power::report_mw {report group} {
    if {![regexp {Power\s+\(Watts\)} $report]} {
        error "the power report gives no unit"
    }
    if {![regexp -line "^\\s*$group\\s+(\\S+)\\s+(\\S+)\\s+(\\S+)\\s+(\\S+)(\\s+\[\\d.\]+%)?\\s*\$" $report \
            -> internal switching leakage total]} {
        error "the power report has no line $group"
    }
    foreach value [list $internal $switching $leakage $total] {
        if {![string is double -strict $value] || [string match -nocase *nan* $value]
                || [string match -nocase *inf* $value] || $value < 0} {
            error "the power report gives $group a value that is not a power: $value"
        }
    }
    if {abs($internal + $switching + $leakage - $total) > 1e-3 * $total + 1e-12} {
        error "the power report's $group is not the sum of its parts"
    }
    return [expr {1e3 * $total}]
}
