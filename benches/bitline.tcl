#!/usr/bin/env tclsh

package require cmdline

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root tcl spice.tcl]
source [file join $root tcl bitline.tcl]

proc usage {{problem ""}} {
    if {$problem ne ""} {
        puts stderr "bitline: $problem"
    }
    puts stderr "usage: tclsh benches/bitline.tcl \[-netlist PATH | -extract FOLDER\] \[-cell NAME\] \[-sizes FILE\] \[-gds PATH\] \[-array\] \[-dir FOLDER\] \[-output PATH\]"
    exit 2
}

proc fail {message} {
    puts stderr "bitline: $message"
    exit 1
}

# a path inside the repository is kept relative to it
proc relative {path} {
    global root
    set path [file normalize $path]
    if {[string first $root/ $path] == 0} {
        return [string range $path [string length $root/] end]
    }
    return $path
}

proc magic_rcfile {} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        fail "PDK_ROOT is not set"
    }
    set rcfile [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    if {![file readable $rcfile]} {
        fail "cannot read Magic's start-up file $rcfile"
    }
    return $rcfile
}

# Magic on a script in FOLDER, which exits 1 when the script fails; the last
# lines of its log on failure
proc magic {folder script netlist} {
    set log [file join $folder magic.log]
    set status [catch {exec sh -c {cd "$1" && exec magic -dnull -noconsole -rcfile "$2" "$3"} \
        magic $folder [magic_rcfile] $script < /dev/null > $log 2>@1} problem]
    if {$status || ![file isfile $netlist]} {
        set lines [expr {[file readable $log] ? [lrange [split [string trim [fileutil::cat $log]] \n] end-2 end] : [list $problem]}]
        fail "the extraction failed, see $log:\n[join $lines \n]"
    }
}

# the extracted cell from layout/extract.tcl
proc extract {folder cell gds sizes} {
    global env root
    file mkdir $folder
    set netlist [file join $folder $cell.spice]
    file delete $netlist
    set saved [array get env ASAKI_*]
    array set env [list ASAKI_OUT $folder ASAKI_CELL $cell ASAKI_GDS $gds ASAKI_SIZES $sizes]
    magic $folder [file join $root layout extract.tcl] $netlist
    foreach name {ASAKI_OUT ASAKI_CELL ASAKI_GDS ASAKI_SIZES} {
        unset env($name)
    }
    array set env $saved
    return $netlist
}

# The built 2x2 array flattened and extracted, every capacitor kept, and a
# column of two of them, the second 2 pitches up, which continues the mirrored
# array. The array's hierarchical extraction adds up the shared drain of the
# two cells in a column from both cells' copies of it, so each is flattened
# first. Returns the two netlists.
proc extract_array {folder cell gds height} {
    file mkdir $folder
    set array ${cell}_2x2
    set pair [file join $folder ${array}_flat.spice]
    set column [file join $folder ${array}_column.spice]
    file delete $pair $column
    set script [file join $folder array_extract.tcl]
    set channel [open $script w]
    puts $channel [string map [list %GDS% [list $gds] %ARRAY% $array %FOLDER% [list $folder] \
            %PAIR% [list $pair] %COLUMN% [list $column] %SHIFT% [format %.3fum [expr {2 * $height / 1000.0}]] \
            %MAGIC% [list [file join $::root layout magic.tcl]]] {
source %MAGIC%
proc netlist {path} {
    extract_netlist %FOLDER% $path.tmp
    file rename -force $path.tmp $path
}
if {[catch {
    if {![file readable %GDS%]} {
        error "cannot read %GDS%: run make layout sets"
    }
    gds read %GDS%
    load %ARRAY%
    flatten %ARRAY%_flat
    load %ARRAY%_flat
    select top cell
    set index 0
    foreach name {WL0 WL1 BL0 BLB0 BL1 BLB1 VDD VSS} {
        port $name make [incr index]
        if {[port $name index] ne $index} {
            error "no label $name in %GDS% to make port $index of"
        }
    }
    netlist %PAIR%

    load %ARRAY%_stack
    box values 0 0 0 0
    getcell %ARRAY%_flat child 0 0 parent 0 0
    identify lower
    getcell %ARRAY%_flat child 0 0 parent 0 %SHIFT%
    identify upper
    select top cell
    flatten %ARRAY%_column
    load %ARRAY%_column
    select top cell
    netlist %COLUMN%
} problem]} {
    puts "extract: $problem"
    exit 1
}
quit -noprompt
}]
    close $channel
    magic $folder $script $column
    if {![file isfile $pair]} {
        fail "the extraction wrote no $pair"
    }
    list $pair $column
}

# The subcircuit of a flattened netlist as the nodes that a column's bench
# ties: its word lines, the bit lines of the column, the other bit lines, VDD,
# VSS, and Q and QB of each cell on the column, the first cell first. A net of
# the column that joins both copies of the array takes either copy's name.
proc column_ports {netlist subckt copies} {
    set text [fileutil::cat $netlist]
    if {![regexp -line "^\\.subckt\\s+${subckt}(?:\[ \\t\].*)?\$" $text]} {
        fail "no subcircuit $subckt in $netlist"
    }
    set nodes [dict create]
    foreach {line first second third fourth} [regexp -all -inline -line {^[XC]\S*\s+(\S+)\s+(\S+)(?:\s+(\S+)\s+(\S+))?} $text] {
        foreach node [list $first $second $third $fourth] {
            dict set nodes $node 1
        }
    }
    set found {}
    foreach name {WL0 WL1} {
        foreach copy $copies {
            lappend found $copy$name
        }
    }
    foreach name {BL0 BLB0 BL1 BLB1 VDD VSS} {
        set named [lmap copy $copies {string cat $copy $name}]
        set present [lmap node $named {expr {[dict exists $nodes $node] ? $node : [continue]}}]
        if {[llength $present] != 1} {
            fail "the flattened array in $netlist has [llength $present] nets $name of [join $named { and }], not one"
        }
        lappend found [lindex $present 0]
    }
    foreach copy $copies {
        foreach instance {X00 X01} {
            lappend found $copy$instance.Q $copy$instance.QB
        }
    }
    foreach node $found {
        if {![dict exists $nodes $node]} {
            fail "the flattened array in $netlist has no node $node"
        }
    }
    set devices [llength [regexp -all -inline -line {^X\S*\s.*sky130_fd_pr__\S+\s.*$} $text]]
    if {$devices != 24 * [llength $copies]} {
        fail "the flattened array in $netlist has $devices devices, not [expr {24 * [llength $copies]}]"
    }
    if {![regexp -line {^C\S*\s+\S+\s+\S+\s+\S+} $text]} {
        fail "no parasitic capacitance in $netlist"
    }
    return $found
}

# The bench text of BL on a column of the flattened array: its netlist with
# the ports the column ties, a subcircuit asaki_bitline_column of the bench's
# five ports in place of the cell, every word line low, the other bit lines at
# vdd, and every cell on the column given the state of the first
proc column_deck {netlist subckt copies bench} {
    set ports [column_ports $netlist $subckt $copies]
    set count [expr {2 * [llength $copies]}]
    set text [fileutil::cat $netlist]
    set devices [llength [regexp -all -inline -line {^X.*$} $text]]
    regsub -line "^\\.subckt\\s+${subckt}(?:\[ \\t\].*)?\$" $text [string map {\\ \\\\ & \\&} ".subckt $subckt [join $ports]"] text
    if {[llength [regexp -all -inline -line {^X.*$} $text]] != $devices} {
        fail "the ports of $subckt in $netlist could not be rewritten"
    }
    set wires [concat [lrepeat $count WL] BL BLB VDD VDD VDD VSS q qb]
    set nodesets {}
    for {set cell 1} {$cell < $count} {incr cell} {
        lappend wires q$cell qb$cell
        lappend nodesets ".nodeset v(xdut.q$cell)={high * vdd} v(xdut.qb$cell)={(1 - high) * vdd}"
    }
    set wrapper [join [list ".subckt asaki_bitline_column WL BL BLB VDD VSS" "xcolumn [join $wires] $subckt" \
        ".ends asaki_bitline_column"] \n]
    if {![regsub -line {^(\.nodeset v\(xdut\.q\)=\{high \* vdd\} v\(xdut\.qb\)=\{\(1 - high\) \* vdd\})$} $bench \
            "&\n[join $nodesets \n]" bench]} {
        fail "benches/bitline.sp has no nodeset of the cell's storage nodes to follow"
    }
    list [join [list $text $wrapper] \n] $bench [expr {$count - 1}] [lindex $ports [expr {2 * [llength $copies]}]]
}

# the extracted capacitors on one node, in fF
proc wiring {netlist node} {
    set scales {a 1e-3 f 1 p 1e3 n 1e6 u 1e9 m 1e12}
    set total 0.0
    foreach {line first second value} [regexp -all -inline -line {^C\S*\s+(\S+)\s+(\S+)\s+(\S+).*$} [fileutil::cat $netlist]] {
        if {$first ne $node && $second ne $node} {
            continue
        }
        if {![regexp -nocase {^([0-9.eE+-]+)([afpnum]?)$} $value -> number scale] || ![string is double -strict $number]} {
            fail "the capacitor '$line' of $netlist has no value in fF"
        }
        set total [expr {$total + $number * ($scale eq "" ? 1e15 : [dict get $scales [string tolower $scale]])}]
    }
    return $total
}

# arguments
set arguments $argv
set options [dict create netlist "" extract "" dir [file join $root build bitline] \
    output [file join $root cells asaki_sram6t.bitline] cell asaki_sram6t sizes layout/sizes.tcl gds "" array 0]
set given {}
while {[set status [cmdline::getopt arguments {netlist.arg extract.arg dir.arg output.arg cell.arg sizes.arg gds.arg array} option value]] > 0} {
    dict set options $option $value
    lappend given $option
}
if {$status < 0} {
    usage $value
}
if {"netlist" in $given && "extract" in $given} {
    usage "-netlist and -extract exclude each other"
}
if {"netlist" in $given && ("array" in $given || "gds" in $given)} {
    usage "-netlist takes an extracted cell, not -array or -gds"
}
if {[llength $arguments]} {
    usage "unexpected argument '[lindex $arguments 0]'"
}
dict with options {}
if {![regexp {^asaki_sram6t(_\w+)?$} $cell]} {
    usage "-cell takes asaki_sram6t or asaki_sram6t_SET, not '$cell'"
}
if {![file readable [file join $root $sizes]]} {
    fail "cannot read the sizes $sizes"
}
set sizes [relative [file join $root $sizes]]
if {[catch {apply {{path} {
    source $path
    asaki::bitline::floorplan sizes
}} [file join $root $sizes]} floorplan]} {
    fail "the sizes $sizes: $floorplan"
}
set corner tt
set temp 27
set vdd 0.6

# the drawn layout: the shipped cell in build/layout, a size set's in build/sets/SET
if {$gds eq ""} {
    set built [expr {$cell eq "asaki_sram6t" ? [file join $root build layout] : [file join $root build sets [string range $cell 13 end]]}]
    set gds [file join $built [expr {$array ? "${cell}_2x2.gds" : "$cell.gds"}]]
}
set gds [file normalize $gds]

set height [apply {{path} {
    source $path
    dict get [geometry::place sizes] height
}} [file join $root $sizes]]

# extracted netlists
if {$netlist ne ""} {
    set netlist [file normalize $netlist]
    if {![file readable $netlist]} {
        fail "cannot read the netlist $netlist"
    }
} else {
    if {$extract eq ""} {
        set extract [file join $root build [expr {$array ? "bitline-sets/$cell/extract" : "extract"}]]
    }
    if {$array} {
        lassign [extract_array [file normalize $extract] $cell $gds $height] pair netlist
    } else {
        set netlist [extract [file normalize $extract] $cell $gds $sizes]
    }
}

# One run of the bench: its figures, and a check that each of the EXTRA
# further cells on the bit line held the first cell's state at the start of
# each transient
proc measure {folder title lines bench extra} {
    global corner temp vdd
    set deck [join [list "* $title" [asaki::spice::header $corner $temp $vdd] {*}$lines $bench] \n]
    if {[catch {asaki::spice::run $folder $deck} log]} {
        fail $log
    }
    set values [dict create]
    foreach name $asaki::bitline::figures {
        if {[catch {asaki::spice::value $log $name} value]} {
            set held [regexp -all -inline -line {^bitline: .*$} $log]
            fail "$value[expr {[llength $held] ? "; [join $held {; }]" : ""}]"
        }
        dict set values $name $value
    }
    if {$extra} {
        set heads [lmap pair [regexp -all -inline -indices {Initial Transient Solution} $log] {lindex $pair 0}]
        if {[llength $heads] != 2} {
            fail "the log in $folder holds [llength $heads] transient starts, not one in each state"
        }
        lappend heads [string length $log]
        foreach begin [lrange $heads 0 1] end [lrange $heads 1 2] high {0 1} {
            set start [string range $log $begin $end]
            for {set cell 1} {$cell <= $extra} {incr cell} {
                if {![regexp -line "^xdut\\.q$cell\\s+(\\S+)\$" $start -> q]
                        || ![regexp -line "^xdut\\.qb$cell\\s+(\\S+)\$" $start -> qb]} {
                    fail "the log in $folder shows no storage nodes of cell $cell"
                }
                if {($high ? $q - $qb : $qb - $q) < $vdd / 2} {
                    fail "cell $cell in $folder did not hold Q [expr {$high ? "high" : "low"}]: Q $q V, QB $qb V"
                }
            }
        }
    }
    return $values
}

set bench [fileutil::cat [file join $root benches bitline.sp]]
set folder [file normalize $dir]
file delete -force $folder

# Bench. On the array, BL0 of the 2x2 array holds two cells that share one
# drain and contact, and BL0 of the column of two arrays four. Both carry the
# array's top and bottom edges, where BL0's metal2 ends, so their difference
# over two cells is one cell inside a column.
if {$array} {
    set cells 2
    foreach name {pair column} path [list $pair $netlist] subckt [list ${cell}_2x2_flat ${cell}_2x2_column] \
            copies {{{}} {lower. upper.}} {
        lassign [column_deck $path $subckt $copies $bench] text text_bench extra bit_line
        if {![regsub -line {^(xdut wl bl blb vdd vss )asaki_sram6t$} $text_bench {\1asaki_bitline_column} text_bench]} {
            fail "benches/bitline.sp has no instance xdut of asaki_sram6t"
        }
        set measured($name) [measure [file join $folder $name] "$cell bit-line capacitance of BL0 in [relative $path]" \
            [list $text] $text_bench $extra]
        set wired($name) [wiring $path $bit_line]
    }
    set values [dict create]
    foreach name $asaki::bitline::figures {
        dict set values $name [format %.6e [expr {([dict get $measured(column) $name] - [dict get $measured(pair) $name]) / $cells}]]
    }
    set zero [dict get $values bitline_ac_q0_ff]
    set one [dict get $values bitline_ac_q1_ff]
    dict set values bitline_ff [expr {$one > $zero ? $one : $zero}]
    dict set values bitline_ff [format %.6e [dict get $values bitline_ff]]
    dict set values wire_ff [format %.6e [expr {($wired(column) - $wired(pair)) / $cells}]]
    dict set values pair_ff [format %.6e [expr {[dict get $measured(pair) bitline_ff] / $cells}]]
} else {
    if {![regsub -line {^(xdut wl bl blb vdd vss )asaki_sram6t$} $bench "\\1$cell" bench]} {
        fail "benches/bitline.sp has no instance xdut of asaki_sram6t"
    }
    set values [measure $folder "$cell bit-line capacitance of [relative $netlist]" [list ".include $netlist"] $bench 0]
}
dict set values corner $corner
dict set values temp $temp
dict set values vdd $vdd
dict set values netlist [relative $netlist]

set output [file normalize $output]
if {$array} {
    dict set values pair [relative $pair]
    dict set values cell $cell
    dict set values sizes $sizes
    dict set values floorplan $floorplan
    dict set values gds [relative $gds]
    dict set values cells $cells
    dict set values date [clock format [clock seconds] -format %Y-%m-%d -gmt 1]
    set written [catch {asaki::bitline::write $output $values array} problem]
} else {
    set written [catch {asaki::bitline::write $output $values} problem]
}
if {$written} {
    fail $problem
}
dict for {key value} $values {
    puts "$key $value"
}
puts "wrote [relative $output]"
