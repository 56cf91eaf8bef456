source tcl/spice.tcl
source layout/schematic.tcl
package require fileutil

namespace eval tests {
    variable root [pwd]
}

proc tests::contents {path} {
    set channel [open $path]
    set text [read -nonewline $channel]
    close $channel
    return $text
}

proc tests::sizes {} {
    source layout/sizes.tcl
    return [array get sizes]
}

proc tests::cell {} {
    schematic_text [sizes]
}

# the cell with one device's length changed
proc tests::resize {cell device length} {
    if {![regsub -line "^(X$device .* l=)\\S+$" $cell "\\1$length" cell]} {
        error "no device $device in the cell"
    }
    return $cell
}

# title, the kit's section at a temperature and supply, then the given lines
proc tests::deck_at {title section temp vdd args} {
    join [list "* $title" [asaki::spice::header $section $temp $vdd] {*}$args] \n
}

proc tests::include {path} {
    variable root
    return ".include [file join $root $path]"
}

# exit status, output and errors of a command, kept in FOLDER as NAME.out and NAME.err
proc tests::call {folder name args} {
    set output [file join $folder $name.out]
    set errors [file join $folder $name.err]
    set status 0
    if {[catch {exec {*}$args > $output 2> $errors} problem options]} {
        lassign [dict get $options -errorcode] kind process status
        if {$kind ne "CHILDSTATUS"} {
            error $problem
        }
    }
    list $status [contents $output] [contents $errors]
}

# level of a piecewise-linear curve through the corners {x y ...} at x
proc tests::level {corners x} {
    for {set index 2} {$index < [llength $corners]} {incr index 2} {
        lassign [lrange $corners $index-2 $index+1] x0 y0 x1 y1
        if {$x <= $x1} {
            return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
        }
    }
    return [lindex $corners end]
}

# the curve through CORNERS at COUNT points from 0 to 0.6 V, as {x y ...}
proc tests::curve {corners {count 61}} {
    set points {}
    for {set step 0} {$step < $count} {incr step} {
        set x [expr {0.6 * $step / ($count - 1)}]
        lappend points $x [level $corners $x]
    }
    return $points
}

# every file under a folder with its size and modification time
proc tests::snapshot {path} {
    if {![file exists $path]} {
        return absent
    }
    lsort [lmap file [fileutil::find $path] {
        list $file [file size $file] [file mtime $file]
    }]
}

# bin/asaki under the running tclsh
proc tests::asaki_command {} {
    variable root
    list [info nameofexecutable] [file join $root bin asaki]
}
