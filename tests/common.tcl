source tcl/spice.tcl
source layout/schematic.tcl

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
