# options of the user's commands: one error line for each bad input

package require cmdline

namespace eval asaki::options {}

# the cores this process may run on, which under taskset can be fewer than the machine's.
# nproc also obeys OMP_NUM_THREADS, which signoff sets to 1 for its tools' threads and
# which says nothing of how many single-threaded processes may run, so it is dropped
proc asaki::options::cores {} {
    foreach command {{env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc} {getconf _NPROCESSORS_ONLN}} {
        if {![catch {exec {*}$command} count] && [string is integer -strict $count] && $count >= 1} {
            return $count
        }
    }
    return 1
}

# defaults is a dict of option names and default values, and the work folder and
# jobs are added to it; an option whose default is the empty string must be given,
# unless OPTIONAL names it
proc asaki::options::parse {command defaults arguments {optional {}}} {
    set values [given $command [dict merge [dict create dir build/asaki jobs [cores]] $defaults] $arguments $optional]
    integer $command jobs [dict get $values jobs] 1
    return $values
}

# the options of DEFAULTS alone
proc asaki::options::given {command defaults arguments {optional {}}} {
    set values $defaults
    set names [lmap name [dict keys $defaults] {string cat $name .arg}]
    while {[set status [cmdline::getopt arguments $names name value]] > 0} {
        dict set values $name $value
    }
    if {$status < 0} {
        if {[regexp {^Option "(\S+)" requires an argument} $value -> name]} {
            error "$command: option '-$name' needs a value"
        }
        error "$command: unknown option '[lindex $arguments 0]'; it takes [join [lmap key [dict keys $defaults] {string cat - $key}] {, }]"
    }
    if {[llength $arguments]} {
        error "$command: unexpected argument '[lindex $arguments 0]'"
    }
    dict for {name value} $values {
        if {$value eq "" && $name ni $optional} {
            error "$command: option -$name must be given"
        }
    }
    return $values
}

proc asaki::options::number {command name value {low -inf} {high inf}} {
    if {![regexp $asaki::spice::number $value]} {
        error "$command: -$name takes a number, not '$value'"
    }
    set number [expr {double($value)}]
    if {abs($number) > 1e300} {
        error "$command: -$name takes a finite number, not '$value'"
    }
    if {$number < $low || $number > $high} {
        error "$command: -$name must lie between $low and $high, not $value"
    }
    return $number
}

proc asaki::options::integer {command name value {low 0} {high 2147483647}} {
    if {![regexp {^[0-9]+$} $value] || [string length $value] > 10} {
        error "$command: -$name takes a whole number, not '$value'"
    }
    scan $value %d number
    if {$number < $low || $number > $high} {
        error "$command: -$name must lie between $low and $high, not $value"
    }
    return $number
}
