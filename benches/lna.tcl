# LNA trim and band figures

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root tcl]
package require coilspan 0.1

# Codes in simulation order
# Code 8 runs first and last, so that a changed mismatch draw between codes shows as a failure.
set sequence {8 0 1 2 3 4 5 6 7 9 10 11 12 13 14 15 8}
set points 61
set fstart 3.1e9
set fstop 10.6e9

# Wide sweep of the Touchstone file
set wide_per_decade 40
set wide_start 0.1e9
set wide_stop 40e9

# Largest change of S in dB between the trim session and the Touchstone session
set repeat_limit_db 1e-3

set coilspan::bench::name lna
namespace import ::coilspan::bench::*

# Write the head of a deck, from its title to the supply level in high
proc deck_head {out title} {
    global root
    puts $out $title
    puts $out ".include $::env(SIGNOFF_HEADER)"
    puts $out ".include $::env(SIGNOFF_NETLIST)"
    puts $out ".include [file join $root spice lna.spice]"
    puts $out ".include [file join $root benches fixture.spice]"
    puts $out "V1 rfin 0 dc 0 ac 1 portnum 1 z0 50"
    puts $out "V2 rfout 0 dc 0 portnum 2 z0 50"
    puts $out ".control"
    puts $out "set num_threads=1"
    puts $out "set wr_singlescale"
    puts $out "set wr_vecnames"
    puts $out "op"
    puts $out "let high = v(sup)"
    puts $out {set high = "$&high"}
}

# Write the alter lines that set the trim drivers to one code
proc set_code {out code} {
    puts $out [join [coilspan::bench::code_lines $code] \n]
}

# Magnitude of a complex S-parameter in dB
proc magnitude_db {re im} {
    set magnitude [expr {hypot($re, $im)}]
    if {$magnitude <= 0} {
        abort "touchstone: an S-parameter is exactly 0, so it has no dB value"
    }
    expr {20.0 * log10($magnitude)}
}

# Read the environment
coilspan::bench::require {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER}
set folder $::env(SIGNOFF_DIR)
set corner $::env(SIGNOFF_CORNER)
set sample none
if {[info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne ""} {
    set sample $::env(SIGNOFF_SEED)
}
say "corner $corner, seed $sample, codes $sequence"

# Clear the outputs of an earlier run
set touchstone [file join $folder lna_$corner.s2p]
set figures_file [file join $folder lna_${corner}_figures.txt]
file delete -force $touchstone $figures_file

# Write the deck
# Switch codes with alter on the trim drivers and never reset, which would draw new mismatch.
set deck [file join $folder lna_run.sp]
set out [open $deck w]
deck_head $out "coil-span trim search and band figures"
set step 0
foreach code $sequence {
    set_code $out $code
    puts $out "sp lin $points $fstart $fstop"
    puts $out "let s11 = db(S_1_1)"
    puts $out "let s21 = db(S_2_1)"
    puts $out "let s22 = db(S_2_2)"
    puts $out "wrdata sp_$step.txt s11 s21 s22"
    puts $out "noise v(rfout) V1 lin $points $fstart $fstop"
    puts $out "setplot previous"
    puts $out "wrdata noise_$step.txt inoise_spectrum"
    puts $out "echo \"step $step code $code done\""
    incr step
}
puts $out ".endc"
puts $out ".end"
close $out

# Run one session
say "running ngspice on $deck"
if {[catch {coilspan::spice::run $deck $folder 900} log]} {
    abort "ngspice: $log"
}

# Read every step
set step 0
set results [dict create]
set curves [dict create]
foreach code $sequence {
    if {[catch {
        set sp [coilspan::spice::read_table [file join $folder sp_$step.txt] {frequency s11 s21 s22}]
        set nz [coilspan::spice::read_table [file join $folder noise_$step.txt] {frequency inoise_spectrum}]
        set freqs [dict get $sp frequency]
        set average [coilspan::measure::band_average $freqs [dict get $sp s21]]
        set nf {}
        foreach density [dict get $nz inoise_spectrum] {
            lappend nf [coilspan::measure::noise_figure_db $density]
        }
        set row [dict create \
            average $average \
            s21_min [dict get [coilspan::measure::worst_min [dict get $sp s21]] value] \
            ripple [coilspan::measure::ripple [dict get $sp s21]] \
            s11_max [dict get [coilspan::measure::worst_max [dict get $sp s11]] value] \
            s22_max [dict get [coilspan::measure::worst_max [dict get $sp s22]] value] \
            nf_max [dict get [coilspan::measure::worst_max $nf] value]]
    } message]} {
        abort "code $code (step $step): $message"
    }
    if {$step == 0} {
        set first $row
    } else {
        dict set results $code $row
        dict set curves $code $sp
    }

    # Write the curves for the datasheet
    set table [open [file join $folder curves_code$code.txt] w]
    puts $table "frequency s11 s21 s22 nf"
    foreach f $freqs a [dict get $sp s11] b [dict get $sp s21] c [dict get $sp s22] n $nf {
        puts $table "$f $a $b $c $n"
    }
    close $table
    say [format "code %2d: band average %.3f dB, S21 min %.2f dB, S11 %.2f dB, NF %.2f dB" \
        $code $average [dict get $row s21_min] [dict get $row s11_max] [dict get $row nf_max]]
    incr step
}

# Check that code 8 repeats
set drift [expr {abs([dict get $first average] - [dict get $results 8 average])}]
if {$drift > 1e-6} {
    abort [format "code 8 moved by %.3g dB between the first and the last step, so the mismatch draw changed" $drift]
}

# Pick the code
set target $coilspan::trim::target_db
set averages [dict create]
set table [open [file join $folder averages.txt] w]
puts $table "code average"
dict for {code row} $results {
    dict set averages $code [dict get $row average]
    puts $table "$code [dict get $row average]"
}
close $table
if {[catch {coilspan::trim::nearest $averages $target} choice]} {
    abort "trim: $choice"
}
lassign $choice chosen miss
set pick_note "picked by coilspan::trim::pick"
if {$miss ne ""} {
    say "trim: $miss"
    say "figures follow at the nearest code, $chosen"
    set pick_note "the nearest code, since no code came within the trim window"
}

# Print the figures at the chosen code
set row [dict get $results $chosen]
set chosen_figures [dict create \
    code $chosen \
    s21_min_db [dict get $row s21_min] \
    s21_ripple_db [dict get $row ripple] \
    s11_max_db [dict get $row s11_max] \
    s22_max_db [dict get $row s22_max] \
    nf_max_db [dict get $row nf_max] \
    trim_error_db [expr {abs([dict get $row average] - $target)}]]
dict for {name value} $chosen_figures {
    figure $name $value
}
figure gain_offset_db [expr {[dict get $results 8 average] - $target}]

# Print the reach
foreach code {0 8 15} {
    figure average_code${code}_db [dict get $results $code average]
    figure ripple_code${code}_db [dict get $results $code ripple]
    figure s11_code${code}_db [dict get $results $code s11_max]
}
figure reach_down_db [expr {[dict get $results 8 average] - [dict get $results 0 average]}]
figure reach_up_db [expr {[dict get $results 15 average] - [dict get $results 8 average]}]

# Print the offset from the trim constant
if {$corner eq "tt"} {
    figure target_offset_db [expr {[dict get $results 8 average] - $target}]
}

# Name the netlist from its leading comments
if {[catch {coilspan::bench::netlist_notes $::env(SIGNOFF_NETLIST)} notes]} {
    abort "netlist: $notes"
}
set source "the schematic of lna_core"
if {[string match -nocase *extracted* [join $notes]]} {
    set source "the extracted core"
}

# Write the Touchstone deck
# Run it in a folder of its own, since the runner replaces the ngspice.log of its folder.
set sweep_folder [file join $folder touchstone]
file mkdir $sweep_folder
set deck [file join $sweep_folder lna_touchstone.sp]
set sweeps [list \
    wide "dec $wide_per_decade $wide_start $wide_stop" \
    band "lin $points $fstart $fstop" \
    end "lin 1 $wide_stop $wide_stop"]
set out [open $deck w]
deck_head $out "coil-span two-port at the trimmed code"
set_code $out $chosen
dict for {name sweep} $sweeps {
    puts $out "sp $sweep"
    puts $out "wrdata sp_$name.txt S_1_1 S_2_1 S_1_2 S_2_2"
}
puts $out "echo \"touchstone sweeps at code $chosen done\""
puts $out ".endc"
puts $out ".end"
close $out

# Run one session at the chosen code
say "running ngspice on $deck"
if {[catch {coilspan::spice::run $deck $sweep_folder 300} log]} {
    abort "ngspice: $log"
}

# Read the sweeps, the band first so that it wins a shared frequency
set columns {frequency}
foreach name {S_1_1 S_2_1 S_1_2 S_2_2} {
    lappend columns real($name) imag($name)
}
set points_read {}
foreach name {band wide end} {
    if {[catch {
        set table [coilspan::spice::read_table [file join $sweep_folder sp_$name.txt] $columns]
    } message]} {
        abort "touchstone $name sweep: $message"
    }
    set count [llength [dict get $table frequency]]
    for {set i 0} {$i < $count} {incr i} {
        set point {}
        foreach column $columns {
            lappend point [lindex [dict get $table $column] $i]
        }
        lappend points_read $point
    }
    dict set sweep_tables $name $table
}

# Merge them in rising frequency, one point for each frequency
set merged {}
foreach point [lsort -real -index 0 $points_read] {
    set f [lindex $point 0]
    if {[llength $merged] && $f - [lindex $merged end 0] <= 1e-9 * $f} {
        continue
    }
    lappend merged $point
}
set first_f [lindex $merged 0 0]
set last_f [lindex $merged end 0]
if {abs($first_f - $wide_start) > 1e-9 * $wide_start || abs($last_f - $wide_stop) > 1e-9 * $wide_stop} {
    abort "touchstone: the sweeps run from $first_f to $last_f Hz, not $wide_start to $wide_stop Hz"
}

# Check the band against the trim session
# Both sessions draw the same mismatch from one seed, so their S-parameters at one code agree to rounding.
set band [dict get $sweep_tables band]
set trim_sp [dict get $curves $chosen]
set count [llength [dict get $band frequency]]
if {$count != [llength [dict get $trim_sp frequency]]} {
    abort "touchstone: the band sweep has $count points, the trim session [llength [dict get $trim_sp frequency]]"
}
set worst 0.0
set worst_at {}
foreach \
    f [dict get $band frequency] f_trim [dict get $trim_sp frequency] \
    r11 [dict get $band real(S_1_1)] i11 [dict get $band imag(S_1_1)] \
    r21 [dict get $band real(S_2_1)] i21 [dict get $band imag(S_2_1)] \
    r22 [dict get $band real(S_2_2)] i22 [dict get $band imag(S_2_2)] \
    s11 [dict get $trim_sp s11] s21 [dict get $trim_sp s21] s22 [dict get $trim_sp s22] {
    if {abs($f - $f_trim) > 1e-9 * $f} {
        abort "touchstone: band point $f Hz stands against $f_trim Hz in the trim session"
    }
    foreach name {S11 S21 S22} value [list \
        [magnitude_db $r11 $i11] [magnitude_db $r21 $i21] [magnitude_db $r22 $i22]] trim [list $s11 $s21 $s22] {
        set change [expr {abs($value - $trim)}]
        if {$change > $worst} {
            set worst $change
            set worst_at "$name at [format %.6g [expr {$f / 1e9}]] GHz"
        }
    }
}
say [format "touchstone: band points within %.3g dB of the trim session at code %d%s" \
    $worst $chosen [expr {$worst_at eq "" ? "" : ", largest $worst_at"}]]
if {$worst > $repeat_limit_db} {
    abort [format "touchstone session differs from the trim session at code %d by %.3g dB (%s), so the two did not simulate one circuit" \
        $chosen $worst $worst_at]
}

# Write the Touchstone file
set seed_note [expr {$sample eq "none" ? "no mismatch seed" : "mismatch seed $sample"}]
set lines [list \
    "! coil-span LNA two-port at trim code $chosen, corner $corner, $seed_note" \
    "! Written by the lna bench (benches/lna.tcl) from ngspice .sp on $source" \
    "! with its six coils and lead inductances, in a session of its own after the trim search." \
    "! The code is $pick_note." \
    "! [format {%g to %g GHz, %d points a decade, with the %d band points from %g to %g GHz, %d points} \
        [expr {$wide_start / 1e9}] [expr {$wide_stop / 1e9}] $wide_per_decade $points \
        [expr {$fstart / 1e9}] [expr {$fstop / 1e9}] [llength $merged]]" \
    "! netlist: [join $notes {; }]" \
    "! corner $corner" \
    "! code $chosen" \
    "! seed $sample" \
    "# GHz S RI R 50"]
foreach point $merged {
    set fields [list [format %.12g [expr {[lindex $point 0] / 1e9}]]]
    foreach value [lrange $point 1 end] {
        lappend fields [format %.10e $value]
    }
    lappend lines [join $fields " "]
}
if {[catch {coilspan::bench::write_file $touchstone $lines} message]} {
    abort "touchstone: $message"
}
say "wrote $touchstone, [llength $merged] points"

# Write the figures at the chosen code beside it
set lines [list \
    "# lna bench figures at the trimmed code, from the run that wrote lna_$corner.s2p" \
    "corner = $corner" \
    "seed = $sample"]
dict for {name value} $chosen_figures {
    lappend lines [figure_line $name $value]
}
lappend lines [figure_line average_db [dict get $row average]]
if {[catch {coilspan::bench::write_file $figures_file $lines} message]} {
    abort "figures: $message"
}
say "wrote $figures_file"

# Print the CPU time, ngspice included
figure cpu_s [coilspan::bench::cpu_seconds]
say "done"
