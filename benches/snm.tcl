#!/usr/bin/env tclsh
# usage: tclsh benches/snm.tcl FIGURE [DIR [VDD]]

source [file join [file dirname [file dirname [file normalize [info script]]]] tcl spice.tcl]

namespace eval snm {}

proc snm::read_curve {path vdd} {
    set number $::asaki::spice::number
    supply $vdd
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

        # against the lowest level so far, so that a slow climb adds up
        if {[llength $points] && $y > $lowest + 1e-4} {
            error "snm: $path:$row: the transfer curve rises"
        }
        if {![llength $points] || $y < $lowest} {
            set lowest $y
        }
        lappend points $x $y
    }
    set count [expr {[llength $points] / 2}]
    if {$count < 20} {
        error "snm: $path holds $count points, too few for a transfer curve"
    }
    if {abs([lindex $points 0]) > 1e-4 || abs([lindex $points end-1] - $vdd) > 1e-4} {
        error "snm: $path runs from [lindex $points 0] to [lindex $points end-1] V, not from 0 to $vdd V"
    }
    return $points
}

# a supply in volts as a plain number; ngspice's 600m would be read as 600 V
proc snm::supply {vdd} {
    if {![regexp $::asaki::spice::number $vdd] || $vdd <= 0 || $vdd > 10} {
        error "snm: the supply '$vdd' is not a plain number of volts"
    }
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

# gap between the curves along u, as {u gap ...}; curve a is {q qb ...} with q forced,
# curve b is {qb q ...} with qb forced
proc snm::gaps {a b} {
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
        lappend gaps $u [expr {[at $ua $u] - [at $ub $u]}]
    }
    return $gaps
}

# stretches of one sign of the gap, as {sign first last ...} over point indices. a gap
# under 0.1 uV has no sign, so a touch without a crossing does not split a stretch
proc snm::runs {gaps} {
    set least 1e-7
    set runs {}
    set index -1
    foreach {u gap} $gaps {
        incr index
        if {abs($gap) <= $least} continue
        set sign [expr {$gap > 0 ? 1 : -1}]
        if {[llength $runs] && [lindex $runs end-2] == $sign} {
            lset runs end $index
        } else {
            lappend runs $sign $index $index
        }
    }
    if {![llength $runs]} {
        error "snm: the two transfer curves lie on each other"
    }
    return $runs
}

# the butterfly's crossings and the square of each stored state's lobe, in volts.
# the gap is positive in the lobe with q low and negative in the lobe with q high, so a
# crossing from a negative to a positive gap is a stable point, and so is an end of the
# range beyond which the curves must still meet. the states are taken by the order of
# the stable points: the first is the state with q low and its lobe the stretch that
# follows, the last the state with q high and its lobe the stretch before, and a middle
# one of five crossings is passed over. a state sags but is held for as long as its point
# stays on its own side of the diagonal. a state that is not there is given as minus the
# closest approach of the curves on its side, or minus the widest gap there when they
# have no such approach
proc snm::butterfly {a b} {
    set gaps [gaps $a $b]
    set runs [runs $gaps]
    set root [expr {sqrt(2.0)}]
    set count [expr {[llength $runs] / 3}]

    set stable {}
    if {[lindex $runs 0] > 0} {
        lappend stable [list [lindex $gaps 0] {} 0]
    }
    for {set run 1} {$run < $count} {incr run} {
        set before [lindex $runs [expr {3 * $run - 1}]]
        set after [lindex $runs [expr {3 * $run + 1}]]
        if {[lindex $runs [expr {3 * $run}]] > 0} {
            lassign [lrange $gaps [expr {2 * $before}] [expr {2 * $before + 1}]] u0 g0
            lassign [lrange $gaps [expr {2 * $after}] [expr {2 * $after + 1}]] u1 g1
            lappend stable [list [expr {$u0 + ($u1 - $u0) * $g0 / ($g0 - $g1)}] [expr {$run - 1}] $run]
        }
    }
    if {[lindex $runs end-2] < 0} {
        lappend stable [list [lindex $gaps end-1] [expr {$count - 1}] {}]
    }
    set crossings [expr {$count - 1 + ([lindex $runs 0] > 0) + ([lindex $runs end-2] < 0)}]

    set low {}
    if {[lindex $stable 0 0] < 0} {
        set low [lindex $stable 0]
    }
    set high {}
    if {[lindex $stable end 0] > 0} {
        set high [lindex $stable end]
    }

    # lobe of each state found
    if {[lindex $low 2] eq "" && $low ne ""} {
        error "snm: the state with q low lies at the end of the range"
    }
    if {[lindex $high 1] eq "" && $high ne ""} {
        error "snm: the state with q high lies at the start of the range"
    }
    if {$low ne ""} {
        set run [lindex $low 2]
        set side_low [expr {[extreme $gaps $runs $run max] / $root}]
    } else {
        set side_low [expr {-[approach [side $gaps -1 [lindex $stable 0 0]]] / $root}]
    }
    if {$high ne ""} {
        set run [lindex $high 1]
        set side_high [expr {-[extreme $gaps $runs $run min] / $root}]
    } else {
        set side_high [expr {-[approach [side $gaps 1 [lindex $stable end 0]]] / $root}]
    }
    return [dict create low $side_low high $side_high crossings $crossings]
}

# greatest or least gap of one stretch
proc snm::extreme {gaps runs run function} {
    lassign [lrange $runs [expr {3 * $run + 1}] [expr {3 * $run + 2}]] first last
    set values {}
    foreach {u gap} [lrange $gaps [expr {2 * $first}] [expr {2 * $last + 1}]] {
        lappend values $gap
    }
    return [::tcl::mathfunc::$function {*}$values]
}

# the points below (direction -1) or above (+1) a stable point
proc snm::side {gaps direction u} {
    set points {}
    foreach {point gap} $gaps {
        if {$direction * ($point - $u) > 0} {
            lappend points $point $gap
        }
    }
    return $points
}

# smallest interior local minimum of the gap's size, else its largest size
proc snm::approach {gaps} {
    set sizes {}
    foreach {u gap} $gaps {
        lappend sizes [expr {abs($gap)}]
    }
    if {![llength $sizes]} {
        error "snm: no points on the side of a lost state"
    }
    set closest {}
    for {set index 1} {$index < [llength $sizes] - 1} {incr index} {
        lassign [lrange $sizes $index-1 $index+1] before here after
        if {$here > 1e-7 && $here <= $before && $here <= $after} {
            lappend closest $here
        }
    }
    if {[llength $closest]} {
        return [::tcl::mathfunc::min {*}$closest]
    }
    return [::tcl::mathfunc::max {*}$sizes]
}

# the squares of the lobe with q low and the lobe with q high, in volts
proc snm::lobes {a b} {
    set result [butterfly $a $b]
    list [dict get $result low] [dict get $result high]
}

proc snm::read_pair {folder vdd} {
    set a [read_curve [file join $folder curve_qb.txt] $vdd]
    set b [read_curve [file join $folder curve_q.txt] $vdd]
    butterfly $a $b
}

proc snm::margin {folder vdd} {
    set result [read_pair $folder $vdd]
    expr {min([dict get $result low], [dict get $result high])}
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
    if {[catch {snm::read_pair $folder $vdd} result]} {
        puts stderr $result
        exit 1
    }
    set side [expr {min([dict get $result low], [dict get $result high])}]
    puts [format "%s = %.3f" [lindex $argv 0] [expr {1000.0 * $side}]]
    puts "crossings = [dict get $result crossings]"
}
