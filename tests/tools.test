source tcl/spice.tcl

namespace eval tests::tools {
    variable folder [file normalize build/tests/tools]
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

# the sweep prints one row a figure: name bench corner temp vdd figure value
proc tests::tools::sweep {name text} {
    variable folder
    set errors [file join $folder $name.err]
    if {[catch {exec [info nameofexecutable] benches/sweep.tcl [plan $name $text] -jobs 2 \
            -dir [file join $folder $name] 2> $errors} rows]} {
        set channel [open $errors]
        set message [read -nonewline $channel]
        close $channel
        error $message
    }
    return $rows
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

# sizing sweep
test sweep-against-bench {the sweep's read SNM at tt equals the read bench on the committed sizes} -body {
    set rows [tests::tools::sweep committed {
        set candidates {committed {}}
        set conditions {{read tt 27 0.6} {write fs -40 0.57}}
    }]
    lmap row [split $rows \n] {lrange $row 1 end}
} -result {{read tt 27 0.6 read_snm_mv 107.40} {write fs -40 0.57 write_trip_mv 111.78}}

test sweep-candidate-sizes {a candidate's sizes reach the deck, and a longer pull-up raises the write trip} -body {
    set rows [tests::tools::sweep longer {
        set candidates {short {pu_l 3} long {pu_l 8}}
        set conditions {{write fs -40 0.57}}
    }]
    foreach row [split $rows \n] {
        dict set trip [lindex $row 0] [lindex $row end]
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

# cell geometry without Magic
source layout/geometry.tcl

proc tests::tools::cell_size {changes} {
    source layout/sizes.tcl
    array set sizes $changes
    list {*}[geometry::cell_size sizes] [format %.2f [geometry::cell_area sizes]]
}

test geometry-against-lef {the cell size from layout/geometry.tcl equals the SIZE that Magic wrote into the LEF} -body {
    set channel [open lef/asaki_sram6t.lef]
    regexp {SIZE\s+(\S+)\s+BY\s+(\S+)} [read $channel] -> width height
    close $channel
    lassign [tests::tools::cell_size {}] computed_width computed_height area
    list [expr {abs($computed_width - $width) < 0.0005}] [expr {abs($computed_height - $height) < 0.0005}] $area
} -result {1 1 47.54}

test geometry-short-pull-up {a pull-up too short for the floorplan's gate stubs fails and names its length} -body {
    tests::tools::cell_size {pu_l 0.5}
} -returnCodes error -match glob -result {pu_l 0.5 is too short*}
