# Held trim bench tests

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
lappend auto_path [file join $root tcl]
package require coilspan 0.1

# Scratch folder
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    coilspan-hold-[pid]]
file delete -force $scratch
file mkdir $scratch

# Typical corner of the kit, as signoff writes it
set corner_libs {
    cornerMOSlv.lib mos_tt cornerMOShv.lib mos_tt cornerRES.lib res_typ
    cornerCAP.lib cap_typ cornerHBT.lib hbt_typ cornerDIO.lib dio_tt
}
set osdi_models {psp103 psp103_nqs r3_cmc mosvar}

# Copy the files that the bench reads, with a test bug applied to the bench
proc patched_project {name bug} {
    global root scratch cases
    set project [file join $scratch $name-project]
    file mkdir $project
    foreach folder {benches spice tcl} {
        file copy [file join $root $folder] $project
    }
    if {[auto_execok patch] eq ""} {
        error "patch is not on PATH"
    }
    exec patch --batch --forward --no-backup-if-mismatch -d $project -p1 -i [file join $cases $bug]
    return $project
}

# Run the hold bench on a stand-in core in a folder of its own
#
# Returns a dict of the exit status, the standard output and the standard
# error. The header holds the corner's temperature and supply as signoff
# writes them, and env holds what the bench reads; an empty value leaves a
# variable unset. The kit's models come from PDK_ROOT, which must be set.
proc run_bench {name product stand_in temp vdd {project ""}} {
    global root cases scratch corner_libs osdi_models env
    if {$project eq ""} {
        set project $root
    }
    set folder [file join $scratch $name]
    file mkdir $folder
    set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]

    # Write the header and the start-up file
    set lines {}
    foreach {library section} $corner_libs {
        lappend lines ".lib [file join $models models $library] $section"
    }
    lappend lines ".temp $temp" ".param vdd=$vdd"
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
    set env(SIGNOFF_CORNER) test
    set env(SIGNOFF_SEED) ""
    foreach {variable value} [list SIGNOFF_TEMP $temp SIGNOFF_VDD $vdd] {
        if {$value eq ""} {
            unset -nocomplain env($variable)
        } else {
            set env($variable) $value
        }
    }
    set status [catch {
        exec tclsh [file join $project benches hold.tcl] {*}$product 2> [file join $folder stderr.txt]
    } output options]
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

# Band average moved from the pick to the hold, against the stand-in's law
proc drift_error {printed temp vdd} {
    set expected [expr {-0.01 * ($temp - 27) + ($vdd - 1.2)}]
    expr {abs([dict get $printed held_average_db] - [dict get $printed pick_average_db] - $expected)}
}

# Check the kit
if {![info exists env(PDK_ROOT)] || ![file isdirectory [file join $env(PDK_ROOT) ihp-sg13g2]]} {
    puts "PDK_ROOT does not hold ihp-sg13g2, so the bench cannot run"
    exit 1
}

# Known laws

test hold-1.1 {cold and high supply: the code is picked at 27 C and 1.2 V and the band average moves by +0.73 dB} -body {
    set run [run_bench lna_cold lna hold_lna_core.spice -40 1.26]
    set printed [figures [dict get $run output]]
    list [dict get $run code] [dict get $printed code] [expr {[drift_error $printed -40 1.26] < 1e-3}] \
        [format %.4f [dict get $printed code8_drift_db]]
} -result {0 11 1 0.7300}

test hold-1.2 {hot and low supply: the band average moves by -0.64 dB} -body {
    set run [run_bench lna_hot lna hold_lna_core.spice 85 1.14]
    set printed [figures [dict get $run output]]
    list [dict get $run code] [dict get $printed code] [expr {[drift_error $printed 85 1.14] < 1e-3}] \
        [format %.4f [dict get $printed code8_drift_db]] \
        [expr {abs([dict get $printed held_error_db] - abs([dict get $printed held_offset_db])) < 1e-5}]
} -result {0 11 1 -0.6400 1}

test hold-1.3 {the held offset is the held band average less the constant, with its sign} -body {
    set run [run_bench lna_offset lna hold_lna_core.spice -40 1.2]
    set printed [figures [dict get $run output]]
    list [dict get $run code] \
        [format %.3f [expr {[dict get $printed held_average_db] - [dict get $printed held_offset_db]}]] \
        [expr {[dict get $printed held_offset_db] > 0}]
} -result {0 16.260 1}

test hold-1.4 {the differential product reads Sdd21 and its own constant} -body {
    set run [run_bench dlna_cold dlna hold_dlna_core.spice -40 1.14]
    set printed [figures [dict get $run output]]
    list [dict get $run code] [dict get $printed code] [expr {[drift_error $printed -40 1.14] < 1e-3}] \
        [format %.3f [expr {[dict get $printed held_average_db] - [dict get $printed held_offset_db]}]]
} -result {0 11 1 16.530}

# Missing and garbled inputs

test hold-2.1 {a missing hold temperature makes the bench exit non-zero with no figure} -body {
    set run [run_bench no_temp lna hold_lna_core.spice "" 1.2]
    list [dict get $run code] [regexp {SIGNOFF_TEMP is not set} [dict get $run error]] \
        [dict keys [figures [dict get $run output]]]
} -result {1 1 {}}

test hold-2.2 {a garbled hold supply makes the bench exit non-zero with no figure} -body {
    set run [run_bench garbled_vdd lna hold_lna_core.spice 27 high]
    list [dict get $run code] [regexp {SIGNOFF_VDD is not a finite number} [dict get $run error]] \
        [dict keys [figures [dict get $run output]]]
} -result {1 1 {}}

test hold-2.3 {an unknown product makes the bench exit non-zero} -body {
    set run [run_bench unknown qlna hold_lna_core.spice 27 1.2]
    list [dict get $run code] [regexp {usage} [dict get $run error]]
} -result {1 1}

# Planted bug

test hold-3.1 {a hold left at the pick's temperature is refused} -body {
    set project [patched_project no_temperature hold_bug_no_temperature.diff]
    set run [run_bench no_temperature lna hold_lna_core.spice -40 1.2 $project]
    list [dict get $run code] [regexp {the temperature did not} [dict get $run error]] \
        [dict keys [figures [dict get $run output]]]
} -result {1 1 {}}

file delete -force $scratch
cleanupTests
