# Bit-line capacitance of one cell in its mirrored array, from the floorplan of
# layout/geometry.tcl, the kit's device models and the extraction rules of
# Magic's sky130A technology file. tcl/bitline.tcl sources it.

package require fileutil

namespace eval asaki::bitline {
    variable estimate_here [file dirname [file normalize [info script]]]

    # Magic layers of the floorplan as the conductors they make, {class kind}
    # each, a contact once on each of its planes. Diffusions of different kinds
    # that abut are not connected, and a gate joins its poly.
    variable layers {
        ndiffusion {{diff ndiff}} pdiffusion {{diff pdiff}}
        psubstratepdiff {{diff ptap}} nsubstratendiff {{diff ntap}}
        nfet {{poly gate}} nfetlvt {{poly gate}} pfet {{poly gate}} pfetlvt {{poly gate}}
        poly {{poly poly}}
        ndcontact {{diff ndiff} {li li}} pdcontact {{diff pdiff} {li li}}
        psubstratepcontact {{diff ptap} {li li}} nsubstratencontact {{diff ntap} {li li}}
        polycont {{poly poly} {li li}}
        locali {{li li}} mcon {{li li} {m1 m1}} metal1 {{m1 m1}} via1 {{m1 m1} {m2 m2}}
        metal2 {{m2 m2}} via2 {{m2 m2} {m3 m3}} metal3 {{m3 m3}}
        nwell {}
    }
    variable planes {diff 2 poly 2 li 3 m1 4 m2 5 m3 6}

    # the tech file's names of those conductors: a gate is poly to the layers
    # above it and no diffusion
    variable tech_names {*poly poly allpolynonres poly allli li allm1 m1 allm2 m2 allm3 m3
        allactivenonfet diff allactive diff}

    # Magic's fringe falloff, per aF/um2 of the pair's overlap capacitance and per
    # um of distance (FRINGE_MULT of extract/ExtTech.c). It is no tech file value
    variable fringe_mult 0.02

    variable tech_rules {}
    variable kit_models [dict create]
}

source [file join $asaki::bitline::estimate_here geometry.tcl]

# estimate

# The capacitance at BL of one cell in its array, in fF, as a dict of its parts:
# the bit-line wire of one pitch, the pass gate's half of the shared drain
# junction at vdd reverse bias and its drain overlap with the word line low
proc asaki::bitline::estimate {sizesName {temp 27} {vdd 0.6} {corner tt}} {
    variable wires
    upvar 1 $sizesName sizes
    set at [geometry::place sizes]
    set key [lsort -stride 2 -index 0 [array get sizes]]
    if {![info exists wires] || ![dict exists $wires $key]} {
        dict set wires $key [wire sizes]
    }
    set wire [dict get $wires $key]
    set device [string map {sky130_fd_pr__ ""} $sizes(nfet)]
    set drain [junction $device $at $temp $vdd $corner]
    set result [dict merge $wire $drain]
    dict set result total [expr {[dict get $wire wire] + [dict get $drain junction] + [dict get $drain overlap]}]
    return $result
}

# pass gate

# The pass gate's drain in the array: the diffusion from its gate to the top
# edge, half of the region that it shares with the mirrored cell above, with
# its two side edges and its gate edge
proc asaki::bitline::junction {device at temp vdd corner} {
    dict with at {}
    set length [expr {($height - $y_pg0 - $pg_l) * 1e-9}]
    set w [expr {$pg_w * 1e-9}]
    set area [expr {$w * $length}]
    set sides [expr {2 * $length}]

    set model [kit_model $device [expr {$pg_w / 1000.0}] [expr {$pg_l / 1000.0}] $corner]
    dict with model {}
    if {$permod != 1 || $capmod != 2} {
        error "the bit-line estimate takes permod 1 and capmod 2, the kit's $device has $permod and $capmod"
    }

    # junction at vdd reverse bias, temperature as in BSIM4's tempmod 0. With
    # permod 1 the gate edge has its own coefficient and the sidewall leaves it out
    set change [expr {$temp - $tnom}]
    set width [expr {$w - 2 * $dwc}]
    set bottom [expr {$cjs * (1 + $tcj * $change) * $area * (1 + $vdd / ($pbs - $tpb * $change)) ** -$mjs}]
    set sidewall [expr {$cjsws * (1 + $tcjsw * $change) * $sides * (1 + $vdd / ($pbsws - $tpbsw * $change)) ** -$mjsws}]
    set gate_edge [expr {$cjswgs * (1 + $tcjswg * $change) * $width * (1 + $vdd / ($pbswgs - $tpbswg * $change)) ** -$mjswgs}]

    # overlap at vgd = -vdd (capmod 2): the constant part with the outer fringe,
    # and the lightly doped part at its slope there
    set shifted [expr {0.02 - $vdd}]
    set smooth [expr {sqrt($shifted ** 2 + 0.08)}]
    set depletion [expr {sqrt(1 - 2 * ($shifted - $smooth) / $ckappas)}]
    set light [expr {$cgdl * $width * (1 - (1 - 1 / $depletion) * (0.5 - 0.5 * $shifted / $smooth))}]
    set overlap [expr {($cgdo + $cf) * $width + $light}]

    dict create bottom [expr {1e15 * $bottom}] sidewall [expr {1e15 * $sidewall}] gate_edge [expr {1e15 * $gate_edge}] \
        junction [expr {1e15 * ($bottom + $sidewall + $gate_edge)}] overlap [expr {1e15 * $overlap}] \
        drain_area [expr {1e12 * $area}] drain_sides [expr {1e6 * $sides}]
}

# The junction and overlap parameters of the kit's model of DEVICE at W and L
# in um, evaluated at CORNER. Drain-side parameters the model does not set
# default to the source side's, which it must not set either
proc asaki::bitline::kit_model {device w l corner} {
    variable kit_models
    set key [list $device $w $l $corner]
    if {[dict exists $kit_models $key]} {
        return [dict get $kit_models $key]
    }
    set library [asaki::spice::library]
    set path [file join [file dirname $library] continuous models_fet.spice]
    if {![file readable $path]} {
        error "cannot read the kit's models $path"
    }
    set text [fileutil::cat $path]
    if {![regexp -indices -line "^\\.subckt\\s+sky130_fd_pr__${device}\\s" $text span]} {
        error "the kit has no sky130_fd_pr__$device"
    }
    set block [string range $text [lindex $span 0] [string first .ends $text [lindex $span 0]]]
    set starts [lmap pair [regexp -all -inline -indices -line {^\.model\s} $block] {lindex $pair 0}]
    lappend starts [string length $block]
    set found ""
    for {set index 0} {$index < [llength $starts] - 1} {incr index} {
        set model [string range $block [lindex $starts $index] [expr {[lindex $starts $index+1] - 1}]]
        foreach name {lmin lmax wmin wmax} {
            set $name [kit_value $model $name $corner]
        }
        if {$l * 1e-6 >= $lmin - 1e-12 && $l * 1e-6 < $lmax && $w * 1e-6 >= $wmin - 1e-12 && $w * 1e-6 < $wmax} {
            set found $model
            break
        }
    }
    if {$found eq ""} {
        error "the kit has no model of $device at W $w L $l um"
    }
    set values [dict create]
    foreach name {permod capmod tnom dwc cjs mjs pbs cjsws mjsws pbsws cjswgs mjswgs pbswgs
            tcj tcjsw tcjswg tpb tpbsw tpbswg cgdo cf cgdl ckappas} {
        dict set values $name [kit_value $found $name $corner]
    }
    foreach name {dwj cjd mjd pbd cjswd mjswd pbswd cjswgd mjswgd pbswgd ckappad} {
        if {[regexp -nocase "\\m$name\\s*=" $found]} {
            error "the kit's $device sets $name, which the bit-line estimate takes from its source-side default"
        }
    }
    dict set kit_models $key $values
    return $values
}

# one parameter of a model, a number or a braced expression of the kit's parameters
proc asaki::bitline::kit_value {model name corner} {
    if {![regexp -nocase "\\m$name\\s*=\\s*(\\{\[^\}\]*\\}|\\S+)" $model -> value]} {
        error "the kit's model has no $name"
    }
    kit_expression [string trim $value "{}"] $corner
}

# An expression of the kit's parameters at CORNER. A parameter's Monte Carlo
# term is left out where the corner's section switches it off
proc asaki::bitline::kit_expression {text corner {depth 0}} {
    if {$depth > 8} {
        error "the kit's parameter expression '$text' nests too deep"
    }
    set names [lsort -unique [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} [regsub -all {[0-9.]+[eE][-+]?[0-9]+} $text ""]]]
    set substituted $text
    foreach name [lsort -decreasing -command {apply {{a b} {expr {[string length $a] - [string length $b]}}}} $names] {
        set value [kit_expression [kit_parameter $name $corner] $corner [expr {$depth + 1}]]
        regsub -all "\\m$name\\M" $substituted "($value)" substituted
    }
    if {[catch {expr "double($substituted)"} value]} {
        error "the kit's parameter expression '$text' is not a number: $value"
    }
    return $value
}

# the defining text of one kit parameter, from the corner's section, its FET
# parameters or the kit's global parameters
proc asaki::bitline::kit_parameter {name corner} {
    variable kit_parameters
    if {![info exists kit_parameters($corner)]} {
        set library [asaki::spice::library]
        set text [fileutil::cat $library]
        if {![regexp -line "^\\.lib\\s+$corner\\s*\$" $text]} {
            error "the kit's model library has no section $corner"
        }
        set section [lindex [regexp -inline -line "^\\.lib\\s+$corner\\s*\\n((?:(?!^\\.endl).*\\n)*)" $text] 1]
        set definitions [dict create]
        foreach {all key value} [regexp -all -inline -line {^\.param\s+(\w+)\s*=\s*(\S+)\s*$} $section] {
            dict set definitions $key $value
        }
        set folder [file join [file dirname $library] continuous]
        foreach file [list parameters_fet_$corner.spice models_global.spice] {
            set path [file join $folder $file]
            if {![file readable $path]} {
                error "cannot read the kit's parameters $path"
            }
            foreach line [split [fileutil::cat $path] \n] {
                if {![regexp {^\s*(?:\.param|\+)\s+(\w+)\s*=\s*(\{[^\}]*\}|[-+0-9.eE]+)\s*(.*)$} $line -> key value rest]} {
                    continue
                }
                set rest [string trim [lindex [split $rest ";"] 0]]
                if {$rest ne ""} {
                    # a Monte Carlo term, which must be off at this corner
                    if {![regexp {^\+\s*process_mc_factor\*MC_PR_SWITCH\*\w+\([^)]*\)$} $rest]
                            || ![dict exists $definitions MC_PR_SWITCH] || [dict get $definitions MC_PR_SWITCH] != 0} {
                        set value "{unevaluated}"
                    }
                }
                if {![dict exists $definitions $key]} {
                    dict set definitions $key [string trim $value "{}"]
                }
            }
        }
        set kit_parameters($corner) $definitions
    }
    if {![dict exists $kit_parameters($corner) $name]} {
        error "the kit defines no parameter $name at $corner"
    }
    set value [dict get $kit_parameters($corner) $name]
    if {$value eq "unevaluated"} {
        error "the kit's parameter $name holds a term that the bit-line estimate does not evaluate"
    }
    return $value
}

# Magic's rules

# The parasitic capacitance rules of the nominal ngspice extraction style in
# Magic's sky130A technology file, for the conductors of the floorplan: area
# and perimeter capacitance to the substrate, overlap and fringe capacitance
# between conductors and sidewall capacitance between facing edges of one
# layer, in aF and um, and the side halo
proc asaki::bitline::tech {} {
    variable tech_rules
    global env
    if {[dict size $tech_rules]} {
        return $tech_rules
    }
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set tech_rules [tech_file [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.tech]]
    return $tech_rules
}

proc asaki::bitline::tech_file {path} {
    variable tech_names
    if {![file readable $path]} {
        error "cannot read Magic's technology file $path"
    }
    set lines [split [fileutil::cat $path] \n]
    set start [lsearch -regexp $lines {^extract\s*$}]
    if {$start < 0} {
        error "Magic's technology file $path has no extract section"
    }
    set rules [dict create]
    set style ""
    set chosen 1
    foreach line [lrange $lines $start+1 end] {
        set line [string trim [lindex [split $line #] 0]]
        if {$line eq "end"} {
            break
        }
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words]} {
            continue
        }
        switch -- [lindex $words 0] {
            style {
                set style [lindex $words 1]
                set chosen 1
            }
            variants {
                set chosen [expr {[lindex $words 1] eq "*" || "()" in [split [lindex $words 1] ,]}]
            }
        }
        if {$style ne "ngspice" || !$chosen} {
            continue
        }
        lassign $words key first second third fourth fifth
        set from [expr {[dict exists $tech_names $first] ? [dict get $tech_names $first] : ""}]
        switch -- $key {
            units {
                dict set rules units $first
            }
            sidehalo {
                dict set rules sidehalo $first
            }
            defaultareacap - defaultperimeter {
                if {$from ne "" && [llength $words] == 4} {
                    dict set rules [string map {default ""} $key] $from $third
                }
            }
            defaultsidewall {
                if {$from ne ""} {
                    dict set rules sidewall $from [list $third [expr {$fourth eq "" ? 0 : $fourth}]]
                }
            }
            defaultoverlap - defaultsideoverlap {
                if {$from ne "" && [dict exists $tech_names $third]} {
                    set to [dict get $tech_names $third]
                    set name [string map {default ""} $key]
                    # a gate is poly, not diffusion, to the layers above it
                    if {!($to eq "diff" && [dict exists $rules $name $from $to])} {
                        dict set rules $name $from $to $fifth
                    }
                }
            }
        }
    }
    if {![dict exists $rules units] || [dict get $rules units] ne "microns"} {
        error "Magic's technology file $path does not give the ngspice style's capacitance in microns"
    }
    foreach need {{areacap m2} {perimeter m2} {sidewall m2} {overlap m2 m1} {sideoverlap m2 m1} {sidehalo}} {
        if {![dict exists $rules {*}$need]} {
            error "Magic's technology file $path has no [join $need { }] rule in its ngspice style"
        }
    }
    return $rules
}

# the rule of a pair, or 0 where the file gives none
proc asaki::bitline::rule {kind args} {
    set rules [tech]
    expr {[dict exists $rules $kind {*}$args] ? [dict get $rules $kind {*}$args] : 0}
}

# the fraction of an edge's fringe field that reaches the band from NEAR to FAR
# um out from the edge, for a falloff of MULT per um
proc asaki::bitline::fringe {mult near far} {
    expr {0.6366 * (atan($mult * $far) - atan($mult * $near))}
}

# wire

# The wire of the bit line over one pitch of the array, in fF, by the rules of
# Magic's extraction applied to the drawn rectangles of the cell and of its
# mirrored neighbours within the side halo: area and overlap capacitance of the
# bit line's metal2, contact stack and drain diffusion, the fringe of its edges
# to the layers below and above and to the substrate, up to the nearest shape
# of the same layer, the sidewall capacitance to that shape, and the fringe of
# other conductors' edges onto the bit line. The half of the shared contact
# stack above the top edge belongs to the cell above.
proc asaki::bitline::wire {sizesName} {
    variable planes
    variable layers
    upvar 1 $sizesName sizes
    set rules [tech]
    set halo [expr {round(1000 * [dict get $rules sidehalo])}]
    set at [geometry::place sizes]
    lassign [geometry::shapes sizes] shapes
    set width [dict get $at width]
    set height [dict get $at height]
    set x_bl [dict get $at x_bl]

    # conductors of one cell, each contact's planes sharing its number
    set cell {}
    set number 0
    foreach shape $shapes {
        lassign $shape layer x1 y1 x2 y2
        if {![dict exists $layers $layer]} {
            error "the bit-line estimate does not know the layer $layer of the floorplan"
        }
        incr number
        foreach conductor [dict get $layers $layer] {
            lassign $conductor class kind
            lappend cell [list $class $kind $x1 $y1 $x2 $y2 $number]
        }
    }

    # the cells mirrored about each edge out to the halo around the window
    set window [list 0 0 $width $height]
    set extent [list [expr {$x_bl - $halo - 1000}] [expr {-$halo - 1000}] [expr {$x_bl + $halo + 1000}] [expr {$height + $halo + 1000}]]
    lassign $extent left bottom right top
    set conductors {}
    for {set column [expr {int(floor(double($left) / $width)) - 1}]} {$column * $width <= $right + $width} {incr column} {
        for {set row [expr {int(floor(double($bottom) / $height)) - 1}]} {$row * $height <= $top + $height} {incr row} {
            foreach conductor $cell {
                lassign $conductor class kind x1 y1 x2 y2 number
                if {$column % 2} {
                    lassign [list [expr {($column + 1) * $width - $x2}] [expr {($column + 1) * $width - $x1}]] x1 x2
                } else {
                    lassign [list [expr {$x1 + $column * $width}] [expr {$x2 + $column * $width}]] x1 x2
                }
                if {$row % 2} {
                    lassign [list [expr {($row + 1) * $height - $y2}] [expr {($row + 1) * $height - $y1}]] y1 y2
                } else {
                    lassign [list [expr {$y1 + $row * $height}] [expr {$y2 + $row * $height}]] y1 y2
                }
                if {$x2 > $left && $x1 < $right && $y2 > $bottom && $y1 < $top} {
                    lappend conductors [list $class $kind $x1 $y1 $x2 $y2 "$column,$row,$number"]
                }
            }
        }
    }

    # the bit line's net, followed from its metal2 line over the window's middle
    set seed -1
    set index 0
    foreach conductor $conductors {
        lassign $conductor class kind x1 y1 x2 y2 number
        if {$class eq "m2" && $x1 <= $x_bl && $x2 >= $x_bl && $y1 <= $height / 2 && $y2 >= $height / 2
                && [string match 0,0,* $number]} {
            set seed $index
            break
        }
        incr index
    }
    if {$seed < 0} {
        error "the floorplan has no metal2 bit line at x = $x_bl nm"
    }
    set net [net $conductors $seed]

    # conductors by plane, with 1 for the bit line's
    variable plane_rects
    variable bins
    array unset plane_rects
    array unset bins
    set index 0
    foreach conductor $conductors {
        lassign $conductor class kind x1 y1 x2 y2
        set plane [dict get $planes $class]
        lappend plane_rects($plane) [list $x1 $y1 $x2 $y2 $class $kind [dict exists $net $index]]
        incr index
    }
    foreach plane [array names plane_rects] {
        set position 0
        foreach rect $plane_rects($plane) {
            lassign $rect x1 y1 x2 y2
            for {set column [bin $x1]} {$column <= [bin $x2]} {incr column} {
                for {set row [bin $y1]} {$row <= [bin $y2]} {incr row} {
                    lappend bins($plane,$column,$row) $position
                }
            }
            incr position
        }
    }

    set parts [dict create area 0.0 fringe 0.0 sidewall 0.0 onto 0.0 substrate 0.0]

    # area: the bit line's pieces in the window against the nearest conductor
    # below (or the substrate) and above
    foreach plane {2 3 4 5} {
        foreach piece [own_pieces $plane $window] {
            set class [lindex $piece 4]
            if {$plane > 2} {
                foreach below [below $plane [lrange $piece 0 3]] {
                    lassign $below bx1 by1 bx2 by2 other mine
                    set part [expr {($bx2 - $bx1) * ($by2 - $by1) * 1e-6}]
                    if {$other eq ""} {
                        dict set parts substrate [expr {[dict get $parts substrate] + [rule areacap $class] * $part}]
                    } elseif {!$mine} {
                        dict set parts area [expr {[dict get $parts area] + [rule overlap $class $other] * $part}]
                    }
                }
            }
            foreach above [above $plane [lrange $piece 0 3]] {
                lassign $above ax1 ay1 ax2 ay2 other mine
                if {$other ne "" && !$mine} {
                    set part [expr {($ax2 - $ax1) * ($ay2 - $ay1) * 1e-6}]
                    dict set parts area [expr {[dict get $parts area] + [rule overlap $other $class] * $part}]
                }
            }
        }
    }

    # the bit line's edges in the window
    foreach plane {3 4 5} {
        foreach edge [edges $plane 1 $window] {
            lassign $edge class side position from to
            foreach part [reaches $plane $side $position $from $to $halo] {
                lassign $part from to distance facing
                set length [expr {($to - $from) / 1000.0}]
                if {$distance ne ""} {
                    set sidewall [rule sidewall $class]
                    if {!$facing && $sidewall ne "0"} {
                        lassign $sidewall coefficient offset
                        dict set parts sidewall [expr {[dict get $parts sidewall] + $coefficient * $length / ($distance / 1000.0 + $offset)}]
                    }
                    set depth $distance
                } else {
                    set depth $halo
                    set mult [expr {$asaki::bitline::fringe_mult * [rule areacap $class]}]
                    dict set parts substrate [expr {[dict get $parts substrate]
                        + [rule perimeter $class] * $length * (1 - [fringe $mult 0 [dict get $rules sidehalo]])}]
                }
                set band [band $side $position $from $to $depth]
                foreach below [below $plane $band] {
                    lassign $below bx1 by1 bx2 by2 other mine
                    lassign [span $side $position $below] near far along
                    if {$other eq ""} {
                        set mult [expr {$asaki::bitline::fringe_mult * [rule areacap $class]}]
                        dict set parts substrate [expr {[dict get $parts substrate] + [rule perimeter $class] * $along * [fringe $mult $near $far]}]
                    } elseif {!$mine} {
                        set mult [expr {$asaki::bitline::fringe_mult * [rule overlap $class $other]}]
                        dict set parts fringe [expr {[dict get $parts fringe] + [rule sideoverlap $class $other] * $along * [fringe $mult $near $far]}]
                    }
                }
                foreach above [above $plane $band] {
                    lassign $above ax1 ay1 ax2 ay2 other mine
                    if {$other ne "" && !$mine} {
                        lassign [span $side $position $above] near far along
                        set mult [expr {$asaki::bitline::fringe_mult * [rule overlap $other $class]}]
                        dict set parts fringe [expr {[dict get $parts fringe] + [rule sideoverlap $class $other] * $along * [fringe $mult $near $far]}]
                    }
                }
            }
        }
    }

    # other conductors' edges whose fringe lands on the bit line in the window
    set footprint [own_box $window]
    lassign $footprint fx1 fy1 fx2 fy2
    set reach [list [expr {$fx1 - $halo}] [expr {$fy1 - $halo}] [expr {$fx2 + $halo}] [expr {$fy2 + $halo}]]
    foreach plane {2 3 4 5 6} {
        foreach edge [edges $plane 0 $reach $footprint $halo] {
            lassign $edge class side position from to
            if {$class eq "diff"} {
                continue
            }
            foreach part [reaches $plane $side $position $from $to $halo] {
                lassign $part from to distance
                set depth [expr {$distance eq "" ? $halo : $distance}]
                set band [clip [band $side $position $from $to $depth] $footprint]
                if {$band eq ""} {
                    continue
                }
                foreach found [concat [below $plane $band] [above $plane $band]] {
                    lassign $found - - - - other mine
                    if {$other eq "" || !$mine} {
                        continue
                    }
                    lassign [span $side $position $found] near far along
                    set pair [expr {[dict get $planes $other] < $plane ? [list $class $other] : [list $other $class]}]
                    set mult [expr {$asaki::bitline::fringe_mult * [rule overlap {*}$pair]}]
                    dict set parts onto [expr {[dict get $parts onto] + [rule sideoverlap $class $other] * $along * [fringe $mult $near $far]}]
                }
            }
        }
    }

    set total 0.0
    dict for {key value} $parts {
        set total [expr {$total + $value}]
    }
    set result [dict create wire [expr {1e-3 * $total}]]
    dict for {key value} $parts {
        dict set result wire_$key [expr {1e-3 * $value}]
    }
    return $result
}

# the indices of the conductors connected to the one at SEED
proc asaki::bitline::net {conductors seed} {
    set found [dict create $seed 1]
    set queue [list $seed]
    set contacts [dict create]
    set classes [dict create]
    set index 0
    foreach conductor $conductors {
        dict lappend contacts [lindex $conductor 6] $index
        dict lappend classes [lindex $conductor 0] $index
        incr index
    }
    while {[llength $queue]} {
        set queue [lassign $queue current]
        lassign [lindex $conductors $current] class kind x1 y1 x2 y2 number
        set next [dict get $contacts $number]
        foreach index [dict get $classes $class] {
            lassign [lindex $conductors $index] other_class other_kind a1 b1 a2 b2
            if {($other_kind eq $kind || $class eq "poly")
                    && $a1 <= $x2 && $a2 >= $x1 && $b1 <= $y2 && $b2 >= $y1
                    && (min($a2, $x2) > max($a1, $x1) || min($b2, $y2) > max($b1, $y1))} {
                lappend next $index
            }
        }
        foreach index $next {
            if {![dict exists $found $index]} {
                dict set found $index 1
                lappend queue $index
            }
        }
    }
    return $found
}

# the rectangles of a plane that meet a box
proc asaki::bitline::hits {plane box} {
    variable plane_rects
    variable bins
    lassign $box bx1 by1 bx2 by2
    if {![info exists plane_rects($plane)]} {
        return {}
    }
    set seen [dict create]
    set result {}
    for {set column [bin $bx1]} {$column <= [bin $bx2]} {incr column} {
        for {set row [bin $by1]} {$row <= [bin $by2]} {incr row} {
            if {![info exists bins($plane,$column,$row)]} {
                continue
            }
            foreach position $bins($plane,$column,$row) {
                if {[dict exists $seen $position]} {
                    continue
                }
                dict set seen $position 1
                set rect [lindex $plane_rects($plane) $position]
                lassign $rect x1 y1 x2 y2
                if {$x1 < $bx2 && $x2 > $bx1 && $y1 < $by2 && $y2 > $by1} {
                    lappend result $rect
                }
            }
        }
    }
    return $result
}

# the 1 um bin of a coordinate in nm
proc asaki::bitline::bin {value} {
    expr {int(floor($value / 1000.0))}
}

# A box cut into pieces by the rectangles of a plane, each {x1 y1 x2 y2 class
# mine}, with an empty class where the plane holds nothing. Where a gate's
# poly and a diffusion meet, the poly holds the piece.
proc asaki::bitline::pieces {plane box} {
    lassign $box bx1 by1 bx2 by2
    set found [hits $plane $box]
    set xs [list $bx1 $bx2]
    set ys [list $by1 $by2]
    foreach rect $found {
        lassign $rect x1 y1 x2 y2
        foreach x [list $x1 $x2] {
            if {$x > $bx1 && $x < $bx2} {
                lappend xs $x
            }
        }
        foreach y [list $y1 $y2] {
            if {$y > $by1 && $y < $by2} {
                lappend ys $y
            }
        }
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    set found [lsort -index 4 -decreasing $found]
    set result {}
    foreach x1 [lrange $xs 0 end-1] x2 [lrange $xs 1 end] {
        foreach y1 [lrange $ys 0 end-1] y2 [lrange $ys 1 end] {
            set holder [list "" 0]
            foreach rect $found {
                lassign $rect a1 b1 a2 b2 class kind mine
                if {$a1 <= $x1 && $a2 >= $x2 && $b1 <= $y1 && $b2 >= $y2} {
                    set holder [list $class $mine]
                    break
                }
            }
            lappend result [list $x1 $y1 $x2 $y2 {*}$holder]
        }
    }
    return $result
}

# the nearest conductor below each part of a box, or an empty class over the
# substrate (step -1), or above it up to metal3 (step 1)
proc asaki::bitline::nearest {plane box step} {
    set result {}
    set open [list $box]
    for {set level [expr {$plane + $step}]} {$level >= 2 && $level <= 6 && [llength $open]} {incr level $step} {
        set still {}
        foreach part $open {
            foreach piece [pieces $level $part] {
                if {[lindex $piece 4] eq ""} {
                    lappend still [lrange $piece 0 3]
                } else {
                    lappend result $piece
                }
            }
        }
        set open $still
    }
    if {$step < 0} {
        foreach part $open {
            lappend result [list {*}$part "" 0]
        }
    }
    return $result
}

proc asaki::bitline::below {plane box} {
    nearest $plane $box -1
}

proc asaki::bitline::above {plane box} {
    nearest $plane $box 1
}

# the bit line's pieces of a plane inside a box
proc asaki::bitline::own_pieces {plane box} {
    set result {}
    foreach piece [pieces $plane $box] {
        if {[lindex $piece 5] && [lindex $piece 4] ne ""} {
            lappend result $piece
        }
    }
    return $result
}

# the box around the bit line's conductors inside the window
proc asaki::bitline::own_box {window} {
    variable plane_rects
    lassign $window wx1 wy1 wx2 wy2
    set box ""
    foreach plane [array names plane_rects] {
        foreach rect $plane_rects($plane) {
            lassign $rect x1 y1 x2 y2 class kind mine
            if {!$mine || $x2 <= $wx1 || $x1 >= $wx2 || $y2 <= $wy1 || $y1 >= $wy2} {
                continue
            }
            set clipped [list [expr {max($x1, $wx1)}] [expr {max($y1, $wy1)}] [expr {min($x2, $wx2)}] [expr {min($y2, $wy2)}]]
            if {$box eq ""} {
                set box $clipped
            } else {
                lassign $box a1 b1 a2 b2
                lassign $clipped c1 d1 c2 d2
                set box [list [expr {min($a1, $c1)}] [expr {min($b1, $d1)}] [expr {max($a2, $c2)}] [expr {max($b2, $d2)}]]
            }
        }
    }
    return $box
}

proc asaki::bitline::overlaps {first second} {
    lassign $first a1 b1 a2 b2
    lassign $second c1 d1 c2 d2
    expr {$a1 < $c2 && $a2 > $c1 && $b1 < $d2 && $b2 > $d1}
}

proc asaki::bitline::clip {box window} {
    lassign $box a1 b1 a2 b2
    lassign $window c1 d1 c2 d2
    set x1 [expr {max($a1, $c1)}]
    set y1 [expr {max($b1, $d1)}]
    set x2 [expr {min($a2, $c2)}]
    set y2 [expr {min($b2, $d2)}]
    if {$x2 <= $x1 || $y2 <= $y1} {
        return ""
    }
    list $x1 $y1 $x2 $y2
}

# The edges of the bit line's conductors (MINE 1) or of the others (MINE 0) on
# a plane inside a box, as {class side position from to}: a side of left,
# right, bottom or top faces out of the conductor, at POSITION, running from
# FROM to TO. A part of a side that another conductor of the same kind covers
# from outside is no edge. The edge of a gate's channel against its
# diffusion carries no rule and is left out.
proc asaki::bitline::edges {plane mine box {target ""} {depth 0}} {
    variable plane_rects
    if {![info exists plane_rects($plane)]} {
        return {}
    }
    lassign $box bx1 by1 bx2 by2
    set result {}
    set found [dict create]
    foreach rect $plane_rects($plane) {
        lassign $rect x1 y1 x2 y2 class kind owner
        if {$owner != $mine || $kind eq "gate" || $x2 < $bx1 || $x1 > $bx2 || $y2 < $by1 || $y1 > $by2} {
            continue
        }
        foreach side {left right bottom top} {
            switch -- $side {
                left {set position $x1; set from $y1; set to $y2; set probe [list [expr {$x1 - 1}] $y1 $x1 $y2]}
                right {set position $x2; set from $y1; set to $y2; set probe [list $x2 $y1 [expr {$x2 + 1}] $y2]}
                bottom {set position $y1; set from $x1; set to $x2; set probe [list $x1 [expr {$y1 - 1}] $x2 $y1]}
                top {set position $y2; set from $x1; set to $x2; set probe [list $x1 $y2 $x2 [expr {$y2 + 1}]]}
            }
            if {$side in {left right}} {
                if {$position < $bx1 || $position > $bx2} {
                    continue
                }
                set from [expr {max($from, $by1)}]
                set to [expr {min($to, $by2)}]
            } else {
                if {$position < $by1 || $position > $by2} {
                    continue
                }
                set from [expr {max($from, $bx1)}]
                set to [expr {min($to, $bx2)}]
            }
            if {$to <= $from} {
                continue
            }
            if {$target ne "" && ![overlaps [band $side $position $from $to $depth] $target]} {
                continue
            }
            # the parts of the side not covered from outside by the same net's kind
            set covered {}
            foreach other [hits $plane $probe] {
                lassign $other a1 b1 a2 b2 other_class other_kind other_owner
                if {$other_owner != $owner} {
                    continue
                }
                if {$owner == 0 && $other_class ne $class} {
                    continue
                }
                if {$side in {left right}} {
                    lappend covered [list [expr {max($b1, $from)}] [expr {min($b2, $to)}]]
                } else {
                    lappend covered [list [expr {max($a1, $from)}] [expr {min($a2, $to)}]]
                }
            }
            foreach open [uncovered $from $to $covered] {
                dict lappend found [list $class $side $position] $open
            }
        }
    }

    # sides that lie on one line, as those of the mirrored copies of a shared
    # contact, count once
    dict for {key parts} $found {
        set parts [lsort -integer -index 0 $parts]
        lassign [lindex $parts 0] low high
        foreach part [lrange $parts 1 end] {
            lassign $part next_low next_high
            if {$next_low <= $high} {
                set high [expr {max($high, $next_high)}]
            } else {
                lappend result [list {*}$key $low $high]
                lassign $part low high
            }
        }
        lappend result [list {*}$key $low $high]
    }
    return $result
}

# the parts of FROM to TO outside the given intervals
proc asaki::bitline::uncovered {from to intervals} {
    set result {}
    set at $from
    foreach interval [lsort -integer -index 0 $intervals] {
        lassign $interval low high
        if {$high <= $low} {
            continue
        }
        if {$low > $at} {
            lappend result [list $at [expr {min($low, $to)}]]
        }
        set at [expr {max($at, $high)}]
        if {$at >= $to} {
            break
        }
    }
    if {$at < $to} {
        lappend result [list $at $to]
    }
    return [lmap part $result {expr {[lindex $part 1] > [lindex $part 0] ? $part : [continue]}}]
}

# The parts of an edge, each with the distance in nm to the nearest conductor
# of the same plane that faces it within the halo, or an empty distance, and
# 1 where that conductor is the bit line's
proc asaki::bitline::reaches {plane side position from to halo} {
    set band [band $side $position $from $to $halo]
    set near {}
    foreach rect [hits $plane $band] {
        lassign $rect x1 y1 x2 y2 class kind mine
        switch -- $side {
            left {set distance [expr {$position - $x2}]; set low $y1; set high $y2}
            right {set distance [expr {$x1 - $position}]; set low $y1; set high $y2}
            bottom {set distance [expr {$position - $y2}]; set low $x1; set high $x2}
            top {set distance [expr {$y1 - $position}]; set low $x1; set high $x2}
        }
        if {$distance < 0} {
            continue
        }
        lappend near [list [expr {max($low, $from)}] [expr {min($high, $to)}] $distance $mine]
    }
    set cuts [list $from $to]
    foreach item $near {
        lassign $item low high
        if {$low > $from && $low < $to} {
            lappend cuts $low
        }
        if {$high > $from && $high < $to} {
            lappend cuts $high
        }
    }
    set cuts [lsort -integer -unique $cuts]
    set result {}
    foreach low [lrange $cuts 0 end-1] high [lrange $cuts 1 end] {
        set nearest ""
        set facing 0
        foreach item $near {
            lassign $item a b distance mine
            if {$a <= $low && $b >= $high && ($nearest eq "" || $distance < $nearest)} {
                set nearest $distance
                set facing $mine
            }
        }
        lappend result [list $low $high $nearest $facing]
    }
    return $result
}

# the box out from an edge to a depth
proc asaki::bitline::band {side position from to depth} {
    switch -- $side {
        left {list [expr {$position - $depth}] $from $position $to}
        right {list $position $from [expr {$position + $depth}] $to}
        bottom {list $from [expr {$position - $depth}] $to $position}
        top {list $from $position $to [expr {$position + $depth}]}
    }
}

# a piece's near and far distance from an edge and its length along it, in um
proc asaki::bitline::span {side position piece} {
    lassign $piece x1 y1 x2 y2
    switch -- $side {
        left {list [expr {($position - $x2) / 1000.0}] [expr {($position - $x1) / 1000.0}] [expr {($y2 - $y1) / 1000.0}]}
        right {list [expr {($x1 - $position) / 1000.0}] [expr {($x2 - $position) / 1000.0}] [expr {($y2 - $y1) / 1000.0}]}
        bottom {list [expr {($position - $y2) / 1000.0}] [expr {($position - $y1) / 1000.0}] [expr {($x2 - $x1) / 1000.0}]}
        top {list [expr {($y1 - $position) / 1000.0}] [expr {($y2 - $position) / 1000.0}] [expr {($x2 - $x1) / 1000.0}]}
    }
}
