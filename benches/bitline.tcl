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
    puts stderr "usage: tclsh benches/bitline.tcl \[-netlist PATH | -extract FOLDER\] \[-dir FOLDER\] \[-output PATH\]"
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

# the extracted cell from Magic, which exits 1 when its script fails
proc extract {folder} {
    global env root
    if {![info exists env(PDK_ROOT)]} {
        fail "PDK_ROOT is not set"
    }
    set rcfile [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    if {![file readable $rcfile]} {
        fail "cannot read Magic's start-up file $rcfile"
    }
    file mkdir $folder
    set log [file join $folder magic.log]
    set netlist [file join $folder asaki_sram6t.spice]
    file delete $netlist
    set env(ASAKI_OUT) $folder
    set status [catch {exec sh -c {cd "$1" && exec magic -dnull -noconsole -rcfile "$2" "$3"} \
        extract $folder $rcfile [file join $root layout extract.tcl] < /dev/null > $log 2>@1} problem]
    unset env(ASAKI_OUT)
    if {$status || ![file isfile $netlist]} {
        set lines [expr {[file readable $log] ? [lrange [split [string trim [fileutil::cat $log]] \n] end-2 end] : [list $problem]}]
        fail "the extraction failed, see $log:\n[join $lines \n]"
    }
    return $netlist
}

# arguments
set arguments $argv
set options [dict create netlist "" extract [file join $root build extract] dir [file join $root build bitline] \
    output [file join $root cells asaki_sram6t.bitline]]
set given {}
while {[set status [cmdline::getopt arguments {netlist.arg extract.arg dir.arg output.arg} option value]] > 0} {
    dict set options $option $value
    lappend given $option
}
if {$status < 0} {
    usage $value
}
if {"netlist" in $given && "extract" in $given} {
    usage "-netlist and -extract exclude each other"
}
if {[llength $arguments]} {
    usage "unexpected argument '[lindex $arguments 0]'"
}
set corner tt
set temp 27
set vdd 0.6

# extracted netlist
if {[dict get $options netlist] ne ""} {
    set netlist [file normalize [dict get $options netlist]]
    if {![file readable $netlist]} {
        fail "cannot read the netlist $netlist"
    }
} else {
    set netlist [extract [file normalize [dict get $options extract]]]
}

# bench
set folder [file normalize [dict get $options dir]]
file delete -force $folder
set deck [join [list "* asaki_sram6t bit-line capacitance of [relative $netlist]" \
    [asaki::spice::header $corner $temp $vdd] \
    ".include $netlist" \
    ".include [file join $root benches bitline.sp]"] \n]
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
dict set values corner $corner
dict set values temp $temp
dict set values vdd $vdd
dict set values netlist [relative $netlist]

set output [dict get $options output]
if {[catch {asaki::bitline::write $output $values} problem]} {
    fail $problem
}
dict for {key value} $values {
    puts "$key $value"
}
puts "wrote $output"
