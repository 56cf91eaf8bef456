# procedures of the project's Magic scripts, lengths in nm

proc um {nm} {
    format %.3fum [expr {$nm / 1000.0}]
}

# Magic's full rules over a region, rechecked whole because drc check covers
# only the box; gives the error count and a line for each rule broken
proc full_drc {x1 y1 x2 y2} {
    drc style drc(full)
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    drc check
    drc catchup
    set errors 0
    set reasons {}
    foreach {why boxes} [drc listall why] {
        incr errors [llength $boxes]
        lappend reasons "  [llength $boxes]  $why"
    }
    list $errors $reasons
}

# the loaded cell extracted into FOLDER with every capacitor to the substrate and
# between nets, as an ngspice netlist at PATH, written under another name first.
# The default cthresh drops every capacitor under 2 fF
proc extract_netlist {folder path} {
    extract style ngspice()
    extract path $folder
    extract do capacitance
    extract do coupling
    extract no resistance
    extract all
    ext2spice format ngspice
    ext2spice scale off
    ext2spice cthresh 0
    ext2spice subcircuits top on
    ext2spice -p $folder -o $path
}
