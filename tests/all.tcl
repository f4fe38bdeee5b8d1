# coil-span tcltest suite

package require Tcl 8.6

set here [file dirname [file normalize [info script]]]
set shell [info nameofexecutable]

array set totals {Total 0 Passed 0 Skipped 0 Failed 0}
set known_misses {}
set other_skips {}
set file_errors {}

# Find the test files
set files [lsort [glob -nocomplain -directory $here *.test]]
if {[llength $files] == 0} {
    puts "no test files in $here"
    puts "0 passed, 1 failed"
    exit 1
}

# Run each file in its own tclsh
#
# Arguments go on to tcltest, so "-constraints knownMiss" runs the listed
# misses as well.
foreach file $files {
    set name [file tail $file]
    puts "running $name"
    flush stdout
    set counted 0
    set command [list $shell $file -verbose {pass body skip error} {*}$argv]
    set channel [open |[concat $command [list 2>@1]] r]
    while {[gets $channel line] >= 0} {
        puts $line
        flush stdout

        # Collect the counts and the skipped tests
        if {[regexp {^[^:]+:\tTotal\t(\d+)\tPassed\t(\d+)\tSkipped\t(\d+)\tFailed\t(\d+)} \
                $line -> total passed skipped failed]} {
            incr totals(Total) $total
            incr totals(Passed) $passed
            incr totals(Skipped) $skipped
            incr totals(Failed) $failed
            set counted 1
        } elseif {[regexp {^\+\+\+\+ (\S+) SKIPPED: (.*)$} $line -> test reason]} {
            if {"knownMiss" in $reason} {
                lappend known_misses $test
            } else {
                lappend other_skips $test $reason
            }
        }
    }

    # Count a file that crashed or printed no counts as one failure
    if {[catch {close $channel} message]} {
        lappend file_errors $name "exited with an error: $message"
    } elseif {!$counted} {
        lappend file_errors $name "printed no tcltest counts"
    }
}

# Report
puts ""
puts "Total\t$totals(Total)\tPassed\t$totals(Passed)\tSkipped\t$totals(Skipped)\tFailed\t$totals(Failed)"
foreach test $known_misses {
    puts "known miss: $test"
}
foreach {test reason} $other_skips {
    puts "skipped: $test, constraint $reason not met"
}
foreach {name reason} $file_errors {
    puts "test file error: $name $reason, counted as one failure"
}
set failed [expr {$totals(Failed) + [llength $file_errors] / 2}]
puts "$totals(Passed) passed, $failed failed"
exit [expr {$failed > 0}]
