# Differential mode-change post script

package require Tcl 8.6
set ::dlna_mode_root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $::dlna_mode_root tcl]
package require coilspan 0.1

# The trapezoid window mean of the p1db post
source [file join $::dlna_mode_root benches p1db.tcl]

namespace eval ::dlna_mode {
    variable wave_file dlna_mode_wave.txt
    variable tone_wave_file dlna_mode_tone_wave.txt
    variable tone_schedule_file dlna_mode_tone.txt

    # Stage currents, each the DC through its collector coil, in A
    variable stages {q1p q1n q2p q2n}

    # Bias and mode nodes whose levels are printed in each mode
    variable nodes {b1p b1n b2p b2n iref1 iref2 hg lg}

    # To low gain: every stage current below this fraction of its high-gain value
    variable off_fraction 0.01

    # To high gain: every stage current within this fraction of its final value
    variable on_fraction 0.05

    # The end of a phase, over which its final values are taken, in s
    variable end_window 50e-9

    # Tone windows after each edge, in s from the edge's 50 % point
    # Each is a multiple of 5 ns, so it holds whole periods at 7 GHz.
    variable tone_windows {{0 5e-9} {5e-9 10e-9} {10e-9 20e-9} {20e-9 40e-9}
        {40e-9 80e-9} {80e-9 160e-9} {160e-9 280e-9}}
}

# Read the waves
#
# Returns a dict of the columns time, v_driver, v_outp, v_outn and the
# given extra ones. A missing or garbled file and a missing column fail.
proc ::dlna_mode::read_waves {path {extra {}}} {
    set columns [concat {time v_driver v_outp v_outn} $extra]
    set table [coilspan::spice::read_table $path $columns]
    set times [dict get $table time]
    if {[llength $times] < 3} {
        throw {DLNA_MODE SHORT} "$path holds [llength $times] samples, too few for a mode change"
    }
    set previous [lindex $times 0]
    set index 0
    foreach time [lrange $times 1 end] {
        incr index
        if {$time <= $previous} {
            throw {DLNA_MODE ORDER} "$path: times do not rise at row $index ($previous then $time)"
        }
        set previous $time
    }
    return $table
}

# The columns of the stage currents and the nodes
proc ::dlna_mode::columns {} {
    variable stages
    variable nodes
    set columns {}
    foreach stage $stages {
        lappend columns i_$stage
    }
    foreach node $nodes {
        lappend columns v_$node
    }
    return $columns
}

# Find the driver's edges
#
# Returns {to_low to_high}, the times at which the lowgain driver crosses
# half way between its lowest and highest value, rising and then falling,
# interpolated between samples. Anything but one rise followed by one fall
# fails.
proc ::dlna_mode::edges {times driver} {
    set sorted [lsort -real $driver]
    set low [lindex $sorted 0]
    set high [lindex $sorted end]
    if {$high - $low <= 0} {
        throw {DLNA_MODE EDGES} "the lowgain driver never moves, it stays at $low V"
    }
    set middle [expr {($low + $high) / 2.0}]
    set crossings {}
    set last_time {}
    foreach time $times value $driver {
        if {$last_time ne ""} {
            set before [expr {$last_value >= $middle}]
            set after [expr {$value >= $middle}]
            if {$before != $after} {
                set at [expr {$last_time + ($time - $last_time) * ($middle - $last_value) / ($value - $last_value)}]
                lappend crossings [expr {$after ? "rise" : "fall"}] $at
            }
        }
        set last_time $time
        set last_value $value
    }
    if {[llength $crossings] != 4 || [lindex $crossings 0] ne "rise" || [lindex $crossings 2] ne "fall"} {
        throw {DLNA_MODE EDGES} \
            "the lowgain driver must rise once and then fall once, it crosses its middle as: $crossings"
    }
    list [lindex $crossings 1] [lindex $crossings 3]
}

# Mean of a wave over the end of a phase that ends at t_end
proc ::dlna_mode::end_mean {times values t_end} {
    variable end_window
    lassign [coilspan::measure::cut $times $values [expr {$t_end - $end_window}] $t_end] \
        window_times window_values
    p1db::window_mean $window_times $window_values [expr {$t_end - $end_window}] $t_end
}

# Settling to low gain
#
# references is a dict of each stage's high-gain current. Returns a dict
# of each stage's time in s from t_edge until its current stays below
# off_fraction of its reference, up to t_end. A current that is still
# above it at t_end fails.
proc ::dlna_mode::settle_off {times currents t_edge t_end references} {
    variable off_fraction
    set result {}
    dict for {stage values} $currents {
        set reference [dict get $references $stage]
        if {!($reference > 0)} {
            throw [list DLNA_MODE REFERENCE $stage] \
                "$stage carries [format %.4g $reference] A in high gain, so its low-gain bound has no meaning"
        }
        set band [expr {$off_fraction * $reference}]
        if {[catch {coilspan::measure::settling $times $values $t_edge $t_end 0.0 $band} time options]} {
            if {[lrange [dict get $options -errorcode] 0 2] eq {COILSPAN MEASURE NOSETTLE}} {
                throw [list DLNA_MODE NOSETTLE $stage] \
                    "$stage never falls below [format %.3g $band] A after the edge to low gain: $time"
            }
            return -options $options $time
        }
        dict set result $stage $time
    }
    return $result
}

# Settling to high gain
#
# Returns a dict of each stage's time in s from t_edge until its current
# stays within on_fraction of its final value, the mean over the end
# window before t_end. A current that settles only inside the end window
# fails, since its final value is then not known.
proc ::dlna_mode::settle_on {times currents t_edge t_end} {
    variable on_fraction
    variable end_window
    set result {}
    set latest [expr {$t_end - $t_edge - $end_window}]
    dict for {stage values} $currents {
        set final [end_mean $times $values $t_end]
        if {!($final > 0)} {
            throw [list DLNA_MODE FINAL $stage] \
                "$stage ends the high-gain phase at [format %.4g $final] A, not on"
        }
        set band [expr {$on_fraction * $final}]
        if {[catch {coilspan::measure::settling $times $values $t_edge $t_end $final $band} time options]} {
            if {[lrange [dict get $options -errorcode] 0 2] eq {COILSPAN MEASURE NOSETTLE}} {
                throw [list DLNA_MODE NOSETTLE $stage] \
                    "$stage never settles within [format %.3g $band] A of [format %.4g $final] A after the edge to high gain: $time"
            }
            return -options $options $time
        }
        if {$time > $latest} {
            throw [list DLNA_MODE NOSETTLE $stage] \
                "$stage settles within [format %.3g $band] A of [format %.4g $final] A only [format %.1f [expr {1e9 * $time}]] ns after the edge to high gain, inside the end window"
        }
        dict set result $stage $time
    }
    return $result
}

# The slowest stage
#
# Returns {stage time}, the first among equal times.
proc ::dlna_mode::slowest {times} {
    if {[dict size $times] == 0} {
        throw {DLNA_MODE EMPTY} "no stage times to compare"
    }
    set worst [coilspan::measure::worst_max [dict values $times]]
    list [lindex [dict keys $times] [dict get $worst index]] [dict get $worst value]
}

# Largest excursion of the output after t_start
#
# Returns {differential common}, the largest |outp - outn| and
# |(outp + outn)/2| in V over the samples from t_start on.
proc ::dlna_mode::excursion {times outp outn t_start} {
    set differential 0.0
    set common 0.0
    foreach time $times p $outp n $outn {
        if {$time < $t_start} {
            continue
        }
        set differential [expr {max($differential, abs($p - $n))}]
        set common [expr {max($common, abs(($p + $n) / 2.0))}]
    }
    list $differential $common
}

# Measure both changes in a run folder
#
# Returns a dict with the edges, each change's stage times, the
# excursions and the end levels of each node in each mode.
proc ::dlna_mode::measure {folder} {
    variable wave_file
    variable stages
    variable nodes

    set table [read_waves [file join $folder $wave_file] [columns]]
    set times [dict get $table time]
    lassign [edges $times [dict get $table v_driver]] to_low to_high
    set stop [lindex $times end]
    foreach stage $stages {
        dict set currents $stage [dict get $table i_$stage]
    }

    # High-gain values, at the end of the phase before the edge to low gain
    set references {}
    foreach stage $stages {
        dict set references $stage [end_mean $times [dict get $currents $stage] $to_low]
    }

    # Levels at the end of each phase
    set levels {}
    foreach node $nodes {
        set values [dict get $table v_$node]
        dict set levels high $node [end_mean $times $values $to_low]
        dict set levels low $node [end_mean $times $values $to_high]
    }
    foreach stage $stages {
        dict set levels low $stage [end_mean $times [dict get $currents $stage] $to_high]
    }

    dict create to_low $to_low to_high $to_high references $references levels $levels \
        off [settle_off $times $currents $to_low $to_high $references] \
        on [settle_on $times $currents $to_high $stop] \
        excursion [excursion $times [dict get $table v_outp] [dict get $table v_outn] $to_low]
}

# Read the tone frequency that the tone deck wrote, one line "freq_hz VALUE"
proc ::dlna_mode::read_tone_frequency {path} {
    set text [coilspan::spice::read_text $path DLNA_MODE dlna_mode::read_tone_frequency]
    set fields [regexp -all -inline {\S+} $text]
    if {[llength $fields] != 2 || [lindex $fields 0] ne "freq_hz"} {
        throw {DLNA_MODE TONE GARBLED} "$path does not hold one line \"freq_hz VALUE\": \"[string trim $text]\""
    }
    set freq [coilspan::number [lindex $fields 1]]
    if {$freq eq "" || $freq <= 0} {
        throw {DLNA_MODE TONE GARBLED} "$path: freq_hz is not a positive number: \"[lindex $fields 1]\""
    }
    return $freq
}

# Tone level in windows after each edge
#
# output is the differential output. Returns a dict of final_v, the
# amplitude over the end window of the last high-gain phase, low_v, the
# amplitude over the end window of the low-gain phase, and to_low and
# to_high, each a list of {start stop level_db} with the window in s from
# the edge and the level in dB relative to final_v.
proc ::dlna_mode::tone_levels {times output to_low to_high freq} {
    variable tone_windows
    variable end_window

    set stop [lindex $times end]
    set final [tone_at $times $output $freq [expr {$stop - $end_window}] $stop]
    set low [tone_at $times $output $freq [expr {$to_high - $end_window}] $to_high]
    set result [dict create final_v $final low_v $low to_low {} to_high {}]
    foreach {change edge next} [list to_low $to_low $to_high to_high $to_high $stop] {
        foreach window $tone_windows {
            lassign $window start end
            set t_start [expr {$edge + $start}]
            set t_stop [expr {$edge + $end}]
            if {$t_stop > $next} {
                throw {DLNA_MODE TONE WINDOW} \
                    "the window [format %g [expr {1e9 * $start}]] to [format %g [expr {1e9 * $end}]] ns after the edge $change runs past the end of its phase"
            }
            set amplitude [tone_at $times $output $freq $t_start $t_stop]
            dict lappend result $change [list $start $end [expr {20.0 * log10($amplitude / $final)}]]
        }
    }
    return $result
}

# Tone amplitude over a window, which must hold whole periods
proc ::dlna_mode::tone_at {times values freq t_start t_stop} {
    lassign [coilspan::measure::cut $times $values $t_start $t_stop] window_times window_values
    set amplitude [coilspan::measure::tone_amplitude $window_times $window_values $freq $t_start $t_stop]
    if {!($amplitude > 0)} {
        throw {DLNA_MODE TONE AMPLITUDE} \
            "the tone amplitude from [format %g [expr {1e9 * $t_start}]] to [format %g [expr {1e9 * $t_stop}]] ns is [format %g $amplitude] V"
    }
    return $amplitude
}

# Measure the output tone after each edge in a run folder of the tone deck
proc ::dlna_mode::measure_tone {folder} {
    variable tone_wave_file
    variable tone_schedule_file

    set freq [read_tone_frequency [file join $folder $tone_schedule_file]]
    set table [read_waves [file join $folder $tone_wave_file]]
    set times [dict get $table time]
    lassign [edges $times [dict get $table v_driver]] to_low to_high
    set output {}
    foreach p [dict get $table v_outp] n [dict get $table v_outn] {
        lappend output [expr {$p - $n}]
    }
    dict set result freq_hz $freq
    dict set result to_low_s $to_low
    dict set result to_high_s $to_high
    return [dict merge $result [tone_levels $times $output $to_low $to_high $freq]]
}

# Print the figures of the tone-free deck
proc ::dlna_mode::report {result} {
    variable stages
    variable nodes
    variable off_fraction
    variable on_fraction

    puts [format "edges: lowgain driver at half swing at %.3f ns (to low gain) and %.3f ns (to high gain)" \
        [expr {1e9 * [dict get $result to_low]}] [expr {1e9 * [dict get $result to_high]}]]
    foreach {change words} [list off "to low gain, below [expr {100 * $off_fraction}] % of the high-gain value" \
            on "to high gain, within [expr {100 * $on_fraction}] % of the final value"] {
        set times [dict get $result $change]
        set text {}
        dict for {stage time} $times {
            lappend text [format "%s %.2f ns" $stage [expr {1e9 * $time}]]
        }
        lassign [slowest $times] stage time
        puts "$words: [join $text {, }]; slowest $stage"
        puts [format "settle_ns = %.3f" [expr {1e9 * $time}]]
    }
    set high_text {}
    foreach stage $stages {
        lappend high_text [format "%s %.4f mA" $stage [expr {1e3 * [dict get $result references $stage]}]]
    }
    puts "high-gain stage currents: [join $high_text {, }]"
    set low_text {}
    foreach stage $stages {
        lappend low_text [format "%s %.4g uA" $stage [expr {1e6 * [dict get $result levels low $stage]}]]
    }
    puts "low-gain stage currents: [join $low_text {, }]"
    foreach mode {high low} {
        set text {}
        foreach node $nodes {
            lappend text [format "%s %.1f mV" $node [expr {1e3 * [dict get $result levels $mode $node]}]]
        }
        puts "$mode-gain levels: [join $text {, }]"
    }
    foreach mode {high low} {
        foreach line {hg lg} {
            puts [format "%s_%s_v = %.4f" $line $mode [dict get $result levels $mode $line]]
        }
    }
    lassign [dict get $result excursion] differential common
    puts [format "output_differential_mv = %.4f" [expr {1e3 * $differential}]]
    puts [format "output_common_mv = %.4f" [expr {1e3 * $common}]]
}

# Print the figures of the tone deck
proc ::dlna_mode::report_tone {result} {
    puts [format "tone at %g Hz: final high-gain amplitude %.4f mV, low-gain amplitude %.4f mV, step %.2f dB" \
        [dict get $result freq_hz] [expr {1e3 * [dict get $result final_v]}] \
        [expr {1e3 * [dict get $result low_v]}] \
        [expr {20.0 * log10([dict get $result final_v] / [dict get $result low_v])}]]
    foreach change {to_low to_high} {
        foreach window [dict get $result $change] {
            lassign $window start stop level
            puts [format "tone_%s_%g_%gns_db = %.3f" $change [expr {1e9 * $start}] [expr {1e9 * $stop}] $level]
        }
    }
}

# Run on a run folder
proc ::dlna_mode::main {arguments} {
    global env

    set tone 0
    if {[lindex $arguments 0] eq "--tone"} {
        set tone 1
        set arguments [lrange $arguments 1 end]
    }
    if {[llength $arguments] > 1} {
        puts stderr "usage: tclsh benches/dlna_mode.tcl \[--tone\] \[FOLDER\]"
        exit 2
    }
    if {[llength $arguments] == 1} {
        set folder [lindex $arguments 0]
    } elseif {[info exists env(SIGNOFF_DIR)]} {
        set folder $env(SIGNOFF_DIR)
    } else {
        puts stderr "dlna_mode: give a run folder or set SIGNOFF_DIR"
        exit 1
    }
    if {[catch {
        if {$tone} {
            report_tone [measure_tone $folder]
        } else {
            report [measure $folder]
        }
    } message]} {
        puts stderr "dlna_mode: $message"
        exit 1
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    ::dlna_mode::main $argv
}
