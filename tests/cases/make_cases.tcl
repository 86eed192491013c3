#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# make_cases.tcl  writes the synthetic waveform cases of the tests
# ---------------------------------------------------------------------------
#
# Usage: tclsh tests/cases/make_cases.tcl   (from the project root)
# The .dat files beside this script are its output.

set folder [file dirname [file normalize [info script]]]

proc write_table {name header rows} {
    global folder
    set channel [open [file join $folder $name] w]
    puts $channel " [join $header {  }]"
    foreach row $rows {
        puts $channel " [join [lmap value $row {format %.8e $value}] {  }]"
    }
    close $channel
}

# Piecewise-linear value at time from a list of {time value} points.
proc pwl {points time} {
    set previous [lindex $points 0]
    foreach point [lrange $points 1 end] {
        lassign $previous t0 v0
        lassign $point t1 v1
        if {$time <= $t1} {
            if {$t1 == $t0} { return $v1 }
            return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
        }
        set previous $point
    }
    return [lindex $points end 1]
}

# A regular grid of step seconds to stop, with the corners of points added,
# so that the edges are kept exactly while the file stays small.
proc sample_times {stop step points} {
    set times {}
    for {set index 0} {$index * $step <= $stop * (1 + 1e-9)} {incr index} {
        lappend times [expr {$index * $step}]
    }
    foreach point $points {
        lappend times [lindex $point 0]
    }
    return [lsort -real -unique $times]
}

# ---------------------------------------------------------------------------
# Trip: known falling trip 1.0800 V and rising trip 1.1120 V
# ---------------------------------------------------------------------------

# The trip bench's supply: up to 1.14 V in 10 us, hold, then 0.3 mV/us down
# from 1.098 V to 1.062 V and up from 1.096 V to 1.132 V. PGOOD moves from
# VDD to 0 over 1 mV of VDD centred on each trip, so that it crosses half
# of VDD exactly there.
set trip_points {{0 0} {10e-6 1.14} {20e-6 1.14} {24e-6 1.098} {144e-6 1.062}
                 {148e-6 1.096} {268e-6 1.132}}

proc share_at {vdd trip} {
    return [expr {min(1.0, max(0.0, 0.5 + ($vdd - $trip) / 0.001))}]
}

# middle: the share PGOOD stops at after the falling trip, or {} for none
proc trip_rows {middle} {
    global trip_points
    set rows {}
    foreach time [sample_times 268e-6 2e-7 $trip_points] {
        set vdd [pwl $trip_points $time]
        if {$time < 10e-6} {
            set share 0.0
        } elseif {$time <= 144e-6} {
            set share [share_at $vdd 1.0800]
            if {$middle ne {}} {
                set share [expr {max($share, $middle)}]
            }
        } else {
            set share [share_at $vdd 1.1120]
        }
        lappend rows [list $time $vdd [expr {$share * $vdd}]]
    }
    return $rows
}

set trip_rows [trip_rows {}]
write_table trip.dat {time v(vdd) v(pgood)} $trip_rows

# PGOOD inverted, and PGOOD held just under half of VDD after the falling
# trip, as on the tap-select loop's middle solution.
write_table trip_swapped.dat {time v(vdd) v(pgood)} \
    [lmap row $trip_rows {lassign $row time vdd pgood; list $time $vdd [expr {$vdd - $pgood}]}]
write_table trip_middle.dat {time v(vdd) v(pgood)} [trip_rows 0.49]

# The run cut in the middle of a line, and cut at a line boundary.
set channel [open [file join $folder trip.dat] r]
set text [read $channel]
close $channel
set cut [string first "\n" $text [expr {[string length $text] / 2}]]
set channel [open [file join $folder trip_truncated.dat] w]
puts -nonewline $channel [string range $text 0 [expr {$cut + 20}]]
close $channel
set channel [open [file join $folder trip_short.dat] w]
puts -nonewline $channel [string range $text 0 $cut]
close $channel

# ---------------------------------------------------------------------------
# Delay: step at 10 us, PGOOD falls 1.2 us after the step's middle
# ---------------------------------------------------------------------------

set step_points {{0 1.15} {10e-6 1.15} {10.05e-6 1.00} {20e-6 1.00}}
set middle [expr {10e-6 + 0.025e-6}]
set fall [expr {$middle + 1.2e-6}]
set edges [list {0 1} [list [expr {$fall - 5e-9}] 1] [list [expr {$fall + 5e-9}] 0] {20e-6 0}]
set rows {}
foreach time [sample_times 20e-6 2e-7 [concat $step_points $edges]] {
    set vdd [pwl $step_points $time]
    lappend rows [list $time $vdd [expr {[pwl $edges $time] * $vdd}]]
}
write_table delay_known.dat {time v(vdd) v(pgood)} $rows
write_table delay_swapped.dat {time v(vdd) v(pgood)} \
    [lmap row $rows {lassign $row time vdd pgood; list $time $vdd [expr {$vdd - $pgood}]}]

# ---------------------------------------------------------------------------
# Wake: PD falls at 2 us, PGOOD rises at 6 us, a 0.3 VDD glitch at 3 us
# ---------------------------------------------------------------------------

set pd_points {{0 1.2} {2e-6 1.2} {2.001e-6 0} {10e-6 0}}
set pgood_points {{0 0} {3e-6 0} {3.05e-6 0.36} {3.1e-6 0} {6e-6 0} {6.01e-6 1.2} {10e-6 1.2}}
set rows {}
foreach time [sample_times 10e-6 2e-7 [concat $pd_points $pgood_points]] {
    lappend rows [list $time 1.2 [pwl $pd_points $time] [pwl $pgood_points $time]]
}
write_table wake_glitch.dat {time v(vdd) v(pd) v(pgood)} $rows

# The same wake with no glitch and a valid edge of 200 ns.
set pgood_points {{0 0} {6e-6 0} {6.2e-6 1.2} {10e-6 1.2}}
set rows {}
foreach time [sample_times 10e-6 2e-8 [concat $pd_points $pgood_points]] {
    lappend rows [list $time 1.2 [pwl $pd_points $time] [pwl $pgood_points $time]]
}
write_table wake_clean.dat {time v(vdd) v(pd) v(pgood)} $rows

# ---------------------------------------------------------------------------
# Chain: a clean sequence and one with PGOOD high during the sag
# ---------------------------------------------------------------------------

# VDD ramps to 1.2 V by 20 us, sags to 0.65 V from 60 to 70 us and holds
# to 80 us. PGOOD rises at 28 us and falls as VDD passes 1.08 V.
set vdd_points {{0 0} {20e-6 1.2} {60e-6 1.2} {70e-6 0.65} {80e-6 0.65}}
set sag_trip [expr {60e-6 + (1.2 - 1.08) / (1.2 - 0.65) * 10e-6}]
foreach {name stuck} {chain_clean.dat 0 chain_stuck.dat 1} {
    set rows {}
    foreach time [sample_times 80e-6 1e-7 $vdd_points] {
        set vdd [pwl $vdd_points $time]
        set good [expr {$time >= 28e-6 && ($time < $sag_trip || ($stuck && $time < 75e-6))}]
        lappend rows [list $time $vdd 0.0 [expr {$good * $vdd}]]
    }
    write_table $name {time v(vdd) v(pd) v(pgood)} $rows
}

# ---------------------------------------------------------------------------
# Startup: PD falls at 5 us and the reference settles 0.5 us later; the
# ramped supply passes 1.0 V at 17.67 us and its reference settles 0.2 us
# later. In the dead case neither reference starts.
# ---------------------------------------------------------------------------

set pd_points {{0 1.2} {5e-6 1.2} {5.001e-6 0} {30e-6 0}}
set ramp_points {{0 0} {1e-6 0} {21e-6 1.2} {30e-6 1.2}}
set one_volt [expr {1e-6 + 20e-6 / 1.2}]
foreach {name live} {startup_known.dat 1 startup_dead.dat 0} {
    set pd_current [list {0 0.3e-9} {5.001e-6 0.3e-9}]
    set ramp_current [list {0 0.3e-9} [list $one_volt 0.3e-9]]
    if {$live} {
        set pd_current [list {0 0.3e-9} {5.001e-6 0.3e-9} {5.4e-6 0.2e-6} {5.501e-6 0.25e-6} {30e-6 0.25e-6}]
        set ramp_current [list {0 0.3e-9} [list $one_volt 0.1e-6] [list [expr {$one_volt + 0.2e-6}] 0.25e-6] {30e-6 0.25e-6}]
    }
    set rows {}
    foreach time [sample_times 30e-6 1e-8 [concat $pd_points $ramp_points $pd_current $ramp_current]] {
        lappend rows [list $time 1.2 [pwl $pd_points $time] [pwl $pd_current $time] \
            [pwl $ramp_points $time] [pwl $ramp_current $time]]
    }
    write_table $name {time v(vdd_pd) v(pd_pd) iref_pd v(vdd_ramp) iref_ramp} $rows
}

# ---------------------------------------------------------------------------
# Wake on a supply ramp: VDD reaches 1.2 V at 2 us, PD lags below half of
# VDD for the first 0.4 us, falls at 6 us, and PGOOD rises at 10 us
# ---------------------------------------------------------------------------

set vdd_points {{0 0} {2e-6 1.2} {14e-6 1.2}}
set pd_points {{0 0} {0.4e-6 0} {0.6e-6 0.36} {2e-6 1.2} {6e-6 1.2} {6.001e-6 0} {14e-6 0}}
set pgood_points {{0 0} {10e-6 0} {10.01e-6 1.2} {14e-6 1.2}}
set rows {}
foreach time [sample_times 14e-6 2e-8 [concat $vdd_points $pd_points $pgood_points]] {
    lappend rows [list $time [pwl $vdd_points $time] [pwl $pd_points $time] [pwl $pgood_points $time]]
}
write_table wake_ramp.dat {time v(vdd) v(pd) v(pgood)} $rows

# ---------------------------------------------------------------------------
# Model: known parameters of an ideal comparator
# ---------------------------------------------------------------------------

# Taps at 0.555 and 0.540 of VDD, offsets of -1.0 mV (falling) and +0.5 mV
# (rising), and a comparator that acts on VREF as it was 1 us earlier, so
# that a sweep at k mV/us reads each offset k x 1 us late. VBN follows VDD
# from 0.4 V and reaches 90 percent of 0.3 V at 0.76 V. PD is high from 7 to
# 9 us and PGOOD rises 1 us after it falls. VDD steps from 1.15 to 1.00 V at
# 13 us and PGOOD falls 0.4 us after the step's middle. Two falling sweeps
# (0.4 and 0.2 mV/us) at VDD = 1.08 V and two rising ones at 1.112 V follow,
# each with a fast reset of VREF ahead of it.
set model_ratio_high 0.555
set model_ratio_low  0.540
set model_offset_fall -1.0e-3
set model_offset_rise  0.5e-3
set model_lag 1e-6

proc model_rows {rise_sweeps} {
    global model_ratio_high model_ratio_low model_offset_fall model_offset_rise model_lag
    set vdd_fall 1.08
    set vdd_rise 1.112
    set tap_fall [expr {$model_ratio_high * $vdd_fall}]
    set tap_rise [expr {$model_ratio_low * $vdd_rise}]
    set vdd_points [list {0 0} {5e-6 1.2} {11e-6 1.2} {11.5e-6 1.15} {13e-6 1.15} \
        {13.05e-6 1.00} {14e-6 1.00} [list 15e-6 $vdd_fall] [list 48e-6 $vdd_fall] \
        [list 49e-6 $vdd_rise] [list 83e-6 $vdd_rise]]
    set pd_points {{0 0} {7e-6 0} {7.001e-6 1} {9e-6 1} {9.001e-6 0} {83e-6 0}}

    # sweeps: start, rate in V/s, start level, length
    set fall_start [expr {$tap_fall - 2e-3}]
    set rise_start [expr {$tap_rise + 2e-3}]
    set sweeps [list \
        [list fall 16e-6  0.4e3 $fall_start 10e-6] \
        [list fall 28e-6  0.2e3 $fall_start 20e-6] \
        [list rise 50e-6 -0.4e3 $rise_start 10e-6] \
        [list rise 62e-6 -0.2e3 $rise_start 20e-6]]
    set vref_points {{0 0.6} {14e-6 0.6} {15e-6 0.575}}
    set pgood_edges {{4e-6 1} {7e-6 0} {10e-6 1} {13.425e-6 0} {15e-6 1}}
    foreach sweep $sweeps {
        lassign $sweep direction start rate level length
        set stop [expr {$start + $length}]
        lappend vref_points [list [expr {$start - 0.1e-6}] [lindex $vref_points end 1]] \
            [list $start $level] [list $stop [expr {$level + $rate * $length}]]
        if {$direction eq "fall"} {
            set offset $model_offset_fall
            set tap $tap_fall
            set reset 0.575
        } else {
            set offset $model_offset_rise
            set tap $tap_rise
            set reset 0.625
        }
        set cross [expr {$start + $model_lag + ($tap - $level - $offset) / $rate}]
        set reset_edge [list [expr {$stop + 0.7e-6}] [expr {$direction eq "fall"}]]
        if {$direction eq "fall"} {
            lappend pgood_edges [list $cross 0]
        } elseif {$start < 60e-6 || $rise_sweeps == 2} {
            lappend pgood_edges [list $cross 1]
        }
        if {$start == 16e-6 || $start == 50e-6} {
            lappend pgood_edges $reset_edge
        }
        lappend vref_points [list [expr {$stop + 1e-6}] $reset]
    }
    lappend vref_points [list 83e-6 [lindex $vref_points end 1]]

    # PGOOD moves over 10 ns centred on each edge
    set share_points {{0 0}}
    set breaks {}
    foreach edge [lsort -real -index 0 $pgood_edges] {
        lassign $edge time level
        set from [lindex $share_points end 1]
        lappend share_points [list [expr {$time - 5e-9}] $from] [list [expr {$time + 5e-9}] $level]
    }
    lappend share_points [list 83e-6 [lindex $share_points end 1]]

    set rows {}
    foreach time [sample_times 83e-6 1e-7 [concat $vdd_points $pd_points $vref_points $share_points]] {
        set vdd [pwl $vdd_points $time]
        set bias [expr {$time < 5e-6 ? 0.3 * min(1.0, max(0.0, ($vdd - 0.4) / 0.4)) : 0.3}]
        lappend rows [list $time $vdd [pwl $vref_points $time] [expr {[pwl $pd_points $time] * $vdd}] \
            [expr {[pwl $share_points $time] * $vdd}] $bias \
            [expr {$model_ratio_high * $vdd}] [expr {$model_ratio_low * $vdd}]]
    }
    return $rows
}

set model_header {time v(vdd) v(vref) v(pd) v(pgood) v(xcore.vbn) v(xcore.xdiv_tap_hi) v(xcore.xdiv_tap_lo)}
write_table model.dat $model_header [model_rows 2]
write_table model_one_rise.dat $model_header [model_rows 1]
