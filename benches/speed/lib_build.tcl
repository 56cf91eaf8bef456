#!/usr/bin/env tclsh
# time of asaki lib build against its parse bound: the samples times one
# ngspice start that loads the same model section, divided by the jobs

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root tcl]
package require asaki

set options [asaki::options::parse speed {samples 200} $argv]
set jobs [dict get $options jobs]
set samples [asaki::options::integer speed samples [dict get $options samples] 2]
set folder [file normalize [dict get $options dir]]
file delete -force $folder

# parse bound: as many starts at once as the build runs, three times, the median kept
set starts {}
for {set index 1} {$index <= $jobs} {incr index} {
    set run [file join $folder starts $index]
    asaki::spice::prepare $run [join [list "* one ngspice start" \
        ".lib [asaki::spice::library] tt_mm" ".option seed=$index" \
        "Xdevice d g s 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15" \
        "Vd d 0 0.6" "Vg g 0 0.6" "Vs s 0 0" \
        ".control" "op" "print @m.xdevice.msky130_fd_pr__nfet_01v8_lvt\[delvto\]" ".endc" ".end"] \n]
    lappend starts $run
}
set times {}
for {set round 0} {$round < 3} {incr round} {
    set begin [clock milliseconds]
    asaki::spice::batch $starts $jobs {apply {{folder code} {
        asaki::spice::check $folder $code [asaki::spice::read_log $folder]
    }}}
    lappend times [expr {([clock milliseconds] - $begin) / 1000.0}]
}
set start [lindex [lsort -real $times] 1]
set bound [expr {$samples * $start / $jobs}]

puts [format "one ngspice start with %d at once: %.2f s, the median of %s s; parse bound %.1f s" \
    $jobs $start [join $times {, }] $bound]

# the two usage lines of the library; a library that fails its fit's limits is still timed
foreach {device w l seed} {nfet_01v8_lvt 0.42 0.15 11 pfet_01v8_lvt 0.42 0.35 12} {
    set begin [clock milliseconds]
    set status [catch {exec [info nameofexecutable] [file join $root bin asaki] lib build -dev $device -w $w -l $l \
        -samples $samples -seed $seed -jobs $jobs -dir [file join $folder build] 2>@1} output]
    set build [expr {([clock milliseconds] - $begin) / 1000.0}]
    set ratio [expr {$build / $bound}]
    puts [format "%s: %d samples, %d jobs, %.1f s, ratio %.2f against a budget of 1.2: %s%s" $device $samples $jobs \
        $build $ratio [expr {$ratio <= 1.2 ? "met" : "missed"}] [expr {$status ? " (the build failed: [lindex [lsearch -all -inline [split $output \n] asaki:*] end])" : ""}]]
}
