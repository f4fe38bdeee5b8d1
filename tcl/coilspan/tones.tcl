# Two-tone intercept

namespace eval ::coilspan::tones {
    namespace path ::coilspan

    # Files that the two-tone deck writes into its run folder
    variable wave_file two_tone_wave.txt
    variable schedule_file two_tone_schedule.txt
    variable schedule_keys {f1_hz f2_hz input1_dbm input2_dbm start_s stop_s}

    # Column of the output wave
    variable output v(rfout)

    # Load resistance in ohm
    variable load_ohm 50.0

    # Largest departure from a whole number of periods, as a fraction of one
    variable period_slack 0.01

    # Deepest tone or product below the stronger tone that still counts, in dB
    #
    # A linear two-tone wave written to eleven digits still shows products
    # near -240 dBc from rounding, so anything below this floor is taken as
    # absent.
    variable floor_db 200.0
}

# Read the schedule that the deck wrote
#
# Returns a dict of the keys in schedule_keys. Every key must be there
# once, with a finite value, and no other key may be. The tones must
# differ and lie above 0 Hz, the lower product 2 f1 - f2 of the two must
# too, and the window must end after it starts.
proc ::coilspan::tones::read_schedule {path} {
    variable schedule_keys
    set caller tones::read_schedule

    if {![file isfile $path] || [catch {open $path r} channel]} {
        fail [list TONES SCHEDULE MISSING $path] "$caller: no schedule at $path"
    }
    set text [read $channel]
    close $channel

    # Read name and value pairs
    set schedule {}
    set line_number 0
    foreach line [split [string map {\r ""} $text] \n] {
        incr line_number
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2} {
            fail [list TONES SCHEDULE GARBLED $line_number] \
                "$caller: $path line $line_number is not a name and a value: \"$line\""
        }
        lassign $fields name word
        if {$name ni $schedule_keys} {
            fail [list TONES SCHEDULE UNKNOWN $name] \
                "$caller: $path line $line_number names an unknown key \"$name\""
        }
        if {[dict exists $schedule $name]} {
            fail [list TONES SCHEDULE DUPLICATE $name] \
                "$caller: $path names $name more than once"
        }
        set value [number $word]
        if {$value eq ""} {
            fail [list TONES SCHEDULE VALUE $name] \
                "$caller: $path line $line_number: $name is not a finite number: \"$word\""
        }
        dict set schedule $name $value
    }

    # Check that every key is there
    foreach key $schedule_keys {
        if {![dict exists $schedule $key]} {
            fail [list TONES SCHEDULE KEY $key] "$caller: $path has no $key"
        }
    }

    # Check the tones and the window
    dict with schedule {}
    if {$f1_hz <= 0 || $f2_hz <= 0} {
        fail [list TONES SCHEDULE FREQUENCY] \
            "$caller: $path gives tones at $f1_hz and $f2_hz Hz, both must be above 0"
    }
    if {$f1_hz == $f2_hz} {
        fail [list TONES SCHEDULE FREQUENCY] \
            "$caller: $path gives both tones at $f1_hz Hz, they must differ"
    }
    set low [expr {min($f1_hz, $f2_hz)}]
    set high [expr {max($f1_hz, $f2_hz)}]
    if {2 * $low - $high <= 0} {
        fail [list TONES SCHEDULE FREQUENCY] \
            "$caller: $path gives tones at $f1_hz and $f2_hz Hz, whose lower product at [expr {2 * $low - $high}] Hz is not above 0"
    }
    if {$stop_s <= $start_s} {
        fail [list TONES SCHEDULE WINDOW] \
            "$caller: $path gives the window \[$start_s, $stop_s\] s, stop must be above start"
    }
    return $schedule
}

# Input third-order intercept from two tones and their products
#
# Tone 1 is the lower in frequency, so lower_dbm is the product at
# 2 f1 - f2 and upper_dbm the one at 2 f2 - f1. Inputs are available
# powers, outputs are powers in the load, all in dBm. The worst side is
# the lower intercept, and the lower side wins a tie.
proc ::coilspan::tones::intercept {input1_dbm input2_dbm output1_dbm output2_dbm lower_dbm upper_dbm} {
    set caller tones::intercept

    # Check the arguments
    foreach name {input1_dbm input2_dbm output1_dbm output2_dbm lower_dbm upper_dbm} {
        set value [number [set $name]]
        if {$value eq ""} {
            fail [list TONES VALUE $name] \
                "$caller: $name is not a finite number: \"[set $name]\""
        }
        set $name $value
    }

    # Work out each side
    set inputs [expr {$input1_dbm + $input2_dbm}]
    set lower [expr {($output1_dbm + $inputs - $lower_dbm) / 2.0}]
    set upper [expr {($output2_dbm + $inputs - $upper_dbm) / 2.0}]

    # Pick the worst
    set worst [measure::worst_min [list $lower $upper]]
    dict create iip3_lower_dbm $lower iip3_upper_dbm $upper \
        iip3_dbm [dict get $worst value] side [lindex {lower upper} [dict get $worst index]]
}

# Power of a tone in the load
#
# Takes the peak amplitude in V and returns dBm.
proc ::coilspan::tones::level_dbm {amplitude} {
    variable load_ohm

    set value [number $amplitude]
    if {$value eq "" || $value <= 0} {
        fail [list TONES AMPLITUDE] \
            "tones::level_dbm: amplitude is not a finite number above 0: \"$amplitude\""
    }
    expr {10.0 * log10($value * $value / (2.0 * $load_ohm) / 1e-3)}
}

# Measure the intercept in a run folder
#
# Returns the dict of intercept with the four output levels added, as
# output1_dbm, output2_dbm, lower_dbm and upper_dbm in dBm. Prints one line.
proc ::coilspan::tones::measure {folder} {
    variable wave_file
    variable schedule_file
    variable output
    variable period_slack
    variable floor_db
    set caller tones::measure

    # Read the schedule
    set schedule [read_schedule [file join $folder $schedule_file]]
    dict with schedule {}

    # Read the wave
    set path [file join $folder $wave_file]
    if {[catch {spice::read_table $path [list time $output]} table options]} {
        set code [dict get $options -errorcode]
        if {[lrange $code 0 1] eq {COILSPAN TABLE}} {
            fail [list TONES WAVE {*}[lrange $code 2 end]] "$caller: $table"
        }
        return -options $options $table
    }
    set times [dict get $table time]
    set values [dict get $table $output]

    # Check the window against the samples
    set span [expr {$stop_s - $start_s}]
    set slack [expr {1e-9 * $span}]
    if {$start_s < [lindex $times 0] - $slack} {
        fail [list TONES WINDOW] \
            "$caller: $wave_file starts at [lindex $times 0] s, after the window starts at $start_s s"
    }
    if {$stop_s > [lindex $times end] + $slack} {
        fail [list TONES SHORT] \
            "$caller: $wave_file ends at [lindex $times end] s, before the window ends at $stop_s s"
    }

    # Name the frequencies from low to high
    if {$f1_hz < $f2_hz} {
        set low 1
        set high 2
    } else {
        set low 2
        set high 1
    }
    set f_low [set f${low}_hz]
    set f_high [set f${high}_hz]
    set frequencies [dict create \
        beat [expr {$f_high - $f_low}] \
        output1 $f1_hz output2 $f2_hz \
        lower [expr {2 * $f_low - $f_high}] upper [expr {2 * $f_high - $f_low}]]

    # Check for whole periods of the beat and of each tone
    dict for {name frequency} $frequencies {
        set cycles [expr {$span * $frequency}]
        set whole [expr {round($cycles)}]
        if {$whole < 1 || abs($cycles - $whole) > $period_slack} {
            fail [list TONES PERIODS $name] \
                "$caller: the window \[$start_s, $stop_s\] s holds [format %.4f $cycles] periods of the $name frequency [format %g $frequency] Hz, not a whole number"
        }
    }

    # Measure the four tones
    lassign [measure::cut $times $values $start_s $stop_s] window_times window_values
    set amplitudes {}
    foreach name {output1 output2 lower upper} {
        if {[catch {measure::tone_amplitude $window_times $window_values \
                [dict get $frequencies $name] $start_s $stop_s} amplitude options]} {
            set code [dict get $options -errorcode]
            if {[lrange $code 0 1] eq {COILSPAN MEASURE}} {
                fail [list TONES MEASURE {*}[lrange $code 2 end]] "$caller: $name: $amplitude"
            }
            return -options $options $amplitude
        }
        dict set amplitudes $name $amplitude
    }

    # Check that the tones and products are there
    set stronger [expr {max([dict get $amplitudes output1], [dict get $amplitudes output2])}]
    set floor [expr {$stronger * 10 ** (-$floor_db / 20.0)}]
    foreach name {output1 output2 lower upper} {
        set amplitude [dict get $amplitudes $name]
        set kind [expr {$name in {lower upper} ? "product" : "tone"}]
        if {!($amplitude > $floor)} {
            fail [list TONES AMPLITUDE $name] \
                "$caller: the $name $kind at [format %g [dict get $frequencies $name]] Hz is [format %g $amplitude] V, more than [format %g $floor_db] dB below the stronger tone or at zero, so there is nothing to read"
        }
    }

    # Turn the amplitudes into levels
    set levels {}
    dict for {name amplitude} $amplitudes {
        dict set levels ${name}_dbm [level_dbm $amplitude]
    }

    # Work out the intercept with the lower tone first
    set result [intercept [set input${low}_dbm] [set input${high}_dbm] \
        [dict get $levels output${low}_dbm] [dict get $levels output${high}_dbm] \
        [dict get $levels lower_dbm] [dict get $levels upper_dbm]]
    set result [dict merge $result $levels]

    # Report the levels
    puts [format "two-tone: read %d samples of %s, window %.4g to %.4g s, tones %.6g and %.6g Hz at %.2f and %.2f dBm, outputs %.3f and %.3f dBm, products %.3f (lower) and %.3f (upper) dBm, IIP3 %.3f dBm on the %s side" \
        [llength $times] $wave_file $start_s $stop_s $f1_hz $f2_hz $input1_dbm $input2_dbm \
        [dict get $levels output1_dbm] [dict get $levels output2_dbm] \
        [dict get $levels lower_dbm] [dict get $levels upper_dbm] \
        [dict get $result iip3_dbm] [dict get $result side]]
    return $result
}
