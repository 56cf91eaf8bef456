# Magic script: places the bitcell in a 2x2 array in its four orientations on
# the pitch from layout/geometry.tcl, and writes the array's GDS, LEF, .mag
# and schematic.
#
# The bitcell's .mag is read from the output folder, where layout/asaki_sram6t.tcl
# wrote it. ASAKI_SIZES, ASAKI_CELL and ASAKI_OUT as for that script; the array
# is the cell CELL_2x2.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout geometry.tcl]
source [file join $root layout magic.tcl]

if {[info exists env(ASAKI_SIZES)]} {
    set sizes_file $env(ASAKI_SIZES)
} else {
    set sizes_file [file join $root layout sizes.tcl]
}
source $sizes_file
set cell asaki_sram6t
if {[info exists env(ASAKI_CELL)] && $env(ASAKI_CELL) ne ""} {
    set cell $env(ASAKI_CELL)
}
if {[info exists env(ASAKI_OUT)]} {
    set out_dir [file join $root $env(ASAKI_OUT)]
    set lef_dir $out_dir
} else {
    set out_dir [file join $root build layout]
    set lef_dir [file join $root build lef]
}
set array ${cell}_2x2

proc array_schematic {cell array source} {
    set lines [list "* $array, written by layout/array.tcl from $source: $cell in four orientations" \
        ".subckt $array WL0 WL1 BL0 BLB0 BL1 BLB1 VDD VSS"]
    foreach {name wl bl blb} {X00 WL0 BL0 BLB0 X10 WL0 BL1 BLB1 X01 WL1 BL0 BLB0 X11 WL1 BL1 BLB1} {
        lappend lines "$name $wl $bl $blb VDD VSS $cell"
    }
    lappend lines ".ends $array"
    join $lines \n
}

if {[catch {
    set at [geometry::place sizes]
    dict with at {}
    set W $width
    set H $height
    foreach name [list $array.mag $array.gds $array.spice] {
        file delete [file join $out_dir $name]
    }
    file delete [file join $lef_dir $array.lef]
    if {![file readable [file join $out_dir $cell.mag]]} {
        error "no [file join $out_dir $cell.mag]: draw the bitcell first"
    }
    addpath $out_dir

    load $array
    box values -100um -100um 100um 100um
    erase
    erase labels
    # each instance's origin goes where its mirror image puts the bitcell's origin
    foreach {name orientation x y} [list X00 0 0 0 X10 h [expr {2 * $W}] 0 X01 v 0 [expr {2 * $H}] X11 180 [expr {2 * $W}] [expr {2 * $H}]] {
        getcell $cell $orientation child 0 0 parent [um $x] [um $y]
        identify $name
    }

    # ports, each on a piece of its own metal over the instance's, in the top cell
    set hc [geometry::half [dict get $geometry::rule contact]]
    set wl_half [expr {$hc + [dict get $geometry::rule m1_mcon]}]
    set wl_end [expr {$hc + [dict get $geometry::rule m1_mcon_end]}]
    set m2h [geometry::half [dict get $geometry::rule m2_width]]
    set ym [geometry::half $H]
    set places [list \
        WL0 metal1 $x_w0 $y_w0 $wl_half $wl_end signal input \
        WL1 metal1 $x_w0 [expr {2 * $H - $y_w0}] $wl_half $wl_end signal input \
        BL0 metal2 $x_bl $ym $m2h $m2h signal inout \
        BLB0 metal2 [expr {$W - $x_bl}] $ym $m2h $m2h signal inout \
        BL1 metal2 [expr {2 * $W - $x_bl}] $ym $m2h $m2h signal inout \
        BLB1 metal2 [expr {$W + $x_bl}] $ym $m2h $m2h signal inout \
        VDD metal2 $x_c $ym $m2h $m2h power inout \
        VSS metal2 0 [expr {$ym + 400}] $m2h $m2h ground inout]
    set index 0
    foreach {name layer x y dx dy use class} $places {
        box values [um [expr {$x - $dx}]] [um [expr {$y - $dy}]] [um [expr {$x + $dx}]] [um [expr {$y + $dy}]]
        paint $layer
        box values [um $x] [um $y] [um $x] [um $y]
        label $name c $layer
        port make [incr index]
        port use $use
        port class $class
    }

    # the LEF gives the pitch, which signoff's lef check takes though the
    # shared structures reach past it
    property FIXED_BBOX "0 0 [expr {2 * $W / 10}] [expr {2 * $H / 10}]"

    lassign [full_drc -2000 -2000 [expr {2 * $W + 2000}] [expr {2 * $H + 2000}]] errors reasons
    puts "$array: [expr {2 * $W / 1000.0}] x [expr {2 * $H / 1000.0}] um on the pitch, $errors drc errors"
    if {$errors > 0} {
        puts [join $reasons \n]
    }

    select top cell
    gds write [file join $out_dir $array.gds]
    lef write [file join $lef_dir $array.lef]
    save [file join $out_dir $array.mag]
    set channel [open [file join $out_dir $array.spice] w]
    puts $channel [array_schematic $cell $array [file tail $sizes_file]]
    close $channel
} problem]} {
    puts "array.tcl: $problem"
    exit 1
}
quit -noprompt
