package require Tcl 8.6
package require cmdline

namespace eval asaki {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable here [file join $root tcl]
}

source [file join $asaki::here spice.tcl]
source [file join $asaki::here kit.tcl]
source [file join $asaki::here options.tcl]
source [file join $asaki::here work.tcl]
source [file join $asaki::here lib.tcl]
source [file join $asaki::here bitline.tcl]
source [file join $asaki::here cell.tcl]
source [file join $asaki::here check.tcl]
source [file join $asaki::here size.tcl]

apply {{} {
    variable root
    set extension [file join $root build lib asakimodel[info sharedlibextension]]
    if {![file exists $extension]} {
        error "the device model is not built: run make model in $root"
    }
    load $extension Asakimodel
} ::asaki}

namespace eval asaki::lib {
    namespace export build show
    namespace ensemble create
}

namespace eval asaki::cell {
    namespace export eval
    namespace ensemble create
}

namespace eval asaki {
    namespace export lib cell check
    namespace ensemble create
}

package provide asaki 0.1
