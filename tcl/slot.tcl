# one job slot: the ngspice run of a prepared folder, then the command in its slot.txt,
# whose result or error goes to result.txt. The slot prints ngspice's exit status last,
# as asaki::spice::batch expects of a run

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require asaki

set folder [file normalize [lindex $argv 0]]
set code [string trim [exec {*}[asaki::spice::command $folder]]]
set channel [open [file join $folder ngspice.code] w]
puts $channel $code
close $channel

if {$code eq "0"} {
    set status [catch {
        set script [fileutil::cat [file join $folder slot.txt]]
        uplevel #0 $script
    } result]
    set channel [open [file join $folder result.txt.tmp] w]
    puts -nonewline $channel [list [expr {$status ? "error" : "ok"}] $result]
    close $channel
    file rename -force [file join $folder result.txt.tmp] [file join $folder result.txt]
}
puts $code
