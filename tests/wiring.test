# Wiring capacitance reader and bench tests

package require tcltest 2.5
namespace import ::tcltest::*
testConstraint knownMiss 0
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set bench [file join $root benches wiring.tcl]
set shell [info nameofexecutable]
lappend auto_path [file join $root tcl]
package require coilspan 0.1

# Scratch folder
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    coilspan-wiring-[pid]]
file delete -force $scratch
file mkdir $scratch

# Run a script and return its errorcode
proc errorcode {script} {
    if {[catch {uplevel 1 $script} result options] != 1} {
        return "no error, result: $result"
    }
    dict get $options -errorcode
}

# Sum a case and print each net in farads to 7 digits
proc wiring {name nets {cell ""}} {
    set result {}
    dict for {net farads} [coilspan::spice::wiring_capacitance \
            [file join $::cases $name] $nets $cell] {
        lappend result $net [format %.6e $farads]
    }
    return $result
}

# Run the bench with the given SIGNOFF variables
#
# Returns a dict of exit, figures and log.
proc run_bench {variables {arguments {}}} {
    set log_file [file join $::scratch bench_stderr.txt]
    set saved {}
    foreach name {SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
            unset ::env($name)
        }
    }
    dict for {name value} $variables {
        set ::env($name) $value
    }
    set status [catch {exec $::shell $::bench {*}$arguments 2> $log_file} output options]
    foreach name {SIGNOFF_NETLIST SIGNOFF_DIR} {
        unset -nocomplain ::env($name)
    }
    dict for {name value} $saved {
        set ::env($name) $value
    }

    # Read the exit status and the figures
    set exit 0
    if {$status} {
        set code [dict get $options -errorcode]
        set exit [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : "not run: $output"}]
    }
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\S+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    set channel [open $log_file r]
    set log [read $channel]
    close $channel
    dict create exit $exit figures $figures log $log
}

# Known sums

test wiring-1.1 {each net gets the sum of its Cw lines, coupling lines once on each side} -body {
    wiring wiring_known.spice {b1 c1 e1 in gnd}
} -result {b1 2.157000e-14 c1 4.758100e-15 e1 8.100000e-18 in 4.700000e-16 gnd 2.365000e-14}

test wiring-1.2 {a net in the port list or on a device line without a Cw line has 0} -body {
    wiring wiring_known.spice {vcc tail}
} -result {vcc 0.000000e+00 tail 0.000000e+00}

test wiring-1.3 {unequal nets give the same sums in either order of lines and nets} -body {
    list [wiring wiring_order_ab.spice {a b gnd}] [wiring wiring_order_ba.spice {a b gnd}] \
        [wiring wiring_order_ba.spice {gnd b a}]
} -result {{a 1.200000e-15 b 2.300000e-16 gnd 1.030000e-15} {a 1.200000e-15 b 2.300000e-16 gnd 1.030000e-15} {gnd 1.030000e-15 b 2.300000e-16 a 1.200000e-15}}

test wiring-1.4 {the scale letters f, p, n, u and m read in either case} -body {
    wiring wiring_suffix.spice {a b c d e g}
} -result {a 1.500000e-15 b 2.000000e-12 c 2.500000e-10 d 4.000000e-06 e 5.000000e-03 g 6.000000e+00}

test wiring-1.5 {net and cell names match in any case} -body {
    wiring wiring_case.spice {b1 B1 GND} core
} -result {b1 3.000000e-15 B1 3.000000e-15 GND 3.000000e-15}

test wiring-1.6 {a Cw line continued on a + line is read whole} -body {
    wiring wiring_continued.spice {a b}
} -result {a 5.000000e-15 b 1.000000e-15}

test wiring-1.7 {a Cw line with both ends on one net counts once} -body {
    wiring wiring_self.spice {a gnd}
} -result {a 3.000000e-15 gnd 2.000000e-15}

test wiring-1.8 {the named cell is accepted} -body {
    wiring wiring_rf.spice {b1} lna_core
} -result {b1 6.200000e-14}

# Missing and garbled files

test wiring-2.1 {a missing file fails} -body {
    lrange [errorcode {coilspan::spice::wiring_capacitance [file join $cases wiring_none.spice] {a}}] 0 2
} -result {COILSPAN NETLIST MISSING}

test wiring-2.2 {a folder in place of a file fails} -body {
    lrange [errorcode {coilspan::spice::wiring_capacitance $cases {a}}] 0 2
} -result {COILSPAN NETLIST MISSING}

# The owner of a file reads it whatever its mode when that owner is root
test wiring-2.3 {a file without read permission fails} -constraints notRoot -setup {
    set locked [file join $scratch wiring_locked.spice]
    file copy -force [file join $cases wiring_known.spice] $locked
    file attributes $locked -permissions 0000
} -body {
    lrange [errorcode {coilspan::spice::wiring_capacitance $locked {b1}}] 0 2
} -cleanup {
    file attributes $locked -permissions 0644
} -result {COILSPAN NETLIST MISSING}

test wiring-2.4 {a file with no .subckt fails} -body {
    lrange [errorcode {coilspan::spice::wiring_capacitance [file join $cases wiring_no_subckt.spice] {a}}] 0 2
} -result {COILSPAN NETLIST NOSUBCKT}

test wiring-2.5 {a file with two .subckt lines fails} -body {
    lrange [errorcode {coilspan::spice::wiring_capacitance [file join $cases wiring_two_subckt.spice] {a}}] 0 2
} -result {COILSPAN NETLIST SUBCKT}

test wiring-2.6 {a file cut off before .ends fails} -body {
    lrange [errorcode {coilspan::spice::wiring_capacitance [file join $cases wiring_no_ends.spice] {a}}] 0 2
} -result {COILSPAN NETLIST NOENDS}

test wiring-2.7 {a .subckt of another cell fails} -body {
    lrange [errorcode {coilspan::spice::wiring_capacitance [file join $cases wiring_known.spice] {b1} lna_core}] 0 2
} -result {COILSPAN NETLIST SUBCKT}

test wiring-2.8 {a Cw line after .ends fails} -body {
    errorcode {coilspan::spice::wiring_capacitance [file join $cases wiring_outside.spice] {a}}
} -result {COILSPAN NETLIST LINE 5}

# Garbled Cw lines

test wiring-3.1 {a Cw line without a value fails naming its line} -body {
    set code [errorcode {coilspan::spice::wiring_capacitance [file join $cases wiring_few_fields.spice] {a}}]
    catch {coilspan::spice::wiring_capacitance [file join $cases wiring_few_fields.spice] {a}} message
    list $code [string match {*wiring_few_fields.spice line 4 has 3 fields*} $message]
} -result {{COILSPAN NETLIST LINE 4} 1}

test wiring-3.2 {a Cw line with a fifth field fails} -body {
    errorcode {coilspan::spice::wiring_capacitance [file join $cases wiring_many_fields.spice] {a}}
} -result {COILSPAN NETLIST LINE 4}

test wiring-3.3 {a value that is not a number fails naming its line} -body {
    set code [errorcode {coilspan::spice::wiring_capacitance [file join $cases wiring_garbled.spice] {a}}]
    catch {coilspan::spice::wiring_capacitance [file join $cases wiring_garbled.spice] {a}} message
    list $code [string match {*line 4 value is not a finite number of farads: "2.O4e-15"} $message]
} -result {{COILSPAN NETLIST VALUE 4} 1}

test wiring-3.4 {nan, inf and a value past the double range fail} -body {
    list [errorcode {coilspan::spice::wiring_capacitance [file join $cases wiring_nan.spice] {a}}] \
        [errorcode {coilspan::spice::wiring_capacitance [file join $cases wiring_inf.spice] {b}}] \
        [errorcode {coilspan::spice::wiring_capacitance [file join $cases wiring_overflow.spice] {a}}]
} -result {{COILSPAN NETLIST VALUE 4} {COILSPAN NETLIST VALUE 3} {COILSPAN NETLIST VALUE 4}}

test wiring-3.5 {a unit after the scale letter, meg and an exponent with a unit fail} -body {
    list [errorcode {coilspan::spice::wiring_capacitance [file join $cases wiring_unit_ff.spice] {a}}] \
        [errorcode {coilspan::spice::wiring_capacitance [file join $cases wiring_unit_meg.spice] {a}}] \
        [errorcode {coilspan::spice::wiring_capacitance [file join $cases wiring_unit_exponent.spice] {a}}]
} -result {{COILSPAN NETLIST VALUE 4} {COILSPAN NETLIST VALUE 4} {COILSPAN NETLIST VALUE 4}}

test wiring-3.6 {a negative value fails} -body {
    errorcode {coilspan::spice::wiring_capacitance [file join $cases wiring_negative.spice] {a}}
} -result {COILSPAN NETLIST VALUE 4}

# Nets asked for

test wiring-4.1 {a net on no line fails, even after nets that exist} -body {
    errorcode {coilspan::spice::wiring_capacitance [file join $cases wiring_known.spice] {b1 nonet c1}}
} -result {COILSPAN NETLIST NONET nonet}

test wiring-4.2 {a net named only in a comment fails} -body {
    errorcode {coilspan::spice::wiring_capacitance [file join $cases wiring_comment_net.spice] {a ghost}}
} -result {COILSPAN NETLIST NONET ghost}

test wiring-4.3 {an empty or garbled list of nets fails} -body {
    list [errorcode {coilspan::spice::wiring_capacitance [file join $cases wiring_known.spice] {}}] \
        [errorcode {coilspan::spice::wiring_capacitance [file join $cases wiring_known.spice] "b1 \{c1"}]
} -result {{COILSPAN NETLIST BADARG nets} {COILSPAN NETLIST BADARG nets}}

# Bench

test bench-1.1 {the bench prints each RF net and its excess over the estimate} -body {
    set folder [file join $scratch bench_rf]
    file mkdir $folder
    set run [run_bench [list SIGNOFF_NETLIST [file join $cases wiring_rf.spice] SIGNOFF_DIR $folder]]
    set expected {
        in 21 1 b1 62 37 e1 15 0 c1 33 3 f1 9 -1
        b2 58 33 c2 30 0 f2 10.5 0.5 out 20 0
    }
    set wrong {}
    set figures [dict get $run figures]
    foreach {net total excess} $expected {
        foreach {name value} [list ${net}_ff $total ${net}_excess_ff $excess] {
            if {![dict exists $figures $name]
                    || ![string is double -strict [dict get $figures $name]]
                    || abs([dict get $figures $name] - $value) > 1e-4} {
                lappend wrong $name
            }
        }
    }
    list [dict get $run exit] $wrong [dict size $figures] [dict exists $figures cpu_s] \
        [file isfile [file join $folder wiring.txt]]
} -result {0 {} 19 1 1}

test bench-1.2 {a netlist without f2 makes the bench exit 1 naming it} -body {
    set folder [file join $scratch bench_no_f2]
    file mkdir $folder
    set run [run_bench [list SIGNOFF_NETLIST [file join $cases wiring_rf_no_f2.spice] SIGNOFF_DIR $folder]]
    list [dict get $run exit] [dict size [dict get $run figures]] \
        [string match {*FAILED: *net "f2" is on no line*} [dict get $run log]]
} -result {1 0 1}

test bench-1.3 {a netlist of another cell makes the bench exit 1} -body {
    set folder [file join $scratch bench_core]
    file mkdir $folder
    set run [run_bench [list SIGNOFF_NETLIST [file join $cases wiring_known.spice] SIGNOFF_DIR $folder]]
    list [dict get $run exit] [dict size [dict get $run figures]]
} -result {1 0}

test bench-1.4 {the bench exits 1 without SIGNOFF_NETLIST or with a missing netlist} -body {
    set folder [file join $scratch bench_unset]
    file mkdir $folder
    set unset [run_bench [list SIGNOFF_DIR $folder]]
    set missing [run_bench [list SIGNOFF_NETLIST [file join $cases wiring_none.spice] SIGNOFF_DIR $folder]]
    list [dict get $unset exit] [string match {*SIGNOFF_NETLIST is not set*} [dict get $unset log]] \
        [dict get $missing exit] [dict size [dict get $missing figures]]
} -result {1 1 1 0}

test bench-1.5 {the differential core's nets read their excess, above it in half p and below it in half n} -body {
    set folder [file join $scratch bench_dlna]
    file mkdir $folder
    set run [run_bench [list SIGNOFF_NETLIST [file join $cases wiring_dlna.spice] SIGNOFF_DIR $folder] dlna_core]
    set figures [dict get $run figures]
    list [dict get $run exit] [dict size $figures] \
        [dict get $figures inp_excess_ff] [dict get $figures xstage2p_co_excess_ff] \
        [dict get $figures inn_excess_ff] [dict get $figures xstage2n_co_excess_ff] [dict get $figures b1n_ff]
} -result {0 53 1 13 -0.25 -3.25 74.5}

test bench-1.6 {a core with no estimates, or lna_core's netlist read as dlna_core, makes the bench exit 1} -body {
    set folder [file join $scratch bench_nokit]
    file mkdir $folder
    set unknown [run_bench [list SIGNOFF_NETLIST [file join $cases wiring_dlna.spice] SIGNOFF_DIR $folder] other_core]
    set swapped [run_bench [list SIGNOFF_NETLIST [file join $cases wiring_rf.spice] SIGNOFF_DIR $folder] dlna_core]
    list [dict get $unknown exit] [string match {*no estimates for the core other_core*} [dict get $unknown log]] \
        [dict get $swapped exit] [dict size [dict get $swapped figures]]
} -result {1 1 1 0}

# Clean up
file delete -force $scratch
cleanupTests
