namespace eval geometry {
    variable rule [dict create \
        grid 5 \
        contact 170 \
        diff_contact 40 \
        diff_contact_end 60 \
        contact_gate 55 \
        diff_space 270 \
        tap_contact_end 120 \
        poly_space 210 \
        endcap 130 \
        poly_diff 75 \
        poly_contact 50 \
        poly_contact_end 80 \
        poly_contact_ndiff 190 \
        poly_contact_pdiff 235 \
        li_contact 80 \
        li_space 170 \
        m1_space 140 \
        m1_mcon 30 \
        m1_mcon_end 60 \
        via1 260 \
        via1_end 30 \
        nwell_pdiff 180 \
        nwell_ndiff 340 \
        lvtn_gate 180]
}

proc geometry::nm {um} {
    variable rule
    set value [expr {round($um * 1000.0)}]
    if {$value % [dict get $rule grid]} {
        error "$um um is off the [dict get $rule grid] nm grid"
    }
    return $value
}

proc geometry::half {value} {
    variable rule
    set grid [dict get $rule grid]
    expr {($value / (2 * $grid)) * $grid}
}

proc geometry::ceil_grid {value step} {
    expr {(($value + $step - 1) / $step) * $step}
}

# positions are in nm from the lower left corner. The n-well runs up the
# middle with both pull-ups, whose channels are vertical, and each side has one
# n-diffusion strip holding VSS, the pull-down, the storage node, the pass gate
# and the bit line from the bottom up.
proc geometry::place {sizesName} {
    variable rule
    upvar 1 $sizesName sizes
    dict with rule {}
    foreach key {pd_w pd_l pg_w pg_l pu_w pu_l} {
        set $key [nm $sizes($key)]
    }

    # source or drain beyond a gate edge, with one contact
    set sd [expr {$contact_gate + $contact + $diff_contact_end}]
    set strip [expr {max($pg_w, $pd_w)}]

    # generated implants (LVTN 0.18 um around a gate, PSDM 0.125 um around a
    # tap) are kept inside the cell, so the drawn box is the cell's area.
    set edge $lvtn_gate
    set tap_inset [half $diff_space]

    # columns
    set left_inner [expr {$edge + $strip}]
    set side_gap [expr {max($nwell_ndiff + $nwell_pdiff,
        $poly_contact_ndiff + $contact + $poly_contact + $poly_space + $endcap)}]
    set pu0_x [expr {$left_inner + $side_gap}]
    set middle [ceil_grid [expr {max(
        $endcap + $poly_space + $poly_contact + $contact + $poly_contact_pdiff,
        2 * $diff_space + $contact + 2 * $diff_contact)}] [expr {2 * $grid}]]
    set pu1_x [expr {$pu0_x + $pu_w + $middle}]
    set right_inner [expr {$pu1_x + $pu_w + $side_gap}]
    set width [expr {$right_inner + $strip + $edge}]

    # rows of the n-diffusion strips
    set tap_bottom $tap_inset
    set tap_top [expr {$tap_bottom + $contact + 2 * $diff_contact_end}]
    set tap_y [expr {$tap_bottom + [half [expr {$tap_top - $tap_bottom}]]}]
    set vss_rail [expr {$tap_y + [half $contact] + $m1_mcon}]
    set strip_bottom [expr {$tap_top + $diff_space}]
    set pd_bottom [expr {$strip_bottom + $sd}]
    set pd_top [expr {$pd_bottom + $pd_l}]
    set node_bottom [expr {$pd_top + $contact_gate}]
    set pg_bottom [expr {$node_bottom + $contact + $contact_gate}]
    set pg_top [expr {$pg_bottom + $pg_l}]
    set strip_top [expr {$pg_top + $sd}]
    set wl_y [expr {$pg_bottom + [half $pg_l]}]
    set wl_half [expr {[half $contact] + $m1_mcon}]

    # bit-line landing: mcon and via1 stacked on one metal1 pad, which is
    # 5 nm wider than the via all round to clear the metal1 minimum area
    set pad_half_width [expr {[half $via1] + 5}]
    set pad_half_height [expr {[half $via1] + $via1_end + 5}]
    set bl_y [expr {max($pg_top + $contact_gate + [half $contact],
        $wl_y + $wl_half + $m1_space + $pad_half_height)}]

    # pull-ups
    set pu_diff_bottom $nwell_pdiff
    set pu_bottom [expr {$pu_diff_bottom + $sd}]
    set pu_top [expr {$pu_bottom + $pu_l}]

    # the top rail covers the pull-up source contacts
    set vdd_rail [expr {$nwell_pdiff + $diff_contact_end + $contact + $m1_mcon}]
    set stub_height [expr {$contact + 2 * $poly_contact_end}]
    set tap_height [expr {$contact + 2 * $tap_contact_end}]
    set height [expr {max($pu_top + $sd + $nwell_pdiff,
        $bl_y + $pad_half_height + $m1_space + $vdd_rail,
        $node_bottom + $contact + $poly_contact_end + $poly_diff + $tap_height + $nwell_pdiff)}]

    if {$pd_top > $pu_top || $node_bottom + $contact + $poly_contact_end > $pu_top} {
        error "pu_l $sizes(pu_l) is too short for the gate stubs of this floorplan"
    }
    if {$node_bottom - $poly_contact_end - ($pu_bottom + $stub_height) < $poly_space} {
        error "pd_l $sizes(pd_l) leaves no room between the gate stubs"
    }

    dict create \
        width $width height $height \
        strip $strip left_inner $left_inner right_inner $right_inner \
        pu0_x $pu0_x pu1_x $pu1_x middle $middle \
        tap_inset $tap_inset tap_bottom $tap_bottom tap_top $tap_top tap_y $tap_y \
        vss_rail $vss_rail strip_bottom $strip_bottom strip_top $strip_top \
        pd_bottom $pd_bottom pd_top $pd_top node_bottom $node_bottom \
        pg_bottom $pg_bottom pg_top $pg_top \
        wl_y $wl_y wl_half $wl_half bl_y $bl_y \
        pad_half_width $pad_half_width pad_half_height $pad_half_height \
        pu_diff_bottom $pu_diff_bottom pu_bottom $pu_bottom pu_top $pu_top \
        vdd_rail $vdd_rail stub_height $stub_height tap_height $tap_height \
        pd_w $pd_w pd_l $pd_l pg_w $pg_w pg_l $pg_l pu_w $pu_w pu_l $pu_l
}

proc geometry::cell_size {sizesName} {
    upvar 1 $sizesName sizes
    set at [place sizes]
    list [expr {[dict get $at width] / 1000.0}] [expr {[dict get $at height] / 1000.0}]
}

proc geometry::cell_area {sizesName} {
    upvar 1 $sizesName sizes
    lassign [cell_size sizes] width height
    expr {$width * $height}
}
