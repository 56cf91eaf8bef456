# asaki check: the cell model against direct ngspice Monte Carlo of the same cell

package require fileutil
package require math::statistics

namespace eval asaki::check {
    variable roles {pd0 pd1 pg0 pg1 pu0 pu1}
    variable write_corner fs
    variable write_temp -40
    variable write_vdd 0.57
    variable rows {
        {row model_rsnm_mean_error figure mean_error scale 1e3 limit 5 unit mV}
        {row model_rsnm_sigma_error figure sigma_error scale 100 limit 20 unit %}
        {row model_rsnm_pairing figure difference_ratio scale 100 limit 25 unit %}
    }
}

namespace eval asaki::check::schematic {
    source [file join $asaki::root layout schematic.tcl]
}
source [file join $asaki::root benches snm.tcl]

# the six kit transistors of asaki_sram6t in a netlist, each by its place in the
# cell: a dict of n and p (the devices), pd, pg and pu (W and L in um) and
# instances (role and instance name, in lower case). Ports are taken by position,
# the storage nodes by their names q and qb.
proc asaki::check::netlist {path} {
    variable roles
    if {![file isfile $path] || ![file readable $path]} {
        error "cannot read the netlist $path"
    }
    set text [string map [list \r ""] [fileutil::cat $path]]
    regsub -all {\n[ \t]*\+} $text " " text

    set inside 0
    set ports {}
    set places [dict create]
    foreach line [split $text \n] {
        regsub {\s[$;].*$} $line {} line
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {![llength $words] || [string index [lindex $words 0] 0] eq "*"} {
            continue
        }
        if {!$inside} {
            if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq "asaki_sram6t"} {
                if {[llength $ports]} {
                    error "$path defines asaki_sram6t twice"
                }
                set ports [lrange $words 2 end]
                if {[llength $ports] != 5} {
                    error "$path: asaki_sram6t has [llength $ports] ports, not the five WL BL BLB VDD VSS"
                }
                set inside 1
            }
            continue
        }
        if {[lindex $words 0] eq ".ends"} {
            set inside 0
            continue
        }
        switch -glob -- [lindex $words 0] {
            x* {
                set device [transistor $path $line $words $ports]
                set role [dict get $device role]
                if {[dict exists $places $role]} {
                    error "$path: [dict get $places $role instance] and [dict get $device instance] both sit in the place of [string toupper $role]"
                }
                dict set places $role $device
            }
            c* {
                if {[llength $words] != 4 || ![regexp $asaki::spice::number [lindex $words 3]]} {
                    error "$path: '$line' is no capacitor of two nodes and a value in farads"
                }
            }
            default {
                error "$path: '$line' in asaki_sram6t is neither a kit transistor nor a capacitor"
            }
        }
    }
    if {![llength $ports]} {
        error "$path defines no subcircuit asaki_sram6t"
    }
    if {$inside} {
        error "$path: asaki_sram6t has no .ends"
    }
    foreach role $roles {
        if {![dict exists $places $role]} {
            error "$path: asaki_sram6t has no transistor in the place of [string toupper $role]"
        }
    }

    set cell [dict create instances {}]
    foreach role $roles {
        dict lappend cell instances $role [dict get $places $role instance]
    }
    foreach {first second group kind} {pd0 pd1 pd n pg0 pg1 pg n pu0 pu1 pu p} {
        set one [dict get $places $first]
        set two [dict get $places $second]
        foreach key {device w l} {
            if {[dict get $one $key] != [dict get $two $key]} {
                error "$path: [string toupper $first] and [string toupper $second] differ in $key ([dict get $one $key] and [dict get $two $key])"
            }
        }
        dict set cell $group [list [dict get $one w] [dict get $one l]]
        if {[dict exists $cell $kind] && [dict get $cell $kind] ne [dict get $one device]} {
            error "$path: the cell mixes [dict get $cell $kind] and [dict get $one device]"
        }
        dict set cell $kind [dict get $one device]
    }
    return $cell
}

# one X line of the cell as a dict of instance, device, role, w and l
proc asaki::check::transistor {path line words ports} {
    set model [lsearch -regexp $words {^sky130_fd_pr__}]
    if {$model != 5} {
        error "$path: '$line' is no kit transistor with four terminals"
    }
    set device [string range [lindex $words 5] 14 end]
    if {[catch {asaki::kit::device $device} entry]} {
        error "$path: '$line': $entry"
    }
    set names [dict create [lindex $ports 0] wl [lindex $ports 1] bl [lindex $ports 2] blb \
        [lindex $ports 3] vdd [lindex $ports 4] vss]
    set nodes [lmap node [lrange $words 1 4] {
        expr {[dict exists $names $node] ? [dict get $names $node] : $node}
    }]
    lassign $nodes drain gate source bulk

    set values [dict create]
    foreach word [lrange $words 6 end] {
        if {![regexp {^(\w+)=(.+)$} $word -> key value]} {
            error "$path: '$line': '$word' is no parameter"
        }
        if {[dict exists $values $key]} {
            error "$path: '$line' gives $key twice"
        }
        dict set values $key $value
    }
    foreach key {w l} {
        if {![dict exists $values $key] || ![regexp $asaki::spice::number [dict get $values $key]]} {
            error "$path: '$line' gives no $key in um"
        }
    }
    foreach key {m mult nf} {
        if {[dict exists $values $key] && [dict get $values $key] != 1} {
            error "$path: '$line' has $key=[dict get $values $key]; the cell is read as six single devices"
        }
    }

    set type [dict get $entry type]
    set ends [list $drain $source]
    set role ""
    if {$type eq "nmos" && $bulk eq "vss"} {
        if {$gate eq "wl" && [lsort $ends] eq {bl q}} {
            set role pg0
        } elseif {$gate eq "wl" && [lsort $ends] eq {blb qb}} {
            set role pg1
        } elseif {$gate eq "qb" && [lsort $ends] eq {q vss}} {
            set role pd0
        } elseif {$gate eq "q" && [lsort $ends] eq {qb vss}} {
            set role pd1
        }
    } elseif {$type eq "pmos" && $bulk eq "vdd"} {
        if {$gate eq "qb" && [lsort $ends] eq {q vdd}} {
            set role pu0
        } elseif {$gate eq "q" && [lsort $ends] eq {qb vdd}} {
            set role pu1
        }
    }
    if {$role eq ""} {
        error "$path: '$line' is in no place of the 6T cell"
    }
    dict create instance [lindex $words 0] device $device role $role \
        w [format %g [dict get $values w]] l [format %g [dict get $values l]]
}

# a netlist's cell against the current cell record
proc asaki::check::against_record {cell record path} {
    foreach kind {n p} {
        if {[dict get $cell $kind] ne [dict get $record $kind]} {
            error "the netlist $path has [dict get $cell $kind], the current cell [dict get $record $kind]"
        }
    }
    foreach role {pd pg pu} name {"pull-down" "pass gate" "pull-up"} {
        lassign [dict get $cell $role] w l
        lassign [dict get $record $role] record_w record_l
        if {abs($w - $record_w) > 1e-6 * $record_w || abs($l - $record_l) > 1e-6 * $record_l} {
            error "the netlist $path has a $name of W $w L $l um, the current cell W $record_w L $record_l um"
        }
    }
}

proc asaki::check::vector {instance device} {
    return "@m.xdut.$instance.msky130_fd_pr__$device\[delvto\]"
}

proc asaki::check::prints {cell} {
    set lines {}
    foreach {role instance} [dict get $cell instances] {
        lappend lines "print [vector $instance [dict get $cell [expr {[string match pu* $role] ? "p" : "n"}]]]"
    }
    return $lines
}

# hold and read butterflies of one sample: the hold curves first, then the read
# bench itself with its forcing paths as it expects them
proc asaki::check::read_deck {cell path corner temp vdd seed index} {
    join [list "* asaki check: hold and read butterflies of sample $index, ${corner}_mm, seed $seed" \
        [asaki::spice::header ${corner}_mm $temp $vdd] ".option seed=$seed" ".include $path" \
        .control {*}[prints $cell] \
        {let top = @vvdd[dc]} \
        "alter vwl dc = 0" \
        {dc vfq 0 $&top 1m} \
        "wrdata hold_qb.txt v(xdut.qb)" \
        "alter rfq resistance = 1e15" \
        "alter rfqb resistance = 1e-3" \
        {dc vfqb 0 $&top 1m} \
        "wrdata hold_q.txt v(xdut.q)" \
        "alter rfq resistance = 1e-3" \
        "alter rfqb resistance = 1e15" \
        {alter vwl dc = $&top} \
        .endc [list .include [file join $asaki::root benches read.sp]]] \n
}

proc asaki::check::write_deck {cell path corner temp vdd seed index} {
    join [list "* asaki check: write trip of sample $index, ${corner}_mm, $temp C, $vdd V, seed $seed" \
        [asaki::spice::header ${corner}_mm $temp $vdd] ".option seed=$seed" ".include $path" \
        .control {*}[prints $cell] .endc [list .include [file join $asaki::root benches write.sp]]] \n
}

# the run of a prepared folder with the CPU time of ngspice in cpu.txt; its exit status is printed last
proc asaki::check::command {folder} {
    set folder [file normalize $folder]
    list sh -c "cd '$folder' && SPICE_USERINIT_DIR='$folder' ngspice -b deck.sp > run.log 2>&1; code=\$?; times > cpu.txt; echo \$code"
}

# user and system seconds of the children, from the second line of the shell's times
proc asaki::check::cpu {path} {
    if {![file readable $path]} {
        error "no CPU time in $path"
    }
    set lines [split [string trim [fileutil::cat $path]] \n]
    set pattern {^(\d+)m(\d+(?:\.\d+)?)s (\d+)m(\d+(?:\.\d+)?)s$}
    if {[llength $lines] != 2 || ![regexp $pattern [string trim [lindex $lines 1]] -> user_minutes user system_minutes system]} {
        error "$path does not hold the two lines of the shell's times"
    }
    expr {60 * $user_minutes + $user + 60 * $system_minutes + $system}
}

# user and system seconds of this process so far, from /proc
proc asaki::check::own_cpu {} {
    if {[catch {fileutil::cat /proc/self/stat} text]} {
        error "cannot read this process's CPU time: $text"
    }
    set fields [regexp -all -inline {\S+} [string range $text [expr {[string last ")" $text] + 1}] end]]
    lassign [lrange $fields 11 12] user system
    if {![string is wide -strict $user] || ![string is wide -strict $system]} {
        error "cannot read this process's CPU time from /proc/self/stat"
    }
    variable ticks
    if {![info exists ticks]} {
        set ticks [exec getconf CLK_TCK]
    }
    expr {double($user + $system) / $ticks}
}

proc asaki::check::delvto {log cell} {
    lmap {role instance} [dict get $cell instances] {
        set device [dict get $cell [expr {[string match pu* $role] ? "p" : "n"}]]
        asaki::spice::value $log [string map {. \\. [ \\[ ] \\]} [vector $instance $device]]
    }
}

# one sample of the read runs: its six delvto, hold and read SNM in V and CPU time
proc asaki::check::read_sample {folder code cell vdd} {
    set log [asaki::spice::read_log $folder]
    asaki::spice::check $folder $code $log
    set hold [snm::butterfly [snm::read_curve [file join $folder hold_qb.txt] $vdd] \
        [snm::read_curve [file join $folder hold_q.txt] $vdd] $vdd]
    set read [snm::read_pair $folder $vdd]
    dict create delvto [delvto $log $cell] \
        hold [expr {min([dict get $hold low], [dict get $hold high])}] \
        read [expr {min([dict get $read low], [dict get $read high])}] \
        read_crossings [dict get $read crossings] cpu [cpu [file join $folder cpu.txt]]
}

# one sample of the write runs: delvto, the write trip in V or the reason for none, and CPU time
proc asaki::check::write_sample {folder code cell} {
    set log [asaki::spice::read_log $folder]
    set sample [dict create delvto {} trip {} problem {} cpu [cpu [file join $folder cpu.txt]]]
    if {[catch {asaki::spice::check $folder $code $log} problem]} {
        dict set sample problem $problem
    } elseif {[catch {delvto $log $cell} delvto]} {
        error "the write run in $folder: $delvto"
    } else {
        dict set sample delvto $delvto
        if {[catch {asaki::spice::value $log write_trip_mv} trip]} {
            regexp -line {^write: .*$} $log trip
            dict set sample problem $trip
        } else {
            dict set sample trip [expr {$trip / 1e3}]
        }
    }
    return $sample
}

# every sample drew its own mismatch
proc asaki::check::distinct {samples} {
    set seen [dict create]
    set index 0
    foreach sample $samples {
        incr index
        set delvto [dict get $sample delvto]
        if {![llength $delvto]} {
            continue
        }
        if {[dict exists $seen $delvto]} {
            error "ngspice samples [dict get $seen $delvto] and $index drew the same delvto"
        }
        dict set seen $delvto $index
    }
    if {[dict size $seen] && [llength [lsort -unique [join [dict keys $seen]]]] == 1} {
        error "the ngspice samples drew no mismatch: every delvto is [lindex [dict keys $seen] 0 0]"
    }
}

# the six shifts of a sample from the corner's own delvto of each device, in the
# solver's order pd0 pd1 pg0 pg1 pu0 pu1
proc asaki::check::shifts {bases delvto} {
    lassign $delvto pd0 pd1 pg0 pg1 pu0 pu1
    list [expr {$pd0 - [dict get $bases pd]}] [expr {$pd1 - [dict get $bases pd]}] \
        [expr {$pg0 - [dict get $bases pg]}] [expr {$pg1 - [dict get $bases pg]}] \
        [expr {$pu0 - [dict get $bases pu]}] [expr {$pu1 - [dict get $bases pu]}]
}

# the solver's figures of each sample, at that sample's own six shifts
proc asaki::check::paired {devices bases vdd samples} {
    set draws {}
    foreach sample $samples {
        lappend draws {*}[shifts $bases [dict get $sample delvto]]
    }
    asaki::model::cells $devices $vdd $asaki::cell::points $draws
}

# one figure of the solver's lists
proc asaki::check::figure {cells name} {
    set index [lsearch -exact [asaki::model::figures] $name]
    if {$index < 0} {
        error "the solver gives no figure $name"
    }
    lmap cell $cells {lindex $cell $index}
}

# the paired figures of ngspice values and the model's values of the same samples:
# mean error (model less ngspice), sigma error (the model's sigma against ngspice's,
# relative to it), and the spread of the differences, also over the ngspice sigma,
# with the correlation of the two sides
proc asaki::check::errors {ngspice model} {
    set count [llength $ngspice]
    if {$count != [llength $model]} {
        error "$count ngspice values against [llength $model] model values"
    }
    if {$count < 2} {
        error "a comparison needs at least 2 pairs, not $count"
    }
    foreach value [concat $ngspice $model] {
        if {![string is double -strict $value] || abs($value) > 1e3} {
            error "a paired value '$value' is no number"
        }
    }
    set differences [lmap a $ngspice b $model {expr {$b - $a}}]
    set sigma [math::statistics::stdev $ngspice]
    if {!($sigma > 0)} {
        error "the ngspice values have no spread"
    }
    set model_sigma [math::statistics::stdev $model]
    set correlation [expr {$model_sigma > 0 ? [math::statistics::corr $ngspice $model] : ""}]
    dict create count $count \
        ngspice_mean [math::statistics::mean $ngspice] ngspice_sigma $sigma \
        model_mean [math::statistics::mean $model] model_sigma $model_sigma \
        mean_error [math::statistics::mean $differences] \
        sigma_error [expr {($model_sigma - $sigma) / $sigma}] \
        difference_sigma [math::statistics::stdev $differences] \
        difference_ratio [expr {[math::statistics::stdev $differences] / $sigma}] correlation $correlation
}

# the unpaired figures: the same two figures from independent sets of values
proc asaki::check::unpaired {ngspice model} {
    foreach list [list $ngspice $model] {
        if {[llength $list] < 2} {
            error "an unpaired comparison needs at least 2 values a side"
        }
    }
    set sigma [math::statistics::stdev $ngspice]
    if {!($sigma > 0)} {
        error "the ngspice values have no spread"
    }
    set model_sigma [math::statistics::stdev $model]
    dict create count [llength $model] \
        ngspice_mean [math::statistics::mean $ngspice] ngspice_sigma $sigma \
        model_mean [math::statistics::mean $model] model_sigma $model_sigma \
        mean_error [expr {[math::statistics::mean $model] - [math::statistics::mean $ngspice]}] \
        sigma_error [expr {($model_sigma - $sigma) / $sigma}]
}

# the rows on the paired read SNM, the specification's two and the project's on the
# pairing: each figure's size against its limit
proc asaki::check::judge {read} {
    variable rows
    lmap entry $rows {
        dict with entry {}
        set value [expr {abs([dict get $read $figure]) * $scale}]
        dict create row $row value $value limit $limit unit $unit met [expr {$value <= $limit}]
    }
}

proc asaki::check::misses {judged} {
    set misses {}
    foreach entry $judged {
        dict with entry {
            if {!$met} {
                lappend misses [format "%s: %.3g %s against at most %g %s" $row $value $unit $limit $unit]
            }
        }
    }
    return $misses
}

proc asaki::check::print {result} {
    dict with result {}
    puts [format "check     PD %s/%s  PG %s/%s  PU %s/%s um, %s and %s, %s, %s C, %s V, %d ngspice samples from seed %d, %s" \
        {*}[dict get $record pd] {*}[dict get $record pg] {*}[dict get $record pu] \
        [dict get $record n] [dict get $record p] $corner $temp $vdd $samples $seed \
        [expr {$netlist eq "" ? "schematic of the current cell" : $netlist}]]
    puts [format "%-32s %6s %12s %8s %12s %8s %11s %11s" figure pairs "ngspice mean" sigma "model mean" sigma \
        "mean error" "sigma error"]
    set lines [list "read SNM, paired (mV)" [dict get $paired read] \
        "read SNM, unpaired (mV)" $unpaired \
        "hold SNM, paired (mV)" [dict get $paired hold]]
    if {[dict size $write]} {
        lappend lines [format "write trip, %s %g C %g V (mV)" [dict get $write corner] [dict get $write temp] [dict get $write vdd]] \
            [dict get $write errors]
    }
    foreach {label entry} $lines {
        if {![dict size $entry]} {
            puts [format "%-32s %6s" $label -]
            continue
        }
        puts [format "%-32s %6d %12.2f %8.3f %12.2f %8.3f %+11.3f %+10.1f%%" $label [dict get $entry count] \
            [expr {1e3 * [dict get $entry ngspice_mean]}] [expr {1e3 * [dict get $entry ngspice_sigma]}] \
            [expr {1e3 * [dict get $entry model_mean]}] [expr {1e3 * [dict get $entry model_sigma]}] \
            [expr {1e3 * [dict get $entry mean_error]}] [expr {100 * [dict get $entry sigma_error]}]]
    }
    set read [dict get $paired read]
    set correlation none
    if {[dict get $read correlation] ne ""} {
        set correlation [format %.4f [dict get $read correlation]]
    }
    puts [format "paired read SNM: the differences have a sigma of %.3f mV, %.1f %% of the ngspice sigma, and the two sides a correlation of %s" \
        [expr {1e3 * [dict get $read difference_sigma]}] [expr {100 * [dict get $read difference_ratio]}] $correlation]
    foreach entry $rows {
        dict with entry {
            puts [format "%-23s %.3g %s against at most %g %s, %s" $row $value $unit $limit $unit \
                [expr {$met ? "met" : "missed"}]]
        }
    }
    puts "misses: [expr {[llength $misses] ? [join $misses {; }] : {none}}]"
    puts [format "time per cell-sample: ngspice %.2f s of CPU a hold and read run%s, the kit's load included;\
        model %.2f ms of CPU a cell, every figure" [dict get $times ngspice_read] \
        [expr {[dict get $times ngspice_write] eq "" ? "" : [format ", %.2f s a write run" [dict get $times ngspice_write]]}] \
        [expr {1e3 * [dict get $times model]}]]
    foreach note $notes {
        puts "note: $note"
    }
}

proc asaki::check::main {arguments} {
    variable write_corner
    variable write_temp
    variable write_vdd
    set command check
    set options [asaki::options::parse $command {against ngspice mc 40 seed 1 netlist {} corner tt cells 1000 write 1} \
        $arguments netlist]
    dict with options {}

    # inputs, all checked before the work folder is touched
    if {$against ne "ngspice"} {
        error "$command: -against takes ngspice, not '$against'"
    }
    set mc [asaki::options::integer $command mc $mc 2 10000]
    set seed [asaki::options::integer $command seed $seed 0 999999]
    set cells [asaki::options::integer $command cells $cells 2 1000000]
    set write [asaki::options::integer $command write $write 0 1]
    if {[catch {
        asaki::spice::library
        asaki::kit::check_corner $corner
    } problem]} {
        error "$command: $problem"
    }
    if {[catch {asaki::cell::record $dir} record]} {
        error "$command: $record"
    }
    set temp [dict get $record temp]
    set vdd [dict get $record vdd]
    if {$netlist ne ""} {
        set netlist [file normalize $netlist]
        if {[catch {
            set cell [netlist $netlist]
            against_record $cell $record $netlist
        } problem]} {
            error "$command: $problem"
        }
    }
    asaki::work::lock $command $dir
    set n [dict get $record n]
    set p [dict get $record p]
    set notes {}

    # the libraries' draws, the existing ones read before a missing one is built, and
    # the fitted devices where the samples run
    if {[catch {
        set normal [asaki::cell::normals $dir $n $p [dict get $record seed] $jobs $command used]
        set drop {{entries} {lmap entry $entries {lreplace $entry 1 1}}}
        if {[apply $drop $used] ne [apply $drop [dict get $record libraries]]} {
            error "the libraries in $dir are not the ones that cell eval took for the current cell: run cell eval again"
        }
        set normal
    } normal]} {
        error "$command: $normal"
    }
    set sizes [list [dict get $record pd] [dict get $record pg] [dict get $record pu]]
    if {[catch {asaki::cell::fitted $dir $n $p {*}$sizes $corner $temp $vdd $jobs $command} fits]} {
        error "$command: $fits"
    }
    set write_fits {}
    if {!$write} {
        lappend notes "the write trip at $write_corner, $write_temp C, $write_vdd V is not compared: -write 0"
    } elseif {[catch {asaki::cell::fitted $dir $n $p {*}$sizes $write_corner $write_temp $write_vdd $jobs $command} problem]} {
        lappend notes "the write trip at $write_corner, $write_temp C, $write_vdd V is not compared: $problem"
    } else {
        set write_fits $problem
    }
    set warnings [concat [dict get $fits warnings] [expr {[llength $write_fits] ? [dict get $write_fits warnings] : {}}]]

    # the ngspice samples, each in its own folder and process
    set folder [file join $dir runs check]
    file delete -force $folder
    file mkdir $folder
    if {$netlist eq ""} {
        set path [file normalize [file join $folder cell.spice]]
        fileutil::writeFile $path [schematic::schematic_text [list nfet sky130_fd_pr__$n pfet sky130_fd_pr__$p \
            pd_w [lindex $sizes 0 0] pd_l [lindex $sizes 0 1] pg_w [lindex $sizes 1 0] pg_l [lindex $sizes 1 1] \
            pu_w [lindex $sizes 2 0] pu_l [lindex $sizes 2 1]]]\n
        set cell [netlist $path]
    } else {
        set path $netlist
    }
    set folders {}
    variable kinds [dict create]
    for {set index 1} {$index <= $mc} {incr index} {
        set sample_seed [asaki::lib::sample_seed $seed $index]
        set run [file join $folder read [format sample_%04d $index]]
        asaki::spice::prepare $run [read_deck $cell $path $corner $temp $vdd $sample_seed $index]
        lappend folders $run
        dict set kinds $run [list read $index]
        if {[llength $write_fits]} {
            set run [file join $folder write [format sample_%04d $index]]
            asaki::spice::prepare $run [write_deck $cell $path $write_corner $write_temp $write_vdd $sample_seed $index]
            lappend folders $run
            dict set kinds $run [list write $index]
        }
    }
    puts stderr "$command: [llength $folders] ngspice runs of $mc samples, $jobs at once"
    variable found [dict create]
    asaki::spice::batch $folders $jobs [list apply {{cell vdd folder code} {
        lassign [dict get $asaki::check::kinds $folder] kind index
        if {$kind eq "read"} {
            if {[catch {asaki::check::read_sample $folder $code $cell $vdd} sample]} {
                error "check: sample $index: $sample"
            }
        } else {
            set sample [asaki::check::write_sample $folder $code $cell]
        }
        dict set asaki::check::found $kind $index $sample
    }} $cell $vdd] [list apply {{total done} {
        if {$done % 10 == 0 || $done == $total} {
            puts stderr "check: $done of $total ngspice runs done"
        }
    }} [llength $folders]] asaki::check::command
    set samples {}
    for {set index 1} {$index <= $mc} {incr index} {
        lappend samples [dict get $found read $index]
    }
    if {[catch {distinct $samples} problem]} {
        error "$command: $problem"
    }

    # the model at each sample's own shifts
    set started [own_cpu]
    set models [paired [dict get $fits devices $corner] [dict get $fits bases $corner] $vdd $samples]
    set model_time [expr {([own_cpu] - $started) / $mc}]
    set paired [dict create]
    foreach figure {read hold} {
        set ngspice [lmap sample $samples {dict get $sample $figure}]
        if {[catch {errors $ngspice [figure $models $figure]} entry]} {
            error "$command: the paired $figure SNM: $entry"
        }
        dict set paired $figure $entry
    }

    # the model's own draw of cells, as cell eval draws them
    if {[catch {
        set drawn [asaki::cell::draws $normal $cells [dict get $record seed] [list $corner] [dict get $fits spreads]]
        set solved [asaki::cell::solve $dir [list $corner] [dict get $fits devices] $vdd $drawn $jobs $command]
        unpaired [lmap sample $samples {dict get $sample read}] [figure [lindex $solved 0] read]
    } unpaired]} {
        error "$command: the unpaired read SNM: $unpaired"
    }

    # the write trip where both sides flip the cell
    set comparison [dict create]
    set write_cpu ""
    if {[llength $write_fits]} {
        set written {}
        set problems {}
        for {set index 1} {$index <= $mc} {incr index} {
            set sample [dict get $found write $index]
            if {[dict get $sample problem] ne ""} {
                lappend problems "sample $index: [dict get $sample problem]"
            } else {
                lappend written $sample
            }
        }
        set write_cpu [math::statistics::mean [lmap index [dict keys [dict get $found write]] {
            dict get $found write $index cpu
        }]]
        set trips {}
        set model_trips {}
        set unwritten 0
        if {[llength $written]} {
            set figures [paired [dict get $write_fits devices $write_corner] [dict get $write_fits bases $write_corner] \
                $write_vdd $written]
            foreach sample $written q [figure $figures written_q] qb [figure $figures written_qb] \
                    trip [figure $figures trip] {
                if {$q > 0 && $qb > 0} {
                    lappend trips [dict get $sample trip]
                    lappend model_trips $trip
                } else {
                    incr unwritten
                }
            }
        }
        dict set comparison corner $write_corner
        dict set comparison temp $write_temp
        dict set comparison vdd $write_vdd
        dict set comparison problems $problems
        dict set comparison samples [lmap index [lsort -integer [dict keys [dict get $found write]]] {
            dict get $found write $index
        }]
        dict set comparison unwritten $unwritten
        if {[catch {errors $trips $model_trips} errors]} {
            lappend notes "the write trip at $write_corner, $write_temp C, $write_vdd V: $errors"
            set errors {}
        }
        dict set comparison errors $errors
        if {[llength $problems]} {
            lappend notes "[llength $problems] of $mc write runs gave no write trip in ngspice: [join $problems {; }]"
        }
        if {$unwritten} {
            lappend notes "$unwritten samples that ngspice writes are not written in the model"
        }
    }

    set judged [judge [dict get $paired read]]
    set notes [concat $notes $warnings]
    set result [dict create record $record netlist $netlist corner $corner temp $temp vdd $vdd \
        samples $mc seed $seed paired $paired unpaired $unpaired write $comparison rows $judged \
        misses [misses $judged] draws $samples notes $notes \
        times [dict create ngspice_read [math::statistics::mean [lmap sample $samples {dict get $sample cpu}]] \
            ngspice_write $write_cpu model $model_time]]
    print $result
    return $result
}

proc asaki::check {args} {
    asaki::check::main $args
}
