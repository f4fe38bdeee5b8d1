# Differential p1db post script

package require Tcl 8.6
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require coilspan 0.1
source [file join $root benches p1db.tcl]

namespace eval ::dlna_p1db {
    # Bias nodes under xdlna, with the name that each drift figure takes
    # The bypass's channel, read at the core terminal of m's input end, is the slowest node in low
    # gain. The output switch's channel co lies inside the drawn half, where the extracted netlist
    # gives it no name that a deck can reach, so it is not read.
    variable nodes {
        xcore.b1p b1p
        xcore.b1n b1n
        xcore.b2p b2p
        xcore.b2n b2n
        map bypassp
        man bypassn
    }

    # Stage current columns, with the name that each idle figure takes
    variable stages {
        i1p q1p
        i1n q1n
        i2p q2p
        i2n q2n
    }

    # Log of the deck, and its line of the analysis time
    variable log_file run.log
    variable time_pattern {^\s*Total analysis time \(seconds\)\s*=\s*(\S+)\s*$}
}

# Point the p1db reader at the differential deck's files
#
# The deck writes the output as vout = v(rfoutp) - v(rfoutn), which works
# into 100 ohm.
proc ::dlna_p1db::setup {} {
    variable nodes
    variable stages
    set ::p1db::output vout
    set ::p1db::load_ohm 100.0
    set ::p1db::node_format {v(xdlna.%s)}
    set ::p1db::nodes [dict keys $nodes]
    set ::p1db::means [dict keys $stages]
}

# Figure lines of the bias in a measured run
#
# Returns each node's drift a step in mV, each stage's mean current a step
# in uA, and the largest of each, as lines to print.
proc ::dlna_p1db::bias_lines {result} {
    variable nodes
    variable stages
    set lines {}

    # List the drifts
    dict for {node name} $nodes {
        set worst 0.0
        foreach drift [dict get $result drifts_$node] {
            lappend lines [format "%s_drift_mv = %.4f" $name $drift]
            set worst [expr {max($worst, abs($drift))}]
        }
        lappend lines [format "%s_drift_max_mv = %.4f" $name $worst]
    }

    # List the stage currents
    dict for {column name} $stages {
        set highest {}
        foreach mean [dict get $result means_$column] {
            set current [expr {1e6 * $mean}]
            lappend lines [format "%s_ua = %.4f" $name $current]
            if {$highest eq "" || $current > $highest} {
                set highest $current
            }
        }
        lappend lines [format "%s_max_ua = %.4f" $name $highest]
    }
    return $lines
}

# Print the figures of a measured run
#
# Prints the bias lines, then p1db_dbm.
proc ::dlna_p1db::report {result} {
    set lines [bias_lines $result]
    lappend lines [format "p1db_dbm = %.3f" [dict get $result p1db_dbm]]
    foreach line $lines {
        puts $line
    }
}

# Read the analysis time that ngspice logged
#
# Returns the CPU seconds of the last analysis time line of the log in a
# folder, or an empty string when the log has no such line. A line that
# does not hold a finite number fails.
proc ::dlna_p1db::analysis_time {folder} {
    variable log_file
    variable time_pattern

    set path [file join $folder $log_file]
    if {[catch {open $path r} channel]} {
        throw [list DLNA_P1DB LOG MISSING $path] "no log at $path: $channel"
    }
    set text [read $channel]
    close $channel

    # Take the last match
    set seconds ""
    foreach line [split $text \n] {
        if {[regexp $time_pattern $line -> word]} {
            set seconds [coilspan::number $word]
            if {$seconds eq "" || $seconds < 0} {
                throw [list DLNA_P1DB LOG TIME] "$path logs an analysis time that is not a finite number of seconds: \"$word\""
            }
        }
    }
    return $seconds
}

# Print the deck's CPU time when its log has it
proc ::dlna_p1db::report_time {folder} {
    set seconds [analysis_time $folder]
    if {$seconds eq ""} {
        puts "the log in $folder has no analysis time, so no cpu_s is printed"
        return
    }
    puts [format "cpu_s = %.2f" $seconds]
}

# Run on the signoff run folder
proc ::dlna_p1db::main {} {
    global env

    if {![info exists env(SIGNOFF_DIR)]} {
        puts stderr "dlna_p1db: SIGNOFF_DIR is not set"
        exit 1
    }
    setup
    if {[catch {::p1db::measure $env(SIGNOFF_DIR)} result]} {
        puts stderr "dlna_p1db: $result"
        exit 1
    }
    report $result
    if {[catch {report_time $env(SIGNOFF_DIR)} message]} {
        puts stderr "dlna_p1db: $message"
        exit 1
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    ::dlna_p1db::main
}
