# Mixed-mode S-parameter tests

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
    coilspan-mixed-[pid]]
file delete -force $scratch
file mkdir $scratch

# Run a script and return its errorcode
proc errorcode {script} {
    if {[catch {uplevel 1 $script} result options] != 1} {
        return "no error, result: $result"
    }
    dict get $options -errorcode
}

# Round to a given number of decimals
proc rounded {value {places 6}} {
    format %.${places}f $value
}

set mixed_keys {dd11 dd12 dd21 dd22 dc11 dc12 dc21 dc22 cd11 cd12 cd21 cd22 cc11 cc12 cc21 cc22}
set fourport_keys {11 12 13 14 21 22 23 24 31 32 33 34 41 42 43 44}

# A known mixed-mode two-port
#
# Every parameter is nonzero, mode conversion included, and each is turned
# by 0.9 rad and grown by 30 % from one frequency to the next, so that no
# two frequencies hold the same values.
set known_freqs {3.1e9 6.85e9 10.6e9}
set known_base {
    dd11 {0.1 -0.2}    dd12 {0.05 0.02}   dd21 {3.0 -1.5}     dd22 {-0.15 0.1}
    dc11 {0.01 0.03}   dc12 {-0.02 0.005} dc21 {0.12 -0.04}   dc22 {0.03 0.02}
    cd11 {0.02 -0.01}  cd12 {0.004 0.006} cd21 {-0.08 0.05}   cd22 {0.015 -0.025}
    cc11 {0.6 0.3}     cc12 {0.01 -0.03}  cc21 {0.4 0.2}      cc22 {-0.5 0.1}
}
set known [dict create frequency $known_freqs]
foreach key $mixed_keys {
    lassign [dict get $known_base $key] re im
    set values {}
    for {set n 0} {$n < [llength $known_freqs]} {incr n} {
        set grow [expr {1.0 + 0.3 * $n}]
        set turn [expr {0.9 * $n}]
        lappend values [list [expr {$grow * ($re * cos($turn) - $im * sin($turn))}] \
            [expr {$grow * ($re * sin($turn) + $im * cos($turn))}]]
    }
    dict set known $key $values
}

# Build the single-ended four-port of a mixed-mode two-port
#
# Works S = M^T Smm M with the whole matrix M, rows d1 d2 c1 c2 and columns
# inp inn outp outn, so it shares no code with the conversion. order names
# the signal of ports 1 to 4.
proc compose {mixed {order {inp inn outp outn}}} {
    set half [expr {sqrt(0.5)}]
    set signals {inp inn outp outn}
    set modes {d1 d2 c1 c2}
    set matrix [list \
        [list $half -$half 0.0 0.0] \
        [list 0.0 0.0 $half -$half] \
        [list $half $half 0.0 0.0] \
        [list 0.0 0.0 $half $half]]
    set count [llength [dict get $mixed frequency]]
    set fourport [dict create frequency [dict get $mixed frequency]]
    foreach p {1 2 3 4} {
        set s [lsearch $signals [lindex $order $p-1]]
        foreach q {1 2 3 4} {
            set t [lsearch $signals [lindex $order $q-1]]
            set values {}
            for {set n 0} {$n < $count} {incr n} {
                set re 0.0
                set im 0.0
                for {set x 0} {$x < 4} {incr x} {
                    for {set y 0} {$y < 4} {incr y} {
                        set weight [expr {[lindex $matrix $x $s] * [lindex $matrix $y $t]}]
                        if {$weight == 0} {
                            continue
                        }
                        set key [string index [lindex $modes $x] 0][string index [lindex $modes $y] 0]
                        append key [string index [lindex $modes $x] 1][string index [lindex $modes $y] 1]
                        lassign [lindex [dict get $mixed $key] $n] part_re part_im
                        set re [expr {$re + $weight * $part_re}]
                        set im [expr {$im + $weight * $part_im}]
                    }
                }
                lappend values [list $re $im]
            }
            dict set fourport $p$q $values
        }
    }
    return $fourport
}

# Largest difference between two dicts of complex lists over the given keys
proc worst_error {first second keys} {
    set worst 0.0
    foreach key $keys {
        foreach a [dict get $first $key] b [dict get $second $key] {
            set worst [expr {max($worst, abs([lindex $a 0] - [lindex $b 0]), \
                abs([lindex $a 1] - [lindex $b 1]))}]
        }
    }
    return $worst
}

# Sort the keys of a conversion by how they compare with the known answer
#
# Returns the keys that came back the same, the keys that came back negated
# and any others, each to 1e-12. Every known value is far from 0, so no
# key can be both.
proc compare_signs {result keys} {
    global known
    set same {}
    set negated {}
    set other {}
    foreach key $keys {
        set plus 0.0
        set minus 0.0
        foreach a [dict get $result $key] b [dict get $known $key] {
            set plus [expr {max($plus, abs([lindex $a 0] - [lindex $b 0]), \
                abs([lindex $a 1] - [lindex $b 1]))}]
            set minus [expr {max($minus, abs([lindex $a 0] + [lindex $b 0]), \
                abs([lindex $a 1] + [lindex $b 1]))}]
        }
        if {$plus < 1e-12} {
            lappend same $key
        } elseif {$minus < 1e-12} {
            lappend negated $key
        } else {
            lappend other $key
        }
    }
    list $same $negated $other
}

# Write a four-port in wrdata form, one column pair a vector, in the given
# vector order
proc write_fourport {path fourport vectors} {
    set channel [open $path w]
    set header [format " %-24s" frequency]
    foreach vector $vectors {
        append header [format " %-24s %-24s" S_[string index $vector 0]_[string index $vector 1] \
            S_[string index $vector 0]_[string index $vector 1]]
    }
    puts $channel $header
    set n 0
    foreach freq [dict get $fourport frequency] {
        set line [format " %.17e" $freq]
        foreach vector $vectors {
            lassign [lindex [dict get $fourport $vector] $n] re im
            append line [format " % .17e % .17e" $re $im]
        }
        puts $channel $line
        incr n
    }
    close $channel
}

set known_fourport [compose $known]

# Conversion

test mixed-1.1 {a four-port built from a known mixed-mode two-port converts back to it} -body {
    set result [coilspan::mixed::convert $known_fourport]
    list [dict keys $result] [expr {[worst_error $result $known $mixed_keys] < 1e-9}] \
        [dict get $result frequency]
} -result [list [list frequency {*}$mixed_keys] 1 {3100000000.0 6850000000.0 10600000000.0}]

test mixed-1.2 {the known two-port differs from one frequency to the next} -body {
    set dd21 [dict get $known dd21]
    set dc21 [dict get $known dc21]
    list {*}[lmap value $dd21 {rounded [expr {hypot([lindex $value 0], [lindex $value 1])}]}] \
        [rounded [lindex $dc21 0 0]] [rounded [lindex $dc21 1 0]]
} -result [list [rounded [expr {hypot(3.0, 1.5)}]] [rounded [expr {1.3 * hypot(3.0, 1.5)}]] \
    [rounded [expr {1.6 * hypot(3.0, 1.5)}]] [rounded 0.12] \
    [rounded [expr {1.3 * (0.12 * cos(0.9) + 0.04 * sin(0.9))}]]]

test mixed-1.3 {dd21 and cd21 are the stated sums of single-ended terms} -body {
    set result [coilspan::mixed::convert $known_fourport]
    set worst 0.0
    foreach dd [dict get $result dd21] cd [dict get $result cd21] s31 [dict get $known_fourport 31] \
            s32 [dict get $known_fourport 32] s41 [dict get $known_fourport 41] s42 [dict get $known_fourport 42] {
        foreach part {0 1} {
            lassign [lmap s [list $s31 $s32 $s41 $s42] {lindex $s $part}] a b c d
            set worst [expr {max($worst, abs([lindex $dd $part] - ($a - $b - $c + $d) / 2.0), \
                abs([lindex $cd $part] - ($a - $b + $c - $d) / 2.0))}]
        }
    }
    expr {$worst < 1e-12}
} -result 1

test mixed-1.4 {two thru lines give unit dd21 and cc21, crossed ones negate dd21 only} -body {
    set zero {{0.0 0.0}}
    set one {{1.0 0.0}}
    set straight [dict create frequency 1e9]
    set crossed [dict create frequency 1e9]
    foreach key $fourport_keys {
        dict set straight $key [expr {$key in {13 31 24 42} ? $one : $zero}]
        dict set crossed $key [expr {$key in {14 41 23 32} ? $one : $zero}]
    }
    set answers {}
    foreach fourport [list $straight $crossed] {
        set result [coilspan::mixed::convert $fourport]
        set line {}
        foreach key $mixed_keys {
            lassign [lindex [dict get $result $key] 0] re im
            if {$re != 0 || $im != 0} {
                lappend line $key [list $re $im]
            }
        }
        lappend answers $line
    }
    set answers
} -result {{dd12 {1.0 0.0} dd21 {1.0 0.0} cc12 {1.0 0.0} cc21 {1.0 0.0}} {dd12 {-1.0 0.0} dd21 {-1.0 0.0} cc12 {1.0 0.0} cc21 {1.0 0.0}}}

# Port order
#
# Reading the four-port with a pair exchanged negates the mode whose two
# signals are exchanged, so each key with that mode on exactly one side
# changes sign and every other key stays.

test mixed-2.1 {outp and outn exchanged negate each key with d2 on one side} -body {
    compare_signs [coilspan::mixed::convert $known_fourport {inp inn outn outp}] $mixed_keys
} -result {{dd11 dd22 dc11 dc12 cd11 cd21 cc11 cc12 cc21 cc22} {dd12 dd21 dc21 dc22 cd12 cd22} {}}

test mixed-2.2 {inp and inn exchanged negate each key with d1 on one side} -body {
    compare_signs [coilspan::mixed::convert $known_fourport {inn inp outp outn}] $mixed_keys
} -result {{dd11 dd22 dc21 dc22 cd12 cd22 cc11 cc12 cc21 cc22} {dd12 dd21 dc11 dc12 cd11 cd21} {}}

test mixed-2.3 {both pairs exchanged keep dd and cc and negate every conversion term} -body {
    compare_signs [coilspan::mixed::convert $known_fourport {inn inp outn outp}] $mixed_keys
} -result {{dd11 dd12 dd21 dd22 cc11 cc12 cc21 cc22} {dc11 dc12 dc21 dc22 cd11 cd12 cd21 cd22} {}}

test mixed-2.4 {input and output exchanged swap ports 1 and 2 in every key} -body {
    set result [coilspan::mixed::convert $known_fourport {outp outn inp inn}]
    set swapped [dict create frequency $known_freqs]
    foreach key $mixed_keys {
        dict set swapped [string range $key 0 1][string map {1 2 2 1} [string range $key 2 3]] \
            [dict get $result $key]
    }
    list [expr {[worst_error $swapped $known $mixed_keys] < 1e-9}] \
        [expr {[worst_error $result $known {dd21}] > 1.0}]
} -result {1 1}

test mixed-2.5 {the interleaved order converts back, and read as the default it mixes the pairs} -body {
    set interleaved [compose $known {inp outp inn outn}]
    set right [coilspan::mixed::convert $interleaved {inp outp inn outn}]
    set wrong [coilspan::mixed::convert $interleaved]

    # Read as the default, port 2 is taken for inn and port 3 for outp, so
    # dd21 becomes (S(inn,inp) - S(inn,outp) - S(outn,inp) + S(outn,outp)) / 2
    # in signal terms
    set true [compose $known]
    set worst 0.0
    foreach got [dict get $wrong dd21] a [dict get $true 21] b [dict get $true 23] \
            c [dict get $true 41] d [dict get $true 43] {
        foreach part {0 1} {
            set expected [expr {([lindex $a $part] - [lindex $b $part] - [lindex $c $part] \
                + [lindex $d $part]) / 2.0}]
            set worst [expr {max($worst, abs([lindex $got $part] - $expected))}]
        }
    }
    list [expr {[worst_error $right $known $mixed_keys] < 1e-9}] [expr {$worst < 1e-12}] \
        [expr {[worst_error $wrong $known {dd21}] > 1.0}]
} -result {1 1 1}

test mixed-2.6 {an order with a name missing, repeated, unknown or garbled fails} -body {
    list [errorcode {coilspan::mixed::convert $known_fourport {inp inn outp}}] \
        [errorcode {coilspan::mixed::convert $known_fourport {inp inn outp outp}}] \
        [errorcode {coilspan::mixed::convert $known_fourport {inp inn outp out}}] \
        [errorcode {coilspan::mixed::convert $known_fourport {inp inn outp outn inp}}] \
        [errorcode {coilspan::mixed::convert $known_fourport {}}] \
        [errorcode {coilspan::mixed::convert $known_fourport "inp \{inn outp outn"}]
} -result {{COILSPAN MIXED PORTS MISSING outn} {COILSPAN MIXED PORTS REPEATED outp} {COILSPAN MIXED PORTS UNKNOWN out} {COILSPAN MIXED PORTS REPEATED inp} {COILSPAN MIXED PORTS MISSING inp} {COILSPAN MIXED PORTS GARBLED}}

# Conversion arguments

test mixed-3.1 {a missing, short, garbled or non-finite four-port parameter fails} -body {
    set no_23 [dict remove $known_fourport 23]
    set short $known_fourport
    dict set short 23 [lrange [dict get $known_fourport 23] 0 1]
    set nan $known_fourport
    dict set nan 23 [lreplace [dict get $known_fourport 23] 1 1 {0.5 nan}]
    set single $known_fourport
    dict set single 23 [lreplace [dict get $known_fourport 23] 2 2 {0.5}]
    set garbled $known_fourport
    dict set garbled 23 "\{0.5 0.1"
    list [errorcode {coilspan::mixed::convert $no_23}] [errorcode {coilspan::mixed::convert $short}] \
        [errorcode {coilspan::mixed::convert $nan}] [errorcode {coilspan::mixed::convert $single}] \
        [errorcode {coilspan::mixed::convert $garbled}]
} -result {{COILSPAN MIXED KEY 23} {COILSPAN MIXED LENGTH 23} {COILSPAN MIXED VALUE 23 1} {COILSPAN MIXED VALUE 23 2} {COILSPAN MIXED GARBLED 23}}

test mixed-3.2 {a garbled dict and frequencies that are missing, empty or do not rise fail} -body {
    set falling $known_fourport
    dict set falling frequency {3.1e9 3.1e9 10.6e9}
    set no_frequency [dict remove $known_fourport frequency]
    set empty [dict create frequency {}]
    list [errorcode {coilspan::mixed::convert "frequency \{1e9"}] \
        [errorcode {coilspan::mixed::convert {frequency 1e9 11}}] \
        [errorcode {coilspan::mixed::convert $falling}] \
        [errorcode {coilspan::mixed::convert $no_frequency}] \
        [errorcode {coilspan::mixed::convert $empty}]
} -result {{COILSPAN MIXED GARBLED fourport} {COILSPAN MIXED GARBLED fourport} {COILSPAN MIXED ORDER frequency 1} {COILSPAN MIXED KEY frequency} {COILSPAN MIXED EMPTY frequency}}

# Files

test mixed-4.1 {a four-port written in wrdata form in a shuffled column order reads back and converts} -body {
    set path [file join $scratch fourport.txt]
    set vectors [lsort -decreasing $fourport_keys]
    lassign [lrange $vectors 5 6] first second
    lset vectors 5 $second
    lset vectors 6 $first
    write_fourport $path $known_fourport $vectors
    set fourport [coilspan::mixed::read_fourport $path]
    set exact 1
    foreach key [list frequency {*}$fourport_keys] {
        foreach got [concat {*}[dict get $fourport $key]] wrote [concat {*}[dict get $known_fourport $key]] {
            if {$got != $wrote} {
                set exact 0
            }
        }
    }
    set result [coilspan::mixed::convert $fourport]
    list [dict keys $fourport] $exact [expr {[worst_error $result $known $mixed_keys] < 1e-9}]
} -result [list [list frequency {*}$fourport_keys] 1 1]

test mixed-4.2 {the committed garbled four-port fails naming line and column} -body {
    errorcode {coilspan::mixed::read_fourport [file join $cases mixed_garbled.txt]}
} -result {COILSPAN TABLE VALUE 3 real(S_2_1)}

test mixed-4.3 {the committed four-port without S_3_2 fails naming it} -body {
    errorcode {coilspan::mixed::read_fourport [file join $cases mixed_missing_vector.txt]}
} -result {COILSPAN TABLE COLUMN real(S_3_2)}

test mixed-4.4 {frequencies that do not rise, nan, a short row and a missing file fail} -body {
    set falling $known_fourport
    dict set falling frequency {3.1e9 6.85e9 5e9}
    write_fourport [file join $scratch falling.txt] $falling $fourport_keys
    write_fourport [file join $scratch nan.txt] $known_fourport $fourport_keys
    set channel [open [file join $scratch nan.txt] r]
    set text [read $channel]
    close $channel
    set lines [split $text \n]
    set fields [regexp -all -inline {\S+} [lindex $lines 2]]
    set nan_fields [lreplace $fields 30 30 nan]
    set short_fields [lrange $fields 0 end-1]
    foreach {name row} [list nan $nan_fields short $short_fields] {
        set channel [open [file join $scratch $name.txt] w]
        puts $channel [join [lreplace $lines 2 2 " [join $row { }]"] \n]
        close $channel
    }
    list [errorcode {coilspan::mixed::read_fourport [file join $scratch falling.txt]}] \
        [errorcode {coilspan::mixed::read_fourport [file join $scratch nan.txt]}] \
        [errorcode {coilspan::mixed::read_fourport [file join $scratch short.txt]}] \
        [lrange [errorcode {coilspan::mixed::read_fourport [file join $scratch none.txt]}] 0 2]
} -result {{COILSPAN MIXED ORDER frequency 2} {COILSPAN TABLE VALUE 3 imag(S_4_3)} {COILSPAN TABLE ROW 3} {COILSPAN TABLE MISSING}}

# Magnitude in dB

test mixed-5.1 {dB of 3 + 4j, -0.1j and 1e-3} -body {
    lmap value [coilspan::mixed::db {{3 4} {0 -0.1} {1e-3 0}}] {rounded $value 9}
} -result [list [rounded [expr {20 * log10(5)}] 9] [rounded -20 9] [rounded -60 9]]

test mixed-5.2 {dB of 0, of empty, garbled or non-finite input fails} -body {
    list [errorcode {coilspan::mixed::db {{1 0} {0 0}}}] \
        [errorcode {coilspan::mixed::db {}}] \
        [errorcode {coilspan::mixed::db "\{1 0"}] \
        [errorcode {coilspan::mixed::db {{1 0} {inf 0}}}] \
        [errorcode {coilspan::mixed::db {1 0}}]
} -result {{COILSPAN MIXED ZERO values 1} {COILSPAN MIXED EMPTY values} {COILSPAN MIXED GARBLED values} {COILSPAN MIXED VALUE values 1} {COILSPAN MIXED VALUE values 0}}

# Rollett K and delta

# A matched 6.02 dB attenuator has S11 = S22 = 0 and S12 = S21 = 0.5, so
# delta = -0.25 and K = (1 + 0.0625) / 0.5 = 2.125. With S11 = S22 = 0.5,
# S12 = 0.2 and S21 = 2, delta = 0.25 - 0.4 = -0.15 and
# K = (1 - 0.25 - 0.25 + 0.0225) / 0.8 = 0.653125; delta with the wrong
# sign would be 0.65. With S11 = 0.6j, S22 = 0.5j, S12 = 0.1 and S21 = -2,
# delta = -0.3 + 0.2 = -0.1 and K = (1 - 0.36 - 0.25 + 0.01) / 0.4 = 1.
test mixed-6.1 {K and delta of an attenuator and two two-ports worked by hand} -body {
    set result [coilspan::mixed::rollett {{0 0} {0.5 0} {0 0.6}} {{0.5 0} {0.2 0} {0.1 0}} \
        {{0.5 0} {2 0} {-2 0}} {{0 0} {0.5 0} {0 0.5}}]
    list [lmap value [dict get $result k] {rounded $value 9}] \
        [lmap value [dict get $result delta] {rounded $value 9}]
} -result {{2.125000000 0.653125000 1.000000000} {0.250000000 0.150000000 0.100000000}}

test mixed-6.2 {K of the known dd two-port matches K worked from its own parameters} -body {
    set result [coilspan::mixed::convert $known_fourport]
    set rollett [coilspan::mixed::rollett [dict get $result dd11] [dict get $result dd12] \
        [dict get $result dd21] [dict get $result dd22]]
    set worst 0.0
    foreach k [dict get $rollett k] delta [dict get $rollett delta] a [dict get $known dd11] \
            b [dict get $known dd12] c [dict get $known dd21] d [dict get $known dd22] {
        lassign $a a_re a_im
        lassign $b b_re b_im
        lassign $c c_re c_im
        lassign $d d_re d_im
        set loop_re [expr {$b_re * $c_re - $b_im * $c_im}]
        set loop_im [expr {$b_re * $c_im + $b_im * $c_re}]
        set delta_re [expr {$a_re * $d_re - $a_im * $d_im - $loop_re}]
        set delta_im [expr {$a_re * $d_im + $a_im * $d_re - $loop_im}]
        set expected_delta [expr {sqrt($delta_re ** 2 + $delta_im ** 2)}]
        set expected_k [expr {(1 - $a_re ** 2 - $a_im ** 2 - $d_re ** 2 - $d_im ** 2 + $expected_delta ** 2) \
            / (2 * sqrt($loop_re ** 2 + $loop_im ** 2))}]
        set worst [expr {max($worst, abs($k - $expected_k), abs($delta - $expected_delta))}]
    }
    expr {$worst < 1e-9}
} -result 1

test mixed-6.3 {a unilateral two-port, unequal lengths, non-finite and overflowing input fail} -body {
    list [errorcode {coilspan::mixed::rollett {{0.1 0} {0.1 0}} {{0.1 0} {0 0}} {{2 0} {2 0}} {{0.1 0} {0.1 0}}}] \
        [errorcode {coilspan::mixed::rollett {{0.1 0} {0.1 0}} {{0.1 0} {0.1 0}} {{2 0}} {{0.1 0} {0.1 0}}}] \
        [errorcode {coilspan::mixed::rollett {{0.1 0}} {{0.1 0}} {{2 0}} {{0.1 -inf}}}] \
        [errorcode {coilspan::mixed::rollett {{1e200 0}} {{0.1 0}} {{2 0}} {{0.1 0}}}] \
        [errorcode {coilspan::mixed::rollett {} {} {} {}}]
} -result {{COILSPAN MIXED UNILATERAL 1} {COILSPAN MIXED LENGTH s21} {COILSPAN MIXED VALUE s22 0} {COILSPAN MIXED RANGE 0} {COILSPAN MIXED EMPTY s11}}

# Group delay

set pi [expr {acos(-1.0)}]

# A sweep of count points from start in even steps, in Hz
proc sweep {start step count} {
    set freqs {}
    for {set k 0} {$k < $count} {incr k} {
        lappend freqs [expr {$start + $step * $k}]
    }
    return $freqs
}

# A pure delay of tau s with a gain, as {re im} at each frequency
proc pure_delay {freqs tau {gain 5.0}} {
    global pi
    lmap f $freqs {
        set phase [expr {-2.0 * $pi * $f * $tau}]
        list [expr {$gain * cos($phase)}] [expr {$gain * sin($phase)}]
    }
}

# A first-order all-pass (1 - s / w0) / (1 + s / w0) with its pole at corner Hz
proc all_pass {freqs corner} {
    lmap f $freqs {
        set x [expr {$f / $corner}]
        list [expr {(1.0 - $x * $x) / (1.0 + $x * $x)}] [expr {-2.0 * $x / (1.0 + $x * $x)}]
    }
}

# Its delay, 2 / w0 / (1 + (w / w0)^2)
proc all_pass_delay {f corner} {
    global pi
    expr {2.0 / (2.0 * $pi * $corner) / (1.0 + ($f / $corner) ** 2)}
}

# Largest difference of two delay lists in ps
proc worst_ps {delays expected} {
    set worst 0.0
    foreach a $delays b $expected {
        set worst [expr {max($worst, 1e12 * abs($a - $b))}]
    }
    return $worst
}

test mixed-7.1 {a pure 1 ns delay whose phase wraps ten times, within 1e-3 ps at sweep points and between them} -body {
    set freqs [sweep 1e9 1e8 101]
    set asked {1e9 1.5e9 3.4944e9 5e9 5.05e9 9.984e9 11e9}
    set delays [coilspan::mixed::group_delay $freqs [pure_delay $freqs 1e-9] $asked]
    expr {[worst_ps $delays [lrepeat [llength $asked] 1e-9]] < 1e-3}
} -result 1

test mixed-7.2 {an advance of 53 ps comes out as -53 ps} -body {
    set freqs [sweep 1e9 1e8 101]
    set asked {1e9 3.4944e9 6.4896e9 11e9}
    set delays [coilspan::mixed::group_delay $freqs [pure_delay $freqs -53e-12 0.2] $asked]
    expr {[worst_ps $delays [lrepeat [llength $asked] -53e-12]] < 1e-3}
} -result 1

test mixed-7.3 {a first-order all-pass at 5 GHz, 63.66 ps at low frequency and 31.83 ps at its pole} -body {
    set corner 5e9
    set freqs [sweep 0.1e9 15.6e6 641]
    set asked {0.1156e9 3.4944e9 5e9 6.4896e9 9.984e9}
    set delays [coilspan::mixed::group_delay $freqs [all_pass $freqs $corner] $asked]
    set expected [lmap f $asked {all_pass_delay $f $corner}]
    list [expr {[worst_ps $delays $expected] < 0.005}] [format %.2f [expr {1e12 * [lindex $delays 2]}]]
} -result {1 31.83}

test mixed-7.4 {the all-pass delay moves by under 0.01 ps from a 15.6 MHz step to a 62.4 MHz step} -body {
    set corner 5e9
    set asked {3.4944e9 6.4896e9 9.984e9}
    set fine [sweep 0.1e9 15.6e6 641]
    set coarse [sweep 0.1e9 62.4e6 161]
    set a [coilspan::mixed::group_delay $fine [all_pass $fine $corner] $asked]
    set b [coilspan::mixed::group_delay $coarse [all_pass $coarse $corner] $asked]
    expr {[worst_ps $a $b] < 0.01}
} -result 1

test mixed-7.5 {a missing, short, garbled, zero or out-of-range input fails} -body {
    set freqs {1e9 2e9 3e9}
    set values {{1 0} {0 -1} {-1 0}}
    list [errorcode {coilspan::mixed::group_delay {} {} {1e9}}] \
        [errorcode {coilspan::mixed::group_delay {1e9 2e9} {{1 0} {0 -1}} {1e9}}] \
        [errorcode {coilspan::mixed::group_delay {1e9 2e9 3e9 4e9} $values {1e9}}] \
        [errorcode {coilspan::mixed::group_delay $freqs {{1 0} {0 x} {-1 0}} {1e9}}] \
        [errorcode {coilspan::mixed::group_delay {1e9 3e9 2e9} $values {2e9}}] \
        [errorcode {coilspan::mixed::group_delay $freqs {{1 0} {0 0} {-1 0}} {2e9}}] \
        [errorcode {coilspan::mixed::group_delay $freqs $values {}}] \
        [errorcode {coilspan::mixed::group_delay $freqs $values {2e9 nan}}] \
        [errorcode {coilspan::mixed::group_delay $freqs $values {0.5e9}}] \
        [errorcode {coilspan::mixed::group_delay $freqs "\{1 0" {1e9}}]
} -result {{COILSPAN MIXED EMPTY frequency} {COILSPAN MIXED EMPTY values} {COILSPAN MIXED LENGTH values} {COILSPAN MIXED VALUE values 1} {COILSPAN MIXED ORDER frequency 2} {COILSPAN MIXED ZERO values 1} {COILSPAN MIXED EMPTY asked} {COILSPAN MIXED VALUE asked 1} {COILSPAN MIXED RANGE asked 0} {COILSPAN MIXED GARBLED values}}

# Clean up
file delete -force $scratch
test mixed-7.6 {each channel centre of a 53 ps delay in the band reads 53 ps, named by its channel number} -body {
    set freqs [sweep 3.1e9 125e6 61]
    set mixed [dict create frequency $freqs dd21 [pure_delay $freqs 53e-12]]
    set delays [coilspan::mixed::channel_delays_ps $mixed]
    list [dict keys $delays] [expr {[worst_ps [lmap d [dict values $delays] {expr {$d * 1e-12}}] [lrepeat 11 53e-12]] < 1e-3}]
} -result {{1 2 3 5 6 8 9 10 12 13 14} 1}

test mixed-7.7 {a mixed-mode dict without dd21 fails} -body {
    catch {coilspan::mixed::channel_delays_ps [dict create frequency {3e9 4e9 5e9}]}
} -result 1

cleanupTests
