#!/usr/bin/env tclsh
# usage: tclsh layout/schematic.tcl [SIZES [CELL]] > cells/asaki_sram6t.spice

proc schematic_text {values {cell asaki_sram6t} {source layout/sizes.tcl}} {
    array set sizes $values
    set lines [list "* $cell, written by layout/schematic.tcl from $source" \
        ".subckt $cell WL BL BLB VDD VSS"]
    foreach {name d g s b type w l} {
        PD0 Q QB VSS VSS nfet pd_w pd_l
        PD1 QB Q VSS VSS nfet pd_w pd_l
        PG0 BL WL Q VSS nfet pg_w pg_l
        PG1 BLB WL QB VSS nfet pg_w pg_l
        PU0 Q QB VDD VDD pfet pu_w pu_l
        PU1 QB Q VDD VDD pfet pu_w pu_l
    } {
        lappend lines [format "X%s %s %s %s %s %s w=%g l=%g" $name $d $g $s $b $sizes($type) $sizes($w) $sizes($l)]
    }
    lappend lines ".ends $cell"
    return [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set source [expr {$argc > 0 ? [lindex $argv 0] : "layout/sizes.tcl"}]
    source [expr {$argc > 0 ? $source : [file join [file dirname [info script]] sizes.tcl]}]
    puts [schematic_text [array get sizes] [expr {$argc > 1 ? [lindex $argv 1] : "asaki_sram6t"}] $source]
}
