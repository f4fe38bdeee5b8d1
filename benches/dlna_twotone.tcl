# Differential two-tone post script

package require Tcl 8.6
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require coilspan 0.1
source [file join $root benches dlna_p1db.tcl]

namespace eval ::dlna_twotone {}

# Point the two-tone reader at the differential deck's wave
#
# The deck writes the output as vout = v(rfoutp) - v(rfoutn), which works
# into 100 ohm.
proc ::dlna_twotone::setup {} {
    set ::coilspan::tones::output vout
    set ::coilspan::tones::load_ohm 100.0
}

# Run on the signoff run folder
proc ::dlna_twotone::main {} {
    global env

    if {![info exists env(SIGNOFF_DIR)]} {
        puts stderr "dlna_twotone: SIGNOFF_DIR is not set"
        exit 1
    }
    setup
    if {[catch {coilspan::tones::measure $env(SIGNOFF_DIR)} result]} {
        puts stderr "dlna_twotone: $result"
        exit 1
    }

    # Print the levels and the intercept
    foreach name {output1_dbm output2_dbm lower_dbm upper_dbm iip3_lower_dbm iip3_upper_dbm iip3_dbm} {
        puts [format "%s = %.3f" $name [dict get $result $name]]
    }
    if {[catch {::dlna_p1db::report_time $env(SIGNOFF_DIR)} message]} {
        puts stderr "dlna_twotone: $message"
        exit 1
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    ::dlna_twotone::main
}
