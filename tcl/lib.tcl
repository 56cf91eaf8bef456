# asaki lib build and asaki lib show: device libraries of fitted mismatch samples

package require csv
package require fileutil
package require math::statistics

namespace eval asaki::lib {
    variable format "asaki-library 2"
    variable step 0.005
    variable drains {0.05 0.1 0.3}
    variable sources {0 0.15 0.3 0.45}
    variable floor 1e-11
    variable relative_floor 1e-3
    variable reference 1e-8
    variable region 0.01
    variable weights [dict create judged 1.0 below 0.5 off 1.0]
    variable channel_rise 2.0
    variable limits [dict create error 0.10 ioff 0.20 rejected 0.05]
    variable header_keys {format kit kit_checksum method device type w l corner vdd temp seed samples floor reference command nominal accepted rejected checksum}
    variable figures {vt shift n ioff ion_sim ioff_sim residual max_error low_error ioff_error}
}

# the version of the fit: the model and fit sources, the Tcl procedures that sweep,
# weigh, fit and judge a device, and every number they take
proc asaki::lib::method {} {
    variable floor
    variable relative_floor
    variable region
    variable weights
    variable channel_rise
    variable limits
    variable drains
    variable sources
    variable step
    variable reference
    set bodies [lmap name {deck points simulated on_off floor_of is_off channel_off weights errors accepted threshold fit guard judge} {
        code [namespace current]::$name
    }]
    checksum [list [asaki::model::method] $bodies [code asaki::spice::prepare] $floor $relative_floor $region $weights $channel_rise \
        $limits $drains $sources $step $reference]
}

# a procedure's arguments and body without its comment lines, so that a comment does
# not change the version of the fit
proc asaki::lib::code {name} {
    set lines [lmap line [split [info body $name] \n] {
        expr {[string match "#*" [string trim $line]] || [string trim $line] eq "" ? [continue] : [string trim $line]}
    }]
    list [info args $name] $lines
}

proc asaki::lib::checksum {text} {
    string range [lindex [exec sha256sum << $text] 0] 0 15
}

proc asaki::lib::columns {} {
    variable figures
    set fitted [lsearch -all -inline -not -exact [asaki::model::names] n]
    return [list sample seed delvto {*}$figures {*}$fitted accepted]
}

# the ngspice seed of one sample
proc asaki::lib::sample_seed {seed index} {
    return [expr {($seed * 100003 + $index) % 2147483646 + 1}]
}

proc asaki::lib::name {device w l corner temp vdd} {
    return [format "%s_w%g_l%g_%s_%gC_%gV" $device $w $l $corner $temp $vdd]
}

# one device on its own, swept in the n-channel frame; a p-channel device is
# driven with every voltage negated and its current negated back. With SHIFTS the
# sweep is repeated at each delvto shift from the corner's own, the Kth into iv_K.dat.
# DRAINS replaces the drain voltages below vdd
proc asaki::lib::deck {device type w l section seed temp vdd {shifts {}} {drains {}}} {
    variable step
    variable sources
    if {![llength $drains]} {
        set drains $asaki::lib::drains
    }
    set sign [expr {$type eq "pmos" ? -1 : 1}]
    set source_list [lmap value $sources {format %g [expr {$value * $sign}]}]
    set drain_list [lmap value [list {*}$drains $vdd] {format %g [expr {$value * $sign}]}]
    set lines [list "* asaki lib build: $device W $w L $l $section seed $seed" \
        ".lib [asaki::spice::library] $section"]
    if {$seed ne ""} {
        lappend lines ".option seed=$seed"
    }
    lappend lines \
        ".option gmin=1e-15" \
        ".temp $temp" \
        "Xdevice d g s 0 sky130_fd_pr__$device w=$w l=$l" \
        "Vs s 0 0" \
        "Vg g s 0" \
        "Vd d s 0" \
        ".control" \
        "set wr_singlescale" \
        "set appendwrite" \
        "option numdgt=7" \
        "print @m.xdevice.msky130_fd_pr__$device\[delvto\]"
    set files [list iv.dat]
    if {[llength $shifts]} {
        set files [lmap shift $shifts {format iv_%d.dat [incr index]}]
    }
    if {[llength $shifts]} {
        lappend lines "let base = @m.xdevice.msky130_fd_pr__$device\[delvto\]"
    }
    foreach file $files shift $shifts {
        # a corner's own delvto stays under each shift
        if {$shift ne ""} {
            lappend lines "let shifted = base + $shift" \
                "alter @m.xdevice.msky130_fd_pr__$device\[delvto\] = \$&shifted"
        }
        lappend lines \
            "foreach vs $source_list" \
            "  alter vs dc = \$vs" \
            "  foreach vd $drain_list" \
            "    alter vd dc = \$vd" \
            "    dc vg 0 [format %g [expr {$sign * $vdd}]] [format %g [expr {$sign * $step}]]" \
            "    let id = [expr {-$sign}]*i(vd)" \
            "    wrdata $file v(g) v(d) v(s) id" \
            "  end" \
            "end"
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# the swept points as vg vd vs i in the n-channel frame, checked against the grid
proc asaki::lib::points {folder type vdd {file iv.dat} {drains {}}} {
    variable step
    variable sources
    if {![llength $drains]} {
        set drains $asaki::lib::drains
    }
    set sign [expr {$type eq "pmos" ? -1.0 : 1.0}]
    set path [file join $folder $file]
    if {![file readable $path]} {
        error "ngspice wrote no sweep in $folder"
    }
    set text [fileutil::cat $path]
    set per_sweep [expr {int(round($vdd / $step)) + 1}]
    set expected [expr {$per_sweep * ([llength $drains] + 1) * [llength $sources]}]
    set points {}
    set count 0
    foreach line [split [string trim $text] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 5} {
            error "sweep line [expr {$count + 1}] of $folder is not five numbers: '$line'"
        }
        foreach field $fields {
            if {![regexp $asaki::spice::number $field]} {
                error "sweep line [expr {$count + 1}] of $folder holds '$field'"
            }
        }
        lassign $fields sweep vg vd vs current
        lappend points [expr {$sign * $vg}] [expr {$sign * $vd}] [expr {$sign * $vs}] [expr {double($current)}]
        incr count
    }
    if {$count != $expected} {
        error "the sweep in $folder has $count points, not $expected"
    }
    return $points
}

# the simulated current at one grid point
proc asaki::lib::simulated {points vg vd vs} {
    foreach {g d s i} $points {
        if {abs($g - $vg) < 1e-6 && abs($d - $vd) < 1e-6 && abs($s - $vs) < 1e-6} {
            return $i
        }
    }
    error "no swept point at vg $vg vd $vd vs $vs"
}

# the bias points of acceptance in the n-channel frame: on at Vgs = Vds = vdd, off at
# Vgs 0 and Vds vdd, both with the source at the bulk
proc asaki::lib::on_off {points vdd} {
    set on [simulated $points $vdd $vdd 0]
    set off [simulated $points 0 $vdd 0]
    if {!($on > 0) || !($off > 0)} {
        error "the swept on and off currents must be positive, not $on and $off A"
    }
    list $on $off
}

# the least current fitted by least squares: the floor, or a thousandth of the on
# current where the whole sweep lies low, in subthreshold at a low supply or temperature
proc asaki::lib::floor_of {on} {
    variable floor
    variable relative_floor
    expr {min($floor, $relative_floor * $on)}
}

proc asaki::lib::is_off {vg vd vs vdd} {
    expr {abs($vg) < 1e-6 && abs($vd - $vdd) < 1e-6 && abs($vs) < 1e-6}
}

# whether the off current is mostly channel current: it must at least double from
# Vgs 0 to 50 mV, where a channel current in subthreshold grows about 3.4 times. The
# swept off current of nfet_01v8, and of every n-channel device at -40 C, is a leakage
# of about 10 fA that barely moves with the gate, which no channel model can carry
proc asaki::lib::channel_off {points vdd} {
    variable channel_rise
    lassign [on_off $points $vdd] on off
    expr {[simulated $points 0.05 $vdd 0] >= $channel_rise * $off}
}

# the minimax weight of each point: the judged points, above REGION times the on
# current, the points between them and the floor, and the off point, which enters
# even below the floor where it is channel current
proc asaki::lib::weights {points vdd} {
    variable region
    variable weights
    lassign [on_off $points $vdd] on
    set floor [floor_of $on]
    set off [channel_off $points $vdd]
    lmap {vg vd vs current} $points {
        if {$off && [is_off $vg $vd $vs $vdd]} {
            dict get $weights off
        } elseif {$current > $region * $on} {
            dict get $weights judged
        } elseif {$current > $floor} {
            dict get $weights below
        } else {
            expr {0.0}
        }
    }
}

# errors of a model against the points it was fitted to: the largest relative
# error where the current exceeds REGION times the on current, the largest below it
# down to the floor, and the error of the off current
proc asaki::lib::errors {model points vdd} {
    variable region
    lassign [on_off $points $vdd] on off
    set floor [floor_of $on]
    set fitted [asaki::model::currents $model $points]
    set worst 0.0
    set low 0.0
    foreach {vg vd vs current} $points value $fitted {
        set error [expr {abs($value / $current - 1.0)}]
        if {$current > $region * $on} {
            if {!($error <= $worst)} {
                set worst $error
            }
        } elseif {$current > $floor && !($error <= $low)} {
            set low $error
        }
    }
    set model_off [asaki::model::current $model 0 $vdd 0]
    return [dict create max_error $worst low_error $low ioff_error [expr {$model_off / $off - 1.0}] \
        ioff $model_off ioff_sim $off ion_sim $on]
}

proc asaki::lib::accepted {max_error ioff_error} {
    variable limits
    return [expr {$max_error <= [dict get $limits error] && abs($ioff_error) <= [dict get $limits ioff]}]
}

# the most rejected samples a library of COUNT samples may hold
proc asaki::lib::allowed {count} {
    variable limits
    return [expr {int(floor([dict get $limits rejected] * $count + 1e-9))}]
}

proc asaki::lib::check_rejected {count samples} {
    if {$count > [allowed $samples]} {
        error "$count of $samples samples fail the fit's limits, more than [allowed $samples]"
    }
}

# a constant-current threshold: where the model carries REFERENCE times W/L at 50 mV,
# looked for within the swept gate range. A model that does not reach that current
# there, as in subthreshold at a low supply or temperature, gives none, because
# outside the range it was fitted to it may fall again
proc asaki::lib::threshold {model w l vdd} {
    variable reference
    set current [expr {$reference * $w / $l}]
    if {[asaki::model::current $model 0 0.05 0] >= $current || [asaki::model::current $model $vdd 0.05 0] <= $current} {
        return ""
    }
    return [asaki::model::threshold $model 0.05 $current 0 $vdd]
}

# the fit of a sweep by POLICY. With minimax, the minimax fit where its judged points
# stay within the limit or no further off than least squares left them, else least
# squares. With needed, least squares where it meets the limits and else as minimax, for
# the fits that the cell solver draws on: there its smaller errors elsewhere serve the
# cell better than the even ripple of a minimax fit, which moved the paired read SNM of
# the shipped cell from a difference sigma of 3.2 % of the ngspice sigma to 7.5 %
proc asaki::lib::fit {points temp vdd {policy minimax}} {
    variable limits
    lassign [on_off $points $vdd] on
    set fitted [asaki::model::fit $points $temp [floor_of $on] [weights $points $vdd]]
    set plain [dict merge [dict remove $fitted plain] [dict get $fitted plain] {minimax 0}]
    switch -- $policy {
        needed {
            set found [errors $plain $points $vdd]
            if {[dict get $found max_error] <= [dict get $limits error]
                    && (abs([dict get $found ioff_error]) <= [dict get $limits ioff] || ![channel_off $points $vdd])} {
                return $plain
            }
        }
        minimax {}
        default {
            error "no fit policy '$policy'"
        }
    }
    guard $fitted $plain $points $vdd
}

# the minimax vector where its judged points stay within the limit or no further off
# than least squares left them
proc asaki::lib::guard {fitted plain points vdd} {
    variable limits
    set bound [expr {max([dict get $limits error], [dict get [errors $plain $points $vdd] max_error])}]
    set passed [dict merge [dict remove $fitted plain] {minimax 1}]
    expr {[dict get [errors $passed $points $vdd] max_error] <= $bound ? $passed : $plain}
}

proc asaki::lib::judge {points temp vdd w l {policy minimax}} {
    set result [dict create]
    if {[catch {fit $points $temp $vdd $policy} model]} {
        return [dict create fitted 0 problem $model accepted 0]
    }
    if {[catch {
        set result [errors $model $points $vdd]
        dict set result vt [threshold $model $w $l $vdd]
    } problem]} {
        return [dict create fitted 0 problem $problem accepted 0]
    }
    dict set result model $model
    dict set result fitted 1
    dict set result residual [dict get $model rms]
    dict set result n [dict get $model n]
    dict set result accepted [accepted [dict get $result max_error] [dict get $result ioff_error]]
    return $result
}

# the fit of one run's sweep and its judgement, carried out in the run's job slot
proc asaki::lib::judge_run {folder type temp vdd w l} {
    set entry [judge [points $folder $type $vdd] $temp $vdd $w $l]
    dict set entry delvto [delvto [asaki::spice::read_log $folder]]
    return $entry
}

# a supply on the sweep's grid
proc asaki::lib::supply {command vdd} {
    variable step
    set vdd [format %g [asaki::options::number $command vdd $vdd 0.35 1.95]]
    if {abs($vdd / $step - round($vdd / $step)) > 1e-6} {
        error "$command: -vdd must be a whole number of $step V steps, not $vdd"
    }
    return $vdd
}

proc asaki::lib::delvto {log} {
    return [expr {double([asaki::spice::value $log {@m\.xdevice\.\S+\[delvto\]}])}]
}

# a run folder made afresh
proc asaki::lib::prepare {command folder text script} {
    if {[catch {
        file delete -force $folder
        asaki::spice::prepare_slot $folder $text $script
    } problem]} {
        error "$command: $problem"
    }
}

proc asaki::lib::build {args} {
    variable format
    variable floor
    variable reference
    set command "lib build"
    set options [asaki::options::parse $command \
        {dev {} w {} l {} corner tt vdd 0.6 temp 27 samples 200 seed 1} $args]
    dict with options {}

    # inputs, all checked before the work folder is touched
    if {[catch {asaki::spice::library} problem]} {
        error "$command: $problem"
    }
    set w [format %g [asaki::options::number $command w $w 0.01 1000]]
    set l [format %g [asaki::options::number $command l $l 0.01 1000]]
    set vdd [supply $command $vdd]
    set temp [format %g [asaki::options::number $command temp $temp -55 150]]
    set samples [asaki::options::integer $command samples $samples 2 99999]
    set seed [asaki::options::integer $command seed $seed 0 999999]
    if {[catch {
        set type [dict get [asaki::kit::device $dev] type]
        asaki::kit::check_corner $corner
        asaki::kit::check_size $dev $w $l
    } problem]} {
        error "$command: $problem"
    }
    asaki::work::lock $command $dir

    set name [name $dev $w $l $corner $temp $vdd]
    set runs [file join $dir runs $name]
    set library [file join $dir lib $name.csv]
    set canonical "asaki lib build -dev $dev -w $w -l $l -corner $corner -vdd $vdd -temp $temp -samples $samples -seed $seed"

    # one folder and deck a run: the nominal device, then the samples
    set folders {}
    set plan [dict create]
    set fit [list asaki::lib::judge_run {} $type $temp $vdd $w $l]
    set nominal [file join $runs nominal]
    prepare $command $nominal [deck $dev $type $w $l $corner "" $temp $vdd] [lreplace $fit 1 1 $nominal]
    lappend folders $nominal
    dict set plan $nominal [dict create sample 0 seed ""]
    for {set index 1} {$index <= $samples} {incr index} {
        set folder [file join $runs [format sample_%05d $index]]
        set sample_seed [sample_seed $seed $index]
        prepare $command $folder [deck $dev $type $w $l ${corner}_mm $sample_seed $temp $vdd] \
            [lreplace $fit 1 1 $folder]
        lappend folders $folder
        dict set plan $folder [dict create sample $index seed $sample_seed]
    }

    # each slot fits its own sample after its run
    variable results [dict create]
    set total [llength $folders]
    if {[catch {asaki::spice::batch $folders $jobs \
        [list apply {{plan folder code} {
            asaki::spice::check_slot $folder $code
            set entry [dict merge [dict get $plan $folder] [asaki::spice::slot_result $folder]]
            dict set asaki::lib::results [dict get $entry sample] $entry
        }} $plan] \
        [list apply {{total done} {
            if {$done == $total || $done % max(1, $total / 20) == 0} {
                puts stderr "lib build: $done of $total runs"
            }
        }} $total] asaki::spice::slot_command} problem]} {
        error "$command: $problem"
    }

    set nominal [dict get $results 0]
    if {![dict get $nominal fitted]} {
        error "$command: the nominal device's fit failed: [describe $nominal]"
    }
    set rows {}
    set rejected {}
    for {set index 1} {$index <= $samples} {incr index} {
        set entry [dict get $results $index]
        if {[dict get $entry fitted]} {
            dict set entry shift [expr {[dict get $entry vt] eq "" || [dict get $nominal vt] eq ""
                ? "" : [dict get $entry vt] - [dict get $nominal vt]}]
        }
        if {![dict get $entry accepted]} {
            lappend rejected $index
            puts stderr "lib build: sample $index rejected: [describe $entry]"
        }
        lappend rows [row $entry]
        dict set results $index $entry
    }

    set header [dict create format $format kit sky130A kit_checksum [asaki::kit::checksum $corner] \
        method [method] device $dev type $type w $w l $l \
        corner $corner vdd $vdd temp $temp seed $seed samples $samples floor $floor \
        reference $reference command $canonical \
        nominal [nominal_text $nominal] \
        accepted [expr {$samples - [llength $rejected]}] rejected [llength $rejected]]
    if {[catch {
        write $library $header $rows
        set summary [summarise [library $library 1]]
    } problem]} {
        error "$command: $problem"
    }
    dict set summary file $library
    print $summary
    set problems {}
    if {![dict get $nominal accepted]} {
        lappend problems "the nominal device's fit fails its limits: [describe $nominal]"
    }
    if {[catch {check_rejected [llength $rejected] $samples} problem]} {
        lappend problems "$problem; the library $library lists them"
    }
    if {[llength $problems]} {
        error "$command: [join $problems {; }]"
    }
    return $summary
}

proc asaki::lib::describe {entry} {
    if {![dict get $entry fitted]} {
        return "no fit: [dict get $entry problem]"
    }
    format "largest error %.1f %%, below 1 %% of the on current %.1f %%, off current error %+.1f %%, residual %.1f %%" \
        [expr {100 * [dict get $entry max_error]}] [expr {100 * [dict get $entry low_error]}] \
        [expr {100 * [dict get $entry ioff_error]}] [expr {100 * [dict get $entry residual]}]
}

proc asaki::lib::nominal_text {entry} {
    set values [dict create]
    foreach key {delvto vt ioff ion_sim ioff_sim residual max_error low_error ioff_error} {
        dict set values $key [expr {[dict get $entry $key] eq "" ? "" : [format %.7g [dict get $entry $key]]}]
    }
    dict for {key value} [dict get $entry model] {
        if {$key in [asaki::model::names]} {
            dict set values $key [format %.7g $value]
        }
    }
    return $values
}

proc asaki::lib::row {entry} {
    set row {}
    foreach column [columns] {
        if {$column in {sample seed accepted}} {
            lappend row [dict get $entry $column]
        } elseif {$column eq "delvto"} {
            lappend row [format %.7g [dict get $entry delvto]]
        } elseif {![dict get $entry fitted]} {
            lappend row ""
        } elseif {[dict exists $entry $column]} {
            set value [dict get $entry $column]
            lappend row [expr {$value eq "" ? "" : [format %.7g $value]}]
        } else {
            lappend row [format %.7g [dict get $entry model $column]]
        }
    }
    return $row
}

# the lines of a library, the checksum of every other line last in the header
proc asaki::lib::text {header rows} {
    variable header_keys
    set lines {}
    foreach key $header_keys {
        if {$key ne "checksum"} {
            lappend lines "# $key: [dict get $header $key]"
        }
    }
    set body [list [csv::join [columns]]]
    foreach row $rows {
        lappend body [csv::join $row]
    }
    set sum [checksum [join [concat $lines $body] \n]]
    join [concat $lines [list "# checksum: $sum"] $body] \n
}

# written to a temporary name and renamed, so that no partial library is left
proc asaki::lib::write {path header rows} {
    file mkdir [file dirname $path]
    set temporary $path.[pid].tmp
    set channel [open $temporary w]
    fconfigure $channel -translation lf
    puts $channel [text $header $rows]
    close $channel
    file rename -force $temporary $path
}

# a library as a dict of its header and its rows, each row a dict; anything
# missing, unparsed, out of count or changed since it was written fails.
# A library whose rejected samples exceed the limit, or whose nominal fit fails,
# is refused unless FAILED is 1, and one of another kit or fit method unless CURRENT is 0
proc asaki::lib::library {path {failed 0} {current 1}} {
    variable format
    variable header_keys
    set lines [asaki::spice::lines $path library]
    set header [dict create]
    set number 0
    set summed {}
    foreach line $lines {
        if {![string match "#*" $line]} {
            break
        }
        incr number
        if {![regexp {^# (\w+): (.*)$} $line -> key value]} {
            error "library $path, line $number: not a header line: '$line'"
        }
        if {[dict exists $header $key]} {
            error "library $path, line $number: a second header line '$key'"
        }
        dict set header $key $value
        if {$key ne "checksum"} {
            lappend summed $line
        }
    }
    if {[dict exists $header format] && [dict get $header format] ne $format} {
        error "library $path is in the format '[dict get $header format]', not '$format': build it again"
    }
    foreach key $header_keys {
        if {![dict exists $header $key]} {
            error "library $path has no header line '$key'"
        }
    }
    if {[checksum [join [concat $summed [lrange $lines $number end]] \n]] ne [dict get $header checksum]} {
        error "library $path was changed after it was written: its checksum does not match its lines"
    }
    set name [name [dict get $header device] [dict get $header w] [dict get $header l] \
        [dict get $header corner] [dict get $header temp] [dict get $header vdd]].csv
    if {[file tail $path] ne $name} {
        error "library $path holds the library $name"
    }
    if {$current} {
        if {[catch {asaki::kit::checksum [dict get $header corner]} kit]} {
            error "library $path: $kit"
        }
        if {[dict get $header kit_checksum] ne $kit} {
            error "library $path was built on other kit model files (checksum [dict get $header kit_checksum], the kit under PDK_ROOT gives $kit): build it again"
        }
        if {[dict get $header method] ne [method]} {
            error "library $path was fitted by another version of the fit ([dict get $header method], this one is [method]): build it again"
        }
    }
    set samples [dict get $header samples]
    if {![string is integer -strict $samples] || $samples < 2} {
        error "library $path: sample count '$samples' is no whole number of at least 2"
    }
    foreach key {w l vdd temp floor reference} {
        if {![regexp $asaki::spice::number [dict get $header $key]]} {
            error "library $path: header '$key' is no number"
        }
    }
    set nominal [dict get $header nominal]
    if {[catch {dict size $nominal}]} {
        error "library $path: the nominal fit is not a list of names and values"
    }
    foreach key [list delvto vt ioff max_error ioff_error {*}[asaki::model::names]] {
        if {![dict exists $nominal $key] || !([regexp $asaki::spice::number [dict get $nominal $key]]
                || ($key eq "vt" && [dict get $nominal $key] eq ""))} {
            error "library $path: the nominal fit has no number for $key"
        }
    }

    set columns [csv::split [lindex $lines $number]]
    if {$columns ne [columns]} {
        error "library $path, line [expr {$number + 1}]: the columns are not [join [columns] ,]"
    }
    set rows {}
    set accepted 0
    foreach line [lrange $lines $number+1 end] {
        incr number
        set fields [csv::split $line]
        if {[llength $fields] != [llength $columns]} {
            error "library $path, line [expr {$number + 1}]: [llength $fields] fields, not [llength $columns]"
        }
        set row [dict create]
        foreach column $columns field $fields {
            dict set row $column $field
        }
        if {[dict get $row accepted] ni {0 1}} {
            error "library $path, line [expr {$number + 1}]: accepted is '[dict get $row accepted]'"
        }
        foreach column $columns {
            set field [dict get $row $column]
            # a threshold outside the sweep leaves vt and shift empty
            if {$field eq "" && (![dict get $row accepted] && $column ni {sample seed delvto accepted}
                    || $column in {vt shift})} {
                continue
            }
            if {![regexp $asaki::spice::number $field]} {
                error "library $path, line [expr {$number + 1}]: $column is '$field'"
            }
        }
        if {[dict get $row sample] != [llength $rows] + 1} {
            error "library $path, line [expr {$number + 1}]: sample [dict get $row sample] out of order"
        }
        incr accepted [dict get $row accepted]
        lappend rows $row
    }
    if {[llength $rows] != $samples} {
        error "library $path holds [llength $rows] of its $samples samples"
    }
    if {$accepted != [dict get $header accepted]} {
        error "library $path: $accepted rows are accepted, the header says [dict get $header accepted]"
    }
    if {$accepted + [dict get $header rejected] != $samples} {
        error "library $path: [dict get $header accepted] accepted and [dict get $header rejected] rejected are not its $samples samples"
    }
    set seed [dict get $header seed]
    if {![regexp {^[0-9]+$} $seed]} {
        error "library $path: seed '$seed' is no whole number"
    }
    foreach row $rows {
        if {[dict get $row seed] != [sample_seed $seed [dict get $row sample]]} {
            error "library $path: sample [dict get $row sample] was not drawn with seed $seed"
        }
    }
    if {[catch {dict get [asaki::kit::device [dict get $header device]] type} type]} {
        error "library $path: $type"
    }
    if {$type ne [dict get $header type]} {
        error "library $path: [dict get $header device] is $type in the kit, not [dict get $header type]"
    }
    if {!$failed && [catch {check_rejected [expr {$samples - $accepted}] $samples} problem]} {
        error "library $path failed its fit's limits: $problem"
    }
    if {!$failed && ![accepted [dict get $nominal max_error] [dict get $nominal ioff_error]]} {
        error "library $path failed its fit's limits: the nominal device's fit is [format "%.1f %% off at its worst point and %+.1f %% off in its off current" \
            [expr {100 * [dict get $nominal max_error]}] [expr {100 * [dict get $nominal ioff_error]}]]"
    }
    return [dict create header $header rows $rows]
}

# figures over every fitted sample, the rejected ones included
proc asaki::lib::summarise {library} {
    set header [dict get $library header]
    set rows [dict get $library rows]
    set nominal [dict get $header nominal]
    set delvto [lmap row $rows {dict get $row delvto}]
    set sign [expr {[dict get $header type] eq "pmos" ? -1.0 : 1.0}]
    set fitted [lmap row $rows {expr {[dict get $row residual] ne "" ? $row : [continue]}}]
    set shifted [lmap row $fitted {expr {[dict get $row shift] ne "" ? $row : [continue]}}]
    set offsets [lmap row $shifted {
        expr {[dict get $row shift] - $sign * ([dict get $row delvto] - [dict get $nominal delvto])}
    }]
    set summary [dict create \
        device [dict get $header device] w [dict get $header w] l [dict get $header l] \
        corner [dict get $header corner] temp [dict get $header temp] vdd [dict get $header vdd] \
        seed [dict get $header seed] samples [dict get $header samples] accepted [dict get $header accepted] \
        rejected [lmap row $rows {expr {[dict get $row accepted] ? [continue] : [dict get $row sample]}}] \
        allowed [allowed [dict get $header samples]] fitted [llength $fitted] \
        delvto_mean [math::statistics::mean $delvto] \
        delvto_sigma [math::statistics::stdev $delvto] \
        vt [dict get $nominal vt] ioff [dict get $nominal ioff] \
        nominal_error [dict get $nominal max_error] nominal_ioff_error [dict get $nominal ioff_error] \
        nominal_accepted [accepted [dict get $nominal max_error] [dict get $nominal ioff_error]]]
    if {[llength $offsets] >= 2} {
        dict set summary shift_offset_spread [expr {[tcl::mathfunc::max {*}$offsets] - [tcl::mathfunc::min {*}$offsets]}]
        dict set summary shift_offset_mean [math::statistics::mean $offsets]
    }
    if {[llength $fitted] >= 2} {
        foreach {key column} {residual residual error max_error low_error low_error} {
            set values [lmap row $fitted {dict get $row $column}]
            dict set summary ${key}_median [math::statistics::median $values]
            dict set summary ${key}_max [tcl::mathfunc::max {*}$values]
        }
        dict set summary ioff_error_max [tcl::mathfunc::max {*}[lmap row $fitted {expr {abs([dict get $row ioff_error])}}]]
    }
    return $summary
}

proc asaki::lib::print {summary} {
    variable limits
    dict with summary {}
    set error_limit [expr {100 * [dict get $limits error]}]
    set ioff_limit [expr {100 * [dict get $limits ioff]}]
    puts [format "%-10s %s" library [dict get $summary file]]
    puts [format "%-10s %s W %s um L %s um, %s, %s C, %s V" device $device $w $l $corner $temp $vdd]
    puts [format "%-10s %d, seed %s, %d accepted, %d rejected (at most %d)%s" samples $samples $seed $accepted [llength $rejected] $allowed \
        [expr {[llength $rejected] > $allowed ? ": the library fails its limits" : ""}]]
    puts [format "%-10s largest error %.1f %%, off current error %+.1f %%%s" nominal \
        [expr {100 * $nominal_error}] [expr {100 * $nominal_ioff_error}] \
        [expr {$nominal_accepted ? "" : ": the nominal fit fails its limits, so the library does"}]]
    puts [format "%-10s mean %.2f mV, sigma %.2f mV" delvto [expr {1e3 * $delvto_mean}] [expr {1e3 * $delvto_sigma}]]
    puts [format "%-10s nominal %s, off current %.3g pA" threshold \
        [expr {$vt eq "" ? "none within the sweep" : [format "%.1f mV" [expr {1e3 * $vt}]]}] [expr {1e12 * $ioff}]]
    if {[dict exists $summary shift_offset_mean]} {
        puts [format "%-10s shift minus delvto: mean %+.2f mV, spread %.2f mV" "" \
            [expr {1e3 * $shift_offset_mean}] [expr {1e3 * $shift_offset_spread}]]
    }
    if {[dict exists $summary error_max]} {
        puts [format "%-10s over the %d fitted samples, rejected ones included" figures $fitted]
        puts [format "%-10s median %.2f %%, largest %.2f %%" residual [expr {100 * $residual_median}] [expr {100 * $residual_max}]]
        puts [format "%-10s median %.1f %%, largest %.1f %% (limit %g %%)" "max error" \
            [expr {100 * $error_median}] [expr {100 * $error_max}] $error_limit]
        puts [format "%-10s median %.1f %%, largest %.1f %% (below 1 %% of the on current, not judged)" "low error" \
            [expr {100 * $low_error_median}] [expr {100 * $low_error_max}]]
        puts [format "%-10s largest %.1f %% (limit %g %%)" "off error" [expr {100 * $ioff_error_max}] $ioff_limit]
    }
}

proc asaki::lib::show {args} {
    if {[llength $args] != 1} {
        error "lib show: usage: asaki lib show LIBRARY"
    }
    set path [lindex $args 0]
    if {[catch {library $path 1 0} library]} {
        error "lib show: $library"
    }
    set summary [summarise $library]
    dict set summary file $path
    print $summary
    if {[catch {library $path 1 1} problem]} {
        puts "note: $problem"
    }
    return $summary
}
