# Low-gain bench tests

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
    coilspan-dlna-model-low-[pid]]
file delete -force $scratch
file mkdir $scratch

# Typical corner of the kit, as signoff writes it
set corner_libs {
    cornerMOSlv.lib mos_tt cornerMOShv.lib mos_tt cornerRES.lib res_typ
    cornerCAP.lib cap_typ cornerHBT.lib hbt_typ cornerDIO.lib dio_tt
}
set osdi_models {psp103 psp103_nqs r3_cmc mosvar}

# Run the low-gain bench on a stand-in core in a folder of its own
#
# Returns a dict of the exit status, the standard output and the standard
# error. The kit's models come from PDK_ROOT, which must be set.
proc run_bench {name stand_in corner} {
    global root cases scratch corner_libs osdi_models env
    set folder [file join $scratch $name]
    file mkdir $folder
    set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]

    # Write the header and the start-up file
    set lines {}
    foreach {library section} $corner_libs {
        lappend lines ".lib [file join $models models $library] $section"
    }
    lappend lines ".temp 27" ".param vdd=1.2"
    coilspan::bench::write_file [file join $folder header.spice] $lines
    set lines {"set num_threads=1"}
    foreach model $osdi_models {
        lappend lines "osdi [file join $models osdi $model.osdi]"
    }
    coilspan::bench::write_file [file join $folder .spiceinit] $lines

    # Run the bench
    set env(SIGNOFF_HEADER) [file join $folder header.spice]
    set env(SIGNOFF_NETLIST) [file join $cases $stand_in]
    set env(SIGNOFF_DIR) $folder
    set env(SIGNOFF_CORNER) $corner
    set env(SIGNOFF_VDD) 1.2
    set env(SIGNOFF_SEED) ""
    puts "running the low-gain bench on $stand_in at $corner"
    set status [catch {exec tclsh [file join $root benches dlna_model_low.tcl] 2> [file join $folder stderr.txt]} output options]
    set channel [open [file join $folder stderr.txt] r]
    set error_text [read $channel]
    close $channel
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] 2]
        if {$code eq ""} {
            set code "not an exit: [dict get $options -errorcode]"
        }
    }
    dict create code $code output $output error $error_text
}

# Read the figures that a bench printed
proc figures {text} {
    set result {}
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set result $name $value
        }
    }
    return $result
}

# Tell whether two values lie within a tolerance
proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Input levels of the stand-in cubic
#
# Each input sees its 50 ohm port, the input coil of 0.5 nH with its 2.2 ohm
# at 7 GHz and the drawn lead of 13.1 pH in series with the core's 50 ohm,
# so the amplitude at inp is k = 50 / |100 ohm + Z| of each half's EMF. The
# differential EMF is twice that, and its available power from 100 ohm is
# EMF^2 / (8 x 100 ohm). The intercept lies 20 log10(sqrt(1 / (1 -
# 10^(-1/20)))) = 9.64 dB above the 1 dB point. The bench reads compression
# against its lowest step, +4 dBm, where the cubic is already 0.17 dB down,
# so the expected reading takes the cubic's gain at each of the bench's
# steps and interpolates where it falls 1 dB below the first.
proc cubic_levels {v1} {
    set omega [expr {2 * acos(-1) * 7e9}]
    set resistance [expr {100.0 + $omega * 0.5e-9 / 10}]
    set reactance [expr {$omega * (0.5e-9 + 13.1e-12)}]
    set k [expr {50.0 / hypot($resistance, $reactance)}]
    set p1db [expr {10 * log10((2 * $v1 / $k) ** 2 / 800 / 1e-3)}]
    set iip3 [expr {$p1db - 10 * log10(1 - 10 ** (-1 / 20.0))}]

    # Read the steps as the bench does
    set last {}
    foreach level {4 6 8 9 10 11 12 13 14 15} {
        set amplitude [expr {$k * sqrt(800 * 1e-3 * 10 ** ($level / 10.0)) / 2}]
        set gain [expr {20 * log10(1 - (1 - 10 ** (-1 / 20.0)) * ($amplitude / $v1) ** 2)}]
        if {$last eq ""} {
            set target [expr {$gain - 1}]
        } elseif {$gain <= $target} {
            lassign $last last_level last_gain
            set reading [expr {$last_level + ($last_gain - $target) / ($last_gain - $gain) * ($level - $last_level)}]
            return [list $reading $iip3 $p1db]
        }
        set last [list $level $gain]
    }
    error "the stand-in cubic does not compress by 1 dB within the steps"
}

# Check the kit
if {![info exists env(PDK_ROOT)] || ![file isdirectory [file join $env(PDK_ROOT) ihp-sg13g2]]} {
    puts "PDK_ROOT does not hold ihp-sg13g2, so the bench cannot run"
    exit 1
}

# Known answers

test model_low-1.1 {a stand-in cubic reads its 1 dB point and its intercept at tt, and its stage currents} -body {
    set run [run_bench cubic dlna_core_cubic.spice tt]
    set printed [figures [dict get $run output]]
    lassign [cubic_levels 0.8] p1db iip3 true_p1db
    puts "expected P1dB [format %.3f $p1db] dBm read from the steps ([format %.3f $true_p1db] dBm from small signal) and IIP3 [format %.3f $iip3] dBm"
    list [dict get $run code] \
        [near [dict get $printed transistor_p1db_dbm] $p1db 0.15] \
        [near [dict get $printed transistor_iip3_dbm] $iip3 0.1] \
        [lmap name {q1p q1n q2p q2n} {format %.3f [dict get $printed ${name}_max_ua]}] \
        [expr {[dict get $printed b1p_drift_max_mv] < 1e-3 && [dict get $printed bypassn_drift_max_mv] < 1e-3}]
} -result {0 1 1 {1.000 2.000 3.000 4.000} 1}

test model_low-1.2 {away from tt the bench runs no two tones and prints no transistor intercept} -body {
    set run [run_bench cubic_hot dlna_core_cubic.spice ss_hot]
    set printed [figures [dict get $run output]]
    lassign [cubic_levels 0.8] p1db
    list [dict get $run code] [near [dict get $printed transistor_p1db_dbm] $p1db 0.15] \
        [dict exists $printed transistor_iip3_dbm] \
        [llength [glob -nocomplain -directory [file join $scratch cubic_hot] two_tone_*]]
} -result {0 1 0 0}

# Failures

test model_low-2.1 {a low-gain operating point that fails makes the bench exit non-zero and print no figure} -body {
    set run [run_bench lowgain_fails dlna_core_lowgain_fails.spice tt]
    list [dict get $run code] [regexp {FAILED: ngspice} [dict get $run error]] \
        [dict keys [figures [dict get $run output]]]
} -result {1 1 {}}

test model_low-2.2 {a core that never compresses makes the bench exit non-zero and print no figure} -body {
    set run [run_bench pads dlna_core_pads.spice ss_hot]
    list [dict get $run code] [regexp {FAILED: } [dict get $run error]] \
        [dict keys [figures [dict get $run output]]]
} -result {1 1 {}}

file delete -force $scratch
cleanupTests
