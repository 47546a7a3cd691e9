# =============================================================================
# sdm_int1.tcl          first integrator: capacitors, switches, OTA and CMFB
# =============================================================================

# Start from an empty cell: load would read back the previous build.
file delete -force sdm_int1.mag
load sdm_int1 -force
snap internal

# -----------------------------------------------------------------------------
# Drawing helpers
# -----------------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    set left   [expr {min($x1, $x2)}]
    set right  [expr {max($x1, $x2)}]
    set bottom [expr {min($y1, $y2)}]
    set top    [expr {max($y1, $y2)}]
    box ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

proc tag {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
    lappend ::port_lines [format "%s %s %.3f %.3f %.3f %.3f" \
        $name $layer $x1 $y1 $x2 $y2]
}

# via1 on a 0.26 um met2 column crossing a 0.4 um met1 line at y
proc via_m1 {x1 x2 y} {
    rect via1 $x1 [expr {$y + 0.07}] $x2 [expr {$y + 0.33}]
}

# via2 on a 0.26 um met2 column crossing a 0.5 um met3 track at y
proc via_m3 {x1 x2 y} {
    set xc [expr {($x1 + $x2) / 2.0}]
    set yc [expr {$y + 0.25}]
    rect metal2 [expr {$xc - 0.185}] [expr {$yc - 0.185}] \
                [expr {$xc + 0.185}] [expr {$yc + 0.185}]
    rect via2   [expr {$xc - 0.14}]  [expr {$yc - 0.14}] \
                [expr {$xc + 0.14}]  [expr {$yc + 0.14}]
}

# via3 from a 0.8 um met4 line at x onto a 0.5 um met3 track at y
proc via_m4 {x y} {
    rect via3 [expr {$x + 0.1}] [expr {$y + 0.05}] \
              [expr {$x + 0.7}] [expr {$y + 0.45}]
}

# via stack between metal levels lo and hi (1 to 4), centred on x y
proc stack {x y lo hi} {
    set pad   {0 0.2 0.2 0.25 0.2}
    set cut   {0 0.13 0.14 0.16}
    set via   {0 via1 via2 via3}
    set metal {0 metal1 metal2 metal3 metal4}
    for {set level $lo} {$level <= $hi} {incr level} {
        set half [lindex $pad $level]
        rect [lindex $metal $level] [expr {$x - $half}] [expr {$y - $half}] \
            [expr {$x + $half}] [expr {$y + $half}]
        if {$level < $hi} {
            set half [lindex $cut $level]
            rect [lindex $via $level] [expr {$x - $half}] \
                [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        }
    }
}

# the same over an area, for the supplies
proc stack_area {x1 y1 x2 y2 lo hi} {
    set metal {0 metal1 metal2 metal3 metal4}
    set via   {0 via1 via2 via3}
    for {set level $lo} {$level <= $hi} {incr level} {
        rect [lindex $metal $level] $x1 $y1 $x2 $y2
        if {$level < $hi} {
            rect [lindex $via $level] [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] \
                [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
        }
    }
}

proc read_ports {file} {
    set result {}
    set handle [open $file]
    foreach line [split [read $handle] "\n"] {
        if {[llength $line] == 6} {
            dict set result [lindex $line 0] [lrange $line 1 end]
        } elseif {[lindex $line 0] eq "bbox"} {
            dict set result bbox [lrange $line 1 end]
        }
    }
    close $handle
    return $result
}

proc place {cell name x y {mirror 0}} {
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cell
    identify $name
    if {$mirror} {sideways}
}

set port_lines {}

# -----------------------------------------------------------------------------
# Floor plan
# -----------------------------------------------------------------------------
# From the bottom: the capacitor array, the lower channel (summing nodes
# next to the array, on-phases next to the switches), the switch row, the
# upper channel (off-phases, then signal tracks) and the resonator
# capacitors. met3 runs along the channels, met4 across them, met2 drops
# from the switches.

set x0          4.0
set y0          2.0
set unit_w      24.06
set unit_h      22.6
set pitch_x     30.06
set pitch_y     25.6
set array_top   [expr {$y0 + 3 * $pitch_y + $unit_h}]
set array_right [expr {$x0 + 4 * $pitch_x + $unit_w}]
set row_width   [expr {20 * 2.4}]
set row_left    [expr {$x0 + ($array_right - $x0 - $row_width) / 2.0}]
set row_bottom  [expr {$array_top + 15.6}]
set row_top     [expr {$row_bottom + 23.4}]
set edge        0.5

# met3 tracks, lower channel
set track(sump)   [expr {$array_top + 2.0}]
set track(sumn)   [expr {$array_top + 3.1}]
set track(vcm)    [expr {$array_top + 4.2}]
set track(bs)     [expr {$array_top + 5.3}]
set track(x2p)    [expr {$array_top + 6.4}]
set track(x2n)    [expr {$array_top + 7.5}]

# met1 on-phases, lower channel
set phase_names_on  {ph1 ph1d ph2 ph2d dacp dacn rst}
set phase_names_off {ph1b ph1db ph2b ph2db dacpb dacnb rstb}
set k 0
foreach name $phase_names_on {
    set phase($name) [expr {$array_top + 9.0 + 0.9 * $k}]
    incr k
}
set k 0
foreach name $phase_names_off {
    set phase($name) [expr {$row_top + 0.8 + 0.9 * $k}]
    incr k
}

# met3 tracks, upper channel
set k 0
foreach name {outp outn vrefp vrefn inp inn ts tg bg} {
    set track($name) [expr {$row_top + 7.5 + 1.1 * $k}]
    incr k
}
set res_y [expr {$row_top + 18.0}]

# -----------------------------------------------------------------------------
# Capacitor array
# -----------------------------------------------------------------------------
# Five by four units: the six live ones in the middle two rows, each p unit
# point-symmetric to its n twin about the array centre, and a ring of
# dummies. A live unit reaches its gap with a met4 stub from the top plate
# and a met3 stub from the bottom plate; the met4 lines in the gaps carry
# both plates out of the array. Units wired to their right-hand gap are
# mirrored so that the kit's bottom-plate strip faces away from the stubs.

box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 unit w 22.2 l 22.2
set unit_cell [lindex [cellname list children sdm_int1] 0]
select cell unit
delete

proc unit_centre {col row} {
    global x0 y0 pitch_x pitch_y
    list [expr {$x0 + $col * $pitch_x + 12.03}] \
         [expr {$y0 + $row * $pitch_y + 11.3}]
}

proc gap_left {gap} {
    global x0 pitch_x unit_w
    expr {$x0 + $gap * $pitch_x + $unit_w}
}

# name col row side gap top_net top_slot bottom_net bottom_slot
set live_units {
    xci2n 1 2 left  0 sump 1 outn 2
    xci1p 1 1 left  0 sumn 3 outp 4
    xcsp  2 1 left  1 tsp  1 bsp  2
    xcsn  2 2 right 2 tsn  1 bsn  2
    xci2p 3 2 right 3 sumn 1 outp 2
    xci1n 3 1 right 3 sump 3 outn 4
}

# met4 line x (left edge, 0.8 um wide) for a slot of a gap
proc slot_x {gap side slot} {
    set left [gap_left $gap]
    if {$side eq "left"} {
        set offset [lindex {0 4.6 3.2 1.8 0.6} $slot]
    } else {
        set offset [lindex {0 0.6 2.0 3.4 4.6} $slot]
    }
    expr {$left + $offset}
}

# where each array line ends
set line_end(sump) $track(sump)
set line_end(sumn) $track(sumn)
set line_end(bsp)  $track(bs)
set line_end(bsn)  $track(bs)
set line_end(tsp)  $track(ts)
set line_end(tsn)  $track(ts)
set line_end(outp) $track(outp)
set line_end(outn) $track(outn)

foreach {name col row side gap top_net top_slot bottom_net bottom_slot} \
        $live_units {
    lassign [unit_centre $col $row] cx cy
    place $unit_cell $name [expr {$cx - 12.03}] [expr {$cy - 11.3}] \
        [expr {$side eq "right"}]

    set top_x    [slot_x $gap $side $top_slot]
    set bottom_x [slot_x $gap $side $bottom_slot]
    if {$side eq "left"} {
        rect metal4 $top_x    [expr {$cy + 3}] [expr {$cx - 11.5}] \
            [expr {$cy + 5}]
        rect metal3 $bottom_x [expr {$cy - 5}] [expr {$cx - 11.9}] \
            [expr {$cy - 3}]
    } else {
        rect metal4 [expr {$cx + 11.5}] [expr {$cy + 3}] \
            [expr {$top_x + 0.8}] [expr {$cy + 5}]
        rect metal3 [expr {$cx + 11.9}] [expr {$cy - 5}] \
            [expr {$bottom_x + 0.8}] [expr {$cy - 3}]
    }
    rect via3 [expr {$bottom_x + 0.1}] [expr {$cy - 4.9}] \
              [expr {$bottom_x + 0.7}] [expr {$cy - 3.1}]

    set top_end [expr {$line_end($top_net) + 0.5}]
    rect metal4 $top_x [expr {$cy + 3}] [expr {$top_x + 0.8}] $top_end
    via_m4 $top_x $line_end($top_net)
    set bottom_end [expr {$line_end($bottom_net) + 0.5}]
    rect metal4 $bottom_x [expr {$cy - 5}] [expr {$bottom_x + 0.8}] \
        $bottom_end
    via_m4 $bottom_x $line_end($bottom_net)

    set line_x($top_net,$gap)    $top_x
    set line_x($bottom_net,$gap) $bottom_x
}

# Dummies: both plates shorted by a met4 bridge to the bottom-plate strip,
# and tied to a met2 vss grid underneath through via2 beside the capm edge.
# The right-hand column is mirrored to keep its capm 1.34 um clear of the
# met3 stubs in the last gap.
proc dummy_side {col} {expr {$col == 4 ? -1 : 1}}

set dummy_index 0
for {set col 0} {$col < 5} {incr col} {
    for {set row 0} {$row < 4} {incr row} {
        if {$col >= 1 && $col <= 3 && ($row == 1 || $row == 2)} continue
        lassign [unit_centre $col $row] cx cy
        set s [dummy_side $col]
        place $unit_cell xdummy$dummy_index [expr {$cx - 12.03}] \
            [expr {$cy - 11.3}] [expr {$s < 0}]
        rect metal4 [expr {$cx + $s * 10.0}] [expr {$cy - 1.0}] \
                    [expr {$cx + $s * 11.7}] [expr {$cy + 1.0}]
        rect via2   [expr {$cx + $s * 10.65}] [expr {$cy + 2.0}] \
                    [expr {$cx + $s * 11.15}] [expr {$cy + 4.0}]
        incr dummy_index
    }
}

set grid_bottom [expr {$y0 + 0.5}]
set grid_top    [expr {$array_top + 1.3}]
for {set col 0} {$col < 5} {incr col} {
    lassign [unit_centre $col 0] cx cy
    set s [dummy_side $col]
    rect metal2 [expr {$cx + $s * 10.5}] $grid_bottom \
        [expr {$cx + $s * 11.3}] $grid_top
}
rect metal2 1.5 [expr {$array_top + 0.5}] [expr {$array_right - 0.4}] \
    $grid_top
rect metal2 1.5 [expr {$array_top + 0.5}] 2.3 [expr {$row_bottom + 1.3}]
rect via1   1.6 [expr {$row_bottom + 0.4}] 2.2 [expr {$row_bottom + 1.1}]

# -----------------------------------------------------------------------------
# Resonator capacitors
# -----------------------------------------------------------------------------
# Above the upper channel at either end of the switch row; met4 lines come
# down from the top plate and from the bottom-plate strip to their tracks.

box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 cres w 3.02 l 3.02
foreach child [cellname list children sdm_int1] {
    if {$child ne $unit_cell} {set res_cell $child}
}
select cell cres
delete

set res_cx(p) [expr {$row_left - 4.15}]
set res_cx(n) [expr {$row_left + $row_width + 4.15}]
set res_cy    [expr {$res_y + 1.71}]
foreach side {p n} {
    set cx $res_cx($side)
    set mirror [expr {$side eq "n"}]
    place $res_cell xcg$side [expr {$cx - 2.44}] $res_y $mirror
    if {$mirror} {
        set top_x    [expr {$cx + 0.7}]
        set bottom_x [expr {$cx - 2.42}]
    } else {
        set top_x    [expr {$cx - 1.5}]
        set bottom_x [expr {$cx + 1.94}]
    }
    rect metal4 $top_x $track(tg) [expr {$top_x + 0.8}] [expr {$res_cy - 0.5}]
    via_m4 $top_x $track(tg)
    rect metal4 $bottom_x $track(bg) [expr {$bottom_x + 0.48}] \
        [expr {$res_cy - 1.0}]
    rect via3 [expr {$bottom_x + 0.08}] [expr {$track(bg) + 0.05}] \
              [expr {$bottom_x + 0.40}] [expr {$track(bg) + 0.45}]
    set line_x(tg$side) $top_x
    set line_x(bg$side) $bottom_x
}

# -----------------------------------------------------------------------------
# Switch row
# -----------------------------------------------------------------------------
# p side on the left, n side mirrored on the right. a (and the NMOS gate)
# leaves downwards to the lower channel, b (and the PMOS gate) upwards to
# the upper one. The summing nodes always sit on a, next to the array.

# name a b on onb
set switches {
    xg4p vcm  bgp   ph2d ph2db
    xg3p x2n  bgp   ph1d ph1db
    xg1p vcm  tgp   ph1  ph1b
    xg2p sumn tgp   ph2  ph2b
    xs5p bsp  vrefn dacn dacnb
    xs4p bsp  vrefp dacp dacpb
    xs3p bsp  inp   ph1d ph1db
    xs1p vcm  tsp   ph1  ph1b
    xs2p sumn tsp   ph2  ph2b
    xrp  sumn outp  rst  rstb
    xrn  sump outn  rst  rstb
    xs2n sump tsn   ph2  ph2b
    xs1n vcm  tsn   ph1  ph1b
    xs3n bsn  inn   ph1d ph1db
    xs4n bsn  vrefn dacp dacpb
    xs5n bsn  vrefp dacn dacnb
    xg2n sump tgn   ph2  ph2b
    xg1n vcm  tgn   ph1  ph1b
    xg3n x2p  bgn   ph1d ph1db
    xg4n vcm  bgn   ph2d ph2db
}

# tracks shared by a p segment on the left and an n segment on the right
foreach net {bsp bsn}         {set track_of($net) bs}
foreach net {tsp tsn}         {set track_of($net) ts}
foreach net {tgp tgn}         {set track_of($net) tg}
foreach net {bgp bgn}         {set track_of($net) bg}
foreach net {sump sumn vcm x2p x2n outp outn vrefp vrefn inp inn} {
    set track_of($net) $net
}

proc reach {net x1 x2} {
    global span
    if {[info exists span($net)]} {
        lassign $span($net) a b
        set span($net) [list [expr {min($a, $x1)}] [expr {max($b, $x2)}]]
    } else {
        set span($net) [list $x1 $x2]
    }
}

set index 0
foreach {name a b on onb} $switches {
    set x [expr {$row_left + 2.4 * $index}]
    set mirror [expr {$index >= 10}]
    place sdm_tg $name $x $row_bottom $mirror
    if {$mirror} {
        set a_x [expr {$x + 1.84}]
        set b_x [expr {$x + 0.30}]
    } else {
        set a_x [expr {$x + 0.30}]
        set b_x [expr {$x + 1.84}]
    }
    set gate_x [expr {$x + 1.07}]

    set y $track($track_of($a))
    rect metal2 $a_x $y [expr {$a_x + 0.26}] [expr {$row_bottom + 0.6}]
    via_m3 $a_x [expr {$a_x + 0.26}] $y
    reach $a [expr {$a_x - 0.2}] [expr {$a_x + 0.46}]

    set y $track($track_of($b))
    rect metal2 $b_x [expr {$row_top - 0.6}] [expr {$b_x + 0.26}] \
        [expr {$y + 0.5}]
    via_m3 $b_x [expr {$b_x + 0.26}] $y
    reach $b [expr {$b_x - 0.2}] [expr {$b_x + 0.46}]

    set y $phase($on)
    rect metal2 $gate_x $y [expr {$gate_x + 0.26}] [expr {$row_bottom + 0.6}]
    via_m1 $gate_x [expr {$gate_x + 0.26}] $y
    reach $on [expr {$gate_x - 0.2}] [expr {$gate_x + 0.46}]

    set y $phase($onb)
    rect metal2 $gate_x [expr {$row_top - 0.6}] [expr {$gate_x + 0.26}] \
        [expr {$y + 0.4}]
    via_m1 $gate_x [expr {$gate_x + 0.26}] $y
    reach $onb [expr {$gate_x - 0.2}] [expr {$gate_x + 0.46}]

    incr index
}
set row_right [expr {$row_left + 2.4 * $index}]

# -----------------------------------------------------------------------------
# OTA and CMFB
# -----------------------------------------------------------------------------
# Both sit right of the array, below the channels, CMFB under the OTA. Every
# pin leaves its block's edge on its own metal, climbs a via stack to a met4
# line beside the block, and that line lands on its track, phase line or
# rail. The phase lines climb on the far side, beyond the end of the sumn
# track, so that no phase crosses a summing node.

set block_x   159.0
foreach file {sdm_ota1.ports sdm_cmfb.ports sdm_ota1.mag sdm_cmfb.mag} {
    if {![file exists $file]} {error "$file is missing: build the blocks first"}
}

set line_pitch 1.6
set k 0
foreach net {outp vcm cmfb sump ibn} {
    set riser($net) [expr {$array_right + 1.7 + $line_pitch * $k}]
    incr k
}

# layer and absolute y range of a block's pin
proc pin_of {ports origin_y net} {
    lassign [dict get $ports $net] layer x1 y1 x2 y2
    list $layer [expr {$origin_y + $y1}] [expr {$origin_y + $y2}]
}

# stub from the block's left or right edge to the riser of net
proc stub {ports origin_y pin net side} {
    global block_x riser
    lassign [pin_of $ports $origin_y $pin] layer y1 y2
    set width [lindex [dict get $ports bbox] 2]
    set x $riser($net)
    if {$side eq "left"} {
        rect $layer $x $y1 [expr {$block_x + 0.2}] $y2
    } else {
        rect $layer [expr {$block_x + $width - 0.2}] $y1 \
            [expr {$x + 0.8}] $y2
    }
    set level [expr {$layer eq "metal1" ? 1 : 2}]
    set yc [expr {($y1 + $y2) / 2.0}]
    stack [expr {$x + 0.4}] $yc $level 4
    return $yc
}

# riser from the lowest pin up to a track or phase line
proc riser_up {net target y_from} {
    global riser track phase track_of
    set x $riser($net)
    if {[info exists phase($target)]} {
        set y $phase($target)
        rect metal4 $x [expr {$y_from - 0.2}] [expr {$x + 0.8}] \
            [expr {$y + 0.4}]
        stack [expr {$x + 0.4}] [expr {$y + 0.2}] 1 4
    } else {
        set y $track($track_of($target))
        rect metal4 $x [expr {$y_from - 0.2}] [expr {$x + 0.8}] \
            [expr {$y + 0.5}]
        via_m4 $x $y
    }
    reach $target [expr {$x - 0.1}] [expr {$x + 0.9}]
}

set ota    [read_ports sdm_ota1.ports]
set cmfb   [read_ports sdm_cmfb.ports]
set ota_y  [expr {$array_top - 3.0 - [lindex [dict get $ota bbox] 3]}]
set cmfb_y [expr {$ota_y - 6.0 - [lindex [dict get $cmfb bbox] 3]}]
place sdm_ota1 xota  $block_x $ota_y
place sdm_cmfb xcmfb $block_x $cmfb_y

set ota_w  [lindex [dict get $ota bbox] 2]
set cmfb_w [lindex [dict get $cmfb bbox] 2]
set right_x [expr {$block_x + max($ota_w, $cmfb_w) + 1.6}]
set k 0
foreach net {sumn outn vbref ibp rst ph2 ph1 ph1b ph2b rstb} {
    set riser($net) [expr {$right_x + $line_pitch * $k}]
    incr k
}
set vss_x [expr {$right_x + $line_pitch * $k}]
set vdd_x [expr {$vss_x + 2.6}]
set right_edge [expr {$vdd_x + 2.5}]

# left of the blocks
riser_up vcm vcm [stub $cmfb $cmfb_y vcm vcm left]
set y [stub $cmfb $cmfb_y outp outp left]
stub $ota $ota_y outp outp left
riser_up outp outp $y
riser_up sump sump [stub $ota $ota_y inp sump left]

# cmfb: from the CMFB's bottom edge round to the OTA's left edge
lassign [dict get $cmfb cmfb] layer x1 y1 x2 y2
set turn_y [expr {$cmfb_y - 1.5}]
set xc [expr {$block_x + ($x1 + $x2) / 2.0}]
rect $layer [expr {$block_x + $x1}] [expr {$turn_y - 0.2}] \
    [expr {$block_x + $x2}] [expr {$cmfb_y + 0.2}]
stack $xc $turn_y 2 3
set x $riser(cmfb)
rect metal3 $x [expr {$turn_y - 0.25}] $xc [expr {$turn_y + 0.25}]
stack [expr {$x + 0.4}] $turn_y 3 4
set y [stub $ota $ota_y cmfb cmfb left]
rect metal4 $x [expr {$turn_y - 0.2}] [expr {$x + 0.8}] [expr {$y + 0.2}]

# bias inputs run down to the bottom edge
set y [stub $ota $ota_y ibn ibn left]
set x $riser(ibn)
rect metal4 $x 0 [expr {$x + 0.8}] [expr {$y + 0.2}]
stack [expr {$x + 0.4}] 0.7 2 4
rect metal2 $x 0 [expr {$x + 0.8}] 1.0
tag ibn metal2 $x 0 [expr {$x + 0.8}] 1.0

# right of the blocks
riser_up sumn sumn [stub $ota $ota_y inn sumn right]
set y [stub $cmfb $cmfb_y outn outn right]
stub $ota $ota_y outn outn right
riser_up outn outn $y

set y1 [stub $cmfb $cmfb_y vbref vbref right]
set y2 [stub $ota $ota_y vbref vbref right]
set x $riser(vbref)
rect metal4 $x [expr {$y1 - 0.2}] [expr {$x + 0.8}] [expr {$y2 + 0.2}]

foreach net {rst ph2 ph1 ph1b ph2b rstb} {
    riser_up $net $net [stub $cmfb $cmfb_y $net $net right]
}

set y [stub $ota $ota_y ibp ibp right]
set x $riser(ibp)
rect metal4 $x 0 [expr {$x + 0.8}] [expr {$y + 0.2}]
stack [expr {$x + 0.4}] 0.7 2 4
rect metal2 $x 0 [expr {$x + 0.8}] 1.0
tag ibp metal2 $x 0 [expr {$x + 0.8}] 1.0

# supplies: block rails out to two wide met4 lines, up to the row rails
foreach {net x} [list vss $vss_x vdd $vdd_x] {
    set low 1e9
    foreach {ports origin_y} [list $ota $ota_y $cmfb $cmfb_y] {
        lassign [pin_of $ports $origin_y $net] layer y1 y2
        set width [lindex [dict get $ports bbox] 2]
        rect metal1 [expr {$block_x + $width - 0.2}] $y1 \
            [expr {$x + 2.0}] $y2
        stack_area $x $y1 [expr {$x + 2.0}] $y2 1 4
        set low [expr {min($low, $y1)}]
    }
    if {$net eq "vss"} {
        set y1 $row_bottom
    } else {
        set y1 [expr {$row_top - 1.5}]
    }
    set y2 [expr {$y1 + 1.5}]
    rect metal1 $row_right $y1 [expr {$x + 2.0}] $y2
    stack_area $x $y1 [expr {$x + 2.0}] $y2 1 4
    rect metal4 $x $low [expr {$x + 2.0}] $y2
}

foreach net {outp outn} {reach $net $right_edge $right_edge}

# -----------------------------------------------------------------------------
# Tracks
# -----------------------------------------------------------------------------

foreach key [array names line_x] {
    lassign [split $key ,] net gap
    reach $net [expr {$line_x($key) - 0.1}] [expr {$line_x($key) + 0.9}]
}

# ports reached from the left edge
foreach net {vcm x2p x2n vrefp vrefn inp inn} {
    reach $net $edge $edge
}
foreach net [concat $phase_names_on $phase_names_off] {
    reach $net $edge $edge
}

foreach net [array names span] {
    lassign $span($net) x1 x2
    if {[info exists phase($net)]} {
        rect metal1 $x1 $phase($net) $x2 [expr {$phase($net) + 0.4}]
    } else {
        set y $track($track_of($net))
        rect metal3 $x1 $y $x2 [expr {$y + 0.5}]
    }
}

# rails
rect metal1 $edge $row_bottom $row_left [expr {$row_bottom + 1.5}]
rect metal1 $edge [expr {$row_top - 1.5}] $row_left $row_top

# -----------------------------------------------------------------------------
# Ports
# -----------------------------------------------------------------------------

foreach net {vcm x2p x2n vrefp vrefn inp inn} {
    set y $track($track_of($net))
    tag $net metal3 $edge $y [expr {$edge + 2.0}] [expr {$y + 0.5}]
}
foreach net [concat $phase_names_on $phase_names_off] {
    tag $net metal1 $edge $phase($net) [expr {$edge + 2.0}] \
        [expr {$phase($net) + 0.4}]
}
foreach net {outp outn} {
    set x2 [lindex $span($net) 1]
    set y  $track($net)
    tag $net metal3 [expr {$x2 - 2.0}] $y $x2 [expr {$y + 0.5}]
}
tag vss metal1 $edge $row_bottom [expr {$edge + 2.0}] \
    [expr {$row_bottom + 1.5}]
tag vdd metal1 $edge [expr {$row_top - 1.5}] [expr {$edge + 2.0}] $row_top

# -----------------------------------------------------------------------------
# Output
# -----------------------------------------------------------------------------

select top cell
set bbox [box values]
drc check
drc catchup
puts "sdm_int1 drc count: [drc list count total]"

# Save only this cell and its capacitor units: the blocks belong to their
# own scripts.
writeall force sdm_int1 $unit_cell $res_cell
gds write sdm_int1.gds

set ports [open sdm_int1.ports w]
foreach line $port_lines {puts $ports $line}
puts $ports "bbox [lmap v $bbox {format %.3f [expr {$v * 0.005}]}]"
close $ports

quit -noprompt
