source tests/common.tcl
lappend auto_path [file join $tests::root tcl]
package require asaki
package require fileutil

namespace eval tests::lib {
    namespace path ::tests
    variable folder [file normalize build/tests/lib]
    variable fixtures [file normalize tests/fixtures]
    variable libraries [dict create \
        nmos [file join $fixtures lib nfet_01v8_lvt_w0.42_l0.15_tt_27C_0.6V.csv] \
        pmos [file join $fixtures lib pfet_01v8_lvt_w0.42_l0.35_tt_27C_0.6V.csv]]
    file delete -force $folder
    file mkdir $folder
}

# exit status, output and errors of bin/asaki
proc tests::lib::asaki {name args} {
    variable folder
    tests::call $folder $name {*}$args
}

# a work folder that already holds one library, then a refused command: the
# folder must not change and the command must give one error line
proc tests::lib::refused {name prefix arguments} {
    variable folder
    variable libraries
    set work [file join $folder $name]
    file mkdir [file join $work lib]
    file copy -force [dict get $libraries nmos] [file join $work lib]
    set before [tests::snapshot $work]
    lassign [asaki $name {*}$prefix -dir $work {*}$arguments] status output errors
    set lines [split [string trim $errors] \n]
    list $status [llength $lines] [expr {[tests::snapshot $work] eq $before}] [lindex $lines 0]
}

# points of a grid as the library sweeps it, carrying the model's own currents
proc tests::lib::grid {model vdd} {
    set points {}
    foreach vs {0 0.15 0.3 0.45} {
        foreach vds [list 0.05 0.1 0.3 $vdd] {
            for {set step 0} {$step <= round($vdd / 0.005)} {incr step} {
                set vgs [expr {$step * 0.005}]
                lappend points [expr {$vs + $vgs}] [expr {$vs + $vds}] $vs 0
            }
        }
    }
    set currents [asaki::model::currents $model $points]
    set result {}
    foreach {vg vd vs zero} $points current $currents {
        lappend result $vg $vd $vs $current
    }
    return $result
}

# the grid point at vg vd vs given the current that makes the model's error ERROR
proc tests::lib::perturb {points model vg vd vs error} {
    set result {}
    foreach {g d s i} $points {
        if {abs($g - $vg) < 1e-9 && abs($d - $vd) < 1e-9 && abs($s - $vs) < 1e-9} {
            set i [expr {[asaki::model::current $model $g $d $s] / (1.0 + $error)}]
        }
        lappend result $g $d $s $i
    }
    return $result
}

# the measured current at one grid point multiplied by FACTOR
proc tests::lib::perturb_measured {points vg vd vs factor} {
    set result {}
    foreach {g d s i} $points {
        if {abs($g - $vg) < 1e-9 && abs($d - $vd) < 1e-9 && abs($s - $vs) < 1e-9} {
            set i [expr {$i * $factor}]
        }
        lappend result $g $d $s $i
    }
    return $result
}

proc tests::lib::nominal {type} {
    variable libraries
    set library [asaki::lib::library [dict get $libraries $type] 1]
    set model [dict create temp [dict get $library header temp]]
    foreach name [asaki::model::names] {
        dict set model $name [dict get $library header nominal $name]
    }
    return $model
}

# a model of a short n-channel device, used where the figures need no kit
proc tests::lib::hand_model {} {
    dict create vto 0.45 n 1.4 is 2e-7 gamma -0.2 phi 0.8 nb 0.05 nd -0.01 eta 0.03 \
        vdibl 0.4 theta -0.5 theta2 0.02 kappa -0.1 lambda 0.3 sharp 0.9 temp 27
}

# the package

test lib-package {the package loads from tclsh and its command is an ensemble of the user's words} -body {
    exec [info nameofexecutable] << {
        lappend auto_path tcl
        package require asaki
        catch {asaki lib} problem
        puts [list [namespace ensemble exists ::asaki] $problem]
    }
} -result {1 {wrong # args: should be "asaki lib subcommand ?arg ...?"}}

test lib-package-tcllibpath {the package also loads through TCLLIBPATH} -body {
    exec env TCLLIBPATH=tcl [info nameofexecutable] << {
        package require asaki
        puts [lsort [info commands ::asaki::lib::*]]
    }
} -match glob -result {*::asaki::lib::build*::asaki::lib::show*}

test lib-unknown-word {an unknown word of the command gives one error line and a non-zero exit} -body {
    lassign [tests::lib::asaki unknown-word {*}[tests::asaki_command] lib bake] status output errors
    list $status [llength [split [string trim $errors] \n]] [string match {*unknown or ambiguous subcommand "bake"*} $errors]
} -result {1 1 1}

# the model

# hand calculation at vg 0.6, vd 0.6, vs 0.1 V from the bulk, 27 C:
# ut = 0.0258649 V; root = sqrt(0.8/0.9) = 0.942809; body = 2 x 0.8 x (1/0.942809 - 1) = 0.0970563 V;
# n = 1 + 0.4 x 0.942809 + 0.05 x 0.1 - 0.01 x 0.5 = 1.377124; dibl = 0.4 x (1 - exp(-1.25)) = 0.285398 V;
# vp = (0.6 - 0.45 + 0.2 x 0.0970563 + 0.03 x 0.285398) / 1.377124 = 0.129235 V;
# forward = ln(1 + exp(0.9 x (0.129235 - 0.1) / 0.0517299)) / 0.9 = 1.088294;
# reverse = ln(1 + exp(0.9 x (0.129235 - 0.6) / 0.0517299)) / 0.9 = 0.000308072;
# average = 0.544301; factor = exp(-(-0.5 + 0.02 x 0.544301) x 0.544301 + 0.1 x 1.087986) = exp(0.375025) = 1.455007;
# current = 2e-7 x (1.184384 - 9.5e-8) x 1.455007 x (1 + 0.3 x 0.5) = 3.9636e-7 A
test lib-model-hand {the model with its source 0.1 V above the bulk against a hand calculation} -body {
    set current [asaki::model::current [tests::lib::hand_model] 0.6 0.6 0.1]
    format %.4e $current
} -result 3.9636e-07

test lib-model-body-sense {the same gate and drain voltages over the source carry less current with the source above the bulk} -body {
    set model [tests::lib::hand_model]
    set raised [asaki::model::current $model 0.6 0.6 0.1]
    set grounded [asaki::model::current $model 0.5 0.5 0]
    expr {$raised < 0.95 * $grounded}
} -result 1

test lib-model-symmetric {drain and source swapped give the negated current} -body {
    set model [tests::lib::hand_model]
    expr {[asaki::model::current $model 0.5 0.1 0.4] == -[asaki::model::current $model 0.5 0.4 0.1]}
} -result 1

test lib-model-missing {a model without one of its parameters fails} -body {
    asaki::model::current [dict remove [tests::lib::hand_model] kappa] 0.5 0.5 0
} -returnCodes error -result {the model has no kappa}

test lib-model-garbled {a model parameter that is no number fails} -body {
    asaki::model::current [dict replace [tests::lib::hand_model] eta 0.0x3] 0.5 0.5 0
} -returnCodes error -match glob -result {expected floating-point number*}

test lib-model-negative-is {a model with a negative specific current fails} -body {
    asaki::model::current [dict replace [tests::lib::hand_model] is -1e-7] 0.5 0.5 0
} -returnCodes error -result {the model needs positive n, is, phi, vdibl and sharp}

test lib-threshold-shift {a threshold moved by 20 mV moves the constant-current threshold by 20 mV} -body {
    set model [tests::lib::hand_model]
    set before [asaki::lib::threshold $model 0.42 0.15 0.6]
    set after [asaki::lib::threshold [dict replace $model vto 0.47] 0.42 0.15 0.6]
    format %.6f [expr {$after - $before}]
} -result 0.020000

# the fit on committed sweeps of the nominal devices

foreach {type device w l} {nmos nfet 0.42 0.15 pmos pfet 0.42 0.35} {
    test lib-fit-sweep-$device "the fit of the committed $device sweep meets the limits on that sweep" -body {
        set run [file join $tests::lib::fixtures sweep ${device}_01v8_lvt_tt]
        set points [asaki::lib::points $run $type 0.6]
        set result [asaki::lib::judge $points 27 0.6 $w $l]
        puts [format "%s sweep: largest error %.2f %%, off current error %+.2f %%, residual %.2f %%" $device \
            [expr {100 * [dict get $result max_error]}] [expr {100 * [dict get $result ioff_error]}] \
            [expr {100 * [dict get $result residual]}]]
        list [dict get $result accepted] [expr {[dict get $result residual] < 0.05}]
    } -result {1 1}
}

test lib-threshold-outside {a model that does not reach the reference current within the swept gate range gives no threshold} -body {
    list [asaki::lib::threshold [dict replace [tests::lib::hand_model] vto 1.5] 0.42 0.15 0.6] \
        [asaki::lib::threshold [dict replace [tests::lib::hand_model] vto -0.8] 0.42 0.15 0.6]
} -result {{} {}}

test lib-weights {the judged points weigh 1, the points between 1 % of the on current and the floor one half, the off point 1 even below the floor, the rest 0} -body {
    # a weak device whose off current, about 0.1 pA, lies under the floor
    set model [dict replace [tests::lib::hand_model] vto 0.75 is 2e-8]
    set points [tests::lib::grid $model 0.6]
    set on [asaki::model::current $model 0.6 0.6 0]
    set floor [asaki::lib::floor_of $on]
    set counts [dict create]
    foreach {vg vd vs i} $points weight [asaki::lib::weights $points 0.6] {
        set kind [expr {$i > 0.01 * $on ? "judged" : $i > $floor ? "below" : [asaki::lib::is_off $vg $vd $vs 0.6] ? "off" : "under"}]
        dict lappend counts $kind $weight
    }
    list [expr {[asaki::model::current $model 0 0.6 0] < $floor}] \
        {*}[lmap kind {judged below off under} {lsort -unique [dict get $counts $kind]}]
} -result {1 1.0 0.5 1.0 0.0}

test lib-weights-flat-off {an off current that does not double from Vgs 0 to 50 mV is no channel current and weighs as any point of its current} -body {
    set model [tests::lib::hand_model]
    set points [tests::lib::grid $model 0.6]
    set off [asaki::model::current $model 0 0.6 0]
    set rising [asaki::lib::channel_off $points 0.6]
    # a leakage of 100 times the channel's off current under both points
    set flat [tests::lib::perturb_measured [tests::lib::perturb_measured $points 0 0.6 0 100] 0.05 0.6 0 \
        [expr {(100 * $off + [asaki::model::current $model 0.05 0.6 0]) / [asaki::model::current $model 0.05 0.6 0]}]]
    set index [lsearch -exact [lmap {vg vd vs i} $flat {expr {abs($vg) < 1e-9 && abs($vd - 0.6) < 1e-9 && abs($vs) < 1e-9}}] 1]
    list $rising [asaki::lib::channel_off $flat 0.6] [lindex [asaki::lib::weights $flat 0.6] $index]
} -result {1 0 0.5}

test lib-guard {the minimax fit is taken where its judged points are within the limit or no further off than least squares left them, else least squares, in either order} -body {
    set model [tests::lib::hand_model]
    set points [tests::lib::grid $model 0.6]
    set good [dict merge $model {rms 0}]
    set take {{minimax plain points} {
        dict get [asaki::lib::guard [dict merge $minimax [list plain {}]] [dict merge $plain {minimax 0}] $points 0.6] minimax
    }}
    list [apply $take [dict replace $good vto 0.451] $good $points] \
        [apply $take $good [dict replace $good vto 0.5] $points] \
        [apply $take [dict replace $good vto 0.6] [dict replace $good vto 0.5] $points] \
        [apply $take [dict replace $good vto 0.5] [dict replace $good vto 0.6] $points]
} -result {1 1 0 1}

test lib-fit-needed {for the cell's devices least squares is kept where it meets the limits; a library sample takes the minimax fit} -body {
    set points [asaki::lib::points [file join $tests::lib::fixtures sweep nfet_01v8_lvt_tt] nmos 0.6]
    list [dict get [asaki::lib::judge $points 27 0.6 0.42 0.15 needed] model minimax] \
        [dict get [asaki::lib::judge $points 27 0.6 0.42 0.15] model minimax] \
        [catch {asaki::lib::fit $points 27 0.6 nokit} problem] $problem
} -result {0 1 1 {no fit policy 'nokit'}}

test lib-floor-relative {the floor is 10 pA, or a thousandth of the on current where that is lower} -body {
    list [format %g [asaki::lib::floor_of 1e-6]] [format %g [asaki::lib::floor_of 1e-9]]
} -result {1e-11 1e-12}

test lib-fit-unreachable-off {an off current below the floor that no model of the fit can reach is not bought with the judged points} -body {
    # twenty times the swept currents at Vgs 0 and 50 mV stays under the 10 pA floor and
    # keeps their ratio, so the off point is taken as channel current and weighed by the
    # minimax passes alone
    set run [file join $tests::lib::fixtures sweep nfet_01v8_lvt_tt]
    set points [tests::lib::perturb_measured [asaki::lib::points $run nmos 0.6] 0 0.6 0 20]
    set points [tests::lib::perturb_measured $points 0.05 0.6 0 20]
    set result [asaki::lib::judge $points 27 0.6 0.42 0.15]
    list [expr {[dict get $result max_error] <= 0.10}] [expr {[dict get $result ioff_error] < -0.9}] [dict get $result accepted]
} -result {1 1 0}

test lib-fit-weights-count {a fit given fewer weights than points fails} -body {
    set run [file join $tests::lib::fixtures sweep nfet_01v8_lvt_tt]
    set points [asaki::lib::points $run nmos 0.6]
    asaki::model::fit $points 27 1e-11 [lrange [asaki::lib::weights $points 0.6] 1 end]
} -returnCodes error -result {1935 weights for 1936 points}

test lib-fit-weights-negative {a negative weight fails} -body {
    set run [file join $tests::lib::fixtures sweep nfet_01v8_lvt_tt]
    set points [asaki::lib::points $run nmos 0.6]
    asaki::model::fit $points 27 1e-11 [lreplace [asaki::lib::weights $points 0.6] 4 4 -1]
} -returnCodes error -result {weight 5 is not a finite number of at least 0}

test lib-slot-none {a run whose slot left no result fails} -body {
    set run [file join $tests::lib::folder slot_none]
    file mkdir $run
    asaki::spice::slot_result $run
} -returnCodes error -match glob -result {the run in * left no result of its slot}

test lib-slot-ended {a job slot that ends after its ngspice run is not blamed on ngspice, and one that ends before it says so} -body {
    set run [file join $tests::lib::folder slot_ended]
    file mkdir $run
    fileutil::writeFile [file join $run run.log] "ngspice ran\n"
    set early [catch {asaki::spice::check_slot $run 3} first]
    fileutil::writeFile [file join $run ngspice.code] "0\n"
    set late [catch {asaki::spice::check_slot $run 3} second]
    list $early $first $late $second
} -match glob -result {1 {the job slot in *slot_ended ended before its ngspice run did: 3} 1 {the job slot in *slot_ended ended without a result after its ngspice run: 3}}

test lib-slot-garbled {a garbled slot result fails, and a slot's error is raised with its folder} -body {
    set run [file join $tests::lib::folder slot_garbled]
    file mkdir $run
    fileutil::writeFile [file join $run result.txt] "done \{"
    set first [catch {asaki::spice::slot_result $run} problem]
    fileutil::writeFile [file join $run result.txt] [list error "the fit failed"]
    list $first $problem [catch {asaki::spice::slot_result $run} other] $other
} -match glob -result {1 {the slot result in * is garbled} 1 {in *slot_garbled: the fit failed}}

test lib-points-short {a sweep with a point missing fails} -body {
    set run [file join $tests::lib::folder short_sweep]
    file mkdir $run
    set lines [split [tests::contents [file join $tests::lib::fixtures sweep nfet_01v8_lvt_tt iv.dat]] \n]
    set channel [open [file join $run iv.dat] w]
    puts $channel [join [lrange $lines 0 end-1] \n]
    close $channel
    asaki::lib::points $run nmos 0.6
} -returnCodes error -match glob -result {the sweep in * has 1935 points, not 1936}

test lib-points-garbled {a sweep line that is no number fails} -body {
    set run [file join $tests::lib::folder garbled_sweep]
    file mkdir $run
    set text [tests::contents [file join $tests::lib::fixtures sweep nfet_01v8_lvt_tt iv.dat]]
    set channel [open [file join $run iv.dat] w]
    puts $channel [regsub {e-13} $text {e-1x}]
    close $channel
    asaki::lib::points $run nmos 0.6
} -returnCodes error -match glob -result {sweep line 1 of * holds *e-1x'}

# acceptance limits, with a grid that carries the model's own currents

foreach {name error accepted} {over-inside 0.099 1 over-outside 0.101 0 under-inside -0.099 1 under-outside -0.101 0} {
    test lib-limit-current-$name "a point of the on region with an error of [expr {100 * $error}] %" -body {
        set model [tests::lib::hand_model]
        set points [tests::lib::perturb [tests::lib::grid $model 0.6] $model 0.55 0.6 0 $error]
        set errors [asaki::lib::errors $model $points 0.6]
        list [format %.3f [dict get $errors max_error]] [asaki::lib::accepted [dict get $errors max_error] [dict get $errors ioff_error]]
    } -result [list [format %.3f [expr {abs($error)}]] $accepted]
}

foreach {name error accepted} {over-inside 0.199 1 over-outside 0.201 0 under-inside -0.199 1 under-outside -0.201 0} {
    test lib-limit-off-$name "an off current with an error of [expr {100 * $error}] %" -body {
        set model [tests::lib::hand_model]
        set points [tests::lib::perturb [tests::lib::grid $model 0.6] $model 0 0.6 0 $error]
        set errors [asaki::lib::errors $model $points 0.6]
        list [format %.3f [dict get $errors ioff_error]] [format %.3f [dict get $errors max_error]] \
            [asaki::lib::accepted [dict get $errors max_error] [dict get $errors ioff_error]]
    } -result [list [format %.3f $error] 0.000 $accepted]
}

test lib-limit-region {a large error counts only where the current exceeds 1 % of the on current} -body {
    set model [tests::lib::hand_model]
    set points [tests::lib::grid $model 0.6]
    set on [asaki::model::current $model 0.6 0.6 0]
    # on the vds 0.05, vs 0 curve: a point below 0.4 % of the on current and the first
    # above 1 %; the simulated current is doubled, which keeps each on its side
    unset -nocomplain above below
    foreach {vg vd vs i} $points {
        if {$vs == 0 && abs($vd - 0.05) < 1e-9} {
            if {$i > 0.01 * $on && ![info exists above]} {
                set above $vg
            }
            if {$i <= 0.004 * $on} {
                set below $vg
            }
        }
    }
    set result {}
    foreach vg [list $below $above] {
        set errors [asaki::lib::errors $model [tests::lib::perturb $points $model $vg 0.05 0 -0.5] 0.6]
        lappend result [asaki::lib::accepted [dict get $errors max_error] [dict get $errors ioff_error]]
    }
    set result
} -result {1 0}

test lib-limit-worst-order {the largest error is found whichever of two points comes first} -body {
    set model [tests::lib::hand_model]
    set points [tests::lib::grid $model 0.6]
    set first [tests::lib::perturb [tests::lib::perturb $points $model 0.5 0.6 0 0.03] $model 0.6 0.6 0 -0.07]
    set second [tests::lib::perturb [tests::lib::perturb $points $model 0.5 0.6 0 -0.07] $model 0.6 0.6 0 0.03]
    list [format %.3f [dict get [asaki::lib::errors $model $first 0.6] max_error]] \
        [format %.3f [dict get [asaki::lib::errors $model $second 0.6] max_error]]
} -result {0.070 0.070}

foreach {samples rejected fails} {200 10 0 200 11 1 20 1 0 20 2 1 19 1 1} {
    test lib-limit-rejected-$samples-$rejected "$rejected rejected of $samples samples" -body {
        expr {[catch {asaki::lib::check_rejected $rejected $samples}] != 0}
    } -result $fails
}

# the committed libraries

foreach type {nmos pmos} {
    test lib-fixture-shift-$type "the fitted threshold shift of every accepted sample of the committed $type library follows its delvto within 2 mV" -body {
        set library [asaki::lib::library [dict get $tests::lib::libraries $type] 1]
        set sign [expr {$type eq "pmos" ? -1.0 : 1.0}]
        set base [dict get $library header nominal delvto]
        set far {}
        set worst 0
        foreach row [dict get $library rows] {
            if {![dict get $row accepted]} {
                continue
            }
            set offset [expr {[dict get $row shift] - $sign * ([dict get $row delvto] - $base)}]
            set worst [expr {max($worst, abs($offset))}]
            if {abs($offset) > 0.002} {
                lappend far [dict get $row sample]
            }
        }
        puts [format "%s library: largest offset of the shift from delvto %.2f mV" $type [expr {1e3 * $worst}]]
        set far
    } -result {}
}

test lib-fixture-nominal-ngspice {the nominal fits at three bias points, one with the source 0.1 V above the bulk, against a second ngspice run} -body {
    set result {}
    foreach {type device w l} {nmos nfet_01v8_lvt 0.42 0.15 pmos pfet_01v8_lvt 0.42 0.35} {
        set model [tests::lib::nominal $type]
        set sign [expr {$type eq "pmos" ? -1 : 1}]
        set lines [list "* $device at three bias points" [asaki::spice::header tt 27 0.6] \
            ".option gmin=1e-15" "Xdevice d g s 0 sky130_fd_pr__$device w=$w l=$l" \
            "Vd d 0 0" "Vg g 0 0" "Vs s 0 0" ".control"]
        set points {{0.35 0.6 0} {0.6 0.2 0} {0.55 0.6 0.1}}
        foreach point $points {
            lassign $point vg vd vs
            lappend lines "alter vg dc = [expr {$sign * $vg}]" "alter vd dc = [expr {$sign * $vd}]" \
                "alter vs dc = [expr {$sign * $vs}]" "op" "print [expr {-$sign}]*i(vd)"
        }
        lappend lines ".endc" ".end"
        set log [asaki::spice::run [file join $tests::lib::folder second_$device] [join $lines \n]]
        set printed [regexp -all -inline -line {^\S+\s+=\s+(\S+)$} $log]
        foreach point $points {line value} $printed {
            lassign $point vg vd vs
            set fitted [asaki::model::current $model $vg $vd $vs]
            set error [expr {$fitted / $value - 1}]
            puts [format "%s at vg %s vd %s vs %s: ngspice %.4g A, model %.4g A, %+.1f %%" \
                $device $vg $vd $vs $value $fitted [expr {100 * $error}]]
            lappend result [expr {abs($error) <= 0.10}]
        }
    }
    set result
} -result {1 1 1 1 1 1}

test lib-fixture-rebuild {the first 8 samples of the committed n-channel library, rebuilt, give the same rows} -body {
    set work [file join $tests::lib::folder rebuild]
    lassign [tests::lib::asaki rebuild {*}[tests::asaki_command] lib build -dev nfet_01v8_lvt -w 0.42 -l 0.15 \
        -samples 8 -seed 11 -dir $work] status output errors
    if {$status != 0} {
        error $errors
    }
    set built [split [tests::contents [file join $work lib nfet_01v8_lvt_w0.42_l0.15_tt_27C_0.6V.csv]] \n]
    set committed [split [tests::contents [dict get $tests::lib::libraries nmos]] \n]
    set first [lsearch -glob $committed sample,*]
    set mine [lsearch -glob $built sample,*]
    list [string match "*lib build: 9 of 9 runs*" $errors] \
        [expr {[lrange $built $mine [expr {$mine + 8}]] eq [lrange $committed $first [expr {$first + 8}]]}]
} -result {1 1}

# seeds and bytes

test lib-same-seed {one seed gives the same library byte for byte, whatever the jobs; another seed draws other devices} -body {
    set files {}
    foreach {name seed jobs} {first 5 2 second 5 1 other 6 2} {
        set work [file join $tests::lib::folder seed_$name]
        lassign [tests::lib::asaki seed_$name {*}[tests::asaki_command] lib build -dev nfet_01v8_lvt -w 0.42 -l 0.15 \
            -samples 2 -seed $seed -jobs $jobs -dir $work] status output errors
        if {$status != 0} {
            error $errors
        }
        dict set files $name [file join $work lib nfet_01v8_lvt_w0.42_l0.15_tt_27C_0.6V.csv]
    }
    set first [asaki::lib::library [dict get $files first]]
    set other [asaki::lib::library [dict get $files other]]
    list [expr {[tests::contents [dict get $files first]] eq [tests::contents [dict get $files second]]}] \
        [expr {[dict get [lindex [dict get $first rows] 0] delvto] != [dict get [lindex [dict get $other rows] 0] delvto]}]
} -result {1 1}

test lib-killed {a run ended while its samples run leaves no library} -body {
    set work [file join $tests::lib::folder killed]
    set channel [open |[list setsid {*}[tests::asaki_command] lib build -dev nfet_01v8_lvt -w 0.42 -l 0.15 \
        -samples 6 -seed 3 -jobs 1 -dir $work 2>@1] r]
    set process [pid $channel]
    while {[gets $channel line] >= 0 && ![string match "*1 of 7 runs*" $line]} {}
    exec kill -TERM -- -$process
    catch {close $channel}
    list [file exists [file join $work runs]] [glob -nocomplain -directory [file join $work lib] *]
} -result {1 {}}

# bad input

foreach {name arguments pattern} {
    device {-dev nokit -w 0.42 -l 0.15} {asaki: lib build: unknown device 'nokit'*}
    narrow {-dev nfet_01v8_lvt -w 0.41 -l 0.15} {asaki: lib build: the kit has no model of nfet_01v8_lvt at W 0.41 L 0.15 um*}
    short {-dev pfet_01v8_lvt -w 0.42 -l 0.34} {asaki: lib build: the kit has no model of pfet_01v8_lvt at W 0.42 L 0.34 um*}
    corner {-dev nfet_01v8_lvt -w 0.42 -l 0.15 -corner xx} {asaki: lib build: unknown corner 'xx'*}
    samples {-dev nfet_01v8_lvt -w 0.42 -l 0.15 -samples 1} {asaki: lib build: -samples must lie between 2 and *}
    number {-dev nfet_01v8_lvt -w 0.4x2 -l 0.15} {asaki: lib build: -w takes a number, not '0.4x2'}
    option {-dev nfet_01v8_lvt -w 0.42 -l 0.15 -width 3} {asaki: lib build: unknown option '-width'*}
    value {-dev nfet_01v8_lvt -w 0.42 -l} {asaki: lib build: option '-l' needs a value}
    missing {-w 0.42 -l 0.15} {asaki: lib build: option -dev must be given}
    jobs {-dev nfet_01v8_lvt -w 0.42 -l 0.15 -jobs 0} {asaki: lib build: -jobs must lie between 1 and *}
    grid {-dev nfet_01v8_lvt -w 0.42 -l 0.15 -vdd 0.6025} {asaki: lib build: -vdd must be a whole number of 0.005 V steps, not 0.6025}
} {
    test lib-refused-$name "bad input ($name) gives one error line, a non-zero exit and an unchanged work folder" -body {
        lassign [tests::lib::refused $name [list {*}[tests::asaki_command] lib build] $arguments] status count unchanged line
        list $status $count $unchanged [string match $pattern $line]
    } -result {1 1 1 1}
}

test lib-refused-jobs-bound {more jobs than twice the cores are refused before the work folder is touched} -body {
    set cores [asaki::options::cores]
    lassign [tests::lib::refused jobs_bound [list {*}[tests::asaki_command] lib build] \
        [list -dev nfet_01v8_lvt -w 0.42 -l 0.15 -jobs [expr {2 * $cores + 1}]]] status count unchanged line
    list $status $count $unchanged [expr {$line eq "asaki: lib build: -jobs takes at most [expr {2 * $cores}], twice the $cores cores, not [expr {2 * $cores + 1}]"}]
} -result {1 1 1 1}

test lib-refused-empty {an option given as the empty string says what it takes} -body {
    lassign [tests::lib::refused empty [list {*}[tests::asaki_command] lib build] {-dev {} -w 0.42 -l 0.15}] status count unchanged line
    list $status $count $unchanged $line
} -result {1 1 1 {asaki: lib build: -dev takes a device of the kit, not an empty string}}

test lib-refused-dir-file {a -dir that is a file, or lies below one, is refused as no folder, and the file is left as it was} -body {
    set path [file join $tests::lib::folder dir_file]
    fileutil::writeFile $path "text\n"
    set found {}
    foreach dir [list $path [file join $path below]] {
        lassign [tests::lib::asaki dir_file {*}[tests::asaki_command] lib build -dev nfet_01v8_lvt -w 0.42 -l 0.15 \
            -dir $dir] status output errors
        lappend found $status [expr {[string trim $errors] eq "asaki: lib build: -dir $dir is no folder: $path is a file"}]
    }
    lappend found [tests::contents $path]
} -result {1 1 1 1 text}

test lib-work-folder-prefix {a work folder whose runs cannot be made fails with the command's prefix} -body {
    set work [file join $tests::lib::folder runs_file]
    file mkdir $work
    fileutil::writeFile [file join $work runs] "text\n"
    lassign [tests::lib::asaki runs_file {*}[tests::asaki_command] lib build -dev nfet_01v8_lvt -w 0.42 -l 0.15 \
        -samples 2 -dir $work] status output errors
    set lines [split [string trim $errors] \n]
    list $status [llength $lines] [string match "asaki: lib build: *" [lindex $lines 0]]
} -result {1 1 1}

test lib-refused-kit {a build without PDK_ROOT gives one error line and leaves the work folder} -body {
    lassign [tests::lib::refused kit [list env -u PDK_ROOT {*}[tests::asaki_command] lib build] \
        {-dev nfet_01v8_lvt -w 0.42 -l 0.15}] status count unchanged line
    list $status $count $unchanged $line
} -result {1 1 1 {asaki: lib build: PDK_ROOT is not set}}

# libraries handed to a later command

# a copy of the n-channel library with EDIT applied to its lines, which end with an
# empty one where the file ends with a whole line; with SUM the
# checksum is taken again, as a writer with a fault of its own would leave it
proc tests::lib::damaged {name edit {sum 1} {source nmos}} {
    variable folder
    variable libraries
    set path [file join $folder $name [file tail [dict get $libraries $source]]]
    file mkdir [file dirname $path]
    set lines [apply [list lines $edit] [split [contents [dict get $libraries $source]] \n]]
    if {$sum} {
        set body [lsearch -all -inline -not -glob $lines "# checksum:*"]
        if {[lindex $body end] eq ""} {
            set body [lrange $body 0 end-1]
        }
        set index [lsearch -glob $lines "# checksum:*"]
        set lines [lreplace $lines $index $index "# checksum: [asaki::lib::checksum [join $body \n]]"]
    }
    set channel [open $path w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    return $path
}

# a library whose first ELEVEN samples are marked rejected, one of them 14 % off
proc tests::lib::failing {name} {
    damaged $name {
        set result {}
        foreach line $lines {
            if {[regexp {^([0-9]+),} $line -> sample] && $sample <= 11} {
                set fields [csv::split $line]
                lset fields end 0
                if {$sample == 3} {
                    lset fields [lsearch [asaki::lib::columns] max_error] 0.14
                }
                set line [csv::join $fields]
            }
            lappend result [regsub {^# accepted: 200} [regsub {^# rejected: 0} $line {# rejected: 11}] {# accepted: 189}]
        }
        lappend result {}
    }
}

foreach {name edit pattern} {
    truncated {lrange $lines 0 end-40} {asaki: lib show: library * does not end with a whole line}
    rows-missing {list {*}[lrange $lines 0 end-40] {}} {asaki: lib show: library * holds * of its 200 samples}
    garbled {list {*}[lreplace $lines 30 30 [string map {e- x-} [lindex $lines 30]]] {}} {asaki: lib show: library *, line 31: * is '*x-*'}
    header {list {*}[lsearch -all -inline -not -glob $lines "# seed:*"] {}} {asaki: lib show: library * has no header line 'seed'}
    columns {list {*}[lmap line $lines {regsub {^sample,seed,} $line {sample,seeds,}}] {}} {asaki: lib show: library *: the columns are not *}
    count {list {*}[lmap line $lines {regsub {^# accepted: } $line {# accepted: 1}}] {}} {asaki: lib show: library *: * rows are accepted, the header says *}
    sum {list {*}[lmap line $lines {regsub {^# rejected: 0} $line {# rejected: 7}}] {}} {asaki: lib show: library *: 200 accepted and 7 rejected are not its 200 samples}
    seed {list {*}[lmap line $lines {regsub {^# seed: 11} $line {# seed: 12}}] {}} {asaki: lib show: library *: sample 1 was not drawn with seed 12}
    type {list {*}[lmap line $lines {regsub {^# type: nmos} $line {# type: pmos}}] {}} {asaki: lib show: library *: nfet_01v8_lvt is nmos in the kit, not pmos}
    width {list {*}[lmap line $lines {regsub {^# w: 0.42} $line {# w: 0.84}}] {}} {asaki: lib show: library * holds the library nfet_01v8_lvt_w0.84_l0.15_tt_27C_0.6V.csv}
} {
    test lib-read-$name "a library that is $name fails with one error line when handed to a later command" -body {
        set path [tests::lib::damaged $name $edit]
        lassign [tests::lib::asaki read-$name {*}[tests::asaki_command] lib show $path] status output errors
        set lines [split [string trim $errors] \n]
        list $status [llength $lines] [string match $pattern [lindex $lines 0]]
    } -result {1 1 1}
}

# rows changed after the write, with the checksum left as written
foreach {name edit} {
    delvto {list {*}[lmap line $lines {expr {[regexp {^1,} $line] ? [join [lreplace [split $line ,] 2 2 [expr {10 * [lindex [split $line ,] 2]}]] ,] : $line}}] {}}
    width {list {*}[lmap line $lines {regsub {^# w: 0.42} $line {# w: 0.84}}] {}}
} {
    test lib-read-edited-$name "a library whose $name was changed after it was written fails when read" -body {
        asaki::lib::library [tests::lib::damaged edited-$name $edit 0]
    } -returnCodes error -match glob -result {library * was changed after it was written: its checksum does not match its lines}
}

test lib-read-other-kit {a library of other kit model files is refused by the commands, and lib show says so} -body {
    set path [tests::lib::damaged other-kit {list {*}[lmap line $lines {regsub {^# kit_checksum: .*} $line {# kit_checksum: 0000000000000000}}] {}}]
    set refused [catch {asaki::lib::library $path} problem]
    lassign [tests::lib::asaki other-kit {*}[tests::asaki_command] lib show $path] status output errors
    list $refused [string match {library * was built on other kit model files (checksum 0000000000000000, *): build it again} $problem] \
        $status [string match {*note: library * was built on other kit model files*} $output]
} -result {1 1 0 1}

test lib-read-other-method {a library fitted by another version of the fit is refused} -body {
    asaki::lib::library [tests::lib::damaged other-method {list {*}[lmap line $lines {regsub {^# method: .*} $line {# method: 0000000000000000}}] {}}]
} -returnCodes error -match glob -result {library * was fitted by another version of the fit (0000000000000000, this one is *): build it again}

test lib-kit-checksum-files {the kit checksum covers the model library, the FET models and the mismatch parameters of both sections} -body {
    set files [concat [asaki::kit::section_files [asaki::spice::library] tt] [asaki::kit::section_files [asaki::spice::library] tt_mm]]
    lmap pattern {*/sky130.lib.spice */models_fet.spice */parameters_fet_tt.spice *mismatch*} {
        expr {[lsearch -glob $files $pattern] >= 0}
    }
} -result {1 1 1 1}

test lib-kit-checksum-path {the kit checksum is the same for the kit named through a symbolic link or a path with a dot} -body {
    set link [file join $tests::lib::folder kit_link]
    file delete -force $link
    file link -symbolic $link $::env(PDK_ROOT)
    set sums [lmap root [list $::env(PDK_ROOT) $link $::env(PDK_ROOT)/.] {
        exec env PDK_ROOT=$root [info nameofexecutable] << {
            lappend auto_path tcl
            package require asaki
            puts [asaki::kit::checksum tt]
        }
    }]
    list [llength $sums] [llength [lsort -unique $sums]]
} -result {3 1} -cleanup {
    file delete -force [file join $tests::lib::folder kit_link]
}

test lib-read-old-format {a library in the format of an earlier version says to build it again} -body {
    asaki::lib::library [tests::lib::damaged old-format {list {*}[lmap line $lines {regsub {^# format: .*} $line {# format: asaki-library 1}}] {}}]
} -returnCodes error -match glob -result {library * is in the format 'asaki-library 1', not 'asaki-library 2': build it again}

test lib-kit-checksum-section {a section the model library lacks fails} -body {
    asaki::kit::section_files [asaki::spice::library] nokit
} -returnCodes error -match glob -result {the kit's model library * has no section nokit}

test lib-read-none {a library that is not there fails} -body {
    asaki::lib::library [file join $tests::lib::folder none.csv]
} -returnCodes error -match glob -result {no library *none.csv}

test lib-read-failed {a library whose rejected samples exceed the limit is refused by the reader} -body {
    asaki::lib::library [tests::lib::failing read-failed]
} -returnCodes error -match glob -result {library * failed its fit's limits: 11 of 200 samples fail the fit's limits, more than 10}

test lib-show-failed {lib show lists a library that failed its limits and says so, with its figures over every sample} -body {
    lassign [tests::lib::asaki show-failed {*}[tests::asaki_command] lib show [tests::lib::failing show-failed]] status output errors
    list $status [regexp {samples +200, seed 11, 189 accepted, 11 rejected \(at most 10\): the library fails its limits} $output] \
        [regexp {max error +median [0-9.]+ %, largest 14.0 % \(limit 10 %\)} $output]
} -result {0 1 1}

test lib-read-nominal-failed {a library whose nominal fit fails its limits is refused by the reader and taken with FAILED} -body {
    set path [tests::lib::damaged nominal-failed {list {*}[lmap line $lines {regsub {ioff_error -?[0-9.e-]+} $line {ioff_error -0.249}}] {}}]
    list [catch {asaki::lib::library $path} problem] $problem [dict get [asaki::lib::library $path 1] header accepted]
} -match glob -result {1 {library * failed its fit's limits: the nominal device's fit is * off at its worst point and -24.9 % off in its off current} 200}

test lib-show {a committed library is read back with its counts} -body {
    set summary [asaki lib show [dict get $tests::lib::libraries nmos]]
    list [dict get $summary samples] [expr {[dict get $summary accepted] + [llength [dict get $summary rejected]]}]
} -output {*} -match glob -result {200 200}

# the threshold shift per volt of an explicit delvto on the nominal device, in ngspice
proc tests::lib::ratio {type device w l} {
    variable folder
    variable ratios
    if {[info exists ratios($type)]} {
        return $ratios($type)
    }
    set sign [expr {$type eq "pmos" ? -1 : 1}]
    set current [expr {1e-8 * $w / $l}]
    set lines [list "* $device threshold against an explicit delvto" [asaki::spice::header tt 27 0.6] \
        "Xdevice d g 0 0 sky130_fd_pr__$device w=$w l=$l" "Vg g 0 0" "Vd d 0 [expr {$sign * 0.05}]" ".control"]
    foreach {name shift} {low -0.05 high 0.05} {
        lappend lines "alter @m.xdevice.msky130_fd_pr__$device\[delvto\] = $shift" \
            "dc vg 0 [expr {$sign * 0.6}] [expr {$sign * 0.001}]" \
            "meas dc vt_$name when i(vd)=[expr {-$sign * $current}]"
    }
    lappend lines ".endc" ".end"
    set log [asaki::spice::run [file join $folder ratio_$device] [join $lines \n]]
    set ratios($type) [expr {$sign * ([asaki::spice::value $log vt_high] - [asaki::spice::value $log vt_low]) / 0.1}]
    return $ratios($type)
}

test lib-fixture-shift-ratio {the fitted shifts of each committed library follow delvto with the ratio that an explicit delvto gives in ngspice} -body {
    set result {}
    foreach {type device w l} {nmos nfet_01v8_lvt 0.42 0.15 pmos pfet_01v8_lvt 0.42 0.35} {
        set ratio [tests::lib::ratio $type $device $w $l]
        set library [asaki::lib::library [dict get $tests::lib::libraries $type] 1]
        set base [dict get $library header nominal delvto]
        set xs {}
        set ys {}
        foreach row [dict get $library rows] {
            if {[dict get $row accepted]} {
                lappend xs [expr {[dict get $row delvto] - $base}]
                lappend ys [dict get $row shift]
            }
        }
        set slope [lindex [math::statistics::linear-model $xs $ys] 1]
        puts [format "%s: ngspice ratio %+.4f, library slope %+.4f" $device $ratio $slope]
        lappend result [expr {abs($slope / $ratio - 1) <= 0.02}]
    }
    set result
} -result {1 1}

foreach {type device w l} {nmos nfet_01v8_lvt 0.42 0.15 pmos pfet_01v8_lvt 0.42 0.35} {
    test lib-fixture-shift-measured-$type "every accepted sample of the committed $type library lies within 2 mV of the shift its delvto gives in ngspice" -body {
        set ratio [tests::lib::ratio $type $device $w $l]
        set library [asaki::lib::library [dict get $tests::lib::libraries $type] 1]
        set base [dict get $library header nominal delvto]
        set far {}
        set worst 0
        foreach row [dict get $library rows] {
            if {[dict get $row accepted]} {
                set offset [expr {[dict get $row shift] - $ratio * ([dict get $row delvto] - $base)}]
                set worst [expr {max($worst, abs($offset))}]
                if {abs($offset) > 0.002} {
                    lappend far [dict get $row sample]
                }
            }
        }
        puts [format "%s library: largest offset from %+.4f x delvto %.2f mV" $type $ratio [expr {1e3 * $worst}]]
        set far
    } -result {}
}
