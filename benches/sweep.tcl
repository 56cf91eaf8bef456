#!/usr/bin/env tclsh
# usage: tclsh benches/sweep.tcl PLAN [-jobs N] [-dir FOLDER]
# runs the schematic benches for every size and condition that PLAN lists,
# one ngspice process a run, each in its own folder, and prints a table of figures
#
# PLAN is a Tcl file that sets
#   candidates  {name {pd_w .. pd_l .. pg_w .. pg_l .. pu_w .. pu_l ..} ...}
#   conditions  {{bench corner temp vdd} ...}

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

proc usage {} {
    puts stderr "usage: tclsh benches/sweep.tcl PLAN \[-jobs N\] \[-dir FOLDER\]"
    exit 2
}

if {$argc < 1} usage
set plan [lindex $argv 0]
set options [dict merge [dict create -jobs 4 -dir build/sweep] [lrange $argv 1 end]]
set jobs [dict get $options -jobs]
set folder [file normalize [dict get $options -dir]]
if {![string is integer -strict $jobs] || $jobs < 1} usage
source $plan

source [file join $root tcl spice.tcl]
source [file join $root layout schematic.tcl]
source [file join $root layout sizes.tcl]
set base [array get sizes]

# queue of runs
set queue {}
set count 0
foreach {name values} $candidates {
    foreach condition $conditions {
        lassign $condition bench corner temp vdd
        set run [file join $folder [format "%04d" [incr count]]]
        asaki::spice::prepare $run [join [list "* sweep $name $bench $corner $temp $vdd" \
            [asaki::spice::header $corner $temp $vdd] \
            [schematic_text [dict merge $base $values]] \
            ".include [file join $root benches $bench.sp]"] \n]
        lappend queue [list $name $bench $corner $temp $vdd $run]
    }
}

set running 0
set results {}
proc start {} {
    global queue running
    while {$running < $::jobs && [llength $queue]} {
        set job [lindex $queue 0]
        set queue [lrange $queue 1 end]
        set run [lindex $job end]
        set channel [open |[asaki::spice::command $run] r]
        fileevent $channel readable [list finish $channel $job]
        incr running
    }
    if {$running == 0} {
        set ::done 1
    }
}

proc finish {channel job} {
    global running results root
    set code [string trim [read $channel]]
    close $channel
    incr running -1
    lassign $job name bench corner temp vdd run
    set log [asaki::spice::read_log $run]
    set values {}
    if {$code ne "0"} {
        dict set values failed "ngspice exited $code"
    } elseif {[regexp -line {^Error\M.*$} $log problem]} {
        dict set values failed $problem
    } else {
        foreach line [split $log \n] {
            if {![regexp {^(\w+_(?:mv|pa))\s+=\s+(\S+)} $line -> figure value]} continue
            if {[regexp $asaki::spice::number $value]} {
                dict set values $figure $value
            } else {
                dict set values failed "$figure printed as $value"
            }
        }
        if {$bench in {hold read}} {
            if {[catch {exec tclsh [file join $root benches snm.tcl] ${bench}_snm_mv $run $vdd} line]} {
                dict set values failed $line
            } elseif {[regexp {=\s+(\S+)} $line -> value] && [regexp $asaki::spice::number $value]} {
                dict set values ${bench}_snm_mv $value
            }
        }
        if {[dict size $values] == 0} {
            dict set values failed "no figure in the log"
        }
    }
    lappend results [list $name $bench $corner $temp $vdd $values $run]
    puts stderr [format "%-12s %-6s %-3s %5s %5s %s" $name $bench $corner $temp $vdd $values]
    start
}

start
vwait done
foreach result [lsort -index 6 $results] {
    lassign $result name bench corner temp vdd values
    dict for {figure value} $values {
        if {[regexp $asaki::spice::number $value]} {
            set value [format %10.2f $value]
        }
        puts [format "%-12s %-6s %-3s %5s %5s %-16s %s" $name $bench $corner $temp $vdd $figure $value]
    }
}
