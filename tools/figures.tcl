# ---------------------------------------------------------------------------
# figures.tcl  bench figures of the tolrail monitor
# ---------------------------------------------------------------------------

package require Tcl 8.6
package require tolrail::measure 1.0
package provide tolrail::figures 1.0

namespace eval ::tolrail::figures {
    namespace import ::tolrail::measure::*

    variable cell_folder [file join [file dirname [file dirname [file normalize [info script]]]] cells]

    # specification levels
    variable trip_low      1.055
    variable good_level    1.15
    variable detect_limit  2.0e-6
    variable wake_limit    7.0e-6
    variable low_fraction  0.10
    variable low_floor     0.050
    variable quiet_fraction 0.02
    variable level_fraction 0.98

    # startup bench, a twentieth of the reference at its lowest corner
    variable bias_floor    10e-9

    # trip bench
    variable rail_fraction 0.10
    variable settle_band   0.002

    # chain bench
    variable slot          100e-9
    variable pd_grace      50e-9
    variable return_time   10e-6
}

proc ::tolrail::figures::table_of {tables name} {
    if {![dict exists $tables $name]} {
        error "the bench wrote no table $name.dat (it wrote: [dict keys $tables])"
    }
    return [dict get $tables $name]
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

# PD's falling edge once VDD has reached its level. While VDD ramps up, the
# PD buffer's output can lag below half of VDD for a moment, which is no
# release.
proc ::tolrail::figures::release {bench times vdd pd} {
    variable level_fraction
    set threshold [expr {$level_fraction * [lindex $vdd end]}]
    set settled {}
    foreach time $times supply $vdd {
        if {$supply >= $threshold} {
            set settled $time
            break
        }
    }
    if {$settled eq {}} {
        error "$bench: VDD never reaches its level"
    }
    set release [first_crossing $times $pd [half $vdd] fall $settled]
    if {$release eq {}} {
        error "$bench: PD never falls with VDD at its level"
    }
    return $release
}

# ---------------------------------------------------------------------------
# trip: fall_v, hyst_mv
# ---------------------------------------------------------------------------

# Sample indices where the trip bench's falling ramp starts (the last
# sample at VDD's highest level) and where it turns to rise (the lowest
# sample after that).
proc ::tolrail::figures::trip_ramps {vdd} {
    set peak [lindex [lsort -real $vdd] end]
    set fall_start {}
    set low_index {}
    set low_value Inf
    for {set index 0} {$index < [llength $vdd]} {incr index} {
        set supply [lindex $vdd $index]
        if {$supply == $peak} {
            set fall_start $index
        } elseif {$fall_start ne {} && $supply < $low_value} {
            set low_value $supply
            set low_index $index
        }
    }
    if {$low_index eq {} || $low_value >= $peak} {
        error "trip: VDD never falls after reaching its highest level"
    }
    if {[lindex $vdd end] <= $low_value} {
        error "trip: VDD never rises after its falling ramp"
    }
    return [list $fall_start $low_index]
}

# One transient: VDD rises from 0 V to its highest level, holds, falls slowly
# to its lowest level and rises slowly again. The falling trip is VDD where
# PGOOD crosses half of VDD downwards on the falling ramp, the rising trip
# where it crosses upwards on the final ramp. Each ramp must start with
# PGOOD at one rail, cross once, and reach the other rail within
# settle_band of VDD after the crossing; a PGOOD that stops between the
# rails (the tap-select loop's middle state) gives no trip.
proc ::tolrail::figures::trip {tables} {
    variable rail_fraction
    variable settle_band
    set table [table_of $tables trip]
    lassign [signals $table v(vdd) v(pgood)] times vdd pgood
    lassign [trip_ramps $vdd] fall_start low_index

    set ramps [list fall $fall_start $low_index rise $low_index [expr {[llength $times] - 1}]]
    foreach {direction first last} $ramps {
        set ramp_times [lrange $times $first $last]
        set ramp_vdd [lrange $vdd $first $last]
        set ramp_pgood [lrange $pgood $first $last]
        set start_share [expr {[lindex $ramp_pgood 0] / [lindex $ramp_vdd 0]}]
        set from_rail [expr {$direction eq "fall" ? $start_share >= 1.0 - $rail_fraction
                                                    : $start_share <= $rail_fraction}]
        if {!$from_rail} {
            error "trip: PGOOD is not at its rail when the $direction ramp starts\
                ([format %.3f $start_share] of VDD)"
        }
        # PGOOD starts at the rail it leaves, so a single crossing is one
        # in the ramp's own direction.
        set found [crossings $ramp_times $ramp_pgood [half $ramp_vdd] either]
        if {[llength $found] == 0} {
            error "trip: PGOOD never went $direction on the $direction ramp"
        }
        if {[llength $found] != 1} {
            error "trip: PGOOD crossed half of VDD more than once on the $direction ramp"
        }
        set when [lindex $found 0]
        set trip($direction) [value_at $ramp_times $ramp_vdd $when]
        set settled 0
        foreach supply $ramp_vdd value $ramp_pgood time $ramp_times {
            if {$time <= $when} {
                continue
            }
            if {abs($supply - $trip($direction)) > $settle_band} {
                break
            }
            set share [expr {$value / $supply}]
            if {($direction eq "fall" && $share <= $rail_fraction) ||
                    ($direction eq "rise" && $share >= 1.0 - $rail_fraction)} {
                set settled 1
                break
            }
        }
        if {!$settled} {
            error "trip: PGOOD stopped between the rails after crossing on the $direction\
                ramp (middle state of the tap-select loop)"
        }
    }
    return [dict create fall_v $trip(fall) rise_v $trip(rise) \
        hyst_mv [expr {1000.0 * ($trip(rise) - $trip(fall))}]]
}

# ---------------------------------------------------------------------------
# chatter: edges
# ---------------------------------------------------------------------------

# Edges of COMP through half of VDD once the tap has started to fall.
proc ::tolrail::figures::chatter {tables} {
    set table [table_of $tables chatter]
    lassign [signals $table v(vdd) v(comp) v(tap_ramp)] times vdd comp tap
    set start [first_crossing $times $tap [expr {[lindex $tap 0] - 1e-4}] fall]
    if {$start eq {}} {
        error "chatter: the tap never starts to fall"
    }
    return [dict create edges [count_crossings $times $comp [half $vdd] $start]]
}

# ---------------------------------------------------------------------------
# ramp: schmitt_frac
# ---------------------------------------------------------------------------

proc ::tolrail::figures::ramp {tables {low 0.7} {high 1.05}} {
    set table [table_of $tables ramp]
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

# From VDD passing the middle of its step down after time after to PGOOD
# crossing half of VDD, in seconds. Returns the step's time and the delay.
proc ::tolrail::figures::step_delay {bench times vdd pgood {after -Inf} {upper 1.15} {lower 1.00}} {
    set step [first_crossing $times $vdd [expr {0.5 * ($upper + $lower)}] fall $after]
    if {$step eq {}} {
        error "$bench: VDD never steps down"
    }
    if {[value_at $times $pgood $step] < 0.5 * [value_at $times $vdd $step]} {
        error "$bench: PGOOD is already low when VDD steps"
    }
    set fall [first_crossing $times $pgood [half $vdd] fall $step]
    if {$fall eq {}} {
        error "$bench: PGOOD never fell after the step"
    }
    return [list $step [expr {$fall - $step}]]
}

proc ::tolrail::figures::delay {tables} {
    set table [table_of $tables delay]
    lassign [signals $table v(vdd) v(pgood)] times vdd pgood
    lassign [step_delay delay $times $vdd $pgood] step seconds
    return [dict create detect_us [expr {1e6 * $seconds}]]
}

# ---------------------------------------------------------------------------
# wake: valid_us, early_frac
# ---------------------------------------------------------------------------

# PD falls with VDD at its level. PGOOD is valid at its first rise through
# half of VDD, and must stay above it to the end of the run. early_frac is
# the largest PGOOD, as a share of VDD, from PD falling to the last sample
# before the valid edge at which PGOOD is still within the quiet band, so
# that a glitch counts and the valid edge itself does not.
proc ::tolrail::figures::wake {tables} {
    variable quiet_fraction
    set table [table_of $tables wake]
    lassign [signals $table v(vdd) v(pd) v(pgood)] times vdd pd pgood
    set middle [half $vdd]
    set release [release wake $times $vdd $pd]
    set valid [first_crossing $times $pgood $middle rise $release]
    if {$valid eq {}} {
        error "wake: PGOOD never rises after PD falls"
    }
    if {[first_crossing $times $pgood $middle fall $valid] ne {}} {
        error "wake: PGOOD falls again after its valid edge"
    }
    set edge $release
    foreach time $times supply $vdd value $pgood {
        if {$time >= $release && $time <= $valid && $value <= $quiet_fraction * $supply} {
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
proc ::tolrail::figures::supply {tables} {
    set table [table_of $tables supply]
    lassign [signals $table v(vdd) v(pd) v(pgood) i(vdd)] times vdd pd pgood current
    set middle [half $vdd]
    set release [release supply $times $vdd $pd]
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

# The tail's drain is the pair's common source node; its source is VSS.
proc ::tolrail::figures::headroom {tables} {
    set table [table_of $tables headroom]
    lassign [signals $table v(xpair.tail) v(vss)] times drain source
    return [dict create tail_vds_mv [expr {1000.0 * ([lindex $drain end] - [lindex $source end])}]]
}

# ---------------------------------------------------------------------------
# startup: pd_us, ramp_us
# ---------------------------------------------------------------------------

# The reference current is settled when it stays within 10 percent of its
# value at the end of the run. pd_us counts from PD falling through half of
# its supply, ramp_us from the ramped supply passing 1.0 V. A reference that
# ends below bias_floor never started: its figure is then the whole time
# from that start to the end of the run, a lower bound that misses the row,
# because a band around a dead current would read as settled at once.
proc ::tolrail::figures::startup {tables} {
    variable bias_floor
    set table [table_of $tables startup]
    lassign [signals $table v(vdd_pd) v(pd_pd) iref_pd v(vdd_ramp) iref_ramp] \
        times vdd_pd pd iref_pd vdd_ramp iref_ramp
    set release [first_crossing $times $pd [half $vdd_pd] fall]
    if {$release eq {}} {
        error "startup: PD never falls"
    }
    set one_volt [first_crossing $times $vdd_ramp 1.0 rise]
    if {$one_volt eq {}} {
        error "startup: the ramped supply never reaches 1.0 V"
    }
    set figures {}
    foreach {name current start} [list pd_us $iref_pd $release ramp_us $iref_ramp $one_volt] {
        if {abs([lindex $current end]) < $bias_floor} {
            set seconds [expr {[lindex $times end] - $start}]
        } else {
            set seconds [settle_time $times $current $start 0.1]
        }
        dict set figures $name [expr {1e6 * $seconds}]
    }
    return $figures
}

# ---------------------------------------------------------------------------
# schmitt: vh_v, vl_v and the hand thresholds
# ---------------------------------------------------------------------------

# W/L of each device of a subcircuit file, by instance name.
proc ::tolrail::figures::aspect_ratios {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set scale {n 1e-9 u 1e-6 m 1e-3 {} 1}
    set ratios {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^(X\S+)\s.*\sw=([0-9.]+)([num]?)\s+l=([0-9.]+)([num]?)} $line \
                -> name width width_unit length length_unit]} {
            dict set ratios [string toupper $name] [expr {
                ($width * [dict get $scale $width_unit]) / ($length * [dict get $scale $length_unit])}]
        }
    }
    return $ratios
}

# VH and VL are IN where OUT crosses half of VDD, falling on the rising
# input and rising on the falling one. The hand thresholds come from the
# threshold conditions of the Schmitt-trigger section of "Chapter 5,
# Comparator" (equations 5-25 and 5-26), with k1/k3 and k4/k6 from the
# cell's W/L and VTN and |VTP| from the bench's constant-current probes.
proc ::tolrail::figures::schmitt {tables} {
    set table [table_of $tables schmitt]
    variable cell_folder
    lassign [signals $table v(vdd) v(in) v(out) vtn vtp ileak] times vdd input output vtn vtp leak
    set supply [lindex $vdd end]
    set middle [half $vdd]
    set falls [crossings $times $output $middle fall]
    set rises [crossings $times $output $middle rise]
    if {[llength $falls] != 1 || [llength $rises] != 1} {
        error "schmitt: OUT crossed [llength $falls] times down and [llength $rises] times up, not once each"
    }
    set ratios [aspect_ratios [file join $cell_folder tolrail_schmitt.spice]]
    foreach device {XM1 XM3 XM4 XM6} {
        if {![dict exists $ratios $device]} {
            error "schmitt: no $device in the cell"
        }
    }
    set r [expr {sqrt([dict get $ratios XM1] / [dict get $ratios XM3])}]
    set s [expr {sqrt([dict get $ratios XM4] / [dict get $ratios XM6])}]
    set threshold_n [lindex $vtn end]
    set threshold_p [lindex $vtp end]
    return [dict create \
        vh_v [value_at $times $input [lindex $falls 0]] \
        vl_v [value_at $times $input [lindex $rises 0]] \
        vhi_hand_v [expr {($supply + $r * $threshold_n) / (1.0 + $r)}] \
        vli_hand_v [expr {$s * ($supply - $threshold_p) / (1.0 + $s)}] \
        vtn_v $threshold_n vtp_v $threshold_p \
        pd_leak_na [expr {1e9 * abs([window_average $times $leak 1e-6 5e-6])}]]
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
proc ::tolrail::figures::chain {tables} {
    set table [table_of $tables chain]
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

# ---------------------------------------------------------------------------
# model: parameters of the real-number model
# ---------------------------------------------------------------------------

# One transient of the core alone with DONE held high (benches/model.sp).
#   vdd_work_v  VDD on the first ramp where VBN reaches 90 percent of its
#               value at the end of that ramp's hold
#   wake_us     PD falling to PGOOD rising
#   detect_us   VDD passing the middle of its 1.15 to 1.00 V step to PGOOD
#               falling
#   offsets     tap less VREF where PGOOD crosses half of VDD while VREF
#               is swept, upper tap on the falling sweeps and lower tap on
#               the rising ones. Each direction is swept at two rates, and
#               the offset is extrapolated linearly to rate zero, which
#               removes the comparator's lag.
#   ratios      tap over VDD a microsecond (quiet) before those crossings
# A crossing belongs to a sweep when VREF moves at between sweep_low and
# sweep_high over a microsecond around it; the resets between sweeps move
# it a hundred times faster. Sweep rates are in mV/us. The taps are read
# ahead of the crossing, because the tap select's charge moves them while
# PGOOD switches.
proc ::tolrail::figures::model {tables {sweep_low 0.05} {sweep_high 1.0} {quiet 1e-6}} {
    set table [table_of $tables model]
    lassign [signals $table v(vdd) v(vref) v(pd) v(pgood) v(xcore.vbn) \
        v(xcore.xdiv_tap_hi) v(xcore.xdiv_tap_lo)] \
        times vdd vref pd pgood vbn tap_high tap_low
    set middle [half $vdd]

    # working supply
    set peak [lindex [lsort -real $vdd] end]
    set level_time [first_crossing $times $vdd [expr {0.999 * $peak}] rise]
    if {$level_time eq {}} {
        error "model: VDD never reaches its level"
    }
    set hold_end [first_crossing $times $pd [half $vdd] rise $level_time]
    if {$hold_end eq {}} {
        error "model: PD never rises after VDD reaches its level"
    }
    set bias [value_at $times $vbn $hold_end]
    set working [first_crossing $times $vbn [expr {0.9 * $bias}] rise]
    if {$working eq {} || $working > $hold_end} {
        error "model: VBN never reaches 90 percent of its value on the ramp"
    }
    set vdd_work [value_at $times $vdd $working]

    # wake-up
    set release [first_crossing $times $pd [half $vdd] fall $hold_end]
    if {$release eq {}} {
        error "model: PD never falls"
    }
    set awake [first_crossing $times $pgood $middle rise $release]
    if {$awake eq {}} {
        error "model: PGOOD never rises after PD falls"
    }

    # detection delay
    lassign [step_delay model $times $vdd $pgood $awake] step detect
    set detected [expr {$step + $detect}]

    # offsets and ratios
    set start [expr {$detected + 1e-6}]
    set last [expr {[lindex $times end] - 0.5e-6}]
    set found {fall {} rise {}}
    foreach when [crossings $times $pgood $middle either] {
        if {$when < $start || $when > $last} {
            continue
        }
        set rate [expr {([value_at $times $vref [expr {$when + 0.5e-6}]] -
                         [value_at $times $vref [expr {$when - 0.5e-6}]]) / 1e-6}]
        set speed [expr {1e-3 * abs($rate)}]
        if {$speed < $sweep_low || $speed > $sweep_high} {
            continue
        }
        set before [expr {$when - $quiet}]
        set supply [value_at $times $vdd $when]
        set reference [value_at $times $vref $when]
        set falling [expr {[value_at $times $pgood [expr {$when - 0.2e-6}]] >
                           [value_at $times $pgood [expr {$when + 0.2e-6}]]}]
        if {$falling && $rate > 0} {
            set ratio [expr {[value_at $times $tap_high $before] / [value_at $times $vdd $before]}]
            dict lappend found fall [list $speed [expr {$ratio * $supply - $reference}] $ratio]
        } elseif {!$falling && $rate < 0} {
            set ratio [expr {[value_at $times $tap_low $before] / [value_at $times $vdd $before]}]
            dict lappend found rise [list $speed [expr {$ratio * $supply - $reference}] $ratio]
        } else {
            error "model: PGOOD turns the wrong way on a sweep at [format %.2f [expr {1e6 * $when}]] us"
        }
    }
    set figures [dict create vdd_work_v $vdd_work \
        wake_us [expr {1e6 * ($awake - $release)}] \
        detect_us [expr {1e6 * $detect}]]
    foreach direction {fall rise} tap {high low} {
        set points [lsort -real -index 0 [dict get $found $direction]]
        if {[llength $points] != 2} {
            error "model: [llength $points] $direction sweeps crossed, not 2"
        }
        lassign $points slow fast
        lassign $slow speed_slow offset_slow ratio_slow
        lassign $fast speed_fast offset_fast ratio_fast
        if {$speed_fast < 1.5 * $speed_slow} {
            error "model: the two $direction sweeps run at nearly one rate"
        }
        set offset [expr {($offset_slow * $speed_fast - $offset_fast * $speed_slow) /
                          ($speed_fast - $speed_slow)}]
        dict set figures offset_${direction}_mv [expr {1e3 * $offset}]
        dict set figures ratio_${tap} [expr {0.5 * ($ratio_slow + $ratio_fast)}]
        dict set figures lag_${direction}_mv [expr {1e3 * ($offset_slow - $offset)}]
    }
    return $figures
}
