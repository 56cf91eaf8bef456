source tcl/spice.tcl
source layout/schematic.tcl
source benches/snm.tcl

namespace eval tests::benches {
    variable root [pwd]
    variable folder [file normalize build/tests/benches]
    file delete -force $folder
    file mkdir $folder
}

proc tests::benches::sizes {} {
    source layout/sizes.tcl
    return [array get sizes]
}

proc tests::benches::contents {path} {
    set channel [open $path]
    set text [read -nonewline $channel]
    close $channel
    return $text
}

# a deck at 27 C and 0.6 V: title, the kit's section, then the given lines
proc tests::benches::deck {title section args} {
    join [list "* $title" [asaki::spice::header $section 27 0.6] {*}$args] \n
}

proc tests::benches::include {path} {
    variable root
    return ".include [file join $root $path]"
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

# the cell with one device's length changed
proc tests::benches::resize {cell device length} {
    if {![regsub -line "^(X$device .* l=)\\S+$" $cell "\\1$length" cell]} {
        error "no device $device in the cell"
    }
    return $cell
}

proc tests::benches::write_against_transient {section} {
    set cell [schematic_text [sizes]]
    set log [run write_$section [deck "write trip at $section" $section $cell [include benches/write.sp]]]
    set trip [expr {[asaki::spice::value $log write_trip_mv] / 1000.0}]

    set log [run held_$section [deck "bit line held either side of the write trip at $section" $section $cell \
        [format ".param above=%.4f below=%.4f" [expr {$trip + 0.005}] [expr {$trip - 0.005}]] \
        [include tests/cases/write_hold.sp] .end]]
    set above [asaki::spice::value $log above_held]
    set below [asaki::spice::value $log below_held]
    puts [format "write trip at %s: DC %.2f mV, q - qb after 5 us at trip + 5 mV %.3f V, at trip - 5 mV %.3f V" \
        $section [expr {1000 * $trip}] $above $below]
    list [expr {$above > 0.3 ? "held" : "flipped"}] [expr {$below < -0.3 ? "flipped" : "held"}]
}

# the bench's figure against both states by op, with one pull-up at L 0.5 um
proc tests::benches::leak_against_states {device} {
    set cell [resize [schematic_text [sizes]] $device 0.5]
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

# read snm by a second method
test bench-read-rotated {read SNM of the bench at tt agrees within 1 mV with rotated axes in ngspice} -body {
    set sizes [tests::benches::sizes]
    tests::benches::run read [tests::benches::deck "read butterfly at tt" tt [schematic_text $sizes] \
        [tests::benches::include benches/read.sp]]
    set bench [expr {1000 * [snm::margin [file join $tests::benches::folder read] 0.6]}]

    set map {}
    foreach {name value} $sizes {
        lappend map %$name% $value
    }
    set text [string map $map [tests::benches::contents tests/cases/rotated_read.sp]]
    set log [tests::benches::run rotated [tests::benches::deck "read snm by rotated axes" tt $text .end]]
    set rotated [expr {min([asaki::spice::value $log upper_lobe_mv], [asaki::spice::value $log lower_lobe_mv])}]
    tests::benches::compare "read snm at tt, bench against rotated axes, mV" $bench $rotated 1.0
} -result within

# write trip against a transient
test bench-write-transient-tt {at tt the bit line 5 mV above the DC write trip holds and 5 mV below writes} -body {
    tests::benches::write_against_transient tt
} -result {held flipped}

test bench-write-transient-fs {at fs the bit line 5 mV above the DC write trip holds and 5 mV below writes} -body {
    tests::benches::write_against_transient fs
} -result {held flipped}

# leakage
test bench-leak-short-pu1 {with PU1 short state one leaks more and the bench reports it} -body {
    tests::benches::leak_against_states PU1
} -result {one worse}

test bench-leak-short-pu0 {with PU0 short state zero leaks more and the bench reports it} -body {
    tests::benches::leak_against_states PU0
} -result {zero worse}

test bench-leak-sense {the committed cell leaks a few pA into the cell at tt} -body {
    set log [tests::benches::run leak [tests::benches::deck "leakage at tt" tt \
        [schematic_text [tests::benches::sizes]] [tests::benches::include benches/leak.sp]]]
    set leak [asaki::spice::value $log cell_leakage_pa]
    puts [format "leakage at tt: %.3f pA" $leak]
    expr {$leak > 1 && $leak < 20 ? "a few pA" : "$leak pA"}
} -result {a few pA}

# mismatch
# set rndseed in .spiceinit does not fix the first parse's draw in ngspice 45, so the deck
# seeds with setseed and parses again before the bench starts
test bench-read-mismatch-draw {under mismatch both read curves come from one draw} -body {
    set sizes [tests::benches::sizes]
    set device "@m.xdut.xpd1.m[dict get $sizes nfet]\[delvto\]"
    set log [tests::benches::run read_mismatch [tests::benches::deck "read butterfly under mismatch" tt_mm \
        [schematic_text $sizes] \
        .control "setseed 7" reset "let first_draw_mv = 1000 * $device" "print first_draw_mv" .endc \
        [tests::benches::include benches/read.sp] \
        .control "let last_draw_mv = 1000 * $device" "print last_draw_mv" .endc .end]]
    set first [asaki::spice::value $log first_draw_mv]
    set last [asaki::spice::value $log last_draw_mv]
    expr {$first == $last ? "one draw" : "delvto $first mV for curve_qb, $last mV for curve_q"}
} -result {one draw}

# committed views
test cell-schematic-committed {schematic_text of layout/sizes.tcl is cells/asaki_sram6t.spice} -body {
    schematic_text [tests::benches::sizes]
} -result [tests::benches::contents cells/asaki_sram6t.spice]

test spice-header-nokit {a section the kit lacks fails and names it} -body {
    asaki::spice::header nokit 27 0.6
} -returnCodes error -match glob -result {*'nokit'*}
