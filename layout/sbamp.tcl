# sbamp layout, drawn from the build folder's sizing.tcl with the kit's device generators

# A script fed to Magic on standard input has no file name, so lib.tcl then
# comes from layout/ under the project root, where Magic is started.
set library [file join [file dirname [info script]] lib.tcl]
if {[info script] eq "" || ![file exists $library]} {set library layout/lib.tcl}
source $library

source [build_path sizing.tcl]
open_cell sbamp

# sizes
set bits $sbamp(trim_bits)
set base $sbamp(leg_base)
set units [expr {$base + (1 << $bits) - 1}]
set finv_p $sbamp(inv_p_fingers)
set finv_n $sbamp(inv_n_fingers)

# The generator alternates gate contacts on multi-finger devices shorter
# than 0.26 um, and every row here needs them on one side.
foreach key {leg_p_l leg_n_l inv_p_l inv_n_l} {
    if {$sbamp($key) < 0.26} {error "$key below 0.26 um is not supported"}
}

# inverters and logic
set inv(p) [device $sbamp(inv_p_device) w $sbamp(inv_p_w) l $sbamp(inv_p_l) \
    nf $finv_p topc 0 botc 1 viagate 0]
set inv(n) [device $sbamp(inv_n_device) w $sbamp(inv_n_w) l $sbamp(inv_n_l) \
    nf $finv_n topc 1 botc 0 viagate 0]
set logic(p) [device pfet_01v8 w $sbamp(logic_p_w) l $sbamp(logic_l) nf 1 topc 0 botc 1]
set logic(n) [device nfet_01v8 w $sbamp(logic_n_w) l $sbamp(logic_l) nf 1 topc 1 botc 0]
set switch(p) [device pfet_01v8 w $sbamp(switch_p_w) l $sbamp(switch_l) nf 1 topc 0 botc 1]
set switch(n) [device nfet_01v8 w $sbamp(switch_n_w) l $sbamp(switch_l) nf 1 topc 1 botc 0]

# The array shape depends on the band width, so the leg pitches come from a
# two-finger probe. It is never placed and so stays out of the GDS.
proc leg_device {side fingers} {
    global sbamp
    if {$side eq "p"} {
        return [device $sbamp(leg_p_device) w $sbamp(leg_p_w) l $sbamp(leg_p_l) \
            nf $fingers topc 1 botc 0 viagate 0]
    }
    return [device $sbamp(leg_n_device) w $sbamp(leg_n_w) l $sbamp(leg_n_l) \
        nf $fingers topc 0 botc 1 viagate 0]
}
set probe(p) [leg_device p 2]
set probe(n) [leg_device n 2]

# measure
measure $inv(p) $finv_p
measure $inv(n) $finv_n
foreach cell [list $logic(p) $logic(n) $switch(p) $switch(n)] {
    measure $cell 1
}
measure $probe(p) 2
measure $probe(n) 2
load sbamp

# finger pitches
set leg_p_pitch $geo($probe(p),pitch)
set leg_n_pitch $geo($probe(n),pitch)
set inv_p_pitch $geo($inv(p),pitch)
set inv_n_pitch $geo($inv(n),pitch)

# The cell is a stack of the VDDA rail, MP array, VSP bus, the p devices of
# the band, the channel, the n devices of the band, VSN bus, MN array and VSS
# rail. The channel's metal2 tracks are 0.5 um apart and numbered from the
# top, and track 2 is the p gate row.
proc track {index} {
    return [expr {200 - 100 * $index}]
}

# A p stub comes down and an n stub goes up in one column, so where their nets
# differ the p net must sit on the higher track.
proc track_of {net} {
    switch -regexp -- $net {
        {^PHI[12]B$} {return 0}
        {^PHI[12]$}  {return 1}
        {^(IN1|VCM)$} {return 2}
        {^IN2$}  {return 3}
        {^(OUT1|VB|VB_ROLE)$} {return 4}
        {^OUT2$} {return 5}
        {^GP}    {return 0}
        {^TPB}   {return 1}
        {^TP}    {return 2}
        {^TNB}   {return 3}
        {^TN}    {return 5}
        {^GN}    {return 6}
    }
    error "no track for $net"
}

# channel vias, kept as {x track net}
set channel_vias {}
proc channel_via {x net {index ""}} {
    global channel_vias
    if {$index eq ""} {set index [track_of $net]}
    via1_at $x [track $index]
    lappend channel_vias [list $x $index $net]
}

# vertical placement
set invp_bottom [expr {[track 2] - ($geo($inv(p),pc) - $geo($inv(p),y0))}]
set invp_top [expr {$invp_bottom + $geo($inv(p),y1) - $geo($inv(p),y0)}]
# When the inverter pitches differ, the n drains cannot share columns with
# the p drains, so the n inverters drop two tracks and collect their drains
# on track 7 inside their own diffusion.
set aligned [expr {$inv_p_pitch == $inv_n_pitch}]
set invn_track [expr {$aligned ? 4 : 6}]
set invn_bottom [expr {[track $invn_track] - ($geo($inv(n),pc) - $geo($inv(n),y0))}]
set invn_top [expr {$invn_bottom + $geo($inv(n),y1) - $geo($inv(n),y0)}]

# Logic gate pads sit one pad and one space beyond the outer tracks.
set logic_p_pc [expr {[track 0] + 87}]
set logic_n_pc [expr {[track 6] - 87}]
set p_top -100000
set n_bottom 100000
foreach cell [list $logic(p) $switch(p)] {
    set pbot($cell) [expr {$logic_p_pc - ($geo($cell,pc) - $geo($cell,y0))}]
    set p_top [expr {max($p_top, $pbot($cell) + $geo($cell,y1) - $geo($cell,y0))}]
}
foreach cell [list $logic(n) $switch(n)] {
    set nbot($cell) [expr {$logic_n_pc - ($geo($cell,pc) - $geo($cell,y0))}]
    set n_bottom [expr {min($n_bottom, $nbot($cell))}]
}
set logic_vdd_rail [expr {$p_top + 83}]
set logic_vss_rail [expr {$n_bottom - 83}]

# VSP and VSN buses
set vsp_low [expr {max($invp_top, $logic_vdd_rail + 34) + 28}]
set vsn_high [expr {min($invn_bottom, $logic_vss_rail - 34) - 28}]
set vsp_bus [list $vsp_low [expr {$vsp_low + 60}]]
set vsn_bus [list [expr {$vsn_high - 60}] $vsn_high]

# Tap rows between the band and the arrays keep every device of the band
# within the 15 um latch-up reach of a tap however tall the arrays grow. They
# are li only, under the buses, and reach the supplies through the source
# strips of the nearest array row.
set ntap_y [expr {max($invp_top + 71, $logic_vdd_rail + 88)}]
set ptap_y [expr {min($invn_bottom - 71, $logic_vss_rail - 88)}]

set mp_row_pitch [expr {$geo($probe(p),py1) - $geo($probe(p),py0) + 42}]
set mn_row_pitch [expr {$geo($probe(n),py1) - $geo($probe(n),py0) + 42}]
set mp_ext [expr {$geo($probe(p),y0) - $geo($probe(p),py0)}]
set invp_ext [expr {$geo($inv(p),py1) - $geo($inv(p),y1)}]
set mp_bottom [expr {max([lindex $vsp_bus 1] + 28, $invp_top + $invp_ext + 42 + $mp_ext, \
    $ntap_y + 71, $ntap_y + 32 + $mp_ext)}]
set mn_ext [expr {$geo($probe(n),py1) - $geo($probe(n),y1)}]
set invn_ext [expr {$geo($inv(n),y0) - $geo($inv(n),py0)}]
set mn_top [expr {min([lindex $vsn_bus 0] - 28, $invn_bottom - $invn_ext - 42 - $mn_ext, \
    $ptap_y - 71, $ptap_y - 32 - $mn_ext)}]
set mn_height [expr {$geo($probe(n),y1) - $geo($probe(n),y0)}]

# nwell edge between the p and n rows
set well_low [expr {max($invn_top + 68, $n_bottom + $geo($logic(n),y1) - $geo($logic(n),y0) + 68)}]
set well_high [expr {min($invp_bottom - 36, $pbot($logic(p)) - 36, $pbot($switch(p)) - 36)}]
if {$well_low > $well_high} {error "no room for the nwell edge"}
set well_edge [expr {($well_low + $well_high) / 2}]

# Role switches and trim logic. Each column holds a p device over an n device,
# and nets are listed as left strip, gate and right strip. The role switches
# reach VB through their own exit, so their piece of track 4 has its own name.
set role_groups [list \
    [list [list switch {IN1 PHI1B VCM} {IN1 PHI1 VCM}]] \
    [list [list switch {OUT1 PHI1B VB_ROLE} {OUT1 PHI1 VB_ROLE}] \
        [list switch {VB_ROLE PHI2B OUT2} {VB_ROLE PHI2 OUT2}]] \
    [list [list switch {VCM PHI2B IN2} {VCM PHI2 IN2}]]]
set logic_groups {}
for {set k 0} {$k < $bits} {incr k} {
    lappend logic_groups [list \
        [list logic [list TPB$k TP$k VDDA] [list TPB$k TP$k VSS]] \
        [list logic [list VDDA TN$k TNB$k] [list VSS TN$k TNB$k]]]
    lappend logic_groups [list \
        [list switch [list GP$k TPB$k VB] [list GP$k TP$k VB]] \
        [list switch [list VB TNB$k GN$k] [list VB TN$k GN$k]]]
    lappend logic_groups [list [list logic [list GP$k TP$k VDDA] [list GN$k TNB$k VSS]]]
}

# Stubs keep one via pad and one space from the gate pad, and abutted devices share a strip.
foreach kind {logic switch} {
    set cell [set ${kind}(p)]
    set strip_offset($kind) [expr {-$geo($cell,x0)}]
    set stub_offset($kind) [expr {max($strip_offset($kind), $geo($cell,pad) + 42)}]
    set abut_pitch($kind) [expr {2 * $strip_offset($kind) + 72}]
    set half_width($kind) [expr {$strip_offset($kind) + 29}]
}

# device centres of a run of groups from its left edge, as {placed last_centre right_edge}
proc flow {groups left} {
    global stub_offset half_width abut_pitch
    set placed {}
    set kind ""
    foreach group $groups {
        set first [lindex $group 0 0]
        if {$kind eq ""} {
            set x [expr {$left + $half_width($first)}]
        } else {
            set x [expr {$x + max($stub_offset($kind) + $stub_offset($first) + 68, \
                $half_width($kind) + $half_width($first) + 54)}]
        }
        foreach member $group {
            set kind [lindex $member 0]
            lappend placed [concat $x $member]
            set x [expr {$x + $abut_pitch($kind)}]
        }
        set x [expr {$x - $abut_pitch($kind)}]
    }
    return [list $placed $x [expr {$x + $half_width($kind)}]]
}

# The band runs INV1, the role switches, INV2 and the trim logic from left to
# right. With the role switches between the inverters, the IN and OUT tracks
# of one inverter stay short and never run beside those of the other.
set inv_width [expr {max($finv_p * $inv_p_pitch, $finv_n * $inv_n_pitch) + 29}]
lassign [flow $role_groups [expr {$inv_width + 64}]] role_placed - role_right
set invp_second [expr {$role_right + 64 + 29}]
set invp_right [expr {$invp_second + $finv_p * $inv_p_pitch + 29}]
set invn_right [expr {$invp_second + $finv_n * $inv_n_pitch + 29}]
set logic_left [expr {max($invp_right, $invn_right) + 64}]
lassign [flow $logic_groups $logic_left] logic_placed last_center logic_right
set placed [concat $role_placed $logic_placed]
set vb_exit [expr {$last_center + 92}]
set band_right [expr {max($logic_right, $vb_exit + 38)}]

# The array shape is the one with the smallest box around both arrays and the
# band. Narrow inverters leave the band short, so the arrays fold into more rows.
set mp_rail_offset [expr {$geo($probe(p),pc) - $geo($probe(p),y0) + 91}]
set mn_rail_offset [expr {$geo($probe(n),pc) - $geo($probe(n),y0) - 91}]
set leg_pitch [expr {max($leg_p_pitch, $leg_n_pitch)}]
set best_area ""
for {set r 1} {$r <= $units} {incr r} {
    set c [expr {($units + $r - 1) / $r}]
    if {($r - 1) * $c >= $units} continue
    set width [expr {max($c * $leg_pitch + 29, $band_right)}]
    set height [expr {$mp_bottom + $mp_rail_offset - ($mn_top - $mn_height + $mn_rail_offset) \
        + ($r - 1) * ($mp_row_pitch + $mn_row_pitch)}]
    set area [expr {wide($width) * $height}]
    if {$best_area eq "" || $area < $best_area} {
        set best_area $area
        set rows $r
        set cols $c
    }
}
for {set r 0} {$r < $rows} {incr r} {
    set rowlen($r) [expr {min($cols, $units - $r * $cols)}]
    set mp($r) [leg_device p $rowlen($r)]
    set mn($r) [leg_device n $rowlen($r)]
    measure $mp($r) $rowlen($r)
    measure $mn($r) $rowlen($r)
}
load sbamp

# array rows
for {set r 0} {$r < $rows} {incr r} {
    set mp_y($r) [expr {$mp_bottom + $r * $mp_row_pitch}]
    set mn_y($r) [expr {$mn_top - $mn_height - ($rows - 1 - $r) * $mn_row_pitch}]
    set mp_pc($r) [pc_of $mp($r) $mp_y($r)]
    set mn_pc($r) [pc_of $mn($r) $mn_y($r)]
}
set top_rail [expr {$mp_pc([expr {$rows - 1}]) + 91}]
set bottom_rail [expr {$mn_pc(0) - 91}]

# leg arrays
for {set r 0} {$r < $rows} {incr r} {
    place $mp($r) 0 $mp_y($r)
    place $mn($r) 0 $mn_y($r)
}

# inverters
foreach origin [list 0 $invp_second] {
    place $inv(p) $origin $invp_bottom
    place $inv(n) $origin $invn_bottom
}

# inverter strips
proc inverter_strips {side origin pitch fingers out} {
    global invp_top invp_bottom invn_top invn_bottom vsp_bus vsn_bus aligned
    set y [track [track_of $out]]
    for {set g 0} {$g <= $fingers} {incr g} {
        set x [expr {$origin + $g * $pitch}]
        if {$g % 2 == 0} {
            if {$side eq "p"} {
                rect metal1 [expr {$x - 23}] $invp_top [expr {$x + 23}] [lindex $vsp_bus 1]
            } else {
                rect metal1 [expr {$x - 23}] [lindex $vsn_bus 0] [expr {$x + 23}] $invn_bottom
            }
            continue
        }
        if {$side eq "p"} {
            if {$y - 36 < $invp_bottom} {
                rect metal1 [expr {$x - 23}] [expr {$y - 36}] [expr {$x + 23}] $invp_bottom
            }
            channel_via $x $out
        } elseif {$aligned} {
            if {$y + 36 > $invn_top} {
                rect metal1 [expr {$x - 23}] $invn_top [expr {$x + 23}] [expr {$y + 36}]
            }
            channel_via $x $out
        } else {
            channel_via $x $out 7
        }
    }
}

# Gates are joined by an li bar along the contact row. The input jumper goes
# where it keeps clear of the drains it passes, given as {x clearance}.
proc inverter_gates {origin pitch fingers length pc in avoid dir} {
    set half [expr {$length / 2}]
    set x1 [expr {$origin + int(0.5 * $pitch) - $half}]
    set x2 [expr {$origin + int(($fingers - 0.5) * $pitch) + $half}]
    rect locali $x1 [expr {$pc - 17}] $x2 [expr {$pc + 17}]
    set best ""
    for {set x [expr {$x1 + 29}]} {$x <= $x2 - 29} {incr x 5} {
        set score 0
        foreach item $avoid {
            lassign $item drain clearance
            set score [expr {min($score, abs($x - $drain) - $clearance)}]
        }
        set score [expr {$score * 100000 - abs(2 * $x - $x1 - $x2)}]
        if {$best eq "" || $score > $best} {
            set best $score
            set jumper $x
        }
    }
    if {$best < -100000} {error "no room for the input jumper of $in"}
    mcon_at $jumper $pc $dir
    set y [track [track_of $in]]
    rect metal1 [expr {$jumper - 14}] [expr {min($y, $pc)}] [expr {$jumper + 14}] [expr {max($y, $pc)}]
    channel_via $jumper $in
}

# The n jumper pad is wider than a via pad, and on the aligned gate row it
# sits level with the drain vias of OUT1, so it keeps 83 from every drain there.
foreach {origin in out} [list 0 IN1 OUT1 $invp_second IN2 OUT2] {
    set p_avoid {}
    set n_avoid {}
    for {set g 1} {$g <= $finv_p} {incr g 2} {
        set x [expr {$origin + $g * $inv_p_pitch}]
        lappend p_avoid [list $x 77]
        lappend n_avoid [list $x [expr {$aligned ? 83 : 77}]]
    }
    if {$aligned} {
        for {set g 1} {$g <= $finv_n} {incr g 2} {
            lappend n_avoid [list [expr {$origin + $g * $inv_n_pitch}] 83]
        }
    }
    inverter_strips p $origin $inv_p_pitch $finv_p $out
    inverter_strips n $origin $inv_n_pitch $finv_n $out
    inverter_gates $origin $inv_p_pitch $finv_p [um $sbamp(inv_p_l)] [track 2] $in $p_avoid v
    inverter_gates $origin $inv_n_pitch $finv_n [um $sbamp(inv_n_l)] [track $invn_track] $in $n_avoid h

    # n drains joined past the n inverter
    if {!$aligned} {
        set g 0
        while {$g * $inv_p_pitch < $finv_n * $inv_n_pitch + 100} {incr g 2}
        if {$g > $finv_p} {error "no room to join the n drains of $out"}
        set x [expr {$origin + $g * $inv_p_pitch}]
        channel_via $x $out 7
        channel_via $x $out
        rect metal1 [expr {$x - 14}] [track 7] [expr {$x + 14}] [track [track_of $out]]
    }
}

# source and drain terminals
proc terminal {side x strips net ybottom ytop} {
    global logic_vdd_rail logic_vss_rail
    set left [expr {min([tcl::mathfunc::min {*}$strips] - 23, $x - 14)}]
    set right [expr {max([tcl::mathfunc::max {*}$strips] + 23, $x + 14)}]
    if {$side eq "p" && $net eq "VDDA"} {
        rect metal1 $left $ybottom $right $logic_vdd_rail
    } elseif {$side eq "n" && $net eq "VSS"} {
        rect metal1 $left $logic_vss_rail $right $ytop
    } else {
        rect metal1 $left $ybottom $right $ytop
        set y [track [track_of $net]]
        if {$side eq "p"} {
            rect metal1 [expr {$x - 14}] $y [expr {$x + 14}] $ybottom
        } else {
            rect metal1 [expr {$x - 14}] $ytop [expr {$x + 14}] $y
        }
        channel_via $x $net
    }
}

proc gate {x pc net} {
    rect metal1 [expr {$x - 14}] [track [track_of $net]] [expr {$x + 14}] $pc
    channel_via $x $net
}

# role switches and trim logic
set count [llength $placed]
for {set i 0} {$i < $count} {incr i} {
    lassign [lindex $placed $i] c kind pnets nnets
    set pcell [set ${kind}(p)]
    set ncell [set ${kind}(n)]
    set offset $strip_offset($kind)
    set abut $abut_pitch($kind)
    place $pcell [expr {$c - $offset}] $pbot($pcell)
    place $ncell [expr {$c - $offset}] $nbot($ncell)
    set ptop [expr {$pbot($pcell) + $geo($pcell,y1) - $geo($pcell,y0)}]
    set ntop [expr {$nbot($ncell) + $geo($ncell,y1) - $geo($ncell,y0)}]

    gate $c $logic_p_pc [lindex $pnets 1]
    gate $c $logic_n_pc [lindex $nnets 1]

    # left strip, unless the previous device already drew the shared one
    set previous [expr {$i > 0 ? [lindex $placed [expr {$i - 1}] 0] : -1000000}]
    if {$c - $previous != $abut} {
        set xl [expr {$c - $stub_offset($kind)}]
        set strip [expr {$c - $offset}]
        terminal p $xl [list $strip] [lindex $pnets 0] $pbot($pcell) $ptop
        terminal n $xl [list $strip] [lindex $nnets 0] $nbot($ncell) $ntop
    }

    # right strip, shared with the next device when they abut
    set next [expr {$i + 1 < $count ? [lindex $placed [expr {$i + 1}] 0] : 1000000}]
    set strip [expr {$c + $offset}]
    if {$next - $c == $abut} {
        lassign [lindex $placed [expr {$i + 1}]] nc nkind npnets nnnets
        if {[lindex $pnets 2] ne [lindex $npnets 0] || [lindex $nnets 2] ne [lindex $nnnets 0]} {
            error "abutted devices at $c do not share a net"
        }
        set xr [expr {($c + $next) / 2}]
        set strips [list $strip [expr {$next - $offset}]]
        rect pdiff [expr {$c + $half_width($kind)}] $pbot($pcell) [expr {$next - $half_width($kind)}] $ptop
        rect ndiff [expr {$c + $half_width($kind)}] $nbot($ncell) [expr {$next - $half_width($kind)}] $ntop
    } else {
        set xr [expr {$c + $stub_offset($kind)}]
        set strips [list $strip]
    }
    terminal p $xr $strips [lindex $pnets 2] $pbot($pcell) $ptop
    terminal n $xr $strips [lindex $nnets 2] $nbot($ncell) $ntop
}

# leg units about the array centre
set rowlens {}
for {set r 0} {$r < $rows} {incr r} {lappend rowlens $rowlen($r)}
set counts [dict create VB $base]
for {set k 0} {$k < $bits} {incr k} {dict set counts GP$k [expr {1 << $k}]}
set units_of [assign_units $rowlens $leg_p_pitch $mp_row_pitch $counts]

# channel spans, one per net on its track
set channel_points $channel_vias
lappend channel_points [list $vb_exit [track_of VB] VB]
foreach point $channel_points {
    lassign $point x index net
    set key [list $index $net]
    if {![info exists span($key)]} {
        set span($key) [list $x $x]
    } else {
        lassign $span($key) x1 x2
        set span($key) [list [expr {min($x1, $x)}] [expr {max($x2, $x)}]]
    }
}

proc middle_of {index net} {
    global span
    lassign $span([list $index $net]) x1 x2
    return [expr {($x1 + $x2) / 2}]
}

# The logic rails reach the array supplies through the source strap nearest
# the logic, with a metal2 jumper that lands on the rail and keeps clear of
# the VB exits.
proc supply_strap {pitch} {
    global logic_left logic_right rowlen vb_exit role_exit
    set lo [expr {$logic_left + 80}]
    set hi [expr {$logic_right - 80}]
    set best ""
    for {set s 0} {$s <= $rowlen(0)} {incr s 2} {
        set x [expr {$s * $pitch}]
        set land [expr {min(max($x, $lo), $hi)}]
        set clear 1
        foreach exit [list $vb_exit $role_exit] {
            if {$exit > min($x, $land) - 100 && $exit < max($x, $land) + 100} {set clear 0}
        }
        if {!$clear} continue
        set cost [expr {$x < $lo ? $lo - $x : ($x > $hi ? $x - $hi : 0)}]
        set cost [expr {$cost * 1000 + abs($x - ($lo + $hi) / 2)}]
        if {$best eq "" || $cost < $best} {
            set best $cost
            set strap $s
        }
    }
    if {$best eq ""} {error "no source strap clear of the VB exits"}
    set x [expr {$strap * $pitch}]
    return [list $strap $x [expr {min(max($x, $lo), $hi)}]]
}

# Gate nets leave the channel at a point of their track that keeps clear of
# the supply jumpers and of each other; the segment grows to reach it.
proc exit_x {index net avoid} {
    global span
    lassign $span([list $index $net]) x1 x2
    set middle [expr {($x1 + $x2) / 2}]
    for {set step 0} {$step <= 1600} {incr step} {
        set x [expr {$middle + ($step % 2 ? 1 : -1) * 5 * (($step + 1) / 2)}]
        set ok 1
        foreach interval $avoid {
            lassign $interval a b
            if {$x > $a - 100 && $x < $b + 100} {set ok 0; break}
        }
        if {!$ok} continue
        set nx1 [expr {min($x1, $x) - 36}]
        set nx2 [expr {max($x2, $x) + 36}]
        foreach key [array names span "$index *"] {
            if {$key eq [list $index $net]} continue
            lassign $span($key) ox1 ox2
            if {$nx2 + 28 > $ox1 - 36 && $nx1 - 28 < $ox2 + 36} {set ok 0; break}
        }
        if {$ok} {
            set span([list $index $net]) [list [expr {min($x1, $x)}] [expr {max($x2, $x)}]]
            return $x
        }
    }
    error "no exit for $net"
}

# The role switches' VB exit climbs to the MP array in metal3, because the
# PHI and VCM tracks pass it in metal2, and drops to the MN array in metal2.
set role_exit [middle_of 4 VB_ROLE]
foreach key [array names span] {
    lassign $key index net
    lassign $span($key) x1 x2
    if {$index > 4 && $x1 - 36 < $role_exit + 64 && $x2 + 36 > $role_exit - 64} {
        error "the VB exit of the role switches crosses $net"
    }
}

lassign [supply_strap $leg_p_pitch] vdd_strap vdd_strap_x vdd_land
lassign [supply_strap $leg_n_pitch] vss_strap vss_strap_x vss_land

# gate net exits, as {x y net layer}
set vb_y [track [track_of VB]]
set mp_exits [list [list $vb_exit $vb_y VB metal2] [list $role_exit $vb_y VB metal3]]
set mn_exits [list [list $vb_exit $vb_y VB metal2] [list $role_exit $vb_y VB metal2]]
set mp_avoid [list [list [expr {min($vdd_strap_x, $vdd_land)}] [expr {max($vdd_strap_x, $vdd_land)}]] \
    [list $vb_exit $vb_exit] [list $role_exit $role_exit]]
set mn_avoid [list [list [expr {min($vss_strap_x, $vss_land)}] [expr {max($vss_strap_x, $vss_land)}]] \
    [list $vb_exit $vb_exit] [list $role_exit $role_exit]]
for {set k 0} {$k < $bits} {incr k} {
    set x [exit_x 0 GP$k $mp_avoid]
    lappend mp_exits [list $x [track 0] GP$k metal2]
    lappend mp_avoid [list $x $x]
    set x [exit_x 6 GN$k $mn_avoid]
    lappend mn_exits [list $x [track 6] GN$k metal2]
    lappend mn_avoid [list $x $x]
}

# channel segments
for {set index 0} {$index <= 7} {incr index} {
    set row {}
    foreach key [array names span "$index *"] {
        lassign $span($key) x1 x2
        lappend row [list [expr {$x1 - 36}] [expr {$x2 + 36}] [lindex $key 1]]
    }
    set row [lsort -integer -index 0 $row]
    set y [track $index]
    set previous ""
    foreach segment $row {
        lassign $segment x1 x2 net
        if {$previous ne "" && $x1 - [lindex $previous 1] < 28} {
            error "track $index: $net runs into [lindex $previous 2]"
        }
        rect metal2 $x1 [expr {$y - 28}] $x2 [expr {$y + 28}]
        set previous $segment
    }

    # join close pads of one net
    set pads [lsort -integer -index 0 [lsearch -all -inline -index 1 $channel_vias $index]]
    for {set i 1} {$i < [llength $pads]} {incr i} {
        lassign [lindex $pads [expr {$i - 1}]] xa - neta
        lassign [lindex $pads $i] xb - netb
        if {$xb > $xa && $xb - $xa < 80} {
            if {$neta ne $netb} {error "pads of $neta and $netb touch on track $index"}
            rect metal1 [expr {$xa - 26}] [expr {$y - 36}] [expr {$xb + 26}] [expr {$y + 36}]
        }
    }
}

# Gate risers in metal2 meet one metal3 track per gate net above each array.
proc leg_routing {array_name pitch ybottom ytop exits units prefix} {
    global rows rowlen
    upvar 1 ${array_name}_pc pcs

    set nets [list VB]
    foreach net [lsort -dictionary [lsort -unique [dict values $units]]] {
        if {$net ne "VB"} {lappend nets [string map [list GP $prefix] $net]}
    }
    set middle [expr {($ybottom + $ytop) / 2}]
    set n [llength $nets]
    for {set i 0} {$i < $n} {incr i} {
        set track_y([lindex $nets $i]) [expr {int($middle + ($i - ($n - 1) / 2.0) * 126)}]
        set xmin([lindex $nets $i]) 100000000
        set xmax([lindex $nets $i]) -100000000
    }

    foreach exit $exits {
        lassign $exit x y net layer
        set ty $track_y($net)
        if {$layer eq "metal3"} {
            via2_at $x $y
            rect metal3 [expr {$x - 33}] [expr {min($y, $ty) - 33}] [expr {$x + 33}] [expr {max($y, $ty) + 33}]
        } else {
            rect metal2 [expr {$x - 28}] [expr {min($y, $ty) - 38}] [expr {$x + 28}] [expr {max($y, $ty) + 38}]
            via2_at $x $ty
        }
        set xmin($net) [expr {min($xmin($net), $x)}]
        set xmax($net) [expr {max($xmax($net), $x)}]
    }

    set columns [expr {$rowlen(0)}]
    for {set c 0} {$c < $columns} {incr c} {
        set gate_left [expr {$c * $pitch + 29}]
        set gate_right [expr {($c + 1) * $pitch - 29}]
        set slots {}
        for {set x [expr {$gate_left + 90}]} {$x <= $gate_right - 90} {incr x 100} {
            set clear 1
            foreach exit $exits {
                if {abs($x - [lindex $exit 0]) < 100} {set clear 0}
            }
            if {$clear} {lappend slots $x}
        }
        set here {}
        for {set r 0} {$r < $rows} {incr r} {
            if {[dict exists $units "$r,$c"]} {
                set net [string map [list GP $prefix] [dict get $units "$r,$c"]]
                lappend here $net
                lappend rows_of($net,$c) $r
            }
        }
        set here [lsort -unique $here]
        if {[llength $here] > [llength $slots]} {error "column $c has no room for its risers"}
        set i 0
        foreach net $nets {
            if {[lsearch -exact $here $net] < 0} continue
            set x [lindex $slots $i]
            incr i
            set ys [list $track_y($net)]
            foreach r $rows_of($net,$c) {
                mcon_at $x $pcs($r)
                via1_at $x $pcs($r) ew
                lappend ys $pcs($r)
            }
            set y1 [tcl::mathfunc::min {*}$ys]
            set y2 [tcl::mathfunc::max {*}$ys]
            rect metal2 [expr {$x - 28}] [expr {$y1 - 38}] [expr {$x + 28}] [expr {$y2 + 38}]
            via2_at $x $track_y($net)
            set xmin($net) [expr {min($xmin($net), $x)}]
            set xmax($net) [expr {max($xmax($net), $x)}]
        }
    }
    foreach net $nets {
        rect metal3 [expr {$xmin($net) - 38}] [expr {$track_y($net) - 33}] \
            [expr {$xmax($net) + 38}] [expr {$track_y($net) + 33}]
    }
}

set top_row [expr {$rows - 1}]
leg_routing mp $leg_p_pitch $mp_y(0) $mp_pc($top_row) $mp_exits $units_of GP
leg_routing mn $leg_n_pitch $mn_pc(0) [expr {$mn_y($top_row) + $mn_height}] $mn_exits $units_of GN

# leg source and drain straps
set leg_p_height [expr {$geo($mp(0),y1) - $geo($mp(0),y0)}]
for {set s 0} {$s <= $rowlen(0)} {incr s} {
    set highest 0
    for {set r 0} {$r < $rows} {incr r} {
        if {$rowlen($r) >= $s} {set highest $r}
    }
    set x [expr {$s * $leg_p_pitch}]
    if {$s % 2 == 0} {
        rect metal1 [expr {$x - 23}] $mp_y(0) [expr {$x + 23}] $top_rail
    } else {
        rect metal1 [expr {$x - 23}] [lindex $vsp_bus 0] [expr {$x + 23}] [expr {$mp_y($highest) + $leg_p_height}]
    }
    set x [expr {$s * $leg_n_pitch}]
    set strap_top($s) [expr {$mn_y($highest) + $mn_height}]
    if {$s % 2 == 0} {
        rect metal1 [expr {$x - 23}] $bottom_rail [expr {$x + 23}] $strap_top($s)
    } else {
        rect metal1 [expr {$x - 23}] $mn_y(0) [expr {$x + 23}] [lindex $vsn_bus 1]
    }
}

# supply buses
set array_p_right [expr {$rowlen(0) * $leg_p_pitch}]
set array_n_right [expr {$rowlen(0) * $leg_n_pitch}]
rect metal1 -23 [lindex $vsp_bus 0] [expr {max($array_p_right, $invp_right - 29) + 23}] [lindex $vsp_bus 1]
rect metal1 -23 [lindex $vsn_bus 0] [expr {max($array_n_right, $invn_right - 29) + 23}] [lindex $vsn_bus 1]

# rails, taps and nwell
set rail_right [expr {max($array_p_right, $array_n_right, $logic_right) + 23}]
tap_rail n 0 $rail_right $top_rail
tap_rail p 0 $rail_right $bottom_rail
tap_rail n [expr {$logic_left + 30}] [expr {$logic_right - 30}] $logic_vdd_rail
tap_rail p [expr {$logic_left + 30}] [expr {$logic_right - 30}] $logic_vss_rail
set well_right [expr {max($array_p_right + 29, $invp_right, $logic_right, $rail_right + 24) + 36}]
rect nwell -65 $well_edge $well_right [expr {$top_rail + 53}]

# band tap rows
tap_row n 0 [expr {max($array_p_right, $invp_right - 29)}] $ntap_y
tap_row p 0 [expr {max($array_n_right, $invn_right - 29)}] $ptap_y
for {set s 0} {$s <= $rowlen(0)} {incr s 2} {
    set x [expr {$s * $leg_p_pitch}]
    rect locali [expr {$x - 17}] $ntap_y [expr {$x + 17}] [expr {$mp_y(0) + 40}]
}
for {set s 0} {$s <= $rowlen($top_row)} {incr s 2} {
    set x [expr {$s * $leg_n_pitch}]
    rect locali [expr {$x - 17}] [expr {$mn_top - 40}] [expr {$x + 17}] $ptap_y
}

# logic supply jumpers
proc supply_jumper {x ystrap land yrail} {
    via1_at $x $ystrap ew
    via1_at $land $yrail ew
    rect metal2 [expr {$x - 26}] [expr {min($ystrap, $yrail) - 26}] [expr {$x + 26}] [expr {max($ystrap, $yrail) + 36}]
    rect metal2 [expr {min($x, $land) - 26}] [expr {$yrail - 26}] [expr {max($x, $land) + 26}] [expr {$yrail + 26}]
}
supply_jumper $vdd_strap_x [expr {$mp_y(0) + 26}] $vdd_land $logic_vdd_rail
supply_jumper $vss_strap_x [expr {$strap_top($vss_strap) - 26}] $vss_land $logic_vss_rail

# ports in schematic order
set ports [list VDDA VSS VCM PHI1 PHI1B PHI2 PHI2B]
for {set k 0} {$k < $bits} {incr k} {lappend ports TP$k}
for {set k 0} {$k < $bits} {incr k} {lappend ports TN$k}
lappend ports IN1 OUT1 IN2 OUT2
foreach name $ports {
    switch -glob -- $name {
        VDDA {port_label VDDA metal1 0 $top_rail}
        VSS  {port_label VSS metal1 0 $bottom_rail}
        default {
            set index [track_of $name]
            port_label $name metal2 [middle_of $index $name] [track $index]
        }
    }
}

write_gds sbamp
quit -noprompt
