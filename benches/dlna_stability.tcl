# Differential stability post script

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require coilspan 0.1

namespace eval ::stability {
    variable cases {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 low}
    variable log_file run.log
}

# K and delta of one case, with where each worst lies
#
# Returns a dict of k_min, k_freq, delta_max, delta_freq, common_min and
# common_freq, from the four-port file of the case.
proc ::stability::judge {path} {
    set mixed [coilspan::mixed::convert [coilspan::mixed::read_fourport $path]]
    set freqs [dict get $mixed frequency]
    set result {}
    foreach {mode name} {dd differential cc common} {
        dict set result $name [coilspan::mixed::rollett \
            [dict get $mixed ${mode}11] [dict get $mixed ${mode}12] \
            [dict get $mixed ${mode}21] [dict get $mixed ${mode}22]]
    }
    set k [coilspan::measure::worst_min [dict get $result differential k]]
    set delta [coilspan::measure::worst_max [dict get $result differential delta]]
    set common [coilspan::measure::worst_min [dict get $result common k]]
    dict create \
        k_min [dict get $k value] k_freq [lindex $freqs [dict get $k index]] \
        delta_max [dict get $delta value] delta_freq [lindex $freqs [dict get $delta index]] \
        common_min [dict get $common value] common_freq [lindex $freqs [dict get $common index]]
}

# Judge every case in a run folder
#
# Returns a dict of each case to its judgement and the worst case of each
# figure, the first case on a tie.
proc ::stability::measure {folder} {
    variable cases
    set judged {}
    foreach case $cases {
        dict set judged $case [judge [file join $folder stability_code_$case]]
    }
    set result [dict create cases $judged]
    foreach {figure pick} {k_min worst_min delta_max worst_max common_min worst_min} {
        set values [lmap case $cases {dict get $judged $case $figure}]
        set worst [coilspan::measure::$pick $values]
        dict set result worst_$figure [lindex $cases [dict get $worst index]]
    }
    return $result
}

# Fail on an operating point that fell back to a transient one
proc ::stability::check_log {path} {
    set text [coilspan::spice::read_text $path STABILITY stability::check_log]
    if {[string match "*Transient op started*" $text]} {
        coilspan::fail [list STABILITY FALLBACK] "an operating point in $path fell back to a transient one"
    }
}

# Run on the signoff run folder
proc ::stability::main {} {
    global env
    variable cases
    variable log_file
    if {![info exists env(SIGNOFF_DIR)]} {
        puts stderr "stability: SIGNOFF_DIR is not set"
        exit 1
    }
    if {[catch {
        check_log [file join $env(SIGNOFF_DIR) $log_file]
        measure $env(SIGNOFF_DIR)
    } result]} {
        puts stderr "stability: $result"
        exit 1
    }

    # Print each case
    dict for {case row} [dict get $result cases] {
        puts [format "%s: K %.4f at %.4g GHz, delta %.4f at %.4g GHz, common-mode K %.4f at %.4g GHz" \
            [expr {$case eq "low" ? "low gain" : "code $case"}] \
            [dict get $row k_min] [expr {[dict get $row k_freq] / 1e9}] \
            [dict get $row delta_max] [expr {[dict get $row delta_freq] / 1e9}] \
            [dict get $row common_min] [expr {[dict get $row common_freq] / 1e9}]]
    }

    # Print the worst of each figure and where it lies
    foreach {figure name} {k_min k_min delta_max delta_max common_min k_common_min} {
        set case [dict get $result worst_$figure]
        set row [dict get $result cases $case]
        puts [format "%s = %.6g" $name [dict get $row $figure]]
        set where [expr {$case eq "low" ? "low gain" : "code $case"}]
        set freq_key [string map {_min _freq _max _freq} $figure]
        puts [format "worst %s at %s and %.4g GHz" $name $where [expr {[dict get $row $freq_key] / 1e9}]]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    ::stability::main
}
