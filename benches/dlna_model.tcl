# Differential model fit and model figures, high gain

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root tcl]
package require coilspan 0.1

# Band and trim sweep
set points 61
set fstart 3.1e9
set fstop 10.6e9
set source_ohm 100.0
set nf_points $coilspan::measure::band_points

# Stepped tone on the transistors at 7 GHz, differential available dBm and periods of each step
# The first step only gives the small-signal gain at a level that barely moves the bias. Each later
# step lasts 300 periods (42.9 ns), three times b1's slowest time constant, as the p1db bench's do.
set tone_hz 7e9
set transistor_steps {{-24 100} {-14 300} {-12 300} {-10 300}}

# Tone periods read at the end of each step
set read_periods 8

# Stepped tone on the model, whose only memory is its poles, placed around the fitted P1dB
set model_periods 64
set model_offsets {-16 -4 -3 -2 -1 0 1 2 3}

# Two tones 10 MHz apart about 7 GHz, read over two beat periods
set tone1_hz 6.995e9
set tone2_hz 7.005e9
set beat_window_s 200e-9
set model_settle_s 5e-9

# Swept two-tone on the model, in dB from the fitted P1dB, where IM3 should rise 3 dB a dB
set sweep_offsets {-30 -25 -20 -15}

# Mode change without a tone, as the mode bench runs it
set mode_schedule {ramp=100n to_low=500n to_high=1000n stop=1500n edge=1n}

# Nodes that start from 0 V, as in the dlna bench
set clamped_nodes {xdlna.xcore.b1p xdlna.xcore.b1n xdlna.xcore.b2p xdlna.xcore.b2n iref1 iref2}

# Stage currents, by the coil that feeds each collector
set stages {i_q1p l.xdlna.xld1p.l1 i_q1n l.xdlna.xld1n.l1 i_q2p l.xdlna.xld2p.l1 i_q2n l.xdlna.xld2n.l1}

# Every S vector of the four-port
set vectors $coilspan::mixed::vectors

set coilspan::bench::name model
namespace import ::coilspan::bench::*

# Run one deck in its own folder and stop on any failure
proc simulate {name lines {timeout_s 1800}} {
    global folder
    set here [file join $folder $name]
    file mkdir $here
    set deck [file join $here $name.sp]
    coilspan::bench::write_file $deck $lines
    say "running ngspice on $deck"
    if {[catch {coilspan::spice::run $deck $here $timeout_s} log]} {
        abort "ngspice: $log"
    }
    coilspan::bench::require_settled $log
    return $here
}

# Lines that set the trim drivers to a code at the supply level
proc trim_lines {code} {
    concat [list "op" "let high = v(sup)" {set high = "$&high"}] [coilspan::bench::code_lines $code]
}

# Port sources of the four-port, inputs behind the fixture's balun
proc port_lines {} {
    list \
        "V1 rfinp xp dc 0 portnum 1 z0 50" \
        "V2 rfinn xn dc 0 portnum 2 z0 50" \
        "V3 rfoutp 0 dc 0 portnum 3 z0 50" \
        "V4 rfoutn 0 dc 0 portnum 4 z0 50"
}

# Lines that write the band four-port and noise and the wide four-port as named parts
proc small_signal_control {{prefix ""}} {
    global points fstart fstop vectors
    set lines [list \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "sp lin $points $fstart $fstop" \
        "wrdata ${prefix}band_sp.txt $vectors" \
        "sp dec 40 0.1e9 40e9"]
    set parts {}
    foreach i {1 2 3 4} {
        foreach j {1 2 3 4} {
            lappend lines "let s$i${j}_re = real(S_${i}_$j)" "let s$i${j}_im = imag(S_${i}_$j)"
            lappend parts s$i${j}_re s$i${j}_im
        }
    }
    lappend lines \
        "wrdata ${prefix}wide_sp.txt $parts" \
        "noise v(rfoutp, rfoutn) vbalun lin $points $fstart $fstop" \
        "setplot previous" \
        "wrdata ${prefix}band_noise.txt inoise_spectrum"
    return $lines
}

# Band figures from a band four-port and noise
proc band_figures {here} {
    global source_ohm
    set mixed [coilspan::mixed::convert [coilspan::mixed::read_fourport [file join $here band_sp.txt]]]
    set noise [coilspan::spice::read_table [file join $here band_noise.txt] {frequency inoise_spectrum}]
    set freqs [dict get $mixed frequency]
    if {[llength [dict get $noise frequency]] != [llength $freqs]} {
        error "the noise sweep has [llength [dict get $noise frequency]] points, the .sp [llength $freqs]"
    }
    foreach key {dd11 dd21 dd22} {
        set $key [coilspan::mixed::db [dict get $mixed $key]]
    }
    set nf [lmap density [dict get $noise inoise_spectrum] {
        coilspan::measure::noise_figure_db $density $source_ohm
    }]
    dict create \
        average [coilspan::measure::band_average $freqs $dd21] \
        sdd11_max [dict get [coilspan::measure::worst_max $dd11] value] \
        sdd22_max [dict get [coilspan::measure::worst_max $dd22] value] \
        nf_max [dict get [coilspan::measure::worst_max $nf] value] \
        nf_at [coilspan::measure::band_values $freqs $nf] \
        delays [coilspan::mixed::channel_delays_ps $mixed]
}

# Lines of a stepped differential tone from a 100 ohm source, half of it on each side
#
# steps is a list of {dBm periods}. Each step starts at a zero of the sine. Returns the lines and
# the end of each step in s.
proc step_source {steps} {
    global tone_hz
    set expression ""
    set closing ""
    set time 0.0
    set ends {}
    foreach step [lrange $steps 0 end-1] {
        lassign $step level periods
        set time [expr {$time + $periods / $tone_hz}]
        lappend ends $time
        append expression "t < $time ? $level : ("
        append closing ")"
    }
    lassign [lindex $steps end] level periods
    set time [expr {$time + $periods / $tone_hz}]
    lappend ends $time
    append expression $level $closing
    set lines [list \
        ".func level(t) {$expression}" \
        "Bsrcp srcp 0 V={sqrt(8*100*1e-3)/2}*pwr(10, level(time)/20)*sin({2*pi*$tone_hz}*time)" \
        "Bsrcn srcn 0 V={-sqrt(8*100*1e-3)/2}*pwr(10, level(time)/20)*sin({2*pi*$tone_hz}*time)" \
        "Rsrcp srcp rfinp 50" \
        "Rsrcn srcn rfinn 50" \
        "Rloadp rfoutp 0 50" \
        "Rloadn rfoutn 0 50"]
    list $lines $ends
}

# Control lines of the stepped tone, which write the differential output
proc step_control {stop} {
    global tone_hz
    set tmax [expr {1.0 / (32 * $tone_hz)}]
    set duration [expr {$stop + 4 * $tmax}]
    list \
        "save v(rfoutp) v(rfoutn)" \
        "tran $tmax $duration 0 $tmax" \
        "let vout = v(rfoutp) - v(rfoutn)" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "wrdata steps_wave.txt vout"
}

# Read each step's output level in dBm into 100 ohm over its last periods
proc read_steps {here steps ends} {
    global tone_hz read_periods
    set table [coilspan::spice::read_table [file join $here steps_wave.txt] {time vout}]
    set times [dict get $table time]
    set window [expr {$read_periods / $tone_hz}]
    set inputs {}
    set outputs {}
    foreach step $steps end $ends {
        set level [lindex $step 0]
        lassign [coilspan::measure::cut $times [dict get $table vout] [expr {$end - $window}] $end] \
            window_times window_values
        set amplitude [coilspan::measure::tone_amplitude $window_times $window_values $tone_hz \
            [expr {$end - $window}] $end]
        if {!($amplitude > 0)} {
            error "the output at $level dBm has no tone"
        }
        set output [expr {10 * log10($amplitude * $amplitude / (2 * 100.0) / 1e-3)}]
        say [format "step at %.2f dBm: output %.3f dBm, gain %.3f dB" $level $output [expr {$output - $level}]]
        lappend inputs $level
        lappend outputs $output
    }
    dict create inputs $inputs outputs $outputs
}

# Lines of two differential tones of equal available power
proc two_tone_lines {input_dbm} {
    global tone1_hz tone2_hz
    set amplitude [expr {sqrt(8 * 100 * 1e-3 * pow(10, $input_dbm / 10.0)) / 2}]
    list \
        "Bsrcp srcp 0 V=$amplitude*(sin({2*pi*$tone1_hz}*time) + sin({2*pi*$tone2_hz}*time))" \
        "Bsrcn srcn 0 V=-$amplitude*(sin({2*pi*$tone1_hz}*time) + sin({2*pi*$tone2_hz}*time))" \
        "Rsrcp srcp rfinp 50" \
        "Rsrcn srcn rfinn 50" \
        "Rloadp rfoutp 0 50" \
        "Rloadn rfoutn 0 50"
}

# Lines that run the two tones and write the files of coilspan::tones
# Put the wave on even steps with linearize, since uneven steps leak tone power into the products.
proc two_tone_control {input_dbm settle_s} {
    global tone1_hz tone2_hz beat_window_s
    set stop [expr {$settle_s + $beat_window_s}]
    set step [expr {1.0 / (32 * ($tone2_hz + 2 * ($tone2_hz - $tone1_hz)))}]
    list \
        "save v(rfoutp) v(rfoutn)" \
        "tran $step $stop 0 $step" \
        "let vout = v(rfoutp) - v(rfoutn)" \
        "linearize vout" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "wrdata two_tone_wave.txt vout" \
        "echo \"f1_hz $tone1_hz\" > two_tone_schedule.txt" \
        "echo \"f2_hz $tone2_hz\" >> two_tone_schedule.txt" \
        "echo \"input1_dbm $input_dbm\" >> two_tone_schedule.txt" \
        "echo \"input2_dbm $input_dbm\" >> two_tone_schedule.txt" \
        "echo \"start_s $settle_s\" >> two_tone_schedule.txt" \
        "echo \"stop_s $stop\" >> two_tone_schedule.txt"
}

# Drive two tones into the model at one level and read them
proc model_tones {name input_dbm} {
    global model model_settle_s osdi
    set lines [list "coil-span differential model bench, two tones on the model" {*}$model \
        {*}[two_tone_lines $input_dbm] ".control" "pre_osdi $osdi" "set num_threads=1" \
        {*}[two_tone_control $input_dbm $model_settle_s] ".endc" ".end"]
    set here [simulate $name $lines]
    if {[catch {coilspan::tones::measure $here} tones]} {
        abort "$name: $tones"
    }
    return $tones
}

# Control lines of the tone-free mode change, after the mode bench's deck
proc mode_control {code} {
    global stages
    set currents {}
    set names {}
    foreach {name coil} $stages {
        lappend currents "i($coil)"
        lappend names $name
    }
    concat [list \
        "let high = supply" \
        {set high = "$&high"}] \
        [coilspan::bench::code_lines $code] \
        [list \
        "option noinit" \
        "let low_top = to_low + edge" \
        "let high_top = to_high + edge" \
        "alter vsup dc = 0" \
        {alter @vsup[pwl] = [ 0 0 $&ramp $&supply ]} \
        {alter @vlowgain[pwl] = [ 0 0 $&to_low 0 $&low_top $&supply $&to_high $&supply $&high_top 0 ]} \
        "save $currents dlg" \
        {tran 0.1n $&stop 0 0.5n}] \
        [lmap name $names current $currents {format "let %s = %s" $name $current}] \
        [list \
        "let v_driver = v(dlg)" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "wrdata mode_wave.txt v_driver $names"]
}

# Read the environment
coilspan::bench::require {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER}
set folder [file normalize $::env(SIGNOFF_DIR)]
set corner $::env(SIGNOFF_CORNER)
say "corner $corner in $folder"
set circuit [list \
    ".include $::env(SIGNOFF_HEADER)" \
    ".include $::env(SIGNOFF_NETLIST)" \
    ".include [file join $root spice dlna.spice]" \
    ".include [file join $root benches dlna_fixture.spice]"]
set temperature {}
if {[info exists ::env(SIGNOFF_TEMP)] && $::env(SIGNOFF_TEMP) ne ""} {
    set temperature [list ".temp $::env(SIGNOFF_TEMP)"]
}

# Compile the model
set osdi [file join $folder dlna_half.osdi]
coilspan::bench::compile_model [file join $root model dlna_half.va] $osdi

# Sweep the trim codes on the transistors
set lines [list "coil-span differential model bench, trim sweep" {*}$circuit {*}[port_lines] \
    ".nodeset [join [lmap node $clamped_nodes {format "v(%s)=0" $node}]]" \
    ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
    "op" "let high = v(sup)" {set high = "$&high"}]
for {set code 0} {$code <= 15} {incr code} {
    lappend lines {*}[coilspan::bench::code_lines $code] "sp lin $points $fstart $fstop" \
        "wrdata sp_code$code.txt $vectors"
}
lappend lines ".endc" ".end"
set here [simulate trim $lines]
set averages [dict create]
for {set code 0} {$code <= 15} {incr code} {
    if {[catch {
        set mixed [coilspan::mixed::convert [coilspan::mixed::read_fourport [file join $here sp_code$code.txt]]]
        dict set averages $code [coilspan::measure::band_average [dict get $mixed frequency] \
            [coilspan::mixed::db [dict get $mixed dd21]]]
    } message]} {
        abort "code $code: $message"
    }
}

# Pick the code with the trim procedure
set code [coilspan::bench::pick_code $averages $coilspan::trim::differential_target_db]

# Take the four-port and noise of the transistors at the code, then in low gain
# The low-gain path's small-signal part is fitted too, so that the model's mode change has both
# levels. The high-gain vectors go first, so that a failed low-gain analysis leaves nothing behind.
set lines [list "coil-span differential model bench, transistor small signal" {*}$circuit {*}[port_lines] \
    ".nodeset [join [lmap node $clamped_nodes {format "v(%s)=0" $node}]]" \
    ".control" "set num_threads=1" {*}[trim_lines $code] {*}[small_signal_control] \
    "destroy all" "alter vlowgain dc = \$high" {*}[small_signal_control low_] ".endc" ".end"]
set transistor_here [simulate transistor_small $lines]
if {[catch {band_figures $transistor_here} transistor]} {
    abort "transistor band figures: $transistor"
}

# Step the tone on the transistors
lassign [step_source $transistor_steps] source ends
set lines [list "coil-span differential model bench, stepped tone on the transistors" {*}$circuit \
    {*}$source ".control" "set num_threads=1" {*}[trim_lines $code] {*}[step_control [lindex $ends end]] \
    ".endc" ".end"]
set here [simulate transistor_steps $lines]
if {[catch {read_steps $here $transistor_steps $ends} steps]} {
    abort "transistor steps: $steps"
}
# The steps sit around the typical compression point, so a corner that compresses beyond the last
# step has no transistor P1dB here. Log it and print none, since the rows judge the model's.
if {[catch {coilspan::measure::compression_point [dict get $steps inputs] [dict get $steps outputs]} \
        transistor_p1db options]} {
    if {[lrange [dict get $options -errorcode] 0 2] ne {COILSPAN MEASURE NOCOMPRESSION}} {
        abort "transistor steps: $transistor_p1db"
    }
    say "transistor steps: $transistor_p1db, so no transistor_p1db_dbm is printed"
    set transistor_p1db {}
}
coilspan::bench::write_steps [file join $folder steps.txt] $steps

# Change the mode on the transistors without a tone
set lines [list "coil-span differential model bench, mode change on the transistors" {*}$circuit \
    "Rsrcp xp rfinp 50" "Rsrcn xn rfinn 50" "Rloadp rfoutp 0 50" "Rloadn rfoutn 0 50" \
    ".param $mode_schedule" \
    ".csparam supply={vdd} ramp={ramp} to_low={to_low} to_high={to_high} stop={stop} edge={edge}" \
    ".control" "set num_threads=1" {*}[mode_control $code] ".endc" ".end"]
set mode_here [simulate transistor_mode $lines]

# Fit the model
set parameters [file join $folder model_parameters.txt]
set low_parameters [file join $folder model_low_parameters.txt]
set estimate_file [file join $folder p1db_estimate.txt]
file delete -force $parameters $low_parameters $estimate_file
say "fitting the model"
if {[catch {exec python3 [file join $root model dlna_fit.py] --mode high \
        --sp [file join $transistor_here wide_sp.txt] \
        --noise [file join $transistor_here band_noise.txt] \
        --steps [file join $folder steps.txt] \
        --transient [file join $mode_here mode_wave.txt] \
        --estimate $estimate_file \
        --out $parameters >@stdout 2>@stderr} message]} {
    abort "fit: $message"
}
if {[catch {exec python3 [file join $root model dlna_fit.py] --mode low \
        --sp [file join $transistor_here low_wide_sp.txt] \
        --noise [file join $transistor_here low_band_noise.txt] \
        --out $low_parameters >@stdout 2>@stderr} message]} {
    abort "low-gain fit: $message"
}
set card {}
foreach path [list $parameters $low_parameters] {
    set channel [open $path]
    lappend card {*}[split [string trim [read $channel]] \n]
    close $channel
}
set fitted_values [dict create]
foreach line $card {
    if {[regexp {^\+ (\w+)=(\S+)$} $line -> name value]} {
        dict set fitted_values $name $value
    }
}
foreach name {tau_bias wake_steepness v_knee} {
    if {![dict exists $fitted_values $name] || ![coilspan::finite [dict get $fitted_values $name]]} {
        abort "the fit gave no finite $name"
    }
}
set channel [open $estimate_file]
set estimate_text [string trim [read $channel]]
close $channel
if {![regexp {^p1db_estimate_dbm (\S+)$} $estimate_text -> estimate] || ![coilspan::finite $estimate]} {
    abort "the fit wrote no P1dB estimate: \"$estimate_text\""
}
set estimate [expr {round($estimate)}]
say "the cubic puts P1dB near $estimate dBm"
set model [list \
    ".include [file join $root spice dlna_model.spice]" \
    ".model dlna_half_fit dlna_half" {*}$card \
    "Vlowgain dlg 0 0" "Rlowgain dlg lowgain 1k" \
    "Xdlna rfinp rfinn rfoutp rfoutn lowgain dlna_model" {*}$temperature]

# Take the four-port and noise of the model
set lines [list "coil-span differential model bench, model small signal" {*}$model \
    "Vbalun bal 0 dc 0 ac 1" "Ebalunp xp 0 bal 0 0.5" "Ebalunn xn 0 bal 0 -0.5" {*}[port_lines] \
    ".control" "pre_osdi $osdi" "set num_threads=1" {*}[small_signal_control] ".endc" ".end"]
set here [simulate model_small $lines]
if {[catch {band_figures $here} fitted]} {
    abort "model band figures: $fitted"
}

# Step the tone on the model
set model_levels [lmap offset $model_offsets {list [expr {$estimate + $offset}] $model_periods}]
lassign [step_source $model_levels] source ends
set lines [list "coil-span differential model bench, stepped tone on the model" {*}$model {*}$source \
    ".control" "pre_osdi $osdi" "set num_threads=1" {*}[step_control [lindex $ends end]] ".endc" ".end"]
set here [simulate model_steps $lines]
if {[catch {read_steps $here $model_levels $ends} model_steps]} {
    abort "model steps: $model_steps"
}
coilspan::bench::write_steps [file join $folder model_steps.txt] $model_steps
if {[catch {coilspan::measure::compression_point [dict get $model_steps inputs] [dict get $model_steps outputs]} model_p1db]} {
    abort "model steps: $model_p1db"
}

# Read two-tone waves as differential outputs into 100 ohm
set ::coilspan::tones::output vout
set ::coilspan::tones::load_ohm 100.0

# Drive two tones into the model
set tone_dbm [expr {$estimate - 14}]
set model_tones [model_tones model_tones $tone_dbm]
set model_iip3 [dict get $model_tones iip3_dbm]
coilspan::bench::write_tones [file join $folder model_tones.txt] $tone_dbm $model_tones

# Sweep the two tones and fit the IM3 slope
set sweep_inputs {}
set sweep_products {}
foreach offset $sweep_offsets {
    set level [expr {$estimate + $offset}]
    set tones [model_tones model_sweep_[string map {- m} $offset] $level]
    lappend sweep_inputs $level
    lappend sweep_products [expr {max([dict get $tones lower_dbm], [dict get $tones upper_dbm])}]
}
set count [llength $sweep_inputs]
set mean_x [expr {[::tcl::mathop::+ {*}$sweep_inputs] / double($count)}]
set mean_y [expr {[::tcl::mathop::+ {*}$sweep_products] / double($count)}]
set numerator 0.0
set denominator 0.0
foreach x $sweep_inputs y $sweep_products {
    set numerator [expr {$numerator + ($x - $mean_x) * ($y - $mean_y)}]
    set denominator [expr {$denominator + ($x - $mean_x) ** 2}]
}
set im3_slope [expr {$numerator / $denominator}]
say [format "swept two-tone from %g to %g dBm: IM3 rises %.3f dB a dB" \
    [lindex $sweep_inputs 0] [lindex $sweep_inputs end] $im3_slope]

# Print the figures
figure code $code
figure band_average_db [dict get $transistor average]
figure model_band_average_db [dict get $fitted average]
figure gain_error_db [expr {abs([dict get $fitted average] - [dict get $transistor average])}]
if {$transistor_p1db ne ""} {
    figure transistor_p1db_dbm $transistor_p1db
}
figure p1db_dbm $model_p1db
if {$transistor_p1db ne ""} {
    figure p1db_difference_db [expr {$model_p1db - $transistor_p1db}]
}
figure iip3_dbm $model_iip3
figure iip3_minus_p1db_db [expr {$model_iip3 - $model_p1db}]
figure two_tone_input_dbm $tone_dbm
figure im3_slope $im3_slope
figure sweep_low_dbm [lindex $sweep_inputs 0]
figure sweep_high_dbm [lindex $sweep_inputs end]
set worst 0.0
foreach point $nf_points ours [dict get $fitted nf_at] theirs [dict get $transistor nf_at] {
    set name [string map {. p} [format %g [expr {$point / 1e9}]]]
    figure nf_transistor_${name}_db $theirs
    figure nf_model_${name}_db $ours
    set worst [expr {max($worst, abs($ours - $theirs))}]
}
figure nf_error_db $worst
foreach name {sdd11_max sdd22_max} {
    figure ${name}_transistor_db [dict get $transistor $name]
    figure ${name}_model_db [dict get $fitted $name]
}
figure tau_bias_ns [expr {1e9 * [dict get $fitted_values tau_bias]}]
figure wake_steepness [dict get $fitted_values wake_steepness]

# Print the CPU time, ngspice, OpenVAF and the fit included
# Print the group delay of Sdd21 at each channel centre, from the band sweeps
dict for {channel delay} [dict get $transistor delays] {
    figure gd_transistor_ch${channel}_ps $delay
    figure gd_model_ch${channel}_ps [dict get $fitted delays $channel]
}

figure cpu_s [coilspan::bench::cpu_seconds]
say "done"
