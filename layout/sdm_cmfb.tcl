# =============================================================================
# sdm_cmfb.tcl          switched-capacitor CMFB, mirrored p and n halves
# =============================================================================

# Start from an empty cell: load would read back the previous build.
file delete -force sdm_cmfb.mag
load sdm_cmfb -force
snap internal
drc off

# -----------------------------------------------------------------------------
# Drawing helpers
# -----------------------------------------------------------------------------

set width 34.0
set axis  17.0

proc um {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc mirror {x} {
    global width
    return [expr {$width - $x}]
}

# shape and its n-half image
proc pair {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [mirror $x2] $y1 [mirror $x1] $y2
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] \
        [expr {$x + $half}] [expr {$y + $half}]
}

# contacts with landing pads
proc mcon_at {x y} {
    square mcon $x $y 0.085
}

proc via1_at {x y} {
    square metal1 $x $y 0.16
    square metal2 $x $y 0.16
    square via1   $x $y 0.13
}

proc via2_at {x y} {
    square metal2 $x $y 0.185
    square metal3 $x $y 0.165
    square via2   $x $y 0.14
}

proc via3_at {x y} {
    square metal3 $x $y 0.19
    square metal4 $x $y 0.19
    square via3   $x $y 0.16
}

# The generator places a new device by its bounding box; each copy is
# placed by its origin instead, so that the mirrored copies land exactly.
proc device_cell {device args} {
    box 0 0 0 0
    magic::gencell sky130::$device scratch {*}$args
    set def [instance list celldef scratch]
    select cell scratch
    delete
    select clear
    return $def
}

proc place {def name x y {orient 0}} {
    box 0 0 0 0
    getcell $def $orient child 0 0 parent [um $x] [um $y]
    identify $name
    select clear
}

set port_lines {}
set port_index 0

proc pin {name layer x1 y1 x2 y2} {
    global port_lines port_index
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make [incr port_index]
    set corners [lmap v [list $x1 $y1 $x2 $y2] {
        format %.3f [expr {round($v * 200.0) / 200.0}]
    }]
    lappend port_lines "$name $layer [join $corners]"
}

# -----------------------------------------------------------------------------
# Floor plan
# -----------------------------------------------------------------------------
# From the bottom: the MIM row (Cbp Cap | Can Cbn), a met1/met2 channel from
# the switch nodes to the plates, the vss rail, NMOS gate lines, NMOS row,
# vcm and vbref on met2, PMOS row, PMOS gate lines and the vdd rail. Each
# switch is an NMOS under a PMOS in one column, joined by two met1 straps.

set cap_y        4.83
set plate_top    9.26
set island_y     10.7
set track_botp   11.26
set track_outp   11.86
set track_topp   12.46
set vss_rail     {12.9 14.4}
set nmos_bottom  16.75
set bridge       {17.35 17.75}
set node_y       17.55
set vcm_y        18.56
set vbref_y      19.16
set well_bottom  18.2
set pmos_top     20.54
set vdd_rail     {22.95 24.45}
set height       24.45

set gate_line {
    rst   14.85
    ph2   15.45
    ph1   16.05
    ph1b  21.30
    ph2b  21.90
    rstb  22.50
}

# p half; the n half is its mirror image, and MN6/MP6 sit on the axis
# column  x     nmos_w  pmos_w  gate  left   right
set columns {
    5pa   2.6   1.00    2.00    rst   outp   vcm
    5pb   5.0   1.00    2.00    rst   vcm    outp
    3p    7.4   0.42    0.84    ph2   outp   topp
    1p    9.8   0.42    0.84    ph1   topp   vcm
    2p   12.2   0.42    0.84    ph1   vbref  botp
    4p   14.6   0.42    0.84    ph2   botp   cmfb
}
set centre [list 6 $axis 0.42 0.84 rst cmfb vbref]

foreach {column x nmos_w pmos_w gate left right} [concat $columns $centre] {
    set column_x($column) $x
}

proc left_strap {column} {
    global column_x
    return [expr {$column_x($column) - 0.27}]
}

proc right_strap {column} {
    global column_x
    return [expr {$column_x($column) + 0.27}]
}

proc between {a b} {
    global column_x
    return [expr {($column_x($a) + $column_x($b)) / 2.0}]
}

# -----------------------------------------------------------------------------
# Devices
# -----------------------------------------------------------------------------
# MN5 and MP5 are split over two columns (W 1 + 1 and 2 + 2) so that each
# row keeps one height. With guard 0 and the gate contact on one side, the
# generator shifts the diffusion off the origin by 0.155 um (NMOS) or
# 0.18 um (PMOS).

foreach w {0.42 1.00} {
    set nmos($w) [device_cell sky130_fd_pr__nfet_01v8_lvt \
        w $w l 0.15 nf 1 guard 0 topc 0 botc 1]
}
foreach w {0.84 2.00} {
    set pmos($w) [device_cell sky130_fd_pr__pfet_01v8_lvt \
        w $w l 0.35 nf 1 guard 0 topc 1 botc 0]
}
set mim [device_cell sky130_fd_pr__cap_mim_m3_1 w 7 l 7]

proc switch_column {name x nmos_w pmos_w} {
    global nmos pmos nmos_bottom pmos_top
    place $nmos($nmos_w) MN$name $x \
        [expr {$nmos_bottom + $nmos_w / 2.0 - 0.155}]
    place $pmos($pmos_w) MP$name $x \
        [expr {$pmos_top - $pmos_w / 2.0 + 0.18}]
}

foreach {column x nmos_w pmos_w gate left right} $columns {
    switch_column $column $x $nmos_w $pmos_w
    switch_column [string map {p n} $column] [mirror $x] $nmos_w $pmos_w
}
switch_column 6 $axis 0.42 0.84

# Turned so that the generator's via3 strip on the bottom plate faces away
# from the channel.
place $mim Cbp 4.1           $cap_y 90
place $mim Cap 12.7          $cap_y 90
place $mim Can [mirror 12.7] $cap_y 90
place $mim Cbn [mirror 4.1]  $cap_y 90

# -----------------------------------------------------------------------------
# Rails, taps and well
# -----------------------------------------------------------------------------

rect metal1 0   [lindex $vss_rail 0] $width [lindex $vss_rail 1]
rect psd    0.3 13.15 33.7 13.95
rect psc    0.5 13.3  33.5 13.47
rect li     0.4 13.22 33.6 13.9
rect mcon   0.6 13.6  33.4 13.77

rect nwell  0   $well_bottom $width $height
rect metal1 0   [lindex $vdd_rail 0] $width [lindex $vdd_rail 1]
rect nsd    0.3 23.35 33.7 24.15
rect nsc    0.5 23.5  33.5 23.67
rect li     0.4 23.42 33.6 24.1
rect mcon   0.6 23.8  33.4 23.97

# -----------------------------------------------------------------------------
# Gate lines
# -----------------------------------------------------------------------------
# A gate reaches its line on li, under the lines in between. The
# generator's met1 pad on the gate contact is below the minimum area
# (met1.6), so it is widened to 0.4 um.

foreach {net y} $gate_line {
    rect metal1 0 [expr {$y - 0.15}] $width [expr {$y + 0.15}]
}

proc gate_drop {x net} {
    global gate_line nmos_bottom pmos_top
    set y [dict get $gate_line $net]
    if {[string index $net end] eq "b"} {
        set contact [expr {$pmos_top + 0.235}]
        rect li [expr {$x - 0.085}] $contact [expr {$x + 0.085}] [expr {$y + 0.085}]
        rect metal1 [expr {$x - 0.2}] [expr {$pmos_top + 0.205}] \
            [expr {$x + 0.2}] [expr {$pmos_top + 0.435}]
    } else {
        set contact [expr {$nmos_bottom - 0.19}]
        rect li [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] $contact
        rect metal1 [expr {$x - 0.2}] [expr {$nmos_bottom - 0.39}] \
            [expr {$x + 0.2}] [expr {$nmos_bottom - 0.16}]
    }
    mcon_at $x $y
}

foreach {column x nmos_w pmos_w gate left right} $columns {
    foreach position [list $x [mirror $x]] {
        gate_drop $position $gate
        gate_drop $position ${gate}b
    }
}
gate_drop $axis rst
gate_drop $axis rstb

# -----------------------------------------------------------------------------
# Straps and bridges
# -----------------------------------------------------------------------------

proc straps {x} {
    global nmos_bottom pmos_top
    rect metal1 [expr {$x - 0.435}] $nmos_bottom [expr {$x - 0.105}] $pmos_top
    rect metal1 [expr {$x + 0.105}] $nmos_bottom [expr {$x + 0.435}] $pmos_top
}

foreach {column x nmos_w pmos_w gate left right} $columns {
    straps $x
    straps [mirror $x]
}
straps $axis

# neighbours on one node
set previous_x     {}
set previous_right {}
foreach {column x nmos_w pmos_w gate left right} [concat $columns $centre] {
    if {$left eq $previous_right} {
        set shape [list metal1 [expr {$previous_x + 0.105}] [lindex $bridge 0] \
            [expr {$x - 0.105}] [lindex $bridge 1]]
        if {$column eq "6"} {
            rect {*}$shape
        } else {
            pair {*}$shape
        }
    }
    set previous_x     $x
    set previous_right $right
}

# The centre column's right strap is vbref, so MN4n/MP4n get a stub that
# puts their cmfb contact at the mirror image of the p half's.
rect metal1 [expr {[mirror [between 4p 6]] - 0.2}] [lindex $bridge 0] \
    [expr {[mirror $column_x(4p)] - 0.105}] [lindex $bridge 1]

# -----------------------------------------------------------------------------
# vcm, vbref and outputs
# -----------------------------------------------------------------------------

rect metal2 0 [expr {$vcm_y - 0.16}]   $width [expr {$vcm_y + 0.16}]
rect metal2 0 [expr {$vbref_y - 0.16}] $width [expr {$vbref_y + 0.16}]

foreach x [list [left_strap 5pb] [right_strap 1p]] {
    via1_at $x $vcm_y
    via1_at [mirror $x] $vcm_y
}
via1_at [left_strap 2p] $vbref_y
via1_at [mirror [left_strap 2p]] $vbref_y
via1_at [right_strap 6] $vbref_y

set outp_x [between 5pb 3p]
foreach x [list [left_strap 5pa] $outp_x] {
    via1_at $x $node_y
    via1_at [mirror $x] $node_y
}
pair metal2 0 [expr {$node_y - 0.16}] [expr {$outp_x + 0.16}] [expr {$node_y + 0.16}]

# -----------------------------------------------------------------------------
# Capacitor plates
# -----------------------------------------------------------------------------
# A top plate leaves on a met4 tab to a met3 island with via3 and via2; the
# island keeps 1.34 um from every capm (capm.11). A bottom plate leaves on a
# met3 tab with via2. Each returns the x of its via2.

proc top_contact {x} {
    global island_y plate_top
    pair metal3 $x [expr {$island_y - 0.25}] [expr {$x + 0.9}] [expr {$island_y + 0.25}]
    pair metal4 $x [expr {$plate_top - 0.66}] [expr {$x + 0.4}] [expr {$island_y + 0.25}]
    foreach cx [list [expr {$x + 0.19}] [mirror [expr {$x + 0.19}]]] {
        via3_at $cx $island_y
    }
    set via [expr {$x + 0.71}]
    via2_at $via $island_y
    via2_at [mirror $via] $island_y
    return $via
}

proc bottom_contact {x} {
    global island_y plate_top
    pair metal3 [expr {$x - 0.25}] [expr {$plate_top - 0.26}] \
        [expr {$x + 0.25}] [expr {$island_y + 0.25}]
    via2_at $x $island_y
    via2_at [mirror $x] $island_y
    return $x
}

set cbp_top    [top_contact 6.7]
set cap_top    [top_contact 9.6]
set cbp_bottom [bottom_contact 1.6]
set cap_bottom [bottom_contact [between 4p 6]]

# -----------------------------------------------------------------------------
# Channel
# -----------------------------------------------------------------------------
# Nodes come down on met2 and cross over to their plates on met1 tracks.

proc drop {x y1 y2} {
    rect metal2 [expr {$x - 0.16}] $y1 [expr {$x + 0.16}] $y2
    rect metal2 [expr {[mirror $x] - 0.16}] $y1 [expr {[mirror $x] + 0.16}] $y2
}

proc track {y x1 x2} {
    foreach x [list $x1 $x2] {
        via1_at $x $y
        via1_at [mirror $x] $y
    }
    pair metal1 [expr {$x1 - 0.16}] [expr {$y - 0.16}] \
        [expr {$x2 + 0.16}] [expr {$y + 0.16}]
}

foreach x [list [between 3p 1p] [between 2p 4p] [between 4p 6]] {
    via1_at $x $node_y
    via1_at [mirror $x] $node_y
}

# botp
drop  [between 2p 4p] [expr {$track_botp - 0.16}] $node_y
track $track_botp $cbp_bottom [between 2p 4p]
drop  $cbp_bottom $island_y $track_botp

# outp
drop  $outp_x [expr {$track_outp - 0.16}] $node_y
track $track_outp $outp_x $cap_top
drop  $cap_top $island_y $track_outp

# topp
drop  [between 3p 1p] [expr {$track_topp - 0.16}] $node_y
track $track_topp $cbp_top [between 3p 1p]
drop  $cbp_top $island_y $track_topp

# cmfb, out between Cap and Can to the bottom edge
drop  $cap_bottom $island_y $node_y
rect metal2 [expr {$cap_bottom - 0.16}] [expr {$track_botp - 0.16}] \
    [expr {[mirror $cap_bottom] + 0.16}] [expr {$track_botp + 0.16}]
rect metal2 [expr {$axis - 0.16}] 0 [expr {$axis + 0.16}] [expr {$track_botp + 0.16}]

# -----------------------------------------------------------------------------
# Ports
# -----------------------------------------------------------------------------

set outp_end [expr {$outp_x + 0.16}]
pin outp  metal2 0 [expr {$node_y - 0.16}] $outp_end [expr {$node_y + 0.16}]
pin outn  metal2 [mirror $outp_end] [expr {$node_y - 0.16}] $width [expr {$node_y + 0.16}]
pin cmfb  metal2 [expr {$axis - 0.16}] 0 [expr {$axis + 0.16}] [expr {$track_botp + 0.16}]
pin vcm   metal2 0 [expr {$vcm_y - 0.16}] $width [expr {$vcm_y + 0.16}]
pin vbref metal2 0 [expr {$vbref_y - 0.16}] $width [expr {$vbref_y + 0.16}]
foreach net {ph1 ph1b ph2 ph2b rst rstb} {
    set y [dict get $gate_line $net]
    pin $net metal1 0 [expr {$y - 0.15}] $width [expr {$y + 0.15}]
}
pin vdd   metal1 0 [lindex $vdd_rail 0] $width [lindex $vdd_rail 1]
pin vss   metal1 0 [lindex $vss_rail 0] $width [lindex $vss_rail 1]

# -----------------------------------------------------------------------------
# Check and write
# -----------------------------------------------------------------------------

select top cell
set bbox [lmap v [box values] {expr {$v / 200.0}}]
select clear

drc style drc(full)
drc on
drc check
drc catchup
puts "sdm_cmfb: [drc list count total] Magic DRC errors"
puts "sdm_cmfb: bbox $bbox"

writeall force sdm_cmfb $nmos(0.42) $nmos(1.00) $pmos(0.84) $pmos(2.00) $mim
gds write sdm_cmfb.gds

set ports [open sdm_cmfb.ports w]
foreach line $port_lines {
    puts $ports $line
}
puts $ports "bbox $bbox"
close $ports

quit -noprompt
