# ---------------------------------------------------------------------------
# power.tcl   Drawn power stage, Magic batch script
# ---------------------------------------------------------------------------

drc off
file mkdir build/layout
source layout/draw.tcl
cd build/layout

# A power.mag left from an earlier run would be loaded and drawn over.
file delete -force {*}[glob -nocomplain *.mag]

# ---- Devices ----

# Widths are totals. The stripes of a device alternate between two nets,
# counted from the left.
#   name     type w    l     nf  even     gate     odd
set delay {
    DP11n    n    0.5  1.4   1   p1m      P1       VSS
    DP11p    p    1    1.4   1   p1m      P1       VIN
    DP12n    n    0.5  1.4   1   p1d      p1m      VSS
    DP12p    p    1    1.4   1   p1d      p1m      VIN
    DP1B1n   n    0.5  1.4   1   p1bm     P1B      VSS
    DP1B1p   p    1    1.4   1   p1bm     P1B      VIN
    DP1B2n   n    0.5  1.4   1   p1bd     p1bm     VSS
    DP1B2p   p    1    1.4   1   p1bd     p1bm     VIN
    DP21n    n    0.5  1.4   1   p2m      P2       VSS
    DP21p    p    1    1.4   1   p2m      P2       VIN
    DP22n    n    0.5  1.4   1   p2d      p2m      VSS
    DP22p    p    1    1.4   1   p2d      p2m      VIN
    DP2B1n   n    0.5  1.4   1   p2bm     P2B      VSS
    DP2B1p   p    1    1.4   1   p2bm     P2B      VIN
    DP2B2n   n    0.5  1.4   1   p2bd     p2bm     VSS
    DP2B2p   p    1    1.4   1   p2bd     p2bm     VIN
}

# Unit A. Unit B is the same with the phases exchanged.
set drivers {
    FG1A0na  n    2    0.45  1   g1a_0    P1       fg1a0x
    FG1A0nb  n    2    0.45  1   fg1a0x   p1d      VSS
    FG1A0pa  p    2    0.4   1   g1a_0    P1       VIN
    FG1A0pb  p    2    0.4   1   g1a_0    p1d      VIN
    FG1A1n   n    2    0.45  1   g1a_1    g1a_0    VSS
    FG1A1p   p    4    0.4   1   g1a_1    g1a_0    VIN
    FG1A2n   n    8    0.45  2   VSS      g1a_1    g1a
    FG1A2p   p    16   0.4   2   VIN      g1a_1    g1a
    FG2NA0na n    1    0.45  1   g2na_0   P1B      fg2na0x
    FG2NA0nb n    1    0.45  1   fg2na0x  p1bd     VSS
    FG2NA0pa p    1    0.4   1   g2na_0   P1B      VIN
    FG2NA0pb p    1    0.4   1   g2na_0   p1bd     VIN
    FG2NA1n  n    1.5  0.45  1   g2pa     g2na_0   VSS
    FG2NA1p  p    3    0.4   1   g2pa     g2na_0   VIN
    FG2NA2n  n    1.5  0.45  1   g2na     g2pa     VSS
    FG2NA2p  p    10   0.4   2   VIN      g2pa     g2na
    FG3NA0na n    0.5  0.45  1   g3na_0   P2B      VSS
    FG3NA0nb n    0.5  0.45  1   g3na_0   p2bd     VSS
    FG3NA0pa p    2    0.4   1   g3na_0   P2B      fg3na0x
    FG3NA0pb p    2    0.4   1   fg3na0x  p2bd     VIN
    FG3NA1n  n    1.5  0.45  1   g3pa     g3na_0   VSS
    FG3NA1p  p    3    0.4   1   g3pa     g3na_0   VIN
    FG3NA2n  n    5    0.45  2   VSS      g3pa     g3na
    FG3NA2p  p    10   0.4   2   VIN      g3pa     g3na
    FG4A0na  n    1    0.45  1   g4a_0    P2B      fg4a0x
    FG4A0nb  n    1    0.45  1   fg4a0x   p2bd     VSS
    FG4A0pa  p    1    0.4   1   g4a_0    P2B      VIN
    FG4A0pb  p    1    0.4   1   g4a_0    p2bd     VIN
    FG4A1n   n    1.5  0.45  1   g4a_1    g4a_0    VSS
    FG4A1p   p    3    0.4   1   g4a_1    g4a_0    VIN
    FG4A2n   n    4    0.45  2   VSS      g4a_1    g4a
    FG4A2p   p    12   0.4   2   VIN      g4a_1    g4a
}

set switches {
    S1A      p    110  0.4   10  VIN      g1a      ta
    S2An     n    60   0.45  6   VOUT     g2na     ba
    S2Ap     p    8    0.4   1   ba       g2pa     VOUT
    S3An     n    60   0.45  6   VOUT     g3na     ta
    S3Ap     p    8    0.4   1   ta       g3pa     VOUT
    S4A      n    90   0.45  10  VSS      g4a      ba
}

proc unitB {table} {
    set swap {P1 P2 P2 P1 p1d p2d p2d p1d p1bd p2bd p2bd p1bd a b}
    set result {}
    foreach {name type w l nf even gate odd} $table {
        lappend result [string map {A B} $name] $type $w $l $nf
        foreach net [list $even $gate $odd] {
            lappend result [expr {[regexp {^[A-Z]+$} $net] ? $net : [string map $swap $net]}]
        }
    }
    return $result
}

# Placement, left to right. Each delay stage sits among the driver inputs
# it feeds, so the S2 drivers of one unit share a group with the S3 and S4
# drivers of the other. No switch may sit under the array's link columns
# (x from 440 to 500 um), because the link risers cross the plate tracks.
set placement {
    S1B FG1B2p FG1B2n FG1B1p FG1B1n FG1B0pa FG1B0na DP21p DP21n DP22n DP22p
    FG1B0nb FG1B0pb S1A FG1A2p FG1A2n FG1A1n FG1A1p FG1A0pa FG1A0na DP11p
    DP11n DP12n DP12p FG1A0nb FG1A0pb S4A S3An FG3NA2p FG3NA2n S3Ap FG3NA1p
    FG3NA1n FG4A2p FG4A2n FG4A1n FG4A1p FG4A0pa FG4A0na FG3NA0na FG3NA0pa
    FG4A0nb FG4A0pb FG3NA0nb FG3NA0pb DP2B2n DP2B2p DP2B1n DP2B1p FG2NB0nb
    FG2NB0pb FG2NB0na FG2NB0pa FG2NB1p FG2NB1n S2Bp FG2NB2n FG2NB2p S2Bn S4B
    S3Bn FG3NB2p FG3NB2n S3Bp FG3NB1n FG3NB1p FG4B2p FG4B2n FG4B1n FG4B1p
    FG4B0pa FG4B0na FG3NB0na FG3NB0pa FG4B0nb FG4B0pb FG3NB0nb FG3NB0pb
    DP1B2n DP1B2p DP1B1n DP1B1p FG2NA0nb FG2NA0pb FG2NA0na FG2NA0pa FG2NA1n
    FG2NA1p S2Ap FG2NA2n FG2NA2p S2An
}
set table [dict create]
foreach {name type w l nf even gate odd} [concat $switches [unitB $switches] $drivers [unitB $drivers] $delay] {
    dict set table $name [list $name $type $w $l $nf $even $gate $odd]
}
set devices {}
foreach name $placement { lappend devices {*}[dict get $table $name] }

# ---- Device cells ----

set cells [dict create]
foreach {name type w l nf even gate odd} $devices {
    set key $type/$w/$l/$nf
    if {[dict exists $cells $key]} { continue }
    set device [expr {$type eq "n" ? "sg13_hv_nmos" : "sg13_hv_pmos"}]
    # Both gate contacts are kept, since with one the ring sits closer to an hv
    # gate than pSD.i and pSD.j allow. Gate vias are left out because they come
    # within M2.b of the stripes. The top side of the ring is drawn without
    # contacts or Metal1, so the gate can leave on Metal1 across it.
    set cell [magic::gencell_makecell sg13g2::$device w [expr {double($w) / $nf}] \
        l $l nf $nf guard 1 topc 1 botc 1 conn_gates 1 viagate 0 full_metal 0 gtc 0]
    # The generator's short hash can repeat, so each cell gets its own name.
    set named [string map {. p} ${device}_w${w}_l${l}_nf${nf}]
    cellname rename $cell $named
    writeall force $named
    dict set cells $key $named
}

# Flying capacitor unit and the three dummy shapes
foreach {name w l} {mim 100 50 edge 100 6 side 6 100 corner 6 6} {
    set cell [magic::gencell_makecell sg13g2::cap_cmim w $w l $l wmax 100 lmax 100]
    cellname rename $cell cap_cmim_${w}x${l}
    set $name cap_cmim_${w}x${l}
}

# Generators change the edit cell, so every cell is made before the top one.
load power -force
select top cell
edit
box values 0 0 0 0

# ---- Device row ----

# Every terminal leaves its device on a Metal4 riser that ends on the
# net's own Metal3 track in the channel above the row.
set risers [dict create]
proc riser {net x y {width 0.3}} {
    global risers
    dict lappend risers $net [list $x $y $width]
}

set cursor 0.0
set top    0.0
foreach {name type w l nf even gate odd} $devices {
    set cell  [dict get $cells $type/$w/$l/$nf]
    set geom  [shapes $cell]
    set tap   [expr {$type eq "n" ? "hvpsubdiff" : "hvnsubdiff"}]
    set ring  [extent [concat [dict get $geom $tap] [dict get $geom ${tap}cont]]]
    lassign $ring rx1 ry1 rx2 ry2
    # Switch terminals get wide straps and risers, for more cuts in every via.
    set lane  [expr {double($w) / $nf >= 5 ? 1.5 : ($nf > 1 ? 0.6 : 0.3)}]
    set space [expr {1.1 + $lane}]
    set x [expr {$cursor - $rx1 + $space}]
    set y [expr {-$ry2}]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [snap $x]um [snap $y]um
    identify $name
    set cursor [expr {$x + $rx2 + $space}]

    # stripes and their Metal2, one Via1 column each
    set vias    [dict get $geom via1]
    set stripes {}
    set reach   -1e9
    foreach v [lsort -real -index 0 $vias] {
        lassign $v vx1 - vx2
        if {$vx1 > $reach + 0.001} {
            lappend stripes [expr {$vx1 + 0.1}]
        }
        set reach [expr {max($reach, $vx2)}]
    }
    lassign [extent $vias] - sy1 - sy2
    set mid     [expr {($sy1 + $sy2) / 2}]
    # Short stripes are lengthened to the Metal2 minimum area.
    set span    [expr {max(0.75, $sy2 - $sy1)}]
    if {$nf == 1} {
        set rows [list $even $mid $odd $mid]
    } else {
        set rows [list $even [expr {$mid + ($sy2 - $sy1) / 4}] $odd [expr {$mid - ($sy2 - $sy1) / 4}]]
    }
    set index 0
    set ends [dict create]
    foreach sx $stripes {
        set net  [expr {$index % 2 == 0 ? $even : $odd}]
        set row  [dict get $rows $net]
        set sx   [expr {$x + $sx}]
        rect metal2 [expr {$sx - 0.1}] [expr {$y + $mid - $span / 2}] [expr {$sx + 0.1}] [expr {$y + $mid + $span / 2}]
        rect via2   [expr {$sx - 0.1}] [expr {$y + $row - $lane / 2}] [expr {$sx + 0.1}] [expr {$y + $row + $lane / 2}]
        dict lappend ends $net $sx
        incr index
    }

    # straps: even stripes out to the left, odd ones to the right
    set left  [expr {$x + $rx1 - 0.85 - $lane / 2}]
    set right [expr {$x + $rx2 + 0.85 + $lane / 2}]
    set ey    [expr {$y + [dict get $rows $even]}]
    set oy    [expr {$y + [dict get $rows $odd]}]
    set half  [expr {$lane / 2 + 0.05}]
    rect metal3 [expr {$left - $half}] [expr {$ey - $lane / 2}] [expr {[::tcl::mathfunc::max {*}[dict get $ends $even]] + 0.2}] [expr {$ey + $lane / 2}]
    rect metal3 [expr {[::tcl::mathfunc::min {*}[dict get $ends $odd]] - 0.2}] [expr {$oy - $lane / 2}] [expr {$right + $half}] [expr {$oy + $lane / 2}]
    stack via3 $left $ey $half
    stack via3 $right $oy $half
    riser $even $left $ey $lane
    riser $odd $right $oy $lane

    # gate, up through the open top side of the ring
    set contacts [dict get $geom polycont]
    lassign [extent $contacts] - - - py2
    set gy [expr {$y + $ry2 + 0.45}]
    rect metal1 [expr {$x - 0.15}] [expr {$y + $py2 - 0.16}] [expr {$x + 0.15}] [expr {$gy + 0.2}]
    stack {metal1 via1 via2 via3} $x $gy
    riser $gate $x $gy

    # body, from the bottom side of the ring, stepping out to the left
    set bottom [lindex [lsort -real -index 1 [dict get $geom ${tap}cont]] 0]
    lassign $bottom bx1 - - by2
    set bx [expr {$x + $bx1 + 0.15}]
    set by [expr {$y + $by2 - 0.2}]
    set outside [expr {$x + $rx1 - 0.3}]
    stack {metal1 via1 via2 via3} $bx $by
    rect metal4 [expr {$outside - 0.15}] [expr {$by - 0.2}] $bx [expr {$by + 0.2}]
    riser [expr {$type eq "n" ? "VSS" : "VIN"}] $outside $by
    set top [expr {max($top, $gy + 0.2)}]
}

# ---- Channel and array heights ----

# Narrow tracks share rows next to the devices. The phase inputs and the
# delay-stage nets take the lowest rows, then the shortest nets, to keep
# their risers short.
set early {P1 P1B P2 P2B p1m p1d p1bm p1bd p2m p2d p2bm p2bd}
set spans {}
foreach net [dict keys $risers] {
    set xs {}
    foreach r [dict get $risers $net] { lappend xs [lindex $r 0] }
    set x1 [expr {[::tcl::mathfunc::min {*}$xs] - 1.0}]
    set x2 [expr {[::tcl::mathfunc::max {*}$xs] + 1.0}]
    lappend spans [list $net $x1 $x2 [expr {$x2 - $x1}] [expr {$net in $early ? 0 : 1}]]
}

# Wide tracks run the whole row above them. The plates and VSS go on top,
# so a link riser from the array crosses no track but theirs.
set wide   {VIN VOUT VSS ta ba tb bb}
set supply 2.0
set tracks [dict create]
set rows   {}
set trackY [expr {$top + 1.5}]
foreach span [lsort -integer -index 4 [lsort -real -index 3 $spans]] {
    lassign $span net x1 x2
    if {$net in $wide} { continue }
    set row 0
    while {$row < [llength $rows]} {
        set free 1
        foreach used [lindex $rows $row] {
            lassign $used u1 u2
            if {$x1 < $u2 + 1.0 && $x2 > $u1 - 1.0} { set free 0; break }
        }
        if {$free} { break }
        incr row
    }
    if {$row == [llength $rows]} { lappend rows {} }
    lset rows $row [concat [lindex $rows $row] [list [list $x1 $x2]]]
    set y [expr {$trackY + $row * 1.3}]
    dict set tracks $net [list $y [expr {$y + 0.3}]]
}
set trackY [expr {$trackY + [llength $rows] * 1.3 + 0.2}]
foreach net $wide {
    dict set tracks $net [list $trackY [expr {$trackY + $supply}]]
    set trackY [expr {$trackY + $supply + 1.0}]
}
set drop [expr {$trackY + 2.0}]

# ---- Flying capacitor array ----

# Units of two 100 x 50 MIMs (the deck allows 5625 um2 per MIM), in
# common centroid: A B B A over B A A B. Each unit has one Metal5 and
# one TopMetal1 sheet. Metal4 buses under the rows join the bottom
# plates, TopMetal2 strips over them join the top plates.
set pitchX 104.2
set pitchY 106.2
set arrayX 12.0
set arrayY [expr {$drop + 20.0}]
set order  {{A B B A} {B A A B}}

# Half widths of buses and strips. Each one also runs over the other
# unit's plates, so they are kept narrow to limit the coupling between A and B.
set bus    1.5
set strip  2.5
set coreX1 $arrayX
set coreY1 $arrayY
set coreX2 [expr {$arrayX + 4 * $pitchX - 3.0}]
set coreY2 [expr {$arrayY + 2 * $pitchY - 3.0}]

set links {}
for {set r 0} {$r < 2} {incr r} {
    set uy [expr {$arrayY + $r * $pitchY + 51.6}]
    for {set c 0} {$c < 4} {incr c} {
        set ux   [expr {$arrayX + $c * $pitchX + 50.6}]
        set kind [lindex $order $r $c]
        foreach dy {-26 26} {
            box values 0 0 0 0
            getcell $mim child 0 0 parent [snap $ux]um [snap [expr {$uy + $dy}]]um
        }
        rect metal5 [expr {$ux - 50.6}] [expr {$uy - 51.6}] [expr {$ux + 50.6}] [expr {$uy + 51.6}]
        rect metal6 [expr {$ux - 49.8}] [expr {$uy - 50.8}] [expr {$ux + 49.8}] [expr {$uy + 50.8}]
        set busY   [expr {$kind eq "A" ? $uy - 30 : $uy + 30}]
        set stripY [expr {$kind eq "A" ? $uy - 25 : $uy + 25}]
        rect via4 [expr {$ux - 45}] [expr {$busY - $bus}] [expr {$ux + 45}] [expr {$busY + $bus}]
        rect via6 [expr {$ux - 45}] [expr {$stripY - $strip}] [expr {$ux + 45}] [expr {$stripY + $strip}]
    }
    lappend links [list ba metal4 [expr {$uy - 30}] $bus   $coreX1]
    lappend links [list bb metal4 [expr {$uy + 30}] $bus   $coreX1]
    lappend links [list ta metal7 [expr {$uy - 25}] $strip $coreX1]
    lappend links [list tb metal7 [expr {$uy + 25}] $strip $coreX1]
}

# ---- Dummy ring ----

# dummy centres and outer edge, from the core
set ring   6.6
set outer  10.2
set dummies {}
foreach c {0 1 2 3} {
    set ux [expr {$arrayX + $c * $pitchX + 50.6}]
    lappend dummies $edge $ux [expr {$coreY1 - $ring}] $edge $ux [expr {$coreY2 + $ring}]
}
foreach r {0 1} {
    set uy [expr {$arrayY + $r * $pitchY + 51.6}]
    lappend dummies $side [expr {$coreX1 - $ring}] $uy $side [expr {$coreX2 + $ring}] $uy
}
foreach ux [list [expr {$coreX1 - $ring}] [expr {$coreX2 + $ring}]] {
    foreach uy [list [expr {$coreY1 - $ring}] [expr {$coreY2 + $ring}]] {
        lappend dummies $corner $ux $uy
    }
}
foreach {cell ux uy} $dummies {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [snap $ux]um [snap $uy]um
}

# Both plates of every dummy on one Metal5 and one TopMetal1 ring,
# shorted along the wider bottom side and taken to VSS.
foreach {layer inset} {metal5 0 metal6 0.8} {
    set x1 [expr {$coreX1 - $outer + $inset}]
    set y1 [expr {$coreY1 - $outer - 6.0 + $inset}]
    set x2 [expr {$coreX2 + $outer - $inset}]
    set y2 [expr {$coreY2 + $outer - $inset}]
    rect $layer $x1 $y1 $x2 [expr {$coreY1 - 3.0 - $inset}]
    rect $layer $x1 [expr {$coreY2 + 3.0 + $inset}] $x2 $y2
    rect $layer $x1 $y1 [expr {$coreX1 - 3.0 - $inset}] $y2
    rect $layer [expr {$coreX2 + 3.0 + $inset}] $y1 $x2 $y2
}
set dummyY [expr {$coreY1 - $outer - 3.5}]
rect via5 [expr {$coreX1 + 20}] [expr {$dummyY - 1}] [expr {$coreX1 + 60}] [expr {$dummyY + 1}]
lappend links [list VSS metal5 $dummyY 1 [expr {$coreX2 + $outer - 1}]]

# ---- Links from the array down to the channel ----

# Each strip or bus ends in its own column right of the array, steps down
# to Metal3, and meets the channel on a Metal4 riser.
set column [expr {$coreX2 + $outer + 6.0}]
foreach link $links {
    lassign $link net layer ly half xfar
    set lx $column
    set column [expr {$column + 6.0}]
    rect $layer $xfar [expr {$ly - $half}] [expr {$lx + 1.2}] [expr {$ly + $half}]
    switch $layer {
        metal7 {
            # TopVia1 is drawn smaller than the pad to leave 0.42 um of TopMetal1 around its cuts.
            stack {metal7 via6 via4 via3} $lx $ly 1.2
            stack via5 $lx $ly 0.8
        }
        metal5 { stack {metal5 via4 via3} $lx $ly 1.2 }
        metal4 { stack {metal4 via3} $lx $ly 1.2 }
    }
    rect metal3 [expr {$lx - 1}] $drop [expr {$lx + 1}] $ly
    stack {metal3 via3} $lx $drop 1
    riser $net $lx $drop 2
}

# ---- Channel ----

# One Metal3 track for each net
set ports {VIN VOUT VSS P1 P1B P2 P2B}
dict for {net track} $tracks {
    lassign $track y1 y2
    set xs {}
    foreach r [dict get $risers $net] { lappend xs [lindex $r 0] }
    set x1 [expr {[::tcl::mathfunc::min {*}$xs] - 1.0}]
    set x2 [expr {[::tcl::mathfunc::max {*}$xs] + 1.0}]
    rect metal3 $x1 $y1 $x2 $y2
    foreach r [dict get $risers $net] {
        lassign $r rx ry rw
        set h [expr {$rw / 2}]
        if {$ry < $y1} {
            rect metal4 [expr {$rx - $h}] $ry [expr {$rx + $h}] $y2
        } else {
            rect metal4 [expr {$rx - $h}] $y1 [expr {$rx + $h}] $ry
        }
        rect via3 [expr {$rx - $h}] $y1 [expr {$rx + $h}] $y2
    }
    box values [snap $x1]um [snap $y1]um [snap [expr {$x1 + 1.0}]]um [snap $y2]um
    label $net c metal3
    if {$net in $ports} { port make [expr {[lsearch $ports $net] + 1}] }
}

# ---- Output ----

select top cell
save power
gds write power.gds
quit -noprompt
