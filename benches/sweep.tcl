#!/usr/bin/env tclsh

package require cmdline

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root tcl spice.tcl]
source [file join $root layout schematic.tcl]
source [file join $root layout sizes.tcl]

proc usage {{problem ""}} {
    if {$problem ne ""} {
        puts stderr "sweep: $problem"
    }
    puts stderr "usage: tclsh benches/sweep.tcl PLAN \[-jobs N\] \[-dir FOLDER\]"
    exit 2
}

proc fail {message} {
    puts stderr "sweep: $message"
    exit 1
}

# a failure inside a file event would otherwise leave the loop waiting for ever
interp bgerror {} [list apply {{message options} {fail $message}}]

# arguments
set arguments [lassign $argv plan]
if {$plan eq ""} {
    usage
}
if {[string match -* $plan]} {
    usage "the plan comes before the options"
}
set options [dict create jobs 4 dir build/sweep]
while {[set status [cmdline::getopt arguments {jobs.arg dir.arg} option value]] > 0} {
    dict set options $option $value
}
if {$status < 0} {
    usage $value
}
if {[llength $arguments]} {
    usage "unexpected argument '[lindex $arguments 0]'"
}
set jobs [dict get $options jobs]
if {![string is integer -strict $jobs] || $jobs < 1} {
    usage "-jobs takes a whole number of at least 1, not '$jobs'"
}
set folder [file normalize [dict get $options dir]]

# plan: candidates {name {size value ...} ...} and conditions {{bench corner temp vdd} ...}
if {[catch {namespace eval plan [list source $plan]} problem]} {
    fail "plan $plan: $problem"
}
foreach name {candidates conditions} {
    if {![info exists plan::$name]} {
        fail "plan $plan sets no $name"
    }
}
if {[catch {dict size $plan::candidates}]} {
    fail "plan $plan: candidates must be pairs of name and sizes"
}
foreach condition $plan::conditions {
    if {[llength $condition] != 4} {
        fail "plan $plan: condition '$condition' is not bench corner temp vdd"
    }
}

# one folder and deck a run
set base [array get sizes]
set queue {}
set count 0
foreach {name values} $plan::candidates {
    foreach condition $plan::conditions {
        lassign $condition bench corner temp vdd
        set run [file join $folder [format "%04d" [incr count]]]
        if {[catch {
            set deck [join [list "* sweep $name $bench $corner $temp $vdd" \
                [asaki::spice::header $corner $temp $vdd] \
                [schematic_text [dict merge $base $values]] \
                ".include [file join $root benches $bench.sp]"] \n]
        } problem]} {
            fail "$name $bench $corner $temp $vdd: $problem"
        }
        file delete -force $run
        asaki::spice::prepare $run $deck
        lappend queue [list $name $bench $corner $temp $vdd $run]
    }
}

# runs; a run that fails is recorded and the others go on
set results {}

proc figures {bench vdd run code} {
    global root
    set log [asaki::spice::read_log $run]
    asaki::spice::check $run $code $log
    set values [asaki::spice::figures $log]
    if {$bench in {hold read}} {
        set figure ${bench}_snm_mv
        set printed [asaki::spice::figures \
            [exec [info nameofexecutable] [file join $root benches snm.tcl] $figure $run $vdd]]
        if {![dict exists $printed $figure]} {
            error "snm.tcl printed no $figure"
        }
        dict set values $figure [dict get $printed $figure]
    }
    if {[dict size $values] == 0} {
        error "no figure in the log"
    }
    return $values
}

proc finish {jobs run code} {
    global results
    lassign [dict get $jobs $run] name bench corner temp vdd
    if {[catch {figures $bench $vdd $run $code} values]} {
        set values [dict create failed $values]
    }
    lappend results [list $name $bench $corner $temp $vdd $values $run]
    puts stderr [format "%-12s %-6s %-3s %5s %5s %s" $name $bench $corner $temp $vdd $values]
}

set jobs_of_runs [dict create]
foreach job $queue {
    dict set jobs_of_runs [lindex $job end] [lrange $job 0 end-1]
}
if {[catch {asaki::spice::batch [lmap job $queue {lindex $job end}] $jobs [list finish $jobs_of_runs]} problem]} {
    fail $problem
}

# table
foreach result [lsort -index 6 $results] {
    lassign $result name bench corner temp vdd values
    dict for {figure value} $values {
        if {$figure ne "failed"} {
            set value [format %10.2f $value]
        }
        puts [format "%-12s %-6s %-3s %5s %5s %-16s %s" $name $bench $corner $temp $vdd $figure $value]
    }
}
