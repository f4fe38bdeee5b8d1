# Measurement tests

package require tcltest 2.5
namespace import ::tcltest::*
testConstraint knownMiss 0
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
lappend auto_path [file join $root tcl]
package require coilspan 0.1

# Scratch folder
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    coilspan-measure-[pid]]
file delete -force $scratch
file mkdir $scratch

# Run a script and return its errorcode
proc errorcode {script} {
    if {[catch {uplevel 1 $script} result options] != 1} {
        return "no error, result: $result"
    }
    dict get $options -errorcode
}

# Round to a given number of decimals
proc rounded {value {places 6}} {
    format %.${places}f $value
}

# Band average

set band_freqs {1e9 3.1e9 5e9 6.85e9 9e9 10.6e9 12e9}

test band-1.1 {band average uses only the three band points} -body {
    coilspan::measure::band_average $band_freqs {99 10.0 -99 14.5 -99 18.0 99}
} -result 14.166666666666666

test band-2.1 {band values come back in band order, one a point} -body {
    coilspan::measure::band_values $band_freqs {99 2.5 -99 3.0 -99 2.0 99}
} -result {2.5 3.0 2.0}

test band-2.2 {band values fail on a missing middle point} -body {
    errorcode {coilspan::measure::band_values {3.1e9 7e9 10.6e9} {1 2 3}}
} -result {COILSPAN MEASURE NOPOINT 6.85e9}

test band-1.2 {band average keeps the sign of losses} -body {
    coilspan::measure::band_average $band_freqs {0 -3.0 0 -6.0 0 -12.0 0}
} -result -7.0

test band-1.3 {a point 1 Hz off at 6.85 GHz is within the match} -body {
    coilspan::measure::band_average {3.1e9 6850000001 10.6e9} {10 20 30}
} -result 20.0

test band-1.4 {a point 100 Hz off fails} -body {
    errorcode {coilspan::measure::band_average {3.1e9 6.8500001e9 10.6e9} {10 20 30}}
} -result {COILSPAN MEASURE NOPOINT 6.85e9}

test band-1.5 {a missing band edge fails} -body {
    errorcode {coilspan::measure::band_average {3.1e9 6.85e9 10e9} {10 20 30}}
} -result {COILSPAN MEASURE NOPOINT 10.6e9}

test band-1.6 {a repeated band point fails} -body {
    errorcode {coilspan::measure::band_average {3.1e9 6.85e9 6.85e9 10.6e9} {10 20 21 30}}
} -result {COILSPAN MEASURE DUPLICATE 6.85e9}

test band-1.7 {lengths that differ fail} -body {
    errorcode {coilspan::measure::band_average {3.1e9 6.85e9 10.6e9} {10 20}}
} -result {COILSPAN MEASURE LENGTH}

test band-1.8 {nan at a band point fails} -body {
    errorcode {coilspan::measure::band_average {3.1e9 6.85e9 10.6e9} {10 nan 30}}
} -result {COILSPAN MEASURE VALUE values 1}

test band-1.9 {garbled and empty input fails} -body {
    list [errorcode {coilspan::measure::band_average "\{3.1e9" {10}}] \
        [errorcode {coilspan::measure::band_average {} {}}]
} -result {{COILSPAN MEASURE GARBLED freqs} {COILSPAN MEASURE EMPTY freqs}}

# Ripple and worst values

test ripple-1.1 {ripple is half of max minus min, in either order} -body {
    list [coilspan::measure::ripple {13.0 16.0 14.5 -2.0}] \
        [coilspan::measure::ripple {-2.0 14.5 16.0 13.0}]
} -result {9.0 9.0}

test ripple-1.2 {ripple of empty or non-finite input fails} -body {
    list [errorcode {coilspan::measure::ripple {}}] \
        [errorcode {coilspan::measure::ripple {13.0 inf}}] \
        [errorcode {coilspan::measure::ripple {13.0 1.3.0}}] \
        [errorcode {coilspan::measure::ripple {13.0 14.0 1e999}}]
} -result {{COILSPAN MEASURE EMPTY values} {COILSPAN MEASURE VALUE values 1} {COILSPAN MEASURE VALUE values 1} {COILSPAN MEASURE VALUE values 2}}

test worst-1.1 {worst_max finds the largest in either order} -body {
    list [coilspan::measure::worst_max {-9.5 -7.0 -12.0}] \
        [coilspan::measure::worst_max {-12.0 -7.0 -9.5}] \
        [coilspan::measure::worst_max {-7.0 -12.0 -9.5}]
} -result {{value -7.0 index 1} {value -7.0 index 1} {value -7.0 index 0}}

test worst-1.2 {worst_min finds the smallest in either order} -body {
    list [coilspan::measure::worst_min {13.2 12.1 15.0}] \
        [coilspan::measure::worst_min {15.0 13.2 12.1}] \
        [coilspan::measure::worst_min {12.1 15.0 13.2}]
} -result {{value 12.1 index 1} {value 12.1 index 2} {value 12.1 index 0}}

test worst-1.3 {equal values give the first index} -body {
    list [coilspan::measure::worst_max {1.0 3.0 3.0}] [coilspan::measure::worst_min {2.0 1.0 1.0}]
} -result {{value 3.0 index 1} {value 1.0 index 1}}

test worst-1.4 {worst of empty, garbled or non-finite input fails} -body {
    list [errorcode {coilspan::measure::worst_max {}}] \
        [errorcode {coilspan::measure::worst_min {1.0 -nan}}] \
        [errorcode {coilspan::measure::worst_max {1.0 0x10}}] \
        [errorcode {coilspan::measure::worst_min "1.0 \{2"}]
} -result {{COILSPAN MEASURE EMPTY values} {COILSPAN MEASURE VALUE values 1} {COILSPAN MEASURE VALUE values 1} {COILSPAN MEASURE GARBLED values}}

# Noise figure

set k_t0 [expr {1.380649e-23 * 290.0}]

test noise-1.1 {source noise density doubled gives 3.0103 dB} -body {
    rounded [coilspan::measure::noise_figure_db [expr {sqrt(4 * $k_t0 * 50)}]]
} -result [rounded [expr {10 * log10(2)}]]

test noise-1.2 {the source resistance scales the reference} -body {
    list [rounded [coilspan::measure::noise_figure_db [expr {sqrt(4 * $k_t0 * 50)}] 200]] \
        [rounded [coilspan::measure::noise_figure_db 0.0]]
} -result [list [rounded [expr {10 * log10(1.25)}]] [rounded 0.0]]

test noise-1.3 {negative, non-finite and garbled input fails} -body {
    list [errorcode {coilspan::measure::noise_figure_db -1e-9}] \
        [errorcode {coilspan::measure::noise_figure_db nan}] \
        [errorcode {coilspan::measure::noise_figure_db {}}] \
        [errorcode {coilspan::measure::noise_figure_db 1e-9 0}] \
        [errorcode {coilspan::measure::noise_figure_db 1e-9 inf}]
} -result {{COILSPAN MEASURE RANGE inoise_density} {COILSPAN MEASURE VALUE inoise_density} {COILSPAN MEASURE VALUE inoise_density} {COILSPAN MEASURE RANGE source_ohm} {COILSPAN MEASURE VALUE source_ohm}}

# The pad loss L at 300.15 K gives F = 1 + (L - 1) 300.15 / 290
test noise-2.1 {.noise of a 3 dB pad between port sources gives its loss at 27 C} -body {
    set folder [file join $scratch pad]
    coilspan::spice::run [file join $cases tcl_pad_noise.cir] $folder 30
    set table [coilspan::spice::read_table [file join $folder pad_noise.txt] inoise_spectrum]
    set figure [coilspan::measure::noise_figure_db [lindex [dict get $table inoise_spectrum] 0]]

    # Work out the available-power loss of the pad
    lassign {8.55 8.55 141.9 50.0} series_in series_out shunt port
    set branch [expr {$shunt * ($series_out + $port) / ($shunt + $series_out + $port)}]
    set gain [expr {$branch / ($port + $series_in + $branch) * $port / ($series_out + $port)}]
    set loss [expr {1.0 / (4.0 * $gain * $gain)}]
    set expected [expr {10 * log10(1 + ($loss - 1) * 300.15 / 290.0)}]
    list [expr {abs($figure - $expected) < 0.01}] [format %.2f $figure]
} -result {1 3.08}

# Tone amplitude

# Build a tone on an uneven grid from 0 to stop, with steps from 0.3 to
# 1.7 times step
proc tone_wave {amplitude phase freq stop step {offset 0.2} {harmonic 0.1}} {
    expr {srand(7)}
    set omega [expr {2 * acos(-1) * $freq}]
    set times {}
    set values {}
    set t 0.0
    while {$t < $stop} {
        lappend times $t
        lappend values [expr {$offset + $amplitude * sin($omega * $t + $phase) \
            + $harmonic * cos(2 * $omega * $t)}]
        set t [expr {$t + $step * (0.3 + 1.4 * rand())}]
    }
    lappend times $stop
    lappend values [expr {$offset + $amplitude * sin($omega * $stop + $phase) \
        + $harmonic * cos(2 * $omega * $stop)}]
    list $times $values
}

set period 1e-9
lassign [tone_wave 0.75 0.6 1e9 [expr {10 * $period}] [expr {$period / 50}]] wave_times wave_values

test tone-1.1 {a 0.75 V tone on an uneven grid reads 0.75 V} -body {
    set amplitude [coilspan::measure::tone_amplitude $wave_times $wave_values 1e9 \
        [expr {2 * $period}] [expr {8 * $period}]]
    list [expr {abs($amplitude - 0.75) < 0.002}] [format %.3f $amplitude]
} -result {1 0.750}

test tone-1.2 {the phase of the tone does not change its amplitude} -body {
    lassign [tone_wave 0.75 2.2 1e9 [expr {10 * $period}] [expr {$period / 50}]] times values
    format %.3f [coilspan::measure::tone_amplitude $times $values 1e9 \
        [expr {2 * $period}] [expr {8 * $period}]]
} -result 0.750

test tone-1.3 {the second harmonic reads 0.1 V} -body {
    format %.3f [coilspan::measure::tone_amplitude $wave_times $wave_values 2e9 \
        [expr {2 * $period}] [expr {8 * $period}]]
} -result 0.100

test tone-1.4 {a frequency that is not in the wave reads near zero} -body {
    set amplitude [coilspan::measure::tone_amplitude $wave_times $wave_values 1.5e9 \
        [expr {2 * $period}] [expr {8 * $period}]]
    expr {$amplitude < 0.005}
} -result 1

test tone-1.5 {a window shorter than one period fails} -body {
    errorcode {coilspan::measure::tone_amplitude $wave_times $wave_values 1e9 \
        [expr {2 * $period}] [expr {2.5 * $period}]}
} -result {COILSPAN MEASURE PERIODS}

test tone-1.6 {a window of 6.3 periods fails} -body {
    errorcode {coilspan::measure::tone_amplitude $wave_times $wave_values 1e9 \
        [expr {2 * $period}] [expr {8.3 * $period}]}
} -result {COILSPAN MEASURE PERIODS}

test tone-1.7 {a window past the last sample fails} -body {
    errorcode {coilspan::measure::tone_amplitude $wave_times $wave_values 1e9 \
        [expr {6 * $period}] [expr {12 * $period}]}
} -result {COILSPAN MEASURE WINDOW}

test tone-1.8 {ten samples per period fail} -body {
    lassign [tone_wave 0.75 0.6 1e9 [expr {10 * $period}] [expr {$period / 10}]] times values
    errorcode {coilspan::measure::tone_amplitude $times $values 1e9 \
        [expr {2 * $period}] [expr {8 * $period}]}
} -result {COILSPAN MEASURE SAMPLING}

test tone-1.9 {times that fall back, non-finite values and unequal lengths fail} -body {
    list [errorcode {coilspan::measure::tone_amplitude {0 2e-9 1e-9} {0 1 0} 1e9 0 1e-9}] \
        [errorcode {coilspan::measure::tone_amplitude {0 1e-9 2e-9} {0 nan 0} 1e9 0 1e-9}] \
        [errorcode {coilspan::measure::tone_amplitude {0 1e-9 2e-9} {0 1} 1e9 0 1e-9}] \
        [errorcode {coilspan::measure::tone_amplitude {0 1e-9 2e-9} {0 1 0} 0 0 1e-9}]
} -result {{COILSPAN MEASURE ORDER times 2} {COILSPAN MEASURE VALUE values 1} {COILSPAN MEASURE LENGTH} {COILSPAN MEASURE RANGE freq}}

# Compression point

# Sweep y = a1 x - a3 x^3 on 50 ohm, whose fundamental is
# a1 A - 3/4 a3 A^3, so the input 1 dB point is at
# A^2 = 4/3 (1 - 10^(-1/20)) a1 / a3
proc cubic_sweep {a1 a3 first last step} {
    set inputs {}
    set outputs {}
    for {set level $first} {$level <= $last + 1e-9} {set level [expr {$level + $step}]} {
        set amplitude [expr {sqrt(2 * 50 * 1e-3 * 10 ** ($level / 10.0))}]
        set output [expr {$a1 * $amplitude - 0.75 * $a3 * $amplitude ** 3}]
        lappend inputs $level
        lappend outputs [expr {10 * log10($output ** 2 / (2 * 50 * 1e-3))}]
    }
    list $inputs $outputs
}

set a1 10.0
set a3 580.0
set cubic_answer [expr {10 * log10(4.0 / 3 * (1 - 10 ** (-1 / 20.0)) * $a1 / $a3 / (2 * 50 * 1e-3))}]

test p1db-1.1 {a cubic compression curve gives its analytic 1 dB point} -body {
    lassign [cubic_sweep $a1 $a3 -40.0 -10.0 0.5] inputs outputs
    set point [coilspan::measure::compression_point $inputs $outputs]
    list [expr {abs($point - $cubic_answer) < 0.05}] [format %.1f $point]
} -result [list 1 [format %.1f $cubic_answer]]

test p1db-1.2 {a gain that falls 0.5 dB then 1.5 dB interpolates to the middle} -body {
    coilspan::measure::compression_point {-30 -20 -10 0} {-10 0 9.5 18.5}
} -result -5.0

# Keep the swapped sweep below the output peak near -11 dBm, where the
# output levels still rise
test p1db-1.3 {swapped arguments or an expanding curve never compress} -body {
    lassign [cubic_sweep $a1 $a3 -40.0 -14.0 0.5] inputs outputs
    lassign [cubic_sweep $a1 -$a3 -40.0 -10.0 0.5] expanding_inputs expanding_outputs
    list [errorcode {coilspan::measure::compression_point $outputs $inputs}] \
        [errorcode {coilspan::measure::compression_point $expanding_inputs $expanding_outputs}]
} -result {{COILSPAN MEASURE NOCOMPRESSION} {COILSPAN MEASURE NOCOMPRESSION}}

test p1db-1.4 {short, unequal, unsorted, non-finite and garbled input fails} -body {
    list [errorcode {coilspan::measure::compression_point {-30 -20} {-10 0}}] \
        [errorcode {coilspan::measure::compression_point {-30 -20 -10} {-10 0}}] \
        [errorcode {coilspan::measure::compression_point {-30 -10 -20} {-10 9 0}}] \
        [errorcode {coilspan::measure::compression_point {-30 -20 -10} {-10 inf 0}}] \
        [errorcode {coilspan::measure::compression_point {-30 -20 -10} {-10 0 9,5}}]
} -result {{COILSPAN MEASURE EMPTY input_dbm} {COILSPAN MEASURE EMPTY output_dbm} {COILSPAN MEASURE ORDER input_dbm 2} {COILSPAN MEASURE VALUE output_dbm 1} {COILSPAN MEASURE VALUE output_dbm 2}}

# Settling

# Sample a step at t_edge from start to final with time constant tau,
# every tau / 500 from 0 to stop, and flat at start before the edge
proc step_wave {start final tau t_edge stop} {
    set times {}
    set values {}
    set step [expr {$tau / 500.0}]
    for {set n 0} {$n * $step <= $stop * (1 + 1e-12)} {incr n} {
        set t [expr {$n * $step}]
        lappend times $t
        if {$t <= $t_edge} {
            lappend values $start
        } else {
            lappend values [expr {$final + ($start - $final) * exp(-($t - $t_edge) / $tau)}]
        }
    }
    list $times $values
}

set tau 2e-9
set settle_edge 1e-9

test settle-1.1 {a fall from 1 to 0 enters 5 % after tau ln 20 and 1 % after tau ln 100} -body {
    lassign [step_wave 1.0 0.0 $tau $settle_edge 40e-9] times values
    set five [coilspan::measure::settling $times $values $settle_edge 40e-9 0.0 0.05]
    set one [coilspan::measure::settling $times $values $settle_edge 40e-9 0.0 0.01]
    list [expr {abs($five - $tau * log(20)) < 1e-5 * $tau}] \
        [expr {abs($one - $tau * log(100)) < 1e-5 * $tau}] [format %.4e $five] [format %.4e $one]
} -result [list 1 1 [format %.4e [expr {$tau * log(20)}]] [format %.4e [expr {$tau * log(100)}]]]

test settle-1.2 {a current rising to 7.5 mA settles within 5 % of its final value after tau ln 20} -body {
    lassign [step_wave 0.0 7.5e-3 $tau $settle_edge 40e-9] times values
    set time [coilspan::measure::settling $times $values $settle_edge 40e-9 7.5e-3 [expr {0.05 * 7.5e-3}]]
    list [expr {abs($time - $tau * log(20)) < 1e-5 * $tau}] [format %.4e $time]
} -result [list 1 [format %.4e [expr {$tau * log(20)}]]]

test settle-1.3 {a current falling from 7.5 mA to 0 goes below 1 % after tau ln 100} -body {
    lassign [step_wave 7.5e-3 0.0 $tau $settle_edge 40e-9] times values
    set time [coilspan::measure::settling $times $values $settle_edge 40e-9 0.0 [expr {0.01 * 7.5e-3}]]
    list [expr {abs($time - $tau * log(100)) < 1e-5 * $tau}] [format %.4e $time]
} -result [list 1 [format %.4e [expr {$tau * log(100)}]]]

# A ramp over [1, 2] enters a band of 0.25 about its end at 1.75, from
# below when it rises and from above when it falls
test settle-1.4 {a rising and a falling ramp both enter 0.75 after the edge} -body {
    list [coilspan::measure::settling {0 1 2 3 4} {0 0 1 1 1} 1 4 1 0.25] \
        [coilspan::measure::settling {0 1 2 3 4} {1 1 0 0 0} 1 4 0 0.25]
} -result {0.75 0.75}

# Around target 1 with a band of 0.25 the wave leaves the band after each
# entry: it enters from above at 1.857, leaves at 2.25, enters from below
# at 3.5, leaves at 4.5 and enters from above at 5.5 for the last time
set ring_times {0 1 2 3 4 5 6 7 8}
set ring_values {0 2.0 1.125 0.5 1.0 1.5 1.0 1.125 1.0}

test settle-1.5 {a ringing wave settles at its last entry, not its first} -body {
    list [coilspan::measure::settling $ring_times $ring_values 0 8 1 0.25] \
        [coilspan::measure::settling $ring_times $ring_values 0.5 8 1 0.25] \
        [coilspan::measure::settling $ring_times $ring_values 0 4.25 1 0.25]
} -result {5.5 5.0 3.5}

test settle-1.6 {a wave inside the band from the edge to the end gives 0} -body {
    list [coilspan::measure::settling $ring_times $ring_values 5.5 8 1 0.25] \
        [coilspan::measure::settling {0 1 2 3} {5 1 1.1 0.9} 1 3 1 0.25] \
        [coilspan::measure::settling {0 1 2} {0 0.75 1} 1 2 1 0.25]
} -result {0.0 0.0 0.0}

test settle-1.7 {an edge between samples starts from the interpolated value} -body {
    coilspan::measure::settling {0 1 2 3} {0 0 1 1} 1.5 3 1 0.25
} -result 0.25

test settle-1.8 {a wave outside the band at the end never settles} -body {
    lassign [step_wave 1.0 0.0 $tau $settle_edge 40e-9] times values
    list [errorcode {coilspan::measure::settling $times $values $settle_edge \
            [expr {$settle_edge + 0.9 * $tau * log(20)}] 0.0 0.05}] \
        [errorcode {coilspan::measure::settling $ring_times $ring_values 0 5 1 0.25}] \
        [errorcode {coilspan::measure::settling {0 1 2} {1 1 1} 0 2 0 0.25}]
} -result {{COILSPAN MEASURE NOSETTLE} {COILSPAN MEASURE NOSETTLE} {COILSPAN MEASURE NOSETTLE}}

test settle-1.9 {a window that the samples do not cover or that is empty fails} -body {
    list [errorcode {coilspan::measure::settling {0 1 2} {1 1 1} 0 3 1 0.25}] \
        [errorcode {coilspan::measure::settling {0 1 2} {1 1 1} -1 2 1 0.25}] \
        [errorcode {coilspan::measure::settling {0 1 2} {1 1 1} 1 1 1 0.25}] \
        [errorcode {coilspan::measure::settling {0 1 2} {1 1 1} 2 1 1 0.25}]
} -result {{COILSPAN MEASURE WINDOW} {COILSPAN MEASURE WINDOW} {COILSPAN MEASURE WINDOW} {COILSPAN MEASURE WINDOW}}

test settle-1.10 {a band at or below 0 fails} -body {
    list [errorcode {coilspan::measure::settling {0 1 2} {1 1 1} 0 2 1 0}] \
        [errorcode {coilspan::measure::settling {0 1 2} {1 1 1} 0 2 1 -0.25}]
} -result {{COILSPAN MEASURE RANGE band} {COILSPAN MEASURE RANGE band}}

test settle-1.11 {missing, short, garbled, unequal, unsorted and non-finite input fails} -body {
    list [errorcode {coilspan::measure::settling {} {} 0 2 1 0.25}] \
        [errorcode {coilspan::measure::settling {0} {1} 0 2 1 0.25}] \
        [errorcode {coilspan::measure::settling {0 1 2} "1 \{1 1" 0 2 1 0.25}] \
        [errorcode {coilspan::measure::settling {0 1 2} {1 1} 0 2 1 0.25}] \
        [errorcode {coilspan::measure::settling {0 2 1} {1 1 1} 0 2 1 0.25}] \
        [errorcode {coilspan::measure::settling {0 1 2} {1 nan 1} 0 2 1 0.25}] \
        [errorcode {coilspan::measure::settling {0 1 2} {1 1 1} 0 2 inf 0.25}] \
        [errorcode {coilspan::measure::settling {0 1 2} {1 1 1} {} 2 1 0.25}] \
        [errorcode {coilspan::measure::settling {0 1 2} {1 1 1} 0 2 1 {}}]
} -result {{COILSPAN MEASURE EMPTY times} {COILSPAN MEASURE EMPTY times} {COILSPAN MEASURE GARBLED values} {COILSPAN MEASURE LENGTH} {COILSPAN MEASURE ORDER times 2} {COILSPAN MEASURE VALUE values 1} {COILSPAN MEASURE VALUE target} {COILSPAN MEASURE VALUE t_edge} {COILSPAN MEASURE VALUE band}}

# Clean up
file delete -force $scratch
cleanupTests
