# ---------------------------------------------------------------------------
# power_pex.tcl   Power stage extraction with parallel fingers merged
# ---------------------------------------------------------------------------

crashbackups stop
drc off
file mkdir build/layout/pex
cd build/layout/pex
file delete -force ../power_pex.spice {*}[glob -nocomplain *.ext *.spice]

# The netlist is written under a scratch name and moved into place last, so
# that a failed run leaves no file for make to take as built.
if {[catch {

    # ---- Flat copy of the drawn stage ----

    # The drawn top cell is renamed so that the flat copy, and with it the
    # subcircuit, is called power. Its labels carry the schematic's net names.
    gds read ../power.gds
    if {[cellname list exists power] eq "0"} { error "power.gds has no cell power" }
    cellname rename power power_drawn
    load power_drawn
    select top cell
    flatten power
    load power
    select top cell

    # ---- Ports ----

    # power.tcl numbers the ports in the schematic's order, and the GDS keeps it.
    set index 1
    foreach port {VIN VOUT VSS P1 P1B P2 P2B} {
        if {[catch {port $port index} found] || $found != $index} {
            error "port $port is not number $index in power.gds"
        }
        incr index
    }

    # ---- Extraction ----

    # Capacitance only, with signoff's own settings. Fingers in parallel with
    # equal W and L become one instance with M=n. It carries the first
    # finger's junction areas for all n, which puts the drain and source area
    # on VIN, VOUT and VSS up to 9 % off, and 1.4 % in all.
    extract do local
    extract no resistance
    extract do aliases
    extract all
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice merge conservative
    ext2spice -o power.spice

    # ---- Post-layout transistors and capacitor order ----

    # pre_layout=0 takes the models' own fringe and extra overlap capacitance
    # out, as signoff does on Magic's netlist, because the wiring now comes
    # from the extraction. Magic lists the coupling capacitors in a different
    # order on every run, so they are sorted by net pair and renumbered to
    # keep the netlist, and the simulations, the same from build to build.
    set handle [open power.spice]
    set lines  [split [read -nonewline $handle] \n]
    close $handle
    set head  {}
    set caps  {}
    set tail  {}
    foreach line $lines {
        if {[regexp {^X\S*(\s+\S+){4}\s+sg13_(hv|lv)_(nmos|pmos)\s} $line]} {
            append line " pre_layout=0"
        }
        if {[regexp {^C\d+\s+(\S+)\s+(\S+)\s+(.*)$} $line -> first second rest]} {
            lappend caps [list {*}[lsort [list $first $second]] $rest]
        } elseif {[llength $caps] == 0} {
            lappend head $line
        } else {
            lappend tail $line
        }
    }
    set handle [open power_post.spice w]
    puts $handle [join $head \n]
    set number 0
    foreach cap [lsort -index 0 [lsort -index 1 $caps]] {
        lassign $cap first second rest
        puts $handle "C$number $first $second $rest"
        incr number
    }
    puts $handle [join $tail \n]
    close $handle
    file rename -force power_post.spice ../power_pex.spice

} problem]} {
    puts stderr "power_pex.tcl: $problem"
    exit 1
}

quit -noprompt
