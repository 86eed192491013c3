# ---------------------------------------------------------------------------
# flow.test  tests of the flow bench's report readers
# ---------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools flow.tcl]

proc case {name} {
    global root
    return [file join $root tests cases $name]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# ---------------------------------------------------------------------------
# Corner Liberty
# ---------------------------------------------------------------------------

test corners-known {each corner's Liberty file from the configuration} -body {
    ::tolrail::flow::corner_libraries [case flow_config.mk]
} -result {slow slow_case.lib fast fast_case.lib}

test corners-missing {a configuration without the fast corner is an error} -body {
    ::tolrail::flow::corner_libraries [case flow_config_one_corner.mk]
} -returnCodes error -match glob -result {*FAST_LIB_FILES 0 times*}

# ---------------------------------------------------------------------------
# Route violations
# ---------------------------------------------------------------------------

test drc-clean {an empty DRC report counts no violation} -body {
    ::tolrail::flow::drc_count [case flow_drc_clean.rpt]
} -result 0

test drc-known {a report with two violations} -body {
    ::tolrail::flow::drc_count [case flow_drc_two.rpt]
} -result 2

test drc-garbled {a violation without its box is an error} -body {
    ::tolrail::flow::drc_count [case flow_drc_garbled.rpt]
} -returnCodes error -match glob -result {*2 violations with 1 boxes*}

test drc-missing {a missing DRC report is an error, not zero} -body {
    ::tolrail::flow::drc_count [case no_such_drc.rpt]
} -returnCodes error -match glob -result {*cannot read*}

test metric-known {a count from the route metrics} -body {
    ::tolrail::flow::metric [case flow_route.json] detailedroute__antenna__violating__nets
} -result 1

test metric-absent {a metric that the file lacks is an error} -body {
    ::tolrail::flow::metric [case flow_route.json] detailedroute__route__net__unrouted
} -returnCodes error -match glob -result {*holds no*}

test metric-garbled {a metric that is no count is an error} -body {
    ::tolrail::flow::metric [case flow_route.json] detailedroute__antenna__violating__pins
} -returnCodes error -match glob -result {*not a count*}

test metric-not-json {a file that is not JSON is an error} -body {
    ::tolrail::flow::metric [case flow_drc_two.rpt] detailedroute__route__drc_errors
} -returnCodes error -match glob -result {*not JSON*}

# ---------------------------------------------------------------------------
# Load on DONE
# ---------------------------------------------------------------------------

test load-known {capacitors and two gates on DONE} -body {
    near [::tolrail::flow::core_load [case flow_core.spice]] 5.8952e-15 1e-19
} -result 1

test load-nested {gates inside a child cell are not read} -body {
    ::tolrail::flow::core_load [case flow_core_nested.spice]
} -returnCodes error -match glob -result {*drives no transistor gate*}

test load-no-cell {a netlist without the core is an error} -body {
    ::tolrail::flow::core_load [case flow_core.spice] tolrail_other
} -returnCodes error -match glob -result {*0 times*}

test macro-wire {the macro's wiring capacitor on DONE} -body {
    near [::tolrail::flow::macro_wire [file join $root cells tolrail.spice]] 5e-15 1e-21
} -result 1

test spice-number-garbled {a value that is no SPICE number is an error} -body {
    ::tolrail::flow::spice_number u0.5
} -returnCodes error -match glob -result {*not a SPICE number*}

# ---------------------------------------------------------------------------
# STA values
# ---------------------------------------------------------------------------

test sta-known {the values of an STA session} -body {
    set values [::tolrail::flow::sta_values "flow_sta unrouted = 0\nflow_sta done_load = 4e-14\nflow_sta setup = 398.7\nflow_sta hold = 0.27\n"]
    dict get $values hold
} -result 0.27

test sta-missing {a session that printed no hold slack is an error} -body {
    ::tolrail::flow::sta_values "flow_sta unrouted = 0\nflow_sta done_load = 4e-14\nflow_sta setup = 398.7\n"
} -returnCodes error -match glob -result {*printed no hold*}

test sta-unconstrained {an infinite slack is an error} -body {
    ::tolrail::flow::sta_values "flow_sta unrouted = 0\nflow_sta done_load = 4e-14\nflow_sta setup = 1e+30\nflow_sta hold = 0.27\n"
} -returnCodes error -match glob -result {*setup = 1e+30*}

cleanupTests
