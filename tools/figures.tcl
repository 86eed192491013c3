# ---------------------------------------------------------------------------
# figures.tcl  bench figures of the tolrail monitor
# ---------------------------------------------------------------------------

package require Tcl 8.6
package require tolrail::measure 1.0
package provide tolrail::figures 1.0

namespace eval ::tolrail::figures {
    namespace import ::tolrail::measure::*

    # specification levels
    variable trip_low      1.055
    variable good_level    1.15
    variable detect_limit  2.0e-6
    variable wake_limit    7.0e-6
    variable low_fraction  0.10
    variable low_floor     0.050

    # chain bench
    variable slot          100e-9
    variable pd_grace      50e-9
    variable return_time   10e-6
}

# Columns that every bench names the same way.
proc ::tolrail::figures::signals {table args} {
    set result [list [column $table time]]
    foreach name $args {
        lappend result [column $table $name]
    }
    return $result
}

proc ::tolrail::figures::half {values} {
    return [lmap value $values {expr {0.5 * $value}}]
}

# ---------------------------------------------------------------------------
# trip: fall_v, hyst_mv
# ---------------------------------------------------------------------------

# VDD falls slowly across the falling window and then rises slowly across
# the rising one. The falling trip is VDD where PGOOD first crosses half of
# VDD downwards after it has been high, the rising trip where it next
# crosses upwards.
proc ::tolrail::figures::trip {table} {
    lassign [signals $table v(vdd) v(pgood)] times vdd pgood
    set middle [half $vdd]

    set good_time [first_crossing $times $pgood $middle rise]
    if {$good_time eq {}} {
        error "trip: PGOOD never rose, so there is no falling trip"
    }
    set fall_time [first_crossing $times $pgood $middle fall $good_time]
    if {$fall_time eq {}} {
        error "trip: PGOOD never fell"
    }
    set rise_time [first_crossing $times $pgood $middle rise $fall_time]
    if {$rise_time eq {}} {
        error "trip: PGOOD never rose again after it fell"
    }
    set fall [value_at $times $vdd $fall_time]
    set rise [value_at $times $vdd $rise_time]
    return [dict create fall_v $fall rise_v $rise hyst_mv [expr {1000.0 * ($rise - $fall)}]]
}

# ---------------------------------------------------------------------------
# chatter: edges
# ---------------------------------------------------------------------------

proc ::tolrail::figures::chatter {table} {
    lassign [signals $table v(vdd) v(comp)] times vdd comp
    return [dict create edges [count_crossings $times $comp [half $vdd]]]
}

# ---------------------------------------------------------------------------
# ramp: schmitt_frac
# ---------------------------------------------------------------------------

proc ::tolrail::figures::ramp {table {low 0.7} {high 1.05}} {
    lassign [signals $table v(vdd) v(comp)] times vdd comp
    set from [first_crossing $times $vdd $low rise]
    set to [first_crossing $times $vdd $high rise]
    if {$from eq {} || $to eq {}} {
        error "ramp: VDD does not rise through $low and $high V"
    }
    set fractions [lmap supply $vdd value $comp {expr {$value / max($supply, 1e-9)}}]
    lassign [window_max $times $fractions $from $to] largest
    return [dict create schmitt_frac $largest]
}

# ---------------------------------------------------------------------------
# delay: detect_us
# ---------------------------------------------------------------------------

# From VDD passing the middle of its step to PGOOD crossing half of VDD.
proc ::tolrail::figures::delay {table {upper 1.15} {lower 1.00}} {
    lassign [signals $table v(vdd) v(pgood)] times vdd pgood
    set step [first_crossing $times $vdd [expr {0.5 * ($upper + $lower)}] fall]
    if {$step eq {}} {
        error "delay: VDD never steps down"
    }
    if {[value_at $times $pgood $step] < 0.5 * [value_at $times $vdd $step]} {
        error "delay: PGOOD is already low when VDD steps"
    }
    set fall [first_crossing $times $pgood [half $vdd] fall $step]
    if {$fall eq {}} {
        error "delay: PGOOD never fell after the step"
    }
    return [dict create detect_us [expr {1e6 * ($fall - $step)}]]
}

# ---------------------------------------------------------------------------
# wake: valid_us, early_frac
# ---------------------------------------------------------------------------

# PD falls with VDD at its level. PGOOD is valid at its first rise through
# half of VDD, and must stay above it to the end of the run. early_frac is
# the largest PGOOD before the valid edge leaves the low band.
proc ::tolrail::figures::wake {table} {
    variable low_fraction
    lassign [signals $table v(vdd) v(pd) v(pgood)] times vdd pd pgood
    set middle [half $vdd]
    set release [first_crossing $times $pd $middle fall]
    if {$release eq {}} {
        error "wake: PD never falls"
    }
    set valid [first_crossing $times $pgood $middle rise $release]
    if {$valid eq {}} {
        error "wake: PGOOD never rises after PD falls"
    }
    if {[first_crossing $times $pgood $middle fall $valid] ne {}} {
        error "wake: PGOOD falls again after its valid edge"
    }
    set band [lmap supply $vdd {expr {$low_fraction * $supply}}]
    set edge $valid
    foreach time [crossings $times $pgood $band rise] {
        if {$time >= $release && $time <= $valid} {
            set edge $time
        }
    }
    set fractions [lmap supply $vdd value $pgood {expr {$value / max($supply, 1e-9)}}]
    lassign [window_max $times $fractions $release $edge] early
    return [dict create valid_us [expr {1e6 * ($valid - $release)}] early_frac $early]
}

# ---------------------------------------------------------------------------
# supply: enabled_ua, pd_na
# ---------------------------------------------------------------------------

# PD is high from the start with CLK running, then falls. The power-down
# current is the average over the second half of the PD-high time, the
# enabled current over the last half of the time after PGOOD rose, when
# the counter clock has stopped.
proc ::tolrail::figures::supply {table} {
    lassign [signals $table v(vdd) v(pd) v(pgood) i(vdd)] times vdd pd pgood current
    set middle [half $vdd]
    set release [first_crossing $times $pd $middle fall]
    if {$release eq {}} {
        error "supply: PD never falls"
    }
    set good [first_crossing $times $pgood $middle rise $release]
    if {$good eq {}} {
        error "supply: PGOOD never rises, so there is no enabled window"
    }
    set drawn [lmap value $current {expr {-$value}}]
    set start [lindex $times 0]
    set end [lindex $times end]
    set pd [window_average $times $drawn [expr {0.5 * ($start + $release)}] $release]
    set enabled [window_average $times $drawn [expr {0.5 * ($good + $end)}] $end]
    return [dict create pd_na [expr {1e9 * $pd}] enabled_ua [expr {1e6 * $enabled}]]
}

# ---------------------------------------------------------------------------
# headroom: tail_vds_mv
# ---------------------------------------------------------------------------

proc ::tolrail::figures::headroom {table} {
    lassign [signals $table v(xpair.tail)] times tail
    return [dict create tail_vds_mv [expr {1000.0 * [lindex $tail end]}]]
}

# ---------------------------------------------------------------------------
# chain: errors
# ---------------------------------------------------------------------------

# The run is cut into slots. In each slot PGOOD is required low, required
# high or free, from VDD and PD alone:
#   low   PD high (after a short grace), or VDD below the lowest falling trip
#         for longer than the detection limit, or VDD not yet above it since
#         the start;
#   high  PD low for longer than the wake limit and VDD above the good level
#         for longer than the return time.
# A slot counts as one error when any of its samples breaks the rule.
proc ::tolrail::figures::chain {table} {
    variable trip_low
    variable good_level
    variable detect_limit
    variable wake_limit
    variable low_fraction
    variable low_floor
    variable slot
    variable pd_grace
    variable return_time

    lassign [signals $table v(vdd) v(pd) v(pgood)] times vdd pd pgood
    set errors 0
    set slot_index -1
    set slot_bad 0
    set above_since {}
    set below_since {}
    set good_since {}
    set pd_high_since {}
    set pd_low_since {}
    set ever_above 0
    set checked 0

    foreach time $times supply $vdd power_down $pd output $pgood {
        if {$supply >= $trip_low} {
            set ever_above 1
            set below_since {}
        } elseif {$below_since eq {}} {
            set below_since $time
        }
        if {$supply >= $good_level} {
            if {$good_since eq {}} { set good_since $time }
        } else {
            set good_since {}
        }
        if {$power_down > 0.5 * $supply} {
            set pd_low_since {}
            if {$pd_high_since eq {}} { set pd_high_since $time }
        } else {
            set pd_high_since {}
            if {$pd_low_since eq {}} { set pd_low_since $time }
        }

        set low_required [expr {
            ($pd_high_since ne {} && $time - $pd_high_since >= $pd_grace) ||
            (!$ever_above) ||
            ($below_since ne {} && $time - $below_since >= $detect_limit)}]
        set high_required [expr {
            $pd_low_since ne {} && $time - $pd_low_since >= $wake_limit &&
            $good_since ne {} && $time - $good_since >= $return_time}]

        set bad 0
        if {$low_required && $output > max($low_fraction * $supply, $low_floor)} {
            set bad 1
        }
        if {$high_required && $output < (1.0 - $low_fraction) * $supply} {
            set bad 1
        }
        if {$low_required || $high_required} {
            incr checked
        }

        set index [expr {int(floor($time / $slot))}]
        if {$index != $slot_index} {
            incr errors $slot_bad
            set slot_bad 0
            set slot_index $index
        }
        set slot_bad [expr {$slot_bad || $bad}]
    }
    incr errors $slot_bad
    if {$checked == 0} {
        error "chain: no sample falls under a rule, so nothing was checked"
    }
    return [dict create errors $errors]
}
