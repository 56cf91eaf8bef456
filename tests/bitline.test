source tests/common.tcl
source tcl/bitline.tcl

namespace eval tests::bitline {
    namespace path ::tests
    variable folder [file normalize build/tests/bitline]
    file delete -force $folder
    file mkdir $folder
}

proc tests::bitline::run {name text} {
    variable folder
    asaki::spice::run [file join $folder $name] $text
}

# one extraction and bench run of its own, shared by the tests that compare with it
proc tests::bitline::fresh {} {
    variable folder
    variable fresh
    if {![info exists fresh]} {
        set output [file join $folder fresh.bitline]
        lassign [call $folder fresh [info nameofexecutable] benches/bitline.tcl \
            -extract [file join $folder extract] -dir [file join $folder run] -output $output] status printed errors
        if {$status != 0} {
            error "benches/bitline.tcl exited $status: $errors"
        }
        set fresh [asaki::bitline::read $output]
    }
    return $fresh
}

# a SPICE value with its scale letter
proc tests::bitline::si {text} {
    set scales {a 1e-18 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)(meg|[afpnumk])?$} $text -> value scale]} {
        error "'$text' is no SPICE value"
    }
    if {$scale eq ""} {
        return [expr {double($value)}]
    }
    return [expr {$value * [dict get $scales [string tolower $scale]]}]
}

# the kit's model of DEVICE at W and L in um, and one parameter of it. At tt the kit's
# junction and oxide factors divide nominal by nominal, which the test checks, so a value
# written as a number times or over that factor is the number.
proc tests::bitline::kit_model {device w l} {
    set path [file join [file dirname [asaki::spice::library]] continuous models_fet.spice]
    set text [contents $path]
    if {![regexp -indices -line "^\\.subckt\\s+sky130_fd_pr__${device}\\s" $text span]} {
        error "no sky130_fd_pr__$device in $path"
    }
    set block [string range $text [lindex $span 0] [string first .ends $text [lindex $span 0]]]
    set starts [lmap pair [regexp -all -inline -indices -line {^\.model\s} $block] {lindex $pair 0}]
    lappend starts [string length $block]
    for {set index 0} {$index < [llength $starts] - 1} {incr index} {
        set model [string range $block [lindex $starts $index] [expr {[lindex $starts $index+1] - 1}]]
        foreach key {lmin lmax wmin wmax} {
            set $key [kit_parameter $model $key]
        }
        if {$l * 1e-6 >= $lmin && $l * 1e-6 < $lmax && $w * 1e-6 >= $wmin && $w * 1e-6 < $wmax} {
            return $model
        }
    }
    error "no model of $device at W $w L $l um"
}

proc tests::bitline::kit_parameter {model name} {
    if {![regexp -nocase "\\m$name\\s*=\\s*(\\{\[^\}\]*\\}|\\S+)" $model -> value]} {
        error "the model has no $name"
    }
    set number {[-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?}
    if {[regexp "^$number\$" $value]} {
        return [expr {double($value)}]
    }
    if {[regexp "^\\{($number)(?:\\*sw_func_nsd_pw_cj|/sw_func_tox_lv_ratio)\\}\$" $value -> value]} {
        return [expr {double($value)}]
    }
    error "$name is '$value', which the hand calculation does not evaluate"
}

proc tests::bitline::nominal_at_tt {} {
    set folder [file join [file dirname [asaki::spice::library]] continuous]
    set parameters [contents [file join $folder parameters_fet_tt.spice]]
    set global [contents [file join $folder models_global.spice]]
    foreach {text pattern} [list \
            $parameters {sw_nsd_pw_cj = \{0\.00135\+corner_factor\*0\.0\}} \
            $global {sw_func_nsd_pw_cj = \{sw_nsd_pw_cj/1\.35E-03\}} \
            $parameters {sw_tox_lv_corner = \{4\.148e-09\+corner_factor\*0\.0\}} \
            $global {sw_tox_lv_nom = 4\.148E-09} \
            $global {sw_tox_lv_mc = 0\M}] {
        if {![regexp $pattern $text]} {
            error "the kit's tt factors are not nominal: no '$pattern'"
        }
    }
}

# capacitance at BL from the extracted netlist, in fF: every capacitor on BL, the
# pass gate's drain junction (BSIM4 with permod 1, so the sidewall leaves out the gate
# edge, which has its own coefficient) and its gate overlap with the word line low (capmod 2)
proc tests::bitline::hand {netlist temp vdd} {
    set text [contents $netlist]
    set wiring 0.0
    set count 0
    foreach {line first second value} [regexp -all -inline -line {^C\S*\s+(\S+)\s+(\S+)\s+(\S+).*$} $text] {
        if {$first eq "BL" || $second eq "BL"} {
            set wiring [expr {$wiring + [si $value]}]
            incr count
        }
    }
    if {$count == 0} {
        error "no capacitor on BL in $netlist"
    }

    set devices [regexp -all -inline -line {^X\S*\s+(\S+)\s+\S+\s+(\S+)\s+\S+\s+sky130_fd_pr__(\S+)\s+(.*)$} $text]
    set found {}
    foreach {line drain source device parameters} $devices {
        if {$drain eq "BL" || $source eq "BL"} {
            lappend found [list $drain $device $parameters]
        }
    }
    if {[llength $found] != 1} {
        error "[llength $found] devices on BL in $netlist, not one"
    }
    lassign [lindex $found 0] drain device parameters
    set side [expr {$drain eq "BL" ? "d" : "s"}]
    foreach {pair name value} [regexp -all -inline {(\w+)=(\S+)} $parameters] {
        set size($name) [si $value]
    }
    set area [expr {$size(a$side) * 1e-12}]
    set perimeter [expr {$size(p$side) * 1e-6}]

    nominal_at_tt
    set model [kit_model $device $size(w) $size(l)]
    foreach name {permod capmod tnom dwc cjs mjs pbs cjsws mjsws pbsws cjswgs mjswgs pbswgs
            tcj tcjsw tcjswg tpb tpbsw tpbswg cgdo cf cgdl ckappas} {
        set $name [kit_parameter $model $name]
    }
    if {$permod != 1 || $capmod != 2} {
        error "the hand calculation takes permod 1 and capmod 2, the kit has $permod and $capmod"
    }
    foreach name {dwj cjd cjswd cjswgd ckappad} {
        if {![catch {kit_parameter $model $name}]} {
            error "the model sets $name, which the hand calculation takes from its source-side default"
        }
    }

    # junction at vdd reverse bias, temperature as in BSIM4's tempmod 0
    set change [expr {$temp - $tnom}]
    set width [expr {$size(w) * 1e-6 - 2 * $dwc}]
    set bottom [expr {$cjs * (1 + $tcj * $change) * $area * (1 + $vdd / ($pbs - $tpb * $change)) ** -$mjs}]
    set sidewall [expr {$cjsws * (1 + $tcjsw * $change) * ($perimeter - $width) \
        * (1 + $vdd / ($pbsws - $tpbsw * $change)) ** -$mjsws}]
    set gate_edge [expr {$cjswgs * (1 + $tcjswg * $change) * $width \
        * (1 + $vdd / ($pbswgs - $tpbswg * $change)) ** -$mjswgs}]

    # overlap at vgd = -vdd: the constant part with the outer fringe, and the lightly
    # doped part at its slope there
    set vgd [expr {-$vdd}]
    set shifted [expr {$vgd + 0.02}]
    set smooth [expr {sqrt($shifted ** 2 + 0.08)}]
    set overlap_voltage [expr {0.5 * ($shifted - $smooth)}]
    set depletion [expr {sqrt(1 - 4 * $overlap_voltage / $ckappas)}]
    set light [expr {$cgdl * $width * (1 - (1 - 1 / $depletion) * (0.5 - 0.5 * $shifted / $smooth))}]
    set overlap [expr {($cgdo + $cf) * $width + $light}]

    set junction [expr {$bottom + $sidewall + $gate_edge}]
    dict create wiring [expr {1e15 * $wiring}] bottom [expr {1e15 * $bottom}] sidewall [expr {1e15 * $sidewall}] \
        gate_edge [expr {1e15 * $gate_edge}] junction [expr {1e15 * $junction}] overlap [expr {1e15 * $overlap}] \
        total [expr {1e15 * ($wiring + $junction + $overlap)}]
}

# extraction
test bitline-extract-no-gds {the extraction script exits 1 and names the layout when the GDS is missing} -body {
    set folder $tests::bitline::folder
    lassign [tests::call $folder extract_no_gds env ASAKI_GDS=tests/cases/absent.gds ASAKI_OUT=[file join $folder no_gds] \
        magic -dnull -noconsole -rcfile [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc] \
        layout/extract.tcl < /dev/null] status printed
    list $status [regexp -line {^extract: cannot read \S+absent\.gds} $printed] [file exists [file join $folder no_gds asaki_sram6t.spice]]
} -result {1 1 0}

test bitline-bench-no-netlist {benches/bitline.tcl fails on a netlist that is not there and writes no file} -body {
    set folder $tests::bitline::folder
    set output [file join $folder no_netlist.bitline]
    lassign [tests::call $folder bench_no_netlist [info nameofexecutable] benches/bitline.tcl \
        -netlist tests/cases/absent.spice -dir [file join $folder no_netlist] -output $output] status printed errors
    list $status [string match "*cannot read the netlist*absent.spice*" $errors] [file exists $output]
} -result {1 1 0}

# figures
test bitline-committed-fresh {cells/asaki_sram6t.bitline is within 1 % of a fresh extraction and bench run at tt, 27 C, 0.6 V} -body {
    set committed [asaki::bitline::read cells/asaki_sram6t.bitline]
    set fresh [tests::bitline::fresh]
    set misses {}
    foreach key {corner temp vdd} {
        if {[dict get $committed $key] ne [dict get $fresh $key]} {
            lappend misses "$key [dict get $committed $key] against [dict get $fresh $key]"
        }
    }
    foreach key $asaki::bitline::figures {
        set old [dict get $committed $key]
        set new [dict get $fresh $key]
        puts [format "%s: committed %.4f fF, fresh %.4f fF" $key $old $new]
        if {abs($old - $new) > 0.01 * $new} {
            lappend misses [format "%s %.4f against %.4f" $key $old $new]
        }
    }
    expr {[llength $misses] ? $misses : "within"}
} -result within

test bitline-methods {in each state the ac and charge figures of the fresh run agree within 5 %} -body {
    set fresh [tests::bitline::fresh]
    set result {}
    foreach state {q0 q1} {
        set ac [dict get $fresh bitline_ac_${state}_ff]
        set charge [dict get $fresh bitline_charge_${state}_ff]
        puts [format "%s: ac %.4f fF, charge %.4f fF, %+.2f %%" $state $ac $charge [expr {100 * ($charge / $ac - 1)}]]
        lappend result $state [expr {abs($charge - $ac) <= 0.05 * $ac ? "within" : "$ac against $charge"}]
    }
    return $result
} -result {q0 within q1 within}

# The hand calculation adds every extracted capacitor on BL, the pass gate's drain junction
# from the kit's per-area, sidewall and gate-edge coefficients at vdd reverse bias, and its
# drain overlap with the word line at 0 V. It leaves out the intrinsic drain charge of the
# off channel, which moves with Q and so shows as the gap between the two states, 0.0045 fF
# (0.23 %). 1 % (0.02 fF) allows four times that and fails a calculation or an extraction
# without any one capacitor on BL (the smallest, to Q, is 0.033 fF) or junction term.
test bitline-hand {the ac figures lie within 1 % of a hand calculation from the extracted netlist and the kit's junction and overlap coefficients} -body {
    set fresh [tests::bitline::fresh]
    set netlist [dict get $fresh netlist]
    set hand [tests::bitline::hand $netlist [dict get $fresh temp] [dict get $fresh vdd]]
    puts [format "hand calculation from %s: wiring %.4f fF, junction %.4f fF (bottom %.4f, sidewall %.4f, gate edge %.4f), overlap %.4f fF, total %.4f fF" \
        $netlist [dict get $hand wiring] [dict get $hand junction] [dict get $hand bottom] [dict get $hand sidewall] \
        [dict get $hand gate_edge] [dict get $hand overlap] [dict get $hand total]]
    set result {}
    foreach state {q0 q1} {
        set ac [dict get $fresh bitline_ac_${state}_ff]
        set total [dict get $hand total]
        puts [format "%s: ac %.4f fF, hand %.4f fF, %+.2f %%" $state $ac $total [expr {100 * ($ac / $total - 1)}]]
        lappend result $state [expr {abs($ac - $total) <= 0.01 * $total ? "within" : "$ac against $total"}]
    }
    return $result
} -result {q0 within q1 within}

# a state that cannot hold, on the schematic cell
proc tests::bitline::pinned {bench node} {
    variable folder
    set name ${bench}_pinned_$node
    set text [deck_at "$bench bench with $node pinned to ground" tt 27 0.6 [cell] \
        [string map [list %node% $node] [contents tests/cases/storage_pinned.sp]] [include benches/$bench.sp]]
    catch {run $name $text}
    set log [asaki::spice::read_log [file join $folder $name]]
    set word [expr {$node eq "q" ? "high" : "low"}]
    set figure [dict get {bitline bitline_ff iread read_current_ua} $bench]
    list [expr {[regexp -line "^$bench: the cell did not hold Q $word\$" $log] ? "not held" : "no message"}] \
        [expr {[catch {asaki::spice::value $log $figure}] ? "no figure" : "a figure"}]
}

test bitline-pinned-q {with q pinned to ground the bit-line bench reports that Q did not hold high and gives no figure} -body {
    tests::bitline::pinned bitline q
} -result {{not held} {no figure}}

test bitline-pinned-qb {with qb pinned to ground the bit-line bench reports that Q did not hold low and gives no figure} -body {
    tests::bitline::pinned bitline qb
} -result {{not held} {no figure}}

# reader
test bitline-read-committed {the reader returns every key of the committed file} -body {
    lsort [dict keys [asaki::bitline::read cells/asaki_sram6t.bitline]]
} -result [lsort {bitline_ff bitline_ac_q0_ff bitline_ac_q1_ff bitline_charge_q0_ff bitline_charge_q1_ff corner temp vdd netlist}]

test bitline-read-missing-file {the reader fails on a file that is not there} -body {
    asaki::bitline::read tests/cases/absent.bitline
} -returnCodes error -result {no bit-line file tests/cases/absent.bitline}

test bitline-read-missing-key {the reader fails on a file without bitline_charge_q1_ff} -body {
    asaki::bitline::read tests/cases/bitline_missing_key.bitline
} -returnCodes error -result {bit-line file tests/cases/bitline_missing_key.bitline has no bitline_charge_q1_ff}

test bitline-read-garbled {the reader fails on a figure that is no number} -body {
    asaki::bitline::read tests/cases/bitline_garbled.bitline
} -returnCodes error -result {bit-line file tests/cases/bitline_garbled.bitline: bitline_ac_q0_ff is '1.95x71', no number}

test bitline-read-negative {the reader fails on a negative figure} -body {
    asaki::bitline::read tests/cases/bitline_negative.bitline
} -returnCodes error -result {bit-line file tests/cases/bitline_negative.bitline: bitline_charge_q0_ff is -1.960134e+00, not positive}

test bitline-read-unknown-line {the reader fails on a line it does not know} -body {
    asaki::bitline::read tests/cases/bitline_unknown_line.bitline
} -returnCodes error -result {bit-line file tests/cases/bitline_unknown_line.bitline, line 7: unknown line 'bitline_wire_ff 20'}

# estimate against the drawn sets

# the drawn size sets, the shipped cell first, each as {name cell sizes}
proc tests::bitline::drawn {} {
    set sets [list {shipped asaki_sram6t layout/sizes.tcl}]
    foreach path [lsort [glob layout/sets/*.tcl]] {
        set name [file rootname [file tail $path]]
        lappend sets [list $name asaki_sram6t_$name $path]
    }
    return $sets
}

# Each drawn set's figure measured in a column of its built arrays, read from FOLDER. A set
# without its file, or with one measured on another set or another drawing of
# the floorplan, fails.
proc tests::bitline::measured {folder} {
    set result [dict create]
    foreach set [drawn] {
        lassign $set name cell path
        set file [file join $folder $name.bitline]
        set values [asaki::bitline::read $file array]
        if {[dict get $values cell] ne $cell || [dict get $values sizes] ne $path} {
            error "bit-line file $file holds [dict get $values cell] of [dict get $values sizes], not $cell of $path"
        }
        source $path
        if {[dict get $values floorplan] ne [asaki::bitline::floorplan sizes]} {
            error "bit-line file $file was measured on another drawing of $path: run make bitline-sets"
        }
        array unset sizes
        dict set result $name $values
    }
    return $result
}

# the estimate of a measured set at the conditions of its measurement
proc tests::bitline::estimated {values} {
    source [dict get $values sizes]
    asaki::bitline::estimate sizes [dict get $values temp] [dict get $values vdd] [dict get $values corner]
}

proc tests::bitline::estimate_of {path args} {
    source $path
    asaki::bitline::estimate sizes {*}$args
}

# The measurement is BL0 of a column of two 2x2 arrays less BL0 of one, over two
# cells. Doubling the wire, the bottom or gate-edge junction or the overlap puts
# the estimate outside 10 % at some set, and so does halving the wire or the
# overlap. Halving one junction term stays inside; bitline-estimate-device
# catches it.
test bitline-estimate-sets {the estimate of every drawn set lies within 10 % of the measurement of one cell inside a column, tests/cases/bitline/} -body {
    set result {}
    dict for {name values} [tests::bitline::measured tests/cases/bitline] {
        set estimate [tests::bitline::estimated $values]
        set measured [dict get $values bitline_ff]
        set compared [asaki::bitline::compare [dict get $estimate total] $measured]
        puts [format "%-8s measured %.4f fF, estimate %.4f fF (wire %.4f, junction %.4f, overlap %.4f), %+.1f %%" $name \
            $measured [dict get $estimate total] [dict get $estimate wire] [dict get $estimate junction] \
            [dict get $estimate overlap] [expr {100 * [dict get $compared error]}]]
        if {![dict get $compared within]} {
            lappend result $name
        }
    }
    return $result
} -output * -match glob -result {}

# the wire alone against the capacitors that the extraction puts on BL0, column less array
test bitline-estimate-wire {the estimate's wire of every drawn set lies within 10 % of the extracted capacitors on BL0 of one cell inside a column} -body {
    set result {}
    dict for {name values} [tests::bitline::measured tests/cases/bitline] {
        set wire [dict get [tests::bitline::estimated $values] wire]
        set compared [asaki::bitline::compare $wire [dict get $values wire_ff]]
        puts [format "%-8s extracted wire %.4f fF, estimate %.4f fF, %+.1f %%" $name [dict get $values wire_ff] $wire \
            [expr {100 * [dict get $compared error]}]]
        if {![dict get $compared within]} {
            lappend result $name
        }
    }
    return $result
} -output * -match glob -result {}

# The pass gate against the measurement less the extracted wire. The estimate
# leaves out the intrinsic charge of the off pass gate, 2.9 % of this part for
# the long set's 4/6 um device, so 5 % is allowed; halving the bottom or the
# gate-edge junction fails it, a change of the drain's sidewall (0.009 fF) does not.
test bitline-estimate-device {the estimate's junction and overlap of every drawn set lie within 5 % of the measurement less the extracted wire} -body {
    set result {}
    dict for {name values} [tests::bitline::measured tests/cases/bitline] {
        set estimate [tests::bitline::estimated $values]
        set device [expr {[dict get $estimate junction] + [dict get $estimate overlap]}]
        set measured [expr {[dict get $values bitline_ff] - [dict get $values wire_ff]}]
        set compared [asaki::bitline::compare $device $measured 0.05]
        puts [format "%-8s measured less wire %.4f fF, junction and overlap %.4f fF, %+.1f %%" $name $measured $device \
            [expr {100 * [dict get $compared error]}]]
        if {![dict get $compared within]} {
            lappend result $name
        }
    }
    return $result
} -output * -match glob -result {}

# one set measured again, the smallest, against its committed file
test bitline-sets-fresh {a fresh measurement of the min set with benches/bitline.tcl -array lies within 0.1 % of tests/cases/bitline/min.bitline} -body {
    set folder $tests::bitline::folder
    set output [file join $folder fresh_min.bitline]
    lassign [tests::call $folder fresh_min [info nameofexecutable] benches/bitline.tcl -array -cell asaki_sram6t_min \
        -sizes layout/sets/min.tcl -extract [file join $folder fresh_min extract] -dir [file join $folder fresh_min run] \
        -output $output] status printed errors
    if {$status != 0} {
        error "benches/bitline.tcl exited $status: $errors"
    }
    set fresh [asaki::bitline::read $output array]
    set committed [asaki::bitline::read tests/cases/bitline/min.bitline array]
    set differ {}
    foreach key [list {*}$asaki::bitline::figures wire_ff pair_ff floorplan] {
        set old [dict get $committed $key]
        set new [dict get $fresh $key]
        if {$key eq "floorplan" ? $old ne $new : abs($old - $new) > 0.001 * $new} {
            lappend differ "$key $old against $new"
        }
    }
    expr {[llength $differ] ? $differ : "within"}
} -result within

test bitline-compare-edges {the comparison passes an estimate 9.99 % above or below the measurement and fails one 10.01 % above or below} -body {
    lmap estimate {1.0999 1.1001 0.9001 0.8999} {
        dict get [asaki::bitline::compare $estimate 1.0] within
    }
} -result {1 0 1 0}

test bitline-compare-limit {the comparison takes its limit: 0.15 fF over 1.00 fF passes at 20 % and fails at 10 %, over 2.00 fF the same way} -body {
    list [dict get [asaki::bitline::compare 1.15 1.0 0.2] within] [dict get [asaki::bitline::compare 1.15 1.0] within] \
        [dict get [asaki::bitline::compare 1.85 2.0 0.1] within] [dict get [asaki::bitline::compare 1.75 2.0 0.1] within]
} -result {1 0 1 0}

test bitline-compare-garbled {the comparison fails on a measurement that is no number or not positive} -body {
    list [catch {asaki::bitline::compare 1.0 x} first] $first [catch {asaki::bitline::compare 1.0 0} second] $second
} -result {1 {the bit-line comparison takes a positive measurement, not 'x'} 1 {the bit-line comparison takes a positive measurement, not '0'}}

# a folder of the measured files with one changed by SCRIPT, run on the file's lines
proc tests::bitline::altered {name set script} {
    variable folder
    set path [file join $folder $name]
    file delete -force $path
    file copy tests/cases/bitline $path
    set file [file join $path $set.bitline]
    set lines [split [contents $file] \n]
    set lines [apply [list lines $script] $lines]
    if {$lines eq "delete"} {
        file delete $file
    } else {
        set channel [open $file w]
        puts $channel [join $lines \n]
        close $channel
    }
    return $path
}

test bitline-sets-missing {the measured sets fail when one drawn set has no file} -body {
    tests::bitline::measured [tests::bitline::altered sets_missing min {return delete}]
} -returnCodes error -match glob -result {no bit-line file */sets_missing/min.bitline}

test bitline-sets-garbled {the measured sets fail when one file's figure is no number} -body {
    tests::bitline::measured [tests::bitline::altered sets_garbled long {lreplace $lines 1 1 "bitline_ff 3.3x"}]
} -returnCodes error -match glob -result {bit-line file */sets_garbled/long.bitline: bitline_ff is '3.3x', no number}

test bitline-sets-other-drawing {the measured sets fail when one file was measured on another drawing of the floorplan} -body {
    tests::bitline::measured [tests::bitline::altered sets_drawing usage {
        lmap line $lines {regsub {^floorplan \S+$} $line "floorplan 0123456789abcdef"}
    }]
} -returnCodes error -match glob -result {bit-line file */sets_drawing/usage.bitline was measured on another drawing of layout/sets/usage.tcl: run make bitline-sets}

test bitline-array-read-generator {the reader of an array's file fails on a first line that names another command} -body {
    asaki::bitline::read tests/cases/bitline_array_generator.bitline array
} -returnCodes error -result {bit-line file tests/cases/bitline_array_generator.bitline, line 1: not '# generated by tclsh benches/bitline.tcl -array -cell CELL -sizes SIZES'}

test bitline-array-read-cell {the reader of an array's file fails when its first line names another cell than its cell line} -body {
    asaki::bitline::read tests/cases/bitline_array_cell.bitline array
} -returnCodes error -result {bit-line file tests/cases/bitline_array_cell.bitline, line 1: not '# generated by tclsh benches/bitline.tcl -array -cell asaki_sram6t_min -sizes layout/sets/min.tcl'}

test bitline-array-read-cell-file {the reader of make bitline's file refuses an array's file} -body {
    asaki::bitline::read tests/cases/bitline/min.bitline
} -returnCodes error -result {bit-line file tests/cases/bitline/min.bitline, line 1: not '# generated by make bitline (benches/bitline.tcl)'}

# the estimate
# the shipped cell's estimate against its parts and its drain against the floorplan
proc tests::bitline::shipped_parts {} {
    source layout/sizes.tcl
    set at [geometry::place sizes]
    set estimate [asaki::bitline::estimate sizes]
    set length [expr {([dict get $at height] - [dict get $at y_pg0] - [dict get $at pg_l]) / 1000.0}]
    list [expr {abs([dict get $estimate total] - [dict get $estimate wire] - [dict get $estimate junction] - [dict get $estimate overlap]) < 1e-12}] \
        [expr {abs([dict get $estimate junction] - [dict get $estimate bottom] - [dict get $estimate sidewall] - [dict get $estimate gate_edge]) < 1e-12}] \
        [format %.4f [dict get $estimate drain_area]] [format %.4f [expr {$sizes(pg_w) * $length}]] \
        [format %.3f [dict get $estimate drain_sides]] [format %.3f [expr {2 * $length}]]
}

test bitline-estimate-parts {the shipped cell's estimate is its wire, junction and overlap, and its drain is half of the region shared with the cell above, 1.68 um by 0.14 um} -body {
    tests::bitline::shipped_parts
} -result {1 1 0.2352 0.2352 0.280 0.280}

test bitline-estimate-devices {the usage and regular sets share a floorplan and so a wire, and their pass gates' junction and overlap differ, nfet_01v8 against nfet_01v8_lvt} -body {
    set usage [tests::bitline::estimate_of layout/sets/usage.tcl]
    set regular [tests::bitline::estimate_of layout/sets/regular.tcl]
    puts [format "usage: junction %.4f fF, overlap %.4f fF; regular: junction %.4f fF, overlap %.4f fF" \
        [dict get $usage junction] [dict get $usage overlap] [dict get $regular junction] [dict get $regular overlap]]
    list [expr {abs([dict get $usage wire] - [dict get $regular wire]) < 1e-12}] \
        [expr {[dict get $regular junction] > 1.1 * [dict get $usage junction]}] \
        [expr {[dict get $regular overlap] > 1.05 * [dict get $usage overlap]}]
} -output * -match glob -result {1 1 1}

test bitline-estimate-bias {at a 0.4 V supply the junction is less reverse-biased, so larger, and the wire is the same} -body {
    set low [tests::bitline::estimate_of layout/sizes.tcl 27 0.4]
    set high [tests::bitline::estimate_of layout/sizes.tcl 27 0.6]
    list [expr {[dict get $low junction] > [dict get $high junction]}] [expr {[dict get $low wire] == [dict get $high wire]}]
} -result {1 1}

# the estimate of the usage set with one size changed
proc tests::bitline::refused {key value} {
    source layout/sets/usage.tcl
    set sizes($key) $value
    list [catch {asaki::bitline::estimate sizes} problem] $problem
}

test bitline-estimate-refused {the estimate refuses a pull-up the floorplan does not draw and a made-up device, naming the limit} -body {
    concat [tests::bitline::refused pu_w 0.5] [tests::bitline::refused nfet sky130_fd_pr__nokit]
} -result {1 {pu_w 0.5 um is outside the floorplan's limit: it draws pu_w 0.42 um only} 1 {nfet sky130_fd_pr__nokit is not drawn by this floorplan: it draws sky130_fd_pr__nfet_01v8_lvt or sky130_fd_pr__nfet_01v8}}

# Magic's rules as the tech file's lines give them, read here by their own pattern
test bitline-tech-rules {the estimate's metal2 rules are those of the nominal ngspice style of Magic's sky130A tech file} -body {
    set tech_text [tests::contents [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.tech]]
    set nominal_rules [lindex [regexp -inline {variants \(\),\(orig\),\(si\)\n# Nominal capacitances\n(.*?)\nvariants } $tech_text] 1]
    regexp -line {^\s*defaultsidewall\s+allm2\s+metal2\s+(\S+)\s+(\S+)} $nominal_rules -> side_cap side_offset
    regexp -line {^\s*defaultareacap\s+allm2\s+metal2\s+(\S+)} $nominal_rules -> area_cap
    regexp -line {^\s*defaultoverlap\s+allm2\s+metal2\s+allm1\s+metal1\s+(\S+)} $nominal_rules -> overlap_cap
    regexp -line {^\s*defaultsideoverlap\s+allm3\s+metal3\s+allm2\s+metal2\s+(\S+)} $nominal_rules -> fringe_cap
    list [expr {[asaki::bitline::rule sidewall m2] eq [list $side_cap $side_offset]}] [expr {[asaki::bitline::rule areacap m2] == $area_cap}] \
        [expr {[asaki::bitline::rule overlap m2 m1] == $overlap_cap}] [expr {[asaki::bitline::rule sideoverlap m3 m2] == $fringe_cap}]
} -result {1 1 1 1}

test bitline-tech-lambda {a tech file whose ngspice style gives capacitance per lambda is refused} -body {
    asaki::bitline::tech_file tests/cases/bitline_nokit.tech
} -returnCodes error -result {Magic's technology file tests/cases/bitline_nokit.tech does not give the ngspice style's capacitance in microns}

test bitline-tech-missing {a tech file that is not there is refused} -body {
    asaki::bitline::tech_file tests/cases/absent.tech
} -returnCodes error -result {cannot read Magic's technology file tests/cases/absent.tech}

# read current
test iread-tt {the read bench on the schematic cell at tt, 27 C, 0.6 V gives both states and the smaller as its figure} -body {
    set log [tests::bitline::run iread [tests::deck_at "read current at tt" tt 27 0.6 \
        [tests::cell] [tests::include benches/iread.sp]]]
    set zero [asaki::spice::value $log read_current_q0_ua]
    set one [asaki::spice::value $log read_current_q1_ua]
    set figure [asaki::spice::value $log read_current_ua]
    puts [format "read current at tt: Q storing 0 %.4f uA, Q storing 1 %.4f uA, figure %.4f uA" $zero $one $figure]
    list [expr {$zero > 0 && $one > 0 ? "positive" : "not positive"}] \
        [expr {abs($figure - min($zero, $one)) <= 1e-5 * $figure ? "smaller" : "$figure of $zero and $one"}]
} -result {positive smaller}

# each bit line floats on 1 nF, so the side that reads falls by C dV/dt and the other stays.
# 1 % covers the 1.3 mV fall and the printed digits and fails a factor of 2 or a swapped side
test iread-capacitor {each state's read current is within 1 % of the fall of its own bit line on 1 nF, and the other bit line falls by under 1 % of that} -body {
    set cell [tests::cell]
    set log [tests::bitline::run iread_bench [tests::deck_at "read current at tt" tt 27 0.6 \
        $cell [tests::include benches/iread.sp]]]
    set capacitor [tests::bitline::run iread_capacitor [tests::deck_at "read current by capacitors at tt" tt 27 0.6 \
        $cell [tests::include tests/cases/iread_capacitor.sp] .end]]
    set result {}
    foreach state {zero one} figure {read_current_q0_ua read_current_q1_ua} reading {bl blb} other {blb bl} {
        if {[asaki::spice::value $capacitor ${state}_state_mv] < 300} {
            error "state $state did not hold on the capacitors"
        }
        set bench [asaki::spice::value $log $figure]
        set falling [asaki::spice::value $capacitor ${state}_${reading}_ua]
        set still [asaki::spice::value $capacitor ${state}_${other}_ua]
        puts [format "state %s: bench %.4f uA, %s on 1 nF %.4f uA, %s on 1 nF %.4f uA" $state $bench $reading $falling $other $still]
        lappend result $state [expr {abs($falling - $bench) <= 0.01 * $bench && abs($still) < 0.01 * $bench ? "within" : "$bench against $falling and $still"}]
    }
    return $result
} -result {zero within one within}

test iread-pinned-q {with q pinned to ground the read bench reports that Q did not hold high and gives no figure} -body {
    tests::bitline::pinned iread q
} -result {{not held} {no figure}}

test iread-pinned-qb {with qb pinned to ground the read bench reports that Q did not hold low and gives no figure} -body {
    tests::bitline::pinned iread qb
} -result {{not held} {no figure}}
