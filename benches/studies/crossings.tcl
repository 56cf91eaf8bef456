#!/usr/bin/env tclsh
# usage: tclsh benches/studies/crossings.tcl [FOLDER]

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root tcl spice.tcl]
source [file join $root layout schematic.tcl]
source [file join $root layout sizes.tcl]
source [file join $root benches snm.tcl]

set folder [file normalize [expr {$argc ? [lindex $argv 0] : "build/studies/crossings"}]]
set cell [schematic_text [array get sizes]]

puts [format "%-6s %5s %5s %9s %9s  %s" corner temp vdd crossings margin "square of each stretch, mV"]
foreach corner {tt ss ff sf fs} {
    foreach {temp vdd} {27 0.6 -40 0.57 -40 0.63 85 0.57 85 0.63} {
        set run [file join $folder ${corner}_${temp}_$vdd]
        asaki::spice::run $run [join [list "* read butterfly at $corner $temp $vdd" \
            [asaki::spice::header $corner $temp $vdd] $cell \
            ".include [file join $root benches read.sp]"] \n]
        set a [snm::read_curve [file join $run curve_qb.txt] $vdd]
        set b [snm::read_curve [file join $run curve_q.txt] $vdd]
        set result [snm::butterfly $a $b]

        # widest point of every stretch of one sign, outer wedges included
        set gaps [snm::gaps $a $b]
        set runs [snm::runs $gaps]
        set squares {}
        for {set index 0} {$index < [llength $runs] / 3} {incr index} {
            set function [expr {[lindex $runs [expr {3 * $index}]] > 0 ? "max" : "min"}]
            lappend squares [format %.1f [expr {1000 * abs([snm::extreme $gaps $runs $index $function]) / sqrt(2)}]]
        }
        puts [format "%-6s %5s %5s %9d %9.1f  %s" $corner $temp $vdd [dict get $result crossings] \
            [expr {1000 * min([dict get $result low], [dict get $result high])}] $squares]
    }
}
