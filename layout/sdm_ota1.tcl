# =============================================================================
# sdm_ota1.tcl          layout of the first-integrator OTA
# =============================================================================

# Start from an empty cell: load would read back the previous build.
file delete -force sdm_ota1.mag
load sdm_ota1 -force
snap internal
drc off

# -----------------------------------------------------------------------------
# Floor plan
# -----------------------------------------------------------------------------
# Six finger rows between a vss rail at the bottom and a vdd rail at the top:
# tail mirror, input pair, sinks, cascodes, shunt sources and the load mirror.
# Inside a row every net has its own met2 track across the fingers; tracks
# reach met1 columns in the side channels, the p half on the left and the
# n half on the right. Gates gather on poly buses above or below a row, with a
# contact pad at the row end. Diodes and dummies tie gate to diffusion in li.

set core_left   3.4
set core_width  30.25
set cell_width  37.45
set cell_height 36.35
set axis        [expr {$core_left + $core_width / 2}]

set rail_height 1.6
set vdd_rail    34.75

# Column centres in the side channels, counted from the cell edge.
set columns(l,vss)   0
set columns(l,vdd)   1
set columns(l,tail)  2
set columns(l,vcasn) 2
set columns(l,mp)    3
set columns(l,outp)  4
set columns(l,sinkp) 5
set columns(r,vss)   0
set columns(r,vdd)   1
set columns(r,tail)  2
set columns(r,sinkr) 2
set columns(r,mn)    3
set columns(r,outn)  4
set columns(r,sinkn) 5
set columns(r,vbref) 6

# -----------------------------------------------------------------------------
# Drawing helpers
# -----------------------------------------------------------------------------

proc snap5 {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [snap5 $x1]um [snap5 $y1]um [snap5 $x2]um [snap5 $y2]um
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    global ports
    box [snap5 $x1]um [snap5 $y1]um [snap5 $x2]um [snap5 $y2]um
    paint $layer
    label $name c $layer
    port make
    lappend ports [list $name $layer [snap5 $x1] [snap5 $y1] [snap5 $x2] [snap5 $y2]]
}

proc column_x {side net} {
    global columns cell_width
    set offset [expr {0.33 + 0.4 * $columns($side,$net)}]
    if {$side eq "l"} {return $offset}
    return [expr {$cell_width - $offset}]
}

proc via1 {x y} {
    rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
}

# A via on a side column; the column is drawn once all its vias are known.
proc column_via {side net y} {
    global column_span
    via1 [column_x $side $net] $y
    lappend column_span($side,$net) $y
}

# -----------------------------------------------------------------------------
# Finger islands
# -----------------------------------------------------------------------------
# tokens alternate diffusion nets and gates, "d g d g ... d". A gate is
# {net bus tie side}: bus t or b joins the poly bus above or below the row,
# tie t or b ties the gate in li to the diffusion on its left or right.
# Contacted diffusion is 0.29 um wide; every strip carries li, mcon and a
# 0.26 um met1 strip that takes a via1 anywhere along it.

proc island {row x y width length fet tokens} {
    global strips gates row_span
    set diffusion [dict get {nfet ndiff nfetlvt ndiff pfet pdiff pfetlvt pdiff} $fet]
    set contact   ${diffusion}c
    set fingers   [expr {([llength $tokens] - 1) / 2}]
    set right     [expr {$x + ($fingers + 1) * 0.29 + $fingers * $length}]
    set top       [expr {$y + $width}]
    rect $diffusion $x $y $right $top

    set strip_x $x
    for {set i 0} {$i <= $fingers} {incr i} {
        set net [lindex $tokens [expr {2 * $i}]]
        rect $contact [expr {$strip_x + 0.06}] [expr {$y + 0.06}] [expr {$strip_x + 0.23}] [expr {$top - 0.06}]
        rect locali   [expr {$strip_x + 0.06}] [expr {$y - 0.02}] [expr {$strip_x + 0.23}] [expr {$top + 0.02}]
        rect viali    [expr {$strip_x + 0.06}] [expr {$y + 0.06}] [expr {$strip_x + 0.23}] [expr {$top - 0.06}]
        rect metal1   [expr {$strip_x + 0.015}] $y [expr {$strip_x + 0.275}] $top
        lappend strips($row) [list $net [expr {$strip_x + 0.145}] $y $top]
        if {$i == $fingers} break

        lassign [lindex $tokens [expr {2 * $i + 1}]] gate bus tie side
        set gate_left  [expr {$strip_x + 0.29}]
        set gate_right [expr {$gate_left + $length}]
        rect $fet $gate_left $y $gate_right $top
        rect poly $gate_left [expr {$y - 0.15}] $gate_right $y
        rect poly $gate_left $top $gate_right [expr {$top + 0.15}]
        if {$tie ne "-"} {
            set centre [expr {($gate_left + $gate_right) / 2}]
            set near [expr {$side eq "l" ? $strip_x + 0.145 : $gate_right + 0.145}]
            set low  [expr {min($near, $centre) - 0.085}]
            set high [expr {max($near, $centre) + 0.085}]
            if {$tie eq "t"} {
                rect poly     $gate_left $top $gate_right [expr {$top + 0.49}]
                rect polycont [expr {$centre - 0.085}] [expr {$top + 0.24}] [expr {$centre + 0.085}] [expr {$top + 0.41}]
                rect locali   $low [expr {$top + 0.16}] $high [expr {$top + 0.49}]
                rect locali   [expr {$near - 0.085}] $top [expr {$near + 0.085}] [expr {$top + 0.49}]
            } else {
                rect poly     $gate_left [expr {$y - 0.49}] $gate_right $y
                rect polycont [expr {$centre - 0.085}] [expr {$y - 0.41}] [expr {$centre + 0.085}] [expr {$y - 0.24}]
                rect locali   $low [expr {$y - 0.49}] $high [expr {$y - 0.16}]
                rect locali   [expr {$near - 0.085}] [expr {$y - 0.49}] [expr {$near + 0.085}] $y
            }
        }
        lappend gates($row) [list $gate $bus $gate_left $gate_right $y $top]
        set strip_x $gate_right
    }

    if {[info exists row_span($row)]} {
        lassign $row_span($row) left old_right bottom old_top
        set row_span($row) [list $left $right $bottom [expr {max($old_top, $top)}]]
    } else {
        set row_span($row) [list $x $right $y $top]
    }
    return $right
}

proc island_width {length tokens} {
    set fingers [expr {([llength $tokens] - 1) / 2}]
    return [expr {($fingers + 1) * 0.29 + $fingers * $length}]
}

# A row is a list of {gap width length fet tokens}; it is centred on the axis,
# with trailing um kept free after the last island.
proc finger_row {row y items {trailing 0}} {
    global axis
    set total $trailing
    foreach item $items {
        lassign $item gap width length fet tokens
        set total [expr {$total + $gap + [island_width $length $tokens]}]
    }
    set x [snap5 [expr {$axis - $total / 2}]]
    set lefts {}
    foreach item $items {
        lassign $item gap width length fet tokens
        set x [expr {$x + $gap}]
        lappend lefts $x
        set x [island $row $x $y $width $length $fet $tokens]
    }
    return $lefts
}

# -----------------------------------------------------------------------------
# Row wiring
# -----------------------------------------------------------------------------

# Poly bus 0.70 um off the row, joining every gate that asks for it, with a
# poly-li-met1-met2 pad offset um past the row end (no pad for side -).
proc poly_bus {row bus pad_side {offset 0.6}} {
    global gates row_span
    lassign $row_span($row) row_left row_right row_bottom row_top
    if {$bus eq "t"} {
        set low [expr {$row_top + 0.70}]
    } else {
        set low [expr {$row_bottom - 1.03}]
    }
    set high   [expr {$low + 0.33}]
    set centre [expr {$low + 0.165}]
    set pad_x  [expr {$pad_side eq "l" ? $row_left - $offset : $row_right + $offset}]
    set left   [expr {$pad_side eq "-" ? $row_right : $pad_x - 0.165}]
    set right  [expr {$pad_side eq "-" ? $row_left : $pad_x + 0.165}]
    foreach gate $gates($row) {
        lassign $gate net gate_bus gate_left gate_right bottom top
        if {$gate_bus ne $bus} continue
        if {$bus eq "t"} {
            rect poly $gate_left $top $gate_right $high
        } else {
            rect poly $gate_left $low $gate_right $bottom
        }
        set left  [expr {min($left, $gate_left)}]
        set right [expr {max($right, $gate_right)}]
    }
    rect poly     $left $low $right $high
    if {$pad_side eq "-"} return
    rect polycont [expr {$pad_x - 0.085}] [expr {$centre - 0.085}] [expr {$pad_x + 0.085}] [expr {$centre + 0.085}]
    rect locali   [expr {$pad_x - 0.165}] $low [expr {$pad_x + 0.165}] $high
    rect viali    [expr {$pad_x - 0.085}] [expr {$centre - 0.085}] [expr {$pad_x + 0.085}] [expr {$centre + 0.085}]
    rect metal1   [expr {$pad_x - 0.16}] [expr {$centre - 0.16}] [expr {$pad_x + 0.16}] [expr {$centre + 0.16}]
    via1 $pad_x $centre
    return [list $pad_x $centre]
}

# Met2 track at height y over every strip of net, out to its side columns.
proc track {row net y sides} {
    global strips
    set xs {}
    foreach strip $strips($row) {
        lassign $strip strip_net x bottom top
        if {$strip_net ne $net} continue
        via1 $x $y
        rect metal1 [expr {$x - 0.13}] [expr {min($bottom, $y - 0.16)}] \
                    [expr {$x + 0.13}] [expr {max($top, $y + 0.16)}]
        lappend xs $x
    }
    set left  [expr {[tcl::mathfunc::min {*}$xs] - 0.16}]
    set right [expr {[tcl::mathfunc::max {*}$xs] + 0.16}]
    set ::track_x($row,$net) [lindex $xs 0]
    foreach side $sides {
        set x [column_x $side $net]
        if {$side eq "l"} {set left [expr {$x - 0.16}]} else {set right [expr {$x + 0.16}]}
        column_via $side $net $y
    }
    rect metal2 $left [expr {$y - 0.13}] $right [expr {$y + 0.13}]
}

# Met1 from every strip of net straight to height y (a rail).
proc strips_to_metal {row net y} {
    global strips
    foreach strip $strips($row) {
        lassign $strip strip_net x bottom top
        if {$strip_net ne $net} continue
        rect metal1 [expr {$x - 0.13}] [expr {min($bottom, $y)}] [expr {$x + 0.13}] [expr {max($top, $y)}]
    }
}

# Li from every strip of net straight to height y (a tap strip).
proc strips_to_li {row net y} {
    global strips
    foreach strip $strips($row) {
        lassign $strip strip_net x bottom top
        if {$strip_net ne $net} continue
        rect locali [expr {$x - 0.085}] [expr {min($bottom, $y)}] [expr {$x + 0.085}] [expr {max($top, $y)}]
    }
}

# Met2 from a gate pad to its side column.
proc pad_to_column {pad side net} {
    lassign $pad x y
    set column [column_x $side $net]
    rect metal2 [expr {min($x, $column) - 0.16}] [expr {$y - 0.13}] [expr {max($x, $column) + 0.16}] [expr {$y + 0.13}]
    column_via $side $net $y
}

# Met2 port from x out to the cell edge on side.
proc port_stub {name x y side} {
    global cell_width
    if {$side eq "l"} {
        pin $name metal2 0 [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    } else {
        pin $name metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] $cell_width [expr {$y + 0.13}]
    }
}

# Horizontal tap strip, under a rail (net -) or in li out to the net's columns.
proc tap_strip {kind left right y net} {
    global core_left core_width
    set contact [dict get {psd psc nsd nsc} $kind]
    rect $kind    $left [expr {$y - 0.145}] $right [expr {$y + 0.145}]
    rect $contact [expr {$left + 0.12}] [expr {$y - 0.085}] [expr {$right - 0.12}] [expr {$y + 0.085}]
    rect locali   [expr {$left + 0.04}] [expr {$y - 0.085}] [expr {$right - 0.04}] [expr {$y + 0.085}]
    if {$net eq "-"} {
        rect viali [expr {$left + 0.12}] [expr {$y - 0.085}] [expr {$right - 0.12}] [expr {$y + 0.085}]
    } else {
        foreach side {l r} {
            set x [column_x $side $net]
            rect locali [expr {min($x, $left) - 0.085}] [expr {$y - 0.085}] [expr {max($x, $right) + 0.085}] [expr {$y + 0.085}]
            rect viali  [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
            lappend ::column_span($side,$net) $y
        }
    }
}

# Vertical n-tap beside a clamp, in its own well, tied in li to the strip at
# strip_x.
proc well_tap {x y height strip_x} {
    rect nsd    $x $y [expr {$x + 0.29}] [expr {$y + $height}]
    rect nsc    [expr {$x + 0.06}] [expr {$y + 0.12}] [expr {$x + 0.23}] [expr {$y + $height - 0.12}]
    rect locali [expr {$x + 0.06}] [expr {$y + 0.04}] [expr {$x + 0.23}] [expr {$y + $height - 0.04}]
    set middle [expr {$y + $height / 2}]
    rect locali [expr {min($x, $strip_x) + 0.06}] [expr {$middle - 0.15}] \
                [expr {max($x, $strip_x) + 0.23}] [expr {$middle + 0.15}]
}

# -----------------------------------------------------------------------------
# Tail mirror: Mtail 6 x 4/2 around Mbn 1 x 4/2
# -----------------------------------------------------------------------------
# Mbn is a lone finger, so it sits in its own island at the centre. ibn enters
# on met2 at the drain and the tie to the gate is local: bias current through
# the poly bus would drop about 10 mV along it and skew the tail fingers.

set dummy_n_b  {vss - b l}
set tail_gate  {ibn t - -}
set row_y(tail) 1.9

finger_row tail $row_y(tail) [list \
    [list 0    4 2 nfet [list vss $dummy_n_b vss $tail_gate tail $tail_gate vss $tail_gate tail]] \
    [list 0.27 4 2 nfet [list vss {ibn t t r} ibn]] \
    [list 0.27 4 2 nfet [list tail $tail_gate vss $tail_gate tail $tail_gate vss {vss - b r} vss]]]

poly_bus tail t -
strips_to_metal tail vss 1.0
track tail tail 3.9 {l r}
track tail ibn  4.3 {}

# -----------------------------------------------------------------------------
# Input pair: M1 (A) and M2 (B), 4 x 7.5/2 each, fingers AABBBBAA
# -----------------------------------------------------------------------------
# The pair shares tail diffusion, so the dummies sit in islands of their own
# and reach vss through the tap strip above the row.

set A {inp b - -}
set B {inn t - -}
set row_y(pair) 8.3

finger_row pair $row_y(pair) [list \
    [list 0    7.5 2 nfet [list vss {vss - t l} vss]] \
    [list 0.27 7.5 2 nfet [list tail $A mp $A tail $B mn $B tail $B mn $B tail $A mp $A tail]] \
    [list 0.27 7.5 2 nfet [list vss {vss - t r} vss]]]

set pad(inp) [poly_bus pair b l]
set pad(inn) [poly_bus pair t r]
track pair tail 9.0   {l r}
track pair mp   11.85 {l}
track pair mn   12.25 {r}
strips_to_li pair vss 17.175

tap_strip psd $core_left [expr {$core_left + $core_width}] 17.175 vss

# -----------------------------------------------------------------------------
# Sinks: M7p (P) and M7n (N), 4 x 2/1 each, PPNNNNPP, and the replica Mr7
# -----------------------------------------------------------------------------

set P {cmfb b - -}
set N {cmfb b - -}
set row_y(sink) 18.6

finger_row sink $row_y(sink) [list \
    [list 0    2 1 nfet [list vss {vss - t l} vss $P sinkp $P vss $N sinkn $N vss \
                              $N sinkn $N vss $P sinkp $P vss {vss - t r} vss]] \
    [list 0.27 2 1 nfet [list vss {vbref t - -} sinkr]]]

set pad(cmfb)   [poly_bus sink b l]
set pad(vbref)  [poly_bus sink t r]
pad_to_column $pad(vbref) r vbref
track sink vss   18.76 {l r}
track sink sinkp 19.16 {l}
track sink sinkn 19.56 {r}
track sink sinkr 19.96 {r}

# -----------------------------------------------------------------------------
# Cascodes: M9p and M9n, 4 x 2/0.5 lvt each, PP NNNN PP, replica Mr9, and Mcd
# -----------------------------------------------------------------------------
# Mcd is a standard-Vt diode at the left end; its island sits 0.85 um from
# the nearest lvt gate, more than the 0.415 um that lvtn.3b asks.

set C {vcasn b - -}
set dummy_lvt {vss - t l}
set row_y(cascode) 23.0

finger_row cascode $row_y(cascode) [list \
    [list 0    0.42 3   nfet    [list vcasn {vcasn b t l} vss]] \
    [list 0.27 2    0.5 nfetlvt [list vss $dummy_lvt vss]] \
    [list 0.27 2    0.5 nfetlvt [list sinkp $C outp $C sinkp]] \
    [list 0.27 2    0.5 nfetlvt [list sinkn $C outn $C sinkn $C outn $C sinkn]] \
    [list 0.27 2    0.5 nfetlvt [list sinkp $C outp $C sinkp]] \
    [list 0.27 2    0.5 nfetlvt [list vss $dummy_lvt vss]] \
    [list 0.27 2    0.5 nfetlvt [list sinkr $C vbref]]]

set pad(vcasn) [poly_bus cascode b l]
pad_to_column $pad(vcasn) l vcasn
track cascode sinkp 23.16 {l}
track cascode sinkn 23.56 {r}
track cascode sinkr 23.96 {r}
track cascode outp  24.36 {l}
track cascode outn  24.76 {r}
track cascode vbref 25.16 {r}
strips_to_li cascode vss 25.945

tap_strip psd $core_left [expr {$core_left + $core_width}] 25.945 vss

# -----------------------------------------------------------------------------
# Cascode bias Mcs, shunt sources Mshp, Mbp, Mshn (L = 3), clamps at the ends
# -----------------------------------------------------------------------------
# The clamps Mclp and Mcln have their bodies on mp and mn, so each sits in a
# well of its own, 1.34 um clear of the main well, with an n-tap on its strip.
# As in the tail mirror, ibp reaches the Mbp drain on met2, not through poly.

set I {ibp t - -}
set dummy_p_b {vdd - b l}
set row_y(shunt) 26.9

set lefts [finger_row shunt $row_y(shunt) [list \
    [list 0.56 1   0.5 pfetlvt [list mp $I vss]] \
    [list 1.7  0.5 3   pfet    [list vcasn $I vdd]] \
    [list 0.27 2.2 3   pfet    [list vdd $dummy_p_b vdd $I mp]] \
    [list 0.27 2   3   pfet    [list ibp {ibp t t l} vdd]] \
    [list 0.27 2.2 3   pfet    [list mn $I vdd {vdd - b r} vdd]] \
    [list 1.7  1   0.5 pfetlvt [list vss $I mn]]] 0.56]

set clamp_left  [lindex $lefts 0]
set clamp_right [lindex $lefts 5]
well_tap [expr {$clamp_left - 0.56}] $row_y(shunt) 1 $clamp_left
well_tap [expr {$clamp_right + 1.35}] $row_y(shunt) 1 [expr {$clamp_right + 0.79}]
rect nwell [expr {$clamp_left - 0.74}] [expr {$row_y(shunt) - 0.18}] \
           [expr {$clamp_left + 1.26}] [expr {$row_y(shunt) + 1.18}]
rect nwell [expr {$clamp_right - 0.18}] [expr {$row_y(shunt) - 0.18}] \
           [expr {$clamp_right + 1.82}] [expr {$row_y(shunt) + 1.18}]
set shunt_well_left  [expr {[lindex $lefts 1] - 0.18}]
set shunt_well_right [expr {$clamp_right - 1.7 + 0.18}]

poly_bus shunt t -
track shunt vdd   27.06 {l r}
track shunt mp    27.46 {l}
track shunt mn    27.86 {r}
track shunt vcasn 28.26 {l}
track shunt vss   28.66 {l r}
track shunt ibp   29.06 {}

# -----------------------------------------------------------------------------
# Load mirror: M5 8 fingers each side, M3 4 + 4 inside, Mrp/Mrn at the centre
# -----------------------------------------------------------------------------
# M5 fingers are drawn 2.065 um (16.52 um in all, 0.12 % over the schematic)
# and the replica fingers match them; M3 keeps 1.875 um fingers.

set P {mp t - -}
set N {mn b - -}
set row_y(load) 31.5

finger_row load $row_y(load) [list \
    [list 0    2.065 0.7 pfet [list vdd {vdd - t l} vdd $P outp $P vdd $N outn $N vdd \
                                   $N outn $N vdd $P outp $P vdd]] \
    [list 0.27 1.875 0.7 pfet [list vdd $P mp $P vdd $N mn $N vdd]] \
    [list 0.27 2.065 0.7 pfet [list vdd $P vbref $N vdd]] \
    [list 0.27 1.875 0.7 pfet [list vdd $N mn $N vdd $P mp $P vdd]] \
    [list 0.27 2.065 0.7 pfet [list vdd $P outp $P vdd $N outn $N vdd \
                                   $N outn $N vdd $P outp $P vdd {vdd - t r} vdd]]]

set pad(mp) [poly_bus load t l]
set pad(mn) [poly_bus load b r]
pad_to_column $pad(mp) l mp
pad_to_column $pad(mn) r mn
track load mp    31.66 {l}
track load mn    32.06 {r}
track load outp  32.46 {l}
track load outn  32.86 {r}
track load vbref 33.26 {r}
strips_to_metal load vdd [expr {$vdd_rail + 0.5}]

# -----------------------------------------------------------------------------
# Rails, taps and wells
# -----------------------------------------------------------------------------

lassign $row_span(load) load_left load_right
rect metal1 0 0 $cell_width $rail_height
rect metal1 0 $vdd_rail $cell_width $cell_height
tap_strip psd $core_left [expr {$core_left + $core_width}] 0.8 -
tap_strip nsd $load_left $load_right 35.55 -
rect nwell [expr {$load_left - 0.18}] [expr {$row_y(load) - 0.18}] [expr {$load_right + 0.18}] 35.9
rect nwell $shunt_well_left [expr {$row_y(shunt) - 0.18}] $shunt_well_right 35.9

# -----------------------------------------------------------------------------
# Ports
# -----------------------------------------------------------------------------
# Schematic order, so that port make numbers them as the subcircuit does.

set ports {}
port_stub inp  [lindex $pad(inp) 0] [lindex $pad(inp) 1] l
port_stub inn  [lindex $pad(inn) 0] [lindex $pad(inn) 1] r
column_via l outp 25.95
port_stub outp [column_x l outp] 25.95 l
column_via r outn 25.95
port_stub outn [column_x r outn] 25.95 r
port_stub cmfb [lindex $pad(cmfb) 0] [lindex $pad(cmfb) 1] l
column_via r vbref 29.6
port_stub vbref [column_x r vbref] 29.6 r
port_stub ibn  $track_x(tail,ibn) 4.3 l
port_stub ibp  $track_x(shunt,ibp) 29.06 r
pin vdd metal1 0 $vdd_rail $cell_width $cell_height
pin vss metal1 0 0 $cell_width $rail_height

# -----------------------------------------------------------------------------
# Side columns
# -----------------------------------------------------------------------------

foreach key [array names column_span] {
    lassign [split $key ,] side net
    set low  [expr {[tcl::mathfunc::min {*}$column_span($key)] - 0.16}]
    set high [expr {[tcl::mathfunc::max {*}$column_span($key)] + 0.16}]
    if {$net eq "vss"} {set low 0.8}
    if {$net eq "vdd"} {set high [expr {$vdd_rail + 0.5}]}
    set x [column_x $side $net]
    rect metal1 [expr {$x - 0.13}] $low [expr {$x + 0.13}] $high
}

# -----------------------------------------------------------------------------
# Check and write
# -----------------------------------------------------------------------------

select top cell
drc on
drc style drc(full)
drc check
drc catchup
puts "sdm_ota1 drc errors: [drc list count total]"

save sdm_ota1
gds write sdm_ota1.gds

set file [open sdm_ota1.ports w]
foreach port $ports {
    puts $file [join $port " "]
}
puts $file "bbox 0 0 $cell_width $cell_height"
close $file

quit -noprompt
