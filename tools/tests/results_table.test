# results table tests
package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file dirname [file normalize [info script]]]] results_table.tcl]

# a run folder with the given table.md and values.csv
proc run_folder {name table values} {
    set dir [file join [temporaryDirectory] $name]
    file mkdir [file join $dir spec]
    set fh [open [file join $dir spec table.md] w]; puts $fh $table; close $fh
    set fh [open [file join $dir spec values.csv] w]; puts $fh $values; close $fh
    return $dir
}

set table {| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| gain | at least 11 | 17.3 | dB | ff_hot | 17.3 | 20.1 | met |
| trimmed | at most 1 | 0.4 | dB | ff_cold sample 2 | 0.01 | 0.4 | met |
| model | at most 0.5 |  | dB |  |  |  | not measured |}

set values {row,where,value,unit,netlist
gain,tt,18.8,dB,layout
gain,ff_hot,17.3,dB,layout
gain,ss_cold,20.1,dB,layout
trimmed,tt sample 1,0.01,dB,layout
trimmed,ff_cold sample 2,0.4,dB,layout
trimmed,ss_hot sample 1,0.2,dB,layout}

proc table_of {schematic extracted} {
    ::results::table [::results::read_run $schematic] [::results::read_run $extracted]
}

# known answers
test corners {each corner's figure lands in its column} -body {
    set d [run_folder known $::table $::values]
    set line [lindex [split [table_of $d $d] \n] 2]
    string match "| gain | at least 11 | dB | 17.3 at ff_hot | 18.8 |  | 20.1 |  | 17.3 | * | 17.3 at ff_hot | 6.3 | met |" $line
} -result 1

test samples-every-corner {samples at several corners make one range} -body {
    set d [run_folder known2 $::table $::values]
    lindex [split [table_of $d $d] \n] 3
} -match glob -result {*| 0.01 to 0.4 (3) | 0.4 at ff_cold sample 2 | 0.6 | met |}

test samples-order {the range does not depend on the samples' order} -body {
    set d1 [run_folder up $::table $::values]
    set d2 [run_folder down $::table [string map {
        "trimmed,tt sample 1,0.01" "trimmed,tt sample 1,0.4"
        "trimmed,ff_cold sample 2,0.4" "trimmed,ff_cold sample 2,0.01"} $::values]]
    list [lindex [regexp -inline {\d\S* to \S+ \(\d+\)} [lindex [split [table_of $d1 $d1] \n] 3]] 0] \
        [lindex [regexp -inline {\d\S* to \S+ \(\d+\)} [lindex [split [table_of $d2 $d2] \n] 3]] 0]
} -result {{0.01 to 0.4 (3)} {0.01 to 0.4 (3)}}

test unmeasured {an unmeasured row keeps its words and no figure} -body {
    set d [run_folder known3 $::table $::values]
    lindex [split [table_of $d $d] \n] 4
} -match glob -result {| model | at most 0.5 | dB |  | * |  |  |  | not measured |}

test rounded-worst {the worst is values.csv's own value, the nearest to table.md's rounded one} -body {
    set rounded [string map {{| 17.3 | dB | ff_hot} {| 17.346 | dB | ff_hot}} $::table]
    set d1 [run_folder near1 $rounded [string map {"gain,ff_hot,17.3," "gain,ff_hot,17.3461," "gain,tt,18.8," "gain,tt,17.3489,"} $::values]]
    set d2 [run_folder near2 $rounded [string map {"gain,ff_hot,17.3," "gain,ff_hot,17.3489," "gain,tt,18.8," "gain,tt,17.3461,"} $::values]]
    list [dict get [lindex [::results::read_run $d1] 0] worst] [dict get [lindex [::results::read_run $d2] 0] worst]
} -result {17.3461 17.3461}

test margin-known {margins to a floor, a ceiling and a window, a miss negative} -body {
    list [::results::margin "at least 11" 17.3] [::results::margin "at most 1" 0.4] \
        [::results::margin "at least 175, at most 185" 181.5] [::results::margin "at least 175, at most 185" 176.0] \
        [::results::margin "at most -8" -7.5] [::results::margin "no limit" 0.4]
} -result {6.300000000000001 0.6 3.5 1.0 -0.5 {}}

# bad input
test margin-garbled {a limit in other words fails} -body {
    ::results::margin "below 3" 2.0
} -returnCodes error -match glob -result {unreadable limit: below 3}

test missing-file {a run with no values.csv fails} -body {
    set d [run_folder missing $::table $::values]
    file delete [file join $d spec values.csv]
    table_of $d $d
} -returnCodes error -match glob -result {no *values.csv}

test garbled-value {a value that is no number fails} -body {
    set d [run_folder garbled $::table [string map {18.8 1x8} $::values]]
    table_of $d $d
} -returnCodes error -match glob -result {unreadable line in values.csv*}

test unpaired {a worst figure that is none of the row's values fails} -body {
    set d [run_folder unpaired [string map {{| 17.3 | dB | ff_hot} {| 16.0 | dB | ff_hot}} $::table] $::values]
    table_of $d $d
} -returnCodes error -match glob -result {*does not pair*}

test different-runs {two runs with different rows fail} -body {
    set d1 [run_folder one $::table $::values]
    set d2 [run_folder two [string map {"| gain |" "| loss |"} $::table] $::values]
    table_of $d1 $d2
} -returnCodes error -match glob -result {the two runs' rows differ*}

foreach name {one two missing up known down garbled known2 unpaired known3 near1 near2} {
    file delete -force [file join [temporaryDirectory] $name]
}
cleanupTests
