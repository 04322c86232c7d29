# trim search

package require Tcl 8.6

namespace eval ::osabalna::trim {
    namespace export parse_record format_record imbalance_db search read_c_nom read_fixture_c_nom read_records replay
    variable codes 16    ;# 4-bit code, 0..15
    variable bits 4
    # A plain decimal number: digits with an optional point and exponent. Tcl's own
    # "string is double" also takes NaN, Inf, hex, binary and surrounding spaces: none of those
    # is an amplitude a tester prints.
    variable number_re {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$}
}

# Raise an error about one record, quoting it, with a machine-readable error code.
proc ::osabalna::trim::Bad {record why} {
    return -code error -errorcode [list OSABALNA TRIM RECORD $why] \
        "trim: bad tester record \"$record\": $why"
}

# one tester record, "code C outp A outn B", amplitudes in volts
# returns a dict; anything off the form is an error quoting the record
proc ::osabalna::trim::parse_record {record {expected_code {}}} {
    variable codes
    variable number_re
    if {[string trim $record] eq ""} {
        Bad $record "the record is empty"
    }
    set fields [regexp -all -inline {\S+} $record]
    if {[llength $fields] != 6} {
        Bad $record "expected 6 fields (code C outp A outn B), found [llength $fields]"
    }
    lassign $fields k1 c k2 a k3 b
    foreach {got want pos} [list $k1 code 1 $k2 outp 3 $k3 outn 5] {
        if {$got ne $want} {
            Bad $record "field $pos is \"$got\", expected keyword \"$want\""
        }
    }
    if {![regexp {^[0-9]+$} $c] || [string length $c] > 3} {
        Bad $record "code \"$c\" is not an integer 0..[expr {$codes - 1}]"
    }
    scan $c %d code
    if {$code >= $codes} {
        Bad $record "code $code is out of 0..[expr {$codes - 1}]"
    }
    if {$expected_code ne "" && $code != $expected_code} {
        Bad $record "it reads code $code, but code $expected_code was asked for"
    }
    set amp {}
    foreach {name v} [list outp $a outn $b] {
        if {![regexp $number_re $v]} {
            Bad $record "$name amplitude \"$v\" is not a number"
        }
        set x [expr {double($v)}]
        # Overflow to Inf is not a reading; zero and negatives are not amplitudes.
        if {$x != $x || $x > 1.0e300} {
            Bad $record "$name amplitude \"$v\" is not finite"
        }
        if {$x <= 0.0} {
            Bad $record "$name amplitude \"$v\" is not positive"
        }
        dict set amp $name $x
    }
    return [dict create code $code outp [dict get $amp outp] outn [dict get $amp outn]]
}

# the record a tester prints for one reading
proc ::osabalna::trim::format_record {code outp outn} {
    return [format "code %d outp %.9g outn %.9g" $code $outp $outn]
}

# imbalance in dB
proc ::osabalna::trim::imbalance_db {outp outn} {
    return [expr {20.0 * log10(double($outp) / double($outn))}]
}

# successive approximation over the four bits, MSB first
# {*}$reader C returns the record of a reading at code C; at most five readings
# returns code, imbalance_db, readings, out_of_range, residual, trace and status
# The final code is read once more only when the search ends at code 0, the one code no trial
# holds. An imbalance that keeps its sign to the end of the range returns that end code, flagged
# out of range with its residual.
proc ::osabalna::trim::search {reader} {
    variable bits
    variable codes
    set read [dict create]   ;# code -> imbalance
    set trace {}
    set sar 0
    for {set bit [expr {$bits - 1}]} {$bit >= 0} {incr bit -1} {
        set trial [expr {$sar | (1 << $bit)}]
        set imb [Read $reader $trial]
        dict set read $trial $imb
        lappend trace [list $trial $imb]
        # OUTP larger: the CS path needs more gain, so keep the bit (higher code).
        if {$imb > 0.0} {
            set sar $trial
        }
    }
    if {![dict exists $read $sar]} {
        set imb [Read $reader $sar]
        dict set read $sar $imb
        lappend trace [list $sar $imb]
    }
    # The least |imbalance| among the codes read; on a tie the first one read.
    set best {}
    foreach pair $trace {
        lassign $pair c imb
        if {$best eq "" || abs($imb) < abs([lindex $best 1])} {
            set best $pair
        }
    }
    lassign $best code imb
    set oor 0
    set top [expr {$codes - 1}]
    set end_imb [dict get $read $sar]
    if {($sar == $top && $end_imb > 0.0) || ($sar == 0 && $end_imb < 0.0)} {
        # The sign never turned: the balance lies beyond this end of the range.
        set oor 1
        set code $sar
        set imb $end_imb
    }
    return [dict create \
        code $code \
        imbalance_db $imb \
        readings [llength $trace] \
        out_of_range $oor \
        residual $imb \
        trace $trace \
        status [expr {$oor ? "out of range" : "in range"}]]
}

# one reading's imbalance
proc ::osabalna::trim::Read {reader code} {
    if {[catch {{*}$reader $code} record opts]} {
        dict set opts -errorinfo "[dict get $opts -errorinfo]\n    (trim: reading code $code)"
        return -options $opts "trim: reading code $code failed: $record"
    }
    set r [parse_record $record $code]
    return [imbalance_db [dict get $r outp] [dict get $r outn]]
}

# c_nom as the array's file states it, "* c_nom = N"
proc ::osabalna::trim::read_c_nom {path} {
    variable codes
    if {![file isfile $path] || [catch {open $path r} f]} {
        return -code error -errorcode {OSABALNA TRIM C_NOM} "trim: cannot read c_nom: \"$path\" is not a readable file"
    }
    set text [read $f]
    close $f
    set found {}
    set n 0
    foreach line [split $text \n] {
        incr n
        if {![regexp {^\*\s*c_nom\s*=} $line]} {
            continue
        }
        if {![regexp {^\*\s*c_nom\s*=\s*([0-9]+)(?:[\s:,;]|$)} $line -> v]
                || [string length $v] > 2 || [scan $v %d] >= $codes} {
            return -code error -errorcode {OSABALNA TRIM C_NOM} \
                "trim: $path line $n: \"[string trim $line]\" does not state c_nom as an integer 0..[expr {$codes - 1}]"
        }
        lappend found [list [scan $v %d] $n]
    }
    if {[llength $found] == 0} {
        return -code error -errorcode {OSABALNA TRIM C_NOM} "trim: $path has no line \"* c_nom = N\""
    }
    set c [lindex $found 0 0]
    foreach pair $found {
        if {[lindex $pair 0] != $c} {
            return -code error -errorcode {OSABALNA TRIM C_NOM} \
                "trim: $path states c_nom = $c on line [lindex $found 0 1] and c_nom = [lindex $pair 0] on line [lindex $pair 1]"
        }
    }
    return $c
}

# the fixture's ".param c_nom = N", or "" when it sets none
proc ::osabalna::trim::read_fixture_c_nom {path} {
    variable codes
    if {![file isfile $path] || [catch {open $path r} f]} {
        return -code error -errorcode {OSABALNA TRIM C_NOM} "trim: cannot read c_nom: \"$path\" is not a readable file"
    }
    set text [read $f]
    close $f
    set c {}
    set n 0
    foreach line [split $text \n] {
        incr n
        if {![regexp -nocase {^\s*\.param\s+c_nom\s*=} $line]} {
            continue
        }
        if {![regexp -nocase {^\s*\.param\s+c_nom\s*=\s*([0-9]+)\s*$} $line -> v]
                || [string length $v] > 2 || [scan $v %d] >= $codes} {
            return -code error -errorcode {OSABALNA TRIM C_NOM} \
                "trim: $path line $n: \"[string trim $line]\" does not set c_nom to an integer 0..[expr {$codes - 1}]"
        }
        if {$c ne "" && [scan $v %d] != $c} {
            return -code error -errorcode {OSABALNA TRIM C_NOM} "trim: $path sets c_nom twice, to $c and to [scan $v %d]"
        }
        set c [scan $v %d]
    }
    return $c
}

# a tester run kept in a file: a header of lines that begin with "#", then one record a line
# returns a dict code -> record; every line after the header must parse, each code once
proc ::osabalna::trim::read_records {path} {
    if {![file isfile $path] || [catch {open $path r} f]} {
        return -code error -errorcode {OSABALNA TRIM FILE} "trim: cannot read records: \"$path\" is not a readable file"
    }
    set text [read $f]
    close $f
    set lines [split $text \n]
    if {[lindex $lines end] eq ""} {
        set lines [lrange $lines 0 end-1]
    }
    set records [dict create]
    set first [dict create]
    set header 1
    set n 0
    foreach line $lines {
        incr n
        if {$header && [string index $line 0] eq "#"} {
            continue
        }
        set header 0
        if {[catch {parse_record $line} r]} {
            return -code error -errorcode [list OSABALNA TRIM FILE $path $n] \
                "trim: $path line $n: [regsub {^trim: } $r {}]"
        }
        set code [dict get $r code]
        if {[dict exists $records $code]} {
            return -code error -errorcode [list OSABALNA TRIM FILE $path $n] \
                "trim: $path line $n: code $code was read on line [dict get $first $code] already"
        }
        dict set records $code [string trim $line]
        dict set first $code $n
    }
    if {[dict size $records] == 0} {
        return -code error -errorcode {OSABALNA TRIM FILE} "trim: $path holds no record"
    }
    return $records
}

# a reader for search over a run from read_records
proc ::osabalna::trim::replay {records code} {
    if {![dict exists $records $code]} {
        return -code error -errorcode {OSABALNA TRIM FILE} "the run holds no reading of code $code"
    }
    return [dict get $records $code]
}

package provide osabalna::trim 1.0
