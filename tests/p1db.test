# p1db bench tests

package require tcltest 2.5
namespace import ::tcltest::*
testConstraint knownMiss 0
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
lappend auto_path [file join $root tcl]
package require coilspan 0.1
source [file join $root benches p1db.tcl]

# Scratch folder
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    coilspan-p1db-[pid]]
file delete -force $scratch
file mkdir $scratch

# Run a script and return its errorcode
proc errorcode {script} {
    if {[catch {uplevel 1 $script} result options] != 1} {
        return "no error, result: $result"
    }
    dict get $options -errorcode
}

# Run the bench deck with a stand-in for the amplifier and its fixture
proc run_bench {name stand_in} {
    global root cases scratch
    set channel [open [file join $root benches p1db.sp] r]
    set deck [read $channel]
    close $channel
    set includes ".include spice/lna.spice\n.include benches/fixture.spice\n"
    if {[string first $includes $deck] < 0} {
        error "benches/p1db.sp no longer includes the amplifier and fixture as expected"
    }
    set deck [string map [list $includes ".include [file join $cases $stand_in]\n"] $deck]
    set folder [file join $scratch $name]
    file mkdir $folder
    set path [file join $folder $name.sp]
    set channel [open $path w]
    puts -nonewline $channel $deck
    close $channel
    coilspan::spice::run $path $folder 300
    return $folder
}

# Fill a folder with a schedule and a wave from the cases
proc case_folder {name schedule {wave {}}} {
    global cases scratch
    set folder [file join $scratch $name]
    file mkdir $folder
    file copy -force [file join $cases $schedule] [file join $folder p1db_schedule.txt]
    if {$wave ne ""} {
        file copy -force [file join $cases $wave] [file join $folder p1db_wave.txt]
    }
    return $folder
}

# Known answers from the bench deck

test p1db-1.1 {a 10 dB pad reads 10 dB of loss at every step and never compresses} -body {
    set folder [run_bench pad p1db_pad.spice]
    set steps [p1db::read_steps $folder]
    set worst 0.0
    foreach input [dict get $steps inputs] output [dict get $steps outputs] {
        set worst [expr {max($worst, abs($output - $input + 10.0))}]
    }
    list [llength [dict get $steps inputs]] [expr {$worst < 0.05}] \
        [errorcode {p1db::measure $folder}]
} -result {19 1 {COILSPAN MEASURE NOCOMPRESSION}}

test p1db-1.2 {the pad's b1 holds still and its b2 ramp reads +1 mV for each ns of a quarter step} -body {
    set schedule [p1db::read_schedule [file join $scratch pad p1db_schedule.txt]]
    set quarter_ns [expr {1e9 * floor([dict get $schedule periods] / 4) / [dict get $schedule freq_hz]}]
    set steps [p1db::read_steps [file join $scratch pad]]
    set b1_worst 0.0
    set b2_worst 0.0
    foreach b1 [dict get $steps drifts_b1] b2 [dict get $steps drifts_b2] {
        set b1_worst [expr {max($b1_worst, abs($b1))}]
        set b2_worst [expr {max($b2_worst, abs($b2 - $quarter_ns))}]
    }
    list [expr {$b1_worst < 0.01}] [expr {$b2_worst < 0.01}]
} -result {1 1}

test p1db-1.3 {a cubic with its 1 dB point at -18 dBm reads -18 dBm} -body {
    set folder [run_bench cubic p1db_cubic.spice]
    set point [dict get [p1db::measure $folder] p1db_dbm]
    list [expr {abs($point + 18.0) < 0.15}] [format %.1f $point]
} -result {1 -17.9}

# Schedule

test p1db-2.1 {the levels step 2 dB up to split, then 1 dB} -body {
    set levels [p1db::levels -34 -26 -12]
    list [llength $levels] [lrange $levels 0 5] [lindex $levels end]
} -result {19 {-34 -32 -30 -28 -26 -25} -12}

test p1db-2.2 {levels that cannot step 2 dB then 1 dB fail} -body {
    list [errorcode {p1db::levels -34 -27 -12}] [errorcode {p1db::levels -26 -34 -12}] \
        [errorcode {p1db::levels -34 -26 -12.5}]
} -result {{P1DB LEVELS} {P1DB LEVELS} {P1DB LEVELS}}

test p1db-2.3 {a missing, garbled or unequal schedule fails} -body {
    list [errorcode {p1db::read_steps [case_folder no_highest p1db_schedule_no_highest.txt]}] \
        [errorcode {p1db::read_steps [case_folder garbled p1db_schedule_garbled.txt]}] \
        [errorcode {p1db::read_steps [case_folder steps p1db_schedule_steps.txt]}] \
        [errorcode {p1db::read_steps [file join $scratch nowhere]}]
} -result {{P1DB SCHEDULE KEY} {P1DB SCHEDULE GARBLED} {P1DB SCHEDULE STEPS} {P1DB SCHEDULE MISSING}}

# Waves

test p1db-3.1 {a missing, non-finite, short or incomplete wave file fails} -body {
    list [errorcode {p1db::read_steps [case_folder no_wave p1db_schedule_small.txt]}] \
        [errorcode {p1db::read_steps [case_folder nan p1db_schedule_small.txt p1db_wave_nan.txt]}] \
        [errorcode {p1db::read_steps [case_folder short p1db_schedule_small.txt p1db_wave_short.txt]}] \
        [errorcode {p1db::read_steps [case_folder no_b2 p1db_schedule_small.txt p1db_wave_no_b2.txt]}]
} -result [list [list COILSPAN TABLE MISSING [file join $scratch no_wave p1db_wave.txt]] \
    {COILSPAN TABLE VALUE 3 v(xlna.xcore.b1)} {P1DB SHORT} {COILSPAN TABLE COLUMN v(xlna.xcore.b2)}]

test p1db-3.2 {the mean of a ramp is its middle value, and a window outside the samples fails} -body {
    list [p1db::window_mean {0 1 3 4} {0 1 3 4} 0.5 3.5] \
        [errorcode {p1db::window_mean {0 1 2} {0 1 2} 1 3}]
} -result {2.0 {P1DB WINDOW}}

# Clean up
file delete -force $scratch
cleanupTests
