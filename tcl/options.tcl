# options of the user's commands: one error line for each bad input

package require cmdline

namespace eval asaki::options {
    variable takes {
        dir "a folder" jobs "a whole number" dev "a device of the kit" n "an n-channel device of the kit"
        p "a p-channel device of the kit" w "a width in um" l "a length in um" pd "W/L in um" pg "W/L in um"
        pu "W/L in um" corner "a corner" corners "a list of corners" vdd "a supply in V"
        temp "a temperature in C" samples "a whole number" seed "a whole number" mc "a whole number"
        cells "a whole number" write "0 or 1" against ngspice netlist "a netlist file"
    }
}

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
    set cores [cores]
    set values [given $command [dict merge [dict create dir build/asaki jobs $cores] $defaults] $arguments $optional]
    set jobs [integer $command jobs [dict get $values jobs] 1]
    if {$jobs > 2 * $cores} {
        error "$command: -jobs takes at most [expr {2 * $cores}], twice the $cores cores, not $jobs"
    }
    folder $command [dict get $values dir]
    return $values
}

# a work folder that is a file, or lies below one, is refused before anything is made
proc asaki::options::folder {command dir} {
    set path [file normalize $dir]
    while {![file exists $path]} {
        set parent [file dirname $path]
        if {$parent eq $path} {
            return
        }
        set path $parent
    }
    if {![file isdirectory $path]} {
        error "$command: -dir $dir is no folder: $path is a file"
    }
}

# the options of DEFAULTS alone
proc asaki::options::given {command defaults arguments {optional {}}} {
    variable takes
    set values $defaults
    set names [lmap name [dict keys $defaults] {string cat $name .arg}]
    set explicit {}
    while {[set status [cmdline::getopt arguments $names name value]] > 0} {
        dict set values $name $value
        lappend explicit $name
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
        if {$value ne "" || $name in $optional} {
            continue
        }
        if {$name ni $explicit} {
            error "$command: option -$name must be given"
        }
        set what [expr {[dict exists $takes $name] ? [dict get $takes $name] : "a value"}]
        error "$command: -$name takes $what, not an empty string"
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
