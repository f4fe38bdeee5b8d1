# Differential gain post script

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require coilspan 0.1

# Read the four-port that the deck wrote
if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "gain: SIGNOFF_DIR is not set"
    exit 1
}
if {[catch {
    set fourport [coilspan::mixed::read_fourport [file join $env(SIGNOFF_DIR) gain_fourport.txt]]
    set mixed [coilspan::mixed::convert $fourport]
    set sdd21 [coilspan::mixed::db [dict get $mixed dd21]]
    set lowest [dict get [coilspan::measure::worst_min $sdd21] value]
    set average [coilspan::measure::band_average [dict get $mixed frequency] $sdd21]
} message]} {
    puts stderr "gain: $message"
    exit 1
}

# Print Sdd21 in the band
puts "read [llength $sdd21] points from 3.1 to 10.6 GHz"
puts [format "sdd21_min_db = %.4f" $lowest]
puts [format "sdd21_band_average_db = %.4f" $average]
