# =============================================================================
# sdm_tg.tcl          transmission-gate switch, row cell 2.4 um wide
# =============================================================================

# Start from an empty cell: load would read back the previous build.
file delete -force sdm_tg.mag
load sdm_tg -force
snap internal

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
    lappend ::port_lines [format "%s %s %.3f %.3f %.3f %.3f" \
        $name $layer $x1 $y1 $x2 $y2]
}

set port_lines {}

# -----------------------------------------------------------------------------
# Floor plan
# -----------------------------------------------------------------------------
# NMOS on the vss side, PMOS on the vdd side, both single fingers on the cell
# axis, so that each device has a on its left strip and b on its right and
# the two join on met1 without crossing. a leaves through the bottom edge
# and b through the top edge on met2 columns; the gates leave on short met2
# stubs on the axis. Rails and taps run the full width for abutment.

set width       2.4
set height      23.4
set axis        1.2
set nmos_y      5.085
set pmos_y      15.18
set well_bottom 8.6

# -----------------------------------------------------------------------------
# Devices
# -----------------------------------------------------------------------------
# The generator puts the instance's bounding box at the box corner; the
# offsets below bring the diffusion centre onto the axis.

box [expr {$axis - 0.365}]um [expr {$nmos_y - 3.285}]um \
    [expr {$axis - 0.365}]um [expr {$nmos_y - 3.285}]um
magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt mn \
    w 6 l 0.15 nf 1 guard 0 topc 0 botc 1

box [expr {$axis - 0.645}]um [expr {$pmos_y - 6.49}]um \
    [expr {$axis - 0.645}]um [expr {$pmos_y - 6.49}]um
magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt mp \
    w 12 l 0.35 nf 1 guard 0 topc 1 botc 0

# -----------------------------------------------------------------------------
# Rails, taps and well
# -----------------------------------------------------------------------------

rect metal1  0    0     $width 1.5
rect psd     0    0.4   $width 1.1
rect psc     0.2  0.665 2.2    0.835
rect li      0.1  0.6   2.3    0.9
rect mcon    0.2  0.665 2.2    0.835

rect nwell   0    $well_bottom $width $height
rect metal1  0    21.9  $width $height
rect nsd     0.18 22.3  2.22   23.0
rect nsc     0.3  22.565 2.1    22.735
rect li      0.1  22.5  2.3    22.8
rect mcon    0.3  22.565 2.1    22.735

# -----------------------------------------------------------------------------
# Source and drain
# -----------------------------------------------------------------------------
# The left strips of both devices join on met1 in the gap between them and
# make a; the right strips make b.

rect metal1  0.30 8.1   1.095  9.15
rect via1    0.30 8.5   0.56   8.76
rect metal2  0.30 0     0.56   8.82

rect metal1  1.305 8.1  2.10   9.15
rect via1    1.84  8.5  2.10   8.76
rect metal2  1.84  8.44 2.10   $height

# -----------------------------------------------------------------------------
# Gates
# -----------------------------------------------------------------------------

rect metal1  1.0  1.84  1.4    2.10
rect via1    1.07 1.84  1.33   2.10
rect metal2  1.07 0     1.33   2.16

rect metal1  1.0  21.19 1.4    21.45
rect via1    1.07 21.19 1.33   21.45
rect metal2  1.07 21.13 1.33   $height

# -----------------------------------------------------------------------------
# Ports
# -----------------------------------------------------------------------------

pin a    metal2 0.30 0     0.56   0.6
pin b    metal2 1.84 22.8  2.10   $height
pin on   metal2 1.07 0     1.33   0.6
pin onb  metal2 1.07 22.8  1.33   $height
pin vdd  metal1 0    21.9  $width $height
pin vss  metal1 0    0     $width 1.5

select top cell
drc check
drc catchup
puts "sdm_tg drc count: [drc list count total]"

writeall force
gds write sdm_tg.gds

set ports [open sdm_tg.ports w]
foreach line $port_lines {puts $ports $line}
puts $ports [format "bbox 0.000 0.000 %.3f %.3f" $width $height]
close $ports

quit -noprompt
