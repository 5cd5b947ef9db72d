# ---------------------------------------------------------------------------
# draw.tcl   Drawing helpers shared by the layout scripts
# ---------------------------------------------------------------------------

proc snap {value} {
    return [format %.3f [expr {round($value * 200) / 200.0}]]
}

proc rect {layers x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    foreach layer $layers { paint $layer }
}

proc stack {layers x y {half 0.2}} {
    rect $layers [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Generated cell geometry in um, read back from its .mag, and its labels
proc shapes {cell} {
    set layer ""
    set scale 0.01
    set found [dict create]
    set handle [open $cell.mag]
    foreach line [split [read $handle] \n] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> n d]} { set scale [expr {0.01 * $n / $d}] }
        if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
        if {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            dict lappend found $layer [list [expr {$x1 * $scale}] [expr {$y1 * $scale}] \
                                            [expr {$x2 * $scale}] [expr {$y2 * $scale}]]
        }
        if {[regexp {^rlabel (\S+) (\S+) (\S+) \S+ \S+ \S+ (\S+)} $line -> on x y name]} {
            dict set found label:$name [list [expr {$x * $scale}] [expr {$y * $scale}]]
        }
    }
    close $handle
    return $found
}

proc extent {rects} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $rects {
        lassign $r a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# Rectangles of a layer that hold the point x
proc column {rects x} {
    set found {}
    foreach r $rects {
        lassign $r a - c
        if {$a - 0.001 <= $x && $x <= $c + 0.001} { lappend found $r }
    }
    return $found
}

# The kit's rhigh generator leaves a gap in the poly between an end leg of a
# serpentine and its contact, and Magic then extracts both ends as one node.
# The poly is drawn on to the leg here. Returns the cell's geometry as
# generated.
proc close_serpentine {cell} {
    writeall force $cell
    set geom [shapes $cell]
    load $cell
    foreach end {R1 R2} {
        set x [lindex [dict get $geom label:$end] 0]
        set leg [lindex [lsort -real -index 1 [column [dict get $geom xpolyres] $x]] 0]
        set top [lindex [extent [column [dict get $geom poly] $x]] 3]
        lassign $leg x1 y1 x2
        if {$top < $y1 - 0.001} { rect poly $x1 $top $x2 $y1 }
    }
    writeall force $cell
    return $geom
}
