# Two-tone intercept tests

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
    coilspan-tones-[pid]]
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

# Synthetic runs
#
# The source has 50 ohm and drives a matched 50 ohm input. The amplitude x
# at the input is then half the source EMF e, and the available power
# e^2 / (8 * 50) equals x^2 / (2 * 50), the power that the input takes. So
# a tone of P dBm available has x = sqrt(2 * 50 * 1 mW * 10^(P / 10)) at
# the input, and an intercept amplitude turns into dBm the same way.

set pi [expr {acos(-1)}]
set f1 6.8e9
set f2 6.9e9
set start 5e-9
set stop 1.5e-8

# Use 2240 even steps per 10 ns beat, 32 a period at 7 GHz
set step [expr {1e-8 / 2240}]

# Peak amplitude at the input of a tone of given available power
proc input_amplitude {dbm} {
    expr {sqrt(2 * 50 * 1e-3 * 10 ** ($dbm / 10.0))}
}

# Write a schedule into a folder
proc write_schedule {folder f1 f2 input1 input2 start stop} {
    file mkdir $folder
    set channel [open [file join $folder two_tone_schedule.txt] w]
    foreach name {f1_hz f2_hz input1_dbm input2_dbm start_s stop_s} \
            value [list $f1 $f2 $input1 $input2 $start $stop] {
        puts $channel "$name $value"
    }
    close $channel
}

# Write a wave as wrdata does, with even steps from 0 to end
#
# shape is a lambda of the time that gives v(rfout).
proc write_wave {folder shape end} {
    global step
    file mkdir $folder
    set channel [open [file join $folder two_tone_wave.txt] w]
    puts $channel " time              v(rfout)          "
    set count [expr {round($end / $step)}]
    for {set index 0} {$index <= $count} {incr index} {
        set time [expr {$index * $step}]
        puts $channel [format " %.10e  %.10e " $time [apply $shape $time]]
    }
    close $channel
}

# Drive y = a1 x + a3 x^3 with two tones and write the run
proc cubic_run {name a1 a3 input1 input2 {first 6.8e9} {second 6.9e9} {stop 1.5e-8}} {
    global scratch pi start
    set folder [file join $scratch $name]
    write_schedule $folder $first $second $input1 $input2 $start $stop
    set amplitude1 [input_amplitude $input1]
    set amplitude2 [input_amplitude $input2]
    write_wave $folder [list time [format {
        set x [expr {%s * cos(%s * $time) + %s * cos(%s * $time)}]
        expr {%s * $x + %s * $x ** 3}
    } $amplitude1 [expr {2 * $pi * $first}] $amplitude2 [expr {2 * $pi * $second}] $a1 $a3]] \
        [expr {$stop + 1e-9}]
    return $folder
}

# Write a run whose output is a sum of tones, each {frequency amplitude}
proc tones_run {name components input1 input2} {
    global scratch pi f1 f2 start stop
    set folder [file join $scratch $name]
    write_schedule $folder $f1 $f2 $input1 $input2 $start $stop
    set terms {}
    foreach component $components {
        lassign $component frequency amplitude
        lappend terms "$amplitude * cos([expr {2 * $pi * $frequency}] * \$time + 0.3)"
    }
    write_wave $folder [list time "expr {[join $terms { + }]}"] [expr {$stop + 1e-9}]
    return $folder
}

# Fill a folder with a schedule and a wave from the cases
proc case_folder {name schedule {wave {}}} {
    global cases scratch
    set folder [file join $scratch $name]
    file mkdir $folder
    if {$schedule ne ""} {
        file copy -force [file join $cases $schedule] [file join $folder two_tone_schedule.txt]
    }
    if {$wave ne ""} {
        file copy -force [file join $cases $wave] [file join $folder two_tone_wave.txt]
    }
    return $folder
}

# Cubic with its known intercept
#
# For y = a1 x + a3 x^3 and tones x1 and x2, the product at 2 f1 - f2 is
# 3/4 |a3| x1^2 x2 and the tone at f1 is a1 x1 + 3/4 a3 x1^3
# + 3/2 a3 x1 x2^2, so the intercept amplitude is sqrt(4/3 |a1 / a3|).
set a1 10.0
set a3 -580.0
set iip3_answer [expr {10 * log10(4.0 / 3 * abs($a1 / $a3) / (2 * 50) / 1e-3)}]

# Output level of the cubic at f1 and at 2 f1 - f2, in dBm
proc cubic_levels {x1 x2} {
    global a1 a3
    set tone [expr {abs($a1 * $x1 + 0.75 * $a3 * $x1 ** 3 + 1.5 * $a3 * $x1 * $x2 ** 2)}]
    set product [expr {0.75 * abs($a3) * $x1 ** 2 * $x2}]
    lmap amplitude [list $tone $product] {
        expr {10 * log10($amplitude ** 2 / (2 * 50) / 1e-3)}
    }
}

# Known answers

test tones-1.1 {two equal tones through a cubic give its analytic intercept on both sides} -body {
    set result [coilspan::tones::measure [cubic_run equal $a1 $a3 -40 -40]]
    lassign [cubic_levels [input_amplitude -40] [input_amplitude -40]] tone product
    list [near [dict get $result iip3_lower_dbm] $iip3_answer 0.05] \
        [near [dict get $result iip3_upper_dbm] $iip3_answer 0.05] \
        [near [dict get $result iip3_dbm] $iip3_answer 0.05] \
        [near [dict get $result output1_dbm] $tone 0.001] \
        [near [dict get $result output2_dbm] $tone 0.001] \
        [near [dict get $result lower_dbm] $product 0.001] \
        [near [dict get $result upper_dbm] $product 0.001] \
        [format %.1f [dict get $result iip3_dbm]]
} -result [list 1 1 1 1 1 1 1 [format %.1f $iip3_answer]]

test tones-1.2 {a single-tone sweep of the same cubic compresses 1 dB at 9.64 dB below the intercept} -body {
    set result [coilspan::tones::measure [cubic_run sweep $a1 $a3 -40 -40]]
    set omega [expr {2 * $pi * $f1}]
    set period [expr {1.0 / $f1}]
    set inputs {}
    set outputs {}
    for {set index 0} {$index <= 120} {incr index} {
        set level [expr {-40.0 + 0.25 * $index}]
        set x [input_amplitude $level]

        # Sample ten periods, 32 steps each, and read periods 2 to 8
        set times {}
        set values {}
        for {set sample 0} {$sample <= 320} {incr sample} {
            set time [expr {$sample * $period / 32}]
            set input [expr {$x * cos($omega * $time)}]
            lappend times $time
            lappend values [expr {$a1 * $input + $a3 * $input ** 3}]
        }
        set amplitude [coilspan::measure::tone_amplitude $times $values $f1 \
            [expr {2 * $period}] [expr {8 * $period}]]
        lappend inputs $level
        lappend outputs [coilspan::tones::level_dbm $amplitude]
    }
    set point [coilspan::measure::compression_point $inputs $outputs]
    set distance [expr {[dict get $result iip3_dbm] - $point}]
    puts "P1dB [format %.3f $point] dBm, IIP3 [format %.3f [dict get $result iip3_dbm]] dBm, [format %.3f $distance] dB apart"
    near $distance 9.64 0.1
} -result 1

test tones-1.3 {tones 6 dB apart give the analytic intercept on both sides, in either order} -body {
    set answers {}
    set intercepts {}
    foreach {name input1 input2} {first_larger -37 -43 second_larger -43 -37} {
        set result [coilspan::tones::measure [cubic_run $name $a1 $a3 $input1 $input2]]
        lassign [cubic_levels [input_amplitude $input1] [input_amplitude $input2]] tone1 lower
        lassign [cubic_levels [input_amplitude $input2] [input_amplitude $input1]] tone2 upper
        lappend answers [list \
            [near [dict get $result iip3_lower_dbm] $iip3_answer 0.05] \
            [near [dict get $result iip3_upper_dbm] $iip3_answer 0.05] \
            [near [dict get $result output1_dbm] $tone1 0.001] \
            [near [dict get $result output2_dbm] $tone2 0.001] \
            [near [dict get $result lower_dbm] $lower 0.001] \
            [near [dict get $result upper_dbm] $upper 0.001] \
            [format %.1f [expr {[dict get $result lower_dbm] - [dict get $result upper_dbm]}]]]
        lappend intercepts [dict get $result iip3_dbm]
    }
    lappend answers [near [lindex $intercepts 0] [lindex $intercepts 1] 0.01]
} -result {{1 1 1 1 1 1 6.0} {1 1 1 1 1 1 -6.0} 1}

test tones-1.4 {tone 1 above tone 2 in frequency reads the same sides} -body {
    set ordered [coilspan::tones::measure [cubic_run ordered $a1 $a3 -37 -43]]
    set swapped [coilspan::tones::measure [cubic_run swapped $a1 $a3 -43 -37 $f2 $f1]]
    list [near [dict get $swapped iip3_lower_dbm] [dict get $ordered iip3_lower_dbm] 0.001] \
        [near [dict get $swapped iip3_upper_dbm] [dict get $ordered iip3_upper_dbm] 0.001] \
        [near [dict get $swapped lower_dbm] [dict get $ordered lower_dbm] 0.001] \
        [near [dict get $swapped output2_dbm] [dict get $ordered output1_dbm] 0.001]
} -result {1 1 1 1}

# Intercept arithmetic

test tones-2.1 {each side takes its own tone and product} -body {
    list [coilspan::tones::intercept -30 -24 -20 -14 -80 -70] \
        [coilspan::tones::intercept -30 -24 -20 -14 -70 -80]
} -result {{iip3_lower_dbm 3.0 iip3_upper_dbm 1.0 iip3_dbm 1.0 side upper} {iip3_lower_dbm -2.0 iip3_upper_dbm 6.0 iip3_dbm -2.0 side lower}}

test tones-2.2 {equal sides give the lower side} -body {
    coilspan::tones::intercept -30 -30 -20 -20 -80 -80
} -result {iip3_lower_dbm 0.0 iip3_upper_dbm 0.0 iip3_dbm 0.0 side lower}

test tones-2.3 {an argument that is not a finite number fails} -body {
    list [errorcode {coilspan::tones::intercept nan -30 -20 -20 -80 -80}] \
        [errorcode {coilspan::tones::intercept -30 -30 inf -20 -80 -80}] \
        [errorcode {coilspan::tones::intercept -30 -30 -20 {} -80 -80}] \
        [errorcode {coilspan::tones::intercept -30 -30 -20 -20 0x10 -80}] \
        [errorcode {coilspan::tones::intercept -30 -30 -20 -20 -80 -8O}]
} -result {{COILSPAN TONES VALUE input1_dbm} {COILSPAN TONES VALUE output1_dbm} {COILSPAN TONES VALUE output2_dbm} {COILSPAN TONES VALUE lower_dbm} {COILSPAN TONES VALUE upper_dbm}}

test tones-2.4 {a 1 V peak in 50 ohm is 10 dBm, and no amplitude fails} -body {
    list [coilspan::tones::level_dbm 1.0] [format %.6f [coilspan::tones::level_dbm 0.1]] \
        [errorcode {coilspan::tones::level_dbm 0}] [errorcode {coilspan::tones::level_dbm -0.1}] \
        [errorcode {coilspan::tones::level_dbm nan}]
} -result {10.0 -10.000000 {COILSPAN TONES AMPLITUDE} {COILSPAN TONES AMPLITUDE} {COILSPAN TONES AMPLITUDE}}

# Worst side

# Tones of 0.1 V give -10 dBm in 50 ohm from -30 dBm in. A product of
# 1e-4 V is -70 dBm, an intercept of 0 dBm, and one of 5e-5 V is
# -76.02 dBm, an intercept of 3.01 dBm.
set lower_hz [expr {2 * $f1 - $f2}]
set upper_hz [expr {2 * $f2 - $f1}]

test tones-3.1 {a larger lower product makes the lower side the worst} -body {
    set result [coilspan::tones::measure [tones_run lower_worst \
        [list [list $f1 0.1] [list $f2 0.1] [list $lower_hz 1e-4] [list $upper_hz 5e-5]] -30 -30]]
    set keys {iip3_lower_dbm iip3_upper_dbm iip3_dbm output1_dbm output2_dbm lower_dbm upper_dbm}
    list [lmap key $keys expected {0.0 3.0103 0.0 -10.0 -10.0 -70.0 -76.0206} {
        near [dict get $result $key] $expected 0.0005
    }] [dict get $result side]
} -result {{1 1 1 1 1 1 1} lower}

test tones-3.2 {a larger upper product makes the upper side the worst} -body {
    set result [coilspan::tones::measure [tones_run upper_worst \
        [list [list $f1 0.1] [list $f2 0.1] [list $lower_hz 5e-5] [list $upper_hz 1e-4]] -30 -30]]
    set keys {iip3_lower_dbm iip3_upper_dbm iip3_dbm output1_dbm output2_dbm lower_dbm upper_dbm}
    list [lmap key $keys expected {3.0103 0.0 0.0 -10.0 -10.0 -76.0206 -70.0} {
        near [dict get $result $key] $expected 0.0005
    }] [dict get $result side]
} -result {{1 1 1 1 1 1 1} upper}

# Schedule

test tones-4.1 {a good schedule reads back every key} -body {
    coilspan::tones::read_schedule [file join $cases tones_schedule.txt]
} -result {f1_hz 6800000000.0 f2_hz 6900000000.0 input1_dbm -40.0 input2_dbm -40.0 start_s 5e-9 stop_s 1.5e-8}

test tones-4.2 {a missing schedule fails} -body {
    set folder [case_folder no_schedule {} tones_wave_short.txt]
    errorcode {coilspan::tones::measure $folder}
} -result [list COILSPAN TONES SCHEDULE MISSING [file join $scratch no_schedule two_tone_schedule.txt]]

test tones-4.3 {a garbled line, a non-finite value, an unknown, missing or repeated key fails} -body {
    lmap schedule {garbled nan unknown no_stop twice} {
        errorcode {coilspan::tones::measure [case_folder $schedule tones_schedule_$schedule.txt tones_wave_short.txt]}
    }
} -result {{COILSPAN TONES SCHEDULE GARBLED 2} {COILSPAN TONES SCHEDULE VALUE input2_dbm} {COILSPAN TONES SCHEDULE UNKNOWN step_s} {COILSPAN TONES SCHEDULE KEY stop_s} {COILSPAN TONES SCHEDULE DUPLICATE input1_dbm}}

test tones-4.4 {equal or zero tones, a lower product at or below 0 Hz and a backwards window fail} -body {
    lmap schedule {same zero far backwards} {
        errorcode {coilspan::tones::read_schedule [file join $cases tones_schedule_$schedule.txt]}
    }
} -result {{COILSPAN TONES SCHEDULE FREQUENCY} {COILSPAN TONES SCHEDULE FREQUENCY} {COILSPAN TONES SCHEDULE FREQUENCY} {COILSPAN TONES SCHEDULE WINDOW}}

# Wave

test tones-5.1 {a missing wave or a wave without v(rfout) fails} -body {
    list [errorcode {coilspan::tones::measure [case_folder no_wave tones_schedule.txt]}] \
        [errorcode {coilspan::tones::measure [case_folder no_rfout tones_schedule.txt tones_wave_no_rfout.txt]}]
} -result [list [list COILSPAN TONES WAVE MISSING [file join $scratch no_wave two_tone_wave.txt]] \
    {COILSPAN TONES WAVE COLUMN v(rfout)}]

test tones-5.2 {a nan or inf sample fails} -body {
    list [errorcode {coilspan::tones::measure [case_folder nan tones_schedule.txt tones_wave_nan.txt]}] \
        [errorcode {coilspan::tones::measure [case_folder inf tones_schedule.txt tones_wave_inf.txt]}]
} -result {{COILSPAN TONES WAVE VALUE 4 v(rfout)} {COILSPAN TONES WAVE VALUE 5 v(rfout)}}

test tones-5.3 {a wave that ends before the window ends or starts after it starts fails} -body {
    list [errorcode {coilspan::tones::measure [case_folder short tones_schedule.txt tones_wave_short.txt]}] \
        [errorcode {coilspan::tones::measure [case_folder late tones_schedule.txt tones_wave_late.txt]}]
} -result {{COILSPAN TONES SHORT} {COILSPAN TONES WINDOW}}

test tones-5.4 {a window of 1.5 beat periods fails} -body {
    errorcode {coilspan::tones::measure [cubic_run half_beat $a1 $a3 -40 -40 $f1 $f2 2e-8]}
} -result {COILSPAN TONES PERIODS beat}

test tones-5.5 {whole beat periods that hold half periods of the tones fail} -body {
    errorcode {coilspan::tones::measure [cubic_run half_tone $a1 $a3 -40 -40 6.85e9 6.95e9]}
} -result {COILSPAN TONES PERIODS output1}

test tones-5.6 {a linear wave has no product to read} -body {
    errorcode {coilspan::tones::measure [cubic_run linear $a1 0.0 -40 -40]}
} -result {COILSPAN TONES AMPLITUDE lower}

test tones-5.7 {a wave without tone 1 fails} -body {
    errorcode {coilspan::tones::measure [tones_run no_tone \
        [list [list $f2 0.1] [list $lower_hz 1e-4] [list $upper_hz 1e-4]] -30 -30]}
} -result {COILSPAN TONES AMPLITUDE output1}

test tones-5.8 {a wave with fewer than 20 samples a period fails} -body {
    set folder [file join $scratch coarse]
    write_schedule $folder $f1 $f2 -30 -30 $start $stop
    set channel [open [file join $folder two_tone_wave.txt] w]
    puts $channel " time              v(rfout)          "
    for {set index 0} {$index <= 1600} {incr index} {
        set time [expr {$index * 1e-11}]
        puts $channel [format " %.10e  %.10e " $time \
            [expr {0.1 * cos(2 * $pi * $f1 * $time) + 0.1 * cos(2 * $pi * $f2 * $time)}]]
    }
    close $channel
    errorcode {coilspan::tones::measure $folder}
} -result {COILSPAN TONES MEASURE SAMPLING}

# Clean up
file delete -force $scratch
cleanupTests
