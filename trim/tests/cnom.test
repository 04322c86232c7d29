# nominal code tests

package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root trim trim.tcl]

# A fixture file with this text, in the system's temporary folder; removed by cleanup.
proc text_file {text} {
    set f [file tempfile path trim_cnom.spice]
    puts -nonewline $f $text
    close $f
    lappend ::made $path
    return $path
}
proc drop_files {} {
    foreach p $::made {
        file delete -- $p
    }
    set ::made {}
}
set ::made {}

# The error a file raises, or "no error: VALUE".
proc cnom_error {cmd text} {
    set p [text_file $text]
    if {[catch {::osabalna::trim::$cmd $p} msg]} {
        return [string map [list $p FILE] $msg]
    }
    return "no error: $msg"
}

test cnom-1.1 {a comment line states c_nom} -body {
    ::osabalna::trim::read_c_nom [text_file "* lna_degen\n* c_nom = 5: the nominal code\n.subckt x a\n.ends\n"]
} -cleanup drop_files -result 5

test cnom-1.2 {the number may end the line, or be followed by a space, comma or semicolon} -body {
    lmap t {"* c_nom = 7" "*c_nom=12 nominal" "* c_nom = 0, at tt" "* c_nom = 15; top"} {
        ::osabalna::trim::read_c_nom [text_file "$t\n"]
    }
} -cleanup drop_files -result {7 12 0 15}

test cnom-1.3 {two lines that agree are one statement} -body {
    ::osabalna::trim::read_c_nom [text_file "* c_nom = 4\n* c_nom = 4 (again)\n"]
} -cleanup drop_files -result 4

test cnom-2.1 {no statement is an error} -body {
    cnom_error read_c_nom "* lna_degen\n* nominal code 5\n"
} -cleanup drop_files -result {trim: FILE has no line "* c_nom = N"}

test cnom-2.2 {a word is an error naming the line} -body {
    cnom_error read_c_nom "* x\n* c_nom = five\n"
} -cleanup drop_files -result {trim: FILE line 2: "* c_nom = five" does not state c_nom as an integer 0..15}

test cnom-2.3 {a fraction is an error} -body {
    cnom_error read_c_nom "* c_nom = 5.5\n"
} -cleanup drop_files -result {trim: FILE line 1: "* c_nom = 5.5" does not state c_nom as an integer 0..15}

test cnom-2.4 {a code out of 0..15 is an error} -body {
    cnom_error read_c_nom "* c_nom = 16\n"
} -cleanup drop_files -result {trim: FILE line 1: "* c_nom = 16" does not state c_nom as an integer 0..15}

test cnom-2.5 {an empty value is an error} -body {
    cnom_error read_c_nom "* c_nom =\n"
} -cleanup drop_files -result {trim: FILE line 1: "* c_nom =" does not state c_nom as an integer 0..15}

test cnom-2.6 {two statements that disagree are an error} -body {
    cnom_error read_c_nom "* c_nom = 5\n* c_nom = 6\n"
} -cleanup drop_files -result {trim: FILE states c_nom = 5 on line 1 and c_nom = 6 on line 2}

test cnom-2.7 {a missing file is an error} -body {
    catch {::osabalna::trim::read_c_nom /nonexistent/lna_degen.spice} msg
    set msg
} -result {trim: cannot read c_nom: "/nonexistent/lna_degen.spice" is not a readable file}

test cnom-3.1 {the fixture's .param c_nom} -body {
    ::osabalna::trim::read_fixture_c_nom [text_file ".subckt m out\n.ends\n.param c_nom = 5\n.param t = {c_nom}\n"]
} -cleanup drop_files -result 5

test cnom-3.2 {a fixture without it gives nothing} -body {
    ::osabalna::trim::read_fixture_c_nom [text_file ".subckt m out\n.ends\n"]
} -cleanup drop_files -result {}

test cnom-3.3 {a fixture that sets it to an expression is an error} -body {
    cnom_error read_fixture_c_nom ".param c_nom = {4+1}\n"
} -cleanup drop_files -result {trim: FILE line 1: ".param c_nom = {4+1}" does not set c_nom to an integer 0..15}

test cnom-3.4 {a fixture that sets it twice, differently, is an error} -body {
    cnom_error read_fixture_c_nom ".param c_nom = 5\n.PARAM c_nom=6\n"
} -cleanup drop_files -result {trim: FILE sets c_nom twice, to 5 and to 6}

# The project's own files.
test cnom-4.1 {the project: lna_degen states c_nom and the fixture sets the same value} -body {
    set degen [::osabalna::trim::read_c_nom [file join $root spice lna_degen.spice]]
    set fixture [::osabalna::trim::read_fixture_c_nom [file join $root benches fixture.spice]]
    if {$fixture eq ""} {
        error "benches/fixture.spice sets no .param c_nom"
    }
    list $degen [expr {$degen == $fixture}]
} -match glob -result {* 1}

cleanupTests
