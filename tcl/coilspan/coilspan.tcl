# coil-span measurements

package require Tcl 8.6

namespace eval ::coilspan {
    variable version 0.1
    variable home [file dirname [file normalize [info script]]]
}

# Raise an error in the caller's name with a COILSPAN errorcode
proc ::coilspan::fail {code message} {
    return -code error -level 2 -errorcode [list COILSPAN {*}$code] $message
}

# Read a word as a finite decimal number
#
# Returns the value as a double, or an empty string when the word is not
# one. Tcl alone would accept nan, inf, hex and octal words, so only plain
# decimal forms pass, and values past the double range are refused too.
proc ::coilspan::number {word} {
    set word [string trim $word]
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $word]} {
        return ""
    }
    set value [scan $word %g]
    if {!(abs($value) <= 1.7976931348623157e308)} {
        return ""
    }
    return $value
}

# Tell whether a word is a finite decimal number
proc ::coilspan::finite {word} {
    expr {[number $word] ne ""}
}

# Load the parts
foreach part {spice.tcl measure.tcl trim.tcl tones.tcl mixed.tcl bench.tcl} {
    source -encoding utf-8 [file join $::coilspan::home $part]
}
unset part

package provide coilspan $::coilspan::version
