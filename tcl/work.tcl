package require fileutil

namespace eval asaki::work {
    variable held [dict create]
    variable command ""
}

# the work folder's lock for as long as the caller runs. Within one process it is
# re-entrant, so cell eval can build a missing library through lib build.
proc asaki::work::lock {command dir} {
    variable held
    set dir [file normalize $dir]
    if {[dict exists $held $dir]} {
        dict incr held $dir
    } else {
        take $command $dir
        if {![dict size $held]} {
            set asaki::work::command $command
            asaki::signals::trap asaki::work::interrupted
        }
        dict set held $dir 1
    }

    # released when the caller returns, by error or not, through an unset trace on one of its locals
    upvar 1 asaki_work_lock guard
    set guard $dir
    trace add variable guard unset [list asaki::work::release $dir]
}

proc asaki::work::path {dir} {
    file join $dir lock
}

# the lock file holds the owner's process id, start time and command; it is made with
# EXCL, so that of two commands exactly one makes it
proc asaki::work::take {command dir} {
    set path [path $dir]
    if {[catch {file mkdir $dir} problem]} {
        error "$command: $problem"
    }
    set stale ""
    for {set tries 0} {$tries < 3} {incr tries} {
        if {![catch {open $path {WRONLY CREAT EXCL}} channel]} {
            puts $channel "[pid] [started [pid]] $command"
            close $channel
            if {$stale ne ""} {
                puts stderr "$command: took over the lock $path of process $stale, which has ended"
            }
            return
        }
        set problem $channel
        if {[catch {fileutil::cat $path} text]} {
            if {[file exists $path]} {
                error "$command: cannot read the lock $path: $text"
            }
            continue
        }
        if {![regexp {^([0-9]+)(?: ([0-9]+)(?: ([^\n]*))?)?\n$} $text -> owner start running]} {
            error "$command: the lock $path holds no process id; delete it if no command runs in $dir"
        }
        if {[alive $owner $start]} {
            error "$command: the work folder $dir is in use by process $owner[expr {$running eq "" ? "" : " ($running)"}]; its lock is $path"
        }

        # delete the stale lock only if it is still the one read
        if {![catch {fileutil::cat $path} again] && $again eq $text} {
            file delete $path
            set stale $owner
        }
    }
    error "$command: cannot take the lock $path: $problem"
}

# the start time of a process in clock ticks after boot, or an error when it is not
# there or is a zombie
proc asaki::work::started {process} {
    set text [fileutil::cat /proc/$process/stat]
    set fields [regexp -all -inline {\S+} [string range $text [string last ")" $text]+1 end]]
    if {[lindex $fields 0] eq "Z"} {
        error "process $process has ended"
    }
    lindex $fields 19
}

# whether the process still runs; an id that a later process reuses has another start time
proc asaki::work::alive {process start} {
    if {[catch {started $process} now]} {
        return 0
    }
    expr {$start eq "" || $now eq $start}
}

proc asaki::work::release {dir args} {
    variable held
    if {![dict exists $held $dir]} {
        return
    }
    if {[dict get $held $dir] > 1} {
        dict incr held $dir -1
        return
    }
    dict unset held $dir
    remove $dir
    if {![dict size $held]} {
        asaki::signals::trap {}
    }
}

proc asaki::work::remove {dir} {
    set path [path $dir]
    if {![catch {fileutil::cat $path} text] && [lindex $text 0] == [pid]} {
        file delete $path
    }
}

# SIGINT, SIGTERM or SIGHUP while a command holds a lock: its runs are ended, its locks
# removed, and the process exits with the status a shell gives that signal
proc asaki::work::interrupted {signal} {
    variable held
    variable command
    set ended [asaki::spice::stop]
    foreach dir [dict keys $held] {
        remove $dir
    }
    set held [dict create]
    puts stderr "asaki: $command stopped by $signal, $ended [expr {$ended == 1 ? "run" : "runs"}] ended"
    exit [dict get {SIGINT 130 SIGTERM 143 SIGHUP 129} $signal]
}
