# shared by the speed benches: a work folder with the committed libraries, and the
# elapsed, user and system seconds of one command with its children

package require fileutil

proc fresh_work {root folder} {
    file delete -force $folder
    file mkdir [file join $folder work lib]
    foreach library [glob -directory [file join $root tests fixtures lib] *.csv] {
        file copy $library [file join $folder work lib]
    }
    return [file join $folder work]
}

proc timed {folder name args} {
    set times [file join $folder $name.time]
    if {[catch {exec /usr/bin/time -f "%e %U %S" -o $times {*}$args > [file join $folder $name.out] 2> [file join $folder $name.err]} problem]} {
        error "$name failed: $problem"
    }
    set words [regexp -all -inline {\S+} [lindex [split [string trim [fileutil::cat $times]] \n] end]]
    if {[llength $words] != 3} {
        error "$name: /usr/bin/time wrote '[fileutil::cat $times]'"
    }
    return $words
}
