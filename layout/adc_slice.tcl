# DEVICE SIZES
# Width and length (um) and fingers of every device come from the schematic netlist.
set netlist build/xschem/adc_slice.spice
proc microns {value} {
    if {[string index $value end] eq "u"} {return [string range $value 0 end-1]}
    return [expr {$value * 1e6}]
}
set size {}
set source [open $netlist]
foreach line [split [read $source] \n] {
    if {![regexp {^X(\S+)\s} $line -> name]} continue
    set w [set l [set ng 1]]
    foreach {-> key value} [regexp -all -inline {\m(w|l|ng)=(\S+)} $line] {
        set $key [expr {$key eq "ng" ? $value : [microns $value]}]
    }
    dict set size $name [list $w $l $ng]
}
close $source

# PLACEMENT
# Device (or unit of a split device, with its unit count), drain, gate and source
# nets, and side of the slice axis, from the axis outward. Units on the right are
# mirrored. DUMN and DUMP are dummy fingers, sized as one finger of M1 and M3.
# S9 has one finger, so each of its two units is drawn at half its width. LVS merges
# the two units back into one device.
# Every device on X or Y sits in the core, inner and load rows, so X and Y stay
# within three channels. Drain and source are swapped where that puts an X or Y
# contact next to the axis, or in the middle of a two-finger unit, where its
# two fingers share it.
set rows {
    switch {
        M5  1 VSSA VBN    CS    0
        S1  1 VINP PHI2XP P    -1
        S2  1 VINN PHI2XN Q     1
    }
    core {
        S7   1 X    PHI7B Y     0
        M2   2 CS   G2    Y    -1
        M2   2 CS   G2    Y     1
        M1   2 CS   G1    X    -1
        M1   2 CS   G1    X     1
        DUMN 1 VSSA VSSA  VSSA -1
        DUMN 1 VSSA VSSA  VSSA  1
    }
    inner {
        S8  1 X    PHI8B  Y     0
        S9A 1 N9   PHI8B  X    -1
        S9B 1 N9   PHI8B  Y     1
        N1N 1 XB   X      VSSA -1
        N2N 1 YB   Y      VSSA  1
        S9  2 N9   PHI2B  VSSA -1
        S9  2 N9   PHI2B  VSSA  1
        S5  1 G1   PHI1X  X    -1
        S6  1 G2   PHI1X  Y     1
        N3N 1 VSSA XB     OUTN -1
        N4N 1 VSSA YB     OUTP  1
        S5D 1 G1   PHI1B  G1   -1
        S6D 1 G2   PHI1B  G2    1
        S3  1 REFP PHI1X  P    -1
        S4  1 REFN PHI1X  Q     1
        S1D 1 P    PHI2B  P    -1
        S2D 1 Q    PHI2B  Q     1
    }
    load {
        M4   2 Y    X    VDDA -1
        M4   2 Y    X    VDDA  1
        M3   2 X    Y    VDDA -1
        M3   2 X    Y    VDDA  1
        DUMP 1 VDDA VDDA VDDA -1
        DUMP 1 VDDA VDDA VDDA  1
        N1P  1 XB   X    VDDA -1
        N2P  1 YB   Y    VDDA  1
        N3P  1 OUTN XB   VDDA -1
        N4P  1 OUTP YB   VDDA  1
    }
}

# Track order of each channel: the gates of the row below, then the drains and
# sources of the row above, so that no two stubs of a channel overlap. A net that
# ends the first group and starts the second has one track, the one between the
# groups. A pair such as P/Q shares one track, P left of the axis and Q right of
# it. A third net written between them takes the middle of the track, and a rail
# placed there is drawn only as far as it reaches. A pair of rails, such as
# VINP/VINN, runs from each edge to its own switch. A dot is an empty track.
# Every clock rail is on the inner row's gate channel, with an empty track on at
# least one side, to keep the boosted PHI1X and PHI2B lines lightly loaded. The
# tracks of a pair that spans both halves (X and Y, G1 and G2) have matching
# neighbours above and below, and CS sits above both behind a VSSA track, so that
# neither side couples more to the tail or the supplies.
set channels {
    {{} {VINP/VINN P/Q VSSA CS}}
    {{PHI2XP/PHI2XN VBN} {. X . Y . VSSA CS}}
    {{PHI7B VSSA G1 . G2 VSSA} {VSSA P/Q REFP/REFN OUTN/OUTP XB/YB N9 G1/G2 . X/Y}}
    {{X/Y . PHI1B PHI1X . PHI2B PHI8B XB/YB} {. VDDA OUTN/OUTP XB/YB . Y . X}}
    {{Y . X . VDDA XB/YB} {}}
}
set rails {VINP VINN PHI1X PHI1B PHI2XP PHI2XN PHI2B PHI7B PHI8B VBN VDDA VSSA}

# Metal4 column of each net that spans channels, from the slice axis. X and Y rise
# on Metal5 instead, farther from the rails that they cross.
set columns {
    CS 0 X -1.5 Y 1.5 XB -5.7 YB 5.7 OUTN -7.25 OUTP 7.25 P -9.0 Q 9.0 G1 -10.25 G2 10.25
}

set capoffset 5.7

set pitch 0.55

# Space between diffusions of each row
set gap {switch 0.55 core 0.6 inner 0.55 load 0.6}

# DRAWING PRIMITIVES
proc snap {v} {
    return [format %.3f [expr {round($v / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

proc cut {layer x y {half 0.1}} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# A lone via stack leaves its middle metals too small (M2.d), so each gets a pad.
proc stack {x y from to} {
    set order {m1 m2 m3 m4 m5}
    set vias {via1 via2 via3 via4}
    for {set i $from} {$i < $to} {incr i} {
        if {$i > $from} {cut [lindex $order [expr {$i - 1}]] $x $y 0.2}
        cut [lindex $vias [expr {$i - 1}]] $x $y
    }
}

proc place {cell x y {orient 0}} {
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent [snap $x]um [snap $y]um
}

proc label_port {name layer x y} {
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    label $name c $layer
    port make
}

# Generator type, finger width, length and fingers of one placed unit
proc unit {name units row} {
    global size
    set type [expr {$row eq "load" ? "sg13_lv_pmos" : "sg13_lv_nmos"}]
    switch $name {
        DUMN {lassign [dict get $size M1] w l nf; set units $nf}
        DUMP {lassign [dict get $size M3] w l nf; set units $nf}
        default {lassign [dict get $size $name] w l nf}
    }
    if {$nf == 1} {
        return [list $type [expr {double($w) / $units}] $l 1]
    }
    if {$nf % $units} {error "$name: $nf fingers do not split into $units units"}
    return [list $type [expr {double($w) / $nf}] $l [expr {$nf / $units}]]
}

# Half the diffusion width of a unit: fingers plus the end contacts
proc half_width {name units row} {
    lassign [unit $name $units $row] type fw l nf
    return [expr {$nf * ($l + 0.38) / 2.0 + 0.15}]
}

# ROW POSITIONS
set extent 0
foreach {row devices} $rows {
    array set edge {-1 0 1 0}
    set space [dict get $gap $row]
    set index 0
    foreach {name units drain gate source side} $devices {
        set half [half_width $name $units $row]
        if {$side == 0} {
            set x 0
            set edge(-1) [set edge(1) $half]
        } else {
            set x [expr {$side * ($edge($side) + $space + $half)}]
            set edge($side) [expr {$edge($side) + $space + 2 * $half}]
        }
        set offset($row,[incr index]) $x
        set extent [expr {max($extent, $edge(-1), $edge(1))}]
    }
}

# the taps take the outer 1.2 um of each side
lassign [dict get $size RSEG] rw rl
set width [expr {max(24.0, ceil(2 * ($extent + 1.8)), ceil($rw + 4.0))}]
set axis [expr {$width / 2}]

# TRACK BOOKKEEPING
# Each channel track remembers the x of every stub and column that lands on it.
proc track_y {channel group net} {
    global track
    return $track($channel,$group,$net)
}

proc land {channel group net x} {
    global reach
    lappend reach($channel,$group,$net) $x
}

# Drain or source: Metal1 tab below the diffusion, Via1, Metal2 down to the track.
proc terminal_down {net x ybottom channel} {
    set yt [track_y $channel 1 $net]
    set yv [expr {$ybottom - 0.3}]
    rect m1 [expr {$x - 0.13}] [expr {$yv - 0.155}] [expr {$x + 0.13}] [expr {$ybottom + 0.1}]
    cut via1 $x $yv
    rect m2 [expr {$x - 0.1}] [expr {$yt - 0.15}] [expr {$x + 0.1}] [expr {$yv + 0.15}]
    cut via2 $x $yt
    land $channel 1 $net $x
}

# Gate: Metal2 up from the generator's gate via to the track.
proc terminal_up {net x ygate channel} {
    set yt [track_y $channel 0 $net]
    rect m2 [expr {$x - 0.1}] [expr {$ygate - 0.1}] [expr {$x + 0.1}] [expr {$yt + 0.15}]
    cut via2 $x $yt
    land $channel 0 $net $x
}

# FLOOR PLAN
cellname rename (UNNAMED) adc_slice
load adc_slice
box values 0 0 0 0

# String segment on the lower edge; stacked slices meet RLO to RHI on Metal4.
# The generator draws the body w wide and l high, with a contact row above and
# below it and a guard ring 1.17 um above and below the body.
set rseg [magic::gencell_makecell sg13g2::rppd w $rw l $rl bar 0]
load adc_slice
set bodyx [expr {$rw / 2.0}]
set bodyy [expr {$rl / 2.0}]
set yres [expr {$bodyy + 1.45}]
place $rseg $axis $yres
set xstring [expr {$axis + $bodyx - 0.4}]

set lastrow [expr {$yres + $bodyy + 1.17}]
set tracks {}
set across {}             ;# rail tracks drawn over the full width
set halves {}             ;# rail halves drawn from their side's edge
set rowbottom {}
set rownames [dict keys $rows]
for {set c 0} {$c < [llength $channels]} {incr c} {
    set y [expr {$lastrow + 0.5}]
    foreach group {0 1} {
        set nets [lindex $channels $c $group]
        foreach net $nets {
            if {$group == 1 && $net eq [lindex $channels $c 0 end] && $net eq [lindex $nets 0]
                && ![info exists track($c,1,$net)]} {
                set track($c,1,$net) [expr {$y - $pitch}]
                continue
            }
            # gates take the lowest track of their net, drains and sources the highest
            set pair [split $net /]
            set sides [lindex {{} 0 {-1 1} {-1 0 1}} [llength $pair]]
            foreach half $pair side $sides {
                if {$group == 1 || ![info exists track($c,$group,$half)]} {
                    set track($c,$group,$half) $y
                }
                lappend tracks [list $c $group $half $y $side]
                if {$half in $rails} {
                    if {$side == 0} {lappend across $c,$group,$half} else {lappend halves $c,$group,$half}
                }
            }
            set y [expr {$y + $pitch}]
        }
    }
    if {$c < [llength $rownames]} {
        set yb [expr {$y - $pitch + 0.8}]
        if {[llength [lindex $channels $c 1]] == 0} {set yb [expr {$y + 0.5}]}
        set row [lindex $rownames $c]
        lappend rowbottom $yb
        set wmax 0
        foreach {name units drain gate source side} [dict get $rows $row] {
            set fw [lindex [unit $name $units $row] 1]
            if {$fw > $wmax} {set wmax $fw}
        }
        set lastrow [expr {$yb + $wmax + 0.22 + 0.25}]
    } else {
        set height [expr {$y - $pitch + 0.8}]
    }
}

# DEVICES
set index 0
foreach row $rownames yb $rowbottom {
    set c [lsearch $rownames $row]
    set count 0
    foreach {name units drain gate source side} [dict get $rows $row] {
        set x $offset($row,[incr count])
        lassign [unit $name $units $row] type fw l nf
        set cell [magic::gencell_makecell sg13g2::$type w $fw l $l nf $nf guard 0 \
            topc 1 botc 0 viasrc 0 viadrn 0 viagate 100 conn_gates 1 doports 0]
        load adc_slice
        set xc [expr {$axis + $x}]
        set yc [expr {$yb + $fw / 2.0}]
        set mirror [expr {$x > 0 ? -1 : 1}]
        place $cell $xc $yc [expr {$mirror < 0 ? "h" : "0"}]
        identify X${name}_[incr index]

        # contacts alternate drain, source from the left of the unmirrored device
        set step [expr {$l + 0.38}]
        for {set j 0} {$j <= $nf} {incr j} {
            set xt [expr {$xc + $mirror * ($j - $nf / 2.0) * $step}]
            terminal_down [expr {$j % 2 ? $source : $drain}] $xt $yb $c
        }
        set ygate [expr {$yb + $fw + 0.22}]
        terminal_up $gate $xc $ygate [expr {$c + 1}]

        # one plate over the gate vias of a multi-finger unit, to leave no Metal2 notch
        if {$nf > 1} {
            set span [expr {($nf - 1) * $step / 2.0 + 0.2}]
            rect m2 [expr {$xc - $span}] [expr {$ygate - 0.1}] [expr {$xc + $span}] [expr {$ygate + 0.25}]
        }
    }
}

# Wells and taps
set loadchannel [lsearch $rownames load]
set ynwell $height
foreach record $tracks {
    lassign $record c group net y
    if {$c == $loadchannel && $group == 1} {set ynwell [expr {min($ynwell, $y - 0.5)}]}
}
rect nwell 0 $ynwell $width [expr {$height - 0.6}]
set ytaplow [expr {$yres - 0.6}]
set ytaphigh [expr {$ynwell - 0.8}]
foreach x0 [list 0.3 [expr {$width - 0.9}]] {
    rect psd $x0 $ytaplow [expr {$x0 + 0.6}] $ytaphigh
    rect psc [expr {$x0 + 0.07}] [expr {$ytaplow + 0.07}] [expr {$x0 + 0.53}] [expr {$ytaphigh - 0.07}]
    rect m1 [expr {$x0 + 0.02}] [expr {$ytaplow + 0.02}] [expr {$x0 + 0.58}] [expr {$ytaphigh - 0.02}]
    rect nsd $x0 [expr {$ynwell + 0.5}] [expr {$x0 + 0.6}] [expr {$height - 1.1}]
    rect nsc [expr {$x0 + 0.07}] [expr {$ynwell + 0.57}] [expr {$x0 + 0.53}] [expr {$height - 1.17}]
    rect m1 [expr {$x0 + 0.02}] [expr {$ynwell + 0.52}] [expr {$x0 + 0.58}] [expr {$height - 1.12}]
    foreach record $tracks {
        lassign $record c group net y
        if {$net in {VSSA VDDA} && "$c,$group,$net" in $across} {
            stack [expr {$x0 + 0.3}] $y 1 3
        }
    }
}

# the guard ring of the string segment is tied to VSSA through the left tap
rect m1 0.32 [expr {$yres - 0.4}] [expr {$axis - $bodyx - 0.5}] [expr {$yres + 0.4}]

# RLO and RHI
# The string runs up the right edge. A second RHI line on the left edge, strapped
# over the top contacts of the segment, gives G1 the same neighbour as G2, so a
# kick on the string reaches both gates alike.
set xedge [expr {$width - 0.6}]
set ylow [expr {$yres - $bodyy - 0.24}]
set yhigh [expr {$yres + $bodyy + 0.24}]
stack $xstring $ylow 2 4
rect m4 [expr {$xstring - 0.15}] [expr {$ylow - 0.15}] [expr {$xedge + 0.15}] [expr {$ylow + 0.15}]
rect m4 [expr {$xedge - 0.15}] 0 [expr {$xedge + 0.15}] [expr {$ylow + 0.15}]
stack $xstring $yhigh 2 4
rect m4 [expr {$xstring - 0.15}] [expr {$yhigh - 0.15}] [expr {$xedge + 0.15}] [expr {$yhigh + 0.15}]
rect m4 [expr {$xedge - 0.15}] [expr {$yhigh - 0.15}] [expr {$xedge + 0.15}] $height
rect m3 0.45 [expr {$yhigh - 0.15}] [expr {$xstring + 0.15}] [expr {$yhigh + 0.15}]
cut via3 0.6 $yhigh
rect m4 0.45 [expr {$yhigh - 0.15}] 0.75 $height
label_port RLO m4 $xedge 0.1
label_port RHI m4 $xedge [expr {$height - 0.1}]

# Height spanned by every column that ends on tracks only
set colspan {}
foreach {net dx} $columns {
    if {$net in {P Q G1 G2}} continue
    set ys {}
    foreach record $tracks {
        lassign $record c group n y
        if {$n eq $net} {lappend ys $y}
    }
    set ys [lsort -real $ys]
    dict set colspan $net [list [expr {[lindex $ys 0] - 0.2}] [expr {[lindex $ys end] + 0.2}]]
}

# CAPACITORS
# C1 and C2 side by side over the switch row, just above the RHI strap: bottom
# plates (P, Q) on Metal5, top plates (G1, G2) on TopMetal1, strapped out to a
# Metal5 island beside each plate.
set capend {}
set captop {}
foreach name {C1 C2} side {-1 1} top {G1 G2} bottom {P Q} {
    lassign [dict get $size $name] cw cl
    set ycap [expr {$yhigh + 0.75 + $cl / 2.0}]
    set cap [magic::gencell_makecell sg13g2::cap_cmim w $cw l $cl]
    load adc_slice
    set xcap [expr {$axis + $side * $capoffset}]
    place $cap $xcap $ycap
    set half [expr {$cl / 2.0}]
    set xb [expr {$axis + [dict get $columns $bottom]}]
    set yb [expr {$ycap - $half - 0.3}]
    cut via4 $xb $yb
    dict set capend $bottom $yb
    dict set captop $bottom [expr {$ycap + $half}]
    set xi [expr {$axis + [dict get $columns $top]}]
    rect m5 [expr {$xi - 0.5}] [expr {$ycap - 0.5}] [expr {$xi + 0.5}] [expr {$ycap + 0.5}]
    cut via5 $xi $ycap 0.31
    cut via4 $xi $ycap
    set xfar [expr {$xi + $side * 0.82}]
    rect m6 [expr {min($xfar, $xcap)}] [expr {$ycap - 0.82}] [expr {max($xfar, $xcap)}] [expr {$ycap + 0.82}]
    dict set capend $top $ycap

    # VSSA shield on Metal4 between the bottom plate and the tracks below it,
    # stopping short of every column that passes under the plate
    set clear 0
    dict for {net span} $colspan {
        set dx [dict get $columns $net]
        if {$dx * $side > 0 && abs($dx) < abs([dict get $columns $bottom]) && [lindex $span 1] > $ycap - $half && [lindex $span 0] < $ycap + $half} {
            set clear [expr {max($clear, abs($dx))}]
        }
    }
    set inner [expr {$axis + $side * max($clear + 0.45, $capoffset - $cw / 2.0 - 0.3)}]
    set outer [expr {$xb - $side * 0.45}]
    rect m4 [expr {min($inner, $outer)}] [expr {$ycap - $half}] [expr {max($inner, $outer)}] [expr {$ycap + $half}]
    foreach record $tracks {
        lassign $record c group net y
        if {$net eq "VSSA" && abs($y - $ycap) < $half - 0.3} {
            foreach fraction {0.1 0.5 0.9} {
                cut via3 [expr {$inner + $fraction * ($outer - $inner)}] $y
            }
        }
    }
}

# COLUMNS
# P and Q go on up to S3 and S1D (S4 and S2D) from the bottom plate on Metal5,
# which keeps them off the G1 and G2 columns and farther from the rails.
foreach {net dx} $columns {
    set x [expr {$axis + $dx}]
    set split [expr {$net in {P Q} ? [dict get $captop $net] : 1e9}]
    set low {}
    set high {}
    foreach record $tracks {
        lassign $record c group n y
        if {$n eq $net} {
            if {$net in {X Y} || $y > $split} {
                stack $x $y 3 5
                lappend high $y
            } else {
                cut via3 $x $y
                lappend low $y
            }
            land $c $group $net $x
        }
    }
    if {[dict exists $capend $net]} {lappend low [dict get $capend $net]}
    if {$net in {P Q}} {lappend high [dict get $capend $net]}
    foreach ys [list $low $high] layer {m4 m5} {
        if {[llength $ys] == 0} continue
        set ys [lsort -real $ys]
        rect $layer [expr {$x - 0.1}] [expr {[lindex $ys 0] - 0.2}] [expr {$x + 0.1}] [expr {[lindex $ys end] + 0.2}]
    }
}

# TRACKS
# Supply rails are 0.3 um wide. Clock rails and signals take the minimum 0.2 um, to
# keep the load of the clock lines down, and are at least 0.8 um long (M3.d).
# Each track of X, G1 or XB spans the mirror image of its twin's as well, so the two
# nets of every pair see the same neighbours.
set twins {X Y Y X G1 G2 G2 G1 XB YB YB XB OUTN OUTP OUTP OUTN}
foreach record $tracks {
    lassign $record c group net y side
    set key $c,$group,$net
    set halfwidth [expr {$net in {VDDA VSSA} ? 0.15 : 0.1}]
    if {$key in $across} {
        set x1 0
        set x2 $width
    } elseif {$key in $halves} {
        set xs [lsort -real $reach($key)]
        if {$side < 0} {
            set x1 0
            set x2 [expr {[lindex $xs end] + 0.145}]
        } else {
            set x1 [expr {[lindex $xs 0] - 0.145}]
            set x2 $width
        }
    } elseif {$side != 0} {
        # half of a pair: it stops just past its innermost via, clear of its mirror
        set xs [lsort -real $reach($key)]
        if {($side < 0 && [lindex $xs end] >= $axis) || ($side > 0 && [lindex $xs 0] <= $axis)} {
            error "$net in channel $c crosses the slice axis"
        }
        if {$side < 0} {
            set x2 [expr {[lindex $xs end] + 0.145}]
            set x1 [expr {min([lindex $xs 0] - 0.2, $x2 - 0.8)}]
        } else {
            set x1 [expr {[lindex $xs 0] - 0.145}]
            set x2 [expr {max([lindex $xs end] + 0.2, $x1 + 0.8)}]
        }
    } else {
        if {![info exists reach($key)]} continue
        set xs $reach($key)
        if {[dict exists $twins $net] && [info exists reach($c,$group,[dict get $twins $net])]} {
            foreach x $reach($c,$group,[dict get $twins $net]) {lappend xs [expr {2 * $axis - $x}]}
        }
        set xs [lsort -real $xs]
        set middle [expr {([lindex $xs 0] + [lindex $xs end]) / 2.0}]
        set half [expr {max(([lindex $xs end] - [lindex $xs 0]) / 2.0 + 0.2, 0.4)}]
        set x1 [expr {$middle - $half}]
        set x2 [expr {$middle + $half}]
    }

    # segments that share a track keep the Metal3 space
    if {[info exists drawn($y)]} {
        foreach {other left right} $drawn($y) {
            if {$x1 < $right + 0.21 && $left < $x2 + 0.21} {
                error "$net and $other are too close on one track of channel $c"
            }
        }
    }
    lappend drawn($y) $net $x1 $x2
    rect m3 $x1 [expr {$y - $halfwidth}] $x2 [expr {$y + $halfwidth}]
}

# PORTS
set labelled {}
foreach key [lsort [array names track]] {
    lassign [split $key ,] c group net
    if {$net in {VINP VINN REFP REFN PHI1X PHI1B PHI2XP PHI2XN PHI2B PHI7B PHI8B VBN OUTP OUTN VDDA VSSA}
        && $net ni $labelled} {
        if {$key in $halves} {
            set x [expr {$net in {VINP PHI2XP} ? 0.3 : $width - 0.3}]
        } elseif {$net in $rails} {
            if {$key ni $across} continue
            set x 0.3
        } else {
            set x [lindex [lsort -real $reach($key)] 0]
        }
        label_port $net m3 $x $track($key)
        lappend labelled $net
    }
}

# EXTBlock over the rppd body, which Magic does not write for it
set hints {}
foreach v [list [expr {$axis - $bodyx - 0.2}] [expr {$yres - $bodyy - 0.61}] \
        [expr {$axis + $bodyx + 0.2}] [expr {$yres + $bodyy + 0.61}]] {
    lappend hints [snap $v]um
}
property MASKHINTS_EXTBLOCK $hints

# OUTPUT
puts "adc_slice: [snap $width] x [snap $height] um"
file mkdir build/layout
select top cell
gds write build/layout/adc_slice.gds
quit -noprompt
