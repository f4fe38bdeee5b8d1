# ngspice runner, wrdata reader and netlist reader

namespace eval ::coilspan::spice {
    namespace path ::coilspan

    # Log lines that mark a failed run
    variable fatal_patterns {
        {(?i)\merror:}
        {^\s*Error on line}
        {(?i)\mfatal}
        {(?i)\mcould not find}
        {\mno such vector}
        {is not available or has zero length}
        {Timestep too small}
        {simulation\(s\) aborted}
        {no such command available}
    }

    # Log lines of a failed .meas or meas
    #
    # A failed measurement prints "Error: measure ..." and "... failed!".
    # These lines pass unless a caller sets measure_fatal to 1, because a
    # deck may probe a crossing that is allowed to be absent.
    variable measure_patterns {
        {^\s*Error: measure\M}
        {^\s*\.?meas\S*\s.*\mfailed!}
    }
    variable measure_fatal 0

    # Seconds between TERM and KILL on a time-out
    variable kill_grace_s 5

    # SPICE scale letters that a wiring capacitor value may end in
    variable scale_letters {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
}

# Run one deck in batch mode
#
# Returns the path of folder/ngspice.log, which holds stdout and stderr.
proc ::coilspan::spice::run {deck folder {timeout_s 600}} {
    variable kill_grace_s

    # Check the tools
    foreach tool {ngspice timeout} {
        if {[auto_execok $tool] eq ""} {
            fail [list SPICE NOTOOL $tool] "spice::run: $tool is not on PATH"
        }
    }

    # Check the arguments
    if {![string is integer -strict $timeout_s] || $timeout_s < 1} {
        fail [list SPICE BADARG timeout_s] \
            "spice::run: timeout_s must be a whole number of seconds above 0, got \"$timeout_s\""
    }
    set deck [file normalize $deck]
    if {![file isfile $deck] || ![file readable $deck]} {
        fail [list SPICE NODECK $deck] "spice::run: no readable deck at $deck"
    }

    # Prepare the folder
    file mkdir $folder
    set folder [file normalize $folder]
    set log [file join $folder ngspice.log]
    file delete -force $log

    # Run ngspice from the folder
    set here [pwd]
    cd $folder
    try {
        set status [catch {
            exec timeout -k $kill_grace_s $timeout_s ngspice -b $deck \
                < /dev/null >& $log
        } message options]
    } finally {
        cd $here
    }

    # Judge the exit
    if {$status} {
        set code [dict get $options -errorcode]
        set name [file tail $deck]
        switch -- [lindex $code 0] {
            CHILDSTATUS {
                set exit [lindex $code 2]

                # timeout exits 124 after TERM and 137 after KILL
                if {$exit == 124 || $exit == 137} {
                    fail [list SPICE TIMEOUT $timeout_s] \
                        "spice::run: $name was killed after $timeout_s s, log $log"
                }
                set hit [scan_log $log]
                set detail [expr {$hit eq "" ? "" : ", first error at line [lindex $hit 0]: [lindex $hit 1]"}]
                fail [list SPICE EXIT $exit] \
                    "spice::run: ngspice exited with status $exit on $name$detail, log $log"
            }
            CHILDKILLED {
                fail [list SPICE SIGNAL [lindex $code 2]] \
                    "spice::run: ngspice died of [lindex $code 2] on $name, log $log"
            }
            default {
                fail [list SPICE EXEC] "spice::run: could not run ngspice on $name: $message"
            }
        }
    }

    # Scan the log
    if {![file isfile $log]} {
        fail [list SPICE NOLOG $log] "spice::run: ngspice left no log at $log"
    }
    set hit [scan_log $log]
    if {$hit ne ""} {
        lassign $hit line text
        fail [list SPICE LOGERROR $line] \
            "spice::run: [file tail $deck] failed, log $log line $line: $text"
    }
    return $log
}

# Find the first fatal line of a log
#
# Returns {line text}, or an empty list when the log is clean.
proc ::coilspan::spice::scan_log {log} {
    variable fatal_patterns
    variable measure_patterns
    variable measure_fatal

    if {[catch {open $log r} channel]} {
        return [list 0 "log unreadable: $channel"]
    }
    fconfigure $channel -encoding iso8859-1
    set line_number 0
    try {
        while {[gets $channel text] >= 0} {
            incr line_number
            set measure 0
            foreach pattern $measure_patterns {
                if {[regexp -- $pattern $text]} {
                    set measure 1
                    break
                }
            }
            if {$measure} {
                if {$measure_fatal} {
                    return [list $line_number [string trim $text]]
                }
                continue
            }
            foreach pattern $fatal_patterns {
                if {[regexp -- $pattern $text]} {
                    return [list $line_number [string trim $text]]
                }
            }
        }
    } finally {
        close $channel
    }
    return {}
}

# Read a whole text file, failing under the given kind of error
proc ::coilspan::spice::read_text {path kind caller} {
    if {![file isfile $path]} {
        fail [list $kind MISSING $path] "$caller: no file at $path"
    }
    if {[catch {
        set channel [open $path r]
        fconfigure $channel -encoding iso8859-1
        set text [read $channel]
        close $channel
    } message]} {
        fail [list $kind MISSING $path] "$caller: cannot read $path: $message"
    }
    return $text
}

# Read a wrdata table
#
# The file must come from wrdata with wr_vecnames and wr_singlescale set.
# wrdata writes a complex vector as two columns under the same name, so
# such a pair is returned as real(NAME) and imag(NAME). With columns given,
# only those are returned, in that order.
proc ::coilspan::spice::read_table {path {columns {}}} {

    # Read the file
    set text [read_text $path TABLE spice::read_table]
    set lines [split [string map {\r ""} $text] \n]

    # Drop trailing blank lines
    while {[llength $lines] && [string trim [lindex $lines end]] eq ""} {
        set lines [lrange $lines 0 end-1]
    }
    if {[llength $lines] == 0} {
        fail [list TABLE EMPTY $path] "spice::read_table: $path is empty"
    }

    # Name the columns
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $names] == 0} {
        fail [list TABLE HEADER $path] "spice::read_table: $path starts with a blank line, not vector names"
    }
    if {[finite [lindex $names 0]]} {
        fail [list TABLE HEADER $path] \
            "spice::read_table: $path starts with numbers, not vector names (set wr_vecnames)"
    }
    set keys {}
    set seen {}
    set count [llength $names]
    for {set i 0} {$i < $count} {incr i} {
        set name [lindex $names $i]
        if {$i + 1 < $count && [lindex $names $i+1] eq $name} {
            lappend keys "real($name)" "imag($name)"
            incr i
        } else {
            lappend keys $name
        }
    }
    foreach key $keys {
        if {[dict exists $seen $key]} {
            fail [list TABLE HEADER $path] \
                "spice::read_table: $path names column \"$key\" more than once"
        }
        dict set seen $key 1
    }

    # Read the rows
    set width [llength $keys]
    set rows 0
    set data [lrepeat $width {}]
    set line_number 1
    foreach line [lrange $lines 1 end] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            fail [list TABLE ROW $line_number] \
                "spice::read_table: $path line $line_number has [llength $fields] fields, the header names $width"
        }
        set column 0
        foreach field $fields {
            set value [number $field]
            if {$value eq ""} {
                fail [list TABLE VALUE $line_number [lindex $keys $column]] \
                    "spice::read_table: $path line $line_number column [lindex $keys $column] is not a finite number: \"$field\""
            }
            lset data $column end+1 $value
            incr column
        }
        incr rows
    }
    if {$rows == 0} {
        fail [list TABLE EMPTY $path] "spice::read_table: $path has a header but no rows"
    }

    # Build the result
    set table {}
    foreach key $keys values $data {
        dict set table $key $values
    }
    if {[llength $columns] == 0} {
        return $table
    }
    set picked {}
    foreach column $columns {
        if {![dict exists $table $column]} {
            set hint ""
            if {[dict exists $table "real($column)"]} {
                set hint " (it is complex: ask for real($column) and imag($column))"
            }
            fail [list TABLE COLUMN $column] \
                "spice::read_table: $path has no column \"$column\"$hint, it has [dict keys $table]"
        }
        dict set picked $column [dict get $table $column]
    }
    return $picked
}

# Read a capacitor value in farads
#
# Takes a plain number, or a plain number without exponent followed by one
# scale letter f, p, n, u or m in either case. Returns an empty string for
# anything else. SPICE would read 1fF as 1f and 1meg as 1e6, but such words
# are refused here rather than guessed at.
proc ::coilspan::spice::capacitor_value {word} {
    variable scale_letters

    if {[regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+))([a-zA-Z])$} $word -> mantissa letter]} {
        set letter [string tolower $letter]
        if {![dict exists $scale_letters $letter]} {
            return ""
        }
        return [expr {[number $mantissa] * [dict get $scale_letters $letter]}]
    }
    return [number $word]
}

# Sum the wiring capacitance of nets in an extracted netlist
#
# The netlist is flat, one .subckt with its .ends, and its wiring
# capacitors are the lines whose names begin with Cw. Returns a dict of each
# asked net to the farads of every Cw line that touches it, whatever the
# other net, each line counted once. A net that is in the port list or on a
# device line but on no Cw line gets 0. With cell given, the .subckt must
# bear that name.
proc ::coilspan::spice::wiring_capacitance {path nets {cell ""}} {
    set caller spice::wiring_capacitance

    # Check the arguments
    if {[catch {llength $nets} count]} {
        fail [list NETLIST BADARG nets] "$caller: nets is not a list: $count"
    }
    if {$count == 0} {
        fail [list NETLIST BADARG nets] "$caller: no nets given"
    }

    # Read the file
    set text [read_text $path NETLIST $caller]

    # Join continuation lines
    set cards {}
    set line_number 0
    foreach line [split [string map {\r ""} $text] \n] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0 || [string index [lindex $fields 0] 0] eq "*"} {
            continue
        }
        if {[string index [lindex $fields 0] 0] eq "+"} {
            if {[llength $cards] == 0} {
                fail [list NETLIST LINE $line_number] \
                    "$caller: $path line $line_number continues no line"
            }
            set first [string range [lindex $fields 0] 1 end]
            set rest [lrange $fields 1 end]
            if {$first ne ""} {
                set rest [linsert $rest 0 $first]
            }
            lset cards end 1 [concat [lindex $cards end 1] $rest]
            continue
        }
        lappend cards [list $line_number $fields]
    }

    # Find the one .subckt and its .ends
    set starts {}
    foreach card $cards {
        if {[string tolower [lindex $card 1 0]] eq ".subckt"} {
            lappend starts [lindex $card 0]
        }
    }
    if {[llength $starts] == 0} {
        fail [list NETLIST NOSUBCKT $path] "$caller: $path holds no .subckt"
    }
    if {[llength $starts] > 1} {
        fail [list NETLIST SUBCKT $path] \
            "$caller: $path holds [llength $starts] .subckt lines (at lines [join $starts {, }]), a flat netlist has one"
    }

    # Sum the Cw lines and collect the nets
    # Fold net names to lower case as SPICE does, so that B1 and b1 are one net.
    set totals {}
    set known {}
    set inside 0
    set ended 0
    foreach card $cards {
        lassign $card line_number words
        set fields [lmap word $words {string tolower $word}]
        set name [lindex $fields 0]
        if {$name eq ".subckt"} {
            set subckt [lindex $fields 1]
            if {$cell ne "" && $subckt ne [string tolower $cell]} {
                fail [list NETLIST SUBCKT $path] \
                    "$caller: $path holds .subckt [lindex $words 1], not $cell"
            }
            foreach port [lrange $fields 2 end] {
                if {[string first = $port] < 0 && $port ne "params:"} {
                    dict set known $port 1
                }
            }
            set inside 1
            continue
        }
        if {$name eq ".ends"} {
            if {$inside} {
                set inside 0
                set ended 1
            }
            continue
        }
        if {[string match cw* $name]} {
            if {!$inside} {
                fail [list NETLIST LINE $line_number] \
                    "$caller: $path line $line_number is a wiring capacitor outside the .subckt"
            }
            if {[llength $fields] != 4} {
                fail [list NETLIST LINE $line_number] \
                    "$caller: $path line $line_number has [llength $fields] fields, a wiring capacitor has 4 (name, two nets, value)"
            }
            lassign $fields - first second
            set word [lindex $words 3]
            set value [capacitor_value $word]
            if {$value eq ""} {
                fail [list NETLIST VALUE $line_number] \
                    "$caller: $path line $line_number value is not a finite number of farads: \"$word\""
            }
            if {$value < 0} {
                fail [list NETLIST VALUE $line_number] \
                    "$caller: $path line $line_number value is negative: \"$word\""
            }
            foreach net [lsort -unique [list $first $second]] {
                dict set known $net 1
                if {![dict exists $totals $net]} {
                    dict set totals $net 0.0
                }
                dict set totals $net [expr {[dict get $totals $net] + $value}]
            }
            continue
        }
        if {$inside && [string index $name 0] ne "."} {
            foreach field [lrange $fields 1 end] {
                if {[string first = $field] < 0} {
                    dict set known $field 1
                }
            }
        }
    }
    if {!$ended} {
        fail [list NETLIST NOENDS $path] "$caller: $path has no .ends after its .subckt"
    }

    # Answer each asked net
    set result {}
    foreach net $nets {
        set key [string tolower $net]
        if {![dict exists $known $key]} {
            fail [list NETLIST NONET $net] \
                "$caller: net \"$net\" is on no line of the .subckt in $path"
        }
        set total 0.0
        if {[dict exists $totals $key]} {
            set total [dict get $totals $key]
        }
        dict set result $net $total
    }
    return $result
}
