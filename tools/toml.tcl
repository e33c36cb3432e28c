# ============================================================================
# toml.tcl    TOML reader through python3 tomllib
# ============================================================================

package require json

namespace eval toml {}

# Parse with python3's tomllib, which emits JSON for tcllib's json package.
# Errors carry the code {TOML read} or {TOML parse}.
proc toml::read {path} {
    if {![file readable $path]} {
        return -code error -errorcode {TOML read} "toml: no readable file $path"
    }
    set script {import json, sys, tomllib
with open(sys.argv[1], "rb") as handle:
    print(json.dumps(tomllib.load(handle)))}
    if {[catch {exec python3 -c $script $path 2>@1} output]} {
        set last [lindex [split [string trim $output] \n] end]
        return -code error -errorcode {TOML parse} "toml: $path: $last"
    }
    return [json::json2dict $output]
}

# The [[corner]] tables, as a dict from corner name to its keys.
proc toml::corners {document} {
    if {![dict exists $document corner]} {
        return -code error -errorcode {TOML parse} "toml: no \[\[corner\]\] table"
    }
    set corners [dict create]
    foreach corner [dict get $document corner] {
        if {![dict exists $corner name]} {
            return -code error -errorcode {TOML parse} "toml: a corner has no name"
        }
        dict set corners [dict get $corner name] $corner
    }
    return $corners
}
