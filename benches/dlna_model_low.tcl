# Low-gain compression, two tones and model fit

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root tcl]
package require coilspan 0.1
source [file join $root benches dlna_twotone.tcl]

# Band and wideband sweeps
set points 61
set fstart 3.1e9
set fstop 10.6e9
set wide_per_decade 40
set wide_start 0.1e9
set wide_stop 40e9

# Differential source resistance for the noise figure, in ohm
set source_ohm 100.0

# Stepped tone at 7 GHz, 2 dB steps from +4 to +10 dBm, then 1 dB steps to +14 dBm
# The 1 dB steps, where the idle Q1 conducts, take most of the run, so they begin at +10 dBm and
# end at +14 dBm, 1.7 dB past the highest 1 dB point (+12.3 dBm at ff_cold).
# A step is 300 periods (42.9 ns), three time constants of the common mode of b1p and b1n, the
# slowest HBT bias node in low gain (14.0 MHz at tt, 11.8 MHz at ss_cold, from a 1 A AC current
# probe). It matters once the swing turns the idle Q1 on, near +10 dBm. The bypass's channel is
# slower (Ra, Rm and Rb against Ca, about 24 ns); three of its time constants would make the run
# nearly twice as long, so its drift at map and man is printed instead. A node still moving by d
# over a quarter step q sits about d tau / q, here twice d, from where it settles.
set tone_hz 7e9
set periods 300
set levels {4 10 14}

# Two tones 10 MHz apart about 7 GHz, at the typical corner only
# The window holds two beat periods and a whole number of periods of each tone and product. The
# settling is three time constants of the bypass's channel at tt (50.5 ns with Ca and Cb). At -4 dBm
# a tone the pair peaks as one tone at +2 dBm, about 10 dB under the low-gain P1dB.
set tone1_hz 6.995e9
set tone2_hz 7.005e9
set two_tone_dbm -4
set settle_s 160e-9
set window_s 200e-9
set two_tone_corners {tt}

# Step control of the transients
# Below compression the time step in low gain is held at tmax (32.0 points a period in the first four
# steps at tt with a tmax of 32), so there 16 points a period halve the points. From +10 dBm the idle
# Q1 conducts on each peak and the error control took 38 to 46 points a period at tt, so the stepped
# tone as a whole saves far less than half. The two tones stay below compression.
# linearize then puts each wave on an even grid of 32 points a period, which the tone readers need.
set run_per_period 16
set read_per_period 32

# Nodes that start from 0 V
# The clamped HBTs sit at zero current, where an operating point can stall without a start value.
set clamped_nodes {xdlna.xcore.b1p xdlna.xcore.b1n xdlna.xcore.b2p xdlna.xcore.b2n iref1 iref2}

# Stage currents, by the coil that feeds each collector, with their columns in the wave
set stages {i1p l.xdlna.xld1p.l1 i1n l.xdlna.xld1n.l1 i2p l.xdlna.xld2p.l1 i2n l.xdlna.xld2n.l1}

# Every S vector of the four-port
set vectors $coilspan::mixed::vectors

set coilspan::bench::name model_low
namespace import ::coilspan::bench::*

# Run one deck in the run folder and stop on any failure
#
# The transistors' session runs in the run folder itself, where the
# start-up file lies. The model's needs none and runs in a folder of its
# own. Each log is kept as NAME.log.
proc simulate {name lines {timeout_s 900} {here {}}} {
    global folder
    if {$here eq ""} {
        set here $folder
    }
    file mkdir $here
    set deck [file join $here $name.sp]
    set kept [file join $here $name.log]
    file delete -force $kept
    coilspan::bench::write_file $deck $lines
    say "running ngspice on $deck"
    if {[catch {coilspan::spice::run $deck $here $timeout_s} log]} {
        abort "ngspice: $log"
    }
    file rename -force $log $kept

    coilspan::bench::require_settled $kept
    return $here
}

# Lines of the stepped tone and the two tones, each behind a switch source
#
# Each port source carries its driver in series, so that the four-port, the
# noise through the balun and both transients share one netlist. A driver
# is 0 V until its switch source is altered to 1.
proc driver_lines {} {
    global tone_hz periods levels tone1_hz tone2_hz two_tone_dbm
    lassign $levels lowest split highest
    set stepped {{sqrt(8*100*1e-3)/2}*pwr(10, level(time)/20)*sin({2*pi*freq}*time)}
    set tones {{emf_tone/2}*(sin({2*pi*f1}*time) + sin({2*pi*f2}*time))}
    list \
        ".param freq=$tone_hz periods=$periods lowest=$lowest split=$split highest=$highest" \
        ".param step={periods/freq} coarse={(split - lowest)/2} steps={coarse + highest - split + 1}" \
        ".param f1=$tone1_hz f2=$tone2_hz tone=$two_tone_dbm emf_tone={sqrt(8*100*1e-3*pwr(10, tone/10))}" \
        ".csparam supply={vdd} freq={freq} periods={periods} step={step} steps={steps}" \
        ".csparam lowest={lowest} split={split} highest={highest} f1={f1} f2={f2} tone={tone}" \
        "* available differential power in dBm of each step" \
        ".func level(t) {lowest + 2*min(floor(t/step), coarse) + max(floor(t/step) - coarse, 0)}" \
        "* drive switches" \
        "Vstepped stepped 0 dc 0" \
        "Vtones tones 0 dc 0" \
        "* 50 ohm port sources, each with half of the differential EMF in series" \
        "* Each step starts at a zero of the sine, so the source never jumps." \
        "V1 rfinp dp dc 0 portnum 1 z0 50" \
        "V2 rfinn dn dc 0 portnum 2 z0 50" \
        "V3 rfoutp 0 dc 0 portnum 3 z0 50" \
        "V4 rfoutn 0 dc 0 portnum 4 z0 50" \
        "Bdrivep dp xp V=v(stepped)*$stepped + v(tones)*$tones" \
        "Bdriven dn xn V=-v(stepped)*$stepped - v(tones)*$tones"
}

# Control lines of the low-gain four-port and noise
proc small_signal_lines {} {
    global points fstart fstop wide_per_decade wide_start wide_stop vectors
    list \
        "sp dec $wide_per_decade $wide_start $wide_stop" \
        {*}[lmap vector $vectors {
            regexp {S_(\d)_(\d)} $vector -> i j
            format "let s%s%s_re = real(%s)\nlet s%s%s_im = imag(%s)" $i $j $vector $i $j $vector
        }] \
        "wrdata wide_sp.txt [join [lmap vector $vectors {
            regexp {S_(\d)_(\d)} $vector -> i j
            format "s%s%s_re s%s%s_im" $i $j $i $j
        }]]" \
        "sp lin $points $fstart $fstop" \
        "wrdata band_sp.txt $vectors" \
        "noise v(rfoutp, rfoutn) vbalun lin $points $fstart $fstop" \
        "setplot previous" \
        "wrdata band_noise.txt inoise_spectrum" \
        "echo \"small signal done\"" \
        "destroy all"
}

# Control lines that put saved vectors on an even grid
#
# linearize makes the grid from the transient's step and interpolates
# linearly, which is exact for window means but reads a tone low by about
# 0.11 dB at 16 points a period and less where the error control takes
# shorter steps. In the stepped tone the compressed steps take about 40
# points a period, so a linear reading would tilt the gain by 0.1 dB
# between the first step and the last; there the output is interpolated
# again at degree 3 from the transient's own points. The two tones keep the
# linear reading, which is alike for tones and products on their even
# steps, since degree 3 moved the two products 0.2 dB apart on a
# memoryless cubic.
proc even_lines {columns {cubic {}}} {
    set lines [list {set transient = $curplot} "linearize $columns"]
    if {$cubic ne ""} {
        lappend lines "set polydegree = 3" "let $cubic = interpolate(\{\$transient\}.$cubic)"
    }
    return $lines
}

# Control lines of the stepped tone
proc stepped_lines {nodes stages} {
    global run_per_period read_per_period
    set saves [concat v(rfoutp) v(rfoutn) $nodes [lmap {column coil} $stages {format i(%s) $coil}]]
    set columns [concat $nodes [dict keys $stages]]
    set lines [list \
        "alter vstepped dc = 1" \
        "let tmax = 1/($run_per_period*freq)" \
        "let tstep = 1/($read_per_period*freq)" \
        "* Run four points past the last step, since tran takes its stop time to six digits only." \
        "let duration = steps*step + 4*tstep" \
        "save $saves" \
        {tran $&tstep $&duration 0 $&tmax} \
        "let vout = v(rfoutp) - v(rfoutn)"]
    foreach {column coil} $stages {
        lappend lines "let $column = i($coil)"
    }
    lappend lines {*}[even_lines [concat vout $columns] vout] \
        "wrdata p1db_wave.txt vout $columns" \
        {echo "freq_hz $&freq" > p1db_schedule.txt} \
        {echo "periods $&periods" >> p1db_schedule.txt} \
        {echo "lowest_dbm $&lowest" >> p1db_schedule.txt} \
        {echo "split_dbm $&split" >> p1db_schedule.txt} \
        {echo "highest_dbm $&highest" >> p1db_schedule.txt} \
        {echo "steps $&steps" >> p1db_schedule.txt} \
        "echo \"stepped tone done\"" \
        "destroy all" \
        "alter vstepped dc = 0"
    return $lines
}

# Control lines of the two tones
proc two_tone_lines {} {
    global run_per_period read_per_period settle_s window_s
    set stop [expr {$settle_s + $window_s}]
    list \
        "alter vtones dc = 1" \
        "let tstep = 1/($read_per_period*(f2 + 2*(f2 - f1)))" \
        "let tmax = tstep*$read_per_period/$run_per_period" \
        "save v(rfoutp) v(rfoutn)" \
        "tran \$&tstep $stop 0 \$&tmax" \
        "let vout = v(rfoutp) - v(rfoutn)" \
        {*}[even_lines vout] \
        "wrdata two_tone_wave.txt vout" \
        {echo "f1_hz $&f1" > two_tone_schedule.txt} \
        {echo "f2_hz $&f2" >> two_tone_schedule.txt} \
        {echo "input1_dbm $&tone" >> two_tone_schedule.txt} \
        {echo "input2_dbm $&tone" >> two_tone_schedule.txt} \
        "echo \"start_s $settle_s\" >> two_tone_schedule.txt" \
        "echo \"stop_s $stop\" >> two_tone_schedule.txt" \
        "echo \"two tones done\"" \
        "destroy all"
}

# Band figures of a four-port and its noise
proc band_figures {here} {
    global source_ohm
    set fourport [coilspan::mixed::read_fourport [file join $here band_sp.txt]]
    set mixed [coilspan::mixed::convert $fourport]
    set freqs [dict get $mixed frequency]
    set sdd21 [coilspan::mixed::db [dict get $mixed dd21]]
    set result [dict create \
        average [coilspan::measure::band_average $freqs $sdd21] \
        sdd21_min [dict get [coilspan::measure::worst_min $sdd21] value] \
        delays [coilspan::mixed::channel_delays_ps $mixed]]
    set noise_file [file join $here band_noise.txt]
    if {[file exists $noise_file]} {
        set noise [coilspan::spice::read_table $noise_file {frequency inoise_spectrum}]
        if {[llength [dict get $noise frequency]] != [llength $freqs]} {
            coilspan::fail {BENCH NOISE} "the noise sweep has [llength [dict get $noise frequency]] points, the .sp [llength $freqs]"
        }
        set nf [lmap density [dict get $noise inoise_spectrum] {
            coilspan::measure::noise_figure_db $density $source_ohm
        }]
        dict set result nf_max [dict get [coilspan::measure::worst_max $nf] value]
    }
    return $result
}

# Read the environment
coilspan::bench::require {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER}
set folder [file normalize $::env(SIGNOFF_DIR)]
set corner $::env(SIGNOFF_CORNER)
set two_tone [expr {$corner in $two_tone_corners}]
say "corner $corner in $folder, low gain, two tones [expr {$two_tone ? "on" : "off"}]"
set circuit [list \
    ".include $::env(SIGNOFF_HEADER)" \
    ".include $::env(SIGNOFF_NETLIST)" \
    ".include [file join $root spice dlna.spice]" \
    ".include [file join $root benches dlna_fixture.spice]"]

# Clear the outputs of an earlier run
file delete -force {*}[glob -nocomplain -directory $folder \
    wide_sp.txt band_sp.txt band_noise.txt p1db_wave.txt p1db_schedule.txt \
    two_tone_wave.txt two_tone_schedule.txt steps.txt tones.txt]

# Point the readers at the differential output
dlna_p1db::setup
dlna_twotone::setup

# Run the transistors in one session: four-port, noise, stepped tone and, at tt, two tones
set lines [list "coil-span low-gain bench, transistors" {*}$circuit {*}[driver_lines] \
    ".nodeset [join [lmap node $clamped_nodes {format "v(%s)=0" $node}]]" \
    ".control" \
    "set num_threads=1" \
    "set wr_singlescale" \
    "set wr_vecnames" \
    {alter vlowgain dc = $&supply} \
    {*}[small_signal_lines] \
    {*}[stepped_lines [lmap node $::p1db::nodes {format $::p1db::node_format $node}] $stages]]
if {$two_tone} {
    lappend lines {*}[two_tone_lines]
}
lappend lines ".endc" ".end"
set transistor_here [simulate transistors $lines 3600]

# Read the transistors' band figures
if {[catch {band_figures $transistor_here} transistor]} {
    abort "transistor band figures: $transistor"
}
say [format "transistors: low-gain band average %.3f dB, Sdd21 min %.2f dB, NF %.2f dB" \
    [dict get $transistor average] [dict get $transistor sdd21_min] [dict get $transistor nf_max]]

# Read the transistors' steps
if {[catch {::p1db::measure $transistor_here} steps]} {
    abort "transistor steps: $steps"
}
if {[catch {dlna_p1db::bias_lines $steps} bias]} {
    abort "transistor bias: $bias"
}
set transistor_p1db [dict get $steps p1db_dbm]
coilspan::bench::write_steps [file join $folder steps.txt] $steps
say [format "transistors: P1dB %.3f dBm" $transistor_p1db]

# Read the transistors' two tones
if {$two_tone} {
    if {[catch {coilspan::tones::measure $transistor_here} transistor_tones]} {
        abort "transistor tones: $transistor_tones"
    }
    coilspan::bench::write_tones [file join $folder tones.txt] $two_tone_dbm $transistor_tones
}

# Fit the low path's small signal and its nonlinearity
set small_file [file join $folder low_small_parameters.txt]
set nonlinear_file [file join $folder low_nonlinear_parameters.txt]
file delete -force $small_file $nonlinear_file
say "fitting the low path"
if {[catch {exec python3 [file join $root model dlna_fit.py] --mode low \
        --sp [file join $transistor_here wide_sp.txt] \
        --noise [file join $transistor_here band_noise.txt] \
        --out $small_file >@stdout 2>@stderr} message]} {
    abort "small-signal fit: $message"
}
set tones_option {}
if {$two_tone} {
    set tones_option [list --tones [file join $folder tones.txt]]
}
if {[catch {exec python3 [file join $root model low_fit.py] --steps [file join $folder steps.txt] \
        {*}$tones_option --out $nonlinear_file >@stdout 2>@stderr} message]} {
    abort "nonlinear fit: $message"
}
set card {}
foreach path [list $small_file $nonlinear_file] {
    set channel [open $path]
    lappend card {*}[split [string trim [read $channel]] \n]
    close $channel
}
foreach name {low_gain low_cubic low_limit low_order} {
    if {![regexp -line "^\\+ $name=(\\S+)\$" [join $card \n] -> value] || ![coilspan::finite $value]} {
        abort "the fit gave no finite $name"
    }
}

# Compile the model
set osdi [file join $folder dlna_half.osdi]
coilspan::bench::compile_model [file join $root model dlna_half.va] $osdi

# Run the model in low gain, its lowgain pin at the corner's supply
# The model's session takes the transistors' drives and readers, so both are read alike.
coilspan::bench::require {SIGNOFF_VDD}
set lines [list "coil-span low-gain bench, model" \
    ".param vdd=$::env(SIGNOFF_VDD)" \
    ".include [file join $root spice dlna_model.spice]" \
    ".model dlna_half_fit dlna_half" {*}$card \
    "Vlowgain dlg 0 {vdd}" "Rlowgain dlg lowgain 1k" \
    "Vbalun bal 0 dc 0 ac 1" "Ebalunp xp 0 bal 0 0.5" "Ebalunn xn 0 bal 0 -0.5" \
    "Xdlna rfinp rfinn rfoutp rfoutn lowgain dlna_model" \
    {*}[driver_lines] \
    ".control" \
    "pre_osdi $osdi" \
    "set num_threads=1" \
    "set wr_singlescale" \
    "set wr_vecnames" \
    "sp lin $points $fstart $fstop" \
    "wrdata band_sp.txt $vectors" \
    "destroy all" \
    {*}[stepped_lines {} {}] \
    {*}[two_tone_lines] \
    ".endc" ".end"]
set model_here [simulate model $lines 900 [file join $folder model]]

# Read the model's figures
if {[catch {band_figures $model_here} fitted]} {
    abort "model band figures: $fitted"
}
set ::p1db::nodes {}
set ::p1db::means {}
if {[catch {::p1db::measure $model_here} model_steps]} {
    abort "model steps: $model_steps"
}
set model_p1db [dict get $model_steps p1db_dbm]
if {[catch {coilspan::tones::measure $model_here} model_tones]} {
    abort "model tones: $model_tones"
}
set model_iip3 [dict get $model_tones iip3_dbm]
coilspan::bench::write_steps [file join $folder model_steps.txt] $model_steps
coilspan::bench::write_tones [file join $folder model_tones.txt] $two_tone_dbm $model_tones
say [format "model: band average %.3f dB, P1dB %.3f dBm, IIP3 %.3f dBm" \
    [dict get $fitted average] $model_p1db $model_iip3]

# Print the figures
foreach line $bias {
    puts $line
}
figure transistor_p1db_dbm $transistor_p1db
figure transistor_band_average_db [dict get $transistor average]
if {$two_tone} {
    figure transistor_iip3_dbm [dict get $transistor_tones iip3_dbm]
    figure transistor_iip3_lower_dbm [dict get $transistor_tones iip3_lower_dbm]
    figure transistor_iip3_upper_dbm [dict get $transistor_tones iip3_upper_dbm]
}

figure model_band_average_db [dict get $fitted average]
figure gain_error_db [expr {abs([dict get $fitted average] - [dict get $transistor average])}]
figure p1db_dbm $model_p1db
figure iip3_dbm $model_iip3
figure iip3_minus_p1db_db [expr {$model_iip3 - $model_p1db}]
if {$two_tone} {
    figure p1db_difference_db [expr {$model_p1db - $transistor_p1db}]
    figure iip3_difference_db [expr {$model_iip3 - [dict get $transistor_tones iip3_dbm]}]
}

# Print the CPU time, ngspice, OpenVAF and the fits included
# Print the group delay of Sdd21 at each channel centre, from the band sweeps
dict for {channel delay} [dict get $transistor delays] {
    figure gd_transistor_ch${channel}_ps $delay
    figure gd_model_ch${channel}_ps [dict get $fitted delays $channel]
}

figure cpu_s [coilspan::bench::cpu_seconds]
say "done"
