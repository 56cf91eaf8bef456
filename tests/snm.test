source tests/common.tcl
source benches/snm.tcl

namespace eval tests::snm {
    variable folder [file normalize build/tests/snm]
    variable vdd 0.6
    file delete -force $folder
    file mkdir $folder
}

# the curve sampled at count points from 0 to 0.6 V, in the two columns that wrdata writes
proc tests::snm::write_curve {path corners {count 61}} {
    set channel [open $path w]
    foreach {x y} [tests::curve $corners $count] {
        puts $channel [format " %.8e  %.8e " $x $y]
    }
    close $channel
}

# a bench folder: qb against forced q, and q against forced qb
proc tests::snm::butterfly {name qb q {count 61}} {
    variable folder
    set path [file join $folder $name]
    file mkdir $path
    write_curve [file join $path curve_qb.txt] $qb $count
    write_curve [file join $path curve_q.txt] $q $count
    return $path
}

proc tests::snm::lobes {path} {
    variable vdd
    set sides [snm::lobes [snm::read_curve [file join $path curve_qb.txt] $vdd] \
        [snm::read_curve [file join $path curve_q.txt] $vdd]]
    lmap side $sides {format %.1f [expr {1000 * $side}]}
}

proc tests::snm::margin {path} {
    variable vdd
    format %.1f [expr {1000 * [snm::margin $path $vdd]}]
}

# a copy of a bench folder with one line of one curve replaced
proc tests::snm::garble {source name file number line} {
    variable folder
    set path [file join $folder $name]
    file delete -force $path
    file copy $source $path
    set channel [open [file join $path $file]]
    set lines [split [read -nonewline $channel] \n]
    close $channel
    set channel [open [file join $path $file] w]
    puts $channel [join [lreplace $lines $number-1 $number-1 $line] \n]
    close $channel
    return $path
}

# the script form: exit status, standard output and standard error
proc tests::snm::script {args} {
    variable folder
    set output [file join $folder script.out]
    set errors [file join $folder script.err]
    set status 0
    if {[catch {exec [info nameofexecutable] benches/snm.tcl {*}$args > $output 2> $errors} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : $message}]
    }
    list $status [tests::contents $output] [tests::contents $errors]
}

# every curve below holds one level, falls on a straight line, then holds another.
# the symmetric pair is one curve, 0.6 V up to 0.1 V and falling with slope -2 to 0 at 0.4 V,
# used for both inverters. in the upper lobe the square's lower left corner sits on the knee
# of the second curve at (0, 0.4) and its upper right corner on the slope of the first,
# qb = 0.8 - 2 q, so 0.4 + s = 0.8 - 2 s and s = 0.4 / 3 = 133.3 mV; the lower lobe is the
# mirror image in q = qb. diagonals further along either curve give smaller squares.
set tests::snm::symmetric [tests::snm::butterfly symmetric \
    {0 0.6 0.1 0.6 0.4 0 0.6 0} {0 0.6 0.1 0.6 0.4 0 0.6 0}]

# the unequal pair keeps the first curve and holds the second (q against qb) at 0.6 V up to
# 0.15 V, falling with slope -2 to 0 at 0.45 V. in the upper lobe the square runs from the
# second curve's knee (0, 0.45) to the first curve's slope, 0.45 + s = 0.8 - 2 s, so
# s = 0.35 / 3 = 116.7 mV. in the lower lobe it runs from the first curve's foot (0.4, 0) to
# the second curve's slope, q = 0.9 - 2 qb, so 0.4 + s = 0.9 - 2 s and s = 0.5 / 3 = 166.7 mV.
set tests::snm::unequal [tests::snm::butterfly unequal \
    {0 0.6 0.1 0.6 0.4 0 0.6 0} {0 0.6 0.15 0.6 0.45 0 0.6 0}]
set tests::snm::swapped [tests::snm::butterfly swapped \
    {0 0.6 0.15 0.6 0.45 0 0.6 0} {0 0.6 0.1 0.6 0.4 0 0.6 0}]

# read-like curves that cross once, near q = 0.6 V. the first falls from 0.6 V to a read level
# of 0.1 V, the second cannot pull q below 0.3 V, so the lobe with q low is gone.
set tests::snm::one_lobe [tests::snm::butterfly one_lobe \
    {0 0.6 0.2 0.6 0.4 0.1 0.6 0.1} {0 0.6 0.15 0.59 0.45 0.3 0.6 0.3}]

# two straight lines of gain 0.5 cross once at q = qb = 1/3 V and hold no lobe at all
set tests::snm::no_gain [tests::snm::butterfly no_gain {0 0.5 0.6 0.2} {0 0.5 0.6 0.2}]

set tests::snm::empty [file join $tests::snm::folder empty]
file mkdir $tests::snm::empty

# known squares
test snm-symmetric-lobes {a symmetric pair of straight-line curves gives 133.3 mV in each lobe} -body {
    tests::snm::lobes $tests::snm::symmetric
} -result {133.3 133.3}

test snm-unequal-lobes {unequal straight-line curves give 116.7 mV and 166.7 mV} -body {
    tests::snm::lobes $tests::snm::unequal
} -result {116.7 166.7}

test snm-unequal-margin {the margin of the unequal pair is its smaller lobe} -body {
    tests::snm::margin $tests::snm::unequal
} -result 116.7

# roles swapped
test snm-swapped-lobes {with the two curves swapped the lobes come in the other order} -body {
    tests::snm::lobes $tests::snm::swapped
} -result {166.7 116.7}

test snm-swapped-margin {with the two curves swapped the margin is still 116.7 mV} -body {
    tests::snm::margin $tests::snm::swapped
} -result 116.7

# monostable pairs
test snm-monostable-one-lobe {curves that cross once give a negative margin} -body {
    set side [snm::margin $tests::snm::one_lobe 0.6]
    expr {$side < 0 ? "negative" : "margin [format %.2f [expr {1000 * $side}]] mV"}
} -result negative

test snm-monostable-no-gain {lines of gain 0.5 that cross once give a negative margin} -body {
    set side [snm::margin $tests::snm::no_gain 0.6]
    expr {$side < 0 ? "negative" : "margin [format %.2f [expr {1000 * $side}]] mV"}
} -result negative

# a sagging state. the first curve falls with slope -2 from (0.1, 0.6) to (0.2, 0.4) and
# holds 0.4 V, so the state with q high sits at (0.6, 0.4), inside the old edge of
# vdd / (2 sqrt 2) from the diagonal. the second curve holds q at 0.6 V up to qb = 0.45 V
# and falls on q = 3.3 - 6 qb to 0 at 0.55 V. in the lobe with q high the square runs from
# the first curve's knee (0.2, 0.4) to the second curve's slope, 0.2 + s = 3.3 - 6 (0.4 + s),
# so s = 0.7 / 7 = 100 mV. in the lobe with q low it runs from the second curve's slope
# (x, 0.55 - x / 6) to the first curve's knee (0.1, 0.6), x + s = 0.1 and
# 0.55 - x / 6 + s = 0.6, so s = 0.4 / 7 = 57.1 mV. swapped, the lobes change places.
set tests::snm::sag_high [tests::snm::butterfly sag_high \
    {0 0.6 0.1 0.6 0.2 0.4 0.6 0.4} {0 0.6 0.45 0.6 0.55 0 0.6 0}]
set tests::snm::sag_low [tests::snm::butterfly sag_low \
    {0 0.6 0.45 0.6 0.55 0 0.6 0} {0 0.6 0.1 0.6 0.2 0.4 0.6 0.4}]

test snm-sagging-high {a state with q high that sags to qb = 0.4 V keeps its lobe of 100 mV} -body {
    list [tests::snm::lobes $tests::snm::sag_high] [tests::snm::margin $tests::snm::sag_high]
} -result {{57.1 100.0} 57.1}

test snm-sagging-low {the same pair swapped: the state with q low sags and keeps its lobe} -body {
    list [tests::snm::lobes $tests::snm::sag_low] [tests::snm::margin $tests::snm::sag_low]
} -result {{100.0 57.1} 57.1}

# the sagging state at 1 mV on either side of the diagonal: the second curve holds q at
# 0.401 or 0.399 V, and the state sits at q = 0.401 or 0.399 V with qb = 0.4 V
proc tests::snm::diagonal {level swap} {
    set first {0 0.6 0.1 0.6 0.2 0.4 0.6 0.4}
    set second [list 0 $level 0.45 $level 0.55 0 0.6 0]
    set pair [expr {$swap ? [list $second $first] : [list $first $second]}]
    set path [butterfly diagonal_${level}_$swap {*}$pair]
    set side [lindex [lobes $path] [expr {$swap ? 0 : 1}]]
    expr {$side > 0 ? "held" : "lost"}
}

test snm-sagging-diagonal {a sagging state is held while it stays on its own side of the diagonal, in both orders} -body {
    list [tests::snm::diagonal 0.401 0] [tests::snm::diagonal 0.399 0] \
        [tests::snm::diagonal 0.401 1] [tests::snm::diagonal 0.399 1]
} -result {held lost held lost}

# the five-crossing pair with the second curve's q held at 0.45 V for low qb, which takes
# away the outer state with q high, and its middle stretch lifted by 5 mV, so the middle
# stable point lies just on the side of q high
set tests::snm::middle_left [tests::snm::butterfly middle_left \
    {0 0.6 0.1 0.6 0.2 0.35 0.4 0.25 0.5 0 0.6 0} {0 0.45 0.1 0.45 0.2 0.355 0.4 0.255 0.5 0 0.6 0}]

test snm-middle-point-not-a-state {a middle stable point left on the side of q high when the outer state is gone is no stored state} -body {
    set side [lindex [tests::snm::lobes $tests::snm::middle_left] 1]
    expr {$side < 0 ? "lost" : "held with $side mV"}
} -result lost

# missing and garbled input
test snm-missing-folder {a folder without curves fails and names the file} -body {
    snm::margin $tests::snm::empty 0.6
} -returnCodes error -match glob -result {snm: cannot read */empty/curve_qb.txt}

test snm-missing-second-curve {a folder without curve_q.txt fails and names it} -body {
    set path [file join $tests::snm::folder half_pair]
    file mkdir $path
    file copy -force [file join $tests::snm::unequal curve_qb.txt] $path
    snm::margin $path 0.6
} -returnCodes error -match glob -result {snm: cannot read */half_pair/curve_q.txt}

test snm-garbled-word {a word in place of a number fails naming the file and line} -body {
    snm::margin [tests::snm::garble $tests::snm::unequal word curve_qb.txt 5 " 4.00000000e-02  volts "] 0.6
} -returnCodes error -match glob -result {snm: */word/curve_qb.txt:5: expected two numbers, got *volts*}

test snm-garbled-columns {a line of three columns fails naming the file and line} -body {
    snm::margin [tests::snm::garble $tests::snm::unequal columns curve_q.txt 7 \
        " 6.00000000e-02  6.00000000e-01  6.00000000e-01 "] 0.6
} -returnCodes error -match glob -result {snm: */columns/curve_q.txt:7: expected two numbers, got *}

test snm-garbled-nan {a nan from a failed point fails naming the file and line} -body {
    snm::margin [tests::snm::garble $tests::snm::unequal nan curve_qb.txt 12 " 1.10000000e-01  nan "] 0.6
} -returnCodes error -match glob -result {snm: */nan/curve_qb.txt:12: *}

test snm-truncated-curve {a sweep that stopped half way fails rather than giving a margin} -body {
    set path [file join $tests::snm::folder truncated]
    file delete -force $path
    file copy $tests::snm::unequal $path
    set lines [split [tests::contents [file join $path curve_qb.txt]] \n]
    set channel [open [file join $path curve_qb.txt] w]
    puts $channel [join [lrange $lines 0 30] \n]
    close $channel
    if {[catch {tests::snm::margin $path} message]} {
        return $message
    }
    return "margin $message mV"
} -match glob -result {snm: *}

# script form
test snm-script-value {the script prints the figure in mV} -body {
    tests::snm::script read_snm_mv $tests::snm::unequal 0.6
} -result {0 {read_snm_mv = 116.667
crossings = 3} {}}

test snm-script-missing {the script exits 1 on a missing curve and prints nothing on stdout} -body {
    lassign [tests::snm::script read_snm_mv $tests::snm::empty 0.6] status output errors
    list $status $output [string match {snm: cannot read *curve_qb.txt} $errors]
} -result {1 {} 1}

test snm-script-garbled {the script exits 1 on a garbled line and prints nothing on stdout} -body {
    set path [tests::snm::garble $tests::snm::unequal script_word curve_qb.txt 5 " 4.00000000e-02  volts "]
    lassign [tests::snm::script hold_snm_mv $path 0.6] status output errors
    list $status $output [string match {snm: *curve_qb.txt:5: *} $errors]
} -result {1 {} 1}

test snm-garbled-hex {a number in a form that ngspice never writes fails naming the file and line} -body {
    snm::margin [tests::snm::garble $tests::snm::unequal hex curve_q.txt 9 " 0x1  6.00000000e-01 "] 0.6
} -returnCodes error -match glob -result {snm: */hex/curve_q.txt:9: expected two numbers, got *}

test snm-rising-curve {a transfer curve that rises by 1 mV fails naming the file and line} -body {
    snm::margin [tests::snm::garble $tests::snm::unequal rising curve_qb.txt 50 " 4.90000000e-01  1.00000000e-03 "] 0.6
} -returnCodes error -match glob -result {snm: */rising/curve_qb.txt:50: the transfer curve rises}

test snm-other-supply {curves swept to 0.6 V fail when the bench ran at 0.4 V} -body {
    snm::margin $tests::snm::unequal 0.4
} -returnCodes error -match glob -result {snm: *curve_qb.txt runs from * to * V, not from 0 to 0.4 V}

test snm-script-environment {the script takes its folder and supply from SIGNOFF_DIR and SIGNOFF_VDD} -body {
    set saved [array get env SIGNOFF_*]
    set env(SIGNOFF_DIR) $tests::snm::unequal
    set env(SIGNOFF_VDD) 0.6
    set result [tests::snm::script read_snm_mv]
    array unset env SIGNOFF_*
    array set env $saved
    set result
} -result {0 {read_snm_mv = 116.667
crossings = 3} {}}

# five crossings. one curve serves both inverters, falling steeply from the top, then with
# slope -0.6 or -0.5 through a stable middle point at q = qb = 0.3 V, then steeply to 0.
# every square runs from a knee of one curve to a knee of the other. in the first pair the
# outer lobe runs from (0, 0.5) to (0.1, 0.6), 100 mV, and the inner lobe from (0.2, 0.35)
# to (0.25, 0.4), 50 mV. in the second the outer lobe runs from (0, 0.56) to (0.04, 0.6),
# 40 mV, and the inner lobe from (0.1, 0.42) to (0.18, 0.5), 80 mV. either way the stored
# states keep only the outer lobes.
set tests::snm::inner_smaller [tests::snm::butterfly inner_smaller \
    {0 0.6 0.1 0.6 0.2 0.35 0.4 0.25 0.5 0 0.6 0} {0 0.6 0.1 0.6 0.2 0.35 0.4 0.25 0.5 0 0.6 0}]
set tests::snm::inner_larger [tests::snm::butterfly inner_larger \
    {0 0.6 0.04 0.6 0.1 0.42 0.5 0.18 0.56 0 0.6 0} {0 0.6 0.04 0.6 0.1 0.42 0.5 0.18 0.56 0 0.6 0}]

# every stretch of one sign of the gap, as the square of its widest point in mV
proc tests::snm::stretches {path} {
    variable vdd
    set gaps [snm::gaps [snm::read_curve [file join $path curve_qb.txt] $vdd] \
        [snm::read_curve [file join $path curve_q.txt] $vdd]]
    set runs [snm::runs $gaps]
    set sides {}
    for {set run 0} {$run < [llength $runs] / 3} {incr run} {
        set function [expr {[lindex $runs [expr {3 * $run}]] > 0 ? "max" : "min"}]
        lappend sides [format %.1f [expr {1000 * abs([snm::extreme $gaps $runs $run $function]) / sqrt(2)}]]
    }
    return $sides
}

test snm-five-inner-smaller {five crossings with the inner lobes smaller give the outer lobes, 100 mV} -body {
    list [tests::snm::stretches $tests::snm::inner_smaller] [tests::snm::lobes $tests::snm::inner_smaller]
} -result {{100.0 50.0 50.0 100.0} {100.0 100.0}}

test snm-five-inner-larger {five crossings with the inner lobes larger still give the outer lobes, 40 mV} -body {
    list [tests::snm::stretches $tests::snm::inner_larger] [tests::snm::lobes $tests::snm::inner_larger]
} -result {{40.0 80.0 80.0 40.0} {40.0 40.0}}

test snm-script-five-crossings {the script counts five crossings} -body {
    tests::snm::script read_snm_mv $tests::snm::inner_larger 0.6
} -result {0 {read_snm_mv = 40.000
crossings = 5} {}}

# the mirror of one_lobe in q = qb: the curves change places and the q-high lobe is gone
test snm-monostable-mirror {with the one-lobe pair mirrored the other lobe is the lost one} -body {
    set path [file join $tests::snm::folder one_lobe_mirror]
    file mkdir $path
    file copy -force [file join $tests::snm::one_lobe curve_qb.txt] [file join $path curve_q.txt]
    file copy -force [file join $tests::snm::one_lobe curve_q.txt] [file join $path curve_qb.txt]
    set original [tests::snm::lobes $tests::snm::one_lobe]
    set mirror [tests::snm::lobes $path]
    list [expr {[lindex $original 0] < 0 && [lindex $original 1] > 0}] [expr {$mirror eq [lreverse $original]}] \
        [expr {[snm::margin $path 0.6] < 0}]
} -result {1 1 1}

# point count; 19 points pass the other checks, so only the count can stop them
test snm-points-19 {curves of 19 points fail as too few} -body {
    snm::margin [tests::snm::butterfly points_19 {0 0.6 0.1 0.6 0.4 0 0.6 0} {0 0.6 0.1 0.6 0.4 0 0.6 0} 19] 0.6
} -returnCodes error -match glob -result {snm: */points_19/curve_qb.txt holds 19 points, too few*}

test snm-points-20 {curves of 20 points give a margin} -body {
    set side [snm::margin [tests::snm::butterfly points_20 {0 0.6 0.1 0.6 0.4 0 0.6 0} {0 0.6 0.1 0.6 0.4 0 0.6 0} 20] 0.6]
    expr {$side > 0.1 ? "margin" : $side}
} -result margin

# a slow climb. the first curve of the unequal pair at 1 mV a point, its last 200 points
# climbing 0.09 mV each, 18 mV in all; no single step reaches the 0.1 mV allowed
test snm-slow-climb {a curve that climbs 0.09 mV a point for 200 points fails} -body {
    set path [file join $tests::snm::folder slow_climb]
    file mkdir $path
    file copy -force [file join $tests::snm::unequal curve_q.txt] $path
    set channel [open [file join $path curve_qb.txt] w]
    for {set step 0} {$step <= 600} {incr step} {
        set x [expr {$step / 1000.0}]
        set y [tests::level {0 0.6 0.1 0.6 0.4 0 0.6 0} $x]
        if {$step > 400} {
            set y [expr {$y + 0.00009 * ($step - 400)}]
        }
        puts $channel [format " %.8e  %.8e " $x $y]
    }
    close $channel
    snm::margin $path 0.6
} -returnCodes error -match glob -result {snm: */slow_climb/curve_qb.txt:*: the transfer curve rises}

# one step of just under and just over 0.1 mV in the flat foot of the first curve
test snm-rise-under {a rise of 0.099 mV in one step is allowed} -body {
    tests::snm::margin [tests::snm::garble $tests::snm::unequal rise_under curve_qb.txt 50 " 4.90000000e-01  9.90000000e-05 "]
} -result 116.7

test snm-rise-over {a rise of 0.101 mV in one step fails} -body {
    snm::margin [tests::snm::garble $tests::snm::unequal rise_over curve_qb.txt 50 " 4.90000000e-01  1.01000000e-04 "] 0.6
} -returnCodes error -match glob -result {snm: */rise_over/curve_qb.txt:50: the transfer curve rises}

# ends of the sweep against a 0.6 V supply, allowed 0.1 mV either way
test snm-end-inside {a sweep that ends at 0.59991 V passes} -body {
    tests::snm::margin [tests::snm::garble $tests::snm::unequal end_inside curve_q.txt 61 " 5.99910000e-01  0.00000000e+00 "]
} -result 116.7

test snm-end-outside {a sweep that ends at 0.59989 V fails} -body {
    snm::margin [tests::snm::garble $tests::snm::unequal end_outside curve_q.txt 61 " 5.99890000e-01  0.00000000e+00 "] 0.6
} -returnCodes error -match glob -result {snm: */end_outside/curve_q.txt runs from * to 5.99890000e-01 V, not from 0 to 0.6 V}

test snm-start-late {a sweep that starts at 1 mV fails} -body {
    snm::margin [tests::snm::garble $tests::snm::unequal start_late curve_qb.txt 1 " 1.00000000e-03  6.00000000e-01 "] 0.6
} -returnCodes error -match glob -result {snm: */start_late/curve_qb.txt runs from 1.00000000e-03 to * V, not from 0 to 0.6 V}

# impossible points
test snm-out-of-range {a level of 11 V fails naming the file and line} -body {
    snm::margin [tests::snm::garble $tests::snm::unequal out_of_range curve_q.txt 3 " 2.00000000e-02  1.10000000e+01 "] 0.6
} -returnCodes error -match glob -result {snm: */out_of_range/curve_q.txt:3: value out of range in *}

test snm-forced-repeats {a forced level that repeats fails naming the file and line} -body {
    snm::margin [tests::snm::garble $tests::snm::unequal repeats curve_qb.txt 8 " 6.00000000e-02  6.00000000e-01 "] 0.6
} -returnCodes error -match glob -result {snm: */repeats/curve_qb.txt:8: the forced node does not rise}

# qb held at 0 puts the first curve right of the diagonal, q held at -0.1 V the second left of it
test snm-no-overlap {curves that share no point along the diagonal fail} -body {
    snm::margin [tests::snm::butterfly no_overlap {0 0 0.6 0} {0 -0.1 0.6 -0.1}] 0.6
} -returnCodes error -result {snm: the two transfer curves do not overlap}

# supply
test snm-supply-prefix {a supply written as 600m is refused, not read as 600 V} -body {
    snm::margin $tests::snm::unequal 600m
} -returnCodes error -result {snm: the supply '600m' is not a plain number of volts}

test snm-script-supply-prefix {the script exits 1 on a supply of 600m and prints nothing on stdout} -body {
    tests::snm::script read_snm_mv $tests::snm::unequal 600m
} -result {1 {} {snm: the supply '600m' is not a plain number of volts}}
