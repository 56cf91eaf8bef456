#!/usr/bin/env tclsh
# usage: tclsh benches/snm.tcl FIGURE [DIR [VDD]]
# reads DIR/curve_qb.txt (QB against forced Q) and DIR/curve_q.txt (Q against forced QB),
# each swept from 0 to VDD, and prints FIGURE = side of the smaller lobe's square in mV.
# DIR and VDD default to SIGNOFF_DIR and SIGNOFF_VDD. A cell with one stable state gives
# a negative figure.

source [file join [file dirname [file dirname [file normalize [info script]]]] tcl spice.tcl]

namespace eval snm {}

proc snm::read_curve {path vdd} {
    set number $::asaki::spice::number
    if {![file readable $path]} {
        error "snm: cannot read $path"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set points {}
    set row 0
    foreach line $lines {
        incr row
        if {[string trim $line] eq ""} continue
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 2 || ![regexp $number [lindex $words 0]] || ![regexp $number [lindex $words 1]]} {
            error "snm: $path:$row: expected two numbers, got '$line'"
        }
        lassign $words x y
        if {abs($x) > 10 || abs($y) > 10} {
            error "snm: $path:$row: value out of range in '$line'"
        }
        if {[llength $points] && $x <= [lindex $points end-1]} {
            error "snm: $path:$row: the forced node does not rise"
        }
        if {[llength $points] && $y > [lindex $points end] + 1e-4} {
            error "snm: $path:$row: the transfer curve rises"
        }
        lappend points $x $y
    }
    if {[llength $points] < 20} {
        error "snm: $path holds [expr {[llength $points] / 2}] points, too few for a transfer curve"
    }
    if {abs([lindex $points 0]) > 1e-4 || abs([lindex $points end-1] - $vdd) > 1e-4} {
        error "snm: $path runs from [lindex $points 0] to [lindex $points end-1] V, not from 0 to $vdd V"
    }
    return $points
}

# a curve turned 45 degrees, as {u w ...} with u across the diagonal rising and w along it;
# the second curve's points are {qb q ...}, so its coordinates are swapped first
proc snm::rotate {points swap} {
    set root [expr {sqrt(2.0)}]
    set turned {}
    foreach {x y} $points {
        if {$swap} {
            lassign [list $y $x] x y
        }
        lappend turned [expr {($x - $y) / $root}] [expr {($x + $y) / $root}]
    }
    return [lsort -real -stride 2 -index 0 $turned]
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
    lassign [lrange $curve [expr {2 * $low}] [expr {2 * $high + 1}]] u0 w0 u1 w1
    if {$u1 == $u0} {
        return $w0
    }
    return [expr {$w0 + ($w1 - $w0) * ($u - $u0) / ($u1 - $u0)}]
}

# curve a is {q qb ...} with q forced, curve b is {qb q ...} with qb forced. Returns the
# squares of the lobe with q low and the lobe with q high, in volts. Along u the gap
# between the curves is positive in the first lobe and negative in the second, so a
# positive gap before a negative one means two stable states. Otherwise the lobe that
# closed is given as minus the closest approach of the curves where it was, or minus the
# open lobe where the curves have no such approach.
proc snm::lobes {a b} {
    set ua [rotate $a 0]
    set ub [rotate $b 1]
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
    set gaps {}
    foreach u [lsort -real -unique $grid] {
        lappend gaps [expr {[at $ua $u] - [at $ub $u]}]
    }

    set least 1e-7
    set first ""
    set last ""
    for {set index 0} {$index < [llength $gaps]} {incr index} {
        if {$first eq "" && [lindex $gaps $index] > $least} {
            set first $index
        }
        if {[lindex $gaps $index] < -$least} {
            set last $index
        }
    }
    set root [expr {sqrt(2.0)}]

    # a wedge of the wrong sign lies beyond each stable point, so both lobes are taken
    # from the first positive gap to the last negative one
    if {$first ne "" && $last ne "" && $first < $last} {
        set inside [lrange $gaps $first $last]
        return [list [expr {[::tcl::mathfunc::max {*}$inside] / $root}] \
            [expr {-[::tcl::mathfunc::min {*}$inside] / $root}]]
    }

    # one stable state: the open lobe is the largest gap of its sign, the closed one
    # is the closest interior approach of the curves on the other side of it
    set positive [::tcl::mathfunc::max {*}$gaps]
    set negative [expr {-[::tcl::mathfunc::min {*}$gaps]}]
    set sign [expr {$positive >= $negative ? 1 : -1}]
    set closest {}
    for {set index 1} {$index < [llength $gaps] - 1} {incr index} {
        lassign [lmap gap [lrange $gaps $index-1 $index+1] {expr {$sign * $gap}}] before here after
        if {$here > $least && $here <= $before && $here <= $after} {
            lappend closest $here
        }
    }
    set closed [expr {[llength $closest] ? [::tcl::mathfunc::min {*}$closest] : max($positive, $negative)}]
    set open [expr {max($positive, $negative) / $root}]
    set closed [expr {-$closed / $root}]
    if {$sign > 0} {
        return [list $open $closed]
    }
    return [list $closed $open]
}

proc snm::margin {folder vdd} {
    set a [read_curve [file join $folder curve_qb.txt] $vdd]
    set b [read_curve [file join $folder curve_q.txt] $vdd]
    return [::tcl::mathfunc::min {*}[lobes $a $b]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {$argc < 1 || $argc > 3} {
        puts stderr "usage: tclsh benches/snm.tcl FIGURE \[DIR \[VDD\]\]"
        exit 2
    }
    set folder [expr {$argc >= 2 ? [lindex $argv 1] : ([info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "")}]
    set vdd [expr {$argc == 3 ? [lindex $argv 2] : ([info exists env(SIGNOFF_VDD)] ? $env(SIGNOFF_VDD) : "")}]
    if {$folder eq "" || $vdd eq ""} {
        puts stderr "snm: give DIR and VDD, or set SIGNOFF_DIR and SIGNOFF_VDD"
        exit 2
    }
    if {[catch {snm::margin $folder $vdd} side]} {
        puts stderr $side
        exit 1
    }
    puts [format "%s = %.3f" [lindex $argv 0] [expr {1000.0 * $side}]]
}
