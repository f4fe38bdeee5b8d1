# Trim code held from production test

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root tcl]
package require coilspan 0.1

# Production test conditions at which the code is picked
set pick_temp 27
set pick_vdd 1.2

# Codes in simulation order
# Code 8 runs first and last, so that a changed mismatch draw between codes shows as a failure.
set sequence {8 0 1 2 3 4 5 6 7 9 10 11 12 13 14 15 8}

# Band points only, since the trim reads the band average alone
set band_sweep "lin 3 3.1e9 10.6e9"

# Circuit of each product
# The nodesets of dlna start its bias nodes from 0 V, as in the dlna bench.
set products [dict create \
    lna [dict create \
        top lna.spice \
        fixture fixture.spice \
        ports {"V1 rfin 0 dc 0 portnum 1 z0 50" "V2 rfout 0 dc 0 portnum 2 z0 50"} \
        nodesets {} \
        vectors {S_2_1} \
        target $coilspan::trim::target_db] \
    dlna [dict create \
        top dlna.spice \
        fixture dlna_fixture.spice \
        ports {
            "V1 rfinp xp dc 0 portnum 1 z0 50" "V2 rfinn xn dc 0 portnum 2 z0 50"
            "V3 rfoutp 0 dc 0 portnum 3 z0 50" "V4 rfoutn 0 dc 0 portnum 4 z0 50"} \
        nodesets {xdlna.xcore.b1p xdlna.xcore.b1n xdlna.xcore.b2p xdlna.xcore.b2n iref1 iref2} \
        vectors $coilspan::mixed::vectors \
        target $coilspan::trim::differential_target_db]]

set coilspan::bench::name hold
namespace import ::coilspan::bench::*

# Band-average S21 or Sdd21 of one step
proc step_average {product folder name} {
    set path [file join $folder sp_$name.txt]
    if {$product eq "dlna"} {
        set mixed [coilspan::mixed::convert [coilspan::mixed::read_fourport $path]]
        return [coilspan::measure::band_average [dict get $mixed frequency] \
            [coilspan::mixed::db [dict get $mixed dd21]]]
    }
    set table [coilspan::spice::read_table $path {frequency real(S_2_1) imag(S_2_1)}]
    set gains {}
    foreach re [dict get $table real(S_2_1)] im [dict get $table imag(S_2_1)] {
        lappend gains [list $re $im]
    }
    coilspan::measure::band_average [dict get $table frequency] [coilspan::mixed::db $gains]
}

# Choose the product
if {[llength $argv] != 1 || ![dict exists $products [lindex $argv 0]]} {
    abort "usage: tclsh benches/hold.tcl [join [dict keys $products] |]"
}
set product [lindex $argv 0]
set circuit [dict get $products $product]

# Read the environment
coilspan::bench::require {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_TEMP SIGNOFF_VDD}
set folder $::env(SIGNOFF_DIR)
set corner $::env(SIGNOFF_CORNER)
set hold_temp $::env(SIGNOFF_TEMP)
set hold_vdd $::env(SIGNOFF_VDD)
foreach {name value} [list SIGNOFF_TEMP $hold_temp SIGNOFF_VDD $hold_vdd] {
    if {[coilspan::number $value] eq ""} {
        abort "$name is not a finite number: \"$value\""
    }
}
set sample none
if {[info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne ""} {
    set sample $::env(SIGNOFF_SEED)
}
say "$product at corner $corner, seed $sample: pick at $pick_temp C and $pick_vdd V, hold at $hold_temp C and $hold_vdd V"

# Clear the outputs of an earlier run
file delete -force {*}[glob -nocomplain -directory $folder sp_*.txt reference_*.txt]

# Write the session
# The corner's header sets its process, passives and HBT, and the control lines move temperature
# and supply. Every code runs at both conditions in one session, since a second ngspice process is
# not promised the same mismatch draw, and the Tcl trim procedure then picks from the first set.
# Switch codes with alter and never reset, which would draw new mismatch.
set lines [list \
    "coil-span $product trim held from $pick_temp C and $pick_vdd V" \
    ".include $::env(SIGNOFF_HEADER)" \
    ".include $::env(SIGNOFF_NETLIST)" \
    ".include [file join $root spice [dict get $circuit top]]" \
    ".include [file join $root benches [dict get $circuit fixture]]" \
    {*}[dict get $circuit ports]]
set nodesets [dict get $circuit nodesets]
if {[llength $nodesets]} {
    lappend lines ".nodeset [join [lmap node $nodesets {format "v(%s)=0" $node}]]"
}

# Give every node 1 Tohm to ground
# One mismatch sample of lna at 85 C and 1.14 V failed its operating point at one code, through
# gmin and source stepping, without it. The shunt moves a band average by under 1e-4 dB.
lappend lines \
    ".control" \
    "set num_threads=1" \
    "set wr_singlescale" \
    "set wr_vecnames" \
    "option rshunt=1e12"
foreach {condition temp vdd} [list pick $pick_temp $pick_vdd hold $hold_temp $hold_vdd] {
    lappend lines \
        "echo \"$condition starts\"" \
        "option temp=$temp" \
        "alter vsup dc = $vdd" \
        "set high = $vdd" \
        "op" \
        "let reference = @bref1\[i\]" \
        "wrdata reference_$condition.txt reference" \
        "destroy all"
    set step 0
    foreach code $sequence {
        lappend lines {*}[coilspan::bench::code_lines $code] \
            "sp $band_sweep" \
            "wrdata sp_${condition}_$step.txt [dict get $circuit vectors]" \
            "destroy all"
        incr step
    }
}
lappend lines "echo \"hold done\"" ".endc" ".end"
set deck [file join $folder hold_run.sp]
coilspan::bench::write_file $deck $lines

# Run one session
say "running ngspice on $deck"
if {[catch {coilspan::spice::run $deck $folder 600} log]} {
    abort "ngspice: $log"
}
coilspan::bench::require_settled $log

# Check that each condition ran at its own temperature
# The fixture's iref1 source follows absolute temperature, so its ratio between the conditions shows
# that the temperature moved. The log cannot show it reliably, since the models' warnings break its lines.
set currents {}
foreach condition {pick hold} {
    if {[catch {
        set table [coilspan::spice::read_table [file join $folder reference_$condition.txt] {reference}]
        set values [dict get $table reference]
        if {[llength $values] != 1 || [coilspan::number [lindex $values 0]] eq "" || [lindex $values 0] <= 0} {
            error "expected one positive current, read \"$values\""
        }
    } message]} {
        abort "reference current at $condition: $message"
    }
    lappend currents [lindex $values 0]
}
set ratio [expr {[lindex $currents 1] / [lindex $currents 0]}]
set expected [expr {($hold_temp + 273.15) / ($pick_temp + 273.15)}]
if {abs($ratio / $expected - 1.0) > 1e-6} {
    abort [format "the PTAT reference changed by a ratio of %.6f between the conditions, not %.6f, so the temperature did not move" \
        $ratio $expected]
}

# Read every code at both conditions
set averages [dict create pick {} hold {}]
foreach {condition temp vdd} [list pick $pick_temp $pick_vdd hold $hold_temp $hold_vdd] {
    set step 0
    foreach code $sequence {
        if {[catch {step_average $product $folder ${condition}_$step} average]} {
            abort "code $code (step $step) at $condition: $average"
        }
        if {$step == 0} {
            set first $average
        } else {
            dict set averages $condition $code $average
        }
        say [format "code %2d at %s C, %s V: band average %.3f dB" $code $temp $vdd $average]
        incr step
    }
    set drift [expr {abs($first - [dict get $averages $condition 8])}]
    if {$drift > 1e-6} {
        abort [format "code 8 moved by %.3g dB between the first and the last step at %s, so the mismatch draw changed" \
            $drift $condition]
    }
}

# Pick the code as at production test, then hold it
set target [dict get $circuit target]
set code [coilspan::bench::pick_code [dict get $averages pick] $target]
set picked [dict get $averages pick $code]
set held [dict get $averages hold $code]
say [format "code %d held at %s C and %s V: band average %.3f dB, %.3f dB from the constant %.2f dB" \
    $code $hold_temp $hold_vdd $held [expr {$held - $target}] $target]

# Print the figures
figure code $code
figure pick_average_db $picked
figure pick_error_db [expr {abs($picked - $target)}]
figure held_average_db $held
figure held_offset_db [expr {$held - $target}]
figure held_error_db [expr {abs($held - $target)}]
figure code8_drift_db [expr {[dict get $averages hold 8] - [dict get $averages pick 8]}]
figure cpu_s [coilspan::bench::cpu_seconds]
say "done"
