set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout magic.tcl]

# ASAKI_GDS names another layout, ASAKI_CELL its cell, ASAKI_SIZES the sizes
# file whose devices it holds, and ASAKI_OUT one folder for all outputs
set cell asaki_sram6t
if {[info exists env(ASAKI_CELL)] && $env(ASAKI_CELL) ne ""} {
    set cell $env(ASAKI_CELL)
}
if {[info exists env(ASAKI_GDS)]} {
    set gds [file join $root $env(ASAKI_GDS)]
} else {
    set gds [file join $root build layout $cell.gds]
}
if {[info exists env(ASAKI_OUT)]} {
    set out_dir [file join $root $env(ASAKI_OUT)]
} else {
    set out_dir [file join $root build extract]
}
if {[info exists env(ASAKI_SIZES)]} {
    source [file join $root $env(ASAKI_SIZES)]
} else {
    source [file join $root layout sizes.tcl]
}
set netlist [file join $out_dir $cell.spice]
set ports {WL BL BLB VDD VSS}
set nfet [string map {sky130_fd_pr__ ""} $sizes(nfet)]
set pfet [string map {sky130_fd_pr__ ""} $sizes(pfet)]

# terminals of each device as gate, the two diffusions in either order, bulk and model
set devices [list \
    [list WL {BL Q} VSS $nfet] \
    [list WL {BLB QB} VSS $nfet] \
    [list QB {Q VSS} VSS $nfet] \
    [list Q {QB VSS} VSS $nfet] \
    [list QB {Q VDD} VDD $pfet] \
    [list Q {QB VDD} VDD $pfet]]

proc check_netlist {path cell ports devices} {
    set channel [open $path]
    set text [read $channel]
    close $channel

    if {![regexp -line "^\\.subckt\\s+$cell\\s+(.*\\S)\\s*\$" $text -> found]} {
        error "no subcircuit $cell in $path"
    }
    if {[regexp -all -inline {\S+} $found] ne $ports} {
        error "the subcircuit's ports are '$found', not '$ports'"
    }

    set extracted {}
    foreach {line drain gate source bulk model} [regexp -all -inline -line \
            {^X\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__(\S+)\s.*$} $text] {
        foreach key {w l ad pd as ps} {
            if {![regexp "\\s$key=\[0-9.eE+-\]+" $line]} {
                error "device line without $key: '$line'"
            }
        }
        lappend extracted [list $gate [lsort [list $drain $source]] $bulk $model]
    }
    if {[llength [regexp -all -inline -line {^X.*$} $text]] != [llength $extracted]} {
        error "a device line of $path is not a four-terminal sky130 device"
    }
    set missing {}
    foreach device $devices {
        lassign $device gate ends bulk model
        set index [lsearch -exact $extracted [list $gate [lsort $ends] $bulk $model]]
        if {$index < 0} {
            lappend missing "$model gate $gate between [join $ends { and }]"
        } else {
            set extracted [lreplace $extracted $index $index]
        }
    }
    if {[llength $missing] || [llength $extracted]} {
        error "devices missing: [join $missing {; }]; devices left over: [join $extracted {; }]"
    }
    if {![regexp -line {^C\S*\s+\S+\s+\S+\s+\S+} $text]} {
        error "no parasitic capacitance in $path"
    }
}

# Magic leaves a failed script at its prompt and exits 0, so every failure exits 1 here
if {[catch {
    file mkdir $out_dir
    file delete $netlist
    if {![file readable $gds]} {
        error "cannot read $gds: run make layout"
    }

    gds read $gds
    load $cell
    select top cell

    # the GDS carries the pin labels but not Magic's ports
    set index 0
    foreach name $ports use {signal signal signal power ground} class {input inout inout inout inout} {
        box values 0 0 0 0
        findlabel $name
        port make [incr index]
        if {[port $name index] ne $index} {
            error "no label $name in $gds to make port $index of"
        }
        port $name use $use
        port $name class $class
    }

    set temporary $netlist.[pid].tmp
    extract_netlist $out_dir $temporary
    check_netlist $temporary $cell $ports $devices
    file rename -force $temporary $netlist
    puts "extract: wrote $netlist"
} problem]} {
    puts "extract: $problem"
    exit 1
}
quit -noprompt
