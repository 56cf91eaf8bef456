source tests/common.tcl
source benches/speed/ngspice_loop.tcl

namespace eval tests::ngspice_loop {
    namespace path ::tests
    variable folder [file normalize build/tests/ngspice_loop]
    variable runs [dict create]
    file delete -force $folder
    file mkdir $folder
}

# exit status, output and errors of the loop with its own work folder
proc tests::ngspice_loop::call {name args} {
    variable folder
    tests::call $folder $name [info nameofexecutable] benches/speed/ngspice_loop.tcl \
        -dir [file join $folder $name] {*}$args
}

# one loop run, kept for the tests that follow; a failed run fails each of them
proc tests::ngspice_loop::run {name args} {
    variable runs
    if {![dict exists $runs $name]} {
        dict set runs $name [call $name {*}$args]
    }
    lassign [dict get $runs $name] status output errors
    if {$status != 0} {
        error "the loop run $name failed: $errors"
    }
    return $output
}

# delvto of every device, as {seed {value ...} ...} in the order of the samples
proc tests::ngspice_loop::draws {name} {
    variable folder
    set draws {}
    foreach line [split [contents [file join $folder $name run draws.txt]] \n] {
        if {[regexp {^sample ([0-9]+)$} $line -> seed]} {
            dict set draws $seed {}
        } elseif {[info exists seed] && [regexp {^\S+\[delvto\] = (\S+)$} $line -> value]} {
            dict lappend draws $seed $value
        } else {
            error "draws.txt of $name: unexpected line '$line'"
        }
    }
    return $draws
}

# the levels of a curve that wrdata wrote
proc tests::ngspice_loop::levels {path} {
    lmap {x y} [regexp -all -inline {\S+} [contents $path]] {set y}
}

# the first sample's butterflies and write trips of a run against the benches on the same
# draw, which .option seed gives them in the benches' HSPICE mode as in the loop's Spectre
# mode: 1 for each curve and trip that agrees
proc tests::ngspice_loop::against_benches {name} {
    variable folder
    set loop [file join $folder $name run]
    set seeds [dict keys [draws $name]]
    set seed [lindex $seeds 0]
    set results {}
    foreach bench {hold read write} {
        set run [file join $folder ${bench}_bench]
        set log [asaki::spice::run $run [deck_at "$bench bench at seed $seed" tt_mm 27 0.6 [cell] \
            ".option seed=$seed" [include benches/$bench.sp]]]
        if {$bench eq "write"} {
            set trips [dict get [ngspice_loop::trips $loop $seeds] $seed]
            foreach side {bl blb} trip $trips {
                set figure [asaki::spice::value $log write_trip_${side}_mv]
                puts [format "write trip of the %s side: loop %.4f mV, bench %.4f mV" $side $trip $figure]
                # the ramp moves 60 uV a time step, and the loop's extra nodes and 1e15 ohm paths
                # give its steps other places than the bench's: the trips agreed within 7 uV
                lappend results [expr {abs($trip - $figure) < 0.01}]
            }
            continue
        }
        foreach curve {qb q} {
            set mine [levels [file join $loop ${bench}_${curve}_$seed.txt]]
            set theirs [levels [file join $run curve_$curve.txt]]
            set worst 0
            foreach one $mine other $theirs {
                set worst [expr {max($worst, abs($one - $other))}]
            }
            puts [format "%s curve_%s: %d and %d points, largest difference %.2f uV" \
                $bench $curve [llength $mine] [llength $theirs] [expr {1e6 * $worst}]]
            lappend results [expr {[llength $mine] == 601 && [llength $theirs] == 601 && $worst < 10e-6}]
        }
    }
    return $results
}

test ngspice-loop-samples-differ {two samples of one run draw different delvto, and the run prints both figures last} -body {
    set output [tests::ngspice_loop::run first -samples 2 -seed 3]
    set draws [tests::ngspice_loop::draws first]
    lassign [dict values $draws] one two
    puts "delvto of the first sample: [join $one {, }]; of the second: [join $two {, }]"
    list [dict size $draws] [llength $one] [expr {$one ne $two ? "differ" : "equal"}] \
        [regexp {^ngspice_per_sample_s = [0-9.]+  ngspice_per_read_butterfly_s = [0-9.]+$} [lindex [split $output \n] end]]
} -result {2 6 differ 1}

# another sample count on purpose: a sample's seed follows from the seed and its index alone
test ngspice-loop-same-seed {the same seed gives the same first sample's delvto in a run of another length} -body {
    tests::ngspice_loop::run first -samples 2 -seed 3
    tests::ngspice_loop::run again -samples 3 -seed 3
    set first [tests::ngspice_loop::draws first]
    set again [tests::ngspice_loop::draws again]
    list [expr {[lindex $first 0] == [lindex $again 0] ? "same seed" : "seeds [lindex $first 0] and [lindex $again 0]"}] \
        [expr {[lindex $first 1] eq [lindex $again 1] ? "same draw" : "[lindex $first 1] against [lindex $again 1]"}]
} -result {{same seed} {same draw}}

test ngspice-loop-missing-cell {a cell file that is not there fails with one error line and starts no ngspice} -body {
    lassign [tests::ngspice_loop::call missing_cell -cell tests/cases/absent.spice -samples 2] status output errors
    list $status [llength [split [string trim $errors] \n]] [string match "ngspice_loop: cannot read the cell netlist *absent.spice" $errors] \
        $output [file exists [file join $tests::ngspice_loop::folder missing_cell run deck.sp]]
} -result {1 1 1 {} 0}

test ngspice-loop-repeated-draw {a sample that drew the delvto of the sample before fails the run} -body {
    set run [file join $tests::ngspice_loop::folder repeated_draw]
    file mkdir $run
    set devices [ngspice_loop::devices cells/asaki_sram6t.spice]
    set channel [open [file join $run draws.txt] w]
    foreach seed {11 12} {
        puts $channel "sample $seed"
        foreach {instance vector} $devices {
            puts $channel "$vector = 1.000000e-03"
        }
    }
    close $channel
    ngspice_loop::draws $run $devices {11 12}
} -returnCodes error -match glob -result {sample seed 12 did not redraw the mismatch*}

test ngspice-loop-benches {the first sample's butterflies and write trips are those of hold.sp, read.sp and write.sp} -body {
    tests::ngspice_loop::run first -samples 2 -seed 3
    tests::ngspice_loop::against_benches first
} -result {1 1 1 1 1 1}
