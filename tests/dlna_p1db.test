# Differential compression and two-tone bench tests

package require tcltest 2.5
namespace import ::tcltest::*
testConstraint knownMiss 0
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
lappend auto_path [file join $root tcl]
package require coilspan 0.1
source [file join $root benches dlna_twotone.tcl]

# Scratch folder
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    coilspan-dlna-p1db-[pid]]
file delete -force $scratch
file mkdir $scratch

# Run a script and return its errorcode
proc errorcode {script} {
    if {[catch {uplevel 1 $script} result options] != 1} {
        return "no error, result: $result"
    }
    dict get $options -errorcode
}

# Tell whether two values lie within a tolerance
proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Put the readers back to lna's defaults
proc lna_defaults {} {
    set ::p1db::output v(rfout)
    set ::p1db::load_ohm 50.0
    set ::p1db::node_format {v(xlna.xcore.%s)}
    set ::p1db::nodes {b1 b2}
    set ::p1db::means {}
    set ::coilspan::tones::output v(rfout)
    set ::coilspan::tones::load_ohm 50.0
}

# Run a bench deck with a stand-in for the amplifier and its fixture
#
# changes maps text of the stand-in before it is written.
proc run_bench {name deck stand_in {changes {}}} {
    global root cases scratch
    set channel [open [file join $root benches $deck] r]
    set text [read $channel]
    close $channel
    set includes ".include spice/dlna.spice\n.include benches/dlna_fixture.spice\n"
    if {[string first $includes $text] < 0} {
        error "benches/$deck no longer includes the amplifier and fixture as expected"
    }
    set folder [file join $scratch $name]
    file mkdir $folder
    set channel [open [file join $cases $stand_in] r]
    set amplifier [string map $changes [read $channel]]
    close $channel
    set channel [open [file join $folder stand_in.spice] w]
    puts -nonewline $channel $amplifier
    close $channel
    set text [string map [list $includes ".include [file join $folder stand_in.spice]\n"] $text]
    set path [file join $folder $name.sp]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    coilspan::spice::run $path $folder 300
    return $folder
}

# Capture what a script prints
proc printed {script} {
    set lines {}
    rename ::puts ::real_puts
    proc ::puts {args} {
        upvar #0 printed_lines lines
        lappend lines [lindex $args end]
    }
    try {
        set ::printed_lines {}
        uplevel 1 $script
    } finally {
        rename ::puts {}
        rename ::real_puts ::puts
    }
    return $::printed_lines
}

# Stepped tone through the decks

test dlna_p1db-1.1 {a 10 dB differential pad reads 10 dB of loss at every high-gain step and never compresses} -setup {
    dlna_p1db::setup
} -body {
    set folder [run_bench pad dlna_p1db.sp dlna_p1db_pad.spice]
    set steps [p1db::read_steps $folder]
    set worst 0.0
    foreach input [dict get $steps inputs] output [dict get $steps outputs] {
        set worst [expr {max($worst, abs($output - $input + 10.0))}]
    }
    list [llength [dict get $steps inputs]] [expr {$worst < 0.05}] \
        [errorcode {p1db::measure $folder}]
} -cleanup {
    lna_defaults
} -result {13 1 {COILSPAN MEASURE NOCOMPRESSION}}

test dlna_p1db-1.2 {the pad's b1p ramp reads +1 mV for each ns of a quarter step, and each stage its own current} -setup {
    dlna_p1db::setup
} -body {
    set schedule [p1db::read_schedule [file join $scratch pad p1db_schedule.txt]]
    set quarter_ns [expr {1e9 * floor([dict get $schedule periods] / 4) / [dict get $schedule freq_hz]}]
    set steps [p1db::read_steps [file join $scratch pad]]
    set ramp_worst 0.0
    set still_worst 0.0
    foreach b1p [dict get $steps drifts_xcore.b1p] b2n [dict get $steps drifts_xcore.b2n] \
            bypassp [dict get $steps drifts_map] {
        set ramp_worst [expr {max($ramp_worst, abs($b1p - $quarter_ns))}]
        set still_worst [expr {max($still_worst, abs($b2n), abs($bypassp))}]
    }
    set currents {}
    foreach column {i1p i1n i2p i2n} {
        lappend currents [lsort -unique [lmap mean [dict get $steps means_$column] {
            format %.4f [expr {1e3 * $mean}]
        }]]
    }
    list [expr {$ramp_worst < 0.01}] [expr {$still_worst < 0.01}] $currents
} -cleanup {
    lna_defaults
} -result {1 1 {1.0000 2.0000 3.0000 4.0000}}

test dlna_p1db-1.4 {a differential cubic with its 1 dB point at -12 dBm reads -12 dBm} -setup {
    dlna_p1db::setup
} -body {
    set folder [run_bench cubic dlna_p1db.sp dlna_p1db_cubic.spice]
    set point [dict get [p1db::measure $folder] p1db_dbm]
    list [expr {abs($point + 12.0) < 0.15}] [format %.1f $point]
} -cleanup {
    lna_defaults
} -result {1 -11.9}

# Two-tone reader

test dlna_p1db-2.2 {the two-tone reader keeps lna's v(rfout) unless told, and a wave without vout fails} -body {
    foreach {name wave} {vout dlna_tones_wave_vout.txt no_vout tones_wave_short.txt} {
        file mkdir [file join $scratch $name]
        file copy -force [file join $cases tones_schedule.txt] [file join $scratch $name two_tone_schedule.txt]
        file copy -force [file join $cases $wave] [file join $scratch $name two_tone_wave.txt]
    }
    set lna [errorcode {coilspan::tones::measure [file join $scratch vout]}]
    dlna_twotone::setup
    list $lna [errorcode {coilspan::tones::measure [file join $scratch no_vout]}]
} -cleanup {
    lna_defaults
} -result {{COILSPAN TONES WAVE COLUMN v(rfout)} {COILSPAN TONES WAVE COLUMN vout}}

# Stepped-tone reader

test dlna_p1db-3.1 {a wave without a stage current fails, and lna's default asks for no current} -body {
    set folder [file join $scratch no_current]
    file mkdir $folder
    file copy -force [file join $cases p1db_schedule_small.txt] [file join $folder p1db_schedule.txt]
    file copy -force [file join $cases dlna_p1db_wave_no_current.txt] [file join $folder p1db_wave.txt]
    set lna [errorcode {p1db::read_steps $folder}]
    dlna_p1db::setup
    set ::p1db::nodes {xcore.b1p}
    list $lna [errorcode {p1db::read_steps $folder}]
} -cleanup {
    lna_defaults
} -result {{COILSPAN TABLE COLUMN v(rfout)} {COILSPAN TABLE COLUMN i1p}}

# Figures

test dlna_p1db-4.1 {the largest drift is taken by size, whichever sign and order} -body {
    set result {p1db_dbm -12.5}
    foreach node {xcore.b1p xcore.b1n xcore.b2p xcore.b2n map man} {
        dict set result drifts_$node {0.1 0.2}
    }
    dict set result drifts_xcore.b1p {-3.0 2.0}
    dict set result drifts_xcore.b1n {2.0 -3.0}
    dict set result drifts_xcore.b2p {2.0 0.5}
    foreach column {i1p i1n i2p i2n} {
        dict set result means_$column {1e-3 1e-3}
    }
    set lines [printed {dlna_p1db::report $result}]
    list [lsearch -inline $lines b1p_drift_max_mv*] [lsearch -inline $lines b1n_drift_max_mv*] \
        [lsearch -inline $lines b2p_drift_max_mv*] [lsearch -all -inline $lines b1p_drift_mv*] \
        [lindex $lines end]
} -result {{b1p_drift_max_mv = 3.0000} {b1n_drift_max_mv = 3.0000} {b2p_drift_max_mv = 2.0000} {{b1p_drift_mv = -3.0000} {b1p_drift_mv = 2.0000}} {p1db_dbm = -12.500}}

test dlna_p1db-4.2 {the highest stage current is taken in uA, whichever order} -body {
    set result {p1db_dbm 11.8}
    foreach node {xcore.b1p xcore.b1n xcore.b2p xcore.b2n map man} {
        dict set result drifts_$node {0.0}
    }
    dict set result means_i1p {5e-9 2.2e-3}
    dict set result means_i1n {2.2e-3 5e-9}
    dict set result means_i2p {-3e-7 -1e-7}
    dict set result means_i2n {1e-6 1e-6}
    set lines [printed {dlna_p1db::report $result}]
    lmap name {q1p q1n q2p q2n} {
        lsearch -inline $lines ${name}_max_ua*
    }
} -result {{q1p_max_ua = 2200.0000} {q1n_max_ua = 2200.0000} {q2p_max_ua = -0.1000} {q2n_max_ua = 1.0000}}

test dlna_p1db-4.3 {a missing drift or current fails} -body {
    set result {p1db_dbm -12.5}
    foreach node {xcore.b1p xcore.b1n xcore.b2p xcore.b2n map} {
        dict set result drifts_$node {0.0}
    }
    foreach column {i1p i1n i2p i2n} {
        dict set result means_$column {1e-3}
    }
    set first [catch {printed {dlna_p1db::report $result}}]
    dict set result drifts_man {0.0}
    dict unset result means_i2n
    list $first [catch {printed {dlna_p1db::report $result}}]
} -result {1 1}

test dlna_p1db-4.4 {the bias lines hold the drifts and currents and no compression point} -body {
    set result {p1db_dbm 11.5}
    foreach node {xcore.b1p xcore.b1n xcore.b2p xcore.b2n map man} {
        dict set result drifts_$node {0.5 -1.5}
    }
    foreach column {i1p i1n i2p i2n} {
        dict set result means_$column {2e-6 1e-6}
    }
    set lines [dlna_p1db::bias_lines $result]
    list [llength $lines] [lsearch -inline $lines bypassn_drift_max_mv*] [lsearch -inline $lines q2n_max_ua*] \
        [lsearch -all -inline $lines p1db*]
} -result {30 {bypassn_drift_max_mv = 1.5000} {q2n_max_ua = 2.0000} {}}

# Analysis time

test dlna_p1db-5.1 {the analysis time is read from the last line that logs it} -body {
    set folder [file join $scratch log]
    file mkdir $folder
    set answers {}
    foreach log {time two_times no_time} {
        file copy -force [file join $cases dlna_p1db_log_$log.log] [file join $folder run.log]
        lappend answers [dlna_p1db::analysis_time $folder]
    }
    set answers
} -result {142.517 142.517 {}}

test dlna_p1db-5.2 {a garbled analysis time or a missing log fails} -body {
    set folder [file join $scratch log_garbled]
    file mkdir $folder
    file copy -force [file join $cases dlna_p1db_log_garbled.log] [file join $folder run.log]
    list [errorcode {dlna_p1db::analysis_time $folder}] \
        [lrange [errorcode {dlna_p1db::analysis_time [file join $scratch nowhere]}] 0 2]
} -result {{DLNA_P1DB LOG TIME} {DLNA_P1DB LOG MISSING}}

# Clean up
file delete -force $scratch
cleanupTests
