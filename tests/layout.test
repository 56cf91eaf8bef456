source tests/common.tcl
source layout/geometry.tcl

namespace eval tests::layout {
    namespace path ::tests
    variable folder [file normalize build/tests/layout]
    file delete -force $folder
    file mkdir $folder
    variable magic [list magic -dnull -noconsole -rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]]
}

# draws one set of sizes as a cell and a 2x2 array in Magic and extracts the
# cell; gives the cell's and the array's DRC error counts and extract's last line
proc tests::layout::draw {name nfet pd pg pu_l} {
    variable folder
    variable magic
    set work [file join $folder $name]
    file mkdir $work
    lassign [split $pd /] pd_w pd_l
    lassign [split $pg /] pg_w pg_l
    set channel [open [file join $work sizes.tcl] w]
    foreach {key value} [list nfet sky130_fd_pr__$nfet pfet sky130_fd_pr__pfet_01v8_lvt \
            pd_w $pd_w pd_l $pd_l pg_w $pg_w pg_l $pg_l pu_w 0.42 pu_l $pu_l] {
        puts $channel [list set sizes($key) $value]
    }
    close $channel
    set relative [string range $work [string length $tests::root/] end]
    set environment [list ASAKI_SIZES=$work/sizes.tcl ASAKI_CELL=$name ASAKI_OUT=$relative]
    set counts {}
    foreach script {asaki_sram6t array} {
        set log [file join $work $script.log]
        catch {exec env {*}$environment {*}$magic layout/$script.tcl < /dev/null > $log 2>@1}
        set output [contents $log]
        if {![regexp {(\d+) drc errors} $output -> count]} {
            set count "no count: [lindex [split [string trim $output] \n] end]"
        }
        lappend counts $count
    }
    set log [file join $work extract.log]
    catch {exec env ASAKI_GDS=$relative/$name.gds ASAKI_CELL=$name ASAKI_SIZES=$relative/sizes.tcl \
        ASAKI_OUT=$relative/extract {*}$magic layout/extract.tcl < /dev/null > $log 2>@1}
    set output [contents $log]
    set last [lindex [regexp -all -inline -line {^extract: .*$} $output] end]
    list {*}$counts [expr {[string match "extract: wrote*" $last] ? "extracted" : $last}]
}

# corners of the floorplan's limits and the regions where each column sets
# the height, over both n-channel devices
variable tests::layout::grid {
    lvt nfet_01v8_lvt 0.42/0.15 0.42/0.15 0.35
    lvt nfet_01v8_lvt 4.0/0.15 0.42/0.15 0.35
    lvt nfet_01v8_lvt 0.42/0.15 4.0/0.15 0.35
    lvt nfet_01v8_lvt 0.42/6.0 0.42/0.15 0.35
    lvt nfet_01v8_lvt 0.42/0.15 0.42/6.0 0.35
    lvt nfet_01v8_lvt 4.0/6.0 0.42/0.15 0.35
    lvt nfet_01v8_lvt 0.42/0.15 4.0/6.0 0.35
    lvt nfet_01v8_lvt 4.0/6.0 4.0/6.0 0.35
    lvt nfet_01v8_lvt 0.84/1.5 2.0/0.8 0.35
    lvt nfet_01v8_lvt 2.0/0.5 0.42/2.0 1.0
    lvt nfet_01v8_lvt 0.42/0.15 0.42/0.15 6.0
    lvt nfet_01v8_lvt 4.0/0.15 0.42/0.15 6.0
    lvt nfet_01v8_lvt 0.42/6.0 4.0/6.0 6.0
    lvt nfet_01v8_lvt 4.0/6.0 0.42/0.15 6.0
    lvt nfet_01v8_lvt 0.845/0.155 0.425/0.155 0.355
    regular nfet_01v8 0.42/0.15 0.42/0.15 0.35
    regular nfet_01v8 4.0/0.15 0.42/6.0 0.35
    regular nfet_01v8 0.42/6.0 4.0/0.15 6.0
}

test layout-grid-draws {every set of a grid over the floorplan's limits draws as a cell and a 2x2 array with no error in Magic's full rules, and its extracted cell holds the six devices on their nets} -body {
    set failures {}
    set index 0
    foreach {kind nfet pd pg pu_l} $tests::layout::grid {
        set result [tests::layout::draw g[incr index] $nfet $pd $pg $pu_l]
        if {$result ne {0 0 extracted}} {
            lappend failures "$nfet $pd $pg $pu_l: $result"
        }
    }
    list $index [join $failures \n]
} -result {18 {}}

test layout-grid-refused {a size just outside the floorplan's limits is refused by the layout and array scripts, which draw nothing} -body {
    set result [tests::layout::draw outside nfet_01v8_lvt 4.005/0.15 0.42/0.15 0.35]
    list [lrange $result 0 1] [file exists [file join $tests::layout::folder outside outside.gds]]
} -result {{{no count: asaki_sram6t.tcl: pd_w 4.005 um is outside the floorplan's limits of 0.42 to 4.0 um} {no count: array.tcl: pd_w 4.005 um is outside the floorplan's limits of 0.42 to 4.0 um}} 0}
