# Model fit and model figures

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root tcl]
package require coilspan 0.1
source [file join $root benches p1db.tcl]

# Band and trim sweep
set points 61
set fstart 3.1e9
set fstop 10.6e9
set nf_points $coilspan::measure::band_points

# Stepped tone on the transistors, 2 dB steps of 280 periods at 7 GHz
# The steps are as long as those of the p1db bench, which settle b1 (13.7 MHz pole) in each step.
set tone_hz 7e9
set transistor_periods 280
set transistor_levels {-30 -14 -14}

# Stepped tone on the model, whose only memory is its poles, set around the fitted P1dB
set model_periods 64

# Two tones 10 MHz apart about 7 GHz, read over two beat periods, where every
# tone and product has a whole number of cycles
set tone1_hz 6.995e9
set tone2_hz 7.005e9
set beat_window_s 200e-9
set model_settle_s 5e-9
set transistor_settle_s 100e-9

set coilspan::bench::name model
namespace import ::coilspan::bench::*

# Run one deck in its own folder and stop on any failure
proc simulate {name lines {timeout_s 900}} {
    global folder
    set here [file join $folder $name]
    file mkdir $here
    set deck [file join $here $name.sp]
    set out [open $deck w]
    puts $out [join $lines \n]
    close $out
    say "running ngspice on $deck"
    if {[catch {coilspan::spice::run $deck $here $timeout_s} log]} {
        abort "ngspice: $log"
    }
    return $here
}

# Lines that set the trim drivers to a code at the supply level
proc trim_lines {code} {
    concat [list "op" "let high = v(sup)" {set high = "$&high"}] [coilspan::bench::code_lines $code]
}

# Lines of a stepped tone from a 50 ohm source into the input
proc step_lines {periods lowest split highest} {
    global tone_hz
    list \
        ".param freq=$tone_hz periods=$periods lowest=$lowest split=$split highest=$highest" \
        ".param step={periods/freq} coarse={(split - lowest)/2} steps={coarse + highest - split + 1}" \
        ".csparam freq={freq} periods={periods} lowest={lowest} split={split} highest={highest} steps={steps} step={step}" \
        ".func level(t) {lowest + 2*min(floor(t/step), coarse) + max(floor(t/step) - coarse, 0)}" \
        "Bsrc src 0 V={sqrt(8*50*1e-3)}*pwr(10, level(time)/20)*sin({2*pi*freq}*time)" \
        "Rsrc src rfin 50" \
        "Rload rfout 0 50"
}

# Lines that run the stepped tone and write the p1db bench's files
proc step_control {saves} {
    list \
        "let tmax = 1/(32*freq)" \
        "let duration = steps*step" \
        "save $saves" \
        {tran $&tmax $&duration 0 $&tmax} \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "wrdata p1db_wave.txt $saves" \
        {echo "freq_hz $&freq" > p1db_schedule.txt} \
        {echo "periods $&periods" >> p1db_schedule.txt} \
        {echo "lowest_dbm $&lowest" >> p1db_schedule.txt} \
        {echo "split_dbm $&split" >> p1db_schedule.txt} \
        {echo "highest_dbm $&highest" >> p1db_schedule.txt} \
        {echo "steps $&steps" >> p1db_schedule.txt}
}

# Lines of two tones of equal available power from a 50 ohm source
proc two_tone_lines {input_dbm} {
    global tone1_hz tone2_hz
    set amplitude [expr {sqrt(8 * 50 * 1e-3 * pow(10, $input_dbm / 10.0))}]
    list \
        "Vtone1 src mid dc 0 sin(0 $amplitude $tone1_hz)" \
        "Vtone2 mid 0 dc 0 sin(0 $amplitude $tone2_hz)" \
        "Rsrc src rfin 50" \
        "Rload rfout 0 50"
}

# Lines that run the two tones and write the files of coilspan::tones
# Put the wave on even steps with linearize, since uneven steps leak tone power into the products.
proc two_tone_control {input_dbm settle_s} {
    global tone1_hz tone2_hz beat_window_s
    set stop [expr {$settle_s + $beat_window_s}]
    set step [expr {1.0 / (32 * ($tone2_hz + 2 * ($tone2_hz - $tone1_hz)))}]
    list \
        "save v(rfout)" \
        "tran $step $stop 0 $step" \
        "linearize v(rfout)" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "wrdata two_tone_wave.txt v(rfout)" \
        "echo \"f1_hz $tone1_hz\" > two_tone_schedule.txt" \
        "echo \"f2_hz $tone2_hz\" >> two_tone_schedule.txt" \
        "echo \"input1_dbm $input_dbm\" >> two_tone_schedule.txt" \
        "echo \"input2_dbm $input_dbm\" >> two_tone_schedule.txt" \
        "echo \"start_s $settle_s\" >> two_tone_schedule.txt" \
        "echo \"stop_s $stop\" >> two_tone_schedule.txt"
}

# Read the band figures from an .sp table of dB columns and an .noise table
proc band_figures {here} {
    set sp [coilspan::spice::read_table [file join $here band_sp.txt] {frequency s11 s21 s22}]
    set nz [coilspan::spice::read_table [file join $here band_noise.txt] {frequency inoise_spectrum}]
    set freqs [dict get $sp frequency]
    set nf {}
    foreach density [dict get $nz inoise_spectrum] {
        lappend nf [coilspan::measure::noise_figure_db $density]
    }
    set at [coilspan::measure::band_values $freqs $nf]
    dict create \
        average [coilspan::measure::band_average $freqs [dict get $sp s21]] \
        s21_min [dict get [coilspan::measure::worst_min [dict get $sp s21]] value] \
        s11_max [dict get [coilspan::measure::worst_max [dict get $sp s11]] value] \
        s22_max [dict get [coilspan::measure::worst_max [dict get $sp s22]] value] \
        nf_max [dict get [coilspan::measure::worst_max $nf] value] \
        nf_at $at
}

# Lines that write the band and wideband S-parameters and the band noise
proc small_signal_control {} {
    global points fstart fstop
    list \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "sp lin $points $fstart $fstop" \
        "let s11 = db(S_1_1)" \
        "let s21 = db(S_2_1)" \
        "let s22 = db(S_2_2)" \
        "wrdata band_sp.txt s11 s21 s22" \
        "sp dec 40 0.1e9 40e9" \
        "let s11_re = real(S_1_1)" \
        "let s11_im = imag(S_1_1)" \
        "let s21_re = real(S_2_1)" \
        "let s21_im = imag(S_2_1)" \
        "let s12_re = real(S_1_2)" \
        "let s12_im = imag(S_1_2)" \
        "let s22_re = real(S_2_2)" \
        "let s22_im = imag(S_2_2)" \
        "wrdata wide_sp.txt s11_re s11_im s21_re s21_im s12_re s12_im s22_re s22_im" \
        "noise v(rfout) V1 lin $points $fstart $fstop" \
        "setplot previous" \
        "wrdata band_noise.txt inoise_spectrum"
}

# Read the environment
coilspan::bench::require {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER}
set folder [file normalize $::env(SIGNOFF_DIR)]
set corner $::env(SIGNOFF_CORNER)
set transistor_two_tone [expr {[info exists ::env(COILSPAN_TRANSISTOR_TWO_TONE)] && $::env(COILSPAN_TRANSISTOR_TWO_TONE) eq "1"}]
say "corner $corner in $folder"
set circuit [list \
    ".include $::env(SIGNOFF_HEADER)" \
    ".include $::env(SIGNOFF_NETLIST)" \
    ".include [file join $root spice lna.spice]" \
    ".include [file join $root benches fixture.spice]"]
set temperature {}
if {[info exists ::env(SIGNOFF_TEMP)] && $::env(SIGNOFF_TEMP) ne ""} {
    set temperature [list ".temp $::env(SIGNOFF_TEMP)"]
}

# Compile the model
set osdi [file join $folder lna_model.osdi]
coilspan::bench::compile_model [file join $root model lna.va] $osdi

# Sweep the trim codes on the transistors
set lines [list "coil-span model bench, trim sweep" {*}$circuit \
    "V1 rfin 0 dc 0 ac 1 portnum 1 z0 50" "V2 rfout 0 dc 0 portnum 2 z0 50" \
    ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames"]
for {set code 0} {$code <= 15} {incr code} {
    lappend lines {*}[trim_lines $code] "sp lin $points $fstart $fstop" "let s21 = db(S_2_1)" \
        "wrdata sp_code$code.txt s21"
}
lappend lines ".endc" ".end"
set here [simulate trim $lines]
set averages [dict create]
for {set code 0} {$code <= 15} {incr code} {
    if {[catch {
        set sp [coilspan::spice::read_table [file join $here sp_code$code.txt] {frequency s21}]
        dict set averages $code [coilspan::measure::band_average [dict get $sp frequency] [dict get $sp s21]]
    } message]} {
        abort "code $code: $message"
    }
}

# Pick the code with the trim procedure
set code [coilspan::bench::pick_code $averages $coilspan::trim::target_db]

# Take S-parameters and noise of the transistors at the code
set lines [list "coil-span model bench, transistor small signal" {*}$circuit \
    "V1 rfin 0 dc 0 ac 1 portnum 1 z0 50" "V2 rfout 0 dc 0 portnum 2 z0 50" \
    ".control" "set num_threads=1" {*}[trim_lines $code] {*}[small_signal_control] ".endc" ".end"]
set transistor_here [simulate transistor_small $lines]
if {[catch {band_figures $transistor_here} transistor]} {
    abort "transistor band figures: $transistor"
}

# Step the tone on the transistors
lassign $transistor_levels lowest split highest
set lines [list "coil-span model bench, stepped tone on the transistors" {*}$circuit \
    {*}[step_lines $transistor_periods $lowest $split $highest] \
    ".control" "set num_threads=1" {*}[trim_lines $code] \
    {*}[step_control "v(rfout) v(xlna.xcore.b1) v(xlna.xcore.b2)"] ".endc" ".end"]
set here [simulate transistor_steps $lines]
set ::p1db::nodes {b1 b2}
if {[catch {::p1db::read_steps $here} steps]} {
    abort "transistor steps: $steps"
}
if {[catch {coilspan::measure::compression_point [dict get $steps inputs] [dict get $steps outputs]} transistor_p1db]} {
    abort "transistor steps: $transistor_p1db"
}
coilspan::bench::write_steps [file join $folder steps.txt] $steps

# Write the fit's inputs and fit the model
set table [open [file join $folder fit_sp.txt] w]
set wide [coilspan::spice::read_table [file join $transistor_here wide_sp.txt] \
    {frequency s11_re s11_im s21_re s21_im s22_re s22_im}]
puts $table "frequency s11_re s11_im s21_re s21_im s22_re s22_im"
foreach f [dict get $wide frequency] a [dict get $wide s11_re] b [dict get $wide s11_im] \
        c [dict get $wide s21_re] d [dict get $wide s21_im] e [dict get $wide s22_re] g [dict get $wide s22_im] {
    puts $table "$f $a $b $c $d $e $g"
}
close $table
set parameters [file join $folder model_parameters.txt]
say "fitting the model"
if {[catch {exec python3 [file join $root model fit.py] \
        --sp [file join $folder fit_sp.txt] \
        --noise [file join $transistor_here band_noise.txt] \
        --steps [file join $folder steps.txt] \
        --out $parameters >@stdout 2>@stderr} message]} {
    abort "fit: $message"
}
set channel [open $parameters]
set card [split [string trim [read $channel]] \n]
close $channel
set model [list ".model lna_fit lna_model" {*}$card "Nmodel rfin rfout lna_fit" {*}$temperature]

# Read the fitted knee to place the model's steps and tones
set knee {}
foreach line $card {
    regexp {^\+ v_knee=(\S+)$} $line -> knee
}
if {![coilspan::finite $knee] || $knee <= 0} {
    abort "the fit gave no positive v_knee"
}
# The cubic's gain is 1 dB down where the EMF amplitude is knee sqrt(4 (1 - 10^(-1/20))).
set amplitude [expr {$knee * sqrt(4 * (1 - pow(10, -1 / 20.0)))}]
set estimate [expr {round(10 * log10($amplitude * $amplitude / (8 * 50) / 1e-3))}]
say "the cubic puts P1dB near $estimate dBm"

# Take S-parameters and noise of the model
set lines [list "coil-span model bench, model small signal" {*}$model \
    "V1 rfin 0 dc 0 ac 1 portnum 1 z0 50" "V2 rfout 0 dc 0 portnum 2 z0 50" \
    ".control" "pre_osdi $osdi" "set num_threads=1" {*}[small_signal_control] ".endc" ".end"]
set here [simulate model_small $lines]
if {[catch {band_figures $here} fitted]} {
    abort "model band figures: $fitted"
}

# Step the tone on the model
set lines [list "coil-span model bench, stepped tone on the model" {*}$model \
    {*}[step_lines $model_periods [expr {$estimate - 16}] [expr {$estimate - 4}] [expr {$estimate + 3}]] \
    ".control" "pre_osdi $osdi" "set num_threads=1" {*}[step_control "v(rfout)"] ".endc" ".end"]
set here [simulate model_steps $lines]
set ::p1db::nodes {}
if {[catch {::p1db::measure $here} model_steps]} {
    abort "model steps: $model_steps"
}
set model_p1db [dict get $model_steps p1db_dbm]
coilspan::bench::write_steps [file join $folder model_steps.txt] $model_steps

# Drive two tones into the model
set tone_dbm [expr {$estimate - 14}]
set lines [list "coil-span model bench, two tones on the model" {*}$model {*}[two_tone_lines $tone_dbm] \
    ".control" "pre_osdi $osdi" "set num_threads=1" {*}[two_tone_control $tone_dbm $model_settle_s] \
    ".endc" ".end"]
set here [simulate model_tones $lines]
if {[catch {coilspan::tones::measure $here} model_tones]} {
    abort "model tones: $model_tones"
}
set model_iip3 [dict get $model_tones iip3_dbm]
coilspan::bench::write_tones [file join $folder model_tones.txt] $tone_dbm $model_tones

# Drive two tones into the transistors when asked, which is too long for every run
if {$transistor_two_tone} {
    set lines [list "coil-span model bench, two tones on the transistors" {*}$circuit \
        {*}[two_tone_lines $tone_dbm] ".control" "set num_threads=1" {*}[trim_lines $code] \
        {*}[two_tone_control $tone_dbm $transistor_settle_s] ".endc" ".end"]
    set here [simulate transistor_tones $lines 3600]
    if {[catch {coilspan::tones::measure $here} transistor_tones]} {
        abort "transistor tones: $transistor_tones"
    }
    coilspan::bench::write_tones [file join $folder transistor_tones.txt] $tone_dbm $transistor_tones
}

# Print the figures
figure code $code
figure band_average_db [dict get $transistor average]
figure model_band_average_db [dict get $fitted average]
figure gain_error_db [expr {abs([dict get $fitted average] - [dict get $transistor average])}]
figure transistor_p1db_dbm $transistor_p1db
figure p1db_dbm $model_p1db
figure iip3_dbm $model_iip3
figure iip3_minus_p1db_db [expr {$model_iip3 - $model_p1db}]
figure two_tone_input_dbm $tone_dbm
if {$transistor_two_tone} {
    figure transistor_iip3_dbm [dict get $transistor_tones iip3_dbm]
    figure iip3_difference_db [expr {$model_iip3 - [dict get $transistor_tones iip3_dbm]}]
}
set worst 0.0
foreach point $nf_points ours [dict get $fitted nf_at] theirs [dict get $transistor nf_at] {
    set name [string map {. p} [format %g [expr {$point / 1e9}]]]
    figure nf_transistor_${name}_db $theirs
    figure nf_model_${name}_db $ours
    set worst [expr {max($worst, abs($ours - $theirs))}]
}
figure nf_error_db $worst
foreach name {s11_max s22_max} {
    figure ${name}_transistor_db [dict get $transistor $name]
    figure ${name}_model_db [dict get $fitted $name]
}

# Print the CPU time, ngspice, OpenVAF and the fit included
figure cpu_s [coilspan::bench::cpu_seconds]
say "done"
