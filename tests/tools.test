source tests/common.tcl

namespace eval tests::tools {
    namespace path ::tests
    variable folder [file normalize build/tests/tools]
    variable usage {usage: tclsh benches/sweep.tcl PLAN [-jobs N] [-dir FOLDER]}
    file delete -force $folder
    file mkdir $folder
}

proc tests::tools::plan {name text} {
    variable folder
    set path [file join $folder $name.tcl]
    set channel [open $path w]
    puts $channel $text
    close $channel
    return $path
}

# exit status, output and errors of one sweep. no time limit is set, so a sweep that
# hangs holds make test until CI's own limit ends it
proc tests::tools::call {name arguments} {
    variable folder
    tests::call $folder $name [info nameofexecutable] benches/sweep.tcl {*}$arguments
}

# the sweep prints one row a figure: name bench corner temp vdd figure value
proc tests::tools::sweep {name text} {
    variable folder
    lassign [call $name [list [plan $name $text] -jobs 2 -dir [file join $folder $name]]] status rows errors
    if {$status != 0} {
        error $errors
    }
    return $rows
}

# one read run under the given options
proc tests::tools::refused {name args} {
    set plan [plan $name {
        set candidates {committed {}}
        set conditions {{read tt 27 0.6}}
    }]
    call $name [list $plan {*}$args]
}

# one bench deck on the committed sizes
proc tests::tools::bench {bench section temp vdd} {
    variable folder
    set run [file join $folder bench_$bench]
    set log [asaki::spice::run $run [deck_at "$bench bench at $section $temp $vdd" $section $temp $vdd \
        [cell] [include benches/$bench.sp]]]
    return [list $run $log]
}

proc tests::tools::compare {figure sweep bench} {
    puts [format "%s: sweep %.2f, bench %.3f" $figure $sweep $bench]
    if {abs($sweep - $bench) <= 0.1} {
        return within
    }
    return [format "%.3f against %.3f" $sweep $bench]
}

# printed values
test spice-value-found {a value printed by ngspice is read back with or without its plot name} -body {
    list [asaki::spice::value "x\nwrite_trip_mv = 1.117998e+02\n" write_trip_mv] \
        [asaki::spice::value "op2.cell_leakage_pa = 4.5e+00" cell_leakage_pa]
} -result {1.117998e+02 4.5e+00}

test spice-value-missing {a figure that ngspice did not print fails} -body {
    asaki::spice::value "trip = 0.1\n" write_trip_mv
} -returnCodes error -result {no value of write_trip_mv in the ngspice log}

test spice-value-garbled {a figure printed as no number fails} -body {
    asaki::spice::value "write_trip_mv = nan" write_trip_mv
} -returnCodes error -result {no value of write_trip_mv in the ngspice log}

# ngspice prints an Error line for a failed measure and still exits 0
test spice-run-failed-measure {a deck whose measure fails makes the run fail with ngspice's Error line} -body {
    asaki::spice::run [file join $tests::tools::folder failed_measure] [tests::contents tests/cases/failed_meas.sp]
} -returnCodes error -match glob -result {ngspice in */failed_measure: Error: measure*t1*}

test spice-check-exit {a non-zero exit fails and carries the Error line} -body {
    asaki::spice::check run 1 "Circuit: x\nError: unknown subckt: xdut\n"
} -returnCodes error -result {ngspice exited 1 in run: Error: unknown subckt: xdut}

test spice-check-clean {a log without an Error line and exit 0 passes} -body {
    asaki::spice::check run 0 "Circuit: x\nno Errors here\n"
} -result {}

test spice-figures-found {every figure in mV or pA is read, with or without its plot name} -body {
    asaki::spice::figures "x\nwrite_trip_mv = 1.117998e+02\nop2.cell_leakage_pa = 4.5e+00\ncrossings = 2\ntrip = 0.1\n"
} -result {write_trip_mv 1.117998e+02 cell_leakage_pa 4.5e+00}

test spice-figures-garbled {a figure printed as no number fails and names the figure} -body {
    asaki::spice::figures "read_snm_mv = 107.4\nwrite_trip_mv = nan\n"
} -returnCodes error -result {write_trip_mv printed as 'nan'}

test spice-figures-none {a log without figures gives an empty dict} -body {
    asaki::spice::figures "trip = 0.1\nno simulations run!\n"
} -result {}

# sizing sweep
test sweep-against-bench {the sweep's read SNM at tt and write trip at fs equal the bench decks within 0.1 mV} -body {
    set rows [tests::tools::sweep committed {
        set candidates {committed {}}
        set conditions {{read tt 27 0.6} {write fs -40 0.57}}
    }]
    foreach row [split $rows \n] {
        dict set sweep [lindex $row 5] [lindex $row 6]
    }

    lassign [tests::tools::bench read tt 27 0.6] run log
    set printed [exec [info nameofexecutable] benches/snm.tcl read_snm_mv $run 0.6]
    set read [asaki::spice::value $printed read_snm_mv]
    lassign [tests::tools::bench write fs -40 0.57] run log
    set write [asaki::spice::value $log write_trip_mv]

    list read_snm_mv [tests::tools::compare "read snm at tt, mV" [dict get $sweep read_snm_mv] $read] \
        write_trip_mv [tests::tools::compare "write trip at fs, -40 C, 0.57 V, mV" [dict get $sweep write_trip_mv] $write]
} -result {read_snm_mv within write_trip_mv within}

test sweep-candidate-sizes {a candidate's sizes reach the deck, and a longer pull-up raises the write trip} -body {
    set rows [tests::tools::sweep longer {
        set candidates {short {pu_l 3} long {pu_l 8}}
        set conditions {{write fs -40 0.57}}
    }]
    set trip {}
    foreach row [split $rows \n] {
        if {[lindex $row 5] eq "write_trip_mv"} {
            dict set trip [lindex $row 0] [lindex $row end]
        }
    }
    expr {[dict get $trip short] < [dict get $trip long] ? "longer is higher" : $trip}
} -result {longer is higher}

test sweep-unknown-corner {a corner the kit lacks stops the sweep with an error that names it} -body {
    tests::tools::sweep nokit {
        set candidates {committed {}}
        set conditions {{read nokit 27 0.6}}
    }
} -returnCodes error -match glob -result {*'nokit'*}

test sweep-failed-run {a run that prints no figure is reported as failed, never as a figure} -body {
    set rows [tests::tools::sweep failed {
        set candidates {broken {pd_w 0.1}}
        set conditions {{read tt 27 0.6}}
    }]
    lrange [lindex [split $rows \n] 0] 5 end
} -match glob -result {failed *}

test sweep-no-candidates {a plan without candidates finishes with an empty table} -body {
    set plan [tests::tools::plan no_candidates {
        set candidates {}
        set conditions {{read tt 27 0.6}}
    }]
    tests::tools::call no_candidates [list $plan -dir [file join $tests::tools::folder no_candidates]]
} -result {0 {} {}}

test sweep-no-conditions {a plan without conditions finishes with an empty table} -body {
    set plan [tests::tools::plan no_conditions {
        set candidates {committed {}}
        set conditions {}
    }]
    tests::tools::call no_conditions [list $plan -dir [file join $tests::tools::folder no_conditions]]
} -result {0 {} {}}

test sweep-unknown-option {an unknown option is refused with the usage line} -body {
    tests::tools::refused unknown_option -job 1
} -result [list 2 {} "sweep: Illegal option \"-job\"\n$tests::tools::usage"]

test sweep-jobs-no-value {an option without its value is refused with the usage line, not a Tcl trace} -body {
    tests::tools::refused jobs_no_value -jobs
} -result [list 2 {} "sweep: Option \"jobs\" requires an argument\n$tests::tools::usage"]

test sweep-jobs-zero {zero jobs are refused with the usage line} -body {
    tests::tools::refused jobs_zero -jobs 0
} -result [list 2 {} "sweep: -jobs takes a whole number of at least 1, not '0'\n$tests::tools::usage"]

test sweep-jobs-word {a job count that is no number is refused with the usage line} -body {
    tests::tools::refused jobs_word -jobs x
} -result [list 2 {} "sweep: -jobs takes a whole number of at least 1, not 'x'\n$tests::tools::usage"]

# cell geometry without Magic
source layout/geometry.tcl

proc tests::tools::cell_size {changes} {
    source layout/sizes.tcl
    array set sizes $changes
    list {*}[geometry::pitch sizes] [format %.4f [geometry::cell_area sizes]]
}

# each drawn size set: its name, sizes file, and the folders of its GDS and .mag and of its LEF
proc tests::tools::drawn_sets {} {
    set found [list shipped layout/sizes.tcl build/layout build/lef asaki_sram6t]
    foreach path [lsort [glob layout/sets/*.tcl]] {
        set name [file rootname [file tail $path]]
        lappend found $name $path build/sets/$name build/sets/$name asaki_sram6t_$name
    }
    return $found
}

proc tests::tools::sizes_of {path} {
    source $path
    array get sizes
}

# the x and y steps, in um, at which the built 2x2 array places its four instances,
# and whether each is mirrored as its place asks
proc tests::tools::array_steps {mag cell} {
    if {![file readable $mag]} {
        error "$mag is missing: make layout sets builds it"
    }
    set text [tests::contents $mag]
    set steps {}
    foreach {all name a b c d e f} [regexp -all -inline -line "^use $cell +(X\\d\\d)\\n\\S+ \\S+\\ntransform (\\S+) (\\S+) (\\S+) (\\S+) (\\S+) (\\S+)" $text] {
        dict set steps $name [list $a $e [expr {$c * 0.005}] [expr {$f * 0.005}]]
    }
    if {[lsort [dict keys $steps]] ne {X00 X01 X10 X11}} {
        error "$mag does not place X00, X01, X10 and X11 of $cell: [dict keys $steps]"
    }
    lassign [dict get $steps X10] a e x_step
    lassign [dict get $steps X01] a1 e1 - y_step
    list [expr {$x_step / 2}] [expr {$y_step / 2}] [dict get $steps X00] [lrange [dict get $steps X10] 0 1] \
        [lrange [dict get $steps X01] 0 1] [lrange [dict get $steps X11] 0 1]
}

test geometry-pitch-array {for each drawn size set, the pitch of layout/geometry.tcl is the step at which the built 2x2 array places the cell, mirrored about each edge} -body {
    set result {}
    foreach {name path folder lef_folder cell} [tests::tools::drawn_sets] {
        unset -nocomplain drawn
        array set drawn [tests::tools::sizes_of $path]
        lassign [geometry::pitch drawn] width height
        lassign [tests::tools::array_steps $folder/${cell}_2x2.mag $cell] x_step y_step x00 x10 x01 x11
        lappend result $name [expr {abs($x_step - $width) < 1e-9 && abs($y_step - $height) < 1e-9}] $x00 $x10 $x01 $x11
    }
    set result
} -result {shipped 1 {1 1 0.0 0.0} {-1 1} {1 -1} {-1 -1} doubled_pass_gate 1 {1 1 0.0 0.0} {-1 1} {1 -1} {-1 -1} long 1 {1 1 0.0 0.0} {-1 1} {1 -1} {-1 -1} long_pull_down 1 {1 1 0.0 0.0} {-1 1} {1 -1} {-1 -1} min 1 {1 1 0.0 0.0} {-1 1} {1 -1} {-1 -1} regular 1 {1 1 0.0 0.0} {-1 1} {1 -1} {-1 -1} usage 1 {1 1 0.0 0.0} {-1 1} {1 -1} {-1 -1}}

test geometry-against-lef {for each drawn size set, the LEF of the cell and of its 2x2 array that Magic wrote gives the pitch of layout/geometry.tcl as SIZE, from an ORIGIN at the pitch's corner} -body {
    set result {}
    foreach {name path folder lef_folder cell} [tests::tools::drawn_sets] {
        unset -nocomplain drawn
        array set drawn [tests::tools::sizes_of $path]
        lassign [geometry::pitch drawn] width height
        set ok 1
        foreach lef [list $lef_folder/$cell.lef $lef_folder/${cell}_2x2.lef] times {1 2} {
            if {![file readable $lef]} {
                error "$lef is missing: make layout sets builds it"
            }
            set text [tests::contents $lef]
            if {![regexp {SIZE\s+(\S+)\s+BY\s+(\S+)} $text -> x y] || ![regexp {ORIGIN\s+(\S+)\s+(\S+)} $text -> ox oy]} {
                error "$lef has no SIZE or ORIGIN"
            }
            set ok [expr {$ok && abs($x - $times * $width) < 0.0005 && abs($y - $times * $height) < 0.0005 && $ox == 0 && $oy == 0}]
        }
        lappend result $name $ok
    }
    set result
} -result {shipped 1 doubled_pass_gate 1 long 1 long_pull_down 1 min 1 regular 1 usage 1}

# the box of the placed 2x2 array, from Magic's own box of each instance, in um
proc tests::tools::array_box {mag cell} {
    set text [tests::contents $mag]
    set corners {}
    foreach {all a b c d e f x1 y1 x2 y2} [regexp -all -inline -line "^use $cell +X\\d\\d\\n\\S+ \\S+\\ntransform (\\S+) (\\S+) (\\S+) (\\S+) (\\S+) (\\S+)\\nbox (\\S+) (\\S+) (\\S+) (\\S+)" $text] {
        foreach {x y} [list $x1 $y1 $x2 $y2] {
            lappend corners [expr {($a * $x + $b * $y + $c) * 0.005}] [expr {($d * $x + $e * $y + $f) * 0.005}]
        }
    }
    if {[llength $corners] != 16} {
        error "$mag does not give the boxes of four instances of $cell"
    }
    set xs {}
    set ys {}
    foreach {x y} $corners {
        lappend xs $x
        lappend ys $y
    }
    list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys] \
        [expr {$x2 - $x1}] [expr {$y2 - $y1}]
}

test geometry-array-box {for each drawn size set, the box that Magic gives the placed 2x2 array exceeds the cell's own by one pitch each way} -body {
    set result {}
    foreach {name path folder lef_folder cell} [tests::tools::drawn_sets] {
        unset -nocomplain drawn
        array set drawn [tests::tools::sizes_of $path]
        lassign [geometry::pitch drawn] width height
        lassign [tests::tools::array_box $folder/${cell}_2x2.mag $cell] x1 y1 x2 y2 cell_x cell_y
        lappend result $name [expr {abs($x2 - $x1 - $cell_x * 0.005 - $width) < 0.0005 && abs($y2 - $y1 - $cell_y * 0.005 - $height) < 0.0005}]
    }
    set result
} -result {shipped 1 doubled_pass_gate 1 long 1 long_pull_down 1 min 1 regular 1 usage 1}

test geometry-array-area {the 2x2 array of each drawn size set covers four pitches} -body {
    set result {}
    foreach {name path folder lef_folder cell} [tests::tools::drawn_sets] {
        unset -nocomplain drawn
        array set drawn [tests::tools::sizes_of $path]
        lassign [tests::tools::array_steps $folder/${cell}_2x2.mag $cell] x_step y_step
        lappend result $name [expr {abs(4 * $x_step * $y_step - 4 * [geometry::cell_area drawn]) < 1e-9}]
    }
    set result
} -result {shipped 1 doubled_pass_gate 1 long 1 long_pull_down 1 min 1 regular 1 usage 1}

test geometry-pitches {the pitch of the shipped cell and of a cell of minimum devices, in um and um2} -body {
    list [tests::tools::cell_size {}] \
        [tests::tools::cell_size {pd_w 0.42 pd_l 0.15 pg_w 0.42 pg_l 0.15 pu_l 0.35}]
} -result {{6.4 7.38 47.2320} {3.88 1.73 6.7124}}

test geometry-limits {a size just outside each limit of the floorplan is refused with the limit, and one at each limit is accepted (layout-grid-draws draws them)} -body {
    set result {}
    foreach {key low high} {pd_w 0.42 4.0 pd_l 0.15 6.0 pg_w 0.42 4.0 pg_l 0.15 6.0 pu_l 0.35 6.0} {
        foreach value [list [expr {$low - 0.005}] $low $high [expr {$high + 0.005}]] {
            if {[catch {tests::tools::cell_size [list $key $value]} problem]} {
                lappend result $problem
            } else {
                lappend result ok
            }
        }
    }
    foreach value {0.415 0.425} {
        catch {tests::tools::cell_size [list pu_w $value]} problem
        lappend result $problem
    }
    join $result \n
} -result {pd_w 0.415 um is outside the floorplan's limits of 0.42 to 4.0 um
ok
ok
pd_w 4.005 um is outside the floorplan's limits of 0.42 to 4.0 um
pd_l 0.145 um is outside the floorplan's limits of 0.15 to 6.0 um
ok
ok
pd_l 6.005 um is outside the floorplan's limits of 0.15 to 6.0 um
pg_w 0.415 um is outside the floorplan's limits of 0.42 to 4.0 um
ok
ok
pg_w 4.005 um is outside the floorplan's limits of 0.42 to 4.0 um
pg_l 0.145 um is outside the floorplan's limits of 0.15 to 6.0 um
ok
ok
pg_l 6.005 um is outside the floorplan's limits of 0.15 to 6.0 um
pu_l 0.345 um is outside the floorplan's limits of 0.35 to 6.0 um
ok
ok
pu_l 6.005 um is outside the floorplan's limits of 0.35 to 6.0 um
pu_w 0.415 um is outside the floorplan's limit: it draws pu_w 0.42 um only
pu_w 0.425 um is outside the floorplan's limit: it draws pu_w 0.42 um only}

test geometry-devices {a device the floorplan does not draw is refused and named, nfet_01v8 is drawn} -body {
    set result {}
    foreach {key value} {nfet nokit nfet sky130_fd_pr__nfet_01v8 pfet sky130_fd_pr__pfet_01v8 nfet sky130_fd_pr__nfet_01v8_lvt} {
        if {[catch {tests::tools::cell_size [list $key $value]} problem]} {
            lappend result $problem
        } else {
            lappend result ok
        }
    }
    join $result \n
} -result {nfet nokit is not drawn by this floorplan: it draws sky130_fd_pr__nfet_01v8_lvt or sky130_fd_pr__nfet_01v8
ok
pfet sky130_fd_pr__pfet_01v8 is not drawn by this floorplan: it draws sky130_fd_pr__pfet_01v8_lvt
ok}

test geometry-off-grid {a size off the 5 nm grid fails and names the size} -body {
    tests::tools::cell_size {pd_w 0.843}
} -returnCodes error -result {0.843 um is off the 5 nm grid}

test geometry-garbled {a size that is no number, or a missing one, is refused} -body {
    list [catch {tests::tools::cell_size {pg_l 0.1x}} first] $first \
        [catch {geometry::pitch nothing} second] $second
} -result {1 {size '0.1x' is not a number} 1 {no sizes(nfet)}}
