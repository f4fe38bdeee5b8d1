# Differential stability post tests

package require tcltest 2.5
namespace import ::tcltest::*
testConstraint knownMiss 0
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require coilspan 0.1
source [file join $root benches dlna_stability.tcl]

# Scratch folder
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    coilspan-dlna-stability-[pid]]
file delete -force $scratch
file mkdir $scratch

# Run a script and return its errorcode
proc errorcode {script} {
    if {[catch {uplevel 1 $script} result options] != 1} {
        return "no error, result: $result"
    }
    dict get $options -errorcode
}

# Write a four-port of two matched pads, one for each mode
#
# The differential pad passes a and the common-mode pad c, both matched,
# so that K is (1 + a^4) / (2 a^2) and |delta| is a^2 for the differential
# two-port, and the same in c for the common-mode one. The single-ended
# four-port on inp, inn, outp and outn follows from S = (Sdd + Scc) / 2 on
# the through terms of each side and (Sdd - Scc) / 2 across the sides.
proc write_pads {path a c} {
    set plus [expr {($a + $c) / 2.0}]
    set minus [expr {($c - $a) / 2.0}]
    set through [dict create 31 $plus 13 $plus 42 $plus 24 $plus 32 $minus 23 $minus 41 $minus 14 $minus]
    set header frequency
    foreach i {1 2 3 4} {
        foreach j {1 2 3 4} {
            append header " S_${i}_$j S_${i}_$j"
        }
    }
    set lines [list $header]
    foreach freq {1e8 1e9 1e10} {
        set row $freq
        foreach i {1 2 3 4} {
            foreach j {1 2 3 4} {
                set value 0.0
                if {[dict exists $through $i$j]} {
                    set value [dict get $through $i$j]
                }
                append row " $value 0.0"
            }
        }
        lappend lines $row
    }
    coilspan::bench::write_file $path $lines
}

# Fill a folder with one four-port a case
proc case_folder {name pads} {
    global scratch
    set folder [file join $scratch $name]
    file mkdir $folder
    foreach {case a c} $pads {
        write_pads [file join $folder stability_code_$case] $a $c
    }
    return $folder
}

# Known pads

test stability-1.1 {a matched differential pad gives K of (1 + a^4)/(2 a^2) and delta of a^2} -body {
    set folder [case_folder pads_one {low 0.5 0.25}]
    set row [::stability::judge [file join $folder stability_code_low]]
    list [format %.6f [dict get $row k_min]] [format %.6f [dict get $row delta_max]] \
        [format %.6f [dict get $row common_min]]
} -result {2.125000 0.250000 8.031250}

test stability-1.2 {the case of lowest K wins in either order} -body {
    set ::stability::cases {3 low}
    set first [::stability::measure [case_folder order_ab {3 0.5 0.25 low 0.25 0.5}]]
    set second [::stability::measure [case_folder order_ba {3 0.25 0.5 low 0.5 0.25}]]
    list [dict get $first worst_k_min] [dict get $first worst_common_min] \
        [dict get $second worst_k_min] [dict get $second worst_common_min]
} -result {3 low low 3}

test stability-1.3 {the case of highest delta wins in either order} -body {
    set ::stability::cases {3 low}
    set first [::stability::measure [case_folder delta_ab {3 0.9 0.5 low 0.3 0.5}]]
    set second [::stability::measure [case_folder delta_ba {3 0.3 0.5 low 0.9 0.5}]]
    list [dict get $first worst_delta_max] [dict get $second worst_delta_max]
} -result {3 low}

# Missing and garbled input

test stability-2.1 {a missing case fails} -body {
    set ::stability::cases {3 low}
    lrange [errorcode {::stability::measure [case_folder missing {3 0.5 0.5}]}] 0 2
} -result {COILSPAN TABLE MISSING}

test stability-2.2 {a garbled four-port fails} -body {
    set ::stability::cases {low}
    set folder [case_folder garbled {low 0.5 0.5}]
    set channel [open [file join $folder stability_code_low] a]
    puts $channel "1e11 nan"
    close $channel
    lrange [errorcode {::stability::measure $folder}] 0 1
} -result {COILSPAN TABLE}

test stability-2.3 {an operating point that fell back to a transient one fails} -body {
    set path [file join $scratch fallback.log]
    coilspan::bench::write_file $path {"Note: Starting dynamic gmin stepping" "Note: Transient op started"}
    errorcode {::stability::check_log $path}
} -result {COILSPAN STABILITY FALLBACK}

test stability-2.4 {a missing log fails} -body {
    lrange [errorcode {::stability::check_log [file join $scratch absent.log]}] 0 2
} -result {COILSPAN STABILITY MISSING}

file delete -force $scratch
cleanupTests
