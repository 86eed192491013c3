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

# Two DC sweeps in 0.25 mV steps, down from 1.13 V and up from 1.05 V.
# PGOOD moves from VDD to 0 over 1 mV centred on the trip, so that it
# crosses half of VDD exactly there.
proc sweep {from to step} {
    set points {}
    set count [expr {int(round(abs($to - $from) / $step))}]
    set sign [expr {$to > $from ? 1 : -1}]
    for {set index 0} {$index <= $count} {incr index} {
        lappend points [expr {$from + $sign * $index * $step}]
    }
    return $points
}

proc pgood_at {vdd trip} {
    set share [expr {min(1.0, max(0.0, 0.5 + ($vdd - $trip) / 0.001))}]
    return [expr {$share * $vdd}]
}

set fall_rows [lmap vdd [sweep 1.13 1.05 0.00025] {list $vdd $vdd [pgood_at $vdd 1.0800]}]
set rise_rows [lmap vdd [sweep 1.05 1.14 0.00025] {list $vdd $vdd [pgood_at $vdd 1.1120]}]
write_table trip_fall.dat {v-sweep v(vdd) v(pgood)} $fall_rows
write_table trip_rise.dat {v-sweep v(vdd) v(pgood)} $rise_rows

# The falling sweep with PGOOD inverted.
write_table trip_swapped.dat {v-sweep v(vdd) v(pgood)} \
    [lmap row $fall_rows {lassign $row sweep vdd pgood; list $sweep $vdd [expr {$vdd - $pgood}]}]

# The falling sweep cut in the middle of a line, and cut at a line boundary.
set channel [open [file join $folder trip_fall.dat] r]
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
