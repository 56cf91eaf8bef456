#!/usr/bin/env tclsh
# signoff's model bench: asaki check of the netlist that signoff simulates, in a
# fresh work folder with the committed device libraries

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]

proc main {} {
    global env root
    foreach name {SIGNOFF_DIR SIGNOFF_NETLIST SIGNOFF_PROCESS SIGNOFF_TEMP SIGNOFF_VDD} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "$name is not set"
        }
    }
    package require asaki
    set dir [file join $env(SIGNOFF_DIR) asaki]
    file delete -force $dir
    file mkdir [file join $dir lib]
    set libraries [glob -nocomplain -directory [file join $root tests fixtures lib] *.csv]
    if {[llength $libraries] != 2} {
        error "tests/fixtures/lib holds [llength $libraries] libraries, not the n-channel and p-channel one"
    }
    file copy {*}$libraries [file join $dir lib]

    # the sizes of the netlist become the current cell
    set cell [asaki::check::netlist $env(SIGNOFF_NETLIST)]
    asaki cell eval -dir $dir -n [dict get $cell n] -p [dict get $cell p] \
        -pd [join [dict get $cell pd] /] -pg [join [dict get $cell pg] /] -pu [join [dict get $cell pu] /] \
        -corners [list $env(SIGNOFF_PROCESS)] -temp $env(SIGNOFF_TEMP) -vdd $env(SIGNOFF_VDD) -mc 1000

    # the write trip at fs, -40 C, 0.57 V would double the runs, and no row takes it
    set result [asaki check -against ngspice -mc 40 -seed 5 -write 0 -netlist $env(SIGNOFF_NETLIST) \
        -corner $env(SIGNOFF_PROCESS) -dir $dir]

    set read [dict get $result paired read]
    puts [format "rsnm_mean_error_mv = %.4f" [expr {1e3 * abs([dict get $read mean_error])}]]
    puts [format "rsnm_sigma_error_pct = %.3f" [expr {100 * abs([dict get $read sigma_error])}]]
    puts [format "rsnm_difference_sigma_pct = %.3f" [expr {100 * [dict get $read difference_ratio]}]]
}

if {[catch main problem]} {
    puts stderr "model: $problem"
    exit 1
}
