# figure table tests
package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file dirname [file normalize [info script]]]] figure_table.tcl]

set scratch [makeDirectory figure_table_scratch]

proc put {path text} {
    file mkdir [file dirname $path]
    set fh [open $path w]; puts $fh $text; close $fh
}

# a project tree with its configurations and both runs
proc tree {name args} {
    set t [file join $::scratch $name]
    file delete -force $t
    set files [dict merge [dict create \
        signoff/limits.toml $::limits signoff/osabalna.toml $::config signoff/osabalna_core.toml $::core_config \
        build/signoff/osabalna/spec/table.md $::table build/signoff/osabalna/spec/values.csv $::values \
        build/signoff/osabalna/spec/ac/tt/cells.spice $::extracted \
        build/signoff/osabalna/spec/ac/ff_hot/cells.spice $::extracted \
        build/signoff/osabalna/spec/trim/tt_sample_1/cells.spice $::extracted \
        build/signoff/osabalna/spec/trim/ss_hot_sample_1/cells.spice $::extracted \
        build/signoff/osabalna_core/spec/table.md $::core_table build/signoff/osabalna_core/spec/values.csv $::core_values \
        build/signoff/osabalna_core/report.json $::report build/layout/osabalna_core.log $::layout_log] $args]
    foreach {path text} $files { if {$text ne "-"} { put [file join $t $path] $text } }
    foreach c {tt ss_hot ss_cold ff_cold ff_hot} {
        put [file join $t build/signoff/osabalna/spec/p1db/$c/run.log] "rfin_dc_v = 0.44"
        put [file join $t build/signoff/osabalna/spec/ac/$c/post.log] "vout_p_dc = 1.37\nvout_n_dc = 1.36"
    }
    return $t
}

set limits {kind = "models"

[[corner]]
name = "tt"

[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 11
about = "voltage gain"

[[spec]]
name = "trimmed"
figure = "trim.imbalance_db"
max = 1
about = "imbalance after trim"

[[spec]]
name = "pretrim"
figure = "trim.pretrim_db"
stretch = true
about = "imbalance before trim"

[[spec]]
name = "model_gain"
figure = "model.gain_error_db"
max = 0.5
about = "model against transistors"}

set config {# test configuration

include = ["signoff/limits.toml"]

[[spec]]
name = "load_on"
figure = "ac.load_vov_mv"
min = 100
about = "load margin"}

set core_config {kind = "analog"

[[spec]]
name = "core_gain"
figure = "core_gain.gain_db"
min = 11
about = "core gain"}

set table {| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| voltage gain | at least 11 | 17.3 | dB | ff_hot | 17.3 | 18.8 | met on the schematic |
| imbalance after trim | at most 1 | 0.4 | dB | ss_hot sample 1 | 0.02 | 0.4 | met on the schematic |
| imbalance before trim | no limit | 0.2 | dB | tt sample 1 | 0.2 | 0.7 | measured on the schematic (stretch) |
| model against transistors | at most 0.5 |  | dB |  |  |  | not measured |
| load margin | at least 100 | 299.4 | mV | ff_hot | 299.4 | 669.2 | met on the schematic |}

set values {row,where,value,unit,netlist
gain,tt,18.8,dB,schematic
gain,ff_hot,17.3,dB,schematic
trimmed,tt sample 1,0.02,dB,schematic
trimmed,ss_hot sample 1,0.4,dB,schematic
pretrim,tt sample 1,0.2,dB,schematic
pretrim,ss_hot sample 1,0.7,dB,schematic
load_on,tt,669.2,mV,schematic
load_on,ff_hot,299.4,mV,schematic}

set core_table {| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| core gain | at least 11 | 18.78 | dB | tt | 18.78 | 18.78 | met |}

set core_values {row,where,value,unit,netlist
core_gain,tt,18.7824,dB,layout}

set extracted "* The cells of bench ac\n* osabalna_core, extracted by the project\n* osabalna_core\n.subckt osabalna_core a b"
set schematic "* The cells of bench ac\n* osabalna_core\n.subckt lna_cg a b"
set report {{"name": "osabalna_core", "figures": {"osabalna_core.area_um2": 110186.717, "osabalna_core.wiring_fF": 4630.2}}}
set layout_log "bbox_um = 0 0 19.400 64.000\ncore_width_um = 588.29\ncore_height_um = 187.30"

set datasheet {# datasheet

<!-- dc-levels begin -->
<!-- dc-levels end -->

<!-- figure-table begin -->
STALE
<!-- figure-table end -->

<!-- area begin -->
<!-- area end -->

<!-- model-fit begin -->
<!-- model-fit end -->

<!-- model-limits begin -->
<!-- model-limits end -->}

proc rows_of {t} {
    split [::figures::figure_table [file join $t build/signoff/osabalna] [::figures::config_rows $t signoff/osabalna.toml] \
        [file join $t build/signoff/osabalna_core] [::figures::config_rows $t signoff/osabalna_core.toml]] \n
}

# configuration
test config-order {included rows come first, then the file's own} -body {
    set t [tree config]
    lmap r [::figures::config_rows $t signoff/osabalna.toml] {list [dict get $r name] [dict get $r figure]}
} -result {{gain ac.gain_db} {trimmed trim.imbalance_db} {pretrim trim.pretrim_db} {model_gain model.gain_error_db} {load_on ac.load_vov_mv}}

test config-garbled {an unquoted figure fails} -body {
    set t [tree garbled_config signoff/limits.toml [string map {{"ac.gain_db"} ac.gain_db} $::limits]]
    ::figures::config_rows $t signoff/osabalna.toml
} -returnCodes error -match glob -result {*unreadable figure}

test config-missing-include {an include that is not there fails} -body {
    set t [tree no_include signoff/limits.toml -]
    ::figures::config_rows $t signoff/osabalna.toml
} -returnCodes error -match glob -result {no *limits.toml}

# known answers
test known-rows {each row with its limit, tt, worst, place, source, run and status} -body {
    lrange [rows_of [tree known]] 2 end
} -result [list \
    "| gain | voltage gain | at least 11 | dB | 18.8 | 17.3 | ff_hot | extracted layout | osabalna | met |" \
    "| trimmed | imbalance after trim | at most 1 | dB |  | 0.4 | ss_hot sample 1 | extracted layout | osabalna | met |" \
    "| pretrim | imbalance before trim | no limit | dB |  | 0.2 to 0.7 | tt sample 1 to ss_hot sample 1 | extracted layout | osabalna | printed, stretch |" \
    "| model_gain | model against transistors | at most 0.5 | dB |  |  |  | model | osabalna | not measured |" \
    "| load_on | load margin | at least 100 | mV | 669.2 | 299.4 | ff_hot | extracted layout | osabalna | met |" \
    "| core_gain | core gain | at least 11 | dB | 18.78 | 18.78 | tt | extracted layout | osabalna_core | met |"]

test source-schematic {a run whose cells hold the core's schematic reads schematic} -body {
    set t [tree schematic build/signoff/osabalna/spec/ac/tt/cells.spice $::schematic \
        build/signoff/osabalna/spec/ac/ff_hot/cells.spice $::schematic]
    lindex [rows_of $t] 2
} -match glob -result {*| 17.3 | ff_hot | schematic | osabalna | met |}

test source-mixed {a bench on the extraction in some runs only fails} -body {
    set t [tree mixed build/signoff/osabalna/spec/ac/tt/cells.spice $::schematic]
    rows_of $t
} -returnCodes error -match glob -result {bench ac ran on the extraction in 1 of 2 runs}

test source-no-cells {a measured row whose bench left no cell file fails} -body {
    set t [tree nocells]
    file delete -force [file join $t build/signoff/osabalna/spec/trim]
    rows_of $t
} -returnCodes error -match glob -result {no cells.spice of bench trim*}

# worst and span, whatever the order of values.csv
test worst-orders {signoff's worst pairs with its value in both orders} -body {
    set swapped [string map {"gain,tt,18.8," "gain,ff_hot,17.3," "gain,ff_hot,17.3," "gain,tt,18.8,"} $::values]
    list [lindex [rows_of [tree up]] 2] [lindex [rows_of [tree down build/signoff/osabalna/spec/values.csv $swapped]] 2]
} -match glob -result {{*| 18.8 | 17.3 | ff_hot |*} {*| 18.8 | 17.3 | ff_hot |*}}

test span-orders {a printed row's least and greatest keep their places in both orders} -body {
    set swapped [string map {"pretrim,tt sample 1,0.2," "pretrim,ss_hot sample 1,0.7," "pretrim,ss_hot sample 1,0.7," "pretrim,tt sample 1,0.2,"} $::values]
    list [::figures::extremes {{a 0.2} {b 0.7} {c 0.5}}] [::figures::extremes {{b 0.7} {c 0.5} {a 0.2}}] \
        [lindex [rows_of [tree spandown build/signoff/osabalna/spec/values.csv $swapped]] 4]
} -match glob -result {{0.2 a 0.7 b} {0.2 a 0.7 b} {*| 0.2 to 0.7 | tt sample 1 to ss_hot sample 1 |*}}

# missing and garbled input
test missing-values {a run with no values.csv fails} -body {
    rows_of [tree novalues build/signoff/osabalna/spec/values.csv -]
} -returnCodes error -match glob -result {no *values.csv}

test garbled-value {a value that is no number fails} -body {
    rows_of [tree badvalue build/signoff/osabalna/spec/values.csv [string map {18.8 1x8} $::values]]
} -returnCodes error -match glob -result {unreadable line in values.csv*}

test garbled-status {a status the tool does not know fails} -body {
    rows_of [tree badstatus build/signoff/osabalna/spec/table.md [string map {"| met on the schematic |\n| imbalance after" "| fine |\n| imbalance after"} $::table]]
} -returnCodes error -match glob -result {unreadable status 'fine'}

test missing-row {a configuration row the run does not list fails} -body {
    set lines [split $::table \n]
    rows_of [tree norow build/signoff/osabalna/spec/table.md [join [lreplace $lines 5 5] \n]]
} -returnCodes error -result {the run has no row model_gain}

test extra-row {a run row the configuration does not list fails} -body {
    rows_of [tree extrarow signoff/osabalna.toml [string map {{name = "load_on"} {name = "load_off"}} $::config]]
} -returnCodes error -match glob -result {the run has no row load_off}

# area
test area-known {area and outline} -body {
    set t [tree area]
    lindex [split [::figures::area [file join $t build/signoff/osabalna_core] [file join $t build/layout/osabalna_core.log]] \n] 2
} -result {| osabalna_core | 588.3 um | 187.3 um | 110187 um² (0.110 mm²) |}

test area-disagrees {an outline that does not make the area fails} -body {
    set t [tree area2 build/layout/osabalna_core.log [string map {588.29 294.15} $::layout_log]]
    ::figures::area [file join $t build/signoff/osabalna_core] [file join $t build/layout/osabalna_core.log]
} -returnCodes error -match glob -result {the outline 294.15 x 187.30 um does not make*}

test area-garbled {a garbled outline line fails} -body {
    set t [tree area3 build/layout/osabalna_core.log [string map {"= 187.30" "= 18x.30"} $::layout_log]]
    ::figures::area [file join $t build/signoff/osabalna_core] [file join $t build/layout/osabalna_core.log]
} -returnCodes error -match glob -result {unreadable figure in *core_height_um = 18x.30}

test area-missing {a core run without its report fails} -body {
    set t [tree area4 build/signoff/osabalna_core/report.json -]
    ::figures::area [file join $t build/signoff/osabalna_core] [file join $t build/layout/osabalna_core.log]
} -returnCodes error -match glob -result {no *report.json}

# DC levels
test dc-known {each corner's levels} -body {
    lindex [split [::figures::dc_levels [file join [tree dc] build/signoff/osabalna]] \n] 3
} -result {| ss_hot | 0.440 V | 1.370 V | 1.360 V |}

test dc-missing {a corner without its ac log fails} -body {
    set t [tree dc2]
    file delete [file join $t build/signoff/osabalna/spec/ac/ff_cold/post.log]
    ::figures::dc_levels [file join $t build/signoff/osabalna]
} -returnCodes error -match glob -result {no *ff_cold/post.log}

# model figures
test model-absent {a run without a model bench leaves a marked place} -body {
    set found [::figures::model_figures [file join [tree nomodel] build/signoff/osabalna] x]
    list [::figures::model_fit $found "the test run"] [::figures::model_limits $found "the test run"]
} -match glob -result {{Not measured yet: the test run has no model bench.*} {Not measured yet: the test run has no model bench at tt.*}}

test model-known {parameters by corner, and the model beside the transistors at tt} -body {
    set t [tree model build/signoff/osabalna/spec/model/tt/command.log "r_in_ohm = 51.2\nnf_model_db = 3.6\nnf_transistor_db = 3.5\niip3_dbm = 2.5\nrun_model_ac_s = 0.4" \
        build/signoff/osabalna/spec/model/ff_hot/command.log "r_in_ohm = 48\niip3_dbm = 1.5"]
    set found [::figures::model_figures [file join $t build/signoff/osabalna] x]
    list [::figures::model_fit $found x] [::figures::model_limits $found x]
} -result [list "| parameter | tt | ff_hot |\n|---|---|---|\n| r_in_ohm | 51.2 | 48 |\n| iip3_dbm | 2.5 | 1.5 |" \
    "| figure at tt | model | transistors | difference |\n|---|---|---|---|\n| nf_db | 3.6 | 3.5 | 0.1 |"]

test model-unpaired {a model figure without its transistor figure fails} -body {
    set t [tree model2 build/signoff/osabalna/spec/model/tt/command.log "nf_model_db = 3.6"]
    ::figures::model_limits [::figures::model_figures [file join $t build/signoff/osabalna] x] x
} -returnCodes error -result {the model bench prints nf_model_db without nf_transistor_db}

test model-qualified {a transistor figure with one qualifier pairs with the model's} -body {
    set t [tree model4 build/signoff/osabalna/spec/model/tt/command.log "t_wake_model_ns = 65.5\nt_wake_transistor_300ns_ns = 61.2"]
    ::figures::model_limits [::figures::model_figures [file join $t build/signoff/osabalna] x] x
} -result "| figure at tt | model | transistors | difference |\n|---|---|---|---|\n| t_wake_ns (transistors: 300ns) | 65.5 | 61.2 | 4.3 |"

test model-two-qualified {two qualified transistor figures for one model figure fail} -body {
    set t [tree model5 build/signoff/osabalna/spec/model/tt/command.log "t_wake_model_ns = 65.5\nt_wake_transistor_300ns_ns = 61.2\nt_wake_transistor_1us_ns = 61.0"]
    ::figures::model_limits [::figures::model_figures [file join $t build/signoff/osabalna] x] x
} -returnCodes error -result {the model bench prints t_wake_model_ns without t_wake_transistor_ns}

test model-garbled {a model figure that is no number fails} -body {
    set t [tree model3 build/signoff/osabalna/spec/model/tt/command.log "r_in_ohm = fast"]
    ::figures::model_figures [file join $t build/signoff/osabalna] x
} -returnCodes error -match glob -result {unreadable figure in *r_in_ohm = fast}

# the datasheet
test fill-datasheet {every marked place filled, the rest kept} -body {
    set t [tree sheet]
    put [file join $t doc/datasheet.md] $::datasheet
    ::figures::datasheet "test run" $t [file join $t doc/datasheet.md]
    set text [::results::read_text [file join $t doc/datasheet.md]]
    list [string match "# datasheet*" $text] [string first STALE $text] \
        [regexp {<!-- figure-table begin -->\nGenerated from the test run by `tclsh tools/figure_table.tcl "test run" TREE \S+`, TREE being that run's project folder; do not edit by hand.\n\n\| row \| figure} $text] \
        [regexp {<!-- area begin -->\nGenerated by tools/figure_table.tcl from the test run.\n\n\| drawn core} $text]
} -output {*wrote*} -match glob -result {1 -1 1 1}

test fill-twice {filling again gives the same text} -body {
    set a [::figures::fill "x\n<!-- area begin -->\nold\n<!-- area end -->\ny" area new]
    string equal $a [::figures::fill $a area new]
} -result 1

test fill-missing {a datasheet without the marked place fails} -body {
    ::figures::fill "x\n<!-- area begin -->\ny" area new
} -returnCodes error -result {the datasheet has no <!-- area begin --> ... <!-- area end -->}

test fill-double {a marked place given twice fails} -body {
    ::figures::fill "<!-- area begin -->\n<!-- area end -->\n<!-- area begin -->\n<!-- area end -->" area new
} -returnCodes error -result {the datasheet has area twice}

removeDirectory figure_table_scratch
cleanupTests
