source tests/common.tcl
lappend auto_path [file join $tests::root tcl]
package require asaki

namespace eval tests::size {
    namespace path ::tests
}

# the binding rows' worst values at their limits, each nudged by DELTA in its
# favourable direction; the statistic rows carry their statistic
proc tests::size::figures_at {delta} {
    set figures {}
    foreach row [asaki::size::binding_rows] {
        set limit [dict get $row limit]
        set step [expr {$delta * max(abs($limit), 1e-15)}]
        dict set figures [dict get $row row] [expr {[dict get $row sense] eq "min" ? $limit + $step : $limit - $step}]
    }
    return $figures
}

test size-pitch-geometry {a candidate's area is the pitch that layout/geometry.tcl gives its sizes} -body {
    set found [asaki::size::candidates 8.2]
    set candidate [lindex $found 0]
    array set drawn [list nfet sky130_fd_pr__[dict get $candidate n] pfet sky130_fd_pr__pfet_01v8_lvt]
    foreach role {pd pg pu} {
        lassign [dict get $candidate $role] drawn(${role}_w) drawn(${role}_l)
    }
    list [expr {[llength $found] > 0}] [expr {abs([dict get $candidate area] - [geometry::cell_area drawn]) < 1e-12}]
} -result {1 1}

test size-band-edges {a candidate exactly at the area is included, one just above it excluded, and one at the band's lower edge included} -body {
    set area [asaki::size::pitch_area nfet_01v8_lvt {0.84 0.15} {0.42 0.15} {0.42 0.35}]
    set sizes_of {apply {{found} {lmap c $found {list [dict get $c n] [dict get $c pd] [dict get $c pg] [dict get $c pu]}}}}
    set at [{*}$sizes_of [asaki::size::candidates $area]]
    set below [{*}$sizes_of [asaki::size::candidates [expr {$area - 1e-6}]]]
    set edge [{*}$sizes_of [asaki::size::candidates [expr {$area / 0.95}] 0.05]]
    set target {nfet_01v8_lvt {0.84 0.15} {0.42 0.15} {0.42 0.35}}
    list [expr {$target in $at}] [expr {$target in $below}] [expr {$target in $edge}]
} -result {1 0 1}

test size-below-smallest {an area below the smallest legal cell fails with that cell's area and sizes} -body {
    asaki::size::candidates 4.5
} -returnCodes error -result {an area of 4.5 um2 is below the smallest legal cell, 6.7124 um2 (PD 0.42/0.15, PG 0.42/0.15, PU 0.42/0.35)}

test size-area-garbled {an area that is no positive number fails} -body {
    list [catch {asaki::size::candidates 4.5x} first] $first [catch {asaki::size::candidates -3} second] $second
} -result {1 {an area of '4.5x' um2 is no positive number} 1 {an area of '-3' um2 is no positive number}}

test size-rank-orders {candidates with unequal goal figures rank the same given in either order, and a tie goes to the smaller area} -body {
    set a {n nfet_01v8_lvt pd {0.84 0.15} pg {0.42 0.15} pu {0.42 0.35} area 8.0 goal 20.0}
    set b {n nfet_01v8_lvt pd {0.84 0.2} pg {0.42 0.15} pu {0.42 0.35} area 8.1 goal 25.0}
    set c {n nfet_01v8_lvt pd {0.7 0.15} pg {0.42 0.15} pu {0.42 0.5} area 7.9 goal 20.0}
    set names {apply {{list} {lmap x $list {dict get $x area}}}}
    list [{*}$names [asaki::size::rank [list $a $b $c] rsnm_mu_over_sigma]] \
        [{*}$names [asaki::size::rank [list $c $b $a] rsnm_mu_over_sigma]] \
        [{*}$names [asaki::size::rank [list $b $a $c] area]] \
        [{*}$names [asaki::size::rank [list $c $a $b] area]]
} -result {{8.1 7.9 8.0} {8.1 7.9 8.0} {7.9 8.0 8.1} {7.9 8.0 8.1}}

test size-rank-tie-sizes {candidates equal in goal and area rank by their sizes, whatever order they come in} -body {
    set a {n nfet_01v8_lvt pd {0.84 0.15} pg {0.42 0.15} pu {0.42 0.35} area 8.0 goal 20.0}
    set b {n nfet_01v8_lvt pd {0.7 0.15} pg {0.42 0.15} pu {0.42 0.35} area 8.0 goal 20.0}
    set names {apply {{list} {lmap x $list {lindex [dict get $x pd] 0}}}}
    list [{*}$names [asaki::size::rank [list $a $b] rsnm_mu_over_sigma]] [{*}$names [asaki::size::rank [list $b $a] rsnm_mu_over_sigma]]
} -result {{0.7 0.84} {0.7 0.84}}

test size-rank-refused {an unknown goal, and a candidate without the goal's figure, fail} -body {
    set a {n nfet_01v8_lvt pd {0.84 0.15} pg {0.42 0.15} pu {0.42 0.35} area 8.0}
    list [catch {asaki::size::rank [list $a] speed} first] $first [catch {asaki::size::rank [list $a] rsnm_mu_over_sigma} second]
} -result {1 {no goal 'speed': the goals are rsnm_mu_over_sigma and area} 1}

test size-binding-rows {the binding rows are the specification's rows less the stretch rows} -body {
    lmap row [asaki::size::binding_rows] {dict get $row row}
} -result {hold_snm read_snm_tt read_snm write_trip write_trip_range leakage_tt read_time_tt read_snm_mu_over_sigma write_trip_range_mc}

test size-feasible-edges {a candidate just inside every binding row is feasible, and one just past any single row is not, on each row} -body {
    set inside [tests::size::figures_at 1e-6]
    set result [list [dict get [asaki::size::feasible $inside] feasible]]
    foreach row [asaki::size::binding_rows] {
        set name [dict get $row row]
        set figures $inside
        set past [tests::size::figures_at -1e-6]
        dict set figures $name [dict get $past $name]
        set verdict [asaki::size::feasible $figures]
        lappend result $name [dict get $verdict feasible] [dict get $verdict rows $name met]
    }
    set result
} -result {1 hold_snm 0 0 read_snm_tt 0 0 read_snm 0 0 write_trip 0 0 write_trip_range 0 0 leakage_tt 0 0 read_time_tt 0 0 read_snm_mu_over_sigma 0 0 write_trip_range_mc 0 0}

test size-feasible-missing {a binding row without a figure, or with a garbled one, is missed and the candidate infeasible} -body {
    set figures [tests::size::figures_at 1e-6]
    dict unset figures write_trip_range_mc
    set first [asaki::size::feasible $figures]
    set figures [tests::size::figures_at 1e-6]
    dict set figures read_snm 0.05x
    set second [asaki::size::feasible $figures]
    list [dict get $first feasible] [dict get $first rows write_trip_range_mc met] [dict get $second feasible] [dict get $second rows read_snm met]
} -result {0 0 0 0}

test size-feasible-margin {a row's margin is its worst value less its limit for a minimum and the reverse for a maximum} -body {
    set figures [tests::size::figures_at 1e-6]
    dict set figures hold_snm 0.150
    dict set figures leakage_tt 150e-12
    set verdict [asaki::size::feasible $figures]
    list [format %.3f [dict get $verdict rows hold_snm margin]] [format %.0e [dict get $verdict rows leakage_tt margin]]
} -result {0.050 5e-11}

# a candidate with its verdict, feasible or with one row just past its limit
proc tests::size::candidate {area goal {past ""}} {
    set figures [figures_at 1e-3]
    if {$past ne ""} {
        dict set figures $past [dict get [figures_at -1e-3] $past]
    }
    dict create n nfet_01v8_lvt pd {0.84 0.15} pg {0.42 0.15} pu {0.42 0.35} area $area goal $goal \
        verdict [asaki::size::feasible $figures]
}

test size-choose-at-area {the record takes the best feasible candidate at the area, passing over a better one that misses a row} -body {
    set best [tests::size::candidate 8.1 30.0 write_trip_range_mc]
    set next [tests::size::candidate 8.0 25.0]
    set chosen [asaki::size::choose [asaki::size::rank [list $next $best] rsnm_mu_over_sigma] {}]
    list [dict get $chosen at_area] [dict get $chosen cell area] [dict get $chosen says]
} -result {1 8.0 {the best feasible candidate at the area}}

test size-choose-smallest {with no feasible candidate at the area the record takes the smallest feasible cell and says so} -body {
    set at [tests::size::candidate 8.1 30.0 write_trip]
    set small [tests::size::candidate 7.2 20.0]
    set smaller [tests::size::candidate 6.9 18.0 hold_snm]
    set larger [tests::size::candidate 7.5 19.0]
    set chosen [asaki::size::choose [list $at] [list $larger $smaller $small]]
    list [dict get $chosen at_area] [dict get $chosen cell area] [dict get $chosen says]
} -result {0 7.2 {no candidate at the area meets every binding row: the record takes the smallest feasible cell, 7.2000 um2}}

test size-choose-none {with no feasible cell anywhere the choice fails and leaves the record} -body {
    asaki::size::choose [list [tests::size::candidate 8.1 30.0 read_snm]] [list [tests::size::candidate 7.0 20.0 leakage_tt]]
} -returnCodes error -result {no candidate meets every binding row, at the area or below it, so the record is left as it was}

test size-table-misses {the ranked table keeps a candidate that misses a row, marks the miss, and gives every binding row a column} -body {
    set ranked [asaki::size::rank [list [tests::size::candidate 8.0 25.0] [tests::size::candidate 8.1 30.0 write_trip_range_mc]] rsnm_mu_over_sigma]
    set lines [split [asaki::size::table $ranked rsnm_mu_over_sigma] \n]
    list [llength $lines] [llength [split [lindex $lines 0] \t]] [string match *\\* [lindex [split [lindex $lines 1] \t] end]] \
        [string match *\\* [lindex [split [lindex $lines 2] \t] end]] [lindex [split [lindex $lines 1] \t] 6]
} -result {3 16 1 0 30.000}
