# ---------------------------------------------------------------------------
# cmp.tcl   Drawn comparator, Magic batch script
# ---------------------------------------------------------------------------

drc off
file mkdir build/layout/cmp
source layout/draw.tcl
cd build/layout/cmp
file delete -force {*}[glob -nocomplain *.mag *.gds]
set markBoxes [dict create]

# ---- Device sizes ----

# The input pair is drawn as `fingers` fingers a device (an even number),
# in ABBA order with a dummy at each end. The rhigh loads, their dummies and
# the tail are serpentines of b+1 legs of length l.
set pair  {w 10   l 2    fingers 2}
set load  {w 1    l 24.4 b 7}
set tailr {w 0.5  l 10.4 b 13}
set cref  {w 36.5 l 36.5}

# Core devices left of the axis, outermost first: the NOR gate, the
# inverter, the precharge of dfb, the precharge and both latch devices of
# ofb, then the input pair. The devices right of the axis are their mirror
# images. The input pair stands next to the tail device, so that the only
# terminal without a twin (the tail device's drain) faces tail alone.
#   name  type w    l     left   gate   right
set half {
    M18   n    0.3  0.13  VSS    decb   DEC
    M15   p    0.6  0.13  VOUT   decb   ndec
    M16   p    0.6  0.13  ndec   sfb    DEC
    M17   n    0.3  0.13  DEC    sfb    VSS
    M14   n    0.6  0.13  sfb    ofb    VSS
    M13   p    0.3  0.5   sfb    ofb    VOUT
    M9    p    0.3  0.13  dfb    CLKP   VOUT
    M7    p    0.3  0.13  VOUT   CLKP   ofb
    M5    p    0.6  0.3   ofb    oref   VOUT
    M3    n    1    0.6   ofb    oref   dfb
    M1    n    3    0.5   dfb    pref   tail
}
set axis {
    Mtail n    0.3  0.4   VSS    CLKP   tail
}

set mirrorName {M9 M10 M7 M8 M5 M6 M3 M4 M1 M2 M13 M11 M14 M12 M15 M19 M16 M20 M17 M21 M18 M22}
set mirrorNet  {dfb dref dref dfb ofb oref oref ofb pfb pref pref pfb sfb sref sref sfb
                DEC decb decb DEC ndec ndecb ndecb ndec}
set ports      {VOUT VSS CLKP VFB VREF DEC}

# ---- Drawing helpers ----

# Stripes of a layer, as the x ranges of touching rectangles, left to right
proc stripes {rects} {
    set found {}
    foreach r [lsort -real -index 0 $rects] {
        lassign $r a - c
        if {[llength $found] && $a <= [lindex $found end 1] + 0.05} {
            lset found end 1 [expr {max([lindex $found end 1], $c)}]
        } else {
            lappend found [list $a $c]
        }
    }
    return $found
}

# The stripe that holds the point x
proc stripe {rects x} {
    foreach s [stripes $rects] {
        lassign $s a c
        if {$a - 0.001 <= $x && $x <= $c + 0.001} { return $s }
    }
    error "no stripe at $x"
}

# Guard ring extent of a device cell
proc ring {geom} {
    set taps {}
    foreach layer {psubdiff psubdiffcont nsubdiff nsubdiffcont} {
        if {[dict exists $geom $layer]} { lappend taps {*}[dict get $geom $layer] }
    }
    return [extent $taps]
}

# ---- Device cells ----

# The open side of each guard ring faces the channel, so that the gates
# leave on Metal1 across it.
proc mos {type w l nf open args} {
    set named [string map {. p} lv_${type}_w${w}_l${l}_nf${nf}_$open]
    if {[file exists $named.mag]} { return $named }
    set cell [magic::gencell_makecell sg13g2::sg13_lv_${type}mos w $w l $l nf $nf \
        guard 1 topc 1 botc 1 viagate 0 full_metal 0 $open 0 {*}$args]
    cellname rename $cell $named
    writeall force $named

    # Both gate contacts keep the ring as far from the gate as pSD.i and
    # pSD.j want. In the core row the one away from the channel is left as
    # bare poly, because its Metal1 alone is under the minimum area.
    if {$open ne "gtc"} { return $named }
    set geom [shapes $named]
    lassign [lindex [lsort -real -index 1 [dict get $geom polycont]] 0] cx1 cy1 cx2 cy2
    set pads {}
    foreach r [dict get $geom metal1] {
        lassign $r a b c d
        if {$b >= $cy1 - 0.06 && $d <= $cy2 + 0.06 && $c > $cx1 - 0.3 && $a < $cx2 + 0.3} { lappend pads $r }
    }
    load $named
    box values [snap $cx1]um [snap $cy1]um [snap $cx2]um [snap $cy2]um
    erase polycont
    paint poly
    lassign [extent $pads] a b c d
    box values [snap $a]um [snap $b]um [snap $c]um [snap $d]um
    erase metal1
    writeall force $named
    return $named
}

proc rhigh {w l b} {
    set named [string map {. p} rhigh_w${w}_l${l}_b$b]
    set cell [magic::gencell_makecell sg13g2::rhigh w $w l $l nx [expr {$b + 1}] snake 1 bar 0 guard 1 \
        end_spacing 0.7 res_diff_spacing 0.7]
    cellname rename $cell $named
    set geom [close_serpentine $named]
    lassign [extent [concat [dict get $geom xpolyres] [dict get $geom poly] [dict get $geom polycont]]] x1 y1 x2 y2
    dict set ::markBoxes ${named}_marks [list [snap [expr {$x1 - 0.18}]] [snap [expr {$y1 - 0.18}]] \
                                              [snap [expr {$x2 + 0.18}]] [snap [expr {$y2 + 0.18}]]]
    return $named
}

# Magic's GDS leaves EXTBlock (111/0) and nSD (7/0) off an rhigh. Both are
# written here as one box over each serpentine, with pSD (14/0) on the same
# box because the deck wants pSD and nSD identical, in a cell that is read
# back read-only. The guard ring is moved out to keep EXTBlock 0.31 um off
# its pSD.
proc record {type kind {data ""}} {
    if {[string length $data] % 2} { append data \0 }
    return [binary format Scc [expr {4 + [string length $data]}] $type $kind]$data
}

proc marks {file boxes} {
    set stamp [binary format S12 [lrepeat 12 0]]
    set gds [record 0 2 [binary format S 600]][record 1 2 $stamp][record 2 6 marks]
    append gds [record 3 5 [binary format H* 3e4189374bc6a7f03944b82fa09b5a54]]
    dict for {name box} $boxes {
        lassign [lmap value $box {expr {round($value * 1000)}}] x1 y1 x2 y2
        append gds [record 5 2 $stamp] [record 6 6 $name]
        foreach layer {111 7 14} {
            append gds [record 8 0] [record 13 2 [binary format S $layer]] [record 14 2 [binary format S 0]]
            append gds [record 16 3 [binary format I10 [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1]]]
            append gds [record 17 0]
        }
        append gds [record 7 0]
    }
    append gds [record 4 0]
    set handle [open $file wb]
    puts -nonewline $handle $gds
    close $handle
}

# Device row, left to right
set westHalf {}
foreach {name type w l west gate east} $half {
    lappend westHalf [list $name $type $w $l $west $gate $east 0]
}
set eastHalf {}
foreach device [lreverse $westHalf] {
    lassign $device name type w l west gate east
    set swap {}
    foreach net [list $east $gate $west] {
        lappend swap [expr {[dict exists $mirrorNet $net] ? [dict get $mirrorNet $net] : $net}]
    }
    lappend eastHalf [list [dict get $mirrorName $name] $type $w $l {*}$swap 1]
}
set row [concat $westHalf [list [concat $axis 0]] $eastHalf]
set cells [dict create]
foreach device $row {
    lassign $device name type w l
    dict set cells $name [mos $type $w $l 1 gtc]
}

# Preamplifier cells. The fingers of the pair stand 1 um apart, to keep
# the coupling between the drains of the two sides low.
set fingers   [dict get $pair fingers]
set pairCell  [mos n [expr {double([dict get $pair w]) / $fingers}] [dict get $pair l] \
                  [expr {2 * $fingers + 2}] gbc doverlap 0 conn_gates 0 diff_spacing 1.0]
set loadCell  [rhigh {*}[dict values $load]]
set tailCell  [rhigh {*}[dict values $tailr]]
set capCell   [magic::gencell_makecell sg13g2::cap_cmim w [dict get $cref w] l [dict get $cref l] \
                  wmax 60 lmax 60]
cellname rename $capCell cap_cmim_cref
set capCell cap_cmim_cref
load $capCell
writeall force $capCell

marks rhigh_marks.gds $markBoxes
gds readonly true
gds read rhigh_marks.gds

# ---- Preamplifier row ----

# Drawn as a cell of its own, with the bottom of its guard rings on y = 0
# and the pair centred on x = 0. Every terminal leaves downwards on Metal2.
set risers [dict create]
proc riser {net x y width dir} {
    global risers
    dict lappend risers $net [list $x $y $width $dir]
}

load cmp_pre -force
select top cell
edit
box values 0 0 0 0

proc place {cell x y name} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [snap $x]um [snap $y]um
    identify $name
}

# pair: dummy, ABBA fingers, dummy. Sources face the dummies and drains
# face each other, so that pfb and pref have the same neighbours.
set geom [shapes $pairCell]
lassign [ring $geom] rx1 ry1 rx2 ry2
set x [expr {-($rx1 + $rx2) / 2}]
set y [expr {-$ry1}]
place $pairCell $x $y XMpa
set pairLeft  [expr {$x + $rx1}]
set pairRight [expr {$x + $rx2}]
set count [expr {2 * $fingers + 2}]
for {set i 0} {$i < $count} {incr i} {
    if {$i == 0 || $i == $count - 1} {
        lassign {VSS VSS VSS} left gate right
    } else {
        set k [expr {$i - 1}]
        set side [string index ABBA [expr {$k % 4}]]
        set drain [expr {$side eq "A" ? "pfb" : "pref"}]
        set gate  [expr {$side eq "A" ? "VFB" : "VREF"}]
        lassign [expr {$k % 2 ? [list $drain ptail] : [list ptail $drain]}] left right
    }
    set ends [lsort -real [list [lindex [dict get $geom label:D$i] 0] [lindex [dict get $geom label:S$i] 0]]]
    foreach sx $ends net [list $left $right] {
        lassign [stripe [dict get $geom via1] $sx] vx1 vx2
        set vy1 [lindex [extent [column [dict get $geom via1] $sx]] 1]
        riser $net [expr {$x + ($vx1 + $vx2) / 2}] [expr {$y + $vy1}] [expr {$vx2 - $vx1}] down
    }
    set gx [lindex [dict get $geom label:G$i] 0]
    lassign [lindex [lsort -real -index 1 [column [dict get $geom polycont] $gx]] 0] - - - cy2
    set gy [expr {$y + $ry1 - 0.45}]
    rect metal1 [expr {$x + $gx - 0.15}] [expr {$gy - 0.2}] [expr {$x + $gx + 0.15}] [expr {$y + $cy2}]
    stack {metal1 via1} [expr {$x + $gx}] $gy
    riser $gate [expr {$x + $gx}] $gy 0.3 down
}

# pair body, from the foot of the left side of its ring
set bar [lindex [lsort -real -index 0 [dict get $geom psubdiffcont]] 0]
lassign $bar bx1 by1 bx2
set bx [expr {$x + ($bx1 + $bx2) / 2 - 0.05}]
set by [expr {$y + $by1 + 0.2}]
stack {metal1 via1} $bx $by
riser VSS $bx $by 0.3 down

# loads with a dummy at each end, right of the pair, and the tail left of it
set gap 1.5
# Both loads are drawn alike, with their output on the left end and VOUT
# on the right end.
set loads [list $loadCell dummy0 {VSS VSS} $loadCell Xrref {pref VOUT} \
                $loadCell Xrfb {pfb VOUT} $loadCell dummy1 {VSS VSS}]
set cursor [expr {$pairRight + $gap}]
set tailGeom [shapes $tailCell]
lassign [ring $tailGeom] tx1 - tx2
set placed [list $tailCell Xrt {VSS ptail} [expr {$pairLeft - $gap - $tx2}]]
foreach {cell name ends} $loads {
    lassign [ring [shapes $cell]] cx1 - cx2
    lappend placed $cell $name $ends [expr {$cursor - $cx1}]
    set cursor [expr {$cursor - $cx1 + $cx2 + $gap}]
}
foreach {cell name ends x} $placed {
    set geom [shapes $cell]
    lassign [ring $geom] - ry1
    set y [expr {-$ry1}]
    place $cell $x $y $name
    place ${cell}_marks $x $y ${name}_marks
    set terminals [lsort -real -index 0 [list [dict get $geom label:R1] [dict get $geom label:R2]]]
    foreach end $terminals net $ends {
        lassign [stripe [dict get $geom via1] [lindex $end 0]] vx1 vx2
        set vy1 [lindex [extent [column [dict get $geom via1] [lindex $end 0]]] 1]
        riser $net [expr {$x + ($vx1 + $vx2) / 2}] [expr {$y + $vy1}] [expr {$vx2 - $vx1}] down
    }
    lassign [dict get $geom label:B] px py
    stack via1 [expr {$x + $px}] [expr {$y + $py}]
    riser VSS [expr {$x + $px}] [expr {$y + $py}] 0.3 down
}
set preRight [expr {$cursor - $gap}]
select top cell
save cmp_pre

# ---- Core row ----

load cmp -force
select top cell
edit
box values 0 0 0 0

# Placement first, so that the row can be centred on the tail device
set cursor 0.0
set xs {}
foreach device $row {
    lassign $device name
    lassign [ring [shapes [dict get $cells $name]]] rx1 - rx2
    set space 1.4
    lappend xs [expr {$cursor - $rx1 + $space}]
    set cursor [expr {$cursor - $rx1 + $rx2 + 2 * $space}]
}
set shift [lindex $xs [llength $westHalf]]

# Each signal terminal leaves its device on a Metal4 riser up to the
# channel, as in the power stage, and each supply terminal on one down to
# a rail. The strap on the side of the body riser takes the upper row.
set top       0.0
set rowBottom 0.0
set lane      0.3
set rails  {}
foreach device $row x0 $xs {
    lassign $device name type w l left gate right flip
    set cell [dict get $cells $name]
    set geom [shapes $cell]
    set tap  [expr {$type eq "n" ? "psubdiff" : "nsubdiff"}]
    lassign [ring $geom] rx1 ry1 rx2 ry2
    set x [expr {$x0 - $shift}]
    set y [expr {-$ry2}]
    place $cell $x $y $name
    if {$name eq [lindex $axis 0]} { set axisReach [expr {$x + $rx2 + 1.0}] }

    # stripes, their Metal1 lengthened for the minimum area and their
    # Metal2 for the strap rows
    set stripes {}
    foreach s [stripes [dict get $geom via1]] {
        lappend stripes [expr {([lindex $s 0] + [lindex $s 1]) / 2}]
    }
    lassign [extent [dict get $geom via1]] - sy1 - sy2
    set mid   [expr {($sy1 + $sy2) / 2}]
    set step  [expr {max(0.3, ($sy2 - $sy1) / 4)}]
    set span  [expr {max($sy2 - $sy1, 2 * ($step + $lane / 2 + 0.05))}]
    set upper [expr {$flip ? $right : $left}]
    set rows  [dict create $left [expr {$mid - $step}] $right [expr {$mid - $step}]]
    dict set rows $upper [expr {$mid + $step}]
    foreach sx $stripes net [list $left $right] {
        set sx  [expr {$x + $sx}]
        set sy  [expr {$y + [dict get $rows $net]}]
        rect metal1 [expr {$sx - 0.15}] [expr {$y + $sy1 - 0.15}] [expr {$sx + 0.15}] [expr {$y + $sy2}]
        rect metal2 [expr {$sx - 0.1}] [expr {$y + $mid - $span / 2}] [expr {$sx + 0.1}] [expr {$y + $mid + $span / 2}]
        rect via2   [expr {$sx - 0.1}] [expr {$sy - $lane / 2}] [expr {$sx + 0.1}] [expr {$sy + $lane / 2}]
    }

    # straps out to both sides
    set lx   [expr {$x + $rx1 - 1.0}]
    set rx   [expr {$x + $rx2 + 1.0}]
    set ly   [expr {$y + [dict get $rows $left]}]
    set ry   [expr {$y + [dict get $rows $right]}]
    set pad  [expr {$lane / 2 + 0.05}]
    rect metal3 [expr {$lx - $pad}] [expr {$ly - $lane / 2}] [expr {$x + [lindex $stripes 0] + 0.2}] [expr {$ly + $lane / 2}]
    rect metal3 [expr {$x + [lindex $stripes 1] - 0.2}] [expr {$ry - $lane / 2}] [expr {$rx + $pad}] [expr {$ry + $lane / 2}]
    stack via3 $lx $ly $pad
    stack via3 $rx $ry $pad
    foreach net [list $left $right] sx [list $lx $rx] sy [list $ly $ry] {
        if {$net in {VSS VOUT}} { lappend rails $net $sx $sy } else { riser $net $sx $sy $lane up }
    }

    # gate, up through the open top side of the ring
    set gy [expr {$y + $ry2 + 0.45}]
    lassign [extent [dict get $geom polycont]] - - - py2
    rect metal1 [expr {$x - 0.15}] [expr {$y + $py2 - 0.16}] [expr {$x + 0.15}] [expr {$gy + 0.2}]
    stack {metal1 via1 via2 via3} $x $gy
    riser $gate $x $gy $lane up

    # body, from the bottom side of the ring, out on the side away from the axis
    set bottom [lindex [lsort -real -index 1 [dict get $geom ${tap}cont]] 0]
    lassign $bottom bx1 by1 bx2 by2
    set by [expr {$y + ($by1 + $by2) / 2}]
    set sides [lsort -real -index 0 [dict get $geom ${tap}cont]]
    if {$flip} {
        set inner   [expr {$x + $bx2 - 0.15}]
        set outside [expr {$x + $rx2 + 0.3}]
        set side    [lindex $sides end]
    } else {
        set inner   [expr {$x + $bx1 + 0.15}]
        set outside [expr {$x + $rx1 - 0.3}]
        set side    [lindex $sides 0]
    }
    rect metal1 [expr {min($inner, $outside) - 0.2}] [expr {$by - 0.2}] [expr {max($inner, $outside) + 0.2}] [expr {$by + 0.2}]
    lassign $side sx1 sy1 sx2
    rect metal1 [expr {$x + $sx1}] $by [expr {$x + $sx2}] [expr {$y + $sy1 + 0.05}]
    stack {metal1 via1 via2 via3} $outside $by
    lappend rails [expr {$type eq "n" ? "VSS" : "VOUT"}] $outside $by
    set top [expr {max($top, $gy + 0.2)}]
    set rowBottom [expr {min($rowBottom, $y + $ry1)}]
}

# Supply rails under the row, so that no supply riser runs beside the
# signal risers. Each rail meets its channel track on one riser left of
# the row.
set railY [dict create VSS [expr {$rowBottom - 1.0}] VOUT [expr {$rowBottom - 2.0}]]
set railX [expr {[lindex $xs 0] - $shift - 4.0}]
set railEnd $railX
foreach {net x y} $rails {
    set ry [dict get $railY $net]
    rect metal4 [expr {$x - 0.15}] [expr {$ry - 0.25}] [expr {$x + 0.15}] $y
    rect via3   [expr {$x - 0.15}] [expr {$ry - 0.25}] [expr {$x + 0.15}] [expr {$ry + 0.25}]
    set railEnd [expr {max($railEnd, $x + 0.5)}]
}
foreach net {VSS VOUT} link [list [expr {$railX + 1.0}] $railX] {
    set ry [dict get $railY $net]
    rect metal3 [expr {$link - 0.5}] [expr {$ry - 0.25}] $railEnd [expr {$ry + 0.25}]
    rect via3   [expr {$link - 0.15}] [expr {$ry - 0.25}] [expr {$link + 0.15}] [expr {$ry + 0.25}]
    riser $net $link [expr {$ry - 0.25}] $lane up
}

# ---- Channel ----

# One Metal3 track a net. The latch nodes take the rows nearest the core
# row, with free rows between them, and the preamplifier outputs the rows
# nearest the preamplifier. The other nets fill the rows between. Mirrored
# nets share a row where their spans are apart.
set pitch 1.0
set width 0.3
set base  [expr {$top + 1.5}]

proc span {net} {
    global risers
    set xs {}
    foreach r [dict get $risers $net] { lappend xs [lindex $r 0] }
    return [list [expr {[::tcl::mathfunc::min {*}$xs] - 1.0}] [expr {[::tcl::mathfunc::max {*}$xs] + 1.0}]]
}

set occupied {}
set tracks [dict create]
proc free {row x1 x2} {
    global occupied
    foreach used [lindex $occupied $row] {
        lassign $used u1 u2
        if {$x1 < $u2 + 1.0 && $x2 > $u1 - 1.0} { return 0 }
    }
    return 1
}
proc take {net row x1 x2} {
    global occupied tracks
    while {[llength $occupied] <= $row} { lappend occupied {} }
    lset occupied $row [concat [lindex $occupied $row] [list [list $x1 $x2]]]
    if {$net ne "-"} { dict lappend tracks $net [list $row $x1 $x2] }
}

proc pack {group from {spans {}}} {
    foreach net $group {
        dict set found $net [expr {[dict exists $spans $net] ? [dict get $spans $net] : [span $net]}]
    }
    set row $from
    if {[llength $group] == 1} {
        lassign [dict get $found $group] x1 x2
        while {![free $row $x1 $x2]} { incr row }
        take $group $row $x1 $x2
        return
    }
    lassign $group a b
    lassign [dict get $found $a] a1 a2
    lassign [dict get $found $b] b1 b2
    set apart [expr {$a2 + 1.0 < $b1 || $b2 + 1.0 < $a1}]
    set next  [expr {$apart ? 0 : 1}]
    while {!([free $row $a1 $a2] && [free [expr {$row + $next}] $b1 $b2])} { incr row }
    take $a $row $a1 $a2
    take $b [expr {$row + $next}] $b1 $b2
}

# Link columns for the capacitor, right of every track
set far -1e9
foreach net [dict keys $risers] { set far [expr {max($far, [lindex [span $net] 1])}] }
set linkRef [expr {$far + 2.0}]
set linkVss [expr {$linkRef + 4.0}]

# Cross-coupled nets change rows right of the axis. The left net leaves
# row r for row r+2 on a Metal4 jog, and the right net leaves row r+2 for
# row r under it on a Metal2 jog around the same place. Each net also
# carries an open copy of the other's jog at the mirror image, so both see
# the same wire on the same layers. The jogs stand clear of every riser and
# of the tail device's drain riser, which has no twin.
set passing {}
dict for {net found} $risers {
    if {$net in {dfb dref}} { continue }
    foreach r $found { if {[lindex $r 3] eq "up"} { lappend passing [lindex $r 0] } }
}
set hop   0.7
set cross 0.0
for {set step 0} {$step < 400} {incr step} {
    set x [expr {$axisReach + 1.5 + $step * 0.05}]
    set clear 1
    foreach p $passing {
        foreach c [list $x [expr {-$x}]] {
            if {abs($p - $c) < 0.6} { set clear 0 }
        }
    }
    if {$clear} { set cross $x; break }
}

set crossings {}
proc crossover {left right row} {
    global cross hop crossings
    set end [expr {max([lindex [span $left] 1], [lindex [span $right] 1])}]
    set start [expr {min([lindex [span $left] 0], [lindex [span $right] 0])}]
    take $left  $row                [lindex [span $left] 0] [expr {$cross + 0.15}]
    take $left  [expr {$row + 2}]   [expr {$cross - 0.15}] [lindex [span $left] 1]
    take $right [expr {$row + 2}]   [lindex [span $right] 0] [expr {$cross - $hop + 0.15}]
    take $right $row                [expr {$cross + $hop - 0.15}] [lindex [span $right] 1]
    take -      [expr {$row + 1}]   $start $end
    lappend crossings $row $left $right
}

# Latch nodes nearest the row, with a free row between groups
set band {}
foreach net {dfb dref ofb oref sfb sref DEC decb} { lappend band {*}[span $net] }
set band [list [::tcl::mathfunc::min {*}$band] [::tcl::mathfunc::max {*}$band]]
take dfb  0 {*}[span dfb]
take dref 0 {*}[span dref]
crossover ofb oref 2
take sfb  6 {*}[span sfb]
take sref 6 {*}[span sref]
crossover DEC decb 8
foreach row {1 5 7 11} { take - $row {*}$band }

foreach group {tail CLKP {ndec ndecb} VOUT ptail VFB} { pack $group 12 }
pack VSS  12 [dict create VSS  [list [lindex [span VSS] 0] [expr {$linkVss + 0.6}]]]
pack VREF 12 [dict create VREF [list [lindex [span VREF] 0] [expr {$linkRef + 0.6}]]]

# preamplifier outputs, on equal tracks
set outputs [llength $occupied]
set wide [span pfb]
lassign [span pref] p1 p2
set wide [list [expr {min([lindex $wide 0], $p1)}] [expr {max([lindex $wide 1], $p2)}]]
take -    $outputs {*}$wide
take pfb  [expr {$outputs + 1}] {*}$wide
take -    [expr {$outputs + 2}] {*}$wide
take pref [expr {$outputs + 3}] {*}$wide

# The risers of both pairs of outputs reach across both rows of the pair,
# so that the two sides see the same wire length.
set pairs [dict create pfb [expr {$outputs + 1}] pref [expr {$outputs + 1}]]
foreach {row left right} $crossings { dict set pairs $left $row; dict set pairs $right $row }

proc trackY {row} {
    global base pitch
    return [expr {$base + $row * $pitch}]
}
set preY [expr {[trackY [llength $occupied]] + 1.5 + 0.65}]

# ---- Tracks and risers ----

box values 0 0 0 0
getcell cmp_pre child 0 0 parent 0um [snap $preY]um
identify preamp

dict for {net found} $tracks {
    foreach track $found {
        lassign $track row x1 x2
        rect metal3 $x1 [trackY $row] $x2 [expr {[trackY $row] + $width}]
    }
}

dict for {net found} $risers {
    foreach r $found {
        lassign $r x y w dir
        foreach track [dict get $tracks $net] {
            lassign $track row x1 x2
            if {$x1 <= $x && $x <= $x2} { break }
        }
        set low  [expr {[dict exists $pairs $net] ? [dict get $pairs $net] : $row}]
        set high [expr {[dict exists $pairs $net] ? $low + 2 : $row}]
        set t1   [trackY $row]
        set t2   [expr {$t1 + $width}]
        set h [expr {$w / 2}]
        if {$dir eq "up"} {
            rect metal4 [expr {$x - $h}] $y [expr {$x + $h}] [expr {[trackY $high] + $width}]
            rect via3   [expr {$x - $h}] $t1 [expr {$x + $h}] $t2
        } else {
            set pad [expr {max($h, 0.15)}]
            rect metal2 [expr {$x - $h}] [trackY $low] [expr {$x + $h}] [expr {$preY + $y}]
            rect {metal2 via2} [expr {$x - $pad}] $t1 [expr {$x + $pad}] $t2
        }
    }
}

# crossings, each with the open copies at -cross
foreach {row - -} $crossings {
    set y1 [trackY $row]
    set y2 [trackY [expr {$row + 1}]]
    set y3 [trackY [expr {$row + 2}]]
    foreach x [list $cross [expr {-$cross}]] {
        set sign  [expr {$x > 0 ? 1 : -1}]
        set upper [expr {$x - $sign * $hop}]
        set lower [expr {$x + $sign * $hop}]
        rect metal4 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] [expr {$y3 + $width}]
        rect metal2 [expr {$upper - 0.15}] $y2 [expr {$upper + 0.15}] [expr {$y3 + $width}]
        rect metal2 [expr {min($upper, $lower) - 0.15}] $y2 [expr {max($upper, $lower) + 0.15}] [expr {$y2 + $width}]
        rect metal2 [expr {$lower - 0.15}] $y1 [expr {$lower + 0.15}] [expr {$y2 + $width}]
        rect via3   [expr {$x - 0.15}] $y3 [expr {$x + 0.15}] [expr {$y3 + $width}]
        rect via2   [expr {$lower - 0.15}] $y1 [expr {$lower + 0.15}] [expr {$y1 + $width}]
    }
    rect via3 [expr {$cross - 0.15}] $y1 [expr {$cross + 0.15}] [expr {$y1 + $width}]
    rect via2 [expr {$cross - $hop - 0.15}] $y3 [expr {$cross - $hop + 0.15}] [expr {$y3 + $width}]
}

# ---- Reference capacitor ----

# Beside the block, right of the link columns. Its top plate (VREF) is
# reached on TopMetal1 and its bottom plate (VSS) on Metal5.
set geom [shapes $capCell]
lassign [extent [dict get $geom metal5]] cx1 cy1 cx2 cy2
set rowRight [expr {[lindex $xs end] - $shift + 3.0}]
set capX [expr {max($linkVss + 4.0, $rowRight, $preRight + 2.0) - $cx1}]
set capY [expr {([trackY 0] + $preY) / 2}]
place $capCell $capX $capY Xcref

lassign [lindex [dict get $tracks VREF] 0] row
set ry [expr {[trackY $row] + $width / 2}]
stack via3 $linkRef $ry 0.3
stack {metal6 via4} $linkRef $ry 1.2
stack via5 $linkRef $ry 0.8
lassign [extent [dict get $geom mimcapcontact]] mx1
rect metal6 $linkRef [expr {$ry - 1.0}] [expr {$capX + $mx1 + 1.0}] [expr {$ry + 1.0}]

lassign [lindex [dict get $tracks VSS] 0] row
set vy [expr {[trackY $row] + $width / 2}]
stack via3 $linkVss $vy 0.3
stack via4 $linkVss $vy 1.2
rect metal5 $linkVss [expr {$vy - 1.0}] [expr {$capX + $cx1 + 1.0}] [expr {$vy + 1.0}]

# ---- Ports ----

foreach net $ports {
    lassign [lindex [dict get $tracks $net] 0] row x1
    set t1 [trackY $row]
    box values [snap $x1]um [snap $t1]um [snap [expr {$x1 + 1.0}]]um [snap [expr {$t1 + $width}]]um
    label $net c metal3
    port make [expr {[lsearch $ports $net] + 1}]
}

# ---- Output ----

select top cell
save cmp
gds write ../cmp.gds
quit -noprompt
