# asaki cell eval: margins of a cell over corners and mismatch, from fitted devices

package require fileutil
package require math::statistics

namespace eval asaki::cell {
    variable device_format "asaki-device 2"
    variable record_format "asaki-cell 2"
    variable points 201
    variable instances 1000
    variable spread_seed 7
    variable moving {vto is theta theta2 kappa}
    variable steps {-4 -3 -2 -1 0 1 2 3 4}
    variable drains {0.01 0.02 0.05 0.1 0.3}
    variable library_samples 200
    variable column_cells 64
    variable column_load 20e-15
    variable swing 0.1
    variable roles {pd pg pu}
    variable units {hold mV read mV trip mV wsnm mV leakage pA read_current uA read_time ns}
    variable scales {hold 1e3 read 1e3 trip 1e3 wsnm 1e3 leakage 1e12 read_current 1e6 read_time 1e9}
    variable worse {hold low read low trip low wsnm low leakage high read_current low read_time high}

    # rows of the specification on one cell's figure, where each applies: no corner
    # means every corner; the first row that applies is taken
    variable rows {
        {figure hold row hold_snm sense min limit 0.100 corners {} temps 27 vdds 0.6}
        {figure read row read_snm_tt sense min limit 0.060 corners tt temps 27 vdds 0.6}
        {figure read row read_snm sense min limit 0.020 corners {} temps 27 vdds 0.6}
        {figure read row read_snm_0v4 sense min limit 0.060 corners tt temps 27 vdds 0.4}
        {figure trip row write_trip sense min limit 0.100 corners {} temps 27 vdds 0.6}
        {figure trip row write_trip_range sense min limit 0.100 corners {} temps {-40 85} vdds {0.57 0.63}}
        {figure leakage row leakage_tt sense max limit 200e-12 corners tt temps 27 vdds 0.6}
        {figure leakage row leakage_85c sense max limit 200e-12 corners tt temps 85 vdds 0.6}
        {figure read_time row read_time_tt sense max limit 50e-9 corners tt temps 27 vdds 0.6}
        {figure read_time row read_time_ss sense max limit 50e-9 corners ss temps 27 vdds 0.6}
    }

    # rows on a statistic of the cells
    variable statistic_rows {
        {figure read row read_snm_mu_over_sigma statistic sigma/mean sense max limit 0.3333 corners tt temps 27 vdds 0.6}
        {figure trip row write_trip_range_mc statistic 3sigma sense min limit 0.100 corners fs temps -40 vdds 0.57}
    }
}

proc asaki::cell::applies {row corner temp vdd} {
    expr {(![llength [dict get $row corners]] || $corner in [dict get $row corners])
        && [lsearch -real [dict get $row temps] $temp] >= 0
        && [lsearch -real [dict get $row vdds] $vdd] >= 0}
}

proc asaki::cell::row {figure corner {temp 27} {vdd 0.6}} {
    variable rows
    foreach row $rows {
        if {[dict get $row figure] eq $figure && [applies $row $corner $temp $vdd]} {
            return $row
        }
    }
    return {}
}

# W/L in um as two numbers
proc asaki::cell::size {command role text} {
    if {![regexp {^([^/]+)/([^/]+)$} $text -> w l]
            || ![regexp $asaki::spice::number $w] || ![regexp $asaki::spice::number $l]} {
        error "$command: -$role takes W/L in um, not '$text'"
    }
    set w [format %g [asaki::options::number $command $role $w 0.01 1000]]
    set l [format %g [asaki::options::number $command $role $l 0.01 1000]]
    list $w $l
}

# the library of a device type: its smallest size at tt, 27 C and 0.6 V
proc asaki::cell::library_path {dir device} {
    lassign [asaki::kit::smallest $device] w l
    file join $dir lib [asaki::lib::name $device $w $l tt 27 0.6].csv
}

proc asaki::cell::library_seed {seed index} {
    expr {($seed * 10 + $index) % 1000000}
}

# normalised delvto of every sample: less the mean, over the spread
proc asaki::cell::normalised {library} {
    set values [lmap row [dict get $library rows] {dict get $row delvto}]
    set mean [math::statistics::mean $values]
    set sigma [math::statistics::stdev $values]
    if {!($sigma > 0)} {
        error "the library's delvto has no spread"
    }
    lmap value $values {expr {($value - $mean) / $sigma}}
}

# normalised delvto of the n-channel and p-channel libraries in DIR/lib, as a dict
# of n and p; a missing library is built first with a seed derived from SEED. USED
# names a variable that gets the libraries taken, each as kind, file, seed, samples
# and checksum, and NOTES one that gets a line for each library that is not the one
# this command would build; without NOTES the lines go to stderr
proc asaki::cell::normals {dir n p seed jobs command {used ""} {notes ""}} {
    variable library_samples
    if {$used ne ""} {
        upvar 1 $used taken
    }
    if {$notes ne ""} {
        upvar 1 $notes said
    }
    set taken {}
    set said {}
    set libraries [dict create]
    set build {}
    foreach kind {n p} index {1 2} {
        set device [set $kind]
        set path [library_path $dir $device]
        if {[file exists $path]} {
            dict set libraries $kind [asaki::lib::library $path 1]
        } else {
            lappend build $kind $device $path [library_seed $seed $index]
        }
    }
    foreach {kind device path library_seed} $build {
        lassign [asaki::kit::smallest $device] w l
        puts stderr "$command: no library of $device in [file dirname $path], building it with seed $library_seed"
        if {[catch {asaki lib build -dev $device -w $w -l $l -samples $library_samples \
                -seed $library_seed -dir $dir -jobs $jobs} problem]} {
            if {![file exists $path]} {
                error $problem
            }
            puts stderr "$command: $problem"
        }
        dict set libraries $kind [asaki::lib::library $path 1]
    }
    set normal [dict create]
    foreach kind {n p} index {1 2} {
        set header [dict get $libraries $kind header]
        set path [library_path $dir [set $kind]]
        lappend taken [list $kind [file normalize $path] [dict get $header seed] [dict get $header samples] [dict get $header checksum]]
        set wanted [list [library_seed $seed $index] $library_samples]
        if {[list [dict get $header seed] [dict get $header samples]] ne $wanted} {
            lappend said [format "the library %s holds %s samples of seed %s, where %s would build %s of seed %s" \
                $path [dict get $header samples] [dict get $header seed] $command [lindex $wanted 1] [lindex $wanted 0]]
        }
        if {[dict get $header rejected] > [asaki::lib::allowed [dict get $header samples]]
                || ![asaki::lib::accepted [dict get $header nominal max_error] [dict get $header nominal ioff_error]]} {
            lappend said "the library $path fails its fit's limits ([dict get $header rejected] of\
                [dict get $header samples] samples rejected, nominal fit [format "%.1f %%" [expr {100 * [dict get $header nominal max_error]}]]\
                and [format "%+.1f %%" [expr {100 * [dict get $header nominal ioff_error]}]] in its off current);\
                $command takes only the samples' delvto from it"
        }
        dict set normal $kind [normalised [dict get $libraries $kind]]
    }
    if {$notes eq ""} {
        foreach line $said {
            puts stderr "$command: $line"
        }
    }
    return $normal
}

# six delvto a cell for MC cells at each corner: the same library samples at every
# corner, scaled by each corner's spread at the size
proc asaki::cell::draws {normal mc seed corners spreads} {
    expr {srand($seed)}
    set picks {}
    for {set cell 0} {$cell < $mc} {incr cell} {
        foreach kind {n n n n p p} {
            set samples [dict get $normal $kind]
            lappend picks [lindex $samples [expr {int(rand() * [llength $samples])}]]
        }
    }
    set drawn [dict create]
    foreach corner $corners {
        set sigmas [lmap role {pd pd pg pg pu pu} {dict get $spreads $corner $role}]
        set draws {}
        foreach {z0 z1 z2 z3 z4 z5} $picks {
            foreach z [list $z0 $z1 $z2 $z3 $z4 $z5] sigma $sigmas {
                lappend draws [expr {$z * $sigma}]
            }
        }
        dict set drawn $corner $draws
    }
    return $drawn
}

# a device at one size, corner, temperature and supply
proc asaki::cell::device_name {device w l corner temp vdd} {
    asaki::lib::name $device $w $l $corner $temp $vdd
}

proc asaki::cell::spread_deck {device w l corner temp} {
    variable instances
    variable spread_seed
    set lines [list "* asaki cell eval: delvto of $instances instances of $device W $w L $l, ${corner}_mm" \
        ".lib [asaki::spice::library] ${corner}_mm" ".option seed=$spread_seed" ".temp $temp" \
        "Vg g 0 0" "Vd d 0 0"]
    for {set index 1} {$index <= $instances} {incr index} {
        lappend lines "X$index d g 0 0 sky130_fd_pr__$device w=$w l=$l"
    }
    lappend lines ".control" "option numdgt=7" "op"
    for {set index 1} {$index <= $instances} {incr index} {
        lappend lines "print @m.x$index.msky130_fd_pr__$device\[delvto\]"
    }
    lappend lines ".endc" ".end"
    join $lines \n
}

proc asaki::cell::spread_values {log device} {
    variable instances
    set values {}
    foreach {line index value} [regexp -all -inline -line "^@m\\.x(\\d+)\\.msky130_fd_pr__$device\\\[delvto\\\] = (\\S+)\$" $log] {
        if {$index != [llength $values] + 1 || ![regexp $asaki::spice::number $value]} {
            error "the spread run printed '$line' out of order or as no number"
        }
        lappend values [expr {double($value)}]
    }
    if {[llength $values] != $instances} {
        error "the spread run printed [llength $values] of $instances delvto"
    }
    return $values
}

# the nominal fit at delvto 0, then each shift refitted from its neighbour towards 0
# with only the terms that a threshold shift moves. The refit starts from the
# neighbour's vto moved by the step, because from the neighbour as it is the descent
# stalls far from the shifted curves in deep subthreshold (355 % off at +21 mV at
# fs, -40 C, 0.57 V), where a plain shift of vto is within 4 %
proc asaki::cell::fit_shifts {folder type w l temp vdd shifts} {
    variable drains
    set middle [lsearch -exact $shifts 0]
    set points [asaki::lib::points $folder $type $vdd iv_[expr {$middle + 1}].dat $drains]
    set nominal [asaki::lib::judge $points $temp $vdd $w $l needed]
    if {![dict get $nominal fitted]} {
        error "the nominal fit in $folder failed: [dict get $nominal problem]"
    }
    set chain [shift_chain $folder $type $vdd $shifts $nominal]
    dict create models [dict get $chain models] errors [dict get $chain errors] \
        max_error [dict get $nominal max_error] ioff_error [dict get $nominal ioff_error] \
        residual [dict get $nominal residual] minimax [dict get $nominal model minimax]
}

# the refits along the shifts from the nominal outwards, each by the nominal's method
# and without the guard, because a model that switches between least squares and
# minimax along the shifts jumps between them: the usage cell's pull-up at ss, whose
# minimax nominal is 7.4 % off against 19.3 % by least squares, falls back at one shift
proc asaki::cell::shift_chain {folder type vdd shifts nominal} {
    variable moving
    variable drains
    set report {rms used iterations converged worst weighted minimax}
    set middle [lsearch -exact $shifts 0]
    set method [dict get $nominal model minimax]
    set models [lrepeat [llength $shifts] {}]
    set errors [lrepeat [llength $shifts] {}]
    lset models $middle [dict remove [dict get $nominal model] {*}$report]
    lset errors $middle [dict get $nominal max_error]
    set sign [expr {$type eq "pmos" ? -1 : 1}]
    foreach direction {-1 1} {
        set from $middle
        for {set index [expr {$middle + $direction}]} {$index >= 0 && $index < [llength $shifts]} {incr index $direction} {
            set points [asaki::lib::points $folder $type $vdd iv_[expr {$index + 1}].dat $drains]
            set start [lindex $models $from]
            dict set start vto [expr {[dict get $start vto] + $sign * ([lindex $shifts $index] - [lindex $shifts $from])}]
            if {[catch {
                # a least-squares chain gives every point no weight, so that no pass runs
                lassign [asaki::lib::on_off $points $vdd] on
                set weights [expr {$method ? [asaki::lib::weights $points $vdd] : [lrepeat [expr {[llength $points] / 4}] 0]}]
                dict remove [asaki::model::refit $start $points [asaki::lib::floor_of $on] $moving $weights] plain
            } model]} {
                error "the fit at delvto [lindex $shifts $index] in $folder failed: $model"
            }
            lset models $index [dict remove $model {*}$report]
            lset errors $index [dict get [asaki::lib::errors $model $points $vdd] max_error]
            set from $index
        }
    }
    dict create models $models errors $errors
}

# the fits of one device's run and its own delvto, carried out in the run's job slot
proc asaki::cell::fit_run {folder type w l temp vdd shifts} {
    set fit [fit_shifts $folder $type $w $l $temp $vdd $shifts]
    dict set fit base [asaki::lib::delvto [asaki::spice::read_log $folder]]
    return $fit
}

proc asaki::cell::write_lines {path pairs} {
    file mkdir [file dirname $path]
    set temporary $path.[pid].tmp
    set channel [open $temporary w]
    fconfigure $channel -translation lf
    foreach {key value} $pairs {
        puts $channel [list $key $value]
    }
    close $channel
    file rename -force $temporary $path
}

# a file of KEY VALUE lines as a dict, each of KEYS present once
proc asaki::cell::read_lines {path kind keys} {
    set values [dict create]
    set number 0
    foreach line [asaki::spice::lines $path $kind] {
        incr number
        if {[catch {llength $line} count] || $count != 2} {
            error "$kind $path, line $number: not a key and a value"
        }
        lassign $line key value
        if {$key ni $keys || [dict exists $values $key]} {
            error "$kind $path, line $number: unexpected key '$key'"
        }
        dict set values $key $value
    }
    foreach key $keys {
        if {![dict exists $values $key]} {
            error "$kind $path has no $key"
        }
    }
    return $values
}

proc asaki::cell::device_keys {} {
    list format kit_checksum method device type w l corner temp vdd drains base instances seed spread spread_mean \
        max_error ioff_error residual shift_errors delvto models checksum
}

# the version of the device fits: the library's fit, the procedures of the spread and
# the shifted fits, and their numbers
proc asaki::cell::method {} {
    variable moving
    variable steps
    variable drains
    set bodies [lmap name {spread_deck spread_values fit_shifts shift_chain fit_run} {asaki::lib::code [namespace current]::$name}]
    asaki::lib::checksum [list [asaki::lib::method] $bodies $moving $steps $drains]
}

# what a device file must record to be taken, beside its device and conditions
proc asaki::cell::provenance {corner} {
    variable instances
    variable spread_seed
    dict create kit_checksum [asaki::kit::checksum $corner] method [method] \
        instances $instances seed $spread_seed
}

# KEY VALUE lines with the checksum of the others last
proc asaki::cell::write_summed {path pairs} {
    set lines [lmap {key value} $pairs {list $key $value}]
    write_lines $path [concat $pairs [list checksum [asaki::lib::checksum [join $lines \n]]]]
}

proc asaki::cell::check_sum {path kind} {
    set lines [asaki::spice::lines $path $kind]
    set last [lindex $lines end]
    if {[catch {llength $last} count] || $count != 2 || [lindex $last 0] ne "checksum"
            || [asaki::lib::checksum [join [lrange $lines 0 end-1] \n]] ne [lindex $last 1]} {
        error "$kind $path was changed after it was written: its checksum does not match its lines"
    }
}

proc asaki::cell::device_path {dir name} {
    file join $dir devices $name.txt
}

# the format a device file names on its format line, or none
proc asaki::cell::device_format {path} {
    foreach line [asaki::spice::lines $path device] {
        if {![catch {llength $line} count] && $count == 2 && [lindex $line 0] eq "format"} {
            return [lindex $line 1]
        }
    }
    return none
}

# a device fit; with EXPECTED, a dict of device, w, l, corner, temp and vdd, it must be that device
proc asaki::cell::read_device {path {expected {}}} {
    variable device_format
    variable drains
    set device [read_lines $path device [device_keys]]
    if {[dict get $device format] ne $device_format} {
        error "device $path is not in the format '$device_format'"
    }
    check_sum $path device
    dict for {key value} $expected {
        if {[dict get $device $key] ne $value} {
            error "device $path holds $key [dict get $device $key], not $value"
        }
    }
    if {[dict get $device drains] ne $drains} {
        error "device $path was swept at drain voltages [dict get $device drains], not $drains"
    }
    foreach key {w l temp vdd base spread max_error ioff_error residual} {
        if {![regexp $asaki::spice::number [dict get $device $key]]} {
            error "device $path: $key is no number"
        }
    }
    if {!([dict get $device spread] > 0)} {
        error "device $path: the spread is not positive"
    }
    set shifts [dict get $device delvto]
    set models [dict get $device models]
    if {[catch {llength $models} count] || [catch {llength $shifts} shift_count]
            || $count != $shift_count || $count < 2} {
        error "device $path: delvto and models are not lists of one length"
    }
    foreach shift $shifts model $models {
        if {![regexp $asaki::spice::number $shift]} {
            error "device $path: delvto '$shift' is no number"
        }
        if {[catch {asaki::model::current $model 0.3 0.3 0} problem]} {
            error "device $path: a model at delvto $shift: $problem"
        }
    }
    return $device
}

# a device fit against the library's limits: the nominal and every shift within the
# current error, the nominal's off current within its own limit
proc asaki::cell::fit_warnings {device} {
    set limits $asaki::lib::limits
    set name [format "%s %s/%s at %s, %s C, %s V" [dict get $device device] [dict get $device w] \
        [dict get $device l] [dict get $device corner] [dict get $device temp] [dict get $device vdd]]
    set warnings {}
    if {[dict get $device max_error] > [dict get $limits error]} {
        lappend warnings [format "the nominal fit of %s is %.1f %% off at its worst point, above %g %%" \
            $name [expr {100 * [dict get $device max_error]}] [expr {100 * [dict get $limits error]}]]
    }
    if {abs([dict get $device ioff_error]) > [dict get $limits ioff]} {
        lappend warnings [format "the off current of %s is %+.0f %% off, beyond %g %%" \
            $name [expr {100 * [dict get $device ioff_error]}] [expr {100 * [dict get $limits ioff]}]]
    }
    set worst 0
    foreach shift [dict get $device delvto] error [dict get $device shift_errors] {
        if {$shift != 0 && $error > [dict get $limits error] && $error > $worst} {
            set worst $error
            set at $shift
        }
    }
    if {$worst > 0} {
        lappend warnings [format "the fit of %s at a delvto shift of %+.1f mV is %.1f %% off, above %g %%" \
            $name [expr {1e3 * $at}] [expr {100 * $worst}] [expr {100 * [dict get $limits error]}]]
    }
    return $warnings
}

# the devices that NEEDS names, built where missing: first the spread of delvto
# over the corner's mismatch instances, then the fits at shifts of that spread
proc asaki::cell::devices {dir needs jobs command} {
    variable steps
    variable drains
    variable device_format
    variable instances
    variable spread_seed
    set found [dict create]
    set missing {}
    foreach need $needs {
        dict with need {}
        set name [device_name $device $w $l $corner $temp $vdd]
        if {[dict exists $found $name] || $name in $missing} {
            continue
        }
        set path [device_path $dir $name]
        if {[file exists $path] && [set format [device_format $path]] ne $device_format} {
            puts stderr "$command: the fit of $name in [file join $dir devices] is in the format '$format'; fitting it again"
        } elseif {[file exists $path]} {
            set fit [read_device $path [dict create device $device w $w l $l corner $corner temp $temp vdd $vdd]]
            set stale {}
            dict for {key value} [provenance $corner] {
                if {[dict get $fit $key] ne $value} {
                    lappend stale "$key [dict get $fit $key], not $value"
                }
            }
            if {![llength $stale]} {
                dict set found $name $fit
                continue
            }
            puts stderr "$command: the fit of $name in [file join $dir devices] was made with [join $stale {, }]; fitting it again"
        }
        lappend missing $name
        set plan($name) $need
    }
    if {![llength $missing]} {
        return $found
    }
    puts stderr "$command: fitting [llength $missing] device sizes and corners not yet in [file join $dir devices], [expr {2 * [llength $missing]}] ngspice runs"

    variable spreads [dict create]
    set folders {}
    foreach name $missing {
        dict with plan($name) {}
        set folder [file join $dir runs devices $name spread]
        file delete -force $folder
        asaki::spice::prepare $folder [spread_deck $device $w $l $corner $temp]
        lappend folders $folder
        set owner($folder) [list $name $device]
    }
    asaki::spice::batch $folders $jobs [list apply {{owners folder code} {
        set log [asaki::spice::read_log $folder]
        asaki::spice::check $folder $code $log
        lassign [dict get $owners $folder] name device
        dict set asaki::cell::spreads $name [asaki::cell::spread_values $log $device]
    }} [array get owner]] [list apply {{command total done} {
        puts stderr "$command: $done of $total spread runs"
    }} $command [llength $folders]]

    set folders {}
    array unset owner
    foreach name $missing {
        dict with plan($name) {}
        set values [dict get $spreads $name]
        set sigma [math::statistics::stdev $values]
        set shifts [lmap step $steps {expr {$step == 0 ? 0 : [format %.6g [expr {$step * $sigma}]]}}]
        set folder [file join $dir runs devices $name fit]
        file delete -force $folder
        asaki::spice::prepare_slot $folder [asaki::lib::deck $device $type $w $l $corner "" $temp $vdd $shifts $drains] \
            [list asaki::cell::fit_run $folder $type $w $l $temp $vdd $shifts]
        lappend folders $folder
        set owner($folder) $name
        set grid($name) $shifts
    }
    variable fitted [dict create]
    asaki::spice::batch $folders $jobs [list apply {{owners folder code} {
        asaki::spice::check_slot $folder $code
        dict set asaki::cell::fitted [dict get $owners $folder] [asaki::spice::slot_result $folder]
    }} [array get owner]] [list apply {{command total done} {
        puts stderr "$command: $done of $total device fits"
    }} $command [llength $folders]] asaki::spice::slot_command

    foreach name $missing {
        dict with plan($name) {}
        set values [dict get $spreads $name]
        set fit [dict get $fitted $name]
        set path [device_path $dir $name]
        write_summed $path [list format $device_format {*}[provenance $corner] device $device type $type w $w l $l \
            corner $corner temp $temp vdd $vdd drains $drains base [format %.7g [dict get $fit base]] \
            spread [format %.7g [math::statistics::stdev $values]] \
            spread_mean [format %.7g [math::statistics::mean $values]] \
            max_error [format %.5g [dict get $fit max_error]] \
            ioff_error [format %.5g [dict get $fit ioff_error]] \
            residual [format %.5g [dict get $fit residual]] \
            shift_errors [lmap value [dict get $fit errors] {format %.5g $value}] \
            delvto $grid($name) \
            models [lmap model [dict get $fit models] {
                dict map {key value} $model {format %.10g $value}
            }]]
        dict set found $name [read_device $path]
    }
    return $found
}

# the fitted pull-down, pass gate and pull-up at each corner, fitted first where the
# work folder lacks them: a dict of devices (each corner's three models against delvto),
# spreads and bases (each corner's spread and own delvto by role) and warnings
proc asaki::cell::fitted {dir n p pd pg pu corners temp vdd jobs command} {
    variable roles
    set types [dict create n [dict get [asaki::kit::device $n] type] p [dict get [asaki::kit::device $p] type]]
    set needs {}
    foreach corner $corners {
        foreach role $roles kind {n n p} {
            lassign [set $role] w l
            lappend needs [dict create device [set $kind] type [dict get $types $kind] \
                w $w l $l corner $corner temp $temp vdd $vdd]
        }
    }
    set found [devices $dir $needs $jobs $command]
    set result [dict create devices {} spreads {} bases {} warnings {} corner_warnings {}]
    foreach corner $corners {
        set list {}
        set notes {}
        foreach role $roles kind {n n p} {
            lassign [set $role] w l
            set device [dict get $found [device_name [set $kind] $w $l $corner $temp $vdd]]
            lappend list [dict create delvto [dict get $device delvto] models [dict get $device models]]
            dict set result spreads $corner $role [dict get $device spread]
            dict set result bases $corner $role [dict get $device base]
            foreach warning [fit_warnings $device] {
                if {$warning ni $notes} {
                    lappend notes $warning
                }
            }
        }
        dict set result devices $corner $list
        dict set result corner_warnings $corner $notes
        dict lappend result warnings {*}$notes
    }
    return $result
}

# worker processes: each solves a slice of the cells at every corner
proc asaki::cell::worker_command {folder} {
    set script [file join $asaki::here worker.tcl]
    list sh -c "cd '$folder' && '[info nameofexecutable]' '$script' . > run.log 2>&1; echo \$?"
}

# DRAWN holds each corner's draws, six a cell
proc asaki::cell::solve {dir corners devices vdd drawn jobs command} {
    variable points
    set count [expr {[llength [dict get $drawn [lindex $corners 0]]] / 6}]
    if {$jobs == 1 || $count < 2} {
        return [lmap corner $corners {
            asaki::model::cells [dict get $devices $corner] $vdd $points [dict get $drawn $corner]
        }]
    }
    set parts [expr {min($jobs, $count)}]
    set folders {}
    for {set part 0} {$part < $parts} {incr part} {
        set first [expr {6 * ($part * $count / $parts)}]
        set last [expr {6 * (($part + 1) * $count / $parts) - 1}]
        set folder [file join $dir runs cells [format part_%03d $part]]
        file delete -force $folder
        file mkdir $folder
        set job [dict create corners $corners vdd $vdd points $points]
        foreach corner $corners {
            dict set job devices $corner [dict get $devices $corner]
            dict set job draws $corner [lrange [dict get $drawn $corner] $first $last]
        }
        fileutil::writeFile [file join $folder job.txt] $job
        lappend folders $folder
    }
    variable parts_done [dict create]
    asaki::spice::batch $folders $jobs {apply {{folder code} {
        set log [asaki::spice::read_log $folder]
        if {$code ne "0"} {
            error "a cell eval worker exited $code in $folder: [string trim $log]"
        }
        dict set asaki::cell::parts_done $folder [fileutil::cat [file join $folder result.txt]]
    }}} [list apply {{command total done} {
        puts stderr "$command: $done of $total parts solved"
    }} $command $parts] asaki::cell::worker_command
    set results [lrepeat [llength $corners] {}]
    foreach folder $folders {
        set part [dict get $parts_done $folder]
        if {[llength $part] != [llength $corners]} {
            error "a cell eval worker in $folder returned [llength $part] corners"
        }
        for {set index 0} {$index < [llength $corners]} {incr index} {
            lset results $index [concat [lindex $results $index] [lindex $part $index]]
        }
    }
    return $results
}

# statistics of one figure at one corner against its row, if one applies there. MISSING
# cells have no value of the figure (a read that loses the state, a write that cannot
# flip the cell) and count as failing the row; with fewer than 2 values beside them the
# statistics are left empty
proc asaki::cell::statistics {values row {missing 0}} {
    set count [llength $values]
    if {$count < 2 && !($missing > 0 && $count + $missing >= 2)} {
        error "statistics need at least 2 values, not $count"
    }
    foreach value $values {
        if {![string is double -strict $value]} {
            error "statistics of '$value'"
        }
    }
    set result [dict create count $count missing $missing mean "" sigma "" ratio "" \
        least "" greatest "" low "" high "" row "" limit "" sense "" fraction "" worst "" failing ""]
    if {$count >= 2} {
        set mean [math::statistics::mean $values]
        set sigma [math::statistics::stdev $values]
        dict set result mean $mean
        dict set result sigma $sigma
        dict set result ratio [expr {$sigma > 0 ? $mean / $sigma : ""}]
        dict set result least [tcl::mathfunc::min {*}$values]
        dict set result greatest [tcl::mathfunc::max {*}$values]
        dict set result low [expr {$mean - 3 * $sigma}]
        dict set result high [expr {$mean + 3 * $sigma}]
    }
    if {[llength $row]} {
        set limit [dict get $row limit]
        set sense [dict get $row sense]
        set met 0
        foreach value $values {
            if {$sense eq "min" ? $value >= $limit : $value <= $limit} {
                incr met
            }
        }
        dict set result row [dict get $row row]
        dict set result limit $limit
        dict set result sense $sense
        dict set result fraction [expr {double($met) / ($count + $missing)}]
        dict set result failing [expr {$count + $missing - $met}]
        if {$count} {
            dict set result worst [expr {$sense eq "min" ? [tcl::mathfunc::min {*}$values] : [tcl::mathfunc::max {*}$values]}]
        }
    }
    return $result
}

# a row on a statistic: sigma/mean or mean minus three sigma against its limit, over the
# cells that have the figure. a cell without it fails the row whatever the statistic
proc asaki::cell::judge {stats row} {
    set missing [expr {[dict exists $stats missing] ? [dict get $stats missing] : 0}]
    set count [expr {[dict exists $stats count] ? [dict get $stats count] : ""}]
    if {[dict get $stats mean] eq ""} {
        set value ""
    } else {
        switch -- [dict get $row statistic] {
            sigma/mean {
                set mean [dict get $stats mean]
                set value [expr {$mean > 0 ? [dict get $stats sigma] / $mean : "inf"}]
            }
            3sigma {
                set value [dict get $stats low]
            }
            default {
                error "no statistic [dict get $row statistic]"
            }
        }
    }
    set limit [dict get $row limit]
    set met [expr {$value ne "" && $value ne "inf" && !($missing > 0)
        && ([dict get $row sense] eq "min" ? $value >= $limit : $value <= $limit)}]
    dict create row [dict get $row row] statistic [dict get $row statistic] value $value \
        limit $limit sense [dict get $row sense] met $met count $count missing $missing
}

# a cell's devices as the sizes array of layout/geometry.tcl
proc asaki::cell::sizes_array {arrayName n p pd pg pu} {
    upvar 1 $arrayName sizes
    array set sizes [list nfet sky130_fd_pr__$n pfet sky130_fd_pr__$p]
    foreach role {pd pg pu} {
        lassign [set $role] sizes(${role}_w) sizes(${role}_l)
    }
}

# A candidate's capacitance at BL per cell of its column, in F, estimated from
# its floorplan at the supply and temperature of the read. Sizes the floorplan
# cannot draw have no bit line and are refused with the limit they break.
proc asaki::cell::bitline {n p pd pg pu temp vdd} {
    sizes_array sizes $n $p $pd $pg $pu
    if {[catch {asaki::bitline::estimate sizes $temp $vdd} estimate]} {
        error "the bit-line estimate: $estimate"
    }
    expr {1e-15 * [dict get $estimate total]}
}

# each corner's statistics. a cell that loses its state in the read has no read time, and
# one that a bit line at 0 V cannot write on either side has no write trip; both are
# counted apart and fail every row on that figure
proc asaki::cell::summarise {corners results temp vdd cell_bitline} {
    variable column_cells
    variable column_load
    variable swing
    variable rows
    variable statistic_rows
    set names [asaki::model::figures]
    set column [expr {$column_cells * $cell_bitline + $column_load}]
    set summary [dict create]
    foreach corner $corners cells $results {
        set values [dict create read_time {} trip {}]
        set lost 0
        set unwritable 0
        set uncomputed 0
        foreach cell $cells {
            set figures [dict create]
            foreach name $names value $cell {
                dict set figures $name $value
                if {$name ne "trip"} {
                    dict lappend values $name $value
                }
            }
            set current [dict get $figures read_current]
            if {$current > 0} {
                dict lappend values read_time [expr {$column * $swing * $vdd / $current}]
            } else {
                incr lost
            }
            set q [dict get $figures written_q]
            set qb [dict get $figures written_qb]
            if {$q < 0 || $qb < 0} {
                incr uncomputed
            } elseif {$q == 0 || $qb == 0} {
                incr unwritable
            } else {
                dict lappend values trip [dict get $figures trip]
            }
        }
        set missing [dict create read_time $lost trip [expr {$unwritable + $uncomputed}]]

        set entry [dict create]
        foreach figure {hold read trip wsnm leakage read_current read_time} {
            set absent [expr {[dict exists $missing $figure] ? [dict get $missing $figure] : 0}]
            dict set entry $figure [statistics [dict get $values $figure] [row $figure $corner $temp $vdd] $absent]
        }
        set judged {}
        foreach row $rows {
            if {[applies $row $corner $temp $vdd]} {
                set figure [dict get $row figure]
                set absent [expr {[dict exists $missing $figure] ? [dict get $missing $figure] : 0}]
                set stats [statistics [dict get $values $figure] $row $absent]
                lappend judged [dict create row [dict get $row row] figure $figure limit [dict get $row limit] \
                    sense [dict get $row sense] worst [dict get $stats worst] failing [dict get $stats failing] \
                    count [dict get $stats count] missing $absent]
            }
        }
        dict set entry rows $judged
        set judged {}
        foreach row $statistic_rows {
            if {[applies $row $corner $temp $vdd]} {
                lappend judged [judge [dict get $entry [dict get $row figure]] $row]
            }
        }
        dict set entry statistics $judged
        set crossings 0
        foreach count [dict get $values read_crossings] {
            if {$count > 3} {
                incr crossings
            }
        }
        dict set entry read_middle $crossings
        dict set entry read_lost $lost
        dict set entry unwritable $unwritable
        dict set entry uncomputed $uncomputed
        dict set summary $corner $entry
    }
    return $summary
}

# every row over the corners of a summary: a row on each cell by its worst cell and the
# cells that fail it, a row on a statistic by its figure, each with its margin in the
# row's unit, positive where met. NOTES holds each corner's fit notes
proc asaki::cell::verdicts {summary {notes {}}} {
    variable rows
    variable statistic_rows
    set verdicts {}
    foreach row [concat $rows $statistic_rows] {
        set name [dict get $row row]
        set found {}
        dict for {corner entry} $summary {
            foreach judged [concat [dict get $entry rows] [dict get $entry statistics]] {
                if {[dict get $judged row] eq $name} {
                    lappend found $corner $judged
                }
            }
        }
        if {![llength $found]} {
            continue
        }
        set sense [dict get $row sense]
        set limit [dict get $row limit]
        set failing 0
        set cells 0
        set missing 0
        set met 1
        set flagged {}
        set values {}
        foreach {corner judged} $found {
            if {[dict exists $notes $corner] && [llength [dict get $notes $corner]]} {
                lappend flagged $corner
            }
            incr missing [dict get $judged missing]
            incr cells [expr {[dict get $judged count] + [dict get $judged missing]}]
            if {[dict exists $row statistic]} {
                lappend values $corner [dict get $judged value]
                set met [expr {$met && [dict get $judged met]}]
            } else {
                lappend values $corner [dict get $judged worst]
                incr failing [dict get $judged failing]
            }
        }

        # a corner without the figure, or with a sigma/mean of no mean, is the worst
        set worst ""
        set where ""
        foreach {corner value} $values {
            if {$value eq "" || $value eq "inf"} {
                set worst $value
                set where $corner
                set met 0
                break
            }
            if {$where eq "" || ($sense eq "min" ? $value < $worst : $value > $worst)} {
                set worst $value
                set where $corner
            }
        }
        if {![dict exists $row statistic]} {
            set met [expr {$failing == 0}]
            set judged "every cell"
        } else {
            set judged [expr {[dict get $row statistic] eq "3sigma" ? "mean - 3 sigma" : [dict get $row statistic]}]
        }
        set margin [expr {$worst eq "" || $worst eq "inf" ? "" : ($sense eq "min" ? $worst - $limit : $limit - $worst)}]
        lappend verdicts [dict create row $name figure [dict get $row figure] limit $limit sense $sense \
            judged $judged worst $worst where $where margin $margin failing $failing missing $missing \
            cells $cells met $met notes $flagged]
    }
    return $verdicts
}

# rows of the specification that no corner of a summary judges
proc asaki::cell::unjudged {summary} {
    variable rows
    variable statistic_rows
    set judged {}
    dict for {corner entry} $summary {
        foreach each [concat [dict get $entry rows] [dict get $entry statistics]] {
            lappend judged [dict get $each row]
        }
    }
    set left {}
    foreach row [concat $rows $statistic_rows] {
        if {[dict get $row row] ni $judged} {
            lappend left [dict get $row row]
        }
    }
    return $left
}

proc asaki::cell::print {result} {
    variable units
    variable scales
    variable worse
    set labels {hold "hold SNM" read "read SNM" trip "write trip" wsnm "write SNM" \
        leakage leakage read_current "read current" read_time "read time"}
    dict with result {}
    puts [format "cell      PD %s/%s  PG %s/%s  PU %s/%s um, %s and %s, %s V, %s C, %d cells, seed %s" \
        {*}[dict get $record pd] {*}[dict get $record pg] {*}[dict get $record pu] \
        [dict get $record n] [dict get $record p] [dict get $record vdd] [dict get $record temp] \
        [dict get $record mc] [dict get $record seed]]
    foreach entry [dict get $record libraries] {
        lassign $entry kind file library_seed samples
        puts [format "library   %s, seed %s, %s samples" $file $library_seed $samples]
    }
    puts [format "bit line  %.3f fF a cell, estimated from its floorplan" [expr {1e15 * $bitline}]]

    # each corner
    puts [format "%-6s %-16s %6s %9s %8s %7s %9s %9s %9s %-16s %6s" corner figure cells mean sigma mean/sd \
        least greatest "3 sigma" row meets]
    dict for {corner entry} $corners {
        foreach figure {hold read trip wsnm leakage read_current read_time} {
            set stats [dict get $entry $figure]
            set label "[dict get $labels $figure] [dict get $units $figure]"
            set scale [dict get $scales $figure]
            set shown [lmap key [list mean sigma least greatest [dict get $worse $figure]] {
                if {[dict get $stats $key] eq ""} {
                    string cat -
                } else {
                    format %.4g [expr {$scale * [dict get $stats $key]}]
                }
            }]
            set ratio [dict get $stats ratio]
            puts [format "%-6s %-16s %6d %9s %8s %7s %9s %9s %9s %-16s %6s" $corner $label [dict get $stats count] \
                {*}[lrange $shown 0 1] [expr {$ratio eq "" ? "-" : [format %.2f $ratio]}] {*}[lrange $shown 2 4] \
                [expr {[dict get $stats row] eq "" ? "-" : [dict get $stats row]}] \
                [expr {[dict get $stats fraction] eq "" ? "-" : [format "%.1f%%" [expr {100 * [dict get $stats fraction]}]]}]]
        }
        foreach {key text} {read_middle "cells with a read butterfly of more than three crossings" \
                read_lost "cells that lose their state in a read, so have no read time" \
                unwritable "cells not written with a bit line at 0 V, so have no write trip" \
                uncomputed "cells whose write trip could not be computed"} {
            if {[dict get $entry $key]} {
                puts [format "%-6s %d %s" $corner [dict get $entry $key] $text]
            }
        }
        if {[dict exists $result corner_warnings $corner]} {
            foreach warning [dict get $result corner_warnings $corner] {
                puts [format "%-6s note: %s" $corner $warning]
            }
        }
    }

    # each row of the specification over the corners
    set fit_notes [expr {[dict exists $result corner_warnings] ? [dict get $result corner_warnings] : {}}]
    puts ""
    puts [format "%-24s %-18s %-22s %9s %-6s %9s %-14s %-6s %s" row limit "judged on" worst where margin failing status "fit notes"]
    foreach verdict [verdicts $corners $fit_notes] {
        set judged [dict get $verdict judged]
        set figure [dict get $verdict figure]
        if {$judged eq "sigma/mean"} {
            set scale 1
            set unit ""
        } else {
            set scale [dict get $scales $figure]
            set unit " [dict get $units $figure]"
        }
        set bound [format "%s %g%s" [expr {[dict get $verdict sense] eq "min" ? "at least" : "at most"}] \
            [expr {$scale * [dict get $verdict limit]}] $unit]
        set missing [dict get $verdict missing]
        set cells [dict get $verdict cells]
        set basis [expr {$judged eq "every cell" ? $judged : "$judged of [expr {$cells - $missing}]"}]
        set shown [lmap key {worst margin} {
            set value [dict get $verdict $key]
            if {$value eq ""} {
                string cat -
            } elseif {$value eq "inf"} {
                string cat inf
            } else {
                format %.4g [expr {$scale * $value}]
            }
        }]
        set counted [expr {$judged eq "every cell" ? "[dict get $verdict failing] of $cells" : ($missing ? "$missing without" : "-")}]
        set flagged [dict get $verdict notes]
        puts [format "%-24s %-18s %-22s %9s %-6s %9s %-14s %-6s %s" [dict get $verdict row] $bound $basis \
            [lindex $shown 0] [dict get $verdict where] [lindex $shown 1] $counted \
            [expr {[dict get $verdict met] ? "met" : "missed"}] [expr {[llength $flagged] ? [join $flagged ,] : "-"}]]
    }
    set left [unjudged $corners]
    if {[llength $left]} {
        puts "not judged at these corners, temperature and supply: [join $left {, }]"
    }
    foreach warning [dict get $result notes] {
        puts "note: $warning"
    }
}

proc asaki::cell::record_keys {} {
    list format n p pd pg pu vdd temp corners seed mc libraries
}

proc asaki::cell::record_path {dir} {
    file join $dir cell.txt
}

# the current cell that cell eval wrote last
proc asaki::cell::record {dir} {
    variable record_format
    set path [record_path $dir]
    if {![file exists $path]} {
        error "no current cell in $dir: run asaki cell eval first"
    }
    set record [read_lines $path "cell record" [record_keys]]
    if {[dict get $record format] ne $record_format} {
        error "cell record $path is not in the format '$record_format'"
    }
    foreach role {pd pg pu} {
        set size [dict get $record $role]
        if {[llength $size] != 2 || ![regexp $asaki::spice::number [lindex $size 0]]
                || ![regexp $asaki::spice::number [lindex $size 1]]} {
            error "cell record $path: $role is not a W and an L"
        }
    }
    foreach key {vdd temp} {
        if {![regexp $asaki::spice::number [dict get $record $key]]} {
            error "cell record $path: $key is no number"
        }
    }
    foreach key {seed mc} {
        if {![regexp {^[0-9]{1,9}$} [dict get $record $key]]} {
            error "cell record $path: $key is no whole number"
        }
    }
    set libraries [dict get $record libraries]
    if {[catch {lmap entry $libraries {llength $entry}} counts] || $counts ne {5 5}
            || [lsort [lmap entry $libraries {lindex $entry 0}]] ne {n p}} {
        error "cell record $path: libraries is not an n and a p entry of kind, file, seed, samples and checksum"
    }
    if {[catch {
        foreach kind {n p} type {nmos pmos} {
            if {[dict get [asaki::kit::device [dict get $record $kind]] type] ne $type} {
                error "$kind is [dict get $record $kind], no $type device"
            }
        }
        foreach role {pd pg pu} kind {n n p} {
            asaki::kit::check_size [dict get $record $kind] {*}[dict get $record $role]
        }
    } problem]} {
        error "cell record $path: $problem"
    }
    return $record
}

proc asaki::cell::eval {args} {
    variable roles
    variable record_format
    set command "cell eval"
    set options [asaki::options::parse $command \
        {vdd 0.6 pd {} pg {} pu {} corners {tt ss ff sf fs} mc 1000 temp 27 seed 1
         n nfet_01v8_lvt p pfet_01v8_lvt} $args]
    dict with options {}

    # inputs, all checked before the work folder is touched
    if {[catch {asaki::spice::library} problem]} {
        error "$command: $problem"
    }
    set vdd [asaki::lib::supply $command $vdd]
    set temp [format %g [asaki::options::number $command temp $temp -55 150]]
    set mc [asaki::options::integer $command mc $mc 2 1000000]
    set seed [asaki::options::integer $command seed $seed 0 999999]
    foreach role $roles {
        set sizes($role) [size $command $role [set $role]]
    }
    if {[catch {llength $corners} count] || $count == 0} {
        error "$command: -corners takes a list of corners, not '$corners'"
    }
    if {[llength [lsort -unique $corners]] != $count} {
        error "$command: -corners names a corner twice"
    }
    if {[catch {
        foreach corner $corners {
            asaki::kit::check_corner $corner
        }
        set types [dict create n [dict get [asaki::kit::device $n] type] p [dict get [asaki::kit::device $p] type]]
        if {[dict get $types n] ne "nmos" || [dict get $types p] ne "pmos"} {
            error "-n takes an n-channel and -p a p-channel device"
        }
        foreach role $roles device [list $n $n $p] {
            asaki::kit::check_size $device {*}$sizes($role)
        }
    } problem]} {
        error "$command: $problem"
    }
    if {[catch {bitline $n $p $sizes(pd) $sizes(pg) $sizes(pu) $temp $vdd} cell_bitline]} {
        error "$command: $cell_bitline"
    }
    asaki::work::lock $command $dir

    if {[catch {normals $dir $n $p $seed $jobs $command used notes} normal]} {
        error "$command: $normal"
    }

    if {[catch {fitted $dir $n $p $sizes(pd) $sizes(pg) $sizes(pu) $corners $temp $vdd $jobs $command} fits]} {
        error "$command: $fits"
    }
    dict with fits {}

    set drawn [draws $normal $mc $seed $corners $spreads]
    if {[catch {solve $dir $corners $devices $vdd $drawn $jobs $command} solved]} {
        error "$command: $solved"
    }
    set summary [summarise $corners $solved $temp $vdd $cell_bitline]

    set record [dict create format $record_format n $n p $p pd $sizes(pd) pg $sizes(pg) pu $sizes(pu) \
        vdd $vdd temp $temp corners $corners seed $seed mc $mc libraries $used]
    write_lines [record_path $dir] $record
    set result [dict create record $record corners $summary spreads $spreads \
        bitline $cell_bitline record_file [record_path $dir] warnings [concat $notes $warnings] \
        notes $notes corner_warnings $corner_warnings verdicts [verdicts $summary $corner_warnings]]
    print $result
    return $result
}

