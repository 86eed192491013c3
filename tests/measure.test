# ---------------------------------------------------------------------------
# measure.test  tests of the trip and delay measurements
# ---------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools measure.tcl]
source [file join $root tools figures.tcl]
namespace import ::tolrail::measure::*

proc case {name {until {}}} {
    global root
    return [read_table [file join $root tests cases $name] $until]
}

# A bench's tables, as the post script hands them to the figures.
proc tables {bench name {until {}}} {
    return [dict create $bench [case $name $until]]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# ---------------------------------------------------------------------------
# Known crossings
# ---------------------------------------------------------------------------

proc trip_tables {name} {
    return [dict create trip [case $name 268e-6]]
}

test trip-known-fall {falling trip of a ramp with a known crossing} -body {
    set figures [::tolrail::figures::trip [trip_tables trip.dat]]
    near [dict get $figures fall_v] 1.0800 0.00005
} -result 1

test trip-known-hysteresis {hysteresis of the same ramps} -body {
    set figures [::tolrail::figures::trip [trip_tables trip.dat]]
    near [dict get $figures hyst_mv] 32.0 0.1
} -result 1

test trip-middle {PGOOD stopped near half of VDD gives no trip} -body {
    ::tolrail::figures::trip [trip_tables trip_middle.dat]
} -returnCodes error -match glob -result {trip: PGOOD stopped between the rails*fall*}

test delay-known {detection delay with a known edge} -body {
    set figures [::tolrail::figures::delay [tables delay delay_known.dat 20e-6]]
    near [dict get $figures detect_us] 1.2 0.01
} -result 1

test startup-known {reference settling after PD and after the ramp} -body {
    set figures [::tolrail::figures::startup [tables startup startup_known.dat 30e-6]]
    list [near [dict get $figures pd_us] 0.44 0.02] [near [dict get $figures ramp_us] 0.18 0.02]
} -result {1 1}

test startup-dead {a reference that never starts misses, not settles at once} -body {
    set figures [::tolrail::figures::startup [tables startup startup_dead.dat 30e-6]]
    list [near [dict get $figures pd_us] 25.0 0.01] [expr {[dict get $figures ramp_us] > 3.0}]
} -result {1 1}

test crossing-interpolated {a crossing between samples is interpolated} -body {
    lindex [crossings {0 1 2 3} {0 0 2 2} 0.5 rise] 0
} -result 1.25

test crossing-touch {a sample on the level gives one crossing, not two} -body {
    crossings {0 1 2} {1.0 0.5 0.0} 0.5 either
} -result 1.0

test crossing-moving-level {a crossing of a moving level} -body {
    crossings {0 1 2} {1.0 1.0 0.0} {0.5 0.5 0.5} fall
} -result 1.5

test average-known {time average of a known current} -body {
    near [window_average {0 1 2 3 4} {0 2 2 2 0} 1 3] 2.0 1e-12
} -result 1

test settle-known {settling into a 10 percent band} -body {
    near [settle_time {0 1 2 3 4 5} {0 0.5 0.85 0.95 1.02 1.0} 1 0.1] 1.5 1e-12
} -result 1

# ---------------------------------------------------------------------------
# Edge polarity
# ---------------------------------------------------------------------------

test polarity-rise-only {a rising search ignores falling edges} -body {
    crossings {0 1 2 3 4} {1 0 0 1 1} 0.5 rise
} -result 2.5

test polarity-fall-only {a falling search ignores rising edges} -body {
    crossings {0 1 2 3 4} {1 0 0 1 1} 0.5 fall
} -result 0.5

test trip-swapped {an inverted PGOOD gives no falling trip} -body {
    ::tolrail::figures::trip [trip_tables trip_swapped.dat]
} -returnCodes error -match glob -result {trip: PGOOD is not at its rail when the fall ramp starts*}

test delay-swapped {a PGOOD that rises after the step is an error} -body {
    ::tolrail::figures::delay [tables delay delay_swapped.dat]
} -returnCodes error -match glob -result {delay: PGOOD is already low*}

test direction-garbled {an unknown direction is an error} -body {
    crossings {0 1} {0 1} 0.5 up
} -returnCodes error -match glob -result {*rise, fall or either*}


# ---------------------------------------------------------------------------
# Model parameters
# ---------------------------------------------------------------------------

proc model_tables {name} {
    return [dict create model [case $name 83e-6]]
}

test model-known-offsets {offsets at rate zero from two sweeps each way} -body {
    set figures [::tolrail::figures::model [model_tables model.dat]]
    list [near [dict get $figures offset_fall_mv] -1.0 0.01] \
        [near [dict get $figures offset_rise_mv] 0.5 0.01] \
        [near [dict get $figures lag_fall_mv] -0.2 0.01] \
        [near [dict get $figures lag_rise_mv] 0.2 0.01]
} -result {1 1 1 1}

test model-known-ratios {tap ratios of the two taps} -body {
    set figures [::tolrail::figures::model [model_tables model.dat]]
    list [near [dict get $figures ratio_high] 0.555 1e-5] [near [dict get $figures ratio_low] 0.540 1e-5]
} -result {1 1}

test model-known-times {working supply, wake-up and detection delay} -body {
    set figures [::tolrail::figures::model [model_tables model.dat]]
    list [near [dict get $figures vdd_work_v] 0.76 0.002] [near [dict get $figures wake_us] 1.0 0.002] \
        [near [dict get $figures detect_us] 0.4 0.002]
} -result {1 1 1}

test model-one-rise {a rising sweep that never crosses is an error} -body {
    ::tolrail::figures::model [model_tables model_one_rise.dat]
} -returnCodes error -result {model: 1 rise sweeps crossed, not 2}
# ---------------------------------------------------------------------------
# Worst of unequal values, both orders
# ---------------------------------------------------------------------------

test worst-max-forward {highest of three corners} -body {
    worst {typ 1.080 slow 1.071 fast 1.092} max
} -result {fast 1.092}

test worst-max-reverse {highest of the same corners in reverse order} -body {
    worst {fast 1.092 slow 1.071 typ 1.080} max
} -result {fast 1.092}

test worst-min-forward {lowest of three corners} -body {
    worst {typ 1.080 slow 1.071 fast 1.092} min
} -result {slow 1.071}

test worst-min-reverse {lowest of the same corners in reverse order} -body {
    worst {fast 1.092 slow 1.071 typ 1.080} min
} -result {slow 1.071}

test window-max-early {largest value early in the window} -body {
    window_max {0 1 2 3} {0.9 0.1 0.2 0.3} 0 3
} -result {0.9 0}

test window-max-late {largest value late in the window} -body {
    window_max {0 1 2 3} {0.3 0.2 0.1 0.9} 0 3
} -result {0.9 3}

test wake-glitch {a glitch before the valid edge sets early_frac} -body {
    set figures [::tolrail::figures::wake [tables wake wake_glitch.dat]]
    list [near [dict get $figures early_frac] 0.30 0.001] [near [dict get $figures valid_us] 4.005 0.01]
} -result {1 1}

test wake-clean {the valid edge itself does not count as early PGOOD} -body {
    set figures [::tolrail::figures::wake [tables wake wake_clean.dat]]
    list [expr {[dict get $figures early_frac] <= 0.02}] [near [dict get $figures valid_us] 4.1 0.01]
} -result {1 1}

test wake-ramp {PD lagging during the supply ramp is no release} -body {
    set figures [::tolrail::figures::wake [tables wake wake_ramp.dat]]
    list [near [dict get $figures valid_us] 4.005 0.01] [expr {[dict get $figures early_frac] <= 0.02}]
} -result {1 1}

test chain-clean {a clean chain has no error} -body {
    dict get [::tolrail::figures::chain [tables chain chain_clean.dat]] errors
} -result 0

test chain-stuck {PGOOD held high through the sag counts errors} -body {
    expr {[dict get [::tolrail::figures::chain [tables chain chain_stuck.dat]] errors] > 0}
} -result 1

test worst-garbled {a corner with no number is an error} -body {
    worst {typ 1.08 slow failed} min
} -returnCodes error -match glob -result {*slow has no number*}

# ---------------------------------------------------------------------------
# Missing and cut files
# ---------------------------------------------------------------------------

test read-truncated {a file cut inside a line fails} -body {
    case trip_truncated.dat
} -returnCodes error -match glob -result {*fields, not 3 (cut or garbled file)}

test read-short {a file cut at a line boundary fails against the run's end} -body {
    case trip_short.dat 268e-6
} -returnCodes error -match glob -result {*short of the analysis' end*}

test read-missing {a missing file fails} -body {
    case no_such_file.dat
} -returnCodes error -match glob -result {measure: cannot read*}

test read-no-header {a table without names fails} -body {
    set path [makeFile "0 1\n1 2\n2 3\n" headless.dat]
    read_table $path
} -returnCodes error -match glob -result {*no header*}

test read-garbled {a word in place of a number fails} -body {
    set path [makeFile " time v(a)\n0 1\n1 abc\n2 3\n" garbled.dat]
    read_table $path
} -returnCodes error -match glob -result {*'abc' is not a number}

test window-empty {an empty window is an error, not a zero} -body {
    window_max {0 1 2} {1 2 3} 5 6
} -returnCodes error -match glob -result {*no sample between*}

cleanupTests
