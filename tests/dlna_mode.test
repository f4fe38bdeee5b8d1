# dlna mode-change post tests

package require tcltest 2.5
namespace import ::tcltest::*
testConstraint knownMiss 0
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
lappend auto_path [file join $root tcl]
package require coilspan 0.1
source [file join $root benches dlna_mode.tcl]

# Scratch folder
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    coilspan-dlna-mode-[pid]]
file delete -force $scratch
file mkdir $scratch

# Run a script and return its errorcode
proc errorcode {script} {
    if {[catch {uplevel 1 $script} result options] != 1} {
        return "no error, result: $result"
    }
    dict get $options -errorcode
}

# Fill a folder with a wave from the cases
proc case_folder {name {wave {}}} {
    global cases scratch
    set folder [file join $scratch $name]
    file mkdir $folder
    if {$wave ne ""} {
        file copy -force [file join $cases $wave] [file join $folder $dlna_mode::wave_file]
    }
    return $folder
}

# Round each time of a dict to 0.01 ns
proc in_ns {times} {
    set result {}
    dict for {stage time} $times {
        lappend result $stage [format %.2f [expr {1e9 * $time}]]
    }
    return $result
}

# Known answers

test dlna_mode-1.1 {a known case settles at the times that its straight segments give} -body {
    set result [dlna_mode::measure [case_folder known dlna_mode_known.txt]]
    list [format %.2f [expr {1e9 * [dict get $result to_low]}]] \
        [format %.2f [expr {1e9 * [dict get $result to_high]}]] \
        [in_ns [dict get $result off]] [in_ns [dict get $result on]]
} -result {200.50 400.50 {q1p 19.30 q1n 4.46 q2p 4.46 q2n 4.46} {q1p 19.50 q1n 10.00 q2p 10.00 q2n 25.50}}

test dlna_mode-1.2 {the known case's slowest stage is q1p to low gain and q2n to high gain} -body {
    set result [dlna_mode::measure [case_folder known dlna_mode_known.txt]]
    list [lindex [dlna_mode::slowest [dict get $result off]] 0] \
        [lindex [dlna_mode::slowest [dict get $result on]] 0]
} -result {q1p q2n}

test dlna_mode-1.3 {the slowest stage is found with unequal times in both orders, the first of equal ones} -body {
    list [dlna_mode::slowest {q1p 1e-9 q2n 3e-9}] [dlna_mode::slowest {q1p 3e-9 q2n 1e-9}] \
        [dlna_mode::slowest {q1n 2e-9 q2p 2e-9}] [errorcode {dlna_mode::slowest {}}]
} -result {{q2n 3e-9} {q1p 3e-9} {q1n 2e-9} {DLNA_MODE EMPTY}}

test dlna_mode-1.4 {the excursion starts at the first edge, and the levels are the ends of each phase} -body {
    set result [dlna_mode::measure [case_folder known dlna_mode_known.txt]]
    set levels {}
    foreach mode {high low} {
        foreach line {hg lg} {
            lappend levels [format %.3f [dict get $result levels $mode $line]]
        }
    }
    list [lmap value [dict get $result excursion] {format %.4f [expr {1e3 * $value}]}] $levels
} -result {{4.0000 1.0000} {1.200 0.000 0.000 1.200}}

test dlna_mode-1.5 {the driver must rise once and then fall once} -body {
    list [dlna_mode::edges {0 1 2 3 4} {0 0 1 1 0}] \
        [errorcode {dlna_mode::edges {0 1 2} {1 1 1}}] \
        [errorcode {dlna_mode::edges {0 1 2 3 4} {1 1 0 0 1}}] \
        [errorcode {dlna_mode::edges {0 1 2 3 4 5 6} {0 1 0 1 0 0 0}}]
} -result {{1.5 3.5} {DLNA_MODE EDGES} {DLNA_MODE EDGES} {DLNA_MODE EDGES}}

# Failures

test dlna_mode-2.1 {a missing file, a missing column and a garbled file fail} -body {
    list [errorcode {dlna_mode::measure [case_folder none]}] \
        [errorcode {dlna_mode::measure [case_folder no_q2n dlna_mode_no_q2n.txt]}] \
        [errorcode {dlna_mode::measure [case_folder garbled dlna_mode_garbled.txt]}]
} -result [list [list COILSPAN TABLE MISSING [file join $scratch none $dlna_mode::wave_file]] \
    {COILSPAN TABLE COLUMN i_q2n} {COILSPAN TABLE VALUE 8 i_q1p}]

test dlna_mode-2.2 {a current that never falls below 1 %, never settles or settles only in the end window fails, and so does a stage that is off in high gain} -body {
    set times {0 100e-9 200e-9 300e-9}
    list [errorcode {dlna_mode::settle_off $times {q1p {1e-3 1e-3 5e-4 5e-4}} 50e-9 300e-9 {q1p 1e-3}}] \
        [errorcode {dlna_mode::settle_on $times {q2n {0 1e-3 1e-3 2e-3}} 50e-9 300e-9}] \
        [errorcode {dlna_mode::settle_on {0 240e-9 250e-9 260e-9 270e-9 300e-9} \
            {q2p {0 0 2.4e-3 1.6e-3 2e-3 2e-3}} 100e-9 300e-9}] \
        [errorcode {dlna_mode::settle_off $times {q1p {0 0 0 0}} 50e-9 300e-9 {q1p 0.0}}]
} -result {{DLNA_MODE NOSETTLE q1p} {DLNA_MODE NOSETTLE q2n} {DLNA_MODE NOSETTLE q2p} {DLNA_MODE REFERENCE q1p}}

test dlna_mode-2.3 {the post exits non-zero with a plain message on a garbled file} -body {
    set folder [case_folder main_garbled dlna_mode_garbled.txt]
    set status [catch {exec [info nameofexecutable] [file join $root benches dlna_mode.tcl] $folder} message]
    list $status [string match "dlna_mode: spice::read_table: *line 8 column i_q1p*" $message]
} -result {1 1}

# Tone

test dlna_mode-3.1 {a tone 20 dB down between the edges reads -20 dB in every window after the first edge and 0 dB after the second} -body {
    set freq 1e9
    set times {}
    set output {}
    for {set i 0} {$i <= 28020} {incr i} {
        set time [expr {$i * 25e-12}]
        set amplitude [expr {$time > 100.5e-9 && $time < 400.5e-9 ? 0.1 : 1.0}]
        lappend times $time
        lappend output [expr {$amplitude * sin(2.0 * acos(-1.0) * $freq * $time)}]
    }
    set result [dlna_mode::tone_levels $times $output 100.5e-9 400.5e-9 $freq]
    set worst 0.0
    foreach change {to_low to_high} expected {-20.0 0.0} {
        foreach window [dict get $result $change] {
            set worst [expr {max($worst, abs([lindex $window 2] - $expected))}]
        }
    }
    list [format %.3f [dict get $result final_v]] [format %.3f [dict get $result low_v]] \
        [llength [dict get $result to_low]] [llength [dict get $result to_high]] [expr {$worst < 0.01}]
} -result {1.000 0.100 7 7 1}

test dlna_mode-3.2 {the tone deck's frequency is read from its one line, and a garbled one fails} -body {
    set path [file join $scratch tone.txt]
    set result {}
    foreach text {"freq_hz 7e9\n" "freq_hz 7e9 8e9\n" "freq_hz -7e9\n"} {
        set channel [open $path w]
        puts -nonewline $channel $text
        close $channel
        if {[catch {dlna_mode::read_tone_frequency $path} value options]} {
            lappend result [dict get $options -errorcode]
        } else {
            lappend result $value
        }
    }
    return $result
} -result {7000000000.0 {DLNA_MODE TONE GARBLED} {DLNA_MODE TONE GARBLED}}

# Clean up
file delete -force $scratch
cleanupTests
