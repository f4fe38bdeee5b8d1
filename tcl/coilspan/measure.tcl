# Figures from simulated vectors

namespace eval ::coilspan::measure {
    namespace path ::coilspan

    # Band points of S21 for the band average, in Hz
    variable band_points {3.1e9 6.85e9 10.6e9}

    # Relative match of a simulated frequency to a band point
    variable band_tolerance 1e-9

    # Boltzmann constant in J/K and noise reference temperature in K
    variable boltzmann 1.380649e-23
    variable reference_kelvin 290.0

    # Fewest samples per period for a tone
    variable samples_per_period 20

    # Largest departure from a whole number of periods, as a fraction of one
    variable period_slack 0.01
}

# Read a list of finite numbers
#
# Returns the values as doubles. Fails on a word that is not a list, on
# fewer than least values and on any value that is not a finite number.
proc ::coilspan::measure::numbers {caller name values {least 1}} {
    if {[catch {llength $values} count]} {
        fail [list MEASURE GARBLED $name] "$caller: $name is not a list: $count"
    }
    if {$count < $least} {
        fail [list MEASURE EMPTY $name] \
            "$caller: $name holds $count values, at least $least are needed"
    }
    set result {}
    set index 0
    foreach word $values {
        set value [number $word]
        if {$value eq ""} {
            fail [list MEASURE VALUE $name $index] \
                "$caller: $name element $index is not a finite number: \"$word\""
        }
        lappend result $value
        incr index
    }
    return $result
}

# Read one finite number
proc ::coilspan::measure::scalar {caller name word} {
    set value [number $word]
    if {$value eq ""} {
        fail [list MEASURE VALUE $name] "$caller: $name is not a finite number: \"$word\""
    }
    return $value
}

# Check that two lists have the same length
proc ::coilspan::measure::same_length {caller first second} {
    if {[llength $first] != [llength $second]} {
        fail [list MEASURE LENGTH] \
            "$caller: lengths differ, [llength $first] against [llength $second]"
    }
}

# Check that a list rises
#
# words names the values in the message, such as "times".
proc ::coilspan::measure::rising {caller name words values} {
    set previous [lindex $values 0]
    set index 0
    foreach value [lrange $values 1 end] {
        incr index
        if {$value <= $previous} {
            fail [list MEASURE ORDER $name $index] \
                "$caller: $words do not rise at element $index ($previous then $value)"
        }
        set previous $value
    }
}

# Values at the band points
#
# Returns the values at 3.1, 6.85 and 10.6 GHz, each found once within the
# relative band tolerance.
proc ::coilspan::measure::band_values {freqs values {caller measure::band_values}} {
    variable band_points
    variable band_tolerance

    set freqs [numbers $caller freqs $freqs]
    set values [numbers $caller values $values]
    same_length $caller $freqs $values

    # Find each band point once
    set result {}
    foreach point $band_points {
        set found {}
        set index 0
        foreach freq $freqs {
            if {abs($freq - $point) <= $band_tolerance * $point} {
                lappend found $index
            }
            incr index
        }
        if {[llength $found] == 0} {
            fail [list MEASURE NOPOINT $point] \
                "$caller: no simulated point at $point Hz (relative match $band_tolerance)"
        }
        if {[llength $found] > 1} {
            fail [list MEASURE DUPLICATE $point] \
                "$caller: [llength $found] simulated points at $point Hz, indices $found"
        }
        lappend result [lindex $values [lindex $found 0]]
    }
    return $result
}

# Band-average S21
#
# Returns the mean of values, S21 in dB, at the band points.
proc ::coilspan::measure::band_average {freqs values} {
    set at [band_values $freqs $values measure::band_average]
    expr {[tcl::mathop::+ {*}$at] / [llength $at]}
}

# Ripple
#
# Returns half of the largest minus the smallest value.
proc ::coilspan::measure::ripple {values} {
    set values [numbers measure::ripple values $values]
    set sorted [lsort -real $values]
    expr {([lindex $sorted end] - [lindex $sorted 0]) / 2.0}
}

# Largest value and its index
#
# The first index wins among equal values.
proc ::coilspan::measure::worst_max {values} {
    set values [numbers measure::worst_max values $values]
    set best 0
    set index 0
    foreach value $values {
        if {$value > [lindex $values $best]} {
            set best $index
        }
        incr index
    }
    dict create value [lindex $values $best] index $best
}

# Smallest value and its index
#
# The first index wins among equal values.
proc ::coilspan::measure::worst_min {values} {
    set values [numbers measure::worst_min values $values]
    set best 0
    set index 0
    foreach value $values {
        if {$value < [lindex $values $best]} {
            set best $index
        }
        incr index
    }
    dict create value [lindex $values $best] index $best
}

# Noise figure from the input-referred noise density
#
# inoise_density is the inoise_spectrum of ngspice in V/sqrt(Hz), taken with
# noiseless port sources, so the figure refers to a 290 K source.
proc ::coilspan::measure::noise_figure_db {inoise_density {source_ohm 50}} {
    variable boltzmann
    variable reference_kelvin
    set caller measure::noise_figure_db

    set density [scalar $caller inoise_density $inoise_density]
    set ohm [scalar $caller source_ohm $source_ohm]
    if {$density < 0} {
        fail [list MEASURE RANGE inoise_density] \
            "$caller: inoise_density is negative: $density"
    }
    if {$ohm <= 0} {
        fail [list MEASURE RANGE source_ohm] "$caller: source_ohm must be above 0, got $ohm"
    }
    set source [expr {4.0 * $boltzmann * $reference_kelvin * $ohm}]
    expr {10.0 * log10(1.0 + $density * $density / $source)}
}

# Amplitude of one tone in a sampled waveform
#
# Projects the waveform on cosine and sine over [t_start, t_stop] with the
# trapezoid rule on the given time steps, which may be uneven. The window
# ends are interpolated linearly between samples.
proc ::coilspan::measure::tone_amplitude {times values freq t_start t_stop} {
    variable samples_per_period
    variable period_slack
    set caller measure::tone_amplitude

    # Check the arguments
    set times [numbers $caller times $times 2]
    set values [numbers $caller values $values 2]
    same_length $caller $times $values
    set freq [scalar $caller freq $freq]
    set t_start [scalar $caller t_start $t_start]
    set t_stop [scalar $caller t_stop $t_stop]
    if {$freq <= 0} {
        fail [list MEASURE RANGE freq] "$caller: freq must be above 0, got $freq"
    }
    if {$t_stop <= $t_start} {
        fail [list MEASURE WINDOW] "$caller: window \[$t_start, $t_stop\] is empty"
    }
    rising $caller times times $times

    # Check the window against the samples
    set span [expr {$t_stop - $t_start}]
    covered $caller $times $t_start $t_stop

    # Check for whole periods
    set cycles [expr {$span * $freq}]
    set whole [expr {round($cycles)}]
    if {$whole < 1 || abs($cycles - $whole) > $period_slack} {
        fail [list MEASURE PERIODS] \
            "$caller: window holds [format %.4f $cycles] periods of $freq Hz, not a whole number"
    }

    # Collect the samples in the window
    lassign [window $times $values $t_start $t_stop] window_times window_values
    set inside [expr {[llength $window_times] - 2}]
    if {$inside < $samples_per_period * $whole} {
        fail [list MEASURE SAMPLING] \
            "$caller: $inside samples over $whole periods, at least $samples_per_period per period are needed"
    }

    # Project on cosine and sine
    set omega [expr {2.0 * acos(-1.0) * $freq}]
    set in_phase 0.0
    set quadrature 0.0
    set last_time {}
    foreach time $window_times value $window_values {
        set phase [expr {$omega * ($time - $t_start)}]
        set cosine [expr {$value * cos($phase)}]
        set sine [expr {$value * sin($phase)}]
        if {$last_time ne ""} {
            set step [expr {$time - $last_time}]
            set in_phase [expr {$in_phase + 0.5 * $step * ($cosine + $last_cosine)}]
            set quadrature [expr {$quadrature + 0.5 * $step * ($sine + $last_sine)}]
        }
        set last_time $time
        set last_cosine $cosine
        set last_sine $sine
    }
    expr {2.0 / $span * hypot($in_phase, $quadrature)}
}

# Value of a sampled waveform at one time, by linear interpolation
proc ::coilspan::measure::interpolate {times values time} {
    set count [llength $times]
    if {$time <= [lindex $times 0]} {
        return [lindex $values 0]
    }
    if {$time >= [lindex $times end]} {
        return [lindex $values end]
    }

    # Bisect for the step that holds the time
    set low 0
    set high [expr {$count - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}
}

# Input 1 dB compression point
#
# The small-signal gain is the gain at the lowest input level. The answer
# is interpolated linearly in input level where the gain first falls 1 dB
# below it.
proc ::coilspan::measure::compression_point {input_dbm output_dbm} {
    set caller measure::compression_point

    set inputs [numbers $caller input_dbm $input_dbm 3]
    set outputs [numbers $caller output_dbm $output_dbm 3]
    same_length $caller $inputs $outputs

    # Check the order of the inputs
    rising $caller input_dbm "input levels" $inputs

    # Find the first gain 1 dB down
    set target [expr {[lindex $outputs 0] - [lindex $inputs 0] - 1.0}]
    set last_input {}
    foreach input $inputs output $outputs {
        set gain [expr {$output - $input}]
        if {$last_input ne "" && $gain <= $target} {
            set fraction [expr {($last_gain - $target) / ($last_gain - $gain)}]
            return [expr {$last_input + $fraction * ($input - $last_input)}]
        }
        set last_input $input
        set last_gain $gain
    }
    fail [list MEASURE NOCOMPRESSION] \
        "$caller: gain stays within 1 dB of [format %.3f [expr {$target + 1.0}]] dB up to [lindex $inputs end] dBm"
}

# Check that samples cover a window
#
# Allows the window ends a slack of 1e-9 of its span.
proc ::coilspan::measure::covered {caller times t_start t_stop} {
    set slack [expr {1e-9 * ($t_stop - $t_start)}]
    if {$t_start < [lindex $times 0] - $slack || $t_stop > [lindex $times end] + $slack} {
        fail [list MEASURE WINDOW] \
            "$caller: window \[$t_start, $t_stop\] is not covered by samples from [lindex $times 0] to [lindex $times end]"
    }
}

# Samples of a window with its ends interpolated
#
# Returns the times and values from t_start to t_stop, with the samples
# strictly inside and a point at each end.
proc ::coilspan::measure::window {times values t_start t_stop} {
    set window_times [list $t_start]
    set window_values [list [interpolate $times $values $t_start]]
    foreach time $times value $values {
        if {$time > $t_start && $time < $t_stop} {
            lappend window_times $time
            lappend window_values $value
        }
    }
    lappend window_times $t_stop
    lappend window_values [interpolate $times $values $t_stop]
    list $window_times $window_values
}

# Cut the samples that cover a window
#
# Keeps the last sample at or before t_start and the first at or after
# t_stop, so that the window ends can be interpolated.
proc ::coilspan::measure::cut {times values t_start t_stop} {
    set first [lsearch -sorted -real -bisect $times $t_start]
    if {$first < 0} {
        set first 0
    }
    set last [lsearch -sorted -real -bisect $times $t_stop]
    if {$last < 0} {
        set last 0
    }
    if {[lindex $times $last] < $t_stop && $last < [llength $times] - 1} {
        incr last
    }
    list [lrange $times $first $last] [lrange $values $first $last]
}

# Settling time of a sampled waveform
#
# Returns the time after t_edge at which the waveform enters
# [target - band, target + band] for the last time before t_end and stays
# there up to t_end. The entry is interpolated linearly between samples,
# and a value on a band edge counts as inside. Returns 0 when the waveform
# is inside from t_edge to t_end.
proc ::coilspan::measure::settling {times values t_edge t_end target band} {
    set caller measure::settling

    # Check the arguments
    set times [numbers $caller times $times 2]
    set values [numbers $caller values $values 2]
    same_length $caller $times $values
    set t_edge [scalar $caller t_edge $t_edge]
    set t_end [scalar $caller t_end $t_end]
    set target [scalar $caller target $target]
    set band [scalar $caller band $band]
    if {$band <= 0} {
        fail [list MEASURE RANGE band] "$caller: band must be above 0, got $band"
    }
    if {$t_end <= $t_edge} {
        fail [list MEASURE WINDOW] "$caller: window \[$t_edge, $t_end\] is empty"
    }
    rising $caller times times $times

    # Check the window against the samples
    covered $caller $times $t_edge $t_end

    # Collect the samples in the window
    set low [expr {$target - $band}]
    set high [expr {$target + $band}]
    lassign [window {*}[cut $times $values $t_edge $t_end] $t_edge $t_end] window_times window_values
    set last [lindex $window_values end]
    if {$last < $low || $last > $high} {
        fail [list MEASURE NOSETTLE] \
            "$caller: the waveform is at $last at $t_end, outside \[$low, $high\]"
    }

    # Find the last sample outside the band
    set outside -1
    for {set index [expr {[llength $window_values] - 2}]} {$index >= 0} {incr index -1} {
        set value [lindex $window_values $index]
        if {$value < $low || $value > $high} {
            set outside $index
            break
        }
    }
    if {$outside < 0} {
        return 0.0
    }

    # Interpolate the entry on the step after it
    set t0 [lindex $window_times $outside]
    set t1 [lindex $window_times $outside+1]
    set v0 [lindex $window_values $outside]
    set v1 [lindex $window_values $outside+1]
    set edge [expr {$v0 > $high ? $high : $low}]
    expr {$t0 + ($t1 - $t0) * ($edge - $v0) / ($v1 - $v0) - $t_edge}
}
