# p1db post script

package require Tcl 8.6
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require coilspan 0.1

namespace eval ::p1db {
    variable wave_file p1db_wave.txt
    variable schedule_file p1db_schedule.txt
    variable output v(rfout)

    # Bias nodes whose drift each step reports; the model bench empties this for the model
    variable nodes {b1 b2}
    variable schedule_keys {freq_hz periods lowest_dbm split_dbm highest_dbm steps}

    # Column of a bias node, from its name
    variable node_format {v(xlna.xcore.%s)}

    # Columns whose mean over the last half of each step is reported, such as stage currents
    variable means {}

    # Tone periods read at the end of each step
    variable tone_periods 8

    # Load resistance in ohm
    variable load_ohm 50.0
}

# Read the schedule that the deck wrote
#
# Returns a dict of the keys in schedule_keys. Every key must be there
# once, with a finite value.
proc ::p1db::read_schedule {path} {
    variable schedule_keys

    if {[catch {open $path r} channel]} {
        throw {P1DB SCHEDULE MISSING} "no schedule at $path: $channel"
    }
    set text [read $channel]
    close $channel

    # Read name and value pairs
    set schedule {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2} {
            throw {P1DB SCHEDULE GARBLED} "$path line $line_number is not a name and a value: \"$line\""
        }
        lassign $fields name word
        if {$name ni $schedule_keys} {
            throw {P1DB SCHEDULE GARBLED} "$path line $line_number names an unknown key \"$name\""
        }
        if {[dict exists $schedule $name]} {
            throw {P1DB SCHEDULE GARBLED} "$path names $name more than once"
        }
        set value [coilspan::number $word]
        if {$value eq ""} {
            throw {P1DB SCHEDULE GARBLED} "$path line $line_number: $name is not a finite number: \"$word\""
        }
        dict set schedule $name $value
    }

    # Check that every key is there
    foreach key $schedule_keys {
        if {![dict exists $schedule $key]} {
            throw {P1DB SCHEDULE KEY} "$path has no $key"
        }
    }
    return $schedule
}

# List the available input power of each step
#
# The deck steps by 2 dB from lowest to split, then by 1 dB up to highest.
proc ::p1db::levels {lowest split highest} {
    foreach {name value} [list lowest $lowest split $split highest $highest] {
        if {$value != round($value)} {
            throw {P1DB LEVELS} "$name level $value dBm is not a whole number"
        }
    }
    if {$split < $lowest || $highest < $split || (round($split - $lowest) % 2) != 0} {
        throw {P1DB LEVELS} "levels $lowest, $split and $highest dBm do not make 2 dB steps then 1 dB steps"
    }
    set result {}
    for {set level [expr {round($lowest)}]} {$level < $split} {incr level 2} {
        lappend result $level
    }
    for {set level [expr {round($split)}]} {$level <= $highest} {incr level} {
        lappend result $level
    }
    return $result
}

# Mean of a sampled waveform over a window
#
# Integrates with the trapezoid rule and interpolates the window ends.
proc ::p1db::window_mean {times values t_start t_stop} {
    if {$t_stop <= $t_start} {
        throw {P1DB WINDOW} "mean window \[$t_start, $t_stop\] is empty"
    }
    if {$t_start < [lindex $times 0] || $t_stop > [lindex $times end]} {
        throw {P1DB WINDOW} "mean window \[$t_start, $t_stop\] is not covered by samples from [lindex $times 0] to [lindex $times end]"
    }

    # Collect the samples in the window
    lassign [coilspan::measure::window $times $values $t_start $t_stop] window_times window_values

    # Integrate
    set sum 0.0
    set last_time {}
    foreach time $window_times value $window_values {
        if {$last_time ne ""} {
            set sum [expr {$sum + 0.5 * ($time - $last_time) * ($value + $last_value)}]
        }
        set last_time $time
        set last_value $value
    }
    expr {$sum / ($t_stop - $t_start)}
}

# Measure every step in a run folder
#
# Returns a dict with the input and output levels in dBm, the drift of each
# bias node in nodes in mV, one a step, as drifts_NODE, and the mean of each
# column in means over the last half of each step, as means_COLUMN. Prints a
# line a step.
proc ::p1db::read_steps {folder} {
    variable wave_file
    variable schedule_file
    variable output
    variable nodes
    variable node_format
    variable means
    variable tone_periods
    variable load_ohm

    # Read the schedule and the waves
    set schedule [read_schedule [file join $folder $schedule_file]]
    dict with schedule {}
    set inputs [levels $lowest_dbm $split_dbm $highest_dbm]
    if {[llength $inputs] != $steps} {
        throw {P1DB SCHEDULE STEPS} "the schedule gives [llength $inputs] levels, the deck ran [format %g $steps] steps"
    }
    if {$periods != round($periods) || $periods < 4 * $tone_periods} {
        throw {P1DB SCHEDULE PERIODS} "a step of $periods periods is not a whole number of at least [expr {4 * $tone_periods}]"
    }
    if {$freq_hz <= 0} {
        throw {P1DB SCHEDULE FREQUENCY} "tone frequency $freq_hz Hz is not above 0"
    }
    set periods [expr {round($periods)}]
    set step_s [expr {$periods / $freq_hz}]
    set columns [list time $output]
    foreach node $nodes {
        lappend columns [format $node_format $node]
    }
    foreach column $means {
        if {$column ni $columns} {
            lappend columns $column
        }
    }
    set table [coilspan::spice::read_table [file join $folder $wave_file] $columns]
    set times [dict get $table time]
    set stop [expr {$steps * $step_s}]
    if {[lindex $times end] < $stop * (1 - 1e-9)} {
        throw {P1DB SHORT} "$wave_file ends at [lindex $times end] s, before the last step ends at $stop s"
    }
    puts "read [llength $times] samples, [llength $inputs] steps of $periods periods at [format %g $freq_hz] Hz"

    # Take the drift over the last half of each step as the mean over its
    # last quarter minus the mean over its third quarter, in whole periods
    # so that the tone cancels
    set quarter [expr {($periods / 4) / $freq_hz}]
    set tone_window [expr {$tone_periods / $freq_hz}]

    set outputs {}
    foreach node $nodes {
        set drifts_$node {}
    }
    set averages [dict create]
    foreach column $means {
        dict set averages $column {}
    }
    set index 0
    foreach input $inputs {
        set t_stop [expr {($index + 1) * $step_s}]
        set t_start [expr {$t_stop - 2 * $quarter}]

        # Read the tone at the output
        lassign [coilspan::measure::cut $times [dict get $table $output] [expr {$t_stop - $tone_window}] $t_stop] \
            window_times window_values
        set amplitude [coilspan::measure::tone_amplitude $window_times $window_values \
            $freq_hz [expr {$t_stop - $tone_window}] $t_stop]
        if {![coilspan::finite $amplitude] || $amplitude <= 0} {
            throw {P1DB AMPLITUDE} "step [expr {$index + 1}] at $input dBm: output amplitude $amplitude V is not a finite positive number"
        }
        set level [expr {10 * log10($amplitude * $amplitude / (2 * $load_ohm) / 1e-3)}]
        lappend outputs $level

        # Take the bias drift
        set step_text {}
        foreach node $nodes {
            lassign [coilspan::measure::cut $times [dict get $table [format $node_format $node]] $t_start $t_stop] \
                window_times window_values
            set third [window_mean $window_times $window_values $t_start [expr {$t_start + $quarter}]]
            set fourth [window_mean $window_times $window_values [expr {$t_start + $quarter}] $t_stop]
            lappend drifts_$node [expr {1e3 * ($fourth - $third)}]
            append step_text [format ", drift %s %.4f mV" $node [lindex [set drifts_$node] end]]
        }

        # Take the means over the last half
        foreach column $means {
            lassign [coilspan::measure::cut $times [dict get $table $column] $t_start $t_stop] \
                window_times window_values
            set mean [window_mean $window_times $window_values $t_start $t_stop]
            dict lappend averages $column $mean
            append step_text [format ", mean %s %.6g" $column $mean]
        }

        incr index
        puts [format "step %d of %d: input %.2f dBm, output %.3f dBm, gain %.3f dB%s" \
            $index [llength $inputs] $input $level [expr {$level - $input}] $step_text]
    }

    set result [dict create inputs $inputs outputs $outputs]
    foreach node $nodes {
        dict set result drifts_$node [set drifts_$node]
    }
    foreach column $means {
        dict set result means_$column [dict get $averages $column]
    }
    return $result
}

# Measure the input 1 dB compression point in a run folder
#
# Returns the dict of read_steps with p1db_dbm added.
proc ::p1db::measure {folder} {
    set result [read_steps $folder]
    dict set result p1db_dbm [coilspan::measure::compression_point \
        [dict get $result inputs] [dict get $result outputs]]
    return $result
}

# Run on the signoff run folder
proc ::p1db::main {} {
    global env

    if {![info exists env(SIGNOFF_DIR)]} {
        puts stderr "p1db: SIGNOFF_DIR is not set"
        exit 1
    }
    if {[catch {read_steps $env(SIGNOFF_DIR)} result]} {
        puts stderr "p1db: $result"
        exit 1
    }

    # Print the drifts
    foreach drift [dict get $result drifts_b1] {
        puts [format "b1_drift_mv = %.4f" $drift]
    }
    foreach drift [dict get $result drifts_b2] {
        puts [format "b2_drift_mv = %.4f" $drift]
    }

    # Find the compression point
    if {[catch {coilspan::measure::compression_point \
            [dict get $result inputs] [dict get $result outputs]} p1db]} {
        puts stderr "p1db: $p1db"
        exit 1
    }
    puts [format "p1db_dbm = %.3f" $p1db]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    ::p1db::main
}
