# Command bench helpers

namespace eval ::coilspan::bench {
    namespace path ::coilspan
    namespace export say figure figure_line abort require

    # Trim bits, most significant first
    variable bits {3 2 1 0}

    # Name that a bench's progress lines start with
    variable name bench
}

# Report progress on standard error
proc ::coilspan::bench::say {text} {
    variable name
    puts stderr "$name: $text"
}

# Format a figure as signoff reads it
proc ::coilspan::bench::figure_line {figure value} {
    format "%s = %.6g" $figure $value
}

# Print a figure
proc ::coilspan::bench::figure {figure value} {
    puts [figure_line $figure $value]
}

# Stop the bench with a failure
proc ::coilspan::bench::abort {text} {
    say "FAILED: $text"
    exit 1
}

# Stop the bench unless each environment variable is set
proc ::coilspan::bench::require {names} {
    foreach variable $names {
        if {![info exists ::env($variable)] || $::env($variable) eq ""} {
            abort "$variable is not set"
        }
    }
}

# Control lines that set the trim drivers to one code
#
# The lines expect the supply level in the control variable high, as the
# benches set it from v(sup) after their first operating point.
proc ::coilspan::bench::code_lines {code} {
    variable bits
    if {![string is integer -strict $code] || $code < 0 || $code > 15} {
        fail [list BENCH BADCODE $code] "bench::code_lines: \"$code\" is not a trim code from 0 to 15"
    }
    set lines {}
    foreach bit $bits {
        set level [expr {($code >> $bit) & 1}]
        lappend lines "let level = $level*\$high" "alter vtrim$bit dc = \$&level"
    }
    return $lines
}

# Write a file through a temporary name, so that a failed write leaves none
proc ::coilspan::bench::write_file {path lines} {
    set part $path.part
    set channel [open $part w]
    puts -nonewline $channel [join $lines \n]\n
    close $channel
    file rename -force $part $path
}

# Refuse a run whose operating point fell back to a transient one
# ngspice falls back silently when an operating point fails, so a run's figures would then not be
# those of a settled circuit.
proc ::coilspan::bench::require_settled {log} {
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {[string match "*Transient op started*" $text]} {
        abort "an operating point fell back to a transient one (log $log), so its figures are not those of a settled circuit"
    }
}

# Compile a Verilog-A model with OpenVAF into a run folder
proc ::coilspan::bench::compile_model {source osdi} {
    if {[auto_execok openvaf] eq ""} {
        abort "openvaf is not on PATH"
    }
    file delete -force $osdi
    say "compiling $source"
    if {[catch {exec openvaf $source -o $osdi 2>@1} message]} {
        abort "openvaf: $message"
    }
    if {![file isfile $osdi]} {
        abort "openvaf left no $osdi"
    }
}

# Pick the trimmed code from band averages, or the nearest code when none lands within reach
proc ::coilspan::bench::pick_code {averages target} {
    if {[catch {coilspan::trim::nearest $averages $target} choice]} {
        abort "trim: $choice"
    }
    lassign $choice code miss
    if {$miss ne ""} {
        say "trim: $miss"
        say "the figures follow the nearest code, $code"
    }
    say [format "trimmed to code %d, band average %.3f dB" $code [dict get $averages $code]]
    return $code
}

# Write the levels of a stepped tone, for a fit and the plots
proc ::coilspan::bench::write_steps {path steps} {
    set lines [list "input_dbm output_dbm"]
    foreach input [dict get $steps inputs] output [dict get $steps outputs] {
        lappend lines "$input $output"
    }
    write_file $path $lines
}

# Write the levels of a two-tone run, for a fit and the plots
proc ::coilspan::bench::write_tones {path input_dbm tones} {
    set lines [list "input_dbm $input_dbm"]
    foreach name {output1_dbm output2_dbm lower_dbm upper_dbm iip3_dbm} {
        lappend lines "$name [dict get $tones $name]"
    }
    write_file $path $lines
}

# CPU seconds of this process and its waited-for children
proc ::coilspan::bench::cpu_seconds {} {
    set channel [open /proc/self/stat]
    set text [read $channel]
    close $channel
    set fields [split [string trim [lindex [split $text ")"] end]] " "]
    set ticks [expr {[lindex $fields 11] + [lindex $fields 12] + [lindex $fields 13] + [lindex $fields 14]}]
    expr {$ticks / 100.0}
}

# Leading comment lines of a netlist, which name where it came from
proc ::coilspan::bench::netlist_notes {path} {
    set text [spice::read_text $path NETLIST bench::netlist_notes]
    set notes {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[string index $line 0] ne "*"} {
            break
        }
        lappend notes [string trim [string range $line 1 end]]
    }
    return $notes
}
