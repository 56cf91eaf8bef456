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
        corners tt seed 1 mc 20 libraries {{n nfet.csv 11 200 0000000000000000} {p pfet.csv 12 200 0000000000000000}}]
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

# interrupted runs

# live processes that run in WORK or name it on their command line
proc tests::work::survivors {work} {
    set found {}
    foreach path [glob -nocomplain {/proc/[0-9]*}] {
        if {[catch {
            set stat [fileutil::cat $path/stat]
            set command [string map {\0 " "} [fileutil::cat $path/cmdline]]
            set place [file readlink $path/cwd]
        }]} {
            continue
        }
        set state [lindex [string range $stat [string last ")" $stat]+1 end] 0]
        if {$state ne "Z" && ([string first $work/ $place/] == 0 || [string first $work $command] >= 0)} {
            lappend found [file tail $path]
        }
    }
    return $found
}

proc tests::work::logs {work} {
    lsort [glob -nocomplain -directory [file join $work runs nfet_01v8_lvt_w0.42_l0.15_tt_27C_0.6V] */run.log]
}

# a build of 6 samples on 2 jobs, sent SIGNAL once its first run is done: the
# processes of the build while it ran and after, the run logs before the signal
# and after, its exit status and its last line
proc tests::work::interrupted {name signal} {
    variable folder
    set work [file join $folder $name]
    file delete -force $work
    set channel [open |[list {*}[asaki_command] lib build -dev nfet_01v8_lvt -w 0.42 -l 0.15 -samples 6 -seed 3 \
        -jobs 2 -dir $work 2>@1] r]
    set lines {}
    while {[gets $channel line] >= 0} {
        lappend lines $line
        if {[string match "*1 of 7 runs*" $line]} {
            break
        }
    }
    # a job slot starts its ngspice run, and the run its log, a little after the slot
    for {set try 0} {$try < 100 && [llength [logs $work]] < 3} {incr try} {
        after 50
    }
    set running [llength [survivors $work]]
    set before [logs $work]
    exec kill -$signal [pid $channel]
    while {[gets $channel line] >= 0} {
        lappend lines $line
    }
    set status 0
    if {[catch {close $channel} problem options]} {
        lassign [dict get $options -errorcode] kind process status
    }
    list [expr {$running > 0}] [llength [survivors $work]] [expr {[llength $before] >= 3}] [expr {[logs $work] eq $before}] $status \
        [lindex $lines end] [file exists [file join $work lock]]
}

test work-spice-groups {each run of a batch leads its own process group, whose id is the process id that Tcl holds} -body {
    set folders {}
    foreach name {first second} {
        set run [file join $tests::work::folder groups $name]
        file mkdir $run
        lappend folders $run
    }
    set seen {}
    after 300 {set seen $asaki::spice::running}
    asaki::spice::batch $folders 2 {apply {{folder code} {
        if {$code ne "0"} {
            error "the run in $folder exited $code"
        }
    }}} {} {apply {{folder} {
        list sh -c "cut -d' ' -f5 /proc/\$\$/stat > '$folder/group'; echo \$\$ >> '$folder/group'; sleep 1; echo 0"
    }}}
    set found {}
    dict for {process run} $seen {
        lassign [split [string trim [tests::contents [file join $run group]]] \n] group shell
        lappend found [file tail $run] [expr {$group == $process && $shell == $process}]
    }
    lsort -stride 2 $found
} -result {first 1 second 1}

test work-interrupt-term {SIGTERM to a build ends its ngspice runs, which were going, and exits 143 with one line} -body {
    tests::work::interrupted term TERM
} -result {1 0 1 1 143 {asaki: lib build stopped by SIGTERM, 2 runs ended} 0}

test work-interrupt-int {SIGINT to a build ends its ngspice runs, starts no run after it, and exits 130 with one line} -body {
    tests::work::interrupted int INT
} -result {1 0 1 1 130 {asaki: lib build stopped by SIGINT, 2 runs ended} 0}

test work-interrupt-hup {SIGHUP to a build ends its ngspice runs, which lead sessions of their own that a closed terminal misses, and exits 129 with one line} -body {
    tests::work::interrupted hup HUP
} -result {1 0 1 1 129 {asaki: lib build stopped by SIGHUP, 2 runs ended} 0}

# A tclsh with the trap set that keeps its event loop turning, so that the
# notifier's mutex is held much of the time, as it is while a batch waits on
# its runs. SIGTERM must end it every time; 400 polls of 25 ms each are allowed
proc tests::work::busy_trap {} {
    set channel [open |[list [info nameofexecutable] 2>@1] r+]
    fconfigure $channel -buffering line
    puts $channel [list lappend auto_path [file join $tests::root tcl]]
    puts $channel "package require asaki"
    puts $channel {asaki::signals::trap {apply {{name} {puts stopped; flush stdout; exit 143}}}}
    puts $channel {proc tick {} {after 0 tick}; after 0 tick; puts ready; flush stdout; vwait forever}
    gets $channel line
    return $channel
}

test work-signal-notifier {SIGTERM that lands while the event loop holds the notifier's mutex ends the process every time, 40 of 40} -body {
    set ended 0
    for {set round 0} {$round < 40} {incr round} {
        set channel [tests::work::busy_trap]
        set process [pid $channel]
        after [expr {$round % 7}]
        exec kill -TERM $process
        set gone 0
        for {set poll 0} {$poll < 400 && !$gone} {incr poll} {
            if {![file exists /proc/$process] || [lindex [split [fileutil::cat /proc/$process/stat]] 2] eq "Z"} {
                set gone 1
            } else {
                after 25
            }
        }
        if {$gone} {
            incr ended
        } else {
            exec kill -KILL $process
        }
        catch {close $channel}
    }
    set ended
} -result 40

test work-signal-arrived {a batch starts no run once a trapped signal has come, before the trap's script has run: here a script that does not stop anything} -body {
    set run [file join $tests::work::folder arrived run]
    file mkdir $run
    set channel [open |[list [info nameofexecutable] 2>@1] r+]
    fconfigure $channel -buffering line
    puts $channel [list lappend auto_path [file join $tests::root tcl]]
    puts $channel "package require asaki"
    puts $channel {asaki::signals::trap {apply {{name} {}}}}
    puts $channel [list set run $run]
    puts $channel {puts before=[asaki::signals::arrived]; exec kill -HUP [pid]; after 200; puts after=[asaki::signals::arrived]}
    puts $channel {catch {asaki::spice::batch [list $run] 1 {apply {{folder code} {}}} {} {apply {{folder} {list sh -c "echo 0"}}}} problem; puts "batch: $problem"; exit 0}
    set lines {}
    while {[gets $channel line] >= 0} {
        lappend lines $line
    }
    catch {close $channel}
    set lines
} -result {before=0 after=1 {batch: the runs were stopped by a signal}}
