# Mixed-mode S-parameters of a differential two-port

namespace eval ::coilspan::mixed {
    namespace path ::coilspan

    # Signals of the four single-ended ports
    variable signals {inp inn outp outn}

    # Every S vector of a four-port, as ngspice's .sp names them
    variable vectors {}
    foreach i {1 2 3 4} {
        foreach j {1 2 3 4} {
            lappend vectors S_${i}_$j
        }
    }
    unset i j

    # Centres of the IEEE 802.15.4z HRP channels inside 3.1 to 10.6 GHz, by channel number
    # Channels 4, 7, 11 and 15 share the centres of 2, 5, 9 and 13, so each centre is named once.
    variable channels {
        1 3494.4e6 2 3993.6e6 3 4492.8e6 5 6489.6e6 6 6988.8e6 8 7488.0e6
        9 7987.2e6 10 8486.4e6 12 8985.6e6 13 9484.8e6 14 9984.0e6
    }

    # Weights of each mode on the signals
    #
    # d1 is (a_inp - a_inn) / sqrt(2), c1 is (a_inp + a_inn) / sqrt(2), and
    # d2 and c2 the same at the output. Each mixed parameter is a sum of
    # four single-ended ones with these weights over 2.
    variable weights {
        d1 {inp 1 inn -1}
        d2 {outp 1 outn -1}
        c1 {inp 1 inn 1}
        c2 {outp 1 outn 1}
    }

    # Mixed-mode parameters, response mode and stimulus mode, then ports
    variable mixed_keys {
        dd11 dd12 dd21 dd22 dc11 dc12 dc21 dc22
        cd11 cd12 cd21 cd22 cc11 cc12 cc21 cc22
    }
}

# Complex arithmetic on {re im} pairs

# Sum of two complex numbers
proc ::coilspan::mixed::sum {a b} {
    lassign $a a_re a_im
    lassign $b b_re b_im
    list [expr {$a_re + $b_re}] [expr {$a_im + $b_im}]
}

# Difference of two complex numbers
proc ::coilspan::mixed::difference {a b} {
    lassign $a a_re a_im
    lassign $b b_re b_im
    list [expr {$a_re - $b_re}] [expr {$a_im - $b_im}]
}

# Product of two complex numbers
proc ::coilspan::mixed::product {a b} {
    lassign $a a_re a_im
    lassign $b b_re b_im
    list [expr {$a_re * $b_re - $a_im * $b_im}] [expr {$a_re * $b_im + $a_im * $b_re}]
}

# A complex number times a real factor
proc ::coilspan::mixed::scaled {a factor} {
    lassign $a a_re a_im
    list [expr {$factor * $a_re}] [expr {$factor * $a_im}]
}

# Magnitude of a complex number
proc ::coilspan::mixed::magnitude {a} {
    lassign $a a_re a_im
    expr {hypot($a_re, $a_im)}
}

# Read a list of complex numbers
#
# Each element must be a list of two finite numbers, {re im}. Returns them
# as doubles. Fails on a word that is not a list, on fewer than least
# values and on any element that is not such a pair.
proc ::coilspan::mixed::complexes {caller name values {least 1}} {
    if {[catch {llength $values} count]} {
        fail [list MIXED GARBLED $name] "$caller: $name is not a list: $count"
    }
    if {$count < $least} {
        fail [list MIXED EMPTY $name] \
            "$caller: $name holds $count values, at least $least are needed"
    }
    set result {}
    set index 0
    foreach pair $values {
        if {[catch {llength $pair} size] || $size != 2
                || [set re [number [lindex $pair 0]]] eq ""
                || [set im [number [lindex $pair 1]]] eq ""} {
            fail [list MIXED VALUE $name $index] \
                "$caller: $name element $index is not a complex number {re im} of finite numbers: \"$pair\""
        }
        lappend result [list $re $im]
        incr index
    }
    return $result
}

# Read a list of rising finite frequencies
proc ::coilspan::mixed::frequencies {caller freqs} {
    if {[catch {llength $freqs} count]} {
        fail [list MIXED GARBLED frequency] "$caller: frequency is not a list: $count"
    }
    if {$count == 0} {
        fail [list MIXED EMPTY frequency] "$caller: frequency holds no values"
    }
    set result {}
    set index 0
    foreach word $freqs {
        set value [number $word]
        if {$value eq ""} {
            fail [list MIXED VALUE frequency $index] \
                "$caller: frequency element $index is not a finite number: \"$word\""
        }
        if {$index > 0 && $value <= [lindex $result end]} {
            fail [list MIXED ORDER frequency $index] \
                "$caller: frequencies do not rise at element $index ([lindex $result end] then $value)"
        }
        lappend result $value
        incr index
    }
    return $result
}

# Read a four-port from a wrdata table
#
# The file must come from wrdata with wr_vecnames and wr_singlescale set,
# holding frequency and the sixteen complex vectors S_1_1 to S_4_4 in any
# column order. Returns a dict of frequency and of ij for i and j from 1
# to 4, each a list of {re im} per frequency.
proc ::coilspan::mixed::read_fourport {path} {
    set caller mixed::read_fourport

    # Read the columns
    set columns {frequency}
    for {set i 1} {$i <= 4} {incr i} {
        for {set j 1} {$j <= 4} {incr j} {
            lappend columns "real(S_${i}_$j)" "imag(S_${i}_$j)"
        }
    }
    set table [spice::read_table $path $columns]

    # Check the frequencies
    set fourport [dict create frequency [frequencies "$caller: $path" [dict get $table frequency]]]

    # Pair the parts
    for {set i 1} {$i <= 4} {incr i} {
        for {set j 1} {$j <= 4} {incr j} {
            set values {}
            foreach re [dict get $table "real(S_${i}_$j)"] im [dict get $table "imag(S_${i}_$j)"] {
                lappend values [list $re $im]
            }
            dict set fourport $i$j $values
        }
    }
    return $fourport
}

# Check a port order
#
# Returns a dict of each signal to its port number from 1 to 4.
proc ::coilspan::mixed::ports {caller order} {
    variable signals

    if {[catch {llength $order} count]} {
        fail [list MIXED PORTS GARBLED] "$caller: order is not a list: $count"
    }
    set ports {}
    set port 0
    foreach name $order {
        incr port
        if {$name ni $signals} {
            fail [list MIXED PORTS UNKNOWN $name] \
                "$caller: order names an unknown signal \"$name\", the signals are $signals"
        }
        if {[dict exists $ports $name]} {
            fail [list MIXED PORTS REPEATED $name] \
                "$caller: order names $name more than once: $order"
        }
        dict set ports $name $port
    }
    foreach name $signals {
        if {![dict exists $ports $name]} {
            fail [list MIXED PORTS MISSING $name] \
                "$caller: order does not name $name: $order"
        }
    }
    return $ports
}

# Convert a four-port to mixed mode
#
# fourport is a dict as read_fourport returns, with 50 ohm ports. order
# names the signal of ports 1 to 4, by default that of ngspice's four-port
# .sp, which is also the order that scikit-rf's se2gmm takes with p = 2.
# Returns a dict of frequency and the sixteen mixed-mode parameters,
# differential to 100 ohm and common mode to 25 ohm, each a list of
# {re im} per frequency. The first letter of a key is the mode of the
# response and the second that of the stimulus, so dc21 is the
# differential output for a common-mode input, and in the default order
# dd21 is (S31 - S32 - S41 + S42) / 2.
proc ::coilspan::mixed::convert {fourport {order {inp inn outp outn}}} {
    variable weights
    variable mixed_keys
    set caller mixed::convert

    # Check the arguments
    set ports [ports $caller $order]
    if {[catch {dict size $fourport} size]} {
        fail [list MIXED GARBLED fourport] "$caller: fourport is not a dict: $size"
    }
    if {![dict exists $fourport frequency]} {
        fail [list MIXED KEY frequency] "$caller: fourport has no frequency"
    }
    set freqs [frequencies $caller [dict get $fourport frequency]]
    set count [llength $freqs]
    set single {}
    for {set i 1} {$i <= 4} {incr i} {
        for {set j 1} {$j <= 4} {incr j} {
            if {![dict exists $fourport $i$j]} {
                fail [list MIXED KEY $i$j] "$caller: fourport has no S$i$j"
            }
            set values [complexes $caller $i$j [dict get $fourport $i$j]]
            if {[llength $values] != $count} {
                fail [list MIXED LENGTH $i$j] \
                    "$caller: S$i$j holds [llength $values] values, frequency holds $count"
            }
            dict set single $i$j $values
        }
    }

    # Sum the weighted single-ended parameters
    set result [dict create frequency $freqs]
    foreach key $mixed_keys {
        set row [string index $key 0][string index $key 2]
        set column [string index $key 1][string index $key 3]
        set values [lrepeat $count {0.0 0.0}]
        foreach {out out_weight} [dict get $weights $row] {
            foreach {in in_weight} [dict get $weights $column] {
                set part [dict get $single [dict get $ports $out][dict get $ports $in]]
                set factor [expr {0.5 * $out_weight * $in_weight}]
                set values [lmap total $values value $part {
                    sum $total [scaled $value $factor]
                }]
            }
        }
        dict set result $key $values
    }
    return $result
}

# Magnitude in dB of a list of complex numbers
proc ::coilspan::mixed::db {values} {
    set caller mixed::db

    set values [complexes $caller values $values]
    set result {}
    set index 0
    foreach value $values {
        set size [magnitude $value]
        if {$size == 0} {
            fail [list MIXED ZERO values $index] "$caller: values element $index is 0, which has no dB"
        }
        lappend result [expr {20.0 * log10($size)}]
        incr index
    }
    return $result
}

# Rollett stability factor of a two-port
#
# Returns a dict of k, the Rollett K, and delta, the magnitude of
# S11 S22 - S12 S21, each a list per frequency.
proc ::coilspan::mixed::rollett {s11 s12 s21 s22} {
    set caller mixed::rollett

    # Check the arguments
    foreach name {s11 s12 s21 s22} {
        set $name [complexes $caller $name [set $name]]
    }
    foreach name {s12 s21 s22} {
        if {[llength [set $name]] != [llength $s11]} {
            fail [list MIXED LENGTH $name] \
                "$caller: $name holds [llength [set $name]] values, s11 holds [llength $s11]"
        }
    }

    # Work out each frequency
    set ks {}
    set deltas {}
    set index 0
    foreach a $s11 b $s12 c $s21 d $s22 {

        # Squares of values near the double limit overflow, and Tcl raises
        # an error on a difference of two infinities
        if {[catch {
            set loop [product $b $c]
            set loop_size [magnitude $loop]
            set delta [magnitude [difference [product $a $d] $loop]]
            set input [magnitude $a]
            set output [magnitude $d]
        }]} {
            set loop_size 1.0
            set delta Inf
        }
        if {$loop_size == 0} {
            fail [list MIXED UNILATERAL $index] \
                "$caller: S12 S21 is 0 at element $index, so K is not defined"
        }
        if {![finite $delta] || [catch {
            expr {(1.0 - $input * $input - $output * $output + $delta * $delta) / (2.0 * $loop_size)}
        } k] || ![finite $k]} {
            fail [list MIXED RANGE $index] \
                "$caller: K or delta at element $index is out of the double range"
        }
        lappend ks $k
        lappend deltas $delta
        incr index
    }
    dict create k $ks delta $deltas
}

# Group delay of a transfer over a sweep
#
# freqs is a rising list of frequencies in Hz, values the complex transfer
# {re im} at each, and asked the frequencies in Hz to give the delay at,
# each within the sweep. The phase is unwrapped along the sweep by taking
# the turn between neighbouring points that lies within pi, so the sweep
# must turn the phase by less than pi a step, a step below 1 / (2 tau) for
# a delay tau. The delay at a frequency is -1 / (2 pi) times the slope
# there of the parabola through the three sweep points nearest it, which
# on an even sweep and at a sweep point is the centred difference over one
# step either side. Returns the delay in s at each asked frequency.
proc ::coilspan::mixed::group_delay {freqs values asked} {
    set caller mixed::group_delay
    set pi [expr {acos(-1.0)}]

    # Check the arguments
    set freqs [frequencies $caller $freqs]
    set values [complexes $caller values $values 3]
    set count [llength $freqs]
    if {[llength $values] != $count} {
        fail [list MIXED LENGTH values] \
            "$caller: values holds [llength $values] values, frequency holds $count"
    }
    if {[catch {llength $asked} size] || $size == 0} {
        fail [list MIXED EMPTY asked] "$caller: asked holds no frequencies"
    }
    set first [lindex $freqs 0]
    set last [lindex $freqs end]
    set targets {}
    set index 0
    foreach word $asked {
        set f [number $word]
        if {$f eq ""} {
            fail [list MIXED VALUE asked $index] \
                "$caller: asked element $index is not a finite number: \"$word\""
        }
        if {$f < $first * (1 - 1e-12) || $f > $last * (1 + 1e-12)} {
            fail [list MIXED RANGE asked $index] \
                "$caller: asked frequency $f Hz lies outside the sweep from $first to $last Hz"
        }
        lappend targets $f
        incr index
    }

    # Unwrap the phase
    set phases {}
    set index 0
    foreach value $values {
        if {[magnitude $value] == 0} {
            fail [list MIXED ZERO values $index] "$caller: values element $index is 0, which has no phase"
        }
        lassign $value re im
        set phase [expr {atan2($im, $re)}]
        if {$index > 0} {
            set turn [expr {$phase - $previous}]
            set turn [expr {$turn - 2.0 * $pi * round($turn / (2.0 * $pi))}]
            set unwrapped [expr {[lindex $phases end] + $turn}]
        } else {
            set unwrapped $phase
        }
        lappend phases $unwrapped
        set previous $phase
        incr index
    }

    # Differentiate the parabola through the three nearest points
    set delays {}
    foreach f $targets {
        set nearest 0
        for {set k 1} {$k < $count} {incr k} {
            if {abs([lindex $freqs $k] - $f) < abs([lindex $freqs $nearest] - $f)} {
                set nearest $k
            }
        }
        set centre [expr {min(max($nearest, 1), $count - 2)}]
        lassign [lrange $freqs $centre-1 $centre+1] x0 x1 x2
        lassign [lrange $phases $centre-1 $centre+1] y0 y1 y2
        set slope [expr {$y0 * (2.0 * $f - $x1 - $x2) / (($x0 - $x1) * ($x0 - $x2))
            + $y1 * (2.0 * $f - $x0 - $x2) / (($x1 - $x0) * ($x1 - $x2))
            + $y2 * (2.0 * $f - $x0 - $x1) / (($x2 - $x0) * ($x2 - $x1))}]
        lappend delays [expr {-$slope / (2.0 * $pi)}]
    }
    return $delays
}

# Group delay of Sdd21 at each channel centre
#
# Takes a mixed-mode dict from convert and returns a dict of channel
# number to delay in ps.
proc ::coilspan::mixed::channel_delays_ps {mixed} {
    variable channels
    set delays [group_delay [dict get $mixed frequency] [dict get $mixed dd21] [dict values $channels]]
    set result [dict create]
    foreach channel [dict keys $channels] delay $delays {
        dict set result $channel [expr {1e12 * $delay}]
    }
    return $result
}
