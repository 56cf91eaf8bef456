source tests/common.tcl
source benches/snm.tcl

namespace eval tests::benches {
    namespace path ::tests
    variable folder [file normalize build/tests/benches]
    file delete -force $folder
    file mkdir $folder
}

# a deck at 27 C and 0.6 V: title, the kit's section, then the given lines
proc tests::benches::deck {title section args} {
    deck_at $title $section 27 0.6 {*}$args
}

proc tests::benches::run {name text} {
    variable folder
    asaki::spice::run [file join $folder $name] $text
}

proc tests::benches::compare {figure first second tolerance} {
    set line [format "%s: %.3f against %.3f" $figure $first $second]
    puts $line
    if {abs($first - $second) <= $tolerance} {
        return within
    }
    return $line
}

proc tests::benches::write_against_transient {section temp vdd} {
    set cell [cell]
    set name ${section}_${temp}_$vdd
    set log [run write_$name [deck_at "write trip at $section" $section $temp $vdd $cell [include benches/write.sp]]]
    set trip [expr {[asaki::spice::value $log write_trip_mv] / 1000.0}]

    foreach side {above below} offset {0.005 -0.005} {
        set log [run ${side}_$name [deck_at "bit line held $side the write trip at $section" $section $temp $vdd $cell \
            [format ".param level=%.4f" [expr {$trip + $offset}]] [include tests/cases/write_hold.sp] .end]]
        set held($side) [asaki::spice::value $log held]
    }
    puts [format "write trip at %s %s C %s V: bench %.2f mV, q - qb after 5 us at trip + 5 mV %.3f V, at trip - 5 mV %.3f V" \
        $section $temp $vdd [expr {1000 * $trip}] $held(above) $held(below)]
    list [expr {$held(above) > 0.3 ? "held" : "flipped"}] [expr {$held(below) < -0.3 ? "flipped" : "held"}]
}

# the bench's figure against both states by op, with one pull-up at L 0.5 um
proc tests::benches::leak_against_states {device} {
    set cell [resize [cell] $device 0.5]
    set log [run leak_$device [deck "leakage with $device short" tt $cell [include benches/leak.sp]]]
    set bench [asaki::spice::value $log cell_leakage_pa]

    set log [run states_$device [deck "leakage of each state with $device short" tt $cell \
        [include tests/cases/leak_states.sp] .end]]
    foreach state {one zero} {
        if {[asaki::spice::value $log ${state}_state_mv] < 300} {
            error "state $state did not hold"
        }
        set leak($state) [asaki::spice::value $log ${state}_leak_pa]
        set ground [asaki::spice::value $log ${state}_ground_pa]
        if {abs($leak($state) - $ground) > 0.01 * abs($ground)} {
            error "state $state: $leak($state) pA in, $ground pA out"
        }
    }
    puts [format "leakage with %s at L 0.5: bench %.3f pA, state one %.3f pA, state zero %.3f pA" \
        $device $bench $leak(one) $leak(zero)]
    set worse [expr {$leak(one) > $leak(zero) ? "one" : "zero"}]
    if {abs($bench - $leak($worse)) <= 0.001 * $leak($worse)} {
        return [list $worse worse]
    }
    return [list $worse [format "bench %.3f pA" $bench]]
}

# butterflies by a second method
proc tests::benches::against_rotated {bench wordline} {
    set sizes [sizes]
    run $bench [deck "$bench butterfly at tt" tt [schematic_text $sizes] [include benches/$bench.sp]]
    variable folder
    set figure [expr {1000 * [::snm::margin [file join $folder $bench] 0.6]}]

    set map [list %wordline% $wordline]
    foreach {name value} $sizes {
        lappend map %$name% $value
    }
    set text [string map $map [contents tests/cases/rotated_butterfly.sp]]
    set log [run rotated_$bench [deck "$bench snm by rotated axes" tt $text .end]]
    set rotated [expr {min([asaki::spice::value $log upper_lobe_mv], [asaki::spice::value $log lower_lobe_mv])}]
    compare "$bench snm at tt, bench against rotated axes, mV" $figure $rotated 1.0
}

test bench-read-rotated {read SNM of the bench at tt agrees within 1 mV with rotated axes in ngspice} -body {
    tests::benches::against_rotated read {{vdd}}
} -result within

test bench-hold-rotated {hold SNM of the bench at tt agrees within 1 mV with rotated axes in ngspice} -body {
    tests::benches::against_rotated hold 0
} -result within

# the outer lobes at sf, where the read curves cross five times
test bench-read-sf-crossings {at sf the read curves cross five times and the figure is the outer lobes' 61.7 mV} -body {
    tests::benches::run read_sf [tests::benches::deck "read butterfly at sf" sf \
        [tests::cell] [tests::include benches/read.sp]]
    set path [file join $tests::benches::folder read_sf]
    lassign [split [exec [info nameofexecutable] benches/snm.tcl read_snm_mv $path 0.6] \n] figure crossings
    list [expr {abs([lindex $figure end] - 61.7) < 0.5}] $crossings
} -result {1 {crossings = 5}}

# write trip against a transient
test bench-write-transient-tt {at tt the bit line 5 mV above the bench's write trip holds and 5 mV below writes} -body {
    tests::benches::write_against_transient tt 27 0.6
} -result {held flipped}

test bench-write-transient-fs {at fs the bit line 5 mV above the bench's write trip holds and 5 mV below writes} -body {
    tests::benches::write_against_transient fs 27 0.6
} -result {held flipped}

test bench-write-transient-fs-cold {at fs, -40 C and 0.57 V, the corner that sets the cell, a bit line held 5 mV from the bench's write trip agrees with it} -body {
    tests::benches::write_against_transient fs -40 0.57
} -result {held flipped}

# the ramp against one ten times slower at ss, -40 C, 0.57 V, where the cell is slowest
# to follow its bit line: a ramp of 100 ms lagged there by 0.6 mV
test bench-write-ramp-slow-enough {at ss, -40 C and 0.57 V the bench's ramp of 1 s gives the write trip of a ramp of 10 s within 0.3 mV} -body {
    set bench [tests::contents benches/write.sp]
    set slower [string map {"pwl(0 {vdd} 1 " "pwl(0 {vdd} 10 " "tran 100u 1 0 100u" "tran 1m 10 0 1m"} $bench]
    set trips {}
    foreach name {ramp ramp_slower} text [list $bench $slower] {
        set log [tests::benches::run write_$name [tests::deck_at "write trip at ss, -40 C, 0.57 V" ss -40 0.57 [tests::cell] $text]]
        lappend trips [asaki::spice::value $log write_trip_mv]
    }
    puts [format "write trip at ss, -40 C, 0.57 V: ramp of 1 s %.3f mV, of 10 s %.3f mV" {*}$trips]
    list [expr {$slower ne $bench}] [expr {abs([lindex $trips 0] - [lindex $trips 1]) <= 0.3}]
} -output * -match glob -result {1 1}

# the write of one sf cell that falls onto the read butterfly's middle state, against
# the static locus: q forced, and at each q the bit line at which the source carries no current
proc tests::benches::least_holding {path vdd} {
    set blocks {}
    set block {}
    set last_bl -1
    foreach line [split [string trim [contents $path]] \n] {
        lassign $line bl current - qb - q
        if {$bl < $last_bl} {
            lappend blocks $block
            set block {}
        }
        lappend block $bl $current $qb $q
        set last_bl $bl
    }
    lappend blocks $block

    # holding bit line of each q, rising; none where no bit line from 0 to vdd holds it
    set locus {}
    foreach block $blocks {
        set holding {}
        foreach {bl0 i0 - -} [lrange $block 0 end-4] {bl1 i1 qb q} [lrange $block 4 end] {
            if {($i0 > 0) != ($i1 > 0)} {
                set holding [expr {$bl0 + ($bl1 - $bl0) * $i0 / ($i0 - $i1)}]
                break
            }
        }
        lappend locus $q $qb $holding
    }

    # the least holding bit line above the point where q meets qb, and the first fold
    set least Inf
    set fold Inf
    foreach {q0 qb0 g0} [lrange $locus 0 end-3] {q1 qb1 g1} [lrange $locus 3 end] {
        if {$g1 ne ""} {
            if {$q1 > $qb1} {
                set least [expr {min($least, $g1)}]
            }
            if {$q1 > $vdd / 2} {
                set fold [expr {min($fold, $g1)}]
            }
        }
        if {$q0 <= $qb0 && $q1 > $qb1 && $g0 ne "" && $g1 ne ""} {
            set crossing [expr {($qb0 - $q0) / (($q1 - $qb1) + ($qb0 - $q0))}]
            set least [expr {min($least, $g0 + ($g1 - $g0) * $crossing)}]
        }
    }
    list $least $fold
}

test bench-write-middle-state {at sf a cell that falls from the first fold onto the middle state is written where the static locus meets q = qb, within 1 mV, not at the fold} -body {
    set delvto [tests::include tests/cases/write_middle_state.sp]
    set log [tests::benches::run write_middle [tests::benches::deck "write trip near the middle state" sf \
        [tests::cell] $delvto [tests::include benches/write.sp]]]
    set pd0 [asaki::spice::value $log {@m\.xdut\.xpd0\.\S+\[delvto\]}]
    set bench [expr {[asaki::spice::value $log write_trip_bl_mv] / 1000.0}]
    tests::benches::run write_locus [tests::benches::deck "holding bit line of each forced q" sf \
        [tests::cell] $delvto [tests::include tests/cases/write_locus.sp] .end]
    lassign [tests::benches::least_holding [file join $tests::benches::folder write_locus locus.txt] 0.6] least fold
    puts [format "write near the middle state at sf: bench %.2f mV, static locus %.2f mV, first fold %.2f mV, delvto of PD0 %.4f V" \
        [expr {1000 * $bench}] [expr {1000 * $least}] [expr {1000 * $fold}] $pd0]
    list [expr {$pd0 == -0.0591535}] [expr {abs($bench - $least) <= 0.001}] [expr {$fold - $least > 0.010}]
} -output * -match glob -result {1 1 1}

# write bench start
# with the word line high QB sits at the read level, some tens of mV
test bench-write-start {the write bench prints the cell's state at the first point, Q high and QB low} -body {
    set log [tests::benches::run write_start [tests::benches::deck "write trip at tt" tt \
        [tests::cell] [tests::include benches/write.sp]]]
    list [expr {[asaki::spice::value $log write_start_q_mv] > 590}] [expr {[asaki::spice::value $log write_start_qb_mv] < 100}]
} -result {1 1}

proc tests::benches::write_flipped {node} {
    variable folder
    set name write_flipped_$node
    catch {run $name [deck "write trip with $node tied low" tt [cell] \
        [string map [list %node% $node] [contents tests/cases/write_flipped.sp]] [include benches/write.sp]]}
    set log [asaki::spice::read_log [file join $folder $name]]
    list [regexp -line "^write: the cell did not start with $node high" $log] \
        [catch {asaki::spice::value $log write_trip_mv}]
}

test bench-write-start-flipped-q {a cell whose Q is tied low gives no write trip} -body {
    tests::benches::write_flipped q
} -result {1 1}

test bench-write-start-flipped-qb {a cell whose QB is tied low gives no write trip} -body {
    tests::benches::write_flipped qb
} -result {1 1}

# the lower side, in both orders: a shorter pull-up holds its 1 harder and lowers that side's trip
proc tests::benches::write_sides {device} {
    set log [run write_short_$device [deck "write trip with $device short" tt \
        [resize [cell] $device 3] [include benches/write.sp]]]
    set bl [asaki::spice::value $log write_trip_bl_mv]
    set blb [asaki::spice::value $log write_trip_blb_mv]
    set cell [asaki::spice::value $log write_trip_mv]
    puts [format "write trip with %s at L 3: BL side %.2f mV, BLB side %.2f mV, cell %.2f mV" $device $bl $blb $cell]
    list [expr {$bl < $blb ? "bl lower" : "blb lower"}] [expr {abs($cell - min($bl, $blb)) < 0.001 ? "lower side" : $cell}]
}

test bench-write-sides-pu0 {with PU0 short the BL side has the lower trip and gives the cell's figure} -body {
    tests::benches::write_sides PU0
} -result {{bl lower} {lower side}}

test bench-write-sides-pu1 {with PU1 short the BLB side has the lower trip and gives the cell's figure} -body {
    tests::benches::write_sides PU1
} -result {{blb lower} {lower side}}

# leakage
test bench-leak-short-pu1 {with PU1 short state one leaks more and the bench reports it} -body {
    tests::benches::leak_against_states PU1
} -result {one worse}

test bench-leak-short-pu0 {with PU0 short state zero leaks more and the bench reports it} -body {
    tests::benches::leak_against_states PU0
} -result {zero worse}

test bench-leak-sense {the committed cell leaks a few pA into the cell at tt} -body {
    set log [tests::benches::run leak [tests::benches::deck "leakage at tt" tt \
        [tests::cell] [tests::include benches/leak.sp]]]
    set leak [asaki::spice::value $log cell_leakage_pa]
    puts [format "leakage at tt: %.3f pA" $leak]
    expr {$leak > 0.5 && $leak < 5 ? "a few pA" : "$leak pA"}
} -result {a few pA}

# mismatch
# set rndseed in .spiceinit does not fix the first parse's draw in ngspice 45, so the deck
# seeds with setseed and parses again before the bench starts
test bench-read-mismatch-draw {under mismatch both read curves come from one draw} -body {
    set sizes [tests::sizes]
    set device "@m.xdut.xpd1.m[dict get $sizes nfet]\[delvto\]"
    set log [tests::benches::run read_mismatch [tests::benches::deck "read butterfly under mismatch" tt_mm \
        [schematic_text $sizes] \
        .control "setseed 7" reset "let first_draw_mv = 1000 * $device" "print first_draw_mv" .endc \
        [tests::include benches/read.sp] \
        .control "let last_draw_mv = 1000 * $device" "print last_draw_mv" .endc .end]]
    set first [asaki::spice::value $log first_draw_mv]
    set last [asaki::spice::value $log last_draw_mv]
    expr {$first == $last ? "one draw" : "delvto $first mV for curve_qb, $last mV for curve_q"}
} -result {one draw}

# the write bench resets between its sides; with the seed option, as signoff sets it,
# the reset parses again with the same draw
test bench-write-mismatch-draw {under mismatch both sides of the write bench come from one draw} -body {
    set sizes [tests::sizes]
    set device "@m.xdut.xpd1.m[dict get $sizes nfet]\[delvto\]"
    set log [tests::benches::run write_mismatch [tests::benches::deck "write trip under mismatch" tt_mm \
        [schematic_text $sizes] ".option seed=7" \
        .control "let first_draw_mv = 1000 * $device" "print first_draw_mv" .endc \
        [tests::include benches/write.sp] \
        .control "let last_draw_mv = 1000 * $device" "print last_draw_mv" .endc .end]]
    set first [asaki::spice::value $log first_draw_mv]
    set last [asaki::spice::value $log last_draw_mv]
    set bl [asaki::spice::value $log write_trip_bl_mv]
    set blb [asaki::spice::value $log write_trip_blb_mv]
    puts [format "write trip under one draw at tt: BL side %.2f mV, BLB side %.2f mV, delvto of PD1 %.3f mV" $bl $blb $first]
    list [expr {$first == $last ? "one draw" : "delvto $first mV for the BL side, $last mV for the BLB side"}] \
        [expr {$first != 0 ? "drawn" : "no mismatch"}] [expr {$bl != $blb ? "sides differ" : "sides equal"}]
} -result {{one draw} drawn {sides differ}}

# committed views
test cell-schematic-committed {schematic_text of layout/sizes.tcl is cells/asaki_sram6t.spice} -body {
    schematic_text [tests::sizes]
} -result [tests::contents cells/asaki_sram6t.spice]

test spice-header-nokit {a section the kit lacks fails and names it} -body {
    asaki::spice::header nokit 27 0.6
} -returnCodes error -match glob -result {*'nokit'*}
