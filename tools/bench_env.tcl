# command bench environment

# Each bench that sources this defines its own ::bench::fail.

# a plain decimal from the environment
proc ::bench::env_number {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "environment variable $name is not set"
    }
    set v $::env($name)
    if {![regexp {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$} $v]} {
        fail "environment variable $name = \"$v\" is not a number"
    }
    return $v
}

# a readable file named by the environment
proc ::bench::env_file {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "environment variable $name is not set"
    }
    set f [file normalize $::env($name)]
    if {![file isfile $f] || ![file readable $f]} {
        fail "$name names \"$::env($name)\", which is not a readable file"
    }
    return $f
}
