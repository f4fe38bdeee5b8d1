# ngspice runner and wrdata reader tests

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
    coilspan-spice-[pid]]
file delete -force $scratch
file mkdir $scratch

# Run a script and return its errorcode
proc errorcode {script} {
    if {[catch {uplevel 1 $script} result options] != 1} {
        return "no error, result: $result"
    }
    dict get $options -errorcode
}

# Runner

test spice-1.1 {a clean deck runs in its folder and returns its log} -body {
    set folder [file join $scratch run_ok]
    set log [coilspan::spice::run [file join $cases tcl_rc_ac.cir] $folder 30]
    list [expr {$log eq [file join $folder ngspice.log]}] [file isfile $log] \
        [file isfile [file join $folder rc_ac.txt]]
} -result {1 1 1}

test spice-1.2 {a deck with an unknown model fails on its exit status} -body {
    errorcode {
        coilspan::spice::run [file join $cases tcl_bad_model.cir] [file join $scratch bad_model] 30
    }
} -result {COILSPAN SPICE EXIT 1}

test spice-1.3 {a deck that exits 0 with an error in its log fails} -body {
    lrange [errorcode {
        coilspan::spice::run [file join $cases missing_vector.cir] \
            [file join $scratch missing_vector] 30
    }] 0 2
} -result {COILSPAN SPICE LOGERROR}

test spice-1.4 {a missing deck fails} -body {
    lrange [errorcode {
        coilspan::spice::run [file join $cases tcl_no_such_deck.cir] [file join $scratch none] 30
    }] 0 2
} -result {COILSPAN SPICE NODECK}

test spice-1.5 {a long transient is killed at a 2 s limit} -body {
    set start [clock milliseconds]
    set code [errorcode {
        coilspan::spice::run [file join $cases long_tran.cir] [file join $scratch long] 2
    }]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    list $code [expr {$seconds >= 1.9 && $seconds < 8.0}]
} -result {{COILSPAN SPICE TIMEOUT 2} 1}

test spice-1.6 {a failed .meas passes unless the caller makes it fatal} -body {
    set deck [file join $cases tcl_meas_miss.cir]
    set log [coilspan::spice::run $deck [file join $scratch meas_pass] 30]
    set coilspan::spice::measure_fatal 1
    set code [lrange [errorcode {coilspan::spice::run $deck [file join $scratch meas_fatal] 30}] 0 2]
    list [file isfile $log] $code
} -cleanup {
    set coilspan::spice::measure_fatal 0
} -result {1 {COILSPAN SPICE LOGERROR}}

test spice-1.7 {ngspice missing from PATH fails} -setup {
    set saved_path $env(PATH)
    file mkdir [file join $scratch empty_bin]
} -body {
    set env(PATH) [file join $scratch empty_bin]
    array unset ::auto_execs
    errorcode {coilspan::spice::run [file join $cases tcl_rc_ac.cir] [file join $scratch no_tool] 30}
} -cleanup {
    set env(PATH) $saved_path
    array unset ::auto_execs
} -result {COILSPAN SPICE NOTOOL ngspice}

test spice-1.8 {a time-out that is not a whole number of seconds fails} -body {
    errorcode {coilspan::spice::run [file join $cases tcl_rc_ac.cir] [file join $scratch bad_arg] 0.5}
} -result {COILSPAN SPICE BADARG timeout_s}

# Reader on ngspice output

test table-1.1 {wrdata of an RC low-pass matches 1/(1 + j w R C)} -body {
    set folder [file join $scratch table_rc]
    coilspan::spice::run [file join $cases tcl_rc_ac.cir] $folder 30
    set table [coilspan::spice::read_table [file join $folder rc_ac.txt]]
    set tau [expr {1e3 * 1e-9}]
    set worst_complex 0.0
    set worst_db 0.0
    foreach f [dict get $table frequency] re [dict get $table real(v(out))] \
            im [dict get $table imag(v(out))] db [dict get $table gain_db] {
        set x [expr {2 * acos(-1) * $f * $tau}]
        set expected_re [expr {1.0 / (1.0 + $x * $x)}]
        set expected_im [expr {-$x / (1.0 + $x * $x)}]
        set expected_db [expr {-10.0 * log10(1.0 + $x * $x)}]
        set worst_complex [expr {max($worst_complex, abs($re - $expected_re), abs($im - $expected_im))}]
        set worst_db [expr {max($worst_db, abs($db - $expected_db))}]
    }
    list [dict keys $table] [llength [dict get $table frequency]] \
        [expr {$worst_complex < 1e-6}] [expr {$worst_db < 1e-5}]
} -result {{frequency real(v(out)) imag(v(out)) gain_db} 21 1 1}

# Reader on written cases

test table-2.1 {asked columns come back in the asked order} -body {
    set table [coilspan::spice::read_table [file join $cases table_real.txt] {v(in) time}]
    list [dict keys $table] [dict get $table v(in)]
} -result {{v(in) time} {0.0 0.01 0.02}}

test table-2.2 {a complex pair reads as real and imaginary parts} -body {
    set table [coilspan::spice::read_table [file join $cases table_complex.txt]]
    list [dict keys $table] [dict get $table real(v(out))] [dict get $table imag(v(out))]
} -result {{frequency real(v(out)) imag(v(out)) gain_db} {0.999960523 0.996067} {-0.00628293727 -0.062586}}

test table-2.3 {a column the header does not name fails} -body {
    errorcode {coilspan::spice::read_table [file join $cases table_real.txt] {v(out) v(nonode)}}
} -result {COILSPAN TABLE COLUMN v(nonode)}

test table-2.4 {a complex vector asked by its plain name fails with a hint} -body {
    set code [errorcode {coilspan::spice::read_table [file join $cases table_complex.txt] {v(out)}}]
    catch {coilspan::spice::read_table [file join $cases table_complex.txt] {v(out)}} message
    list $code [string match {*real(v(out)) and imag(v(out))*} $message]
} -result {{COILSPAN TABLE COLUMN v(out)} 1}

test table-2.5 {a garbled number fails naming line and column} -body {
    errorcode {coilspan::spice::read_table [file join $cases table_garbled.txt]}
} -result {COILSPAN TABLE VALUE 3 real(v(out))}

test table-2.6 {a short row fails} -body {
    errorcode {coilspan::spice::read_table [file join $cases table_short_row.txt]}
} -result {COILSPAN TABLE ROW 3}

test table-2.7 {nan fails} -body {
    errorcode {coilspan::spice::read_table [file join $cases table_nan.txt]}
} -result {COILSPAN TABLE VALUE 3 imag(v(out))}

test table-2.8 {-inf fails} -body {
    errorcode {coilspan::spice::read_table [file join $cases table_inf.txt]}
} -result {COILSPAN TABLE VALUE 3 imag(v(out))}

test table-2.9 {a header without rows fails} -body {
    lrange [errorcode {coilspan::spice::read_table [file join $cases table_header_only.txt]}] 0 2
} -result {COILSPAN TABLE EMPTY}

test table-2.10 {an empty file fails} -body {
    lrange [errorcode {coilspan::spice::read_table [file join $cases table_empty.txt]}] 0 2
} -result {COILSPAN TABLE EMPTY}

test table-2.11 {a file without vector names fails} -body {
    lrange [errorcode {coilspan::spice::read_table [file join $cases table_no_header.txt]}] 0 2
} -result {COILSPAN TABLE HEADER}

test table-2.12 {a missing file fails} -body {
    lrange [errorcode {coilspan::spice::read_table [file join $cases table_none.txt]}] 0 2
} -result {COILSPAN TABLE MISSING}

# Clean up
file delete -force $scratch
cleanupTests
