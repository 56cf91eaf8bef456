#!/usr/bin/env tclsh
# usage: tclsh benches/snm.tcl FIGURE [DIR]
# reads DIR/curve_qb.txt (QB against forced Q) and DIR/curve_q.txt (Q against forced QB)
# from the butterfly benches and prints FIGURE = side of the smaller lobe's square in mV

namespace eval snm {}

proc snm::read_curve {path} {
    if {![file readable $path]} {
        error "snm: cannot read $path"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set points {}
    set number 0
    foreach line $lines {
        incr number
        if {[string trim $line] eq ""} continue
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 2
                || ![string is double -strict [lindex $words 0]]
                || ![string is double -strict [lindex $words 1]]} {
            error "snm: $path:$number: expected two numbers, got '$line'"
        }
        lassign $words x y
        if {!([::tcl::mathfunc::abs $x] < 10 && [::tcl::mathfunc::abs $y] < 10)} {
            error "snm: $path:$number: value out of range in '$line'"
        }
        lappend points $x $y
    }
    if {[llength $points] < 20} {
        error "snm: $path holds [expr {[llength $points] / 2}] points, too few for a transfer curve"
    }
    return $points
}

# points {x y ...} of a curve, turned 45 degrees: u across the diagonal, w along it
proc snm::rotate {points swap} {
    set root [expr {sqrt(2.0)}]
    set turned {}
    foreach {x y} $points {
        if {$swap} {
            lassign [list $y $x] x y
        }
        lappend turned [expr {($x - $y) / $root}] [expr {($x + $y) / $root}]
    }
    set sorted [lsort -real -stride 2 -index 0 $turned]
    if {$swap} {
        if {$sorted ne [lreverse_pairs $turned]} {
            error "snm: a transfer curve does not fall monotonically"
        }
    } elseif {$sorted ne $turned} {
        error "snm: a transfer curve does not fall monotonically"
    }
    return $sorted
}

proc snm::lreverse_pairs {pairs} {
    set reversed {}
    for {set index [expr {[llength $pairs] - 2}]} {$index >= 0} {incr index -2} {
        lappend reversed [lindex $pairs $index] [lindex $pairs $index+1]
    }
    return $reversed
}

proc snm::at {curve u} {
    set low 0
    set high [expr {[llength $curve] / 2 - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $curve [expr {2 * $middle}]] <= $u} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set u0 [lindex $curve [expr {2 * $low}]]
    set w0 [lindex $curve [expr {2 * $low + 1}]]
    set u1 [lindex $curve [expr {2 * $high}]]
    set w1 [lindex $curve [expr {2 * $high + 1}]]
    if {$u1 == $u0} {
        return $w0
    }
    return [expr {$w0 + ($w1 - $w0) * ($u - $u0) / ($u1 - $u0)}]
}

# curve a: y = fa(x), QB against Q; curve b: x = fb(y), Q against QB, given as {y x ...}
# returns the two lobes' square sides in volts, each signed, a lobe that is not there is negative
proc snm::lobes {a b} {
    set ua [snm::rotate $a 0]
    set ub [snm::rotate $b 1]
    set low [expr {max([lindex $ua 0], [lindex $ub 0])}]
    set high [expr {min([lindex $ua end-1], [lindex $ub end-1])}]
    if {$high <= $low} {
        error "snm: the two transfer curves do not overlap"
    }
    set grid {}
    foreach {u w} [concat $ua $ub] {
        if {$u >= $low && $u <= $high} {
            lappend grid $u
        }
    }
    set upper -1e9
    set lower -1e9
    foreach u [lsort -real -unique $grid] {
        set gap [expr {[snm::at $ua $u] - [snm::at $ub $u]}]
        set upper [expr {max($upper, $gap)}]
        set lower [expr {max($lower, -$gap)}]
    }
    set root [expr {sqrt(2.0)}]
    return [list [expr {$upper / $root}] [expr {$lower / $root}]]
}

proc snm::margin {folder} {
    set a [snm::read_curve [file join $folder curve_qb.txt]]
    set b [snm::read_curve [file join $folder curve_q.txt]]
    return [::tcl::mathfunc::min {*}[snm::lobes $a $b]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {$argc < 1 || $argc > 2} {
        puts stderr "usage: tclsh benches/snm.tcl FIGURE \[DIR\]"
        exit 2
    }
    set folder [expr {$argc == 2 ? [lindex $argv 1] : [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : ""}]}]
    if {$folder eq ""} {
        puts stderr "snm: no folder given and SIGNOFF_DIR is not set"
        exit 2
    }
    if {[catch {snm::margin $folder} side]} {
        puts stderr $side
        exit 1
    }
    puts [format "%s = %.3f" [lindex $argv 0] [expr {1000.0 * $side}]]
}
