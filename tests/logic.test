# ---------------------------------------------------------------------------
# logic.test  tests of the logic bench driver
# ---------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools logic.tcl]

proc case_text {name} {
    global root
    set channel [open [file join $root tests cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

proc output_of {name figure} {
    ::tolrail::logic::bench_figure [case_text $name] $figure
}

# The driver alone, with one variable of its environment changed
proc driver {variable value} {
    global root
    exec env $variable=$value tclsh [file join $root tools logic.tcl] 2>@1
}

# ---------------------------------------------------------------------------
# Bench output
# ---------------------------------------------------------------------------

test output-clean {a clean run gives zero and its cases} -body {
    set result [output_of logic_clean.log failures]
    list [dict get $result value] [dict get $result cases] [dict get $result messages]
} -result {0 2 {}}

test output-failures {each failure line is kept with the count} -body {
    set result [output_of logic_failures.log failures]
    list [dict get $result value] [llength [dict get $result messages]]
} -result {2 2}

test output-other-figure {a bench that prints another figure fails} -body {
    output_of logic_clean.log unknowns
} -returnCodes error -match glob -result {*unexpected: 'failures = 0'}

test output-cut {an output without its figure line fails} -body {
    output_of logic_cut.log failures
} -returnCodes error -match glob -result {*ends without a 'failures = N' line}

test output-trailing {a line after the figure fails} -body {
    output_of logic_trailing.log failures
} -returnCodes error -match glob -result {*follows the 'failures' line*}

test output-stray {a stray simulator line fails} -body {
    output_of logic_stray.log failures
} -returnCodes error -match glob -result {*line 2 is unexpected*}

test output-not-count {a figure that is no count fails} -body {
    output_of logic_not_count.log failures
} -returnCodes error -match glob -result {*'x' is not a count}

# ---------------------------------------------------------------------------
# Kit cell models
# ---------------------------------------------------------------------------

test cells-edge-dropped {ifnone entries with an edge are dropped, others kept} -body {
    lassign [::tolrail::logic::cell_models [case_text cells_ifnone.v]] text dropped
    list $dropped [regexp -all {ifnone} $text] [regexp -all {\(posedge A } $text] \
        [regexp -all {\(A => Y\)} $text]
} -result {2 1 1 1}

test cells-cut {an ifnone at the end of the file fails} -body {
    ::tolrail::logic::cell_models [case_text cells_cut.v]
} -returnCodes error -match glob -result {*ifnone with no path after it}

test cells-split {an edge path over two lines fails} -body {
    ::tolrail::logic::cell_models [case_text cells_split.v]
} -returnCodes error -match glob -result {*does not end on its line}

# ---------------------------------------------------------------------------
# Missing inputs
# ---------------------------------------------------------------------------

test driver-no-netlist {a missing gate netlist fails before any run} -body {
    driver LOGIC_NETLIST [file join [temporaryDirectory] no_netlist.v]
} -returnCodes error -match glob -result {logic: cannot read the gate netlist*}

test driver-rtl-netlist {a netlist without kit cells fails} -body {
    driver LOGIC_NETLIST rtl/tolrail_logic.sv
} -returnCodes error -match glob -result {*instantiates no kit cell, so it is no gate netlist*}

test driver-no-kit {a kit without cell models fails} -body {
    driver PDK_ROOT [file join [temporaryDirectory] nokit]
} -returnCodes error -match glob -result {logic: cannot read the kit cell models*}

test driver-no-simulator {a missing simulator fails} -body {
    driver IVERILOG no_such_iverilog
} -returnCodes error -match glob -result {logic: no_such_iverilog not found*}

cleanupTests
