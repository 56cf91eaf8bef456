#!/usr/bin/env tclsh
# usage: tclsh tests/all.tcl [PATTERN ...]
# runs tests/*.test; a failure named in tests/misses is a listed miss and does not fail the run

package require tcltest 2.5

set tests [file dirname [file normalize [info script]]]
set root [file dirname $tests]
cd $root

tcltest::configure -testdir $tests -verbose e
if {$argc > 0} {
    tcltest::configure -match $argv
}

# kept out of the global scope, where the test bodies run and set their own variables
namespace eval ::all {
    variable misses {}
    variable failed {}
}
set channel [open [file join $tests misses]]
foreach line [split [read $channel] \n] {
    if {[regexp {^\s*([^#\s]\S*)\s+(.*\S)} $line -> name reason]} {
        dict set ::all::misses $name $reason
    } elseif {[string trim $line] ne "" && ![string match #* [string trim $line]]} {
        puts stderr "tests/misses: every row names a test and its reason: '$line'"
        exit 1
    }
}
close $channel

proc test {name args} {
    set before $::tcltest::numTests(Failed)
    uplevel 1 [list ::tcltest::test $name {*}$args]
    if {$::tcltest::numTests(Failed) > $before} {
        lappend ::all::failed $name
    }
}

foreach file [lsort [glob -directory $tests *.test]] {
    puts "== [file tail $file]"
    source $file
}

set total $::tcltest::numTests(Total)
set skipped $::tcltest::numTests(Skipped)
set unlisted {}
set listed {}
foreach name $::all::failed {
    if {[dict exists $::all::misses $name]} {
        lappend listed $name
    } else {
        lappend unlisted $name
    }
}
foreach name $listed {
    puts "listed miss: $name ([dict get $::all::misses $name])"
}
foreach name $unlisted {
    puts "FAILED: $name"
}
set stale {}
if {$argc == 0} {
    foreach name [dict keys $::all::misses] {
        if {$name ni $::all::failed} {
            lappend stale $name
            puts "FAILED: $name is listed in tests/misses but did not fail; take it off the list"
        }
    }
}
puts [format "tcltest: %d passed, %d failed, %d skipped" [expr {$total - [llength $::all::failed] - $skipped}] [llength $::all::failed] $skipped]
puts "[llength $listed] of the failures are listed misses"
exit [expr {[llength $unlisted] + [llength $stale] > 0}]
