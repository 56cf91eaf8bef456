source tests/common.tcl
lappend auto_path [file join $tests::root tcl]
package require asaki
package require fileutil

namespace eval tests::work {
    namespace path ::tests
    variable folder [file normalize build/tests/work]
    variable usage {-pd 0.84/0.15 -pg 0.42/0.15 -pu 0.42/0.35}
    file delete -force $folder
    file mkdir $folder
}

# a second tclsh that holds the lock of WORK until its standard input is closed
proc tests::work::holder {work} {
    set channel [open |[list [info nameofexecutable] 2>@1] r+]
    fconfigure $channel -buffering line
    puts $channel [list lappend auto_path [file join $tests::root tcl]]
    puts $channel "package require asaki"
    puts $channel {proc hold {work} {asaki::work::lock holder $work; puts held; flush stdout; gets stdin}}
    puts $channel [list hold $work]
    if {[gets $channel line] < 0 || $line ne "held"} {
        catch {close $channel}
        error "the holder did not take the lock: $line"
    }
    return $channel
}

# a work folder with a current cell, so that check gets past its input checks
proc tests::work::record {work} {
    file mkdir $work
    asaki::cell::write_lines [asaki::cell::record_path $work] [list format $asaki::cell::record_format \
        n nfet_01v8_lvt p pfet_01v8_lvt pd {0.84 0.15} pg {0.42 0.15} pu {0.42 0.35} vdd 0.6 temp 27 \
        corners tt seed 1 mc 20]
}

proc tests::work::lock_file {work} {
    asaki::work::path [file normalize $work]
}

# the work-folder lock

test work-lock-held {lib build, cell eval and check on a folder that another process holds fail at once with a line that names it, and leave its lock} -body {
    set work [file join $tests::work::folder held]
    tests::work::record $work
    set channel [tests::work::holder $work]
    set holder [pid $channel]
    set found {}
    try {
        foreach arguments [list {lib build -dev nfet_01v8_lvt -w 0.42 -l 0.15 -samples 2} \
                [list cell eval {*}$tests::work::usage -corners tt -mc 4] {check -mc 2}] {
            set started [clock milliseconds]
            lassign [tests::call $tests::work::folder held {*}[tests::asaki_command] {*}$arguments -dir $work] status output errors
            set command [lrange $arguments 0 [expr {[lindex $arguments 0] eq "check" ? 0 : 1}]]
            lappend found $status [llength [split [string trim $errors] \n]] \
                [expr {[string trim $errors] eq "asaki: $command: the work folder $work is in use by process $holder (holder); its lock is $work/lock"}] \
                [expr {[clock milliseconds] - $started < 5000}]
        }
        lappend found [expr {[lindex [tests::contents [file join $work lock]] 0] == $holder}]
    } finally {
        close $channel
    }
    lappend found [file exists [file join $work lock]] [glob -nocomplain -directory $work runs lib devices]
} -result {1 1 1 1 1 1 1 1 1 1 1 1 1 0 {}}

test work-lock-stale {a lock left by a process that has ended is taken over and says so on stderr} -body {
    set work [file join $tests::work::folder stale]
    file mkdir $work
    set dead [exec sh -c {echo $$}]
    fileutil::writeFile [tests::work::lock_file $work] "$dead 1 lib build\n"
    set owner [apply {{work} {
        asaki::work::lock test $work
        lindex [fileutil::cat [tests::work::lock_file $work]] 0
    }} $work]
    list [expr {$owner == [pid]}] [file exists [tests::work::lock_file $work]]
} -errorOutput {*test: took over the lock */stale/lock of process *, which has ended*} -match glob -result {1 0}

test work-lock-reused {a lock whose process id now belongs to a process started later is taken over} -body {
    set work [file join $tests::work::folder reused]
    file mkdir $work
    fileutil::writeFile [tests::work::lock_file $work] "[pid] 1 lib build\n"
    apply {{work} {
        asaki::work::lock test $work
        string range [fileutil::cat [tests::work::lock_file $work]] 0 end-1
    }} $work
} -errorOutput "*of process [pid], which has ended*" -match glob -result "[pid] [asaki::work::started [pid]] test"

test work-lock-killed {a command on a folder whose holder was killed takes the lock over, and an error after it leaves no lock} -body {
    set work [file join $tests::work::folder killed]
    file mkdir $work
    fileutil::writeFile [file join $work runs] "no folder\n"
    set channel [tests::work::holder $work]
    set holder [pid $channel]
    exec kill -KILL $holder
    catch {close $channel}
    set before [file exists [file join $work lock]]
    lassign [tests::call $tests::work::folder killed {*}[tests::asaki_command] lib build -dev nfet_01v8_lvt -w 0.42 -l 0.15 \
        -samples 2 -dir $work] status output errors
    set lines [split [string trim $errors] \n]
    list $before $status [llength $lines] \
        [expr {[lindex $lines 0] eq "lib build: took over the lock $work/lock of process $holder, which has ended"}] \
        [string match "asaki: lib build: error deleting *" [lindex $lines 1]] [file exists [file join $work lock]]
} -result {1 1 2 1 1 0}

test work-lock-nested {a command that calls another on its own folder takes the lock again, and it is gone after the outer one returns} -body {
    set work [file join $tests::work::folder nested]
    set inner {{work} {
        asaki::work::lock inner $work/.
        file exists [tests::work::lock_file $work]
    }}
    set found [apply {{work inner} {
        asaki::work::lock outer $work
        list [apply $inner $work] [file exists [tests::work::lock_file $work]]
    }} $work $inner]
    lappend found [file exists [tests::work::lock_file $work]] [dict size $asaki::work::held]
} -result {1 1 0 0}

test work-lock-error {the lock is gone after the command fails} -body {
    set work [file join $tests::work::folder error]
    list [catch {apply {{work} {
        asaki::work::lock failing $work
        error "failed with the lock held"
    }} $work} problem] $problem [file exists [tests::work::lock_file $work]] [dict size $asaki::work::held]
} -result {1 {failed with the lock held} 0 0}

test work-lock-garbled {a lock that holds no process id is refused and left for the user} -body {
    set work [file join $tests::work::folder garbled]
    file mkdir $work
    fileutil::writeFile [tests::work::lock_file $work] "someone\n"
    list [catch {apply {{work} {asaki::work::lock test $work}} $work} problem] $problem \
        [tests::contents [tests::work::lock_file $work]]
} -match glob -result {1 {test: the lock */garbled/lock holds no process id; delete it if no command runs in */garbled} someone}
