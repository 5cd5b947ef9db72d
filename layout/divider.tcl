# ---------------------------------------------------------------------------
# divider.tcl   Drawn feedback divider, Magic batch script
# ---------------------------------------------------------------------------

drc off
file mkdir build/layout/divider
source layout/draw.tcl
cd build/layout/divider
file delete -force ../divider.gds {*}[glob -nocomplain *.mag]

# ---- Drawing helpers ----

proc clear {layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    erase $layer
}

# ---- Device cells ----

# Every string unit and dummy is one serpentine of eight legs, as in the
# schematic, so that the extraction holds one resistor a unit.
set cell [magic::gencell_makecell sg13g2::rhigh w 2 l 52.8 nx 8 snake 1 guard 0 bar 0]
cellname rename $cell divider_rhigh
close_serpentine divider_rhigh

# MIM units: w is the size along x, l along y
set topSide    25.8
set bottomSide 22.0
set cell [magic::gencell_makecell sg13g2::cap_cmim w $topSide l $topSide]
cellname rename $cell divider_cmim_top
set cell [magic::gencell_makecell sg13g2::cap_cmim w $bottomSide l $topSide]
cellname rename $cell divider_cmim_bottom

load divider -force
select top cell
edit
box values 0 0 0 0

# ---- Resistor row ----

# Xtop sits in the middle of the four bottom units, so a linear gradient
# along the row leaves the ratio alone. Neighbouring units keep the pitch
# of the legs inside a unit.
#   unit    left   right
set row {
    dummy   VSS    VSS
    Xbot1   b1     b0
    Xbot0   b0     VFB
    Xtop    VFB    VOUT
    Xbot2   b1     b2
    Xbot3   b2     VSS
    dummy   VSS    VSS
}
set legPitch 2.48
set pitch    [expr {8 * $legPitch}]
set halfUnit 9.68
set firstLeg -8.68
set bottomY  -26.525
set bodyY    26.715

set heads {}
set position 0
foreach {name left right} $row {
    set x [expr {$halfUnit + $position * $pitch}]
    box values 0 0 0 0
    getcell divider_rhigh child 0 0 parent [snap $x]um 0um
    identify R$position
    lappend heads [list $left [expr {$x + $firstLeg}]] [list $right [expr {$x - $firstLeg}]]
    incr position
}
set rowRight [expr {$position * $pitch - 0.48}]

# Neighbouring heads of one net are joined along the row.
set previous {}
foreach head $heads {
    lassign $head net x
    if {[llength $previous] && [lindex $previous 0] eq $net && $x - [lindex $previous 1] < 3.0} {
        rect metal2 [lindex $previous 1] [expr {$bottomY - 0.185}] $x [expr {$bottomY + 0.185}]
    }
    set previous $head
}

# ---- Substrate ring ----

# The ring keeps 2 um from the resistor poly, so that its pSD stays apart
# from the resistors' implant.
set ringX1 -2.3
set ringX2 [expr {$rowRight + 2.3}]
set ringY1 [expr {-$bodyY - 2.3}]
set ringY2 [expr {$bodyY + 2.3}]
foreach {x1 y1 x2 y2} [list \
        $ringX1 $ringY1 $ringX2 $ringY1 \
        $ringX1 $ringY2 $ringX2 $ringY2 \
        $ringX1 $ringY1 $ringX1 $ringY2 \
        $ringX2 $ringY1 $ringX2 $ringY2] {
    rect psd [expr {$x1 - 0.3}] [expr {$y1 - 0.3}] [expr {$x2 + 0.3}] [expr {$y2 + 0.3}]
    rect metal1 [expr {$x1 - 0.2}] [expr {$y1 - 0.2}] [expr {$x2 + 0.2}] [expr {$y2 + 0.2}]
    if {$x1 == $x2} {
        rect psc [expr {$x1 - 0.08}] [expr {$y1 + 0.6}] [expr {$x1 + 0.08}] [expr {$y2 - 0.6}]
    } else {
        rect psc [expr {$x1 + 0.6}] [expr {$y1 - 0.08}] [expr {$x2 - 0.6}] [expr {$y1 + 0.08}]
    }
}

# ---- Channel ----

# Metal3 VSS covers the channel between the row and the capacitors. The
# string's own nets cross it on Metal4 above, VFB runs under it on Metal2.
set channelTop    [expr {$ringY1 + 2.0}]
set channelBottom [expr {$ringY1 - 12.6}]
set jumperY       [expr {$ringY1 - 2.5}]
set outputY       [expr {$ringY1 - 6.0}]
rect metal3 $ringX1 $channelBottom $ringX2 $channelTop

proc drop {x yTop yBottom} {
    rect metal2 [expr {$x - 0.3}] $yBottom [expr {$x + 0.3}] $yTop
}

# Opening in the plane where a net climbs through it
proc window {x y} {
    clear metal3 [expr {$x - 0.7}] [expr {$y - 0.7}] [expr {$x + 0.7}] [expr {$y + 0.7}]
}

# Drops from the ends of the string and the dummies
set jumper   {}
set junction {}
foreach head $heads {
    lassign $head net x
    switch $net {
        VSS {
            drop $x $bottomY [expr {$channelTop - 1.0}]
            stack via2 $x [expr {$channelTop - 0.7}]
        }
        b1 {
            drop $x $bottomY [expr {$jumperY - 0.3}]
            window $x $jumperY
            stack {via2 via3} $x $jumperY
            lappend jumper $x
        }
        VOUT {
            drop $x $bottomY [expr {$outputY - 0.3}]
            window $x $outputY
            stack {metal5 metal6} $x $outputY 1.2
            stack via5 $x $outputY 0.8
            stack {via2 via3 via4} $x $outputY 0.3
            set outputX $x
        }
        VFB { lappend junction $x }
    }
}
set feedbackX [expr {([lindex $junction 0] + [lindex $junction 1]) / 2}]
rect metal4 [expr {[lindex $jumper 0] - 0.3}] [expr {$jumperY - 0.3}] [expr {[lindex $jumper 1] + 0.3}] [expr {$jumperY + 0.3}]

# Ring to the channel plane, clear of the other nets' drops
set busy [concat $jumper $outputX [expr {$feedbackX - 1.3}] $feedbackX [expr {$feedbackX + 1.3}]]
for {set x 4.0} {$x < $ringX2 - 2.0} {set x [expr {$x + 6.0}]} {
    set free 1
    foreach other $busy { if {abs($x - $other) < 1.2} { set free 0 } }
    if {$free} { stack {via1 via2} $x $ringY1 }
}

# ---- Compensation capacitors ----

# The four top units and the trimmed bottom unit share one Metal5 sheet,
# which is their bottom plate and VFB. Xcbot is drawn with VSS on its top
# plate, so VFB lies under VOUT and VSS plates everywhere.
set mimTop    [expr {$ringY1 - 15.8}]
set mimBottom [expr {$mimTop - $topSide}]
set mimY      [expr {($mimTop + $mimBottom) / 2}]
set slot      27.8
for {set index 0} {$index < 4} {incr index} {
    box values 0 0 0 0
    getcell divider_cmim_top child 0 0 parent [snap [expr {$index * $slot + $topSide / 2}]]um [snap $mimY]um
    identify Ctop$index
}
set bottomX [expr {4 * $slot + $bottomSide / 2}]
box values 0 0 0 0
getcell divider_cmim_bottom child 0 0 parent [snap $bottomX]um [snap $mimY]um
identify Cbot

set mimRight [expr {4 * $slot + $bottomSide}]
set sheetX1  -0.8
set sheetX2  [expr {$mimRight + 0.8}]
set sheetY1  [expr {$mimBottom - 0.8}]
set sheetY2  [expr {$mimTop + 2.6}]
rect metal5 $sheetX1 $sheetY1 $sheetX2 $sheetY2

# Top plates of the four top units joined on TopMetal1
rect metal6 0.2 [expr {$mimBottom + 0.2}] [expr {3 * $slot + $topSide - 0.2}] [expr {$mimTop - 0.2}]

# VOUT from the channel pad down to the top plates
rect metal6 [expr {$outputX - 1.2}] [expr {$mimTop - 1.0}] [expr {$outputX + 1.2}] $outputY

# ---- VFB ----

# From the junction of Xbot0 and Xtop straight down to the sheet, under
# the channel plane, with VSS Metal2 on both sides and Metal1 below.
set feedbackY [expr {$mimTop + 1.3}]
drop $feedbackX $bottomY [expr {$feedbackY - 0.3}]
foreach side {-1 1} {
    set x [expr {$feedbackX + $side * 1.3}]
    rect metal2 [expr {$x - 0.2}] [expr {$channelBottom + 0.2}] [expr {$x + 0.2}] [expr {$ringY1 + 0.2}]
    stack via1 $x $ringY1
    stack via2 $x [expr {$channelTop - 0.7}]
    stack via2 $x [expr {$channelBottom + 0.5}]
}
rect metal1 [expr {$feedbackX - 0.6}] [expr {$feedbackY - 0.6}] [expr {$feedbackX + 0.6}] $ringY1

# ---- VFB shield ----

# Metal5 VSS ring beside the sheet, Metal4 VSS under it and TopMetal2 VSS
# over it. VFB leaves on a Metal5 tab through a gap in the ring, at the
# bottom edge. The planes are split along the middle of the MIM row so that
# none is wider than 30 um.
set shieldX1 [expr {$sheetX1 - 2.2}]
set shieldX2 [expr {$sheetX2 + 2.2}]
set shieldY1 [expr {$sheetY1 - 2.2}]
set shieldY2 [expr {$sheetY2 + 2.2}]
set edgeY    [expr {$shieldY1 - 2.2}]
rect metal5 $shieldX1 $shieldY1 $shieldX2 [expr {$shieldY1 + 1.2}]
rect metal5 $shieldX1 [expr {$shieldY2 - 1.2}] $shieldX2 $shieldY2
rect metal5 $shieldX1 $shieldY1 [expr {$shieldX1 + 1.2}] $shieldY2
rect metal5 [expr {$shieldX2 - 1.2}] $shieldY1 $shieldX2 $shieldY2
clear metal5 [expr {$feedbackX - 1.5}] $shieldY1 [expr {$feedbackX + 1.5}] $sheetY1
rect metal5 [expr {$feedbackX - 0.5}] $edgeY [expr {$feedbackX + 0.5}] $sheetY1

foreach {y1 y2} [list $edgeY [expr {$mimY - 0.3}] [expr {$mimY + 0.3}] $shieldY2] {
    rect metal4 $shieldX1 $y1 $shieldX2 $y2
}
clear metal4 [expr {$feedbackX - 0.9}] [expr {$feedbackY - 0.9}] [expr {$feedbackX + 0.9}] [expr {$feedbackY + 0.9}]
stack {via2 via3 via4} $feedbackX $feedbackY 0.3

# Channel plane to the Metal4 plane, Metal4 plane to the ring
for {set x [expr {$shieldX1 + 0.6}]} {$x < $shieldX2} {set x [expr {$x + 4.0}]} {
    stack {via3 via4} $x [expr {$shieldY2 - 0.6}]
    if {abs($x - $feedbackX) > 2.5} { stack via4 $x [expr {$shieldY1 + 0.6}] }
}
for {set y [expr {$shieldY1 + 0.6}]} {$y < $shieldY2} {set y [expr {$y + 4.0}]} {
    if {abs($y - $mimY) < 1.0} { continue }
    stack via4 [expr {$shieldX1 + 0.6}] $y
    stack via4 [expr {$shieldX2 - 0.6}] $y
}

# Xcbot's top plate to the ring on TopMetal1
set plateRight [expr {$mimRight - 0.2}]
rect metal6 [expr {$plateRight - 1.0}] [expr {$mimY - 3.0}] [expr {$shieldX2 + 0.6}] [expr {$mimY + 3.0}]
foreach y [list [expr {$mimY + 1.6}] [expr {$mimY - 1.6}]] {
    stack metal5 [expr {$shieldX2 - 0.6}] $y 1.2
    stack via5 [expr {$shieldX2 - 0.6}] $y 0.8
}

# TopMetal2 over the capacitors, on Xcbot's top plate and the ring corners.
# Its two halves run the whole row side by side, so they keep the 5 um
# space that TopMetal2 wider than 5 um needs over a run longer than 50 um.
foreach {y1 y2} [list $edgeY [expr {$mimY - 2.5}] [expr {$mimY + 2.5}] [expr {$shieldY2 + 1.0}]] {
    rect metal7 [expr {$shieldX1 - 1.0}] $y1 [expr {$shieldX2 + 1.0}] $y2
}
foreach y [list [expr {$mimY - 7.0}] [expr {$mimY + 7.0}]] {
    stack via6 $bottomX $y 1.0
}
foreach x [list [expr {$shieldX1 + 0.6}] [expr {$shieldX2 - 0.6}]] {
    foreach y [list [expr {$shieldY1 + 0.6}] [expr {$shieldY2 - 0.6}]] {
        stack {metal5 metal6} $x $y 1.2
        stack via5 $x $y 0.8
        stack via6 $x $y 0.95
    }
}

# ---- Ports ----

set ports {VOUT VFB VSS}
foreach {net layer x y} [list \
        VOUT metal6 $outputX $outputY \
        VFB  metal5 $feedbackX [expr {$edgeY + 0.5}] \
        VSS  metal7 [expr {$shieldX1 + 4.0}] [expr {$shieldY2 - 2.0}]] {
    stack $layer $x $y 0.2
    label $net c $layer
    port make [expr {[lsearch $ports $net] + 1}]
}

# ---- Output ----

select top cell
save divider
gds write ../divider.gds

# Magic writes rhigh without nSD and EXTBlock. Both are added over the pSD
# of the resistors, which the DRC deck requires to equal nSD, and in each
# cell that holds it, because Magic's GDS reader finds rhigh only where the
# resistor's own cell has them.
set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
exec $python -c {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
psd = layout.layer(14, 0)
body = layout.layer(128, 0)
for cell in layout.each_cell():
    resistors = db.Region(cell.begin_shapes_rec(psd)).interacting(db.Region(cell.begin_shapes_rec(body)))
    implant = db.Region(cell.shapes(psd)).interacting(resistors)
    for layer in (7, 111):
        cell.shapes(layout.layer(layer, 0)).insert(implant)
layout.write(sys.argv[1])
} ../divider.gds
quit -noprompt
