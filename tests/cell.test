source tests/common.tcl
lappend auto_path [file join $tests::root tcl]
package require asaki
source benches/snm.tcl

namespace eval tests::cell {
    namespace path ::tests
    variable folder [file normalize build/tests/cell]
    variable work [file join $folder work]
    variable fixtures [file normalize tests/fixtures/lib]
    variable corners {tt ss ff sf fs}
    variable vdd 0.6
    file delete -force $folder
    file mkdir [file join $work lib]
    foreach library [glob -directory $fixtures *.csv] {
        file copy $library [file join $work lib]
    }
}

# square finder on straight-line butterflies, as in snm.test: A is qb against q, B is q against qb
proc tests::cell::squares {a b} {
    variable vdd
    set lobes [asaki::model::butterfly [curve $a] [curve $b] $vdd]
    list [format %.1f [expr {1000 * [dict get $lobes low]}]] \
        [format %.1f [expr {1000 * [dict get $lobes high]}]] [dict get $lobes crossings]
}

namespace eval tests::cell {
    variable pairs [dict create \
        symmetric {{0 0.6 0.1 0.6 0.4 0 0.6 0} {0 0.6 0.1 0.6 0.4 0 0.6 0}} \
        high_larger {{0 0.6 0.1 0.6 0.4 0 0.6 0} {0 0.6 0.15 0.6 0.45 0 0.6 0}} \
        low_larger {{0 0.6 0.15 0.6 0.45 0 0.6 0} {0 0.6 0.1 0.6 0.4 0 0.6 0}} \
        inner_smaller {{0 0.6 0.1 0.6 0.2 0.35 0.4 0.25 0.5 0 0.6 0} {0 0.6 0.1 0.6 0.2 0.35 0.4 0.25 0.5 0 0.6 0}} \
        inner_larger {{0 0.6 0.04 0.6 0.1 0.42 0.5 0.18 0.56 0 0.6 0} {0 0.6 0.04 0.6 0.1 0.42 0.5 0.18 0.56 0 0.6 0}} \
        one_lobe {{0 0.6 0.2 0.6 0.4 0.1 0.6 0.1} {0 0.6 0.15 0.59 0.45 0.3 0.6 0.3}}]
}

test cell-square-symmetric {the solver's square finder gives 133.3 mV in each lobe of the symmetric pair} -body {
    tests::cell::squares {*}[dict get $tests::cell::pairs symmetric]
} -result {133.3 133.3 3}

test cell-square-larger-second {with the larger lobe second (q high) the lobes are 116.7 and 166.7 mV} -body {
    tests::cell::squares {*}[dict get $tests::cell::pairs high_larger]
} -result {116.7 166.7 3}

test cell-square-larger-first {with the larger lobe first (q low) the lobes are 166.7 and 116.7 mV} -body {
    tests::cell::squares {*}[dict get $tests::cell::pairs low_larger]
} -result {166.7 116.7 3}

test cell-square-five-inner-larger {five crossings with the inner lobes larger give the outer lobes, 40 mV} -body {
    tests::cell::squares {*}[dict get $tests::cell::pairs inner_larger]
} -result {40.0 40.0 5}

test cell-square-five-inner-smaller {five crossings with the inner lobes smaller give the outer lobes, 100 mV} -body {
    tests::cell::squares {*}[dict get $tests::cell::pairs inner_smaller]
} -result {100.0 100.0 5}

test cell-square-lost-state {curves that cross once give the lost q-low state a negative square} -body {
    lassign [tests::cell::squares {*}[dict get $tests::cell::pairs one_lobe]] low high crossings
    list [expr {$low < 0}] [expr {$high > 0}] $crossings
} -result {1 1 1}

test cell-square-routine {the solver's square finder and the benches' SNM routine agree on every pair} -body {
    set differ {}
    dict for {name pair} $tests::cell::pairs {
        lassign $pair a b
        set solver [asaki::model::butterfly [tests::curve $a] [tests::curve $b] 0.6]
        set routine [snm::butterfly [tests::curve $a] [tests::curve $b] 0.6]
        foreach key {low high crossings} {
            if {abs([dict get $solver $key] - [dict get $routine $key]) > 1e-12} {
                lappend differ $name $key
            }
        }
    }
    return $differ
} -result {}

test cell-square-garbled {a curve holding a word, an odd count or no overlap fails} -body {
    set curve [tests::curve {0 0.6 0.1 0.6 0.4 0 0.6 0}]
    list [catch {asaki::model::butterfly [lreplace $curve 5 5 x] $curve 0.6}] \
        [catch {asaki::model::butterfly [lrange $curve 0 end-1] $curve 0.6}] \
        [catch {asaki::model::butterfly {0 0 0.6 0} {0 -0.1 0.6 -0.1} 0.6} problem] $problem
} -result {1 1 1 {the two transfer curves do not overlap}}

# statistics and the rows of the specification
proc tests::cell::row {figure corner} {
    asaki::cell::row $figure $corner
}

test cell-fraction-min-edge {values just above and below a minimum: 0.1 and 0.1000001 meet 100 mV, 0.0999999 does not} -body {
    dict get [asaki::cell::statistics {0.1 0.1000001 0.0999999 0.2} [tests::cell::row hold tt]] fraction
} -result 0.75

test cell-fraction-max-edge {values just below and above a maximum: 199.9 pA meets 200 pA, 200.1 pA does not} -body {
    dict get [asaki::cell::statistics {199.9e-12 200.1e-12} [tests::cell::row leakage tt]] fraction
} -result 0.5

test cell-fraction-max-edge-order {the same values in the other order} -body {
    dict get [asaki::cell::statistics {200.1e-12 199.9e-12} [tests::cell::row leakage tt]] fraction
} -result 0.5

test cell-least-both-orders {least and greatest values in both orders} -body {
    set result {}
    foreach values {{0.3 0.1 0.2} {0.1 0.3 0.2} {0.2 0.3 0.1}} {
        set stats [asaki::cell::statistics $values [tests::cell::row read tt]]
        lappend result [dict get $stats least] [dict get $stats greatest]
    }
    return $result
} -result {0.1 0.3 0.1 0.3 0.1 0.3}

test cell-statistics-hand {mean, sigma (n-1), mean over sigma and mean minus three sigma of 1, 2, 3, 4} -body {
    set stats [asaki::cell::statistics {1 2 3 4} {}]
    lmap key {mean sigma ratio low fraction} {
        set value [dict get $stats $key]
        if {$value eq ""} {
            string cat none
        } else {
            format %.5f $value
        }
    }
} -result {2.50000 1.29099 1.93649 -1.37298 none}

test cell-statistics-one-value {statistics of one value fail} -body {
    asaki::cell::statistics {0.1} {}
} -returnCodes error -result {statistics need at least 2 values, not 1}

test cell-statistics-garbled {a value that is no number fails} -body {
    asaki::cell::statistics {0.1 x} {}
} -returnCodes error -result {statistics of 'x'}

test cell-row-corner {the read row is 60 mV at tt and 20 mV elsewhere; leakage has a row at tt only} -body {
    list [dict get [tests::cell::row read tt] limit] [dict get [tests::cell::row read sf] limit] \
        [tests::cell::row leakage fs] [dict get [tests::cell::row read_time ss] row]
} -result {0.060 0.020 {} read_time_ss}

# each row's limit against the locked limits file, read as text
proc tests::cell::spec_rows {} {
    set text [contents signoff/sram6t.limits.toml]
    set rows [dict create]
    foreach block [lrange [split [string map [list {[[spec]]} \x01] $text] \x01] 1 end] {
        regexp -line {^name = "(\w+)"} $block -> name
        set unit ""
        regexp -line {^unit = "(\w+)"} $block -> unit
        foreach sense {min max} {
            if {[regexp -line "^$sense = (\\S+)" $block -> limit]} {
                dict set rows $name [list $sense $limit $unit]
            }
        }
    }
    return $rows
}

test cell-rows-spec {the tool's rows name the limits of the locked specification} -body {
    set spec [tests::cell::spec_rows]
    set scale {mV 1e-3 pA 1e-12 ns 1e-9}
    set differ {}
    foreach row [concat $asaki::cell::rows $asaki::cell::statistic_rows] {
        set name [dict get $row row]
        if {![dict exists $spec $name]} {
            lappend differ "$name: not in the specification"
            continue
        }
        lassign [dict get $spec $name] sense limit unit
        set factor [expr {$unit eq "" ? 1 : [dict get $scale $unit]}]
        if {$sense ne [dict get $row sense] || abs($limit * $factor - [dict get $row limit]) > 1e-15} {
            lappend differ "$name: $sense $limit $unit against [dict get $row sense] [dict get $row limit]"
        }
    }
    return $differ
} -result {}

test cell-read-time-hand {read time is (64 x 1.96321 fF + 20 fF) x 0.1 x 0.6 V over 1 uA, 8.739 ns} -body {
    set names [asaki::model::figures]
    set cell [lrepeat [llength $names] 1.0]
    lset cell [lsearch -exact $names read_current] 1e-6
    set other $cell
    lset other [lsearch -exact $names read_current] 2e-6
    set summary [asaki::cell::summarise tt [list [list $cell $other]] 27 0.6 1.96321e-15]
    list [format %.3f [expr {1e9 * [dict get $summary tt read_time greatest]}]] \
        [format %.3f [expr {1e9 * [dict get $summary tt read_time least]}]]
} -result {8.739 4.369}

# the shipped cell's devices at the test corners, fitted once in the work folder
proc tests::cell::needs {corners {temp 27} {vdd 0.6}} {
    array set size [sizes]
    set needs {}
    foreach corner $corners {
        foreach role {pd pg pu} kind {nfet nfet pfet} {
            set device [string map {sky130_fd_pr__ {}} $size($kind)]
            lappend needs [dict create device $device type [dict get [asaki::kit::device $device] type] \
                w [format %g $size(${role}_w)] l [format %g $size(${role}_l)] corner $corner temp $temp vdd $vdd]
        }
    }
    return $needs
}

# the shipped cell's three devices at one point, fitted once in the work folder
proc tests::cell::fitted {corner {temp 27} {vdd 0.6}} {
    variable work
    set needs [needs [list $corner] $temp $vdd]
    set found [asaki::cell::devices $work $needs [asaki::options::cores] "cell test"]
    lmap need $needs {
        dict with need {}
        dict get $found [asaki::cell::device_name $device $w $l $corner $temp $vdd]
    }
}

# the solver's figures of one cell, from the delvto shifts of its six devices
proc tests::cell::solved {corner {draws {0 0 0 0 0 0}} {temp 27} {vdd 0.6}} {
    set devices [lmap fit [fitted $corner $temp $vdd] {
        dict create delvto [dict get $fit delvto] models [dict get $fit models]
    }]
    set values [lindex [asaki::model::cells $devices $vdd $asaki::cell::points $draws] 0]
    set result [dict create]
    foreach name [asaki::model::figures] value $values {
        dict set result $name $value
    }
    return $result
}

# the benches on the schematic cell at each point {corner temp vdd}, every bench in its own folder at once
proc tests::cell::bench_runs {points} {
    variable folder
    variable bench_logs
    set cell [cell]
    set folders {}
    foreach point $points {
        lassign $point corner temp vdd
        foreach bench {hold read write leak iread} {
            set path [file join $folder benches ${bench}_${corner}_${temp}_$vdd]
            if {[file exists $path]} {
                continue
            }
            asaki::spice::prepare $path [deck_at "$bench at $corner, $temp C, $vdd V" $corner $temp $vdd $cell [include benches/$bench.sp]]
            lappend folders $path
        }
    }
    asaki::spice::batch $folders [asaki::options::cores] {apply {{folder code} {
        set log [asaki::spice::read_log $folder]
        asaki::spice::check $folder $code $log
        dict set tests::cell::bench_logs [file tail $folder] $log
    }}}
}

proc tests::cell::bench {corner {temp 27} {vdd 0.6}} {
    variable folder
    variable corners
    variable bench_logs
    bench_runs [concat [lmap each $corners {list $each 27 0.6}] {{tt 85 0.6} {fs -40 0.57} {ss -40 0.57}}]
    set key ${corner}_${temp}_$vdd
    dict create \
        hold [snm::margin [file join $folder benches hold_$key] $vdd] \
        read [snm::margin [file join $folder benches read_$key] $vdd] \
        trip [expr {[asaki::spice::value [dict get $bench_logs write_$key] write_trip_mv] / 1e3}] \
        leakage [expr {[asaki::spice::value [dict get $bench_logs leak_$key] cell_leakage_pa] * 1e-12}] \
        read_current [expr {[asaki::spice::value [dict get $bench_logs iread_$key] read_current_ua] * 1e-6}]
}

proc tests::cell::against {corner figure tolerance relative {temp 27} {vdd 0.6}} {
    set model [dict get [solved $corner {0 0 0 0 0 0} $temp $vdd] $figure]
    set bench [dict get [bench $corner $temp $vdd] $figure]
    set difference [expr {$relative ? $model / $bench - 1 : $model - $bench}]
    set line [format "%s %s C %s V %s: solver %.5g, bench %.5g, %s %.3g" $corner $temp $vdd $figure $model $bench \
        [expr {$relative ? "relative" : "difference"}] $difference]
    puts $line
    expr {abs($difference) <= $tolerance ? "within" : $line}
}

namespace eval tests::cell {
    variable bench_logs [dict create]
    variable tolerances {
        hold {0.003 0 "hold SNM within 3 mV"}
        read {0.003 0 "read SNM within 3 mV"}
        trip {0.005 0 "write trip within 5 mV"}
        leakage {0.15 1 "leakage within 15 %"}
        read_current {0.15 1 "read current within 15 %"}
    }
}

foreach corner $tests::cell::corners {
    dict for {figure limit} $tests::cell::tolerances {
        lassign $limit tolerance relative what
        test cell-bench-$corner-$figure "the nominal shipped cell at $corner, 27 C, 0.6 V: $what of the project's ngspice bench" -body {
            tests::cell::against $corner $figure $tolerance $relative
        } -output * -match glob -result within
    }
}

# range ends: the write trip where it binds, and the hot and cold ends of the other figures
foreach {corner temp vdd figures} {
    fs -40 0.57 {trip hold read leakage read_current}
    ss -40 0.57 {hold read leakage}
    tt 85 0.6 {hold read leakage}
} {
    foreach figure $figures {
        lassign [dict get $tests::cell::tolerances $figure] tolerance relative what
        test cell-bench-$corner-$temp-$figure "the nominal shipped cell at $corner, $temp C, $vdd V: $what of the project's ngspice bench" -body {
            tests::cell::against $corner $figure $tolerance $relative $temp $vdd
        } -output * -match glob -result within
    }
}

test cell-square-bench-curves {on the ngspice read butterfly at sf, five crossings, the square finder and the SNM routine agree} -body {
    set path [file join $tests::cell::folder benches read_sf_27_0.6]
    set a [snm::read_curve [file join $path curve_qb.txt] 0.6]
    set b [snm::read_curve [file join $path curve_q.txt] 0.6]
    set solver [asaki::model::butterfly $a $b 0.6]
    set routine [snm::butterfly $a $b 0.6]
    list [dict get $solver crossings] [expr {abs([dict get $solver low] - [dict get $routine low]) < 1e-12
        && abs([dict get $solver high] - [dict get $routine high]) < 1e-12}]
} -result {5 1}

# one mismatch sample of the read bench at tt with the six delvto it drew
test cell-mismatch-sample {the six delvto of one ngspice read run under tt_mm, applied in the solver, give its read SNM within 3 mV} -body {
    set path [file join $tests::cell::folder mismatch_read]
    set prints [list .control]
    foreach device {xpd0 xpd1 xpg0 xpg1 xpu0 xpu1} kind {n n n n p p} {
        lappend prints "print @m.xdut.$device.msky130_fd_pr__${kind}fet_01v8_lvt\[delvto\]"
    }
    lappend prints .endc
    set log [asaki::spice::run $path [tests::deck_at "read butterfly of one mismatch sample" tt_mm 27 0.6 \
        .option\ seed=5 [tests::cell] {*}$prints [tests::include benches/read.sp]]]
    set draws [lmap device {xpd0 xpd1 xpg0 xpg1 xpu0 xpu1} {
        asaki::spice::value $log "@m\\.xdut\\.$device\\.\\S+\\\[delvto\\\]"
    }]
    set bases [lmap fit [tests::cell::fitted tt] {dict get $fit base}]
    set shifts [lmap value $draws base [list {*}[lrepeat 2 [lindex $bases 0]] {*}[lrepeat 2 [lindex $bases 1]] {*}[lrepeat 2 [lindex $bases 2]]] {
        expr {$value - $base}
    }]
    set bench [snm::margin $path 0.6]
    set model [dict get [tests::cell::solved tt $shifts] read]
    set nominal [dict get [tests::cell::solved tt] read]
    puts [format "mismatch sample: delvto %s mV, read SNM bench %.2f mV, solver %.2f mV, nominal %.2f mV" \
        [lmap value $draws {format %.1f [expr {1e3 * $value}]}] [expr {1e3 * $bench}] [expr {1e3 * $model}] [expr {1e3 * $nominal}]]
    list [expr {abs($model - $bench) <= 0.003}] [expr {abs($bench - $nominal) > 0.002}]
} -output * -match glob -result {1 1}

# spread of delvto and of the on current over 150 instances of one size, seed 8, against the solver's device
proc tests::cell::instances {device w l} {
    variable folder
    set count 150
    set type [dict get [asaki::kit::device $device] type]
    set sign [expr {$type eq "pmos" ? -1 : 1}]
    set lines [list "* $count instances of $device W $w L $l" ".lib [asaki::spice::library] tt_mm" \
        ".option seed=8" ".temp 27" "Vg g 0 [expr {$sign * 0.6}]"]
    for {set index 1} {$index <= $count} {incr index} {
        lappend lines "X$index d$index g 0 0 sky130_fd_pr__$device w=$w l=$l" "Vd$index d$index 0 [expr {$sign * 0.6}]"
    }
    lappend lines .control "option numdgt=7" op
    for {set index 1} {$index <= $count} {incr index} {
        lappend lines "print @m.x$index.msky130_fd_pr__$device\[delvto\]" "let on$index = [expr {-$sign}]*i(vd$index)" "print on$index"
    }
    lappend lines .endc .end
    set log [asaki::spice::run [file join $folder instances_${device}_$w] [join $lines \n]]
    set result {}
    for {set index 1} {$index <= $count} {incr index} {
        lappend result [asaki::spice::value $log "@m\\.x$index\\.\\S+\\\[delvto\\\]"] [asaki::spice::value $log on$index]
    }
    return $result
}

foreach {device w l} {nfet_01v8_lvt 0.84 0.35 nfet_01v8 0.42 0.15 pfet_01v8_lvt 0.42 6} {
    test cell-spread-$device-$w "the spread of delvto of $device $w/$l from the device fit's instances against 150 instances of another seed, within 15 % (design review R8)" -body {
        set need [dict create device $device type [dict get [asaki::kit::device $device] type] w $w l $l corner tt temp 27 vdd 0.6]
        set fit [dict get [asaki::cell::devices $tests::cell::work [list $need] [asaki::options::cores] "cell test"] \
            [asaki::cell::device_name $device $w $l tt 27 0.6]]
        set values [tests::cell::instances $device $w $l]
        set shifts [lmap {shift current} $values {set shift}]
        set sigma [math::statistics::stdev $shifts]
        set ratio [expr {[dict get $fit spread] / $sigma}]
        puts [format "%s %s/%s: delvto spread %.2f mV from %d instances, %.2f mV from 150" $device $w $l \
            [expr {1e3 * [dict get $fit spread]}] $asaki::cell::instances [expr {1e3 * $sigma}]]
        expr {abs($ratio - 1) <= 0.15 ? "within" : [format "ratio %.3f" $ratio]}
    } -output * -match glob -result within

    test cell-on-spread-$device-$w "the spread of the on current of $device $w/$l at vgs = vds = 0.6 V: the solver's devices at each instance's delvto against ngspice, within 15 % (R8, R17)" -body {
        set fit [asaki::cell::read_device [asaki::cell::device_path $tests::cell::work \
            [asaki::cell::device_name $device $w $l tt 27 0.6]]]
        set variant [dict create delvto [dict get $fit delvto] models [dict get $fit models]]
        set simulated {}
        set solved {}
        set worst 0
        foreach {shift current} [tests::cell::instances $device $w $l] {
            set model [asaki::model::shifted $variant [expr {$shift - [dict get $fit base]}]]
            set value [asaki::model::current $model 0.6 0.6 0]
            lappend simulated $current
            lappend solved $value
            set worst [expr {max($worst, abs($value / $current - 1))}]
        }
        set spread_simulated [expr {[math::statistics::stdev $simulated] / [math::statistics::mean $simulated]}]
        set spread_solved [expr {[math::statistics::stdev $solved] / [math::statistics::mean $solved]}]
        puts [format "%s %s/%s: on-current spread %.2f %% in ngspice, %.2f %% in the solver; worst instance %.1f %% apart" \
            $device $w $l [expr {100 * $spread_simulated}] [expr {100 * $spread_solved}] [expr {100 * $worst}]]
        expr {abs($spread_solved / $spread_simulated - 1) <= 0.15 ? "within" : "apart"}
    } -output * -match glob -result within
}

# the command
proc tests::cell::fresh {name args} {
    variable folder
    set work [file join $folder $name]
    file mkdir [file join $work lib]
    foreach library [glob -directory $tests::cell::fixtures *.csv] {
        file copy -force $library [file join $work lib]
    }
    asaki cell eval -dir $work {*}$args
}

# a work folder with the fitted devices of the shipped cell copied in, so that no fit is repeated
proc tests::cell::shipped {name args} {
    variable folder
    variable work
    set path [file join $folder $name]
    file delete -force $path
    file mkdir $path
    file copy [file join $work lib] [file join $work devices] $path
    asaki cell eval -dir $path -pd 0.84/0.35 -pg 1.68/0.8 -pu 0.42/6 {*}$args
}

test cell-eval-usage {the usage line at tt with 20 cells gives every figure, meets the hold row but neither the write nor the leakage row, and writes the current cell} -body {
    set result [tests::cell::fresh usage -vdd 0.6 -pd 0.84/0.15 -pg 0.42/0.15 -pu 0.42/0.35 -corners tt -mc 20]
    set record [asaki::cell::record [file join $tests::cell::folder usage]]
    set corner [dict get $result corners tt]
    list [dict keys $corner] [lmap figure {hold trip leakage} {dict get $corner $figure fraction}] \
        [dict get $record pd] [dict get $record pu] [dict get $record corners] [dict get $record mc]
} -output * -match glob -result {{hold read trip wsnm leakage read_current read_time read_lost statistics read_middle unwritable} {1.0 0.0 0.0} {0.84 0.15} {0.42 0.35} tt 20}

test cell-eval-same-seed {the same seed gives the same figures, with 1 job and with 3} -body {
    set first [tests::cell::shipped same_one -corners {tt sf fs} -mc 12 -seed 4 -jobs 1]
    set second [tests::cell::shipped same_three -corners {tt sf fs} -mc 12 -seed 4 -jobs 3]
    set third [tests::cell::shipped other_seed -corners {tt sf fs} -mc 12 -seed 5 -jobs 3]
    list [expr {[dict get $first corners] eq [dict get $second corners]}] \
        [expr {[dict get $first corners] ne [dict get $third corners]}]
} -output * -match glob -result {1 1}

test cell-eval-corners-same-draws {each corner is solved with the same draws: at one corner given alone the figures are those of a call with three} -body {
    set all [tests::cell::shipped corners_all -corners {tt sf fs} -mc 12 -seed 4 -jobs 2]
    set alone [tests::cell::shipped corners_alone -corners sf -mc 12 -seed 4 -jobs 2]
    expr {[dict get $all corners sf] eq [dict get $alone corners sf]}
} -output * -match glob -result 1

test cell-eval-spread {under mismatch the read SNM at tt has a sigma between 2 and 8 mV and the nominal within 3 sigma of the mean} -body {
    set result [tests::cell::shipped spread -corners tt -mc 200 -seed 2]
    set stats [dict get $result corners tt read]
    set nominal [dict get [tests::cell::solved tt] read]
    list [expr {[dict get $stats sigma] > 0.002 && [dict get $stats sigma] < 0.008}] \
        [expr {abs($nominal - [dict get $stats mean]) < 3 * [dict get $stats sigma]}]
} -output * -match glob -result {1 1}

# bad input through bin/asaki: one error line, a non-zero exit and the work folder as it was
proc tests::cell::refused {name arguments {setup {}}} {
    variable folder
    set work [file join $folder refused_$name]
    file mkdir [file join $work lib]
    foreach library [glob -directory $tests::cell::fixtures *.csv] {
        file copy -force $library [file join $work lib]
    }
    if {$setup ne ""} {
        apply [list {work} $setup] $work
    }
    set before [snapshot $work]
    lassign [call $folder $name {*}[asaki_command] cell eval -dir $work {*}$arguments] status output errors
    set lines [split [string trim $errors] \n]
    list $status [llength $lines] [expr {[snapshot $work] eq $before}] [lindex $lines 0]
}

foreach {name arguments pattern} {
    narrow_pull_down {-pd 0.3/0.15 -pg 0.42/0.15 -pu 0.42/0.35} {asaki: cell eval: the kit has no model of nfet_01v8_lvt at W 0.3 L 0.15 um*}
    short_pull_up {-pd 0.84/0.15 -pg 0.42/0.15 -pu 0.42/0.15} {asaki: cell eval: the kit has no model of pfet_01v8_lvt at W 0.42 L 0.15 um*}
    size_word {-pd wide/0.15 -pg 0.42/0.15 -pu 0.42/0.35} {asaki: cell eval: -pd takes W/L in um, not 'wide/0.15'}
    size_trailing {-pd 0.84/0.15x -pg 0.42/0.15 -pu 0.42/0.35} {asaki: cell eval: -pd takes W/L in um, not '0.84/0.15x'}
    size_small {-pd 0.84/0.001 -pg 0.42/0.15 -pu 0.42/0.35} {asaki: cell eval: -pd must lie between 0.01 and 1000, not 0.001}
    size_empty {-pd {} -pg 0.42/0.15 -pu 0.42/0.35} {asaki: cell eval: -pd takes W/L in um, not an empty string}
    corners_empty {-pd 0.84/0.15 -pg 0.42/0.15 -pu 0.42/0.35 -corners {}} {asaki: cell eval: -corners takes a list of corners, not an empty string}
    size_one_number {-pd 0.84 -pg 0.42/0.15 -pu 0.42/0.35} {asaki: cell eval: -pd takes W/L in um, not '0.84'}
    corner {-pd 0.84/0.15 -pg 0.42/0.15 -pu 0.42/0.35 -corners {tt nokit}} {asaki: cell eval: unknown corner 'nokit'*}
    one_cell {-pd 0.84/0.15 -pg 0.42/0.15 -pu 0.42/0.35 -mc 1} {asaki: cell eval: -mc must lie between 2 and *}
    supply {-pd 0.84/0.15 -pg 0.42/0.15 -pu 0.42/0.35 -vdd 0.6V} {asaki: cell eval: -vdd takes a number, not '0.6V'}
    supply_prefix {-pd 0.84/0.15 -pg 0.42/0.15 -pu 0.42/0.35 -vdd 600m} {asaki: cell eval: -vdd takes a number, not '600m'}
    device {-pd 0.84/0.15 -pg 0.42/0.15 -pu 0.42/0.35 -n nokit} {asaki: cell eval: unknown device 'nokit'*}
    missing_size {-pd 0.84/0.15 -pg 0.42/0.15} {asaki: cell eval: option -pu must be given}
} {
    test cell-refused-$name "bad input ($name) gives one error line, a non-zero exit and an unchanged work folder" -body {
        lassign [tests::cell::refused $name $arguments] status count unchanged line
        list $status $count $unchanged [string match $pattern $line] $line
    } -match glob -result [list 1 1 1 1 *]
}

foreach {name setup pattern} {
    garbled_library {
        set path [glob [file join $work lib pfet*.csv]]
        set lines [split [fileutil::cat $path] \n]
        set index [lsearch -regexp $lines {^1,}]
        lset lines $index [regsub {^1,[0-9]+,} [lindex $lines $index] {1,x,}]
        fileutil::writeFile $path [join $lines \n]
    } {asaki: cell eval: library */pfet_01v8_lvt_*.csv was changed after it was written*}
    truncated_library {
        set path [glob [file join $work lib nfet*.csv]]
        set text [fileutil::cat $path]
        fileutil::writeFile $path [string range $text 0 [expr {[string length $text] / 2}]]
    } {asaki: cell eval: library */nfet_01v8_lvt_*.csv does not end with a whole line}
} {
    test cell-refused-$name "a $name gives one error line, a non-zero exit and an unchanged work folder" -body {
        lassign [tests::cell::refused $name {-pd 0.84/0.15 -pg 0.42/0.15 -pu 0.42/0.35} $setup] status count unchanged line
        list $status $count $unchanged [string match $pattern $line] $line
    } -match glob -result [list 1 1 1 1 *]
}

test cell-corners-empty-tclsh {-corners {} from tclsh says what -corners takes, not that it must be given} -body {
    set work [file join $tests::cell::folder corners_empty]
    list [catch {asaki cell eval -dir $work -pd 0.84/0.15 -pg 0.42/0.15 -pu 0.42/0.35 -corners {}} problem] $problem \
        [file exists $work]
} -result {1 {cell eval: -corners takes a list of corners, not an empty string} 0}

test cell-refused-dir-file {a -dir below a regular file is refused as no folder} -body {
    set path [file join $tests::cell::folder dir_file]
    fileutil::writeFile $path "text\n"
    set dir [file join $path work]
    list [catch {asaki cell eval -dir $dir -pd 0.84/0.15 -pg 0.42/0.15 -pu 0.42/0.35} problem] \
        [expr {$problem eq "cell eval: -dir $dir is no folder: $path is a file"}] [tests::contents $path]
} -result {1 1 text}

test cell-missing-library {a missing library is built with a seed from the command's own and the command says so; 3 samples to keep the test short} -body {
    set work [file join $tests::cell::folder missing]
    file mkdir [file join $work lib]
    file copy -force [glob [file join $tests::cell::fixtures nfet*.csv]] [file join $work lib]
    file copy [file join $tests::cell::work devices] $work
    set samples $asaki::cell::library_samples
    set asaki::cell::library_samples 3
    try {
        set result [asaki cell eval -dir $work -pd 0.84/0.35 -pg 1.68/0.8 -pu 0.42/6 -corners tt -mc 4 -seed 6]
    } finally {
        set asaki::cell::library_samples $samples
    }
    set library [asaki::lib::library [asaki::cell::library_path $work pfet_01v8_lvt] 1]
    list [dict get $library header seed] [dict get $library header samples]
} -output * -errorOutput {*no library of pfet_01v8_lvt in */missing/lib, building it with seed 62*} -match glob -result {62 3}

test cell-libraries-named {the table and the record name the libraries taken, and a note says where a library is not the one the command would build} -body {
    set result [tests::cell::shipped libraries_named -corners tt -mc 4 -seed 2]
    set record [asaki::cell::record [file join $tests::cell::folder libraries_named]]
    list [lmap entry [dict get $record libraries] {lrange $entry 0 0}] [lmap entry [dict get $record libraries] {lrange $entry 2 3}] \
        [llength [lsearch -all -glob [dict get $result warnings] "the library *holds 200 samples of seed 1?, where cell eval would build 200 of seed 2?"]]
} -output {*library   */libraries_named/lib/nfet_01v8_lvt_w0.42_l0.15_tt_27C_0.6V.csv, seed 11, 200 samples*note: the library *holds 200 samples of seed 12, where cell eval would build 200 of seed 22*} \
  -errorOutput * -match glob -result {{n p} {{11 200} {12 200}} 2}

test cell-libraries-same {a library of the command's own seed and count gives no note} -body {
    set result [tests::cell::shipped libraries_same -corners tt -mc 4 -seed 1]
    llength [lsearch -all -glob [dict get $result warnings] "the library *"]
} -output * -match glob -result 0

# device files changed after they were written, their checksum left as it was
foreach {name edit} {
    spread {lmap line $lines {expr {[lindex $line 0] eq "spread" ? [list spread [expr {2 * [lindex $line 1]}]] : $line}}}
    vto {lmap line $lines {expr {[lindex $line 0] eq "models" ? [list models [lmap model [lindex $line 1] {dict replace $model vto 0.3}]] : $line}}}
} {
    test cell-device-edited-$name "a device fit whose $name was changed after it was written fails when read" -body {
        tests::cell::fitted tt
        set source [lindex [glob [file join $tests::cell::work devices *.txt]] 0]
        set path [file join $tests::cell::folder edited_$name [file tail $source]]
        file mkdir [file dirname $path]
        set lines [split [string trim [fileutil::cat $source]] \n]
        fileutil::writeFile $path [join [apply [list lines $edit] $lines] \n]\n
        asaki::cell::read_device $path
    } -returnCodes error -match glob -result {device * was changed after it was written: its checksum does not match its lines}
}

test cell-device-stale {a device fit made by another version of the fit is fitted again, and one of another spread seed too} -body {
    tests::cell::fitted tt
    set work [file join $tests::cell::folder stale]
    file delete -force $work
    file mkdir [file join $work devices]
    set need [lindex [tests::cell::needs tt] 0]
    set name [asaki::cell::device_name {*}[dict values [dict remove $need type]]]
    set lines [split [string trim [fileutil::cat [asaki::cell::device_path $tests::cell::work $name]]] \n]
    set pairs [concat {*}[lrange $lines 0 end-1]]
    dict set pairs method 0000000000000000
    asaki::cell::write_summed [asaki::cell::device_path $work $name] [dict remove $pairs checksum]
    set found [asaki::cell::devices $work [list $need] 2 "cell test"]
    list [dict get $found $name method] [asaki::cell::method]
} -errorOutput "*the fit of * in */stale/devices was made with method 0000000000000000, not *; fitting it again*" \
  -match glob -result [list [asaki::cell::method] [asaki::cell::method]]

test cell-device-old-format {a device fit in the format of an earlier version is fitted again} -body {
    tests::cell::fitted tt
    set work [file join $tests::cell::folder old_format]
    file delete -force $work
    file mkdir [file join $work devices]
    set need [lindex [tests::cell::needs tt] 0]
    set name [asaki::cell::device_name {*}[dict values [dict remove $need type]]]
    set lines [split [string trim [fileutil::cat [asaki::cell::device_path $tests::cell::work $name]]] \n]
    set pairs [dict remove [concat {*}$lines] kit_checksum method checksum]
    dict set pairs format {asaki-device 1}
    asaki::cell::write_lines [asaki::cell::device_path $work $name] $pairs
    set found [asaki::cell::devices $work [list $need] 2 "cell test"]
    dict get $found $name format
} -errorOutput "*the fit of * in */old_format/devices is in the format 'asaki-device 1'; fitting it again*" \
  -match glob -result {asaki-device 2}

test cell-kit-reduced {a kit tree that holds only the files the tool reads for corners and bins is refused before any figure} -body {
    set kit [file join $tests::cell::folder reduced_kit]
    file delete -force $kit
    set combined [file join $kit sky130A libs.tech combined]
    file mkdir [file join $combined continuous]
    file copy [asaki::spice::library] $combined
    file copy [file join [file dirname [asaki::spice::library]] continuous models_fet.spice] [file join $combined continuous]
    set work [file join $tests::cell::folder reduced_work]
    file delete -force $work
    file mkdir $work
    file copy [file join $tests::cell::work lib] [file join $tests::cell::work devices] $work
    lassign [tests::call $tests::cell::folder reduced env PDK_ROOT=$kit {*}[tests::asaki_command] cell eval -dir $work \
        -pd 0.84/0.35 -pg 1.68/0.8 -pu 0.42/6 -corners tt -mc 4] status output errors
    list $status [string match "*the kit's model file * cannot be read*" $errors]
} -result {1 1}

# conditions where size screens, which the fits must complete (design review T1)
proc tests::cell::usage {name args} {
    variable folder
    set work [file join $folder conditions]
    file mkdir [file join $work lib]
    foreach library [glob -directory $tests::cell::fixtures *.csv] {
        file copy -force $library [file join $work lib]
    }
    set samples $asaki::cell::library_samples
    set asaki::cell::library_samples 20
    try {
        asaki cell eval -dir $work -pd 0.84/0.15 -pg 0.42/0.15 -pu 0.42/0.35 -mc 20 {*}$args
    } finally {
        set asaki::cell::library_samples $samples
    }
}

foreach {name arguments corners} {
    fs-cold {-vdd 0.57 -temp -40 -corners fs} fs
    low-supply {-vdd 0.4 -corners {ss fs}} {ss fs}
    usage-ss {-corners ss} ss
    regular {-n nfet_01v8 -corners {tt fs}} {tt fs}
    regular-low-supply {-n nfet_01v8 -vdd 0.4 -corners tt} tt
} {
    test cell-conditions-$name "the usage cell at $arguments gives every figure at every corner" -body {
        set result [tests::cell::usage $name {*}$arguments]
        lmap corner $corners {dict get $result corners $corner hold count}
    } -output * -errorOutput * -match glob -result [lrepeat [llength $corners] 20]
}

test cell-shifts-one-method {the shifts of a device take its nominal's method: the usage pull-up at ss, 19.3 % off by least squares, keeps its minimax fit at every shift, each within 19 %} -body {
    set name pfet_01v8_lvt_w0.42_l0.35_ss_27C_0.6V
    set work [file join $tests::cell::folder conditions]
    set folder [file join $work runs devices $name fit]
    set shifts [dict get [asaki::cell::read_device [asaki::cell::device_path $work $name]] delvto]
    set fitted [asaki::cell::fit_shifts $folder pmos 0.42 0.35 27 0.6 $shifts]
    list [dict get $fitted minimax] [expr {[dict get $fitted max_error] < 0.10}] \
        [expr {[tcl::mathfunc::max {*}[dict get $fitted errors]] < 0.19}]
} -result {1 1 1}

test cell-record-missing {reading the current cell from a folder without one fails} -body {
    asaki::cell::record [file join $tests::cell::folder nowhere]
} -returnCodes error -match glob -result {no current cell in */nowhere: run asaki cell eval first}

test cell-record-garbled {a cell record with an unknown key fails} -body {
    set path [file join $tests::cell::folder garbled_record]
    file mkdir $path
    fileutil::writeFile [file join $path cell.txt] "format {asaki-cell 1}\ncolour red\n"
    asaki::cell::record $path
} -returnCodes error -match glob -result {cell record */cell.txt, line 2: unexpected key 'colour'}

test cell-device-garbled {a device fit whose models are cut short fails when read, its checksum taken again} -body {
    tests::cell::fitted tt
    set source [lindex [glob [file join $tests::cell::work devices *.txt]] 0]
    set path [file join $tests::cell::folder garbled_device.txt]
    set pairs [concat {*}[lrange [split [string trim [fileutil::cat $source]] \n] 0 end-1]]
    dict set pairs models [lrange [dict get $pairs models] 0 end-1]
    asaki::cell::write_summed $path $pairs
    asaki::cell::read_device $path
} -returnCodes error -match glob -result {device */garbled_device.txt: delvto and models are not lists of one length}

# write trip against a slow bit-line sweep on the same six devices: at each bit line
# 1 mV lower the cell is settled from its last state on the solver's own curves
proc tests::cell::level {grid values x} {
    set step [expr {[lindex $grid 1] - [lindex $grid 0]}]
    set index [expr {min(max(int($x / $step), 0), [llength $grid] - 2)}]
    set x0 [lindex $grid $index]
    set y0 [lindex $values $index]
    set y1 [lindex $values $index+1]
    expr {$y0 + ($y1 - $y0) * ($x - $x0) / $step}
}

# the bit line at which q first falls below qb, with the write on side 0; a lower
# jump of q that leaves it above qb is counted
proc tests::cell::swept_trip {models vdd} {
    set points $asaki::cell::points
    set grid [lmap index [lsearch -all [lrepeat $points x] x] {expr {$vdd * $index / ($points - 1)}}]
    set right [asaki::model::curve $models $vdd $points 1 $vdd $vdd]
    set q $vdd
    set qb 0.0
    set jumps 0
    set last_bl $vdd
    set last_gap [expr {$q - $qb}]
    for {set step 0} {$step <= round(1000 * $vdd)} {incr step} {
        set bl [expr {$vdd - 0.001 * $step}]
        set left [asaki::model::curve $models $vdd $points 0 $vdd $bl]
        set before $q
        for {set turn 0} {$turn < 2000} {incr turn} {
            set next_qb [level $grid $right $q]
            set next_q [level $grid $left $next_qb]
            set change [expr {abs($next_q - $q) + abs($next_qb - $qb)}]
            set q $next_q
            set qb $next_qb
            if {$change < 1e-7} {
                break
            }
        }
        set gap [expr {$q - $qb}]
        if {$gap <= 0} {
            return [list [expr {$last_bl + ($bl - $last_bl) * $last_gap / ($last_gap - $gap)}] $jumps]
        }
        if {$before - $q > 0.02} {
            incr jumps
        }
        set last_bl $bl
        set last_gap $gap
    }
    list 0.0 $jumps
}

test cell-trip-swept {at sf with shifts of 1.5 sigma, the write trip of each side of 8 cells against a slow bit-line sweep of the same devices, within 1.5 mV, including sides that first fall onto the middle state} -body {
    set fits [tests::cell::fitted sf]
    set devices [lmap fit $fits {dict create delvto [dict get $fit delvto] models [dict get $fit models]}]
    set sigmas [lmap role {0 0 1 1 2 2} {dict get [lindex $fits $role] spread}]
    expr {srand(11)}
    set worst 0
    set middle 0
    for {set cell 0} {$cell < 8} {incr cell} {
        set shifts [lmap sigma $sigmas {
            expr {1.5 * $sigma * sqrt(-2 * log(1 - rand())) * cos(6.283185307179586 * rand())}
        }]
        set models [lmap role {0 0 1 1 2 2} shift $shifts {asaki::model::shifted [lindex $devices $role] $shift}]
        set solved [asaki::model::margins $models 0.6 $asaki::cell::points]
        set names [asaki::model::figures]
        foreach side {q qb} order {{0 1 2 3 4 5} {1 0 3 2 5 4}} {
            lassign [tests::cell::swept_trip [lmap index $order {lindex $models $index}] 0.6] swept jumps
            set solver [lindex $solved [lsearch -exact $names trip_$side]]
            set worst [expr {max($worst, abs($solver - $swept))}]
            if {$jumps} {
                incr middle
            }
        }
    }
    puts [format "write trip at sf: worst side %.2f mV from the slow sweep, %d of 16 sides fall onto the middle state first" \
        [expr {1e3 * $worst}] $middle]
    list [expr {$worst <= 0.0015}] [expr {$middle > 0}]
} -output * -match glob -result {1 1}

# each node of one curve by bisection to 1 nV in Tcl, on the device currents alone
proc tests::cell::fine_curve {models vdd points side wl bl} {
    lassign [lmap role {0 2 4} {lindex $models [expr {$role + $side}]}] pd pg pu
    set inputs [lmap index [lsearch -all [lrepeat $points x] x] {expr {$vdd * $index / ($points - 1)}}]
    set lows [lrepeat $points 0.0]
    set highs [lrepeat $points $vdd]
    for {set step 0} {$step < 30} {incr step} {
        set middles [lmap low $lows high $highs {expr {0.5 * ($low + $high)}}]
        set up {}
        set gate {}
        set down {}
        foreach input $inputs q $middles {
            lappend up [expr {$vdd - $input}] [expr {$vdd - $q}] 0 0
            lappend gate $wl $bl $q 0
            lappend down $input $q 0 0
        }
        set nets [lmap a [asaki::model::currents $pu $up] b [asaki::model::currents $pg $gate] \
            c [asaki::model::currents $pd $down] {expr {$a + $b - $c}}]
        set lows [lmap low $lows middle $middles net $nets {expr {$net > 0 ? $middle : $low}}]
        set highs [lmap high $highs middle $middles net $nets {expr {$net > 0 ? $high : $middle}}]
    }
    lmap low $lows high $highs {expr {0.5 * ($low + $high)}}
}

test cell-curve-fine {hold, read and write curves on grids of 21, 201 and 601 points, nominal and drawn at tt and sf, each node within 25 uV, half the node tolerance, of a bisection to 1 nV, the steep drop of the read curve at tt included} -body {
    set worst 0
    set where {}
    foreach corner {tt sf} {
        set devices [lmap fit [tests::cell::fitted $corner] {dict create delvto [dict get $fit delvto] models [dict get $fit models]}]
        foreach draws {{0 0 0 0 0 0} {0.02 -0.015 -0.01 0.025 0.03 -0.02}} {
            set models [lmap role {0 0 1 1 2 2} draw $draws {asaki::model::shifted [lindex $devices $role] $draw}]
            foreach points {21 201 601} {
                foreach {kind wl bl} {hold 0 0.6 read 0.6 0.6 write 0.6 0} {
                    foreach side {0 1} {
                        set solver [asaki::model::curve $models 0.6 $points $side $wl $bl]
                        set fine [tests::cell::fine_curve $models 0.6 $points $side $wl $bl]
                        foreach one $solver other $fine {
                            if {abs($one - $other) > $worst} {
                                set worst [expr {abs($one - $other)}]
                                set where "$corner $kind side $side, $points points, draws $draws"
                            }
                        }
                    }
                }
            }
        }
    }
    puts [format "worst node %.2f uV from the fine bisection, %s" [expr {1e6 * $worst}] $where]
    expr {$worst <= 25e-6 + 1e-9}
} -output * -match glob -result 1

test cell-write-margin-sense {over pass gates weakened step by step the write SNM is positive exactly where the write trip says the cell is written} -body {
    set devices [lmap fit [tests::cell::fitted fs] {dict create delvto [dict get $fit delvto] models [dict get $fit models]}]
    set names [asaki::model::figures]
    set disagree {}
    set written {}
    foreach shift {0 0.05 0.1 0.15 0.2 0.25 0.3 0.35 0.4} {
        set models [lmap role {0 0 1 1 2 2} draw [list 0 0 $shift $shift 0 0] {asaki::model::shifted [lindex $devices $role] $draw}]
        set solved [asaki::model::margins $models 0.6 $asaki::cell::points]
        set flag [lindex $solved [lsearch -exact $names written_q]]
        set margin [lindex $solved [lsearch -exact $names wsnm_q]]
        lappend written [expr {int($flag)}]
        if {($margin > 0) != ($flag > 0)} {
            lappend disagree $shift
        }
    }
    list [lsort -unique $written] $disagree
} -result {{0 1} {}}

test cell-device-other-name {a device fit read for another corner than its own fails} -body {
    tests::cell::fitted tt
    set path [lindex [glob [file join $tests::cell::work devices *_tt_27C_0.6V.txt]] 0]
    asaki::cell::read_device $path [dict create corner ss]
} -returnCodes error -match glob -result {device */*_tt_27C_0.6V.txt holds corner tt, not ss}

test cell-read-lost {a cell whose read state is lost has no read time and is counted, and a sigma of 0 gives no mean over sigma} -body {
    set names [asaki::model::figures]
    set cell [lrepeat [llength $names] 1.0]
    lset cell [lsearch -exact $names read_current] 1e-6
    set lost $cell
    lset lost [lsearch -exact $names read_current] 0.0
    set summary [asaki::cell::summarise tt [list [list $cell $cell $lost]] 27 0.6 1.96321e-15]
    list [dict get $summary tt read_lost] [dict get $summary tt read_time count] [dict get $summary tt hold ratio]
} -result {1 2 {}}

test cell-row-range {at fs, -40 C, 0.57 V the write trip is judged by write_trip_range and its 30-sample statistic; at 27 C by write_trip} -body {
    list [dict get [asaki::cell::row trip fs -40 0.57] row] [dict get [asaki::cell::row trip fs 27 0.6] row] \
        [asaki::cell::row hold fs -40 0.57] [dict get [asaki::cell::row leakage tt 85 0.6] row]
} -result {write_trip_range write_trip {} leakage_85c}

test cell-statistic-rows {sigma over mean just below and above 0.3333, mean minus three sigma just above and below 100 mV} -body {
    set ratio_row [lindex $asaki::cell::statistic_rows 0]
    set spread_row [lindex $asaki::cell::statistic_rows 1]
    list [dict get [asaki::cell::judge {mean 1.0 sigma 0.3332 low 0} $ratio_row] met] \
        [dict get [asaki::cell::judge {mean 1.0 sigma 0.3334 low 0} $ratio_row] met] \
        [dict get [asaki::cell::judge {mean 0 sigma 0 low 0.1001} $spread_row] met] \
        [dict get [asaki::cell::judge {mean 0 sigma 0 low 0.0999} $spread_row] met]
} -result {1 0 1 0}

test cell-fit-warnings {a device just past each of the library's limits is named, one just inside is not} -body {
    set device [dict create device nfet_01v8_lvt w 0.84 l 0.35 corner tt temp 27 vdd 0.6 \
        max_error 0.0999 ioff_error -0.1999 delvto {-0.01 0 0.01} shift_errors {0.0999 0.0999 0.05}]
    set inside [llength [asaki::cell::fit_warnings $device]]
    dict set device max_error 0.1001
    dict set device ioff_error 0.2001
    dict set device shift_errors {0.05 0.1001 0.1002}
    set past [asaki::cell::fit_warnings $device]
    list $inside [llength $past] [string match {*shift of +10.0 mV is 10.0 %*} [lindex $past 2]]
} -result {0 3 1}
