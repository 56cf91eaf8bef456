set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout geometry.tcl]

# ASAKI_SIZES names another sizes file, ASAKI_OUT one folder for all outputs
if {[info exists env(ASAKI_SIZES)]} {
    source $env(ASAKI_SIZES)
} else {
    source [file join $root layout sizes.tcl]
}
if {[info exists env(ASAKI_OUT)]} {
    set mag_dir [file join $root $env(ASAKI_OUT)]
    set lef_dir $mag_dir
} else {
    set mag_dir [file join $root build layout]
    set lef_dir [file join $root build lef]
}
file mkdir $mag_dir $lef_dir
file delete [file join $mag_dir asaki_sram6t.mag] [file join $mag_dir asaki_sram6t.gds] \
    [file join $lef_dir asaki_sram6t.lef]

set at [geometry::place sizes]
dict with at {}
set rule $geometry::rule
dict with rule {}

load asaki_sram6t
box values -100um -100um 100um 100um
erase
erase labels

proc um {nm} {
    format %.3fum [expr {$nm / 1000.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# the right half is the left half turned over
proc mirror {side layer x1 y1 x2 y2} {
    global width
    if {$side eq "right"} {
        lassign [list [expr {$width - $x2}] [expr {$width - $x1}]] x1 x2
    }
    rect $layer $x1 $y1 $x2 $y2
}

proc cut {side layer x y} {
    global half_contact
    mirror $side $layer [expr {$x - $half_contact}] [expr {$y - $half_contact}] \
        [expr {$x + $half_contact}] [expr {$y + $half_contact}]
}

proc gate {side fet x1 y1 x2 y2 {left 0} {right 0}} {
    if {$left > 0} {
        mirror $side poly [expr {$x1 - $left}] $y1 $x1 $y2
    }
    mirror $side $fet $x1 $y1 $x2 $y2
    if {$right > 0} {
        mirror $side poly $x2 $y1 [expr {$x2 + $right}] $y2
    }
}

# a pull-up from its drain at the bottom to VDD at the top
proc pullup {x length} {
    global pu_w pu_diff_bottom pu_bottom height nwell_pdiff endcap
    rect pdiffusion $x $pu_diff_bottom [expr {$x + $pu_w}] [expr {$height - $nwell_pdiff}]
    gate left pfetlvt $x $pu_bottom [expr {$x + $pu_w}] [expr {$pu_bottom + $length}] $endcap $endcap
}

set half_contact [geometry::half $contact]
set half_via [geometry::half $via1]
set vss_x [expr {$left_inner - [geometry::half $pd_w]}]
set node_x [expr {$left_inner - [geometry::half [expr {min($pd_w, $pg_w)}]]}]
set bl_x [expr {$left_inner - [geometry::half $pg_w]}]
set node_y [expr {$node_bottom + $half_contact}]
set drain_y [expr {$pu_bottom - $contact_gate - $half_contact}]
set source_y [expr {$height - $nwell_pdiff - $diff_contact_end - $half_contact}]
set pu0_c [expr {$pu0_x + [geometry::half $pu_w]}]
set pu1_c [expr {$pu1_x + [geometry::half $pu_w]}]
set gap0 [expr {$pu0_x + $pu_w}]
set gap1 $pu1_x
set wl_contact_x [expr {$left_inner + $poly_contact_ndiff + $half_contact}]
set wl_pad_x [expr {$wl_contact_x + $half_contact + $poly_contact}]

# n-well and its tap
rect nwell [expr {$pu0_x - $nwell_pdiff}] 0 [expr {$pu1_x + $pu_w + $nwell_pdiff}] $height
set ntap_y [expr {$height - $nwell_pdiff - [geometry::half $tap_height]}]
rect nsubstratendiff [expr {$gap0 + $diff_space}] [expr {$height - $nwell_pdiff - $tap_height}] \
    [expr {$gap1 - $diff_space}] [expr {$height - $nwell_pdiff}]
cut left nsubstratencontact [expr {$gap0 + [geometry::half $middle]}] $ntap_y

# pull-ups
pullup $pu0_x $pu_l
pullup $pu1_x $pu_l
foreach x [list $pu0_c $pu1_c] {
    cut left pdcontact $x $drain_y
    cut left pdcontact $x $source_y
}

foreach side {left right} {
    # substrate tap
    mirror $side psubstratepdiff $tap_inset $tap_bottom $left_inner $tap_top
    cut $side psubstratepcontact $vss_x $tap_y

    # pull-down and pass gate diffusion
    mirror $side ndiffusion [expr {$left_inner - $pd_w}] $strip_bottom $left_inner [expr {$pd_top + $poly_diff}]
    mirror $side ndiffusion [expr {$left_inner - $pg_w}] [expr {$pd_top + $poly_diff}] $left_inner $strip_top
    gate $side nfetlvt [expr {$left_inner - $pd_w}] $pd_bottom $left_inner $pd_top \
        $endcap [expr {$pu0_x - $endcap - $left_inner}]
    gate $side nfetlvt [expr {$left_inner - $pg_w}] $pg_bottom $left_inner $pg_top \
        [expr {$left_inner - $pg_w}] [expr {$wl_pad_x - $left_inner}]
    cut $side ndcontact $vss_x [expr {$strip_bottom + $diff_contact_end + $half_contact}]
    cut $side ndcontact $node_x $node_y
    cut $side ndcontact $bl_x [expr {$pg_top + $contact_gate + $half_contact}]
    cut $side polycont $wl_contact_x $wl_y

    # VSS
    mirror $side locali [expr {$vss_x - $half_contact - $li_contact}] [expr {$tap_y - $half_contact}] \
        [expr {$vss_x + $half_contact + $li_contact}] [expr {$tap_y + $half_contact}]
    mirror $side locali [expr {$vss_x - $half_contact}] [expr {$tap_y - $half_contact}] \
        [expr {$vss_x + $half_contact}] [expr {$strip_bottom + $diff_contact_end + $contact + $li_contact}]
    cut $side mcon $vss_x $tap_y

    # word line, its li pad taller than the contact to meet the li minimum area
    mirror $side locali [expr {$wl_contact_x - $half_contact - $li_contact}] [expr {$wl_y - $half_contact - 15}] \
        [expr {$wl_contact_x + $half_contact + $li_contact}] [expr {$wl_y + $half_contact + 15}]
    cut $side mcon $wl_contact_x $wl_y

    # bit line
    set bl_contact_y [expr {$pg_top + $contact_gate + $half_contact}]
    mirror $side locali [expr {$bl_x - $half_contact}] [expr {$bl_contact_y - $half_contact - $li_contact}] \
        [expr {$bl_x + $half_contact}] [expr {max($bl_contact_y, $bl_y) + $half_contact + $li_contact}]
    cut $side mcon $bl_x $bl_y
    mirror $side metal1 [expr {$bl_x - $pad_half_width}] [expr {$bl_y - $pad_half_height}] \
        [expr {$bl_x + $pad_half_width}] [expr {$bl_y + $pad_half_height}]
    mirror $side via1 [expr {$bl_x - $half_via}] [expr {$bl_y - $half_via}] \
        [expr {$bl_x + $half_via}] [expr {$bl_y + $half_via}]
    mirror $side metal2 [expr {$bl_x - $half_via}] 0 [expr {$bl_x + $half_via}] $height
}

# gate stubs between the pull-ups
set q_stub_x [expr {$gap0 + $endcap + $poly_space + $poly_contact + $half_contact}]
set q_stub_y [expr {$pu_bottom + [geometry::half $stub_height]}]
rect poly [expr {$q_stub_x - $half_contact - $poly_contact}] $pu_bottom [expr {$gap1 - $endcap}] [expr {$pu_bottom + $stub_height}]
cut left polycont $q_stub_x $q_stub_y
set qb_stub_x [expr {$gap0 + $poly_contact_pdiff + $half_contact}]
rect poly [expr {$gap0 + $endcap}] [expr {$node_y - $half_contact - $poly_contact_end}] \
    [expr {$qb_stub_x + $half_contact + $poly_contact}] [expr {$node_y + $half_contact + $poly_contact_end}]
cut left polycont $qb_stub_x $node_y

# storage nodes
rect locali [expr {$node_x - $half_contact - $li_contact}] [expr {$node_y - $half_contact}] \
    [expr {$pu0_c + $half_contact}] [expr {$node_y + $half_contact}]
rect locali [expr {$pu0_c - $half_contact}] [expr {$drain_y - $half_contact - $li_contact}] \
    [expr {$pu0_c + $half_contact}] [expr {$node_y + $half_contact}]
rect locali [expr {$pu0_c - $half_contact}] [expr {$q_stub_y - $half_contact}] \
    [expr {$q_stub_x + $half_contact + $li_contact}] [expr {$q_stub_y + $half_contact}]
rect locali [expr {$qb_stub_x - $half_contact - $li_contact}] [expr {$node_y - $half_contact}] \
    [expr {$width - $node_x + $half_contact + $li_contact}] [expr {$node_y + $half_contact}]
rect locali [expr {$pu1_c - $half_contact}] [expr {$drain_y - $half_contact - $li_contact}] \
    [expr {$pu1_c + $half_contact}] [expr {$node_y + $half_contact}]

# VDD
rect locali [expr {$pu0_c - $half_contact - $li_contact}] [expr {$ntap_y - $half_contact}] \
    [expr {$pu1_c + $half_contact + $li_contact}] [expr {$source_y + $half_contact}]
foreach x [list $pu0_c $pu1_c] {
    cut left mcon $x $source_y
}

# rails
rect metal1 0 0 $width $vss_rail
rect metal1 0 [expr {$height - $vdd_rail}] $width $height
rect metal1 0 [expr {$wl_y - $wl_half}] $width [expr {$wl_y + $wl_half}]

# labels and ports
proc pin {name layer x y {use signal} {class inout}} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    if {$use ne ""} {
        port make
        port use $use
        port class $class
    }
}
set middle_x [geometry::half $width]
set middle_y [geometry::half $height]
set side_gap_x [expr {$left_inner + [geometry::half [expr {$pu0_x - $left_inner}]]}]
pin WL metal1 $middle_x $wl_y signal input
pin BL metal2 $bl_x $middle_y
pin BLB metal2 [expr {$width - $bl_x}] $middle_y
pin VDD metal1 $middle_x [expr {$height - [geometry::half $vdd_rail]}] power
pin VSS metal1 $middle_x [geometry::half $vss_rail] ground
pin Q locali $side_gap_x $node_y ""
pin QB locali [expr {$width - $side_gap_x}] $node_y ""

# full rules, rechecked over the whole cell because drc check covers only the box
drc style drc(full)
box values [um -1000] [um -1000] [um [expr {$width + 1000}]] [um [expr {$height + 1000}]]
drc check
drc catchup
set errors 0
set reasons {}
foreach {why boxes} [drc listall why] {
    incr errors [llength $boxes]
    lappend reasons "  [llength $boxes]  $why"
}
puts "asaki_sram6t: [expr {$width / 1000.0}] x [expr {$height / 1000.0}] um, [format %.3f [expr {$width * $height / 1e6}]] um2, $errors drc errors"
if {$errors > 0} {
    puts [join $reasons \n]
}

gds write [file join $mag_dir asaki_sram6t.gds]
lef write [file join $lef_dir asaki_sram6t.lef]
save [file join $mag_dir asaki_sram6t.mag]
quit -noprompt
