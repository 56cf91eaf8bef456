# asaki size, first part: the candidates at a fixed cell area, their ranking,
# their feasibility against the binding rows, the choice of the record and the
# ranked table. The screening and the finalists' Monte Carlo are not written
# yet, so no command calls these.

namespace eval asaki::size {
    # the search grid in um; the pull-up is 0.42 um wide
    variable grid [dict create \
        pd_w {0.42 0.56 0.7 0.84 1.0 1.26 1.5 1.68 2.0} \
        pd_l {0.15 0.2 0.25 0.35 0.5 0.8} \
        pg_w {0.42 0.56 0.7 0.84 1.0 1.26} \
        pg_l {0.15 0.2 0.25 0.35 0.5 0.8} \
        pu_l {0.35 0.5 0.8 1.2 2.0 3.0 4.0 6.0}]
    variable nfets {nfet_01v8_lvt nfet_01v8}
    variable pfet pfet_01v8_lvt
    # the candidates at an area lie in a band of this fraction below it
    variable band 0.05
    variable goals {rsnm_mu_over_sigma area}
    # the rows that a feasible cell meets; the stretch rows are left out
    variable stretch {read_snm_0v4 leakage_85c read_time_ss}
}

# the pitch of a candidate in um2, from the floorplan the layout script draws
# (layout/geometry.tcl, which tcl/bitline.tcl loads)
proc asaki::size::pitch_area {n pd pg pu} {
    variable pfet
    asaki::cell::sizes_array sizes $n $pfet $pd $pg $pu
    geometry::cell_area sizes
}

# the smallest legal cell: every device at the floorplan's least size
proc asaki::size::smallest {n} {
    set pd [list [lindex [dict get $geometry::limits pd_w] 0] [lindex [dict get $geometry::limits pd_l] 0]]
    set pg [list [lindex [dict get $geometry::limits pg_w] 0] [lindex [dict get $geometry::limits pg_l] 0]]
    set pu [list [lindex [dict get $geometry::limits pu_w] 0] [lindex [dict get $geometry::limits pu_l] 0]]
    dict create n $n pd $pd pg $pg pu $pu area [pitch_area $n $pd $pg $pu]
}

proc asaki::size::check_area {area} {
    if {![string is double -strict $area] || $area <= 0} {
        error "an area of '$area' um2 is no positive number"
    }
}

# every grid candidate whose pitch lies in the band just below AREA, none above it
proc asaki::size::candidates {area {fraction ""}} {
    variable grid
    variable nfets
    variable band
    check_area $area
    if {$fraction eq ""} {
        set fraction $band
    }
    set least [smallest [lindex $nfets 0]]
    if {$area < [dict get $least area]} {
        error [format "an area of %s um2 is below the smallest legal cell, %.4f um2 (PD %s, PG %s, PU %s)" \
            $area [dict get $least area] [join [dict get $least pd] /] [join [dict get $least pg] /] [join [dict get $least pu] /]]
    }
    set floor [expr {$area * (1 - $fraction)}]
    set found {}
    foreach n $nfets {
        foreach pd_w [dict get $grid pd_w] {
            foreach pd_l [dict get $grid pd_l] {
                foreach pg_w [dict get $grid pg_w] {
                    foreach pg_l [dict get $grid pg_l] {
                        foreach pu_l [dict get $grid pu_l] {
                            set cell [list $pd_w $pd_l]
                            set pitch [pitch_area $n $cell [list $pg_w $pg_l] [list 0.42 $pu_l]]
                            if {$pitch <= $area && $pitch >= $floor} {
                                lappend found [dict create n $n pd $cell pg [list $pg_w $pg_l] pu [list 0.42 $pu_l] \
                                    area $pitch beta [expr {($pd_w / $pd_l) / ($pg_w / $pg_l)}]]
                            }
                        }
                    }
                }
            }
        }
    }
    return $found
}

# candidates ranked by the goal, best first: the largest mean over sigma of the read
# SNM, or the smallest area. Ties go to the smaller area, then to the sizes in order
proc asaki::size::rank {candidates goal} {
    variable goals
    if {$goal ni $goals} {
        error "no goal '$goal': the goals are [join $goals { and }]"
    }
    set keyed {}
    foreach candidate $candidates {
        if {$goal eq "area"} {
            set value [dict get $candidate area]
        } else {
            if {![dict exists $candidate goal] || ![string is double -strict [dict get $candidate goal]]} {
                error "a candidate without a figure for $goal: $candidate"
            }
            set value [expr {-[dict get $candidate goal]}]
        }
        lappend keyed [list $value [dict get $candidate area] \
            [list [dict get $candidate n] {*}[dict get $candidate pd] {*}[dict get $candidate pg] {*}[dict get $candidate pu]] $candidate]
    }
    # lsort is a stable merge sort, so the later sorts keep the earlier order among equals
    set sorted [lsort -index 2 -dictionary $keyed]
    set sorted [lsort -real -index 1 $sorted]
    set sorted [lsort -real -index 0 $sorted]
    lmap entry $sorted {lindex $entry 3}
}

# the binding rows of the specification as the cell solver judges them
proc asaki::size::binding_rows {} {
    variable stretch
    set rows {}
    foreach row [concat $asaki::cell::rows $asaki::cell::statistic_rows] {
        if {[dict get $row row] ni $stretch} {
            lappend rows $row
        }
    }
    return $rows
}

# FIGURES holds each binding row's worst value in the solver's units (V, A, s, or the
# statistic). Gives each row's worst, margin and met, and whether every row is met;
# a row without a figure is missed, never taken as met
proc asaki::size::feasible {figures} {
    set judged {}
    set all 1
    foreach row [binding_rows] {
        set name [dict get $row row]
        set limit [dict get $row limit]
        if {![dict exists $figures $name] || ![string is double -strict [dict get $figures $name]]} {
            dict set judged $name [dict create worst "" limit $limit margin "" met 0]
            set all 0
            continue
        }
        set worst [dict get $figures $name]
        set margin [expr {[dict get $row sense] eq "min" ? $worst - $limit : $limit - $worst}]
        set met [expr {$margin >= 0}]
        dict set judged $name [dict create worst $worst limit $limit margin $margin met $met]
        set all [expr {$all && $met}]
    }
    dict create rows $judged feasible $all
}

# The cell that becomes the current record: the best feasible candidate at the
# area, else the smallest feasible cell found anywhere, said plainly. RANKED is the
# candidates at the area, best first, each with its verdict from feasible under
# the key verdict; SMALLEST the feasible cells found below the band, any order
proc asaki::size::choose {ranked smallest} {
    foreach candidate $ranked {
        if {[dict get $candidate verdict feasible]} {
            return [dict create cell $candidate at_area 1 says "the best feasible candidate at the area"]
        }
    }
    set feasible {}
    foreach candidate $smallest {
        if {[dict get $candidate verdict feasible]} {
            lappend feasible $candidate
        }
    }
    if {![llength $feasible]} {
        error "no candidate meets every binding row, at the area or below it, so the record is left as it was"
    }
    set cell [lindex [rank $feasible area] 0]
    dict create cell $cell at_area 0 says [format \
        "no candidate at the area meets every binding row: the record takes the smallest feasible cell, %.4f um2" \
        [dict get $cell area]]
}

# the ranked table: sizes, pitch, the goal's figure and each binding row's worst
# value and margin in its own column, a miss marked with *, none left out
proc asaki::size::table {ranked goal} {
    set names [lmap row [binding_rows] {dict get $row row}]
    set header [list rank n PD PG PU um2 $goal {*}$names]
    set lines [list [join $header \t]]
    set index 0
    foreach candidate $ranked {
        set figure -
        if {[dict exists $candidate goal]} {
            set figure [format %.3f [dict get $candidate goal]]
        }
        set fields [list [incr index] [dict get $candidate n] [join [dict get $candidate pd] /] \
            [join [dict get $candidate pg] /] [join [dict get $candidate pu] /] [format %.4f [dict get $candidate area]] $figure]
        foreach name $names {
            set judged [dict get $candidate verdict rows $name]
            if {[dict get $judged worst] eq ""} {
                lappend fields "none*"
            } else {
                lappend fields [format "%.4g (%+.3g)%s" [dict get $judged worst] [dict get $judged margin] \
                    [expr {[dict get $judged met] ? "" : "*"}]]
            }
        }
        lappend lines [join $fields \t]
    }
    join $lines \n
}
