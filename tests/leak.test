source tests/common.tcl

namespace eval tests::leak {
    namespace path ::tests
    variable folder [file normalize build/tests/leak]
}

proc tests::leak::run {name text} {
    variable folder
    asaki::spice::run [file join $folder $name] $text
}

# %PD0% and the like in a deck become that device's model and size in the cell
proc tests::leak::devices {cell text} {
    set map {}
    foreach {line name size} [regexp -all -inline -line {^X(\w+)(?: \S+){4} (.+)$} $cell] {
        lappend map %$name% $size
    }
    return [string map $map $text]
}

# bench against single devices
# the devices off with vdd across them carry all but the junction current of the pass gate
# whose ends are both at vdd (1.4 % at tt, 27 C), and the models have no gate current,
# so 3 % passes that and fails a factor of 2 or a missing off device. The committed cell is
# symmetric, so only the cell with a short PU1 shows a swapped state
proc tests::leak::against_devices {name cell} {
    set log [run bench_$name [deck_at "leakage bench, $name" tt 27 0.6 $cell \
        [include benches/leak.sp] [include tests/cases/leak_bench_states.sp]]]
    set devices [run devices_$name [deck_at "single devices of the cell, $name" tt 27 0.6 \
        [devices $cell [contents tests/cases/leak_devices.sp]] .end]]

    set result {}
    foreach state {one zero} {
        set bench [asaki::spice::value $log ${state}_leak_pa]
        set off [asaki::spice::value $devices ${state}_off_pa]
        set rest [asaki::spice::value $devices ${state}_rest_pa]
        set line [format "state %s, %s: bench %.4f pA, off devices %.4f pA (pull-down %.4f, pass gate %.4f, pull-up %.4f), others %.4f pA" \
            $state $name $bench $off [asaki::spice::value $devices ${state}_pull_down_pa] \
            [asaki::spice::value $devices ${state}_pass_gate_pa] [asaki::spice::value $devices ${state}_pull_up_pa] $rest]
        puts $line
        lappend result $state [expr {abs($bench - $off) <= 0.03 * $bench ? "within" : $line}]
    }
    return $result
}

# every corner and range end
test leak-corners {the leak bench converges and holds both states at every corner and range end} -body {
    set cell [tests::cell]
    set misses {}
    foreach section {tt ss ff sf fs} {
        set figures {}
        foreach point {{27 0.6} {-40 0.57} {-40 0.63} {85 0.57} {85 0.63}} {
            lassign $point temp vdd
            set name ${section}_${temp}_$vdd
            if {[catch {
                set log [tests::leak::run $name [tests::deck_at "leakage at $section, $temp C, $vdd V" \
                    $section $temp $vdd $cell [tests::include benches/leak.sp] \
                    [tests::include tests/cases/leak_bench_states.sp]]]
                set leak [asaki::spice::value $log cell_leakage_pa]
                set held [expr {min([asaki::spice::value $log one_state_mv], [asaki::spice::value $log zero_state_mv])}]
            } message]} {
                lappend misses "$name: $message"
                continue
            }
            lappend figures [format "%s C %s V %.4g pA" $temp $vdd $leak]
            if {$held < 950 * $vdd} {
                lappend misses [format "%s: a state holds only %.1f mV" $name $held]
            }
        }
        puts "leakage at $section: [join $figures {, }]"
    }
    expr {[llength $misses] == 0 ? "every point holds" : $misses}
} -result {every point holds}

test leak-device-sum {at tt, 27 C, 0.6 V each state's figure is within 3 % of its off devices' currents} -body {
    tests::leak::against_devices committed [tests::cell]
} -result {one within zero within}

test leak-device-sum-short-pu1 {with PU1 at L 0.5 um each state's figure is within 3 % of its off devices' currents} -body {
    tests::leak::against_devices short_pu1 [tests::resize [tests::cell] PU1 0.5]
} -result {one within zero within}

# a state that cannot hold
proc tests::leak::pinned {node} {
    set log [run pinned_$node [deck_at "leakage with $node pinned to ground" tt 27 0.6 [cell] \
        [string map [list %node% $node] [contents tests/cases/leak_pinned.sp]] [include benches/leak.sp]]]
    set printed [regexp -line {^leak: a stored state did not hold$} $log]
    set figure [expr {[catch {asaki::spice::value $log cell_leakage_pa}] ? "no figure" : "a figure"}]
    list [expr {$printed ? "not held" : "no message"}] $figure
}

test leak-pinned-q {with q pinned to ground the bench reports a state that did not hold and no figure} -body {
    tests::leak::pinned q
} -result {{not held} {no figure}}

test leak-pinned-qb {with qb pinned to ground the bench reports a state that did not hold and no figure} -body {
    tests::leak::pinned qb
} -result {{not held} {no figure}}
