#!/usr/bin/env tclsh
# usage: tclsh benches/speed/ngspice_loop.tcl [-cell NETLIST] [-corner tt] [-temp 27] [-vdd 0.6]
#        [-samples 40] [-seed 1] [-dir FOLDER]

package require cmdline

source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tcl spice.tcl]
source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tcl options.tcl]

namespace eval ngspice_loop {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable defaults [list cell [file join $root cells asaki_sram6t.spice] corner tt temp 27 vdd 0.6 \
        samples 40 seed 1 dir [file join $root build bench ngspice_loop]]

    # readings of the CPU time back to back, to find the cost of one reading
    variable calibration 20
}

proc ngspice_loop::options {arguments} {
    variable defaults
    if {[catch {asaki::options::given ngspice_loop $defaults $arguments} values]} {
        error [regsub {^ngspice_loop: } $values {}]
    }

    dict with values {
        if {$corner ni {tt ss ff sf fs}} {
            error "-corner takes tt, ss, ff, sf or fs, not '$corner'"
        }
        if {![regexp $asaki::spice::number $temp] || $temp < -60 || $temp > 180} {
            error "-temp takes a number of degrees from -60 to 180, not '$temp'"
        }
        if {![regexp $asaki::spice::number $vdd] || $vdd < 0.3 || $vdd > 1.95
                || abs(1000 * $vdd - round(1000 * $vdd)) > 1e-6} {
            error "-vdd takes a supply from 0.3 to 1.95 V in whole millivolts, not '$vdd'"
        }
        if {![regexp {^[0-9]{1,5}$} $samples] || $samples < 2 || $samples > 10000} {
            error "-samples takes a whole number from 2 to 10000, not '$samples'"
        }
        if {![regexp {^[0-9]{1,6}$} $seed]} {
            error "-seed takes a whole number from 0 to 999999, not '$seed'"
        }
    }
    dict set values samples [scan [dict get $values samples] %d]
    dict set values seed [scan [dict get $values seed] %d]
    dict set values cell [file normalize [dict get $values cell]]
    dict set values dir [file normalize [dict get $values dir]]
    return $values
}

# the ngspice seed of one sample, the rule of asaki lib build
proc ngspice_loop::sample_seed {seed index} {
    return [expr {($seed * 100003 + $index) % 2147483646 + 1}]
}

# delvto vectors of the cell's kit devices, as {instance vector ...}
proc ngspice_loop::devices {path} {
    if {![file readable $path]} {
        error "cannot read the cell netlist $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp -nocase -line {^\s*\.subckt\s+asaki_sram6t\s+(.*)$} $text -> ports]
            || [llength $ports] != 5} {
        error "$path defines no subcircuit asaki_sram6t with five ports"
    }
    set devices {}
    set inside 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+asaki_sram6t\M} $line]} {
            set inside 1
        } elseif {[regexp -nocase {^\s*\.ends} $line]} {
            set inside 0
        } elseif {$inside && [regexp -nocase {^\s*(x\S+)\s.*\s(sky130_fd_pr__[np]fet\S*)} $line -> instance model]} {
            set instance [string tolower $instance]
            lappend devices $instance "@m.xdut.$instance.m[string tolower $model]\[delvto\]"
        }
    }
    if {![llength $devices]} {
        error "$path has no kit transistors in asaki_sram6t"
    }
    return $devices
}

proc ngspice_loop::deck {options devices seeds} {
    variable calibration
    dict with options {}
    set vectors [join [dict values $devices]]
    set reading "shell . ./reading"

    set lines [list "* asaki_sram6t hold, read and write sweeps of $samples mismatch samples in one process" \
        [asaki::spice::header ${corner}_mm $temp $vdd] ".include $cell" "" \
        "xdut wl bl blb vdd vss asaki_sram6t" \
        "vvdd vdd 0 {vdd}" "vvss vss 0 0" "vwl wl 0 0" "" \
        "* the write ramps of write.sp; a dc analysis takes each source's level at 0 s" \
        "vbl bl 0 pwl(0 {vdd} 1 0)" "vblb blb 0 pwl(0 {vdd} 1 {vdd})" ".option method=gear" "" \
        "* forcing paths of the butterflies, opened to 1e15 ohm for the write sweeps" \
        "vfq fq 0 0" "rfq fq xdut.q 1e-3" "vfqb fqb 0 0" "rfqb fqb xdut.qb 1e15" "" \
        "* start states of the write sweeps. A nodeset on q and qb, as in write.sp, would stay for" \
        "* the butterflies and move their curves by up to 0.6 mV, so the nodesets are on nodes of" \
        "* their own, tied to their level and linked to the cell through 1e-3 ohm for one side's sweep." \
        "rtie_q_high vdd q_high 1e-3" "rlink_q_high q_high xdut.q 1e15" \
        "rtie_qb_low 0 qb_low 1e-3" "rlink_qb_low qb_low xdut.qb 1e15" \
        "rtie_q_low 0 q_low 1e-3" "rlink_q_low q_low xdut.q 1e15" \
        "rtie_qb_high vdd qb_high 1e-3" "rlink_qb_high qb_high xdut.qb 1e15" \
        ".nodeset v(q_high)={vdd} v(qb_low)=0 v(q_low)=0 v(qb_high)={vdd}" "" \
        "* each dc point starts from the point before it, which converges with the default" \
        "* reltol up to 90 uV off the benches' curves; 1e-5 keeps them within 4 uV" ""]

    # a reading appends the CPU time of every ngspice thread; the first one ends the load
    lappend lines .control $reading "repeat $calibration" "  $reading" end "" "foreach seed $seeds"
    lappend lines {*}[split [string trim [string map [list %vectors% $vectors %reading% $reading] {
  * draw
  destroy all
  setseed $seed
  reset
  echo "sample $seed" >> draws.txt
  print %vectors% >> draws.txt
  let top = @vvdd[dc]
  let half = 500 * top
  %reading%

  * hold butterfly, with the small gmin of butterfly.inc
  option gmin=1e-15 reltol=1e-5
  dc vfq 0 $&top 1m
  wrdata hold_qb_{$seed}.txt v(xdut.qb)
  alter rfq resistance = 1e15
  alter rfqb resistance = 1e-3
  dc vfqb 0 $&top 1m
  wrdata hold_q_{$seed}.txt v(xdut.q)
  %reading%

  * read butterfly
  alter vwl dc = $&top
  alter rfqb resistance = 1e15
  alter rfq resistance = 1e-3
  dc vfq 0 $&top 1m
  wrdata read_qb_{$seed}.txt v(xdut.qb)
  alter rfq resistance = 1e15
  alter rfqb resistance = 1e-3
  dc vfqb 0 $&top 1m
  wrdata read_q_{$seed}.txt v(xdut.q)
  %reading%

  * write, bl side with q storing 1, with the default gmin and reltol of write.sp,
  * because the ramp's time steps follow reltol
  option gmin=1e-12 reltol=1e-3
  alter rfqb resistance = 1e15
  alter rtie_q_high resistance = 1e15
  alter rtie_qb_low resistance = 1e15
  alter rlink_q_high resistance = 1e-3
  alter rlink_qb_low resistance = 1e-3
  echo "sample $seed" >> figures.txt
  tran 100u 1 0 100u
  let write_start_q_mv = 1000 * v(xdut.q)[0]
  let write_start_qb_mv = 1000 * v(xdut.qb)[0]
  if write_start_q_mv > half and write_start_qb_mv < half
    meas tran trip_bl find v(bl) when v(xdut.q)=v(xdut.qb)
    let write_trip_bl_mv = 1000 * trip_bl
    print write_trip_bl_mv >> figures.txt
  else
    echo "write: the cell did not start with q high" >> figures.txt
  end

  * blb side, qb storing 1
  alter rlink_q_high resistance = 1e15
  alter rlink_qb_low resistance = 1e15
  alter rtie_q_high resistance = 1e-3
  alter rtie_qb_low resistance = 1e-3
  alter rtie_q_low resistance = 1e15
  alter rtie_qb_high resistance = 1e15
  alter rlink_q_low resistance = 1e-3
  alter rlink_qb_high resistance = 1e-3
  alter @vbl[pwl] = [ 0 $&top 1 $&top ]
  alter @vblb[pwl] = [ 0 $&top 1 0 ]
  tran 100u 1 0 100u
  let write_start_blb_q_mv = 1000 * v(xdut.q)[0]
  let write_start_blb_qb_mv = 1000 * v(xdut.qb)[0]
  if write_start_blb_qb_mv > half and write_start_blb_q_mv < half
    meas tran trip_blb find v(blb) when v(xdut.q)=v(xdut.qb)
    let write_trip_blb_mv = 1000 * trip_blb
    print write_trip_blb_mv >> figures.txt
  else
    echo "write: the cell did not start with qb high" >> figures.txt
  end
  %reading%
}]] \n]
    lappend lines end .endc .end
    return [join $lines \n]
}

proc ngspice_loop::contents {path} {
    if {![file readable $path]} {
        error "no [file tail $path] in [file dirname $path]"
    }
    set channel [open $path]
    set text [read -nonewline $channel]
    close $channel
    return $text
}

# CPU seconds of the readings, in order
proc ngspice_loop::readings {folder count} {
    set times {}
    set row 0
    foreach line [split [contents [file join $folder cpu.txt]] \n] {
        incr row
        if {![regexp {^([0-9]+) ([0-9]+)$} $line -> nanoseconds threads] || $threads < 1} {
            error "cpu.txt:$row: expected nanoseconds and threads, got '$line'"
        }
        set time [expr {$nanoseconds / 1e9}]
        if {[llength $times] && $time < [lindex $times end]} {
            error "cpu.txt:$row: the CPU time fell"
        }
        lappend times $time
    }
    if {[llength $times] != $count} {
        error "cpu.txt holds [llength $times] readings, not $count"
    }
    return $times
}

# each sample's draw, checked: every device drawn and a new draw each sample
proc ngspice_loop::draws {folder devices seeds} {
    set lines [split [contents [file join $folder draws.txt]] \n]
    set previous {}
    foreach seed $seeds {
        set lines [lassign $lines line]
        if {$line ne "sample $seed"} {
            error "draws.txt: expected 'sample $seed', got '$line'"
        }
        set sample {}
        foreach {instance vector} $devices {
            set lines [lassign $lines line]
            if {![regexp {^(\S+) = (\S+)$} $line -> name value] || $name ne $vector
                    || ![regexp $asaki::spice::number $value]} {
                error "draws.txt: expected $vector of sample seed $seed, got '$line'"
            }
            lappend sample $value
        }
        set drawn 0
        foreach value $sample {
            if {$value != 0} {
                set drawn 1
            }
        }
        if {!$drawn} {
            error "sample seed $seed drew no mismatch: every delvto is 0"
        }
        if {$sample eq $previous} {
            error "sample seed $seed did not redraw the mismatch: delvto [join $sample {, }] as in the sample before"
        }
        set previous $sample
    }
    if {[llength $lines]} {
        error "draws.txt: unexpected line '[lindex $lines 0]'"
    }
}

# write trips of both sides of each sample, in mV
proc ngspice_loop::trips {folder seeds} {
    set trips {}
    set lines [split [contents [file join $folder figures.txt]] \n]
    foreach seed $seeds {
        set lines [lassign $lines line]
        if {$line ne "sample $seed"} {
            error "figures.txt: expected 'sample $seed', got '$line'"
        }
        set pair {}
        foreach side {bl blb} {
            set lines [lassign $lines line]
            if {![regexp "^write_trip_${side}_mv = (\\S+)$" $line -> value] || ![regexp $asaki::spice::number $value]} {
                error "sample seed $seed: no write trip of the $side side, got '$line'"
            }
            lappend pair $value
        }
        lappend trips $seed $pair
    }
    if {[llength $lines]} {
        error "figures.txt: unexpected line '[lindex $lines 0]'"
    }
    return $trips
}

# every curve file holds the whole sweep
proc ngspice_loop::curves {folder seeds vdd} {
    set points [expr {round(1000 * $vdd) + 1}]
    foreach seed $seeds {
        foreach kind {hold_qb hold_q read_qb read_q} {
            set path [file join $folder ${kind}_$seed.txt]
            set rows [llength [regexp -all -inline -line {^\s*\S+\s+\S+\s*$} [contents $path]]]
            if {$rows != $points} {
                error "[file tail $path] holds $rows points, not $points"
            }
        }
    }
}

# ngspice in its Spectre mode. The HSPICE mode of the other runs solves every dc point
# as a new operating point from the junction start, four to five Newton iterations a
# point against one or two. The Spectre mode drops the kit's unused bins as the HSPICE
# mode does, so that a seed draws the delvto of the benches.
proc ngspice_loop::run {folder text} {
    asaki::spice::prepare $folder $text
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1\nset ngbehavior=spe\nset ng_nomodcheck"
    close $channel
    set code [string trim [exec {*}[asaki::spice::command $folder]]]
    asaki::spice::check $folder $code [asaki::spice::read_log $folder]
}

# a run folder is emptied only when it holds an earlier run of this script
proc ngspice_loop::folder {dir} {
    set folder [file join $dir run]
    if {[file exists $folder]} {
        set deck [file join $folder deck.sp]
        if {![file isfile $deck] || ![string match "* asaki_sram6t hold, read and write sweeps *" [lindex [split [contents $deck] \n] 0]]} {
            error "$folder holds no earlier run of this script; give another -dir"
        }
        file delete -force $folder
    }
    file mkdir $folder
    return $folder
}

proc ngspice_loop::main {arguments} {
    variable calibration
    set options [options $arguments]
    set samples [dict get $options samples]
    set vdd [dict get $options vdd]
    set devices [devices [dict get $options cell]]
    set seeds {}
    for {set index 1} {$index <= $samples} {incr index} {
        lappend seeds [sample_seed [dict get $options seed] $index]
    }

    # the script reads its parent's threads, so ngspice's own shell must source it; under
    # another parent it writes nothing and the count of readings fails
    set folder [folder [dict get $options dir]]
    set channel [open [file join $folder reading] w]
    puts $channel {read -r name < /proc/$PPID/comm}
    puts $channel {[ "$name" = ngspice ] && awk '{ time += $1 } END { printf "%.0f %d\n", time, NR }' /proc/$PPID/task/*/schedstat >> cpu.txt}
    close $channel
    set date [clock format [clock seconds] -format "%Y-%m-%d %H:%M"]
    run $folder [deck $options $devices $seeds]

    set times [readings $folder [expr {$calibration + 1 + 4 * $samples}]]
    draws $folder $devices $seeds
    set trips [trips $folder $seeds]
    curves $folder $seeds $vdd

    # every step holds the cost of one reading, which is taken off
    set load [lindex $times 0]
    set reading [expr {([lindex $times $calibration] - $load) / $calibration}]
    set kinds {draw hold read write}
    set position $calibration
    foreach kind $kinds {
        set total($kind) 0
    }
    foreach seed $seeds {
        foreach kind $kinds {
            set total($kind) [expr {$total($kind) + [lindex $times $position+1] - [lindex $times $position] - $reading}]
            incr position
        }
    }
    foreach kind $kinds {
        set each($kind) [expr {$total($kind) / $samples}]
    }
    set loop [expr {$each(draw) + $each(hold) + $each(read) + $each(write)}]
    set butterfly [expr {$each(draw) + $each(read)}]
    set lowest [tcl::mathfunc::min {*}[join [dict values $trips]]]

    set points [expr {round(1000 * $vdd) + 1}]
    set write_points [expr {2 * $points - 1}]
    puts [format "ngspice loop of %s: %s %s C %s V, %d samples from seed %d, %d devices drawn, run %s on %s" \
        [file tail [dict get $options cell]] [dict get $options corner] [dict get $options temp] $vdd \
        $samples [dict get $options seed] [dict size $devices] $folder $date]
    puts [format "%-44s %10s" "CPU time" "s"]
    foreach {label value} [list \
            "draw (setseed, reset), per sample" $each(draw) \
            "hold butterfly, 2 x $points points" $each(hold) \
            "read butterfly, 2 x $points points" $each(read) \
            "write, both sides, 2 x $write_points points" $each(write) \
            "read butterfly with its draw" $butterfly \
            "loop, per sample" $loop \
            "load of the deck, once" $load \
            "load, per sample" [expr {$load / $samples}] \
            "one reading, taken off each step" $reading] {
        puts [format "%-44s %10.4f" $label $value]
    }
    puts [format "lowest write trip %.2f mV; every sample drew a new mismatch" $lowest]
    puts [format "ngspice_per_sample_s = %.4f  ngspice_per_read_butterfly_s = %.4f" $loop $butterfly]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {ngspice_loop::main $argv} problem]} {
        puts stderr "ngspice_loop: [join [split $problem \n] {; }]"
        exit 1
    }
}
