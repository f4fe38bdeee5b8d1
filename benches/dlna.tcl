# Differential LNA trim, band, low-gain and group-delay figures

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root tcl]
package require coilspan 0.1

# Codes in simulation order
# Code 8 runs first and last, so that a changed mismatch draw between codes shows as a failure.
set sequence {8 0 1 2 3 4 5 6 7 9 10 11 12 13 14 15 8}
set points 61
set fstart 3.1e9
set fstop 10.6e9

# Wide sweep of the Touchstone files
set wide_per_decade 40
set wide_start 0.1e9
set wide_stop 40e9

# Centres of the IEEE 802.15.4z HRP channels inside 3.1 to 10.6 GHz, by channel number
set channels $coilspan::mixed::channels

# Group-delay sweep from two steps below channel 1 to two steps above channel 14
# Every centre is a multiple of 499.2 MHz, so a step of 499.2 / 32 MHz puts each one on the sweep,
# and the delay there is the centred difference over one step either side. The two steps beyond
# the end centres keep them inside the sweep at twice the step too.
set delay_start 3463.2e6
set delay_stop 10015.2e6
set delay_points 421

# Largest change of the delay from the step to twice the step, in ps
set delay_step_limit_ps 0.5

# Largest change of Sdd21, Sdd11 and Sdd22 in dB between the trim session and the Touchstone session
set repeat_limit_db 1e-3

# Differential source resistance for the noise figure, in ohm
set source_ohm 100.0

# Largest idle current of a stage in low gain, in A
set idle_limit_a 1e-6

# Idle window in low gain, in s
set idle_stop_s 100e-9
set idle_from_s 50e-9

# Stage currents, by the coil that feeds each collector
set stages {q1p l.xdlna.xld1p.l1 q1n l.xdlna.xld1n.l1 q2p l.xdlna.xld2p.l1 q2n l.xdlna.xld2n.l1}

# Nodes that start from 0 V
# ngspice has no nodeset command in its control language, so the nodesets stand in the netlist and
# serve every operating point. In high gain they are released after the first solution and moved the
# figures by parts in 1e9.
set clamped_nodes {xdlna.xcore.b1p xdlna.xcore.b1n xdlna.xcore.b2p xdlna.xcore.b2n iref1 iref2}

# Every S vector of the four-port
set vectors $coilspan::mixed::vectors

set coilspan::bench::name dlna
namespace import ::coilspan::bench::*

# Control lines of one high-gain or low-gain step
proc step_lines {name} {
    global points fstart fstop vectors
    list \
        "sp lin $points $fstart $fstop" \
        "wrdata sp_$name.txt $vectors" \
        "noise v(rfoutp, rfoutn) vbalun lin $points $fstart $fstop" \
        "setplot previous" \
        "wrdata noise_$name.txt inoise_spectrum" \
        "echo \"step $name done\""
}

# Figures of one step from its four-port and noise files
#
# Mode conversion is Scd21 over Sdd21 in dB, the worst in the band. A
# symmetric circuit without mismatch gives an Scd21 at rounding level, so
# its magnitude is floored at 1e-15 of Sdd21 (-300 dB) rather than failing.
proc step_figures {folder name} {
    global source_ohm
    set fourport [coilspan::mixed::read_fourport [file join $folder sp_$name.txt]]
    set mixed [coilspan::mixed::convert $fourport]
    set noise [coilspan::spice::read_table [file join $folder noise_$name.txt] {frequency inoise_spectrum}]
    set freqs [dict get $mixed frequency]
    if {[llength [dict get $noise frequency]] != [llength $freqs]} {
        coilspan::fail [list BENCH NOISE $name] "step $name: the noise sweep has [llength [dict get $noise frequency]] points, the .sp [llength $freqs]"
    }

    # Convert to dB
    foreach key {dd11 dd12 dd21 dd22} {
        set $key [coilspan::mixed::db [dict get $mixed $key]]
    }
    set conversion {}
    foreach forward [dict get $mixed dd21] converted [dict get $mixed cd21] {
        set ratio [expr {[coilspan::mixed::magnitude $converted] / [coilspan::mixed::magnitude $forward]}]
        lappend conversion [expr {20.0 * log10(max($ratio, 1e-15))}]
    }
    set nf {}
    foreach density [dict get $noise inoise_spectrum] {
        lappend nf [coilspan::measure::noise_figure_db $density $source_ohm]
    }

    dict create \
        frequency $freqs \
        sdd21 $dd21 \
        average [coilspan::measure::band_average $freqs $dd21] \
        sdd21_min [dict get [coilspan::measure::worst_min $dd21] value] \
        ripple [coilspan::measure::ripple $dd21] \
        sdd11_max [dict get [coilspan::measure::worst_max $dd11] value] \
        sdd22_max [dict get [coilspan::measure::worst_max $dd22] value] \
        sdd12_max [dict get [coilspan::measure::worst_max $dd12] value] \
        conversion_max [dict get [coilspan::measure::worst_max $conversion] value] \
        nf_max [dict get [coilspan::measure::worst_max $nf] value] \
        nf $nf \
        sdd11 $dd11 \
        sdd22 $dd22
}

# Control lines of one mode's Touchstone and group-delay sweeps
proc sweep_lines {mode} {
    global wide_per_decade wide_start wide_stop points fstart fstop delay_points delay_start delay_stop vectors
    set lines {}
    foreach {name sweep} [list \
        wide "dec $wide_per_decade $wide_start $wide_stop" \
        band "lin $points $fstart $fstop" \
        end "lin 1 $wide_stop $wide_stop" \
        delay "lin $delay_points $delay_start $delay_stop"] {
        lappend lines "sp $sweep" "wrdata ${mode}_$name.txt $vectors"
    }
    lappend lines "echo \"$mode sweeps done\""
}

# Merge four-ports in rising frequency, the first given winning a shared frequency
proc merge_fourports {fourports} {
    set points {}
    foreach fourport $fourports {
        set index 0
        foreach f [dict get $fourport frequency] {
            set point [list $f]
            foreach i {1 2 3 4} {
                foreach j {1 2 3 4} {
                    lappend point [lindex [dict get $fourport $i$j] $index]
                }
            }
            lappend points $point
            incr index
        }
    }
    set merged [dict create frequency {}]
    set last ""
    foreach point [lsort -real -index 0 $points] {
        set f [lindex $point 0]
        if {$last ne "" && $f - $last <= 1e-9 * $f} {
            continue
        }
        set last $f
        dict lappend merged frequency $f
        set column 1
        foreach i {1 2 3 4} {
            foreach j {1 2 3 4} {
                dict lappend merged $i$j [lindex $point $column]
                incr column
            }
        }
    }
    return $merged
}

# Largest change in dB of Sdd21, Sdd11 and Sdd22 between a band sweep and a trim-session step
proc repeat_db {fourport row} {
    set mixed [coilspan::mixed::convert $fourport]
    if {[llength [dict get $mixed frequency]] != [llength [dict get $row frequency]]} {
        error "the band sweep has [llength [dict get $mixed frequency]] points, the trim session [llength [dict get $row frequency]]"
    }
    foreach f [dict get $mixed frequency] f_trim [dict get $row frequency] {
        if {abs($f - $f_trim) > 1e-9 * $f} {
            error "band point $f Hz stands against $f_trim Hz in the trim session"
        }
    }
    set worst 0.0
    foreach {key name} {dd21 sdd21 dd11 sdd11 dd22 sdd22} {
        foreach value [coilspan::mixed::db [dict get $mixed $key]] trim [dict get $row $name] {
            set worst [expr {max($worst, abs($value - $trim))}]
        }
    }
    return $worst
}

# Group delay of Sdd21 at each channel centre, in ps, over the sweep and over every other point
proc channel_delays {fourport} {
    global channels
    set mixed [coilspan::mixed::convert $fourport]
    set freqs [dict get $mixed frequency]
    set values [dict get $mixed dd21]
    set centres [dict values $channels]
    set fine [coilspan::mixed::group_delay $freqs $values $centres]
    set coarse [coilspan::mixed::group_delay [lmap {f -} $freqs {set f}] [lmap {v -} $values {set v}] $centres]
    set delays [dict create]
    set change 0.0
    foreach channel [dict keys $channels] a $fine b $coarse {
        dict set delays $channel [expr {1e12 * $a}]
        set change [expr {max($change, 1e12 * abs($a - $b))}]
    }
    list $delays $change
}

# Read the environment
coilspan::bench::require {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER}
set folder $::env(SIGNOFF_DIR)
set corner $::env(SIGNOFF_CORNER)
set sample none
if {[info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne ""} {
    set sample $::env(SIGNOFF_SEED)
}
say "corner $corner, seed $sample, codes $sequence, then low gain"

# Clear the outputs of an earlier run
set modes {high low}
set outputs {}
foreach mode $modes {
    lappend outputs [file join $folder dlna_${mode}_$corner.s4p] [file join $folder dlna_${mode}_${corner}_figures.txt]
}
file delete -force {*}$outputs [file join $folder touchstone] \
    {*}[glob -nocomplain -directory $folder sp_*.txt noise_*.txt idle.txt]

# Write the deck
# Switch codes and modes with alter and never reset, which would draw new mismatch.
set lines [list \
    "coil-span differential trim search, band and low-gain figures" \
    ".include $::env(SIGNOFF_HEADER)" \
    ".include $::env(SIGNOFF_NETLIST)" \
    ".include [file join $root spice dlna.spice]" \
    ".include [file join $root benches dlna_fixture.spice]" \
    "V1 rfinp xp dc 0 portnum 1 z0 50" \
    "V2 rfinn xn dc 0 portnum 2 z0 50" \
    "V3 rfoutp 0 dc 0 portnum 3 z0 50" \
    "V4 rfoutn 0 dc 0 portnum 4 z0 50" \
    ".nodeset [join [lmap node $clamped_nodes {format "v(%s)=0" $node}]]" \
    ".control" \
    "set num_threads=1" \
    "set wr_singlescale" \
    "set wr_vecnames" \
    "op" \
    "let high = v(sup)" \
    {set high = "$&high"}]
set head $lines
set step 0
foreach code $sequence {
    lappend lines {*}[coilspan::bench::code_lines $code] {*}[step_lines $step]
    incr step
}

# Switch to low gain with the high-gain vectors gone
# A low-gain analysis that fails then leaves no vector behind for wrdata, and the run fails.
lappend lines \
    "destroy all" \
    "alter vlowgain dc = \$high" \
    {*}[step_lines low]

# Take the idle currents from a short transient, since a failed operating point would pass silently
set currents [lmap {stage coil} $stages {format "i(%s)" $coil}]
lappend lines \
    "save $currents" \
    "tran 0.1n $idle_stop_s" \
    "wrdata idle.txt $currents" \
    "echo \"idle currents done\"" \
    ".endc" \
    ".end"
set deck [file join $folder dlna_run.sp]
coilspan::bench::write_file $deck $lines

# Run one session
say "running ngspice on $deck"
if {[catch {coilspan::spice::run $deck $folder 900} log]} {
    abort "ngspice: $log"
}

# Refuse an operating point that fell back to a transient one
coilspan::bench::require_settled $log

# Read every high-gain step
set step 0
set results [dict create]
foreach code $sequence {
    if {[catch {step_figures $folder $step} row]} {
        abort "code $code (step $step): $row"
    }
    if {$step == 0} {
        set first $row
    } else {
        dict set results $code $row
    }
    say [format "code %2d: band average %.3f dB, Sdd21 min %.2f dB, Sdd11 %.2f dB, Sdd22 %.2f dB, NF %.2f dB" \
        $code [dict get $row average] [dict get $row sdd21_min] [dict get $row sdd11_max] \
        [dict get $row sdd22_max] [dict get $row nf_max]]
    incr step
}

# Check that code 8 repeats
set drift [expr {abs([dict get $first average] - [dict get $results 8 average])}]
if {$drift > 1e-6} {
    abort [format "code 8 moved by %.3g dB between the first and the last step, so the mismatch draw changed" $drift]
}

# Pick the code
set target $coilspan::trim::differential_target_db
set averages [dict create]
dict for {code row} $results {
    dict set averages $code [dict get $row average]
}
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

# Read low gain
if {[catch {step_figures $folder low} low]} {
    abort "low gain: $low"
}
say [format "low gain: band average %.3f dB, Sdd21 min %.2f dB, Sdd11 %.2f dB, Sdd22 %.2f dB, NF %.2f dB" \
    [dict get $low average] [dict get $low sdd21_min] [dict get $low sdd11_max] \
    [dict get $low sdd22_max] [dict get $low nf_max]]

# Read the idle currents over the end of the transient
if {[catch {
    set idle [coilspan::spice::read_table [file join $folder idle.txt] [concat time $currents]]
    set idle_figures {}
    foreach {stage coil} $stages current $currents {
        lassign [coilspan::measure::cut [dict get $idle time] [dict get $idle $current] $idle_from_s $idle_stop_s] \
            - window
        set largest [dict get [coilspan::measure::worst_max [lmap value $window {expr {abs($value)}}]] value]
        dict set idle_figures $stage $largest
    }
} message]} {
    abort "idle currents: $message"
}

# Print the figures at the chosen code
set row [dict get $results $chosen]
set chosen_figures [dict create \
    code $chosen \
    sdd21_min_db [dict get $row sdd21_min] \
    sdd21_ripple_db [dict get $row ripple] \
    sdd11_max_db [dict get $row sdd11_max] \
    sdd22_max_db [dict get $row sdd22_max] \
    sdd12_max_db [dict get $row sdd12_max] \
    nf_max_db [dict get $row nf_max] \
    mode_conversion_db [dict get $row conversion_max] \
    trim_error_db [expr {abs([dict get $row average] - $target)}]]
dict for {name value} $chosen_figures {
    figure $name $value
}
figure gain_offset_db [expr {[dict get $results 8 average] - $target}]

# Print the reach and the code-8 figures that the bypass's cost is read from
foreach code {0 8 15} {
    figure average_code${code}_db [dict get $results $code average]
    figure sdd11_code${code}_db [dict get $results $code sdd11_max]
}
figure nf_max_code8_db [dict get $results 8 nf_max]
figure reach_down_db [expr {[dict get $results 8 average] - [dict get $results 0 average]}]
figure reach_up_db [expr {[dict get $results 15 average] - [dict get $results 8 average]}]
if {$corner eq "tt"} {
    figure target_offset_db [expr {[dict get $results 8 average] - $target}]
}

# Print low gain
figure low_average_db [dict get $low average]
figure low_sdd21_min_db [dict get $low sdd21_min]
figure low_sdd21_ripple_db [dict get $low ripple]
figure low_sdd11_max_db [dict get $low sdd11_max]
figure low_sdd22_max_db [dict get $low sdd22_max]
figure low_nf_max_db [dict get $low nf_max]
figure gain_step_db [expr {[dict get $row average] - [dict get $low average]}]
dict for {stage current} $idle_figures {
    figure low_${stage}_idle_ua [expr {1e6 * $current}]
}

# Fail on a stage left on in low gain
dict for {stage current} $idle_figures {
    if {$current > $idle_limit_a} {
        abort [format "%s carries %.3g uA in low gain, above the %.3g uA that an off stage may leak" \
            $stage [expr {1e6 * $current}] [expr {1e6 * $idle_limit_a}]]
    }
}

# Leave the Touchstone session to the run without mismatch
# No row reads a sample's four-ports or group delays, and the session would add about 14 s of CPU
# to each of the 40 samples.
if {$sample ne "none"} {
    say "mismatch seed $sample: no Touchstone session"
    figure cpu_s [coilspan::bench::cpu_seconds]
    say "done"
    exit 0
}

# Name the netlist from its leading comments
if {[catch {coilspan::bench::netlist_notes $::env(SIGNOFF_NETLIST)} notes]} {
    abort "netlist: $notes"
}
set source "the schematic of dlna_core"
if {[string match -nocase *extracted* [join $notes]]} {
    set source "the extracted core"
}

# Write the Touchstone deck, high gain at the chosen code and then low gain
# It repeats the trim session's head, so that both sessions simulate one circuit and draw one
# mismatch from one seed. Run it in a folder of its own, since the runner replaces the ngspice.log
# of its folder.
set sweep_folder [file join $folder touchstone]
file mkdir $sweep_folder

# Take the bench folder's start-up file along, since ngspice reads .spiceinit from the folder it runs in
if {[file exists [file join $folder .spiceinit]]} {
    file copy -force [file join $folder .spiceinit] $sweep_folder
}
set lines [list "coil-span differential four-ports in both modes at trim code $chosen" \
    {*}[lrange $head 1 end] \
    {*}[coilspan::bench::code_lines $chosen] \
    {*}[sweep_lines high] \
    "destroy all" \
    "alter vlowgain dc = \$high" \
    {*}[sweep_lines low] \
    ".endc" \
    ".end"]
set sweep_deck [file join $sweep_folder dlna_touchstone.sp]
coilspan::bench::write_file $sweep_deck $lines

# Run one session at the chosen code
say "running ngspice on $sweep_deck"
if {[catch {coilspan::spice::run $sweep_deck $sweep_folder 900} sweep_log]} {
    abort "ngspice: $sweep_log"
}
coilspan::bench::require_settled $sweep_log

# Read each mode's sweeps and check its band against the trim session
# Both sessions draw the same mismatch from one seed, so their S-parameters agree to rounding.
set trim_rows [dict create high [dict get $results $chosen] low $low]
set mode_figures [dict create high $chosen_figures low [dict create \
    sdd21_min_db [dict get $low sdd21_min] \
    sdd21_ripple_db [dict get $low ripple] \
    sdd11_max_db [dict get $low sdd11_max] \
    sdd22_max_db [dict get $low sdd22_max] \
    sdd12_max_db [dict get $low sdd12_max] \
    nf_max_db [dict get $low nf_max]]]
set delay_change 0.0
foreach mode $modes {
    set tables {}
    foreach name {band delay wide end} {
        if {[catch {coilspan::mixed::read_fourport [file join $sweep_folder ${mode}_$name.txt]} table]} {
            abort "touchstone $mode $name sweep: $table"
        }
        dict set tables $name $table
    }
    if {[catch {repeat_db [dict get $tables band] [dict get $trim_rows $mode]} change]} {
        abort "touchstone $mode: $change"
    }
    say [format "touchstone %s: band within %.3g dB of the trim session" $mode $change]
    if {$change > $repeat_limit_db} {
        abort [format "the Touchstone session differs from the trim session in %s gain by %.3g dB, so the two did not simulate one circuit" \
            $mode $change]
    }
    set merged [merge_fourports [dict values $tables]]
    set first_f [lindex [dict get $merged frequency] 0]
    set last_f [lindex [dict get $merged frequency] end]
    if {abs($first_f - $wide_start) > 1e-9 * $wide_start || abs($last_f - $wide_stop) > 1e-9 * $wide_stop} {
        abort "touchstone $mode: the sweeps run from $first_f to $last_f Hz, not $wide_start to $wide_stop Hz"
    }

    # Take the group delay of Sdd21 at each channel centre
    if {[catch {channel_delays [dict get $tables delay]} delay_result]} {
        abort "group delay in $mode gain: $delay_result"
    }
    lassign $delay_result delays change
    set delay_change [expr {max($delay_change, $change)}]
    dict for {number delay} $delays {
        dict set mode_figures $mode gd_${mode}_ch${number}_ps $delay
        figure gd_${mode}_ch${number}_ps $delay
    }

    # Write the four-port
    set code_note [expr {$mode eq "high" ? "high gain at trim code $chosen" : "low gain, trim code $chosen"}]
    set lines [list \
        "! coil-span differential LNA four-port in $code_note, corner $corner, no mismatch seed" \
        "! Written by the dlna bench (benches/dlna.tcl) from ngspice .sp on $source with its coils," \
        "! leads, returns and bypass lines, in a session of its own after the trim search." \
        "! The code is $pick_note." \
        "! [format {%g to %g GHz, %d points a decade, with the %d band points from %g to %g GHz and the %d group-delay points from %g to %g GHz, %d points} \
            [expr {$wide_start / 1e9}] [expr {$wide_stop / 1e9}] $wide_per_decade $points \
            [expr {$fstart / 1e9}] [expr {$fstop / 1e9}] $delay_points \
            [expr {$delay_start / 1e9}] [expr {$delay_stop / 1e9}] [llength [dict get $merged frequency]]]" \
        "! Ports 1 to 4 are rfinp, rfinn, rfoutp and rfoutn, and each frequency takes four lines," \
        "! one row of the matrix a line." \
        "! netlist: [join $notes {; }]" \
        "# GHz S RI R 50"]
    set index 0
    foreach freq [dict get $merged frequency] {
        set lead [format %.12g [expr {$freq / 1e9}]]
        foreach i {1 2 3 4} {
            set fields [list $lead]
            foreach j {1 2 3 4} {
                lassign [lindex [dict get $merged $i$j] $index] re im
                lappend fields [format %.10e $re] [format %.10e $im]
            }
            lappend lines [join $fields " "]
            set lead [string repeat " " [string length $lead]]
        }
        incr index
    }
    set touchstone [file join $folder dlna_${mode}_$corner.s4p]
    if {[catch {coilspan::bench::write_file $touchstone $lines} message]} {
        abort "touchstone: $message"
    }

    # Write its figures beside it
    set lines [list \
        "# dlna bench figures in $code_note, from the run that wrote dlna_${mode}_$corner.s4p" \
        "corner = $corner" \
        "seed = $sample" \
        "code = $chosen"]
    dict for {name value} [dict get $mode_figures $mode] {
        if {$name ne "code"} {
            lappend lines [figure_line $name $value]
        }
    }
    lappend lines [figure_line average_db [dict get $trim_rows $mode average]]
    set figures_file [file join $folder dlna_${mode}_${corner}_figures.txt]
    if {[catch {coilspan::bench::write_file $figures_file $lines} message]} {
        abort "figures: $message"
    }
    say "wrote $touchstone, [llength [dict get $merged frequency]] points, and $figures_file"
}

# Check that the step makes no difference to the delay
figure gd_step_change_ps $delay_change
say [format "group delay: the centred difference over %.4g MHz either side, %.3g ps from twice that step" \
    [expr {($delay_stop - $delay_start) / ($delay_points - 1) / 1e6}] $delay_change]
if {$delay_change > $delay_step_limit_ps} {
    abort [format "the group delay moved by %.3g ps from the sweep's step to twice it, above %.3g ps" \
        $delay_change $delay_step_limit_ps]
}

figure cpu_s [coilspan::bench::cpu_seconds]
say "done"
