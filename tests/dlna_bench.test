# Differential LNA bench tests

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
    coilspan-dlna-bench-[pid]]
file delete -force $scratch
file mkdir $scratch

# Typical corner of the kit, as signoff writes it
set corner_libs {
    cornerMOSlv.lib mos_tt cornerMOShv.lib mos_tt cornerRES.lib res_typ
    cornerCAP.lib cap_typ cornerHBT.lib hbt_typ cornerDIO.lib dio_tt
}
set osdi_models {psp103 psp103_nqs r3_cmc mosvar}

# Run the dlna bench on a stand-in core in a folder of its own
#
# Returns a dict of the exit status, the standard output and the standard
# error. The kit's models come from PDK_ROOT, which must be set.
proc run_bench {name stand_in} {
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
    set env(SIGNOFF_CORNER) tt
    set env(SIGNOFF_SEED) ""
    set status [catch {exec tclsh [file join $root benches dlna.tcl] 2> [file join $folder stderr.txt]} output options]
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

# Check the kit
if {![info exists env(PDK_ROOT)] || ![file isdirectory [file join $env(PDK_ROOT) ihp-sg13g2]]} {
    puts "PDK_ROOT does not hold ihp-sg13g2, so the bench cannot run"
    exit 1
}

# Low-gain failure

test bench-1.1 {a low-gain operating point that fails makes the bench exit non-zero} -body {
    set run [run_bench lowgain_fails dlna_core_lowgain_fails.spice]
    list [dict get $run code] [regexp {FAILED: ngspice} [dict get $run error]]
} -result {1 1}

test bench-1.2 {a failed low-gain run prints no figure at all} -body {
    set run [run_bench lowgain_fails_figures dlna_core_lowgain_fails.spice]
    dict keys [figures [dict get $run output]]
} -result {}

# A core that both modes see alike

test bench-2.1 {the same pads in both modes give a gain step of 0 dB} -body {
    set run [run_bench pads dlna_core_pads.spice]
    set printed [figures [dict get $run output]]
    list [dict get $run code] [format %.6f [dict get $printed gain_step_db]] \
        [expr {abs([dict get $printed low_sdd21_min_db] - [dict get $printed sdd21_min_db]) < 1e-9}] \
        [expr {abs([dict get $printed low_nf_max_db] - [dict get $printed nf_max_db]) < 1e-9}]
} -result {0 0.000000 1 1}

test bench-2.3 {the same pads in both modes give the same group delay at every channel, and both four-ports} -body {
    set run [run_bench pads_delay dlna_core_pads.spice]
    set printed [figures [dict get $run output]]
    set worst 0.0
    set count 0
    foreach channel {1 2 3 5 6 8 9 10 12 13 14} {
        set high [dict get $printed gd_high_ch${channel}_ps]
        set low [dict get $printed gd_low_ch${channel}_ps]
        set worst [expr {max($worst, abs($high - $low))}]
        incr count
    }
    set folder [file join $scratch pads_delay]
    list [dict get $run code] $count [expr {$worst < 1e-6}] \
        [file exists [file join $folder dlna_high_tt.s4p]] [file exists [file join $folder dlna_low_tt.s4p]] \
        [expr {[dict get $printed gd_step_change_ps] < 0.5}]
} -result {0 11 1 1 1 1}

test bench-2.2 {the pads' symmetric halves convert no mode, and their loss lies near 6 dB} -body {
    set run [run_bench pads_figures dlna_core_pads.spice]
    set printed [figures [dict get $run output]]
    list [expr {[dict get $printed mode_conversion_db] < -200}] \
        [expr {[dict get $printed low_sdd21_min_db] < -6.0 && [dict get $printed low_sdd21_min_db] > -9.0}] \
        [expr {[dict get $printed low_q1p_idle_ua] < 1e-3}]
} -result {1 1 1}

file delete -force $scratch
cleanupTests
