# Magic script: draws the bitcell from layout/geometry.tcl and writes its
# GDS, LEF and .mag.
#
# ASAKI_SIZES names another sizes file, ASAKI_CELL another cell name, and
# ASAKI_OUT one folder for all outputs.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout geometry.tcl]
source [file join $root layout magic.tcl]

if {[info exists env(ASAKI_SIZES)]} {
    source $env(ASAKI_SIZES)
} else {
    source [file join $root layout sizes.tcl]
}
set cell asaki_sram6t
if {[info exists env(ASAKI_CELL)] && $env(ASAKI_CELL) ne ""} {
    set cell $env(ASAKI_CELL)
}
if {[info exists env(ASAKI_OUT)]} {
    set mag_dir [file join $root $env(ASAKI_OUT)]
    set lef_dir $mag_dir
} else {
    set mag_dir [file join $root build layout]
    set lef_dir [file join $root build lef]
}

if {[catch {
    file mkdir $mag_dir $lef_dir
    file delete [file join $mag_dir $cell.mag] [file join $mag_dir $cell.gds] [file join $lef_dir $cell.lef]

    set at [geometry::place sizes]
    lassign [geometry::shapes sizes] shapes labels
    set width [dict get $at width]
    set height [dict get $at height]

    load $cell
    box values -100um -100um 100um 100um
    erase
    erase labels

    foreach shape $shapes {
        lassign $shape layer x1 y1 x2 y2
        box values [um $x1] [um $y1] [um $x2] [um $y2]
        paint $layer
    }

    set index 0
    foreach label $labels {
        lassign $label name layer x y
        box values [um $x] [um $y] [um $x] [um $y]
        label $name c $layer
        switch -- $name {
            WL {set use signal; set class input}
            BL - BLB {set use signal; set class inout}
            VDD {set use power; set class inout}
            VSS {set use ground; set class inout}
            default {continue}
        }
        port make [incr index]
        port use $use
        port class $class
    }

    # the LEF gives the pitch, which signoff's lef check takes though the
    # shared structures reach past it
    property FIXED_BBOX "0 0 [expr {$width / 10}] [expr {$height / 10}]"

    lassign [full_drc -2000 -2000 [expr {$width + 2000}] [expr {$height + 2000}]] errors reasons
    puts "$cell: pitch [expr {$width / 1000.0}] x [expr {$height / 1000.0}] um, [format %.4f [expr {$width * $height / 1e6}]] um2, $errors drc errors"
    if {$errors > 0} {
        puts [join $reasons \n]
    }

    gds write [file join $mag_dir $cell.gds]
    lef write [file join $lef_dir $cell.lef]
    save [file join $mag_dir $cell.mag]
} problem]} {
    puts "asaki_sram6t.tcl: $problem"
    exit 1
}
quit -noprompt
