# Floorplan of the thin bitcell asaki_sram6t, without Magic.
#
# geometry::place checks a set of sizes against the floorplan's limits and
# gives every position in nm; geometry::pitch gives the x and y steps of the
# cell in a mirrored array in um; geometry::shapes gives the rectangles and
# labels that layout/asaki_sram6t.tcl paints. The cell is point-symmetric:
# the right half is the left half turned by 180 degrees about the cell's
# centre. Its array mirrors it about every edge, so the structures centred on
# an edge are shared with the neighbour across it and are drawn whole in both.

namespace eval geometry {
    variable rule [dict create \
        grid 5 \
        contact 170 \
        diff_contact 40 \
        diff_contact_end 60 \
        contact_gate 55 \
        diff_space 270 \
        tap_contact_end 120 \
        butt_contact 60 \
        contact_space 170 \
        diff_gate_step 250 \
        tap_pgate 300 \
        poly_space 210 \
        endcap 130 \
        poly_diff 75 \
        poly_tap 55 \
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
        m2_width 140 \
        nwell_pdiff 180 \
        nwell_ndiff 340 \
        nwell_ntap 180 \
        implant_diff 125 \
        implant_width 380 \
        via2 280 \
        via2_end 45 \
        m3_via2 65 \
        m3_space 300 \
        tap_implant 400]

    # the sizes that the floorplan draws, in um; size searches a part of them
    variable limits [dict create \
        pd_w {0.42 4.0} pd_l {0.15 6.0} \
        pg_w {0.42 4.0} pg_l {0.15 6.0} \
        pu_w {0.42 0.42} pu_l {0.35 6.0}]
    variable nfets {sky130_fd_pr__nfet_01v8_lvt sky130_fd_pr__nfet_01v8}
    variable pfets {sky130_fd_pr__pfet_01v8_lvt}
}

proc geometry::nm {um} {
    variable rule
    if {![string is double -strict $um]} {
        error "size '$um' is not a number"
    }
    set value [expr {round($um * 1000.0)}]
    if {abs($value - $um * 1000.0) > 1e-6 || $value % [dict get $rule grid]} {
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

# the model names and sizes of a set, refused with the limit they break
proc geometry::check {sizesName} {
    variable limits
    variable nfets
    variable pfets
    upvar 1 $sizesName sizes
    foreach key {nfet pfet} known [list $nfets $pfets] {
        if {![info exists sizes($key)]} {
            error "no sizes($key)"
        }
        if {[lsearch -exact $known $sizes($key)] < 0} {
            error "$key $sizes($key) is not drawn by this floorplan: it draws [join $known { or }]"
        }
    }
    dict for {key range} $limits {
        if {![info exists sizes($key)]} {
            error "no sizes($key)"
        }
        set value [nm $sizes($key)]
        lassign $range low high
        if {$value < round($low * 1000) || $value > round($high * 1000)} {
            if {$low == $high} {
                error "$key $sizes($key) um is outside the floorplan's limit: it draws $key $low um only"
            }
            error "$key $sizes($key) um is outside the floorplan's limits of $low to $high um"
        }
    }
}

# Positions in nm from the lower left corner of the pitch, for the left half:
# the n-diffusion column NL holding, from the bottom up, the p-tap, VSS, the
# pull-down PD0, the storage node Q, the pass gate PG0 and the bit-line
# contact, and the p-diffusion column PL holding the n-tap, VDD, the pull-up
# PU0, its drain at Q and, above it, the poly contact of the other inverter's
# gate. Both taps are butted to the end of their column's source.
proc geometry::place {sizesName} {
    variable rule
    upvar 1 $sizesName sizes
    check sizes
    dict with rule {}
    foreach key {pd_w pd_l pg_w pg_l pu_w pu_l} {
        set $key [nm $sizes($key)]
    }
    set half_contact [half $contact]
    set wn [expr {max($pd_w, $pg_w)}]

    # columns. The pull-down gates of two cells mirrored across the left
    # edge end there, each with its end cap
    set x_n0 [expr {$endcap + [half $poly_space]}]
    set x_n1 [expr {$x_n0 + $wn}]
    # the word-line contact between NL and the n-well, the other gate's
    # contact over PL beside it
    set x_w0 [expr {$x_n1 + $poly_contact_ndiff + $half_contact}]
    # NL's p-tap faces PL's pdiff and NL's ndiff PL's n-tap: implants of one
    # kind closer than their width would merge across the gap in a checkerboard
    set gap_np [expr {max($nwell_ndiff + $nwell_pdiff,
        $poly_contact_ndiff + $contact + 2 * $poly_contact + $poly_space + $half_contact - [half $pu_w],
        2 * $implant_diff + $implant_width)}]
    set gap_np [ceil_grid $gap_np 10]
    set x_p0 [expr {$x_n1 + $gap_np}]
    set x_p1 [expr {$x_p0 + $pu_w}]
    set x_pc [expr {$x_p0 + [half $pu_w]}]
    # the pull-ups' gates face each other across the middle with their end
    # caps, so the middle holds two end caps and a poly space
    set gap_pp [ceil_grid [expr {max($diff_space, 2 * $endcap + $poly_space)}] 10]
    set width [expr {2 * $x_p1 + $gap_pp}]
    set x_c [expr {$x_p1 + [half $gap_pp]}]
    # the inverter's gate runs down the gap between NL and PL, a poly space
    # left of the other gate's contact pad over PL
    set x_s [expr {$x_p0 + [half $pu_w] - $half_contact - $poly_contact - $poly_space - 150}]
    set x_vss [expr {$x_n0 + [half $pd_w]}]
    set x_q [expr {$x_n0 + [half [expr {min($pd_w, $pg_w)}]]}]
    set x_bl [expr {$x_n0 + [half $pg_w]}]

    # A tap butted on both sides, as the array butts it, is its own implant,
    # at least tap_implant across
    set tap_half [expr {max($half_contact + $butt_contact, [half $tap_implant])}]
    set y_src [expr {max($tap_half + $butt_contact, $half_contact + $contact_space) + $half_contact}]
    set y_gate [expr {max($y_src + $half_contact + $contact_gate, $tap_half + $tap_pgate)}]

    # PL: pull-up, drain, then the other gate's contact, whose pad keeps half
    # a poly space from the mirrored pad above
    set y_pu0 $y_gate
    set y_d [expr {$y_pu0 + $pu_l + $contact_gate + $half_contact}]
    set pl_top [expr {$y_d + $half_contact + $diff_contact_end}]
    set y_i1 [expr {$pl_top + $poly_contact_pdiff + $half_contact}]
    set pad_half [expr {$half_contact + $poly_contact_end}]
    set height_p [expr {$y_i1 + $pad_half + [half $poly_space]}]

    # NL from the top: the bit-line contact on the top edge, the pass gate,
    # Q and the pull-down. Q sits low enough that the pull-down's gate keeps a
    # poly space from the word-line contact's pad. Where PD and PG differ in
    # width, NL steps a diff_gate_step beyond the wider device's gate, clear of
    # Q's contact and, for a wider PD, a poly to diffusion space below PG's
    # word line
    set top_q [expr {max(2 * $contact_gate + $contact + $pg_l,
        [half $poly_space] + 2 * $pad_half + $poly_space - $contact_gate - $half_contact)}]
    if {$pg_w > $pd_w} {
        set top_q [expr {max($top_q, $half_contact + $contact_gate + $pg_l + $diff_gate_step + $half_contact + 25)}]
    } elseif {$pd_w > $pg_w} {
        set top_q [expr {max($top_q, $diff_gate_step - $contact_gate - $half_contact + $poly_diff + $half_contact + $contact_gate + $pg_l)}]
    }
    set height_n [expr {$y_gate + $pd_l + $contact_gate + $half_contact + $top_q}]
    # the word line's metal runs across the middle, clear of the edge pads
    set pad_y [expr {[half $via1] + $via1_end + 5}]
    set height_m [expr {2 * ($pad_y + $m1_space) + 2 * ($half_contact + $m1_mcon)}]
    # VSS and VDD on metal3, each a metal3 space from its mirror across the edge
    set m3_half [expr {[half $via2] + $m3_via2}]
    set height_m [expr {max($height_m, 4 * $m3_half + 3 * $m3_space)}]
    # PU0's gate reaches its contact under PR through the middle, below the
    # other pull-up's end cap, and joins its own end cap at least 140 nm up
    set height_j [expr {2 * $y_pu0 + $pu_l + 140 + $poly_space}]
    set height [ceil_grid [expr {max($height_p, $height_n, $height_m, $height_j)}] 10]

    set y_vss3 [expr {[half $height] - $m3_half - [half $m3_space]}]
    set y_vdd3 [expr {$height - $y_vss3}]
    set y_w0 [expr {$height - [half $poly_space] - $pad_half}]
    set y_i1 $y_w0
    set y_q [expr {$height - $top_q}]
    # Q crosses from NL to PL on local interconnect at y_h, between PU0's drain
    # and a local interconnect space below the word-line contact
    set y_h [expr {min(max($y_q, $y_d), $y_w0 - $half_contact - $li_contact - 5 - $li_space - $half_contact)}]
    set y_pd0 [expr {$y_q - $half_contact - $contact_gate - $pd_l}]
    set y_pg0 [expr {$height - $half_contact - $contact_gate - $pg_l}]

    dict create \
        width $width height $height \
        x_n0 $x_n0 x_n1 $x_n1 x_w0 $x_w0 x_p0 $x_p0 x_p1 $x_p1 x_pc $x_pc x_c $x_c \
        x_s $x_s x_vss $x_vss x_q $x_q x_bl $x_bl \
        y_vss3 $y_vss3 y_vdd3 $y_vdd3 tap_half $tap_half y_src $y_src y_pu0 $y_pu0 y_d $y_d pl_top $pl_top \
        y_i1 $y_i1 y_w0 $y_w0 y_h $y_h pad_half $pad_half y_q $y_q y_pd0 $y_pd0 y_pg0 $y_pg0 \
        pd_w $pd_w pd_l $pd_l pg_w $pg_w pg_l $pg_l pu_w $pu_w pu_l $pu_l \
        height_p $height_p height_n $height_n height_m $height_m height_j $height_j
}

# the x and y steps of the cell in its array, in um
proc geometry::pitch {sizesName} {
    upvar 1 $sizesName sizes
    set at [place sizes]
    list [expr {[dict get $at width] / 1000.0}] [expr {[dict get $at height] / 1000.0}]
}

# the pitch's area in um2, which is what the cell costs in the array
proc geometry::cell_area {sizesName} {
    upvar 1 $sizesName sizes
    lassign [pitch sizes] width height
    expr {$width * $height}
}

# Every rectangle of the cell as {layer x1 y1 x2 y2} in nm, the left half as
# drawn and the right half turned, and the labels as {name layer x y}. Magic
# layer names; the n-channel gates are nfetlvt or nfet after sizes(nfet).
proc geometry::shapes {sizesName} {
    variable rule
    upvar 1 $sizesName sizes
    set at [place sizes]
    dict with at {}
    dict with rule {}
    set nfet [expr {$sizes(nfet) eq "sky130_fd_pr__nfet_01v8" ? "nfet" : "nfetlvt"}]
    set pfet pfetlvt
    set hc [half $contact]
    set hv [half $via1]
    set pad_x [expr {$hv + 5}]
    set H $height
    set W $width

    set half {}

    # NL: p-tap on the bottom edge, VSS source, PD0, Q, PG0, bit-line contact
    # on the top edge. The bit-line contact's diffusion stops short of the
    # mirrored cell's pass gate, taking its end enclosure across the strip
    set nd_top [expr {$H + $hc + $diff_contact}]
    # The tap is butted on both sides in the array. The lone cell draws the
    # mirrored cell's source beyond the edge as well, with its contact, so that
    # its implants are the array's and no diffusion floats
    set stub [expr {$y_src + $hc + $diff_contact_end}]
    add half psubstratepdiff $x_n0 -$tap_half [expr {$x_n0 + $pd_w}] $tap_half
    add half ndiffusion $x_n0 -$stub [expr {$x_n0 + $pd_w}] -$tap_half
    cut half ndcontact $x_vss -$y_src $hc
    if {$pd_w > $pg_w} {
        set y_step [expr {$y_pd0 + $pd_l + $diff_gate_step}]
    } elseif {$pg_w > $pd_w} {
        set y_step [expr {$y_pg0 - $diff_gate_step}]
    } else {
        set y_step $y_q
    }
    add half ndiffusion $x_n0 $tap_half [expr {$x_n0 + $pd_w}] $y_pd0
    add half $nfet $x_n0 $y_pd0 [expr {$x_n0 + $pd_w}] [expr {$y_pd0 + $pd_l}]
    add half ndiffusion $x_n0 [expr {$y_pd0 + $pd_l}] [expr {$x_n0 + $pd_w}] $y_step
    add half ndiffusion $x_n0 $y_step [expr {$x_n0 + $pg_w}] $y_pg0
    add half $nfet $x_n0 $y_pg0 [expr {$x_n0 + $pg_w}] [expr {$y_pg0 + $pg_l}]
    add half ndiffusion $x_n0 [expr {$y_pg0 + $pg_l}] [expr {$x_n0 + $pg_w}] $nd_top
    cut half psubstratepcontact $x_vss 0 $hc
    cut half ndcontact $x_vss $y_src $hc
    cut half ndcontact $x_q $y_q $hc
    cut half ndcontact $x_bl $H $hc

    # PL: n-tap on the bottom edge, VDD source, PU0, drain at Q
    add half nsubstratendiff $x_p0 -$tap_half $x_p1 $tap_half
    add half pdiffusion $x_p0 -$stub $x_p1 -$tap_half
    cut half pdcontact $x_pc -$y_src $hc
    add half pdiffusion $x_p0 $tap_half $x_p1 $y_pu0
    add half $pfet $x_p0 $y_pu0 $x_p1 [expr {$y_pu0 + $pu_l}]
    add half pdiffusion $x_p0 [expr {$y_pu0 + $pu_l}] $x_p1 $pl_top
    cut half nsubstratencontact $x_pc 0 $hc
    cut half pdcontact $x_pc $y_src $hc
    cut half pdcontact $x_pc $y_d $hc

    # word line: PG0's poly to the left edge, where the mirrored cell's
    # joins it, and to its contact right of NL
    set pg_top [expr {$y_pg0 + $pg_l}]
    add half poly 0 $y_pg0 $x_n0 $pg_top
    add half poly [expr {$x_n0 + $pg_w}] $y_pg0 [expr {$x_n0 + $pg_w + $endcap}] $pg_top
    add half poly [expr {$x_n0 + $pg_w}] [expr {max($y_pg0, $y_w0 - $pad_half)}] [expr {$x_w0 + $hc + $poly_contact}] $pg_top
    add half poly [expr {$x_w0 - $hc - $poly_contact}] [expr {$y_w0 - $pad_half}] \
        [expr {$x_w0 + $hc + $poly_contact}] [expr {$y_w0 + $pad_half}]
    cut half polycont $x_w0 $y_w0 $hc

    # inverter 0's gate: PD0 with its end cap at the left edge, down beside
    # PL, across PU0, then right to its contact under PR
    set pd_top [expr {$y_pd0 + $pd_l}]
    add half poly [expr {$x_n0 - $endcap}] $y_pd0 $x_n0 $pd_top
    add half poly [expr {$x_n0 + $pd_w}] $y_pd0 [expr {$x_s + 150}] $pd_top
    add half poly $x_s $y_pu0 [expr {$x_s + 150}] $pd_top
    add half poly $x_s $y_pu0 $x_p0 [expr {$y_pu0 + $pu_l}]
    add half poly $x_p1 $y_pu0 [expr {$x_p1 + $endcap}] [expr {$y_pu0 + $pu_l}]
    set x_i0 [expr {$W - $x_pc}]
    set y_i0 [expr {$H - $y_i1}]
    set x_r0 [expr {$W - $x_p1}]
    add half poly [expr {$x_p1 + $poly_diff}] [expr {$y_i0 - $pad_half}] \
        [expr {$x_i0 + $hc + $poly_contact}] [expr {$y_i0 + $pad_half}]
    add half poly [expr {$x_p1 + $poly_diff}] [expr {$y_i0 - $pad_half}] [expr {$x_r0 - $poly_diff}] \
        [expr {min($y_pu0 + $pu_l, $H - $y_pu0 - $pu_l - $poly_space)}]
    cut half polycont $x_i0 $y_i0 $hc

    # local interconnect: VSS, VDD, the bit line, the word-line contact and
    # Q from NL to the drain of PU0 and up to inverter 1's gate contact
    set lc $li_contact
    add half locali [expr {$x_vss - $hc}] [expr {-$y_src - $hc - $lc}] [expr {$x_vss + $hc}] [expr {$y_src + $hc + $lc}]
    add half locali [expr {$x_pc - $hc}] [expr {-$y_src - $hc - $lc}] [expr {$x_pc + $hc}] [expr {$y_src + $hc + $lc}]
    add half locali [expr {$x_bl - $hc}] [expr {$H - $hc - $lc}] [expr {$x_bl + $hc}] [expr {$H + $hc + $lc}]
    add half locali [expr {$x_w0 - $hc}] [expr {$y_w0 - $hc - $lc - 5}] [expr {$x_w0 + $hc}] [expr {$y_w0 + $hc + $lc}]
    add half locali [expr {$x_q - $hc - $lc}] [expr {min($y_h, $y_q) - $hc}] [expr {$x_q + $hc + $lc}] [expr {max($y_h, $y_q) + $hc}]
    add half locali [expr {$x_q - $hc}] [expr {$y_h - $hc}] [expr {$x_pc + $hc}] [expr {$y_h + $hc}]
    add half locali [expr {$x_pc - $hc}] [expr {$y_d - $hc - $lc}] [expr {$x_pc + $hc}] [expr {$y_i1 + $hc + $lc}]

    # mcon and metal1: VSS to the via on the left edge, VDD to the via in
    # the middle, the bit-line pad, and the word line
    set mc $m1_mcon
    set me $m1_mcon_end
    foreach x [list $x_vss $x_pc $x_bl] y [list 0 0 $H] {
        cut half mcon $x $y $hc
    }
    cut half mcon $x_w0 $y_w0 $hc
    set pad_y [expr {$hv + $via1_end + 5}]
    add half metal1 -$pad_x -$pad_y [expr {$x_vss + $hc + $me}] $pad_y
    add half metal1 [expr {$x_pc - $hc - $me}] -$pad_y [expr {$x_c + $pad_x}] $pad_y
    add half metal1 [expr {$x_bl - $pad_x}] [expr {$H - $pad_y}] [expr {$x_bl + $pad_x}] [expr {$H + $pad_y}]
    set wl_half [expr {$hc + $mc}]
    set wl_y [half $H]
    add half metal1 [expr {$x_w0 - $wl_half}] [expr {$y_w0 - $hc - $me}] [expr {$x_w0 + $wl_half}] [expr {$y_w0 + $hc + $me}]
    add half metal1 [expr {$x_w0 - $wl_half}] [expr {$wl_y - $wl_half}] [expr {$x_w0 + $wl_half}] [expr {$y_w0}]
    add half metal1 0 [expr {$wl_y - $wl_half}] $x_c [expr {$wl_y + $wl_half}]

    # via1 and metal2: VSS on the left edge, VDD in the middle, the bit line over NL
    foreach x [list 0 $x_c $x_bl] y [list 0 0 $H] {
        cut half via1 $x $y $hv
        add half metal2 [expr {$x - $hv}] [expr {$y - $pad_y}] [expr {$x + $hv}] [expr {$y + $pad_y}]
    }
    set m2h [half $m2_width]
    foreach x [list 0 $x_c $x_bl] {
        add half metal2 [expr {$x - $m2h}] -$pad_y [expr {$x + $m2h}] [expr {$H + $pad_y}]
    }

    # the n-well over both pull-ups, across both edges
    set shapes [list [list nwell [expr {$x_p0 - $nwell_pdiff}] [expr {-$stub - $nwell_pdiff}] \
        [expr {$W - $x_p0 + $nwell_pdiff}] [expr {$H + $stub + $nwell_pdiff}]]]

    # VSS and VDD on metal3 across the cell, joining the metal2 of both edges
    # and the middle. Not turned with the half: the turn would swap them
    set v2 [half $via2]
    set v2_y [expr {$v2 + $via2_end}]
    set m3_y [expr {$v2 + $m3_via2}]
    foreach y [list $y_vss3 $y_vdd3] xs [list [list 0 $W] [list $x_c]] {
        foreach x $xs {
            lappend shapes [list via2 [expr {$x - $v2}] [expr {$y - $v2}] [expr {$x + $v2}] [expr {$y + $v2}]] \
                [list metal2 [expr {$x - $v2}] [expr {$y - $v2_y}] [expr {$x + $v2}] [expr {$y + $v2_y}]]
        }
        lappend shapes [list metal3 -$m3_y [expr {$y - $m3_y}] [expr {$W + $m3_y}] [expr {$y + $m3_y}]]
    }
    foreach shape $half {
        lassign $shape layer x1 y1 x2 y2
        lappend shapes $shape [list $layer [expr {$W - $x2}] [expr {$H - $y2}] [expr {$W - $x1}] [expr {$H - $y1}]]
    }

    set labels [list \
        [list WL metal1 $x_w0 $y_w0] \
        [list BL metal2 $x_bl [half $H]] \
        [list BLB metal2 [expr {$W - $x_bl}] [half $H]] \
        [list VDD metal2 $x_c [half $H]] \
        [list VSS metal2 0 [half $H]] \
        [list Q locali $x_q $y_q] \
        [list QB locali [expr {$W - $x_q}] [expr {$H - $y_q}]]]
    list $shapes $labels
}

# rectangles into a shapes list: a box, and a square cut centred on x, y
proc geometry::add {listName layer x1 y1 x2 y2} {
    upvar 1 $listName list
    lappend list [list $layer $x1 $y1 $x2 $y2]
}

proc geometry::cut {listName layer x y half_width} {
    upvar 1 $listName list
    lappend list [list $layer [expr {$x - $half_width}] [expr {$y - $half_width}] \
        [expr {$x + $half_width}] [expr {$y + $half_width}]]
}

# the drawn box of the cell in um as {x1 y1 x2 y2}, from the pitch's lower left
# corner: larger than the pitch by the structures kept whole across its edges
proc geometry::box {sizesName} {
    upvar 1 $sizesName sizes
    lassign [shapes sizes] shapes
    lassign [lindex $shapes 0] layer x1 y1 x2 y2
    foreach shape $shapes {
        lassign $shape layer a b c d
        set x1 [expr {min($x1, $a)}]
        set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]
        set y2 [expr {max($y2, $d)}]
    }
    lmap value [list $x1 $y1 $x2 $y2] {expr {$value / 1000.0}}
}
