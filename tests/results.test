# ---------------------------------------------------------------------------
# results.test  tests of the corner table
# ---------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root tools results.tcl]

proc table {name} {
    global root script
    exec tclsh $script [file join $root tests cases $name]
}

proc row_of {text name} {
    foreach line [split $text \n] {
        if {[string match "| $name |*" $line]} {
            return [lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}]
        }
    }
    error "no row $name"
}

test results-corner-columns {each corner lands in its own column} -body {
    lrange [row_of [table values.csv] falling_trip] 1 3
} -result {1.0792 1.0775 1.0815}

test results-extremes-forward {least and greatest with corners given typ, slow, fast} -body {
    lrange [row_of [table values.csv] falling_trip] 4 5
} -result {{1.0775 (slow)} {1.0815 (fast)}}

test results-extremes-reverse {least and greatest with corners given fast, slow, typ} -body {
    lrange [row_of [table values.csv] detection_delay] 4 5
} -result {{0.31 (fast)} {0.52 (slow)}}

test results-garbled {a figure that is no number fails} -body {
    table values_garbled.csv
} -returnCodes error -match glob -result {*'failed' is not a number*}

test results-missing {a missing file fails} -body {
    table no_such_values.csv
} -returnCodes error -match glob -result {*cannot read*}

cleanupTests
