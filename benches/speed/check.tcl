#!/usr/bin/env tclsh
# time of asaki check of the shipped cell, 40 samples, against its budget of a minute on
# eight cores, with the devices of both conditions fitted beforehand

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root tcl]
package require asaki

set options [asaki::options::parse speed {samples 40} $argv]
set jobs [dict get $options jobs]
set samples [asaki::options::integer speed samples [dict get $options samples] 2]
set folder [file normalize [dict get $options dir]]
set sizes {-pd 0.84/0.35 -pg 1.68/0.8 -pu 0.42/6}
set budget 60.0
source [file join $root benches speed timed.tcl]
set work [fresh_work $root $folder]

set asaki [list [info nameofexecutable] [file join $root bin asaki]]
lassign [timed $folder eval {*}$asaki cell eval {*}$sizes -corners tt -mc 1000 -dir $work -jobs $jobs] wall
puts [format "cell eval of the shipped cell at tt with its device fits, -jobs %d: %.1f s" $jobs $wall]
lassign [timed $folder first {*}$asaki check -against ngspice -mc 2 -seed 5 -dir $work -jobs $jobs] wall
puts [format "check of 2 samples with the device fits at fs, -40 C, 0.57 V, -jobs %d: %.1f s" $jobs $wall]

lassign [timed $folder check {*}$asaki check -against ngspice -mc $samples -seed 5 -dir $work -jobs $jobs] wall user system
puts [format "check of %d samples, -jobs %d: %.1f s, %.1f s of CPU" $samples $jobs $wall [expr {$user + $system}]]
puts [fileutil::cat [file join $folder check.out]]
puts [format "check: %.1f s against %.0f s, %s" $wall $budget [expr {$wall <= $budget ? "within" : "over"}]]
exit [expr {$wall > $budget}]
