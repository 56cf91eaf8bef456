#!/usr/bin/env tclsh
# time of asaki cell eval, 1000 cells at five corners, on one job and on eight, against
# direct ngspice Monte Carlo of the same cell in one process that redraws the mismatch

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root tcl]
package require asaki

set options [asaki::options::parse speed {cells 1000 samples 40} $argv]
set jobs [dict get $options jobs]
set cells [asaki::options::integer speed cells [dict get $options cells] 2]
set samples [asaki::options::integer speed samples [dict get $options samples] 2]
set folder [file normalize [dict get $options dir]]
set corners {tt ss ff sf fs}
set sizes {-pd 0.84/0.35 -pg 1.68/0.8 -pu 0.42/6}
set budgets [dict create 1 60.0 8 10.0]
source [file join $root benches speed timed.tcl]
set work [fresh_work $root $folder]

set asaki [list [info nameofexecutable] [file join $root bin asaki]]
lassign [timed $folder fits {*}$asaki cell eval {*}$sizes -mc 2 -dir $work -jobs $jobs] fit_wall fit_user fit_system
puts [format "device fits of five corners, -jobs %d: %.1f s" $jobs $fit_wall]

set results [dict create]
foreach count [dict keys $budgets] {
    lassign [timed $folder cells_$count {*}$asaki cell eval {*}$sizes -corners $corners -mc $cells -dir $work -jobs $count] wall user system
    dict set results $count [dict create wall $wall cpu [expr {$user + $system}]]
    puts [format "cell eval of %d cells at %d corners, -jobs %d: %.2f s, %.2f s of CPU" $cells [llength $corners] $count $wall [expr {$user + $system}]]
}

# CPU seconds of this thread so far, read as the ngspice loop reads its own
proc thread_seconds {} {
    expr {[lindex [fileutil::cat /proc/self/schedstat] 0] / 1e9}
}

# one read butterfly of the solver alone, list handling included. The loop runs inside a
# procedure, because at the top level each variable is looked up by name, which cost
# about 0.3 ms a butterfly
proc read_butterfly {models points repeats} {
    set grid {}
    for {set index 0} {$index < $points} {incr index} {
        lappend grid [expr {0.6 * $index / ($points - 1)}]
    }
    set begin [thread_seconds]
    for {set index 0} {$index < $repeats} {incr index} {
        set a {}
        set b {}
        foreach x $grid y [asaki::model::curve $models 0.6 $points 1 0.6 0.6] {
            lappend a $x $y
        }
        foreach x $grid y [asaki::model::curve $models 0.6 $points 0 0.6 0.6] {
            lappend b $x $y
        }
        asaki::model::butterfly $a $b
    }
    expr {([thread_seconds] - $begin) / $repeats}
}

set butterflies [dict create]
foreach corner $corners {
    set fits [dict create]
    foreach role {pd pg pu} device {nfet_01v8_lvt nfet_01v8_lvt pfet_01v8_lvt} size {{0.84 0.35} {1.68 0.8} {0.42 6}} {
        set fit [asaki::cell::read_device [asaki::cell::device_path $work [asaki::cell::device_name $device {*}$size $corner 27 0.6]]]
        dict set fits $role [lindex [dict get $fit models] [lsearch -exact [dict get $fit delvto] 0]]
    }
    dict set butterflies $corner [read_butterfly [lmap role {pd pd pg pg pu pu} {dict get $fits $role}] $asaki::cell::points 1000]
}
set butterfly [dict get $butterflies tt]

# the direct side in the same run
set loop [file join $folder ngspice_loop]
if {[catch {exec [info nameofexecutable] [file join $root benches speed ngspice_loop.tcl] \
        -samples $samples -seed 1 -dir $loop > $loop.txt 2> $loop.err} problem]} {
    error "the ngspice loop failed: $problem"
}
set last [lindex [split [string trim [fileutil::cat $loop.txt]] \n] end]
if {![regexp {^ngspice_per_sample_s = (\S+)\s+ngspice_per_read_butterfly_s = (\S+)$} $last -> per_sample per_butterfly]} {
    error "the ngspice loop's last line is '$last'"
}

set model_per_sample [expr {[dict get $results 1 cpu] / ($cells * [llength $corners])}]
puts [format "%-46s %12s %12s %8s" "CPU per" "solver, s" "ngspice, s" ratio]
puts [format "%-46s %12.6f %12.4f %8.0f" "cell-sample: hold, read and write at one corner" \
    $model_per_sample $per_sample [expr {$per_sample / $model_per_sample}]]
puts [format "%-46s %12.6f %12.4f %8.0f" "read butterfly at tt" $butterfly $per_butterfly [expr {$per_butterfly / $butterfly}]]
puts "the solver also gives the write SNM, leakage and read current of each cell-sample; the ngspice loop does not"
puts "solver's read butterfly, ms: [join [lmap corner $corners {format "%s %.3f" $corner [expr {1e3 * [dict get $butterflies $corner]}]}] {, }]"

set status 0
set ratio [expr {$per_butterfly / $butterfly}]
puts [format "read butterfly: the solver %.0f times as fast as the ngspice loop, against at least 100, %s" $ratio [expr {$ratio >= 100 ? "met" : "missed"}]]
if {$ratio < 100} {
    set status 1
}
dict for {count budget} $budgets {
    set wall [dict get $results $count wall]
    puts [format "-jobs %d: %.2f s against %.0f s, %s" $count $wall $budget [expr {$wall <= $budget ? "within" : "over"}]]
    if {$wall > $budget} {
        set status 1
    }
}
exit $status
