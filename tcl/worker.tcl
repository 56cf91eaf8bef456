# one part of cell eval, run in its own folder: job.txt in, result.txt out

set root [file dirname [file dirname [file normalize [info script]]]]
load [file join $root build lib asakimodel[info sharedlibextension]] Asakimodel

set channel [open job.txt]
set job [read $channel]
close $channel

set results {}
foreach corner [dict get $job corners] {
    lappend results [asaki::model::cells [dict get $job devices $corner] [dict get $job vdd] \
        [dict get $job points] [dict get $job draws $corner]]
}

set channel [open result.txt.tmp w]
puts -nonewline $channel $results
close $channel
file rename -force result.txt.tmp result.txt
