# Trim code choice tests

package require tcltest 2.5
namespace import ::tcltest::*
testConstraint knownMiss 0
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require coilspan 0.1

# Run a script and return its errorcode
proc errorcode {script} {
    if {[catch {uplevel 1 $script} result options] != 1} {
        return "no error, result: $result"
    }
    dict get $options -errorcode
}

# Nearest code

test pick-1.1 {the code nearest the target wins} -body {
    coilspan::trim::pick {0 10.0 4 11.1 7 12.1 11 13.2 15 14.0} 12.0
} -result 7

test pick-1.2 {unequal gains pick the nearer code in either order} -body {
    list [coilspan::trim::pick {5 11.8 6 12.3} 12.0] \
        [coilspan::trim::pick {6 12.3 5 11.8} 12.0] \
        [coilspan::trim::pick {5 12.3 6 11.8} 12.0] \
        [coilspan::trim::pick {6 11.8 5 12.3} 12.0]
} -result {5 5 6 6}

test pick-1.3 {a tie goes to the lower code in either order} -body {
    list [coilspan::trim::pick {4 11.5 9 12.5} 12.0] [coilspan::trim::pick {9 12.5 4 11.5} 12.0]
} -result {4 4}

test pick-1.4 {a single code within the window is picked} -body {
    coilspan::trim::pick {8 12.9} 12.0
} -result 8

test pick-1.5 {a wider window reaches a far code} -body {
    coilspan::trim::pick {15 10.5} 12.0 2.0
} -result 15

# No code within the window

test pick-2.1 {no code within 1 dB names the nearest high code} -body {
    errorcode {coilspan::trim::pick {0 8.0 7 9.0 15 10.5} 12.0}
} -result {COILSPAN TRIM NOREACH 15 1.500}

test pick-2.2 {no code within 1 dB names the nearest low code} -body {
    errorcode {coilspan::trim::pick {15 16.0 0 13.6 7 14.8} 12.0}
} -result {COILSPAN TRIM NOREACH 0 1.600}

test pick-2.3 {the message names the code, its value and the target} -body {
    catch {coilspan::trim::pick {0 13.6 15 16.0} 12.0} message
    set message
} -result {trim::pick: no code within 1.0 dB of target 12.0 dB, nearest is code 0 at 13.6 dB, 1.600 dB away}

# Bad values

test pick-3.1 {one non-finite code fails naming it} -body {
    list [errorcode {coilspan::trim::pick {3 12.0 8 nan 11 13.0} 12.0}] \
        [errorcode {coilspan::trim::pick {3 12.0 8 12.5 11 -inf} 12.0}]
} -result {{COILSPAN TRIM BADVALUE 8} {COILSPAN TRIM BADVALUE 11}}

test pick-3.2 {a missing value at a code fails naming it} -body {
    errorcode {coilspan::trim::pick {3 12.0 8 {}} 12.0}
} -result {COILSPAN TRIM BADVALUE 8}

test pick-3.3 {a bad value wins over a code out of reach} -body {
    errorcode {coilspan::trim::pick {0 20.0 12 garbage} 12.0}
} -result {COILSPAN TRIM BADVALUE 12}

# Garbled and missing input

test pick-4.1 {garbled averages fail} -body {
    list [errorcode {coilspan::trim::pick {0 12.0 7} 12.0}] \
        [errorcode {coilspan::trim::pick "0 \{12.0" 12.0}]
} -result {{COILSPAN TRIM GARBLED} {COILSPAN TRIM GARBLED}}

test pick-4.2 {no averages fail} -body {
    errorcode {coilspan::trim::pick {} 12.0}
} -result {COILSPAN TRIM EMPTY}

test pick-4.3 {a code outside 0 to 15 fails} -body {
    list [errorcode {coilspan::trim::pick {16 12.0} 12.0}] \
        [errorcode {coilspan::trim::pick {-1 12.0} 12.0}] \
        [errorcode {coilspan::trim::pick {mid 12.0} 12.0}]
} -result {{COILSPAN TRIM BADCODE 16} {COILSPAN TRIM BADCODE -1} {COILSPAN TRIM BADCODE mid}}

test pick-4.4 {a bad target or window fails} -body {
    list [errorcode {coilspan::trim::pick {7 12.0} nan}] \
        [errorcode {coilspan::trim::pick {7 12.0} {}}] \
        [errorcode {coilspan::trim::pick {7 12.0} 12.0 -1}]
} -result {{COILSPAN TRIM BADTARGET} {COILSPAN TRIM BADTARGET} {COILSPAN TRIM BADWINDOW}}

# Nearest code

test nearest-1.1 {a code within the window comes back with no message} -body {
    coilspan::trim::nearest {0 10.0 7 12.1 15 14.0} 12.0
} -result {7 {}}

test nearest-1.2 {no code within the window gives the nearest code and the message, in either order} -body {
    list [coilspan::trim::nearest {0 8.0 15 10.5} 12.0] [coilspan::trim::nearest {15 10.5 0 8.0} 12.0]
} -result {{15 {trim::pick: no code within 1.0 dB of target 12.0 dB, nearest is code 15 at 10.5 dB, 1.500 dB away}} {15 {trim::pick: no code within 1.0 dB of target 12.0 dB, nearest is code 15 at 10.5 dB, 1.500 dB away}}}

test nearest-1.3 {a non-finite or missing band average still fails} -body {
    list [errorcode {coilspan::trim::nearest {0 12.0 8 nan} 12.0}] \
        [errorcode {coilspan::trim::nearest {} 12.0}]
} -result {{COILSPAN TRIM BADVALUE 8} {COILSPAN TRIM EMPTY}}

cleanupTests
