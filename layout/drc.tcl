# Magic's full rules over a region in nm, rechecked whole because drc check
# covers only the box; gives the error count and a line for each rule broken
proc full_drc {x1 y1 x2 y2} {
    drc style drc(full)
    box values [format %.3fum [expr {$x1 / 1000.0}]] [format %.3fum [expr {$y1 / 1000.0}]] \
        [format %.3fum [expr {$x2 / 1000.0}]] [format %.3fum [expr {$y2 / 1000.0}]]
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
