source tests/common.tcl
lappend auto_path [file join $tests::root tcl]
package require asaki

namespace eval tests::check {
    namespace path ::tests
    variable folder [file normalize build/tests/check]
    variable fixtures [file normalize tests/fixtures/lib]
    variable cases [file normalize tests/cases]
    variable shipped {-pd 0.84/0.35 -pg 1.68/0.8 -pu 0.42/6}
    file delete -force $folder
    file mkdir $folder
}

# a record of the shipped cell without any fit, for the input checks
proc tests::check::record {name} {
    variable folder
    set work [file join $folder $name]
    file mkdir $work
    asaki::cell::write_lines [asaki::cell::record_path $work] [list format $asaki::cell::record_format \
        n nfet_01v8_lvt p pfet_01v8_lvt pd {0.84 0.35} pg {1.68 0.8} pu {0.42 6} vdd 0.6 temp 27 \
        corners tt seed 1 mc 20 libraries {{n nfet.csv 11 200 0000000000000000} {p pfet.csv 12 200 0000000000000000}}]
    return $work
}

proc tests::check::pairs {path} {
    set ngspice {}
    set model {}
    foreach line [split [contents $path] \n] {
        if {[string match #* $line] || [string trim $line] eq ""} continue
        lassign $line a b
        lappend ngspice [expr {$a / 1e3}]
        lappend model [expr {$b / 1e3}]
    }
    list $ngspice $model
}

# the netlist reader

test check-netlist-schematic {the schematic of the shipped cell gives its devices, sizes and instances} -body {
    asaki::check::netlist cells/asaki_sram6t.spice
} -result {instances {pd0 xpd0 pd1 xpd1 pg0 xpg0 pg1 xpg1 pu0 xpu0 pu1 xpu1} pd {0.84 0.35} n nfet_01v8_lvt pg {1.68 0.8} pu {0.42 6} p pfet_01v8_lvt}

test check-netlist-extracted {a netlist in Magic's extracted form gives each numbered device its place} -body {
    asaki::check::netlist [file join $tests::check::cases check_extracted.spice]
} -result {instances {pd0 x4 pd1 x5 pg0 x1 pg1 x0 pu0 x2 pu1 x3} pd {0.84 0.35} n nfet_01v8_lvt pg {1.68 0.8} pu {0.42 6} p pfet_01v8_lvt}

# the extracted case with one line changed, written to the test folder
proc tests::check::altered {name from to} {
    variable folder
    variable cases
    set text [contents [file join $cases check_extracted.spice]]
    if {[string first $from $text] < 0} {
        error "no '$from' in the extracted case"
    }
    set path [file join $folder $name.spice]
    fileutil::writeFile $path [string map [list $from $to] $text]\n
    return $path
}

test check-netlist-refused {a netlist without a whole, single-device 6T cell is refused, each with its reason} -body {
    set cases {
        missing_pg1 {X0 BLB WL qb VSS sky130_fd_pr__nfet_01v8_lvt ad=0.4788 pd=3.93 as=0.2037 ps=1.96 w=1.68 l=0.8} {}
        two_pd0 {X5 qb q VSS VSS} {X5 q qb VSS VSS}
        no_place {X4 q qb VSS VSS} {X4 q q VSS VSS}
        bulk {X4 q qb VSS VSS} {X4 q qb VSS VDD}
        multiplied {w=0.84 l=0.35} {w=0.84 l=0.35 m=2}
        pull_downs_differ {X5 qb q VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.2037 pd=1.96 as=0.2394 ps=2.25 w=0.84 l=0.35} {X5 qb q VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.4}
        mixed {X5 qb q VSS VSS sky130_fd_pr__nfet_01v8_lvt} {X5 qb q VSS VSS sky130_fd_pr__nfet_01v8}
        resistor {Cw0 BL BLB 7.857e-17} {R0 BL BLB 10}
        no_width {w=1.68 l=0.8} {l=0.8}
        no_ends {.ends asaki_sram6t} {}
        other_cell {.subckt asaki_sram6t} {.subckt other_cell}
        four_ports {WL BL BLB VDD VSS} {WL BL BLB VDD}
        capacitor_no_value {Cw0 BL BLB 7.857e-17} {Cw0 BL BLB}
        capacitor_word {Cw0 BL BLB 7.857e-17} {Cw0 BL BLB lots}
        width_twice {w=0.84 l=0.35} {w=0.84 w=0.84 l=0.35}
    }
    set refused {}
    foreach {name from to} $cases {
        if {[catch {asaki::check::netlist [tests::check::altered $name $from $to]} problem]} {
            lappend refused $name
        } else {
            lappend refused "$name passed"
        }
    }
    lappend refused [catch {asaki::check::netlist [file join $tests::check::folder none.spice]}]
} -result {missing_pg1 two_pd0 no_place bulk multiplied pull_downs_differ mixed resistor no_width no_ends other_cell four_ports capacitor_no_value capacitor_word width_twice 1}

test check-netlist-comment {inline comments after a dollar sign or a semicolon are dropped, as ngspice drops them} -body {
    set path [tests::check::altered comment {w=0.84 l=0.35} {w=0.84 l=0.35 $ pull-down}]
    fileutil::writeFile $path [string map {{Cw2 q qb 5.5282e-16} {Cw2 q qb 5.5282e-16 ; storage nodes}} [tests::contents $path]]\n
    dict get [asaki::check::netlist $path] pd
} -result {0.84 0.35}

test check-netlist-message {a missing pass gate is named in the error} -body {
    catch {asaki::check::netlist [tests::check::altered missing_message \
        {X0 BLB WL qb VSS sky130_fd_pr__nfet_01v8_lvt ad=0.4788 pd=3.93 as=0.2037 ps=1.96 w=1.68 l=0.8} {}]} problem
    regsub {^\S+: } $problem {}
} -result {asaki_sram6t has no transistor in the place of PG1}

# input checks, all before the work folder is touched

test check-no-record {check in a folder without a current cell stops with an error and leaves it as it was} -body {
    set work [file join $tests::check::folder empty]
    file mkdir $work
    set before [tests::snapshot $work]
    list [catch {asaki check -against ngspice -mc 3 -dir $work} problem] $problem [expr {[tests::snapshot $work] eq $before}]
} -match glob -result {1 {check: no current cell in *: run asaki cell eval first} 1}

test check-refused-options {-against other than ngspice, -mc 1, an unknown corner and an unknown option are refused; the folder stays as it was} -body {
    set work [tests::check::record options]
    set before [tests::snapshot $work]
    set problems {}
    foreach arguments {{-against spectre} {-mc 1} {-mc x} {-corner nokit} {-cells 1} {-seed -1} {-samples 3} {-write 2}} {
        catch {asaki check -mc 3 -dir $work {*}$arguments} problem
        lappend problems $problem
    }
    list {*}$problems [expr {[tests::snapshot $work] eq $before}]
} -match glob -result {{check: -against takes ngspice, not 'spectre'} {check: -mc must lie between 2 and 10000, not 1} {check: -mc takes a whole number, not 'x'} {check: unknown corner 'nokit'*} {check: -cells must lie between 2 and 1000000, not 1} {check: -seed takes a whole number, not '-1'} {check: unknown option '-samples'*} {check: -write must lie between 0 and 1, not 2} 1}

test check-refused-dir-file {a -dir that is a regular file is refused as no folder} -body {
    set path [file join $tests::check::folder dir_file]
    fileutil::writeFile $path "text\n"
    list [catch {asaki check -mc 3 -dir $path} problem] [expr {$problem eq "check: -dir $path is no folder: $path is a file"}] \
        [tests::contents $path]
} -result {1 1 text}

test check-netlist-other-pass-gate {a netlist whose pass gate differs from the current cell is refused, and the folder stays as it was} -body {
    set work [tests::check::record netlist]
    set path [tests::check::altered other_pg {w=1.68 l=0.8} {w=0.84 l=0.8}]
    set before [tests::snapshot $work]
    list [catch {asaki check -against ngspice -mc 3 -netlist $path -dir $work} problem] $problem \
        [expr {[tests::snapshot $work] eq $before}]
} -match glob -result {1 {check: the netlist * has a pass gate of W 0.84 L 0.8 um, the current cell W 1.68 L 0.8 um} 1}

test check-netlist-other-device {a netlist of other devices than the current cell is refused} -body {
    set work [tests::check::record device]
    set path [tests::check::altered other_device sky130_fd_pr__nfet_01v8_lvt sky130_fd_pr__nfet_01v8]
    list [catch {asaki check -mc 3 -netlist $path -dir $work} problem] $problem
} -match glob -result {1 {check: the netlist * has nfet_01v8, the current cell nfet_01v8_lvt}}

test check-garbled-record {a garbled current cell record is refused} -body {
    set work [tests::check::record garbled]
    set path [asaki::cell::record_path $work]
    fileutil::writeFile $path [string map {{pg {1.68 0.8}} {pg x}} [tests::contents $path]]\n
    list [catch {asaki check -mc 3 -dir $work} problem] $problem
} -match glob -result {1 {check: cell record *: pg is not a W and an L}}

test check-record-refused {a record whose seed or count is no number, whose device is of the wrong kind or whose size the kit lacks is refused before anything is written (design review R37)} -body {
    set found {}
    foreach {name from to} {
        seed {seed 1} {seed x}
        count {mc 20} {mc 2.5}
        device {n nfet_01v8_lvt} {n pfet_01v8_lvt}
        kit {p pfet_01v8_lvt} {p nokit}
        size {pu {0.42 6}} {pu {0.42 0.2}}
    } {
        set work [tests::check::record record_$name]
        set path [asaki::cell::record_path $work]
        fileutil::writeFile $path [string map [list $from $to] [tests::contents $path]]\n
        set before [tests::snapshot $work]
        set failed [catch {asaki check -mc 3 -dir $work} problem]
        lappend found $name $failed [expr {[tests::snapshot $work] eq $before}] [string match "check: cell record *" $problem]
    }
    return $found
} -result {seed 1 1 1 count 1 1 1 device 1 1 1 kit 1 1 1 size 1 1 1}

test check-garbled-library {a truncated library in the work folder is refused before any fit or run, and the folder stays as it was (R37)} -body {
    set work [tests::check::record library]
    file mkdir [file join $work lib]
    set path [file join $work lib [file tail [glob -directory $tests::check::fixtures pfet*.csv]]]
    set text [tests::contents [file join $tests::check::fixtures [file tail $path]]]
    fileutil::writeFile $path [string range $text 0 end-40]
    set before [tests::snapshot $work]
    list [catch {asaki check -mc 3 -dir $work} problem] [string match "check: library * does not end with a whole line" $problem] \
        [expr {[tests::snapshot $work] eq $before}]
} -result {1 1 1}

# paired figures: the hand calculation on five committed pairs, each limit, both senses

test check-errors-hand {the paired figures of the five committed pairs against a hand calculation} -body {
    set result [asaki::check::errors {*}[tests::check::pairs [file join $tests::check::cases check_pairs.txt]]]
    # ngspice: mean 100 mV, squares about it 0 + 16 + 16 + 4 + 4 = 40, sigma sqrt(40 / 4) = 3.1623 mV
    # model: mean 507.5 / 5 = 101.5 mV, squares 0.25 + 20.25 + 20.25 + 6.25 + 4 = 51, sigma sqrt(51 / 4) = 3.5707 mV
    # mean error 101.5 - 100 = +1.5 mV; sigma error sqrt(12.75 / 10) - 1 = +12.916 %
    # differences 1, 2, 1, 2, 1.5 mV: mean 1.5, squares 0.25 + 0.25 + 0.25 + 0.25 + 0 = 1, sigma 0.5 mV
    lmap {key scale digits} {mean_error 1e3 4 sigma_error 100 3 difference_sigma 1e3 4 ngspice_sigma 1e3 4 model_sigma 1e3 4 count 1 0} {
        format %.${digits}f [expr {$scale * [dict get $result $key]}]
    }
} -result {1.5000 12.916 0.5000 3.1623 3.5707 5}

test check-errors-hand-ratio {the spread of the five committed pairs' differences over the ngspice sigma, 0.5 / 3.1623 mV} -body {
    set result [asaki::check::errors {*}[tests::check::pairs [file join $tests::check::cases check_pairs.txt]]]
    format %.2f [expr {100 * [dict get $result difference_ratio]}]
} -result 15.81

test check-errors-sense {the sigma error is relative to the ngspice sigma: 2 and 3 mV give +50 %, swapped -33.3 %} -body {
    set narrow {0.100 0.102 0.104}
    set wide {0.100 0.103 0.106}
    list [format %.1f [expr {100 * [dict get [asaki::check::errors $narrow $wide] sigma_error]}]] \
        [format %.1f [expr {100 * [dict get [asaki::check::errors $wide $narrow] sigma_error]}]] \
        [format %.1f [expr {1e3 * [dict get [asaki::check::errors $narrow $wide] mean_error]}]] \
        [format %.1f [expr {1e3 * [dict get [asaki::check::errors $wide $narrow] mean_error]}]]
} -result {50.0 -33.3 1.0 -1.0}

# a paired read SNM with the given mean error in mV, sigma error in % and spread of
# the differences in % of the ngspice sigma
proc tests::check::judged {mean sigma {spread 0}} {
    set rows [asaki::check::judge [dict create mean_error [expr {$mean / 1e3}] sigma_error [expr {$sigma / 100.0}] \
        difference_ratio [expr {$spread / 100.0}]]]
    lmap row $rows {dict get $row met}
}

test check-limit-mean {a mean error just past 5 mV misses its row in either sense; just inside it meets} -body {
    list [tests::check::judged 5.001 0] [tests::check::judged -5.001 0] [tests::check::judged 4.999 0] \
        [tests::check::judged -4.999 0] [tests::check::judged 5 0]
} -result {{0 1 1} {0 1 1} {1 1 1} {1 1 1} {1 1 1}}

test check-limit-sigma {a sigma error just past 20 % misses its row in either sense; just inside it meets} -body {
    list [tests::check::judged 0 20.01] [tests::check::judged 0 -20.01] [tests::check::judged 0 19.99] \
        [tests::check::judged 0 -19.99]
} -result {{1 0 1} {1 0 1} {1 1 1} {1 1 1}}

test check-limit-pairing {paired differences just past 25 % of the ngspice sigma miss the project's pairing row; just inside meet it} -body {
    list [tests::check::judged 0 0 25.01] [tests::check::judged 0 0 24.99]
} -result {{1 1 0} {1 1 1}}

test check-limit-misses {the misses name each row past its limit with the figure} -body {
    asaki::check::misses [asaki::check::judge [dict create mean_error -0.0062 sigma_error 0.25 difference_ratio 0.3]]
} -result {{model_rsnm_mean_error: 6.2 mV against at most 5 mV} {model_rsnm_sigma_error: 25 % against at most 20 %} {model_rsnm_pairing: 30 % against at most 25 %}}

test check-limit-through-errors {pairs whose model lies 5.01 mV above ngspice miss the mean row, 4.99 mV meet it} -body {
    set ngspice {0.100 0.104 0.098}
    lmap offset {0.00501 0.00499} {
        set model [lmap value $ngspice {expr {$value + $offset}}]
        lindex [lmap row [asaki::check::judge [asaki::check::errors $ngspice $model]] {dict get $row met}] 0
    }
} -result {0 1}

test check-errors-garbled {a word, unequal counts, a single pair and ngspice values without spread are refused} -body {
    lmap case {
        {{0.1 x 0.12} {0.1 0.11 0.12}}
        {{0.1 0.11 0.12} {0.1 0.11}}
        {{0.1} {0.1}}
        {{0.1 0.1 0.1} {0.1 0.11 0.12}}
        {{0.1 0.11 Inf} {0.1 0.11 0.12}}
    } {
        catch {asaki::check::errors {*}$case}
    }
} -result {1 1 1 1 1}

test check-unpaired-garbled {an unpaired comparison needs two values a side and ngspice spread} -body {
    list [catch {asaki::check::unpaired {0.1} {0.1 0.2}}] [catch {asaki::check::unpaired {0.1 0.1} {0.1 0.2}}] \
        [format %.1f [expr {1e3 * [dict get [asaki::check::unpaired {0.100 0.102} {0.101 0.103 0.105}] mean_error]}]]
} -result {1 1 2.0}

# CPU time of a run

test check-cpu-hand {the children's line of the shell's times, minutes included, in seconds} -body {
    set path [file join $tests::check::folder times.txt]
    fileutil::writeFile $path "0m0.002s 0m0.000s\n1m2.500s 0m0.250s\n"
    asaki::check::cpu $path
} -result 62.75

test check-cpu-garbled {a missing or garbled times file is refused} -body {
    set path [file join $tests::check::folder times_garbled.txt]
    fileutil::writeFile $path "0m0.002s 0m0.000s\n"
    list [catch {asaki::check::cpu $path}] [catch {asaki::check::cpu [file join $tests::check::folder none.txt]}]
} -result {1 1}

test check-cpu-second-measure {the CPU time that a run reports agrees with /usr/bin/time on the same process within 20 %} -body {
    # a stand-in ngspice that spends about a second of CPU under /usr/bin/time
    set bin [file join $tests::check::folder bin]
    file mkdir $bin
    fileutil::writeFile [file join $bin busy.tcl] {set x 0; for {set i 0} {$i < 2000000} {incr i} {incr x}}
    fileutil::writeFile [file join $bin ngspice] "#!/bin/sh\nexec /usr/bin/time -f '%U %S' -o usr_time.txt [info nameofexecutable] [file join $bin busy.tcl]\n"
    file attributes [file join $bin ngspice] -permissions 0755
    set run [file join $tests::check::folder cpu_run]
    asaki::spice::prepare $run "* unused"
    set path $::env(PATH)
    set ::env(PATH) $bin:$path
    try {
        set code [string trim [exec {*}[asaki::check::command $run]]]
    } finally {
        set ::env(PATH) $path
    }
    lassign [tests::contents [file join $run usr_time.txt]] user system
    set second [expr {$user + $system}]
    set first [asaki::check::cpu [file join $run cpu.txt]]
    list $code [expr {$second > 0.2}] [expr {abs($first / $second - 1) <= 0.2 ? "within" : "$first against $second"}]
} -result {0 1 within}

test check-own-cpu {the command's own CPU time over a busy loop against the wall clock: between 0.5 and 1.1 of it} -body {
    set wall [clock microseconds]
    set cpu [asaki::check::own_cpu]
    set x 0
    for {set i 0} {$i < 3000000} {incr i} {
        incr x
    }
    set cpu [expr {[asaki::check::own_cpu] - $cpu}]
    set wall [expr {([clock microseconds] - $wall) / 1e6}]
    expr {$cpu >= 0.5 * $wall && $cpu <= 1.1 * $wall ? "within" : "$cpu s of CPU in $wall s"}
} -result within

test check-cores-omp {the default job count is the cores of the affinity mask, whatever OMP_NUM_THREADS says} -body {
    exec env OMP_NUM_THREADS=1 taskset -c 0,1 [info nameofexecutable] << {
        source tcl/spice.tcl
        source tcl/options.tcl
        puts [asaki::options::cores]
    }
} -result 2

# the usage lines of the README in order, from an empty work folder, in one tclsh

test check-usage-lines {lib build of both devices, cell eval and check in one tclsh from an empty work folder, with small counts (design review R5)} -body {
    set work [file join $tests::check::folder usage]
    file mkdir $work
    set script [file join $tests::check::folder usage.tcl]
    fileutil::writeFile $script [string map [list %root% $tests::root %work% $work] {
        lappend auto_path %root%/tcl
        package require asaki
        cd %work%
        asaki lib build -dev nfet_01v8_lvt -w 0.42 -l 0.15 -samples 2 -seed 11
        asaki lib build -dev pfet_01v8_lvt -w 0.42 -l 0.35 -samples 2 -seed 12
        asaki cell eval -vdd 0.6 -pd 0.84/0.15 -pg 0.42/0.15 -pu 0.42/0.35 -corners tt -mc 20
        set result [asaki check -against ngspice -mc 3 -seed 5 -cells 20]
        set read [dict get $result paired read]
        puts "usage: [dict get $result record pd] [dict get $result record pg] [dict get $result record pu]\
            [dict get $read count] [llength [lsort -unique [lmap sample [dict get $result draws] {dict get $sample delvto}]]]\
            [expr {abs([dict get $read mean_error]) < 0.005}]"
    }]
    lassign [tests::call $tests::check::folder usage [info nameofexecutable] $script] status output errors
    if {$status} {
        error "the usage lines failed: $errors"
    }
    regexp -line {^usage: .*$} $output
} -result 1

test check-usage-lines-figures {the usage lines act on one cell, three samples that differ, within 5 mV} -body {
    regexp -line -inline {^usage: .*$} [tests::contents [file join $tests::check::folder usage.out]]
} -result {{usage: 0.84 0.15 0.42 0.15 0.42 0.35 3 3 1}}

# the shipped cell against its extracted form, with the write trip

namespace eval tests::check {
    variable result {}
    variable evaluated {}
}

# check of the shipped cell, once; its unpaired cells are the 20 that cell eval drew
proc tests::check::shipped {} {
    variable result
    variable evaluated
    variable shipped
    variable cases
    variable folder
    if {![dict size $result]} {
        set work [file join $folder shipped]
        file mkdir [file join $work lib]
        foreach library [glob -directory $tests::check::fixtures *.csv] {
            file copy -force $library [file join $work lib]
        }
        set evaluated [asaki cell eval -dir $work -corners tt -mc 20 {*}$shipped]
        set result [asaki check -against ngspice -mc 6 -seed 5 -cells 20 \
            -netlist [file join $cases check_extracted.spice] -dir $work]
    }
    return $result
}

test check-shipped {the shipped cell: six samples that differ, paired read and hold SNM and write trip within the rows' limits} -body {
    set result [tests::check::shipped]
    set read [dict get $result paired read]
    set hold [dict get $result paired hold]
    set trip [dict get $result write errors]
    list [dict get $read count] [dict get $trip count] [llength [dict get $result misses]] \
        [expr {abs([dict get $read mean_error]) < 0.005}] [expr {abs([dict get $hold mean_error]) < 0.005}] \
        [expr {abs([dict get $trip mean_error]) < 0.005}] [expr {[dict get $read correlation] > 0.9}]
} -output * -match glob -result {6 6 0 1 1 1 1}

test check-shipped-bench {sample 1's read and hold SNM against the project's read and hold benches run apart with the same seed, within 0.01 mV} -body {
    set result [tests::check::shipped]
    set sample [lindex [dict get $result draws] 0]
    set seed [asaki::lib::sample_seed 5 1]
    set found {}
    foreach bench {read hold} {
        set path [file join $tests::check::folder bench_$bench]
        asaki::spice::run $path [tests::deck_at "$bench bench of check sample 1" tt_mm 27 0.6 ".option seed=$seed" \
            [tests::include tests/cases/check_extracted.spice] [tests::include benches/$bench.sp]]
        lappend found [expr {abs([snm::margin $path 0.6] - [dict get $sample $bench]) <= 1e-5}]
    }
    return $found
} -result {1 1}

test check-shipped-write-bench {sample 1's write trip against the project's write bench run apart at fs, -40 C, 0.57 V with the same seed, within 0.01 mV} -body {
    set result [tests::check::shipped]
    set path [file join $tests::check::folder bench_write]
    set log [asaki::spice::run $path [tests::deck_at "write bench of check sample 1" fs_mm -40 0.57 \
        ".option seed=[asaki::lib::sample_seed 5 1]" [tests::include tests/cases/check_extracted.spice] \
        [tests::include benches/write.sp]]]
    set trip [asaki::spice::value $log write_trip_mv]
    set sample [lindex [dict get $result write samples] 0]
    expr {abs($trip / 1e3 - [dict get $sample trip]) <= 1e-5 ? "within" : "$trip mV against [dict get $sample trip] V"}
} -result within

test check-shipped-unpaired {the unpaired model cells are those that cell eval drew: the same mean and sigma of read SNM} -body {
    set result [tests::check::shipped]
    set unpaired [dict get $result unpaired]
    set read [dict get $tests::check::evaluated corners tt read]
    list [dict get $unpaired count] [expr {abs([dict get $unpaired model_mean] - [dict get $read mean]) < 1e-12}] \
        [expr {abs([dict get $unpaired model_sigma] - [dict get $read sigma]) < 1e-12}]
} -result {20 1 1}

test check-shipped-solver {sample 1's model read SNM is the solver's at its six delvto less each device's own} -body {
    set result [tests::check::shipped]
    set sample [lindex [dict get $result draws] 0]
    set work [file join $tests::check::folder shipped]
    set fits [asaki::cell::fitted $work nfet_01v8_lvt pfet_01v8_lvt {0.84 0.35} {1.68 0.8} {0.42 6} tt 27 0.6 1 test]
    set bases [dict get $fits bases tt]
    lassign [dict get $sample delvto] pd0 pd1 pg0 pg1 pu0 pu1
    set shifts [list [expr {$pd0 - [dict get $bases pd]}] [expr {$pd1 - [dict get $bases pd]}] \
        [expr {$pg0 - [dict get $bases pg]}] [expr {$pg1 - [dict get $bases pg]}] \
        [expr {$pu0 - [dict get $bases pu]}] [expr {$pu1 - [dict get $bases pu]}]]
    set cell [lindex [asaki::model::cells [dict get $fits devices tt] 0.6 $asaki::cell::points $shifts] 0]
    set paired [asaki::check::paired [dict get $fits devices tt] $bases 0.6 [list $sample]]
    expr {[lindex $paired 0] eq $cell}
} -result 1

# planted bugs in a copy of the package, run on the shipped cell's samples

proc tests::check::planted {name} {
    variable folder
    set copy [file join $folder planted_$name]
    file delete -force $copy
    foreach path {tcl benches/snm.tcl benches/read.sp benches/write.sp benches/butterfly.inc layout/schematic.tcl layout/geometry.tcl \
            layout/bitline_estimate.tcl cells build/lib} {
        file mkdir [file dirname [file join $copy $path]]
        file copy [file join $tests::root $path] [file join $copy $path]
    }
    exec patch -p1 -s -d $copy -i [file join $tests::root tests faults check_$name.patch]

    set result [shipped]
    set work [file join $folder shipped]
    set child [interp create]
    try {
        $child eval [list lappend auto_path [file join $copy tcl]]
        $child eval {package require asaki}
        $child eval [list set work $work]
        $child eval [list set samples [dict get $result draws]]
        $child eval {
            set fits [asaki::cell::fitted $work nfet_01v8_lvt pfet_01v8_lvt {0.84 0.35} {1.68 0.8} {0.42 6} tt 27 0.6 1 test]
            set models [asaki::check::paired [dict get $fits devices tt] [dict get $fits bases tt] 0.6 $samples]
            asaki::check::errors [lmap sample $samples {dict get $sample read}] [asaki::check::figure $models read]
        }
    } finally {
        interp delete $child
    }
}

test check-planted-next-sample {each ngspice sample paired with the model of the next: the sigma error exceeds its limit} -body {
    set read [tests::check::planted next_sample]
    expr {abs([dict get $read sigma_error]) > 0.20 ? "caught" : [format "sigma error %.2f %%" [expr {100 * [dict get $read sigma_error]}]]}
} -result caught

test check-planted-next-sample-differences {each ngspice sample paired with the model of the next: the pairing row, met without the bug, is missed} -body {
    set read [tests::check::planted next_sample]
    set plain [dict get [tests::check::shipped] paired read]
    list [lmap row [asaki::check::judge $plain] {dict get $row met}] [lmap row [asaki::check::judge $read] {dict get $row met}]
} -result {{1 1 1} {1 1 0}}

test check-planted-swapped-pull-downs {the two pull-downs' shifts swapped: the paired mean error moves by more than three of its standard errors} -body {
    set read [tests::check::planted swapped_pull_downs]
    set plain [dict get [tests::check::shipped] paired read]
    set moved [expr {abs([dict get $read mean_error] - [dict get $plain mean_error])}]
    set error [expr {[dict get $plain difference_sigma] / sqrt([dict get $plain count])}]
    expr {$moved > 3 * $error ? "moved" : [format "moved %.3f mV against %.3f mV" [expr {1e3 * $moved}] [expr {3e3 * $error}]]}
} -result moved

test check-planted-swapped-pull-downs-pairing {the two pull-downs' shifts swapped: the pairing row, met without the bug, is missed} -body {
    set read [tests::check::planted swapped_pull_downs]
    lmap row [asaki::check::judge $read] {dict get $row met}
} -result {1 1 0}
