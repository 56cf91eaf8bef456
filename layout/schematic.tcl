#!/usr/bin/env tclsh
# usage: tclsh layout/schematic.tcl [SIZES] > cells/asaki_sram6t.spice

proc schematic_text {values} {
    array set sizes $values
    set lines [list "* asaki_sram6t, written by layout/schematic.tcl from layout/sizes.tcl" \
        ".subckt asaki_sram6t WL BL BLB VDD VSS"]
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
    lappend lines ".ends asaki_sram6t"
    return [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    source [expr {$argc > 0 ? [lindex $argv 0] : [file join [file dirname [info script]] sizes.tcl]}]
    puts [schematic_text [array get sizes]]
}
