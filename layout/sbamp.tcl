# Magic layout of sbamp, drawn with the kit's device generators from build/sizing.tcl

source build/sizing.tcl
drc off
snap internal
cellname create sbamp
load sbamp

# All coordinates are in Magic internal units of 5 nm.
proc um {value} {
    return [expr {int(round($value * 200.0))}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# contacts and vias centred on a point
proc mcon_at {x y} {
    rect mcon [expr {$x - 17}] [expr {$y - 17}] [expr {$x + 17}] [expr {$y + 17}]
    rect metal1 [expr {$x - 23}] [expr {$y - 29}] [expr {$x + 23}] [expr {$y + 29}]
}

proc via1_at {x y {m1 ns}} {
    rect via1 [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}]
    if {$m1 eq "ns"} {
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

# tap row under a metal1 rail; kind is n or p
proc tap_rail {kind x1 x2 y} {
    rect ${kind}sd [expr {$x1 - 24}] [expr {$y - 29}] [expr {$x2 + 24}] [expr {$y + 29}]
    rect ${kind}sc $x1 [expr {$y - 17}] $x2 [expr {$y + 17}]
    rect locali [expr {$x1 - 16}] [expr {$y - 17}] [expr {$x2 + 16}] [expr {$y + 17}]
    rect mcon $x1 [expr {$y - 17}] $x2 [expr {$y + 17}]
    rect metal1 [expr {$x1 - 40}] [expr {$y - 34}] [expr {$x2 + 40}] [expr {$y + 34}]
}

# Device cells come from the kit generator and are measured once.
proc device {type args} {
    global devices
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
    set geo($cell,py0) [lindex $poly 1]
    set geo($cell,py1) [lindex $poly 3]
}

# place a cell so that its first strip lands on x and its diffusion bottom on y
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

# sizes
set bits $sbamp(trim_bits)
set base $sbamp(leg_base)
set units [expr {$base + (1 << $bits) - 1}]
set finv_p $sbamp(inv_p_fingers)
set finv_n $sbamp(inv_n_fingers)

# leg array shape
set rows [expr {max(1, int(round(sqrt($units / 2.3))))}]
set cols [expr {int(ceil(double($units) / $rows))}]
for {set r 0} {$r < $rows} {incr r} {
    set rowlen($r) [expr {min($cols, $units - $r * $cols)}]
}

# generate devices
foreach r [array names rowlen] {
    set mp($r) [device sky130_fd_pr__pfet_01v8_lvt w $sbamp(leg_p_w) l $sbamp(leg_p_l) \
        nf $rowlen($r) topc 1 botc 0 viagate 0]
    set mn($r) [device sky130_fd_pr__nfet_01v8_lvt w $sbamp(leg_n_w) l $sbamp(leg_n_l) \
        nf $rowlen($r) topc 0 botc 1 viagate 0]
}

# Inverters share their middle source strip when the finger count is even.
foreach {side type w l f topc} [list p sky130_fd_pr__pfet_01v8 $sbamp(inv_p_w) $sbamp(inv_p_l) $finv_p 0 \
                                   n sky130_fd_pr__nfet_01v8 $sbamp(inv_n_w) $sbamp(inv_n_l) $finv_n 1] {
    set botc [expr {1 - $topc}]
    if {$f % 2 == 0} {
        set inv($side) [device $type w $w l $l nf [expr {2 * $f}] topc $topc botc $botc viagate 0]
        set inv($side,split) 0
        set inv($side,second) $f
    } else {
        set inv($side) [device $type w $w l $l nf $f topc $topc botc $botc viagate 0]
        set inv($side,split) 1
        set inv($side,second) [expr {$f + 1}]
    }
}

set logic(p) [device sky130_fd_pr__pfet_01v8 w $sbamp(logic_p_w) l $sbamp(logic_l) nf 1 topc 0 botc 1]
set logic(n) [device sky130_fd_pr__nfet_01v8 w $sbamp(logic_n_w) l $sbamp(logic_l) nf 1 topc 1 botc 0]
set switch(p) [device sky130_fd_pr__pfet_01v8 w $sbamp(switch_p_w) l $sbamp(switch_l) nf 1 topc 0 botc 1]
set switch(n) [device sky130_fd_pr__nfet_01v8 w $sbamp(switch_n_w) l $sbamp(switch_l) nf 1 topc 1 botc 0]

# measure
foreach r [array names rowlen] {
    measure $mp($r) $rowlen($r)
    measure $mn($r) $rowlen($r)
}
foreach side {p n} {
    if {$inv($side,split)} {
        measure $inv($side) [expr {$side eq "p" ? $finv_p : $finv_n}]
    } else {
        measure $inv($side) [expr {2 * ($side eq "p" ? $finv_p : $finv_n)}]
    }
}
foreach cell [list $logic(p) $logic(n) $switch(p) $switch(n)] {
    measure $cell 1
}
load sbamp

# Every device is identified by its cell name in the geo array from here on.
set leg_p_pitch $geo($mp(0),pitch)
set leg_n_pitch $geo($mn(0),pitch)
set inv_p_pitch $geo($inv(p),pitch)
set inv_n_pitch $geo($inv(n),pitch)

# Channel tracks run under the inverters and through the logic, 0.5 um apart.
proc track {index} {
    return [expr {200 - 100 * $index}]
}

proc track_of {net} {
    switch -regexp -- $net {
        {^PHI[12]B$} {return 0}
        {^PHI[12]$}  {return 1}
        {^(IN1|VCM)$} {return 2}
        {^(OUT1|VB)$} {return 3}
        {^IN2$}  {return 4}
        {^OUT2$} {return 5}
        {^GP}    {return 0}
        {^TPB}   {return 1}
        {^TP}    {return 2}
        {^TNB}   {return 4}
        {^TN}    {return 5}
        {^GN}    {return 6}
    }
    error "no track for $net"
}

# vias onto the channel tracks, collected as {x track net}
set channel_vias {}
proc channel_via {x net} {
    global channel_vias
    set index [track_of $net]
    via1_at $x [track $index]
    lappend channel_vias [list $x $index $net]
}

# vertical placement
set invp_bottom [expr {[track 2] - ($geo($inv(p),pc) - $geo($inv(p),y0))}]
set invp_top [expr {$invp_bottom + $geo($inv(p),y1) - $geo($inv(p),y0)}]
set invn_bottom [expr {[track 4] - ($geo($inv(n),pc) - $geo($inv(n),y0))}]
set invn_top [expr {$invn_bottom + $geo($inv(n),y1) - $geo($inv(n),y0)}]

set vsp_bus [list [expr {$invp_top + 28}] [expr {$invp_top + 88}]]
set vsn_bus [list [expr {$invn_bottom - 88}] [expr {$invn_bottom - 28}]]

set mp_row_pitch [expr {$geo($mp(0),py1) - $geo($mp(0),py0) + 42}]
set mn_row_pitch [expr {$geo($mn(0),py1) - $geo($mn(0),py0) + 42}]
set mp_ext [expr {$geo($mp(0),y0) - $geo($mp(0),py0)}]
set invp_ext [expr {$geo($inv(p),py1) - $geo($inv(p),y1)}]
set mp_bottom [expr {max([lindex $vsp_bus 1] + 28, $invp_top + $invp_ext + 42 + $mp_ext)}]
set mn_ext [expr {$geo($mn(0),py1) - $geo($mn(0),y1)}]
set invn_ext [expr {$geo($inv(n),y0) - $geo($inv(n),py0)}]
set mn_top [expr {min([lindex $vsn_bus 0] - 28, $invn_bottom - $invn_ext - 42 - $mn_ext)}]
set mn_height [expr {$geo($mn(0),y1) - $geo($mn(0),y0)}]
for {set r 0} {$r < $rows} {incr r} {
    set mp_y($r) [expr {$mp_bottom + $r * $mp_row_pitch}]
    set mn_y($r) [expr {$mn_top - $mn_height - ($rows - 1 - $r) * $mn_row_pitch}]
    set mp_pc($r) [pc_of $mp($r) $mp_y($r)]
    set mn_pc($r) [pc_of $mn($r) $mn_y($r)]
}
set top_rail [expr {$mp_pc([expr {$rows - 1}]) + 100}]
set bottom_rail [expr {$mn_pc(0) - 100}]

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

# nwell edge between the p and n rows
set well_low [expr {max($invn_top + 68, $n_bottom + $geo($logic(n),y1) - $geo($logic(n),y0) + 68)}]
set well_high [expr {min($invp_bottom - 36, $pbot($logic(p)) - 36, $pbot($switch(p)) - 36)}]
if {$well_low > $well_high} {error "no room for the nwell edge"}
set well_edge [expr {($well_low + $well_high) / 2}]

# leg arrays
for {set r 0} {$r < $rows} {incr r} {
    place $mp($r) 0 $mp_y($r)
    place $mn($r) 0 $mn_y($r)
}

# inverters
set invp_second [expr {$inv(p,second) * $inv_p_pitch}]
set invn_second [expr {$inv(n,second) * $inv_n_pitch}]
place $inv(p) 0 $invp_bottom
place $inv(n) 0 $invn_bottom
if {$inv(p,split)} {place $inv(p) $invp_second $invp_bottom}
if {$inv(n,split)} {place $inv(n) $invn_second $invn_bottom}
set invp_right [expr {($inv(p,second) + $finv_p) * $inv_p_pitch + 29}]
set invn_right [expr {($inv(n,second) + $finv_n) * $inv_n_pitch + 29}]

# inverter sources to the supply buses, drains down or up to their OUT track
proc inverter_strips {side pitch first fingers out} {
    global invp_top invp_bottom invn_top invn_bottom vsp_bus vsn_bus
    for {set g $first} {$g <= $first + $fingers} {incr g} {
        set x [expr {$g * $pitch}]
        set y [track [track_of $out]]
        if {$g % 2 == 0} {
            if {$side eq "p"} {
                rect metal1 [expr {$x - 23}] $invp_top [expr {$x + 23}] [lindex $vsp_bus 1]
            } else {
                rect metal1 [expr {$x - 23}] [lindex $vsn_bus 0] [expr {$x + 23}] $invn_bottom
            }
        } elseif {$side eq "p"} {
            if {$y - 36 < $invp_bottom} {
                rect metal1 [expr {$x - 23}] [expr {$y - 36}] [expr {$x + 23}] $invp_bottom
            }
            channel_via $x $out
        } else {
            if {$y + 36 > $invn_top} {
                rect metal1 [expr {$x - 23}] $invn_top [expr {$x + 23}] [expr {$y + 36}]
            }
            channel_via $x $out
        }
    }
}

# gate bar in li along the contact row, with the input jumper at gate jumper
proc inverter_gates {pitch first fingers length pc} {
    set half [expr {$length / 2}]
    set x1 [expr {int(($first + 0.5) * $pitch) - $half}]
    set x2 [expr {int(($first + $fingers - 0.5) * $pitch) + $half}]
    rect locali $x1 [expr {$pc - 17}] $x2 [expr {$pc + 17}]
}

inverter_strips p $inv_p_pitch 0 $finv_p OUT1
inverter_strips p $inv_p_pitch $inv(p,second) $finv_p OUT2
inverter_strips n $inv_n_pitch 0 $finv_n OUT1
inverter_strips n $inv_n_pitch $inv(n,second) $finv_n OUT2
inverter_gates $inv_p_pitch 0 $finv_p [um $sbamp(inv_p_l)] [track 2]
inverter_gates $inv_p_pitch $inv(p,second) $finv_p [um $sbamp(inv_p_l)] [track 2]
inverter_gates $inv_n_pitch 0 $finv_n [um $sbamp(inv_n_l)] [track 4]
inverter_gates $inv_n_pitch $inv(n,second) $finv_n [um $sbamp(inv_n_l)] [track 4]

# input jumpers from the gate bars to the IN tracks
set middle [expr {$finv_p / 2}]
set x [expr {int(($middle + 0.5) * $inv_p_pitch)}]
mcon_at $x [track 2]
channel_via $x IN1
set x [expr {int(($inv(p,second) + $middle + 0.5) * $inv_p_pitch)}]
mcon_at $x [track 2]
rect metal1 [expr {$x - 14}] [track 4] [expr {$x + 14}] [track 2]
channel_via $x IN2

# The IN1 jumper of the n inverter crosses the OUT1 track, so it keeps clear of the p drains.
set best -1
for {set f 0} {$f < $finv_n} {incr f} {
    set x [expr {int(($f + 0.5) * $inv_n_pitch)}]
    set clear 1000000
    for {set g 1} {$g < $finv_p} {incr g 2} {
        set clear [expr {min($clear, abs($x - $g * $inv_p_pitch))}]
    }
    set score [expr {min($clear, 68) * 1000 - abs($f - $finv_n / 2)}]
    if {$score > $best} {set best $score; set jumper $x}
}
if {$best < 68000 - 1000} {error "n inverter input jumper too close to the p drains"}
mcon_at $jumper [track 4]
rect metal1 [expr {$jumper - 14}] [track 4] [expr {$jumper + 14}] [track 2]
channel_via $jumper IN1
set x [expr {int(($inv(n,second) + $finv_n / 2 + 0.5) * $inv_n_pitch)}]
mcon_at $x [track 4]
channel_via $x IN2

# Role switches and trim logic: p device over n device, nets given as left, gate, right.
set groups [list \
    [list [list switch {IN1 PHI1B VCM} {IN1 PHI1 VCM}]] \
    [list [list switch {OUT1 PHI1B VB} {OUT1 PHI1 VB}] [list switch {VB PHI2B OUT2} {VB PHI2 OUT2}]] \
    [list [list switch {VCM PHI2B IN2} {VCM PHI2 IN2}]]]
for {set k 0} {$k < $bits} {incr k} {
    lappend groups [list \
        [list logic [list TPB$k TP$k VDDA] [list TPB$k TP$k VSS]] \
        [list logic [list VDDA TN$k TNB$k] [list VSS TN$k TNB$k]]]
    lappend groups [list \
        [list logic [list GP$k TPB$k VB] [list GP$k TP$k VB]] \
        [list logic [list VB TNB$k GN$k] [list VB TN$k GN$k]]]
    lappend groups [list [list logic [list GP$k TP$k VDDA] [list GN$k TNB$k VSS]]]
}

# Stubs keep one via pad and one space from the gate pad, and abutted devices share a strip.
set strip_offset [expr {-$geo($logic(p),x0)}]
set stub_offset [expr {max($strip_offset, 71)}]
set abut_pitch [expr {2 * $strip_offset + 68}]
set group_pitch [expr {2 * $stub_offset + 68}]
set half_width [expr {$strip_offset + 29}]

set x [expr {max($invp_right, $invn_right) + 54 + $half_width + 10}]
set logic_left [expr {$x - $half_width}]
set placed {}
foreach group $groups {
    foreach member $group {
        lappend placed [concat $x $member]
        set x [expr {$x + $abut_pitch}]
    }
    set x [expr {$x - $abut_pitch + $group_pitch}]
}
set last_center [lindex $placed end 0]
set logic_right [expr {$last_center + $half_width}]
set vb_exit [expr {$last_center + 100}]

# one source or drain terminal; strips are the diffusion contacts it joins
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

set count [llength $placed]
for {set i 0} {$i < $count} {incr i} {
    lassign [lindex $placed $i] c kind pnets nnets
    set pcell [set ${kind}(p)]
    set ncell [set ${kind}(n)]
    place $pcell [expr {$c - $strip_offset}] $pbot($pcell)
    place $ncell [expr {$c - $strip_offset}] $nbot($ncell)
    set ptop [expr {$pbot($pcell) + $geo($pcell,y1) - $geo($pcell,y0)}]
    set ntop [expr {$nbot($ncell) + $geo($ncell,y1) - $geo($ncell,y0)}]

    gate $c $logic_p_pc [lindex $pnets 1]
    gate $c $logic_n_pc [lindex $nnets 1]

    # left strip, unless the previous device already drew the shared one
    set previous [expr {$i > 0 ? [lindex $placed [expr {$i - 1}] 0] : -1000000}]
    if {$c - $previous > $abut_pitch} {
        set xl [expr {$c - $stub_offset}]
        set strip [expr {$c - $strip_offset}]
        terminal p $xl [list $strip] [lindex $pnets 0] $pbot($pcell) $ptop
        terminal n $xl [list $strip] [lindex $nnets 0] $nbot($ncell) $ntop
    }

    # right strip, shared with the next device when they abut
    set next [expr {$i + 1 < $count ? [lindex $placed [expr {$i + 1}] 0] : 1000000}]
    set strip [expr {$c + $strip_offset}]
    if {$next - $c == $abut_pitch} {
        lassign [lindex $placed [expr {$i + 1}]] nc nkind npnets nnnets
        if {[lindex $pnets 2] ne [lindex $npnets 0] || [lindex $nnets 2] ne [lindex $nnnets 0]} {
            error "abutted devices at $c do not share a net"
        }
        set xr [expr {($c + $next) / 2}]
        set strips [list $strip [expr {$next - $strip_offset}]]
        rect pdiff [expr {$c + $half_width}] $pbot($pcell) [expr {$next - $half_width}] $ptop
        rect ndiff [expr {$c + $half_width}] $nbot($ncell) [expr {$next - $half_width}] $ntop
    } else {
        set xr [expr {$c + $stub_offset}]
        set strips [list $strip]
    }
    terminal p $xr $strips [lindex $pnets 2] $pbot($pcell) $ptop
    terminal n $xr $strips [lindex $nnets 2] $nbot($ncell) $ntop
}
