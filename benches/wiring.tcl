# RF net wiring capacitance

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root tcl]
package require coilspan 0.1

# Estimated wire loads of the RF nets in fF, in print order
# The extracted b1 and b2 hold the bottom plates of Cin and Cf1 and of Cc and Cf2 to substrate, about 35 and 33 fF, which the estimates leave out.
set estimates {
    in 20
    b1 25
    e1 15
    c1 30
    f1 10
    b2 25
    c2 30
    f2 10
    out 20
}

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
    coilspan::spice::wiring_capacitance $netlist [dict keys $estimates] lna_core
} totals]} {
    abort $totals
}

# Print each net against its estimate
set table [open [file join $folder wiring.txt] w]
puts $table "net extracted_ff estimate_ff excess_ff"
dict for {net estimate} $estimates {
    set extracted [expr {[dict get $totals $net] * 1e15}]
    set excess [expr {$extracted - $estimate}]
    say [format "%-3s extracted %7.3f fF, estimate %3d fF, excess %+8.3f fF" \
        $net $extracted $estimate $excess]
    puts $table [format "%s %.6g %d %.6g" $net $extracted $estimate $excess]
    figure ${net}_ff $extracted
    figure ${net}_excess_ff $excess
}
close $table

# Print the CPU time
figure cpu_s [coilspan::bench::cpu_seconds]
say "done"
