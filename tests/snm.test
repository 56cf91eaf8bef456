source benches/snm.tcl

namespace eval tests::snm {
    variable folder [file normalize build/tests/snm]
    variable vdd 0.6
    file delete -force $folder
    file mkdir $folder
}

# level of a piecewise-linear curve through the corners {x y ...} at x
proc tests::snm::level {corners x} {
    for {set index 2} {$index < [llength $corners]} {incr index 2} {
        lassign [lrange $corners $index-2 $index+1] x0 y0 x1 y1
        if {$x <= $x1} {
            return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
        }
    }
    return [lindex $corners end]
}

# the curve sampled every 10 mV from 0 to 0.6 V, in the two columns that wrdata writes
proc tests::snm::write_curve {path corners} {
    set channel [open $path w]
    for {set step 0} {$step <= 60} {incr step} {
        set x [expr {$step / 100.0}]
        puts $channel [format " %.8e  %.8e " $x [level $corners $x]]
    }
    close $channel
}

# a bench folder: qb against forced q, and q against forced qb
proc tests::snm::butterfly {name qb q} {
    variable folder
    set path [file join $folder $name]
    file mkdir $path
    write_curve [file join $path curve_qb.txt] $qb
    write_curve [file join $path curve_q.txt] $q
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

proc tests::snm::contents {path} {
    set channel [open $path]
    set text [read -nonewline $channel]
    close $channel
    return $text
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
    list $status [contents $output] [contents $errors]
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
    set lines [split [tests::snm::contents [file join $path curve_qb.txt]] \n]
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
} -result {0 {read_snm_mv = 116.667} {}}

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
} -result {0 {read_snm_mv = 116.667} {}}
