# ---------------------------------------------------------------------------
# measure.tcl  waveform measurements on ngspice wrdata tables
# ---------------------------------------------------------------------------

package require Tcl 8.6
package provide tolrail::measure 1.0

namespace eval ::tolrail::measure {
    namespace export read_table column crossings first_crossing value_at \
        window_max window_average settle_time count_crossings worst
}

# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------

# A table is a dict with the key names (the columns in file order) and one
# key a column holding its list of values. The file is what ngspice writes
# with wr_singlescale and wr_vecnames set: a header of names, then rows of
# numbers, the first column being the scale (time, or the swept source).
# A short or garbled row, a scale that turns back, or a run that stops
# short of `until` (the analysis' last scale value) is an error, because
# each means the simulation did not finish or the file was cut.
proc ::tolrail::measure::read_table {path {until {}}} {
    if {![file readable $path]} {
        error "measure: cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set lines [split [string trimright $text \n] \n]
    if {[llength $lines] < 3} {
        error "measure: $path holds [llength $lines] lines, too few for a waveform"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $names] < 2 || [string is double -strict [lindex $names 0]]} {
        error "measure: $path has no header of vector names"
    }
    set count [llength $names]
    set columns [lrepeat $count {}]
    set number 1
    set direction 0
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $count} {
            error "measure: $path line $number holds [llength $fields] fields, not $count (cut or garbled file)"
        }
        foreach field $fields {
            if {![string is double -strict $field] || [string match -nocase *n* $field]} {
                error "measure: $path line $number: '$field' is not a number"
            }
        }
        set scale [lindex $fields 0]
        if {$number > 2} {
            set step [expr {$scale - $last}]
            if {$direction == 0} {
                set direction [expr {$step > 0 ? 1 : ($step < 0 ? -1 : 0)}]
            } elseif {$step * $direction < 0} {
                error "measure: $path line $number: the scale turns back ($scale after $last)"
            }
        }
        set last $scale
        for {set index 0} {$index < $count} {incr index} {
            lset columns $index end+1 [lindex $fields $index]
        }
    }
    if {$until ne {} && ($direction >= 0 ? $last < $until - 1e-6 * abs($until)
                                          : $last > $until + 1e-6 * abs($until))} {
        error "measure: $path ends at $last, short of the analysis' end at $until (cut file or stopped run)"
    }

    set table [dict create names $names]
    foreach name $names values $columns {
        dict set table $name $values
    }
    return $table
}

proc ::tolrail::measure::column {table name} {
    if {![dict exists $table $name] || $name eq "names"} {
        error "measure: no column '$name' (the file has: [dict get $table names])"
    }
    return [dict get $table $name]
}

# ---------------------------------------------------------------------------
# Crossings
# ---------------------------------------------------------------------------

# Times at which values cross level, by linear interpolation. level may be a
# number or a list as long as values (a moving level such as half of VDD).
# direction is rise, fall or either.
proc ::tolrail::measure::crossings {times values level direction} {
    if {$direction ni {rise fall either}} {
        error "measure: direction is rise, fall or either, not '$direction'"
    }
    set length [llength $times]
    if {[llength $values] != $length} {
        error "measure: [llength $values] values against $length times"
    }
    if {[llength $level] == 1} {
        set level [lrepeat $length $level]
    } elseif {[llength $level] != $length} {
        error "measure: a moving level needs one value a time"
    }
    # A sample exactly on the level counts as above it, so that a waveform
    # that touches the level on its way through crosses once.
    set found {}
    set previous [expr {[lindex $values 0] - [lindex $level 0]}]
    for {set index 1} {$index < $length} {incr index} {
        set current [expr {[lindex $values $index] - [lindex $level $index]}]
        set rising [expr {$previous < 0 && $current >= 0}]
        set falling [expr {$previous >= 0 && $current < 0}]
        if {($rising && $direction ne "fall") || ($falling && $direction ne "rise")} {
            set t0 [lindex $times [expr {$index - 1}]]
            set t1 [lindex $times $index]
            lappend found [expr {$t0 + ($t1 - $t0) * $previous / ($previous - $current)}]
        }
        set previous $current
    }
    return $found
}

proc ::tolrail::measure::first_crossing {times values level direction {after -Inf}} {
    foreach time [crossings $times $values $level $direction] {
        if {$time >= $after} {
            return $time
        }
    }
    return {}
}

proc ::tolrail::measure::count_crossings {times values level {from -Inf} {to Inf}} {
    set count 0
    foreach time [crossings $times $values $level either] {
        if {$time >= $from && $time <= $to} {
            incr count
        }
    }
    return $count
}

# ---------------------------------------------------------------------------
# Values
# ---------------------------------------------------------------------------

proc ::tolrail::measure::value_at {times values time} {
    set length [llength $times]
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "measure: time $time lies outside the run ([lindex $times 0] to [lindex $times end])"
    }
    set low 0
    set high [expr {$length - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# Largest value over the samples with from <= time <= to, with the time of
# that sample. An empty window is an error, never a zero.
proc ::tolrail::measure::window_max {times values from to} {
    set best -Inf
    set when {}
    foreach time $times value $values {
        if {$time >= $from && $time <= $to && $value > $best} {
            set best $value
            set when $time
        }
    }
    if {$when eq {}} {
        error "measure: no sample between $from and $to s"
    }
    return [list $best $when]
}

# Time average over [from, to] by the trapezoid rule on the samples.
proc ::tolrail::measure::window_average {times values from to} {
    if {$to <= $from} {
        error "measure: empty averaging window $from to $to s"
    }
    if {$from < [lindex $times 0] || $to > [lindex $times end]} {
        error "measure: averaging window $from to $to s lies outside the run"
    }
    set area 0.0
    set previous_time $from
    set previous_value [value_at $times $values $from]
    foreach time $times value $values {
        if {$time <= $from} {
            continue
        }
        if {$time >= $to} {
            break
        }
        set area [expr {$area + 0.5 * ($value + $previous_value) * ($time - $previous_time)}]
        set previous_time $time
        set previous_value $value
    }
    set last [value_at $times $values $to]
    set area [expr {$area + 0.5 * ($last + $previous_value) * ($to - $previous_time)}]
    return [expr {$area / ($to - $from)}]
}

# Time from start until values enter the band final*(1 +- tolerance) for
# good, where final is the last sample. The entry is interpolated between
# the last sample outside the band and the first inside it.
proc ::tolrail::measure::settle_time {times values start tolerance} {
    set final [lindex $values end]
    set band [expr {abs($final) * $tolerance}]
    if {$band == 0} {
        error "measure: the settled value is zero, so a relative band is empty"
    }
    set entered {}
    set previous {}
    foreach time $times value $values {
        if {$time < $start} {
            continue
        }
        set distance [expr {abs($value - $final)}]
        if {$distance > $band} {
            set entered {}
        } elseif {$entered eq {}} {
            set entered $time
            if {$previous ne {}} {
                lassign $previous last_time last_distance
                set entered [expr {$last_time + ($time - $last_time) *
                    ($last_distance - $band) / ($last_distance - $distance)}]
            }
        }
        set previous [list $time $distance]
    }
    if {$entered eq {}} {
        error "measure: no sample after $start s"
    }
    return [expr {$entered - $start}]
}

# ---------------------------------------------------------------------------
# Worst case
# ---------------------------------------------------------------------------

# The worst of named values, as a list {name value}. sense is max when a high
# value is worse and min when a low one is.
proc ::tolrail::measure::worst {named sense} {
    if {$sense ni {max min}} {
        error "measure: sense is max or min, not '$sense'"
    }
    if {[dict size $named] == 0} {
        error "measure: no values to pick the worst of"
    }
    set best_name {}
    foreach {name value} $named {
        if {![string is double -strict $value]} {
            error "measure: $name has no number ('$value')"
        }
        if {$best_name eq {} || ($sense eq "max" && $value > $best_value) ||
                ($sense eq "min" && $value < $best_value)} {
            set best_name $name
            set best_value $value
        }
    }
    return [list $best_name $best_value]
}
