# tester record parser tests

package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file dirname [file normalize [info script]]]] trim.tcl]

# The error a record raises, as {errorcode message}; "no error" when it parses.
proc parse_error {record {code {}}} {
    if {[catch {::osabalna::trim::parse_record $record $code} msg opts]} {
        return [list [lrange [dict get $opts -errorcode] 0 2] $msg]
    }
    return "no error"
}

# A garbled record must fail with the record quoted in the message.
proc quotes_record {record {code {}}} {
    set e [parse_error $record $code]
    if {$e eq "no error"} {
        return "parsed"
    }
    lassign $e ec msg
    expr {$ec eq {OSABALNA TRIM RECORD} && [string first "\"$record\"" $msg] >= 0}
}

test parse-1.1 {a well-formed record} -body {
    ::osabalna::trim::parse_record "code 5 outp 0.0123 outn 0.0119"
} -result {code 5 outp 0.0123 outn 0.0119}

test parse-1.2 {spaces, tabs, a trailing newline and exponents are accepted} -body {
    ::osabalna::trim::parse_record "  code\t15  outp 1.5e-2\toutn 9.7E-03 \n"
} -result {code 15 outp 0.015 outn 0.0097}

test parse-1.3 {code 0 and a leading zero} -body {
    list [dict get [::osabalna::trim::parse_record "code 0 outp 1 outn 2"] code] \
         [dict get [::osabalna::trim::parse_record "code 07 outp 1 outn 2"] code]
} -result {0 7}

test parse-1.4 {the expected code is checked} -body {
    dict get [::osabalna::trim::parse_record "code 9 outp 0.1 outn 0.2" 9] code
} -result 9

test parse-1.5 {format_record and parse_record are inverse} -body {
    set r [::osabalna::trim::format_record 12 0.0123456789 0.0987654321]
    list $r [::osabalna::trim::parse_record $r 12]
} -result {{code 12 outp 0.0123456789 outn 0.0987654321} {code 12 outp 0.0123456789 outn 0.0987654321}}

# Garbled records: each quoted in its error.
set bad {
    2.1  {}                                       "empty record"
    2.2  {code 5 outp 0.0123}                     "missing field"
    2.3  {code 5 outp 0.0123 outn}                "missing value"
    2.4  {code 5 outn 0.0119 outp 0.0123}         "keywords out of order"
    2.5  {CODE 5 outp 0.0123 outn 0.0119}         "keyword in another case"
    2.6  {code 5 outp abc outn 0.0119}            "non-number"
    2.7  {code 5 outp NaN outn 0.0119}            "NaN"
    2.8  {code 5 outp 0.0123 outn nan}            "lower-case nan"
    2.9  {code 5 outp Inf outn 0.0119}            "infinity"
    2.10 {code 5 outp 1e400 outn 0.0119}          "overflow to infinity"
    2.11 {code 5 outp 0x10 outn 0.0119}           "hexadecimal"
    2.12 {code 5 outp -0.0123 outn 0.0119}        "negative amplitude"
    2.13 {code 5 outp 0.0123 outn 0}              "zero amplitude"
    2.14 {code 5 outp 0.0 outn 0.0119}            "zero written with a point"
    2.15 {code 16 outp 0.0123 outn 0.0119}        "code above 15"
    2.16 {code -1 outp 0.0123 outn 0.0119}        "negative code"
    2.17 {code 5.0 outp 0.0123 outn 0.0119}       "non-integer code"
    2.18 {code x outp 0.0123 outn 0.0119}         "code not a number"
    2.19 {code 5 outp 0.0123 outn 0.0119 extra}   "extra field"
    2.20 {code 5 outp 0.0123 outn 0.0119 outn 1}  "repeated fields"
    2.21 {code 5 outp 0.0123V outn 0.0119V}       "unit suffix"
    2.22 {code 5 outp 0.0123,outn 0.0119}         "fields run together"
    2.23 {code 5 outp 0.0123 outn 0.0119 code 6 outp 0.01 outn 0.01} "two records in one"
    2.24 "code 5 outp 0.0123\nouts 0.0119"        "a broken line"
    2.25 {code 100000 outp 0.0123 outn 0.0119}    "a long code"
}
foreach {n record why} $bad {
    test parse-$n "a garbled record fails, quoted: $why" -body {
        quotes_record $record
    } -result 1
}

test parse-3.1 {a record of another code than the one asked for fails, quoted} -body {
    quotes_record "code 6 outp 0.0123 outn 0.0119" 5
} -result 1

test parse-3.2 {the message says which field is wrong} -body {
    lindex [parse_error "code 5 outp 0.0123 outn -1"] 1
} -result {trim: bad tester record "code 5 outp 0.0123 outn -1": outn amplitude "-1" is not positive}

test parse-3.3 {the message names the asked code} -body {
    lindex [parse_error "code 6 outp 0.0123 outn 0.0119" 5] 1
} -result {trim: bad tester record "code 6 outp 0.0123 outn 0.0119": it reads code 6, but code 5 was asked for}

test imbalance-1.1 {OUTP twice OUTN is +6.02 dB} -body {
    format %.4f [::osabalna::trim::imbalance_db 0.02 0.01]
} -result 6.0206

test imbalance-1.2 {swapping the outputs flips the sign} -body {
    set a [::osabalna::trim::imbalance_db 0.0123 0.0119]
    set b [::osabalna::trim::imbalance_db 0.0119 0.0123]
    list [format %.6f $a] [expr {abs($a + $b) < 1e-12}]
} -result {0.287163 1}

test imbalance-1.3 {equal amplitudes are balanced} -body {
    ::osabalna::trim::imbalance_db 0.0119 0.0119
} -result 0.0

cleanupTests
