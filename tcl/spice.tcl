# ngspice runs for studies and tests: one process a run, one thread, its own folder

package require fileutil

namespace eval asaki::spice {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    variable running [dict create]
    variable stopped 0
}

proc asaki::spice::library {} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set path [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file readable $path]} {
        error "cannot read the kit's model library $path"
    }
    return $path
}

# the lines in front of a bench: models of one process section, temperature and supply
proc asaki::spice::header {section temp vdd} {
    if {![regexp {^(tt|ss|ff|sf|fs)(_mm)?$} $section]} {
        error "unknown process section '$section'"
    }
    return [join [list ".lib [library] $section" ".temp $temp" ".param vdd=$vdd"] \n]
}

proc asaki::spice::prepare {folder text} {
    file mkdir $folder
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck"
    close $channel
    set channel [open [file join $folder deck.sp] w]
    puts $channel $text
    close $channel
}

# the command that runs a prepared folder; its exit status is printed last
proc asaki::spice::command {folder} {
    return [list sh -c "cd '$folder' && SPICE_USERINIT_DIR='$folder' ngspice -b deck.sp > run.log 2>&1; echo \$?"]
}

# the command of a job slot: the run of a prepared folder, then the Tcl command in
# its slot.txt, which the run's own process carries out, so that a fit runs beside
# the other runs instead of after them in the caller's process
proc asaki::spice::slot_command {folder} {
    list [info nameofexecutable] [file join $asaki::here slot.tcl] $folder
}

proc asaki::spice::prepare_slot {folder text script} {
    prepare $folder $text
    set channel [open [file join $folder slot.txt] w]
    puts $channel $script
    close $channel
}

# a slot's ngspice run checked as any run, and the slot's own end apart from it
proc asaki::spice::check_slot {folder code} {
    set path [file join $folder ngspice.code]
    if {![file exists $path]} {
        error "the job slot in $folder ended before its ngspice run did: $code"
    }
    check $folder [string trim [fileutil::cat $path]] [read_log $folder]
    if {$code ne "0"} {
        error "the job slot in $folder ended without a result after its ngspice run: $code"
    }
}

# the result of a slot's command, once its run has been checked
proc asaki::spice::slot_result {folder} {
    set path [file join $folder result.txt]
    if {![file exists $path]} {
        error "the run in $folder left no result of its slot"
    }
    set text [fileutil::cat $path]
    if {[catch {llength $text} count] || $count != 2 || [lindex $text 0] ni {ok error}} {
        error "the slot result in $folder is garbled"
    }
    lassign $text status result
    if {$status eq "error"} {
        error "in $folder: $result"
    }
    return $result
}

# runs one deck and returns the log; fails on a non-zero exit or an ngspice error
proc asaki::spice::run {folder text} {
    prepare $folder $text
    set code [string trim [exec {*}[command $folder]]]
    set log [read_log $folder]
    check $folder $code $log
    return $log
}

# ngspice exits 0 after a failed measure or a bad line, so its error lines are read too.
# note that \b is a backspace in a Tcl regular expression and \M ends a word
proc asaki::spice::check {folder code log} {
    set found [regexp -line {^(?:Error|ERROR)\M.*$} $log line]
    if {$code ne "0"} {
        error "ngspice exited $code in $folder[expr {$found ? ": $line" : ""}]"
    }
    if {$found} {
        error "ngspice in $folder: $line"
    }
}

# a text file as its lines, which must end with a whole one; KIND names it in the errors
proc asaki::spice::lines {path kind} {
    if {![file isfile $path] || ![file readable $path]} {
        error "no $kind $path"
    }
    set lines [split [fileutil::cat $path] \n]
    if {[lindex $lines end] ne ""} {
        error "$kind $path does not end with a whole line"
    }
    lrange $lines 0 end-1
}

proc asaki::spice::read_log {folder} {
    set channel [open [file join $folder run.log]]
    set log [read $channel]
    close $channel
    return $log
}

# the value printed as "name = number", or an error when it is missing
proc asaki::spice::value {log name} {
    variable number
    if {![regexp -line "^(?:\\w+\\.)?$name\\s+=\\s+(\\S+)" $log -> value]
            || ![regexp $number $value]} {
        error "no value of $name in the ngspice log"
    }
    return $value
}

# the figures printed in mV or pA as a dict. A figure printed as no number fails.
proc asaki::spice::figures {log} {
    variable number
    set figures [dict create]
    foreach {line name value} [regexp -all -inline -line {^(?:\w+\.)?(\w+_(?:mv|pa))[ \t]*=(.*)$} $log] {
        set value [string trim $value]
        if {![regexp $number $value]} {
            error "$name printed as '$value'"
        }
        dict set figures $name $value
    }
    return $figures
}

# runs prepared folders, at most JOBS at once, and calls DONE with the folder and
# its exit code as each ends, then PROGRESS with the count done. DONE reads and
# checks the log. A failure in DONE or in a start stops the starts; the runs under
# way finish, then it is raised. COMMAND gives the process of a folder, which
# prints its exit status last.
proc asaki::spice::batch {folders jobs done {progress {}} {command asaki::spice::command}} {
    variable batch
    set id [incr batch(count)]
    set state [namespace current]::batch$id
    upvar #0 $state run
    array set run [list queue $folders running 0 finished 0 failed {} done $done progress $progress jobs $jobs command $command]

    starts $state
    while {$run(running) > 0} {
        vwait ${state}(running)
    }
    set failed $run(failed)
    unset run
    if {$failed ne ""} {
        error $failed
    }
}

proc asaki::spice::starts {state} {
    variable running
    variable stopped
    upvar #0 $state run
    while {$run(running) < $run(jobs) && [llength $run(queue)] && $run(failed) eq ""} {
        if {$stopped || ([llength [info commands ::asaki::signals::arrived]] && [::asaki::signals::arrived])} {
            set run(failed) "the runs were stopped by a signal"
            return
        }
        set run(queue) [lassign $run(queue) folder]

        # setsid makes the run the leader of its own process group, so that stop
        # reaches the ngspice below its shell
        if {[catch {open |[list setsid {*}[{*}$run(command) $folder]] r} channel]} {
            set run(failed) "cannot start a run in $folder: $channel"
            return
        }
        dict set running [pid $channel] $folder
        fconfigure $channel -blocking 0
        fileevent $channel readable [list asaki::spice::finished $state $channel $folder]
        incr run(running)
    }
}

proc asaki::spice::finished {state channel folder} {
    variable running
    upvar #0 $state run
    append run(output,$channel) [read $channel]
    if {![eof $channel]} {
        return
    }
    dict unset running [pid $channel]
    set code [string trim $run(output,$channel)]
    unset run(output,$channel)
    fconfigure $channel -blocking 1
    if {[catch {close $channel} problem]} {
        set code $problem
    }
    incr run(running) -1
    starts $state
    if {$run(failed) eq ""} {
        if {[catch {{*}$run(done) $folder $code} problem]} {
            set run(failed) $problem
        } else {
            incr run(finished)
            if {$run(progress) ne ""} {
                {*}$run(progress) $run(finished)
            }
        }
    }
}

# ends the runs under way in every batch and lets none start another: TERM to each
# run's process group, then KILL to what is left after two seconds. Returns the
# count of runs ended
proc asaki::spice::stop {} {
    variable running
    variable stopped 1

    # a signal handled between a run's open and its entry in running would leave the
    # run out, so every open command pipeline counts
    set groups [dict keys $running]
    foreach channel [chan names] {
        if {![catch {pid $channel} processes]} {
            foreach process $processes {
                if {$process ni $groups} {
                    lappend groups $process
                }
            }
        }
    }
    signal TERM $groups
    for {set wait 0} {$wait < 40 && [llength [members $groups]]} {incr wait} {
        after 50
    }
    if {[llength [members $groups]]} {
        signal KILL $groups
    }
    set running [dict create]
    llength $groups
}

# the process itself as well as its group, in case its setsid has not yet made the group
proc asaki::spice::signal {name groups} {
    foreach group $groups {
        catch {exec kill -$name -- -$group $group}
    }
}

# the processes still alive of the given process groups, or of those ids themselves
proc asaki::spice::members {groups} {
    set found {}
    foreach path [glob -nocomplain {/proc/[0-9]*/stat}] {
        if {[catch {fileutil::cat $path} text]} {
            continue
        }
        set process [file tail [file dirname $path]]
        lassign [regexp -all -inline {\S+} [string range $text [string last ")" $text]+1 end]] state parent group
        if {$state ne "Z" && ($group in $groups || $process in $groups)} {
            lappend found $process
        }
    }
    return $found
}
