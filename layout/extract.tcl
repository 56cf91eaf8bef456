set root [file dirname [file dirname [file normalize [info script]]]]

# ASAKI_GDS names another layout, ASAKI_OUT one folder for all outputs
if {[info exists env(ASAKI_GDS)]} {
    set gds [file join $root $env(ASAKI_GDS)]
} else {
    set gds [file join $root build layout asaki_sram6t.gds]
}
if {[info exists env(ASAKI_OUT)]} {
    set out_dir [file join $root $env(ASAKI_OUT)]
} else {
    set out_dir [file join $root build extract]
}
set netlist [file join $out_dir asaki_sram6t.spice]
set ports {WL BL BLB VDD VSS}

# terminals of each device as gate, the two diffusions in either order, bulk and model
set devices {
    {WL {BL Q} VSS nfet_01v8_lvt}
    {WL {BLB QB} VSS nfet_01v8_lvt}
    {QB {Q VSS} VSS nfet_01v8_lvt}
    {Q {QB VSS} VSS nfet_01v8_lvt}
    {QB {Q VDD} VDD pfet_01v8_lvt}
    {Q {QB VDD} VDD pfet_01v8_lvt}
}

proc check_netlist {path ports devices} {
    set channel [open $path]
    set text [read $channel]
    close $channel

    if {![regexp -line {^\.subckt\s+asaki_sram6t\s+(.*\S)\s*$} $text -> found]} {
        error "no subcircuit asaki_sram6t in $path"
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
    load asaki_sram6t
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

    extract style ngspice()
    extract path $out_dir
    extract do capacitance
    extract do coupling
    extract no resistance
    extract all

    # the default cthresh drops every capacitor under 2 fF
    ext2spice format ngspice
    ext2spice scale off
    ext2spice cthresh 0
    ext2spice subcircuits top on
    set temporary $netlist.[pid].tmp
    ext2spice -p $out_dir -o $temporary
    check_netlist $temporary $ports $devices
    file rename -force $temporary $netlist
    puts "extract: wrote $netlist"
} problem]} {
    puts "extract: $problem"
    exit 1
}
quit -noprompt
