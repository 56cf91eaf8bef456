# what the kit holds: fet corners, devices, their types and model bins

package require fileutil

namespace eval asaki::kit {
    variable devices [dict create]
    variable corners {}
}

# sections X whose FET parameters are their own and which have an X_mm twin
proc asaki::kit::corners {} {
    variable corners
    if {[llength $corners]} {
        return $corners
    }
    set text [fileutil::cat [asaki::spice::library]]
    set found {}
    foreach {all name body} [regexp -all -inline -line {^\.lib\s+(\S+)\s*\n((?:(?!^\.endl).*\n)*)} $text] {
        lappend sections $name
        if {[regexp "parameters_fet_${name}\\.spice" $body]} {
            lappend found $name
        }
    }
    foreach name $found {
        if {"${name}_mm" in $sections} {
            lappend corners $name
        }
    }
    if {![llength $corners]} {
        error "the kit's model library names no process corner"
    }
    return $corners
}

proc asaki::kit::check_corner {corner} {
    if {$corner ni [corners]} {
        error "unknown corner '$corner': the kit has [join [corners] {, }]"
    }
}

# type and bins of sky130_fd_pr__NAME from the kit's continuous models
proc asaki::kit::device {name} {
    variable devices
    if {[dict exists $devices $name]} {
        return [dict get $devices $name]
    }
    if {![regexp {^[a-z0-9_]+$} $name]} {
        error "unknown device '$name'"
    }
    set path [file join [file dirname [asaki::spice::library]] continuous models_fet.spice]
    if {![file readable $path]} {
        error "cannot read the kit's models $path"
    }
    set text [fileutil::cat $path]
    if {![regexp -indices -line "^\\.subckt\\s+sky130_fd_pr__${name}\\s" $text span]} {
        error "unknown device '$name': the kit has no sky130_fd_pr__$name"
    }
    set begin [lindex $span 0]
    set end [string first .ends $text $begin]
    set block [string range $text $begin $end]
    if {![regexp -line "^Msky130_fd_pr__${name}\\s" $block]} {
        error "device '$name' is not a single transistor in the kit"
    }
    set type ""
    set bins {}
    set pieces [regexp -all -inline -line -indices {^\.model\s+\S+\s+(?:nmos|pmos)} $block]
    lappend pieces [list [string length $block] [string length $block]]
    for {set k 0} {$k < [llength $pieces] - 1} {incr k} {
        set body [string range $block [lindex $pieces $k 0] [expr {[lindex $pieces $k+1 0] - 1}]]
        regexp {^\.model\s+\S+\s+(\S+)} $body -> kind
        if {$type eq ""} {
            set type $kind
        } elseif {$type ne $kind} {
            error "device '$name' mixes nmos and pmos models"
        }
        set bin {}
        foreach key {lmin lmax wmin wmax} {
            if {![regexp -nocase "\\m$key\\s*=\\s*(\[-+0-9.eE\]+)" $body -> value]} {
                error "a model of '$name' has no $key"
            }
            lappend bin [expr {double($value)}]
        }
        lappend bins $bin
    }
    if {$type eq ""} {
        error "device '$name' has no model in the kit"
    }
    set entry [dict create type $type bins $bins]
    dict set devices $name $entry
    return $entry
}

# W and L in um against the bins, in m
proc asaki::kit::check_size {name w l} {
    set bins [dict get [device $name] bins]
    set tolerance 1e-12
    foreach bin $bins {
        lassign $bin lmin lmax wmin wmax
        if {$l * 1e-6 >= $lmin - $tolerance && $l * 1e-6 <= $lmax + $tolerance
                && $w * 1e-6 >= $wmin - $tolerance && $w * 1e-6 <= $wmax + $tolerance} {
            return
        }
    }
    set wmin [tcl::mathfunc::min {*}[lmap bin $bins {lindex $bin 2}]]
    set lmin [tcl::mathfunc::min {*}[lmap bin $bins {lindex $bin 0}]]
    error [format "the kit has no model of %s at W %s L %s um (its bins start at W %g and L %g um)" \
        $name $w $l [expr {$wmin * 1e6}] [expr {$lmin * 1e6}]]
}

# the smallest W and L of the kit's bins, in um
proc asaki::kit::smallest {name} {
    set bins [dict get [device $name] bins]
    set w [tcl::mathfunc::min {*}[lmap bin $bins {lindex $bin 2}]]
    set l [tcl::mathfunc::min {*}[lmap bin $bins {lindex $bin 0}]]
    list [format %g [expr {round($w * 1e8) / 100.0}]] [format %g [expr {round($l * 1e8) / 100.0}]]
}

# the files that `.lib LIBRARY SECTION` loads, the library first, each once
proc asaki::kit::section_files {library section {seen {}}} {
    set text [fileutil::cat $library]
    if {![regexp -line "^\\.lib\\s+[string map {. \\.} $section]\\s*\$" $text]} {
        error "the kit's model library $library has no section $section"
    }
    set body [lindex [regexp -inline -line "^\\.lib\\s+$section\\s*\\n((?:(?!^\\.endl).*\\n)*)" $text] 1]
    set files [list $library]
    foreach line [split $body \n] {
        set line [string trim $line]
        if {[regexp -nocase {^\.inc(?:lude)?\s+"?([^"\s]+)"?} $line -> name]} {
            lappend files {*}[included [file join [file dirname $library] $name]]
        } elseif {[regexp -nocase {^\.lib\s+"?([^"\s]+)"?\s+(\S+)} $line -> name inner]} {
            lappend files {*}[section_files [file join [file dirname $library] $name] $inner]
        }
    }
    lsort -unique $files
}

proc asaki::kit::included {path} {
    if {![file readable $path]} {
        error "the kit's model file $path cannot be read"
    }
    set files [list $path]
    foreach line [split [fileutil::cat $path] \n] {
        if {[regexp -nocase {^\s*\.inc(?:lude)?\s+"?([^"\s]+)"?} $line -> name]} {
            lappend files {*}[included [file join [file dirname $path] $name]]
        }
    }
    return $files
}

# a checksum of every kit file that the sections CORNER and CORNER_mm load, by path
# under the kit and content, kept for the process
proc asaki::kit::checksum {corner} {
    variable checksums
    if {[info exists checksums($corner)]} {
        return $checksums($corner)
    }
    set library [asaki::spice::library]
    set top [file normalize [file dirname [file dirname [file dirname $library]]]]
    set files [lsort -unique [lmap path [concat [section_files $library $corner] [section_files $library ${corner}_mm]] {
        file normalize $path
    }]]
    if {[catch {exec sha256sum {*}$files} sums]} {
        error "cannot take the checksum of the kit's model files: $sums"
    }
    set lines {}
    foreach line [split $sums \n] {
        lassign $line sum path
        lappend lines "$sum [string range $path [string length $top]+1 end]"
    }
    set checksums($corner) [string range [lindex [exec sha256sum << [join $lines \n]] 0] 0 15]
}
