# RF net wiring capacitance

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root tcl]
package require coilspan 0.1

# Estimated wire loads of the RF nets in fF, in print order, for each drawn core
# lna_core's extracted b1 and b2 hold the bottom plates of Cin and Cf1 and of Cc and Cf2 to substrate,
# about 35 and 33 fF, which its estimates leave out. dlna_core's estimates came from lna_core's extraction.
set estimates {
    lna_core {
        in 20 b1 25 e1 15 c1 30 f1 10 b2 25 c2 30 f2 10 out 20
    }
    dlna_core {
        inp 15 b1p 75 e1p 57 c1p 62 f1p 5 b2p 53 c2p 41 f2p 5 outp 20
        xbypassp_a 10 map 5 mbp 5 xstage2p_co 10
        inn 15 b1n 75 e1n 57 c1n 62 f1n 5 b2n 53 c2n 41 f2n 5 outn 20
        xbypassn_a 10 man 5 mbn 5 xstage2n_co 10
    }
}

# Pick the core, lna_core unless named
set core [expr {$argc > 0 ? [lindex $argv 0] : "lna_core"}]
if {![dict exists $estimates $core]} {
    puts stderr "wiring: no estimates for the core $core"
    exit 1
}
set estimates [dict get $estimates $core]

set coilspan::bench::name wiring
namespace import ::coilspan::bench::*

# Read the environment
coilspan::bench::require {SIGNOFF_NETLIST SIGNOFF_DIR}
set netlist $::env(SIGNOFF_NETLIST)
set folder $::env(SIGNOFF_DIR)
if {![file isdirectory $folder]} {
    abort "run folder $folder does not exist"
}
say "netlist $netlist"

# Sum the Cw lines of each net
if {[catch {
    coilspan::spice::wiring_capacitance $netlist [dict keys $estimates] $core
} totals]} {
    abort $totals
}

# Print each net against its estimate
set table [open [file join $folder wiring.txt] w]
puts $table "net extracted_ff estimate_ff excess_ff"
dict for {net estimate} $estimates {
    set extracted [expr {[dict get $totals $net] * 1e15}]
    set excess [expr {$extracted - $estimate}]
    say [format "%-11s extracted %7.3f fF, estimate %3d fF, excess %+8.3f fF" \
        $net $extracted $estimate $excess]
    puts $table [format "%s %.6g %d %.6g" $net $extracted $estimate $excess]
    figure ${net}_ff $extracted
    figure ${net}_excess_ff $excess
}
close $table

# Print the CPU time
figure cpu_s [coilspan::bench::cpu_seconds]
say "done"
