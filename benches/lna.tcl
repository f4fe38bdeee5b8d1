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

proc say {text} {
    puts stderr "lna: $text"
}

proc figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

proc abort {text} {
    say "FAILED: $text"
    exit 1
}

# Read the environment
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        abort "$name is not set"
    }
}
set folder $::env(SIGNOFF_DIR)
set corner $::env(SIGNOFF_CORNER)
set sample none
if {[info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne ""} {
    set sample $::env(SIGNOFF_SEED)
}
say "corner $corner, seed $sample, codes $sequence"

# Write the deck
# Switch codes with alter on the trim drivers and never reset, which would draw new mismatch.
set deck [file join $folder lna_run.sp]
set out [open $deck w]
puts $out "coil-span trim search and band figures"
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
set step 0
foreach code $sequence {
    foreach bit {3 2 1 0} {
        set level [expr {($code >> $bit) & 1}]
        puts $out "let level = $level*\$high"
        puts $out "alter vtrim$bit dc = \$&level"
    }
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
    }

    # Write the curves for the datasheet
    set curves [open [file join $folder curves_code$code.txt] w]
    puts $curves "frequency s11 s21 s22 nf"
    foreach f $freqs a [dict get $sp s11] b [dict get $sp s21] c [dict get $sp s22] n $nf {
        puts $curves "$f $a $b $c $n"
    }
    close $curves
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
if {[catch {coilspan::trim::pick $averages $target} chosen options]} {
    set reason [dict get $options -errorcode]
    if {[lrange $reason 0 2] ne {COILSPAN TRIM NOREACH}} {
        abort "trim: $chosen"
    }
    say "trim: $chosen"
    set chosen [lindex $reason 3]
    say "figures follow at the nearest code, $chosen"
}

# Print the figures at the chosen code
set row [dict get $results $chosen]
figure code $chosen
figure s21_min_db [dict get $row s21_min]
figure s21_ripple_db [dict get $row ripple]
figure s11_max_db [dict get $row s11_max]
figure s22_max_db [dict get $row s22_max]
figure nf_max_db [dict get $row nf_max]
figure trim_error_db [expr {abs([dict get $row average] - $target)}]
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

# Print the CPU time, ngspice included
set stat [split [string trim [lindex [split [read [set channel [open /proc/self/stat]]] ")"] end]] " "]
close $channel
set ticks [expr {[lindex $stat 11] + [lindex $stat 12] + [lindex $stat 13] + [lindex $stat 14]}]
figure cpu_s [expr {$ticks / 100.0}]
say "done"
