# Trim code choice

namespace eval ::coilspan::trim {
    namespace path ::coilspan

    # Trim codes
    variable first_code 0
    variable last_code 15

    # Typical mid-code band-average S21 in dB, from the lna bench at tt on the extracted core
    variable target_db 16.26

    # Typical mid-code band-average Sdd21 of dlna in dB, from the dlna bench at tt on the extracted core
    variable differential_target_db 16.53
}

# Pick the trim code nearest a target band-average S21
#
# averages is a dict of code to band-average S21 in dB. Returns the code
# whose value is nearest target. The lower code wins a tie.
proc ::coilspan::trim::pick {averages target {window 1.0}} {
    variable first_code
    variable last_code
    set caller trim::pick

    # Check the arguments
    if {[catch {dict size $averages} size]} {
        fail [list TRIM GARBLED] "$caller: averages is not a dict of code to dB: $size"
    }
    if {$size == 0} {
        fail [list TRIM EMPTY] "$caller: no codes given"
    }
    set goal [number $target]
    if {$goal eq ""} {
        fail [list TRIM BADTARGET] "$caller: target is not a finite number: \"$target\""
    }
    set limit [number $window]
    if {$limit eq "" || $limit < 0} {
        fail [list TRIM BADWINDOW] "$caller: window is not a finite number of dB at or above 0: \"$window\""
    }

    # Check the codes
    foreach code [dict keys $averages] {
        if {![regexp {^(0|[1-9][0-9]*)$} $code] || $code < $first_code || $code > $last_code} {
            fail [list TRIM BADCODE $code] \
                "$caller: \"$code\" is not a trim code from $first_code to $last_code"
        }
    }
    set codes [lsort -integer [dict keys $averages]]

    # Check the values
    foreach code $codes {
        set word [dict get $averages $code]
        if {[number $word] eq ""} {
            fail [list TRIM BADVALUE $code] \
                "$caller: code $code has no finite band average: \"$word\""
        }
    }

    # Find the nearest code
    set best {}
    foreach code $codes {
        set distance [expr {abs([number [dict get $averages $code]] - $goal)}]
        if {$best eq "" || $distance < $best_distance} {
            set best $code
            set best_distance $distance
        }
    }
    if {$best_distance > $limit} {
        set value [number [dict get $averages $best]]
        fail [list TRIM NOREACH $best [format %.3f $best_distance]] \
            "$caller: no code within $limit dB of target $goal dB, nearest is code $best at $value dB, [format %.3f $best_distance] dB away"
    }
    return $best
}

# Pick the trim code, or the nearest one when none lands in the window
#
# Returns a list of the code and the trim procedure's message, which is
# empty when the code lies within the window. Every other failure of pick
# is raised as it is, so that a bench can print its figures at the nearest
# code and still fail on a missing or non-finite band average.
proc ::coilspan::trim::nearest {averages target {window 1.0}} {
    if {[catch {pick $averages $target $window} code options]} {
        set reason [dict get $options -errorcode]
        if {[lrange $reason 0 2] ne {COILSPAN TRIM NOREACH}} {
            return -options $options $code
        }
        return [list [lindex $reason 3] $code]
    }
    return [list $code ""]
}
