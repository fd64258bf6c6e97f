# Helpers shared by the layout scripts

# build folder, ARCTRIM_BUILD or build
proc build_path {name} {
    global env
    set folder build
    if {[info exists env(ARCTRIM_BUILD)] && $env(ARCTRIM_BUILD) ne ""} {
        set folder $env(ARCTRIM_BUILD)
    }
    return [file join $folder $name]
}

# top cell
proc open_cell {name} {
    drc off
    cellname create $name
    load $name
    units internal
    snap internal
}

proc write_gds {name} {
    file mkdir [build_path gds]
    gds write [build_path gds/$name.gds]
}

# All coordinates are in Magic internal units of 5 nm.
proc um {value} {
    return [expr {int(round($value * 200.0))}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# contacts and vias
proc mcon_at {x y {dir v}} {
    rect mcon [expr {$x - 17}] [expr {$y - 17}] [expr {$x + 17}] [expr {$y + 17}]
    if {$dir eq "v"} {
        rect metal1 [expr {$x - 23}] [expr {$y - 29}] [expr {$x + 23}] [expr {$y + 29}]
    } else {
        rect metal1 [expr {$x - 29}] [expr {$y - 23}] [expr {$x + 29}] [expr {$y + 23}]
    }
}

proc via1_at {x y {m1_grows ns}} {
    rect via1 [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}]
    if {$m1_grows eq "ns"} {
        rect metal1 [expr {$x - 26}] [expr {$y - 36}] [expr {$x + 26}] [expr {$y + 36}]
        rect metal2 [expr {$x - 36}] [expr {$y - 26}] [expr {$x + 36}] [expr {$y + 26}]
    } else {
        rect metal1 [expr {$x - 36}] [expr {$y - 26}] [expr {$x + 36}] [expr {$y + 26}]
        rect metal2 [expr {$x - 26}] [expr {$y - 36}] [expr {$x + 26}] [expr {$y + 36}]
    }
}

proc via2_at {x y} {
    rect via2 [expr {$x - 28}] [expr {$y - 28}] [expr {$x + 28}] [expr {$y + 28}]
    rect metal2 [expr {$x - 28}] [expr {$y - 38}] [expr {$x + 28}] [expr {$y + 38}]
    rect metal3 [expr {$x - 38}] [expr {$y - 33}] [expr {$x + 38}] [expr {$y + 33}]
}

# tap rows, with a metal1 rail or li only
proc tap_row {kind x1 x2 y} {
    rect ${kind}sd [expr {$x1 - 24}] [expr {$y - 17}] [expr {$x2 + 24}] [expr {$y + 17}]
    rect ${kind}sc $x1 [expr {$y - 17}] $x2 [expr {$y + 17}]
    rect locali [expr {$x1 - 16}] [expr {$y - 17}] [expr {$x2 + 16}] [expr {$y + 17}]
}

proc tap_rail {kind x1 x2 y} {
    tap_row $kind $x1 $x2 $y
    rect mcon $x1 [expr {$y - 17}] $x2 [expr {$y + 17}]
    rect metal1 [expr {$x1 - 40}] [expr {$y - 34}] [expr {$x2 + 40}] [expr {$y + 34}]
}

# kit device cells
# The generator quietly raises a length or width under the kit's minimum to
# that minimum, so we refuse such sizes before the layout drifts from the netlist.
proc device {name args} {
    global devices
    set type sky130_fd_pr__$name
    if {[info commands sky130::${type}_defaults] eq ""} {
        error "the kit has no device generator for $name"
    }
    set limits [sky130::${type}_defaults]
    foreach {size least} {l lmin w wmin} {
        set value [dict get $args $size]
        set minimum [dict get $limits $least]
        if {$value < $minimum} {
            error "$name: $size = $value um is below the kit's minimum of $minimum um"
        }
    }
    set key [concat $type $args]
    if {![info exists devices($key)]} {
        set devices($key) [magic::gencell_makecell sky130::$type {*}$args \
            m 1 guard 0 full_metal 1]
    }
    return $devices($key)
}

proc bbox_of {layers} {
    box values -10000000 -10000000 10000000 10000000
    select clear
    select area $layers
    set bb [select bbox]
    select clear
    return $bb
}

# strip pitch, diffusion and gate rows of a device cell, in geo(CELL,...)
proc measure {cell nf} {
    global geo
    load $cell
    set contacts [bbox_of pdiffc,ndiffc]
    set polycont [bbox_of polycont]
    set poly [bbox_of poly,polycont]
    set first [expr {[lindex $contacts 0] + 17}]
    set last [expr {[lindex $contacts 2] - 17}]
    set geo($cell,x0) $first
    set geo($cell,pitch) [expr {($last - $first) / $nf}]
    set geo($cell,y0) [expr {[lindex $contacts 1] - 12}]
    set geo($cell,y1) [expr {[lindex $contacts 3] + 12}]
    set geo($cell,pc) [expr {([lindex $polycont 1] + [lindex $polycont 3]) / 2}]
    set geo($cell,pad) [expr {([lindex $polycont 2] - [lindex $polycont 0]) / 2 + 12}]
    set geo($cell,py0) [lindex $poly 1]
    set geo($cell,py1) [lindex $poly 3]
}

# first strip at x, diffusion bottom at y
proc place {cell x y} {
    global geo
    set ox [expr {$x - $geo($cell,x0)}]
    set oy [expr {$y - $geo($cell,y0)}]
    box values 0 0 0 0
    getcell $cell child 0 0 parent $ox $oy
}

proc pc_of {cell ybottom} {
    global geo
    return [expr {$ybottom + $geo($cell,pc) - $geo($cell,y0)}]
}

# port label on metal
proc port_label {name layer x y} {
    box values [expr {$x - 10}] [expr {$y - 10}] [expr {$x + 10}] [expr {$y + 10}]
    label $name c $layer
    port make
}

# Units are dealt to nets in mirrored pairs, nearest the centre first, so that
# every net keeps its centroid near the middle of the array. The counts give
# the units of each net, and the result maps "row,column" to a net.
proc assign_units {rowlens pitchx pitchy counts} {
    set slots {}
    set rsum 0.0
    set csum 0.0
    set r 0
    foreach length $rowlens {
        for {set c 0} {$c < $length} {incr c} {
            lappend slots [list $r $c]
            set rsum [expr {$rsum + $r}]
            set csum [expr {$csum + $c}]
        }
        incr r
    }
    set rc [expr {$rsum / [llength $slots]}]
    set cc [expr {$csum / [llength $slots]}]
    foreach slot $slots {
        lassign $slot r c
        set free($r,$c) 1
        set distance($r,$c) [expr {hypot(($c - $cc) * $pitchx, ($r - $rc) * $pitchy)}]
    }
    set order {}
    foreach slot $slots {
        lassign $slot r c
        lappend order [list [expr {round($distance($r,$c) * 1000)}] $r $c]
    }
    set pairs {}
    set singles {}
    foreach entry [lsort -integer -index 0 $order] {
        lassign $entry d r c
        if {$free($r,$c) != 1} continue
        set free($r,$c) 0
        set mr [expr {2.0 * $rc - $r}]
        set mc [expr {2.0 * $cc - $c}]
        set key "[expr {int(round($mr))}],[expr {int(round($mc))}]"
        if {abs($mr - round($mr)) < 0.01 && abs($mc - round($mc)) < 0.01 \
                && [info exists free($key)] && $free($key) == 1} {
            set free($key) 0
            lappend pairs [list "$r,$c" $key]
        } else {
            lappend singles "$r,$c"
        }
    }

    # odd counts on single slots
    set odd {}
    dict for {net count} $counts {
        if {$count % 2} {lappend odd [list $net $count]}
    }
    set odd [lsort -integer -index 1 $odd]
    while {[llength $singles] < [llength $odd]} {
        lappend singles {*}[lindex $pairs end]
        set pairs [lrange $pairs 0 end-1]
    }
    set result [dict create]
    set i 0
    foreach entry $odd {
        dict set result [lindex $singles $i] [lindex $entry 0]
        incr i
    }
    for {} {$i + 1 < [llength $singles]} {incr i 2} {
        lappend pairs [lrange $singles $i [expr {$i + 1}]]
    }

    dict for {net count} $counts {
        set need($net) [expr {$count / 2}]
        set left($net) $need($net)
    }
    foreach pair $pairs {
        set best ""
        foreach net [dict keys $counts] {
            if {$left($net) == 0} continue
            set share [expr {double($left($net)) / $need($net)}]
            if {$best eq "" || $share > $best_share + 1e-9} {
                set best $net
                set best_share $share
            }
        }
        incr left($best) -1
        foreach slot $pair {dict set result $slot $best}
    }
    return $result
}
