#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# model.tcl  model parameters from block runs, and the model's trip
# ---------------------------------------------------------------------------
#
# Usage: tclsh tools/model.tcl, from the project root, under signoff. Runs
# the model and trip benches on $SIGNOFF_NETLIST at the corner of
# $SIGNOFF_HEADER, runs the model with the parameters found on the trip
# bench's own VDD in Icarus, and prints every figure as "name = value".

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools measure.tcl]
source [file join $root tools figures.tcl]

# ngspice and vvp get a time-out each, so a run that hangs fails
set spice_timeout  600
set model_timeout  60

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

proc environment {name} {
    global env
    if {![info exists env($name)] || $env($name) eq {}} {
        fail "$name is not set (run under signoff)"
    }
    return $env($name)
}

proc read_file {path} {
    if {[catch {open $path r} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# "name = value" lines of a script's output; any other line is an error
proc parse_figures {source text} {
    set figures {}
    foreach line [split [string trim $text] \n] {
        if {![regexp {^\s*([a-z_]+)\s*=\s*(\S+)\s*$} $line -> name value] ||
                ![string is double -strict $value]} {
            fail "$source printed a line that is no figure: '$line'"
        }
        dict set figures $name $value
    }
    return $figures
}

proc need {figures source args} {
    foreach name $args {
        if {![dict exists $figures $name]} {
            fail "$source printed no $name"
        }
    }
}

# ---------------------------------------------------------------------------
# Block runs
# ---------------------------------------------------------------------------

# The deck's own include of the core schematic gives way to the corner's
# header, the netlist under test and the kit's cells.
proc prepare_deck {name} {
    global root
    set deck [file join $root benches $name.sp]
    set lines [split [read_file $deck] \n]
    set body {}
    set dropped 0
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\s*\.include\s+\S*cells/} $line]} {
            incr dropped
            continue
        }
        lappend body $line
    }
    if {$dropped == 0} {
        fail "$deck includes no cell netlist to replace"
    }
    set header [environment SIGNOFF_HEADER]
    set netlist [environment SIGNOFF_NETLIST]
    set cells [file join [environment PDK_ROOT] ihp-sg13g2 libs.ref sg13g2_stdcell \
        spice sg13g2_stdcell.spice]
    foreach path [list $header $netlist $cells] {
        if {![file readable $path]} {
            fail "cannot read $path"
        }
    }
    set folder [file join [environment SIGNOFF_DIR] $name]
    file delete -force $folder
    file mkdir $folder
    set text [concat [list [lindex $lines 0] ".include $header" ".include $netlist" \
        ".include $cells"] $body]
    write_file [file join $folder run.sp] [join $text \n]
    return $folder
}

# ngspice writes its tables in its working folder
proc simulate {name} {
    global root spice_timeout
    set folder [prepare_deck $name]
    set log [file join $folder run.log]
    set status [catch {exec sh -c "cd '$folder' && exec timeout $spice_timeout ngspice -b run.sp" \
        >& $log} message]
    if {$status} {
        fail "ngspice failed on the $name bench ($message), see $log"
    }
    foreach line [split [read_file $log] \n] {
        if {[regexp -nocase {^\s*(error|fatal)|timestep too small|singular matrix} $line]} {
            fail "ngspice reports on the $name bench: [string trim $line] (see $log)"
        }
    }
    if {[catch {exec tclsh [file join $root tools post.tcl] $name $folder} output]} {
        fail "the $name post script failed: $output"
    }
    return [parse_figures "the $name post script" $output]
}

# ---------------------------------------------------------------------------
# Model run
# ---------------------------------------------------------------------------

# The trip bench's VDD as the model's ramp, in ns and V, with the times at
# which its falling and rising ramps start
proc write_ramp {table path} {
    lassign [::tolrail::figures::signals $table v(vdd)] times vdd
    lassign [::tolrail::figures::trip_ramps $vdd] fall_start low_index
    set channel [open $path w]
    foreach time $times supply $vdd {
        puts $channel [format "%.6f %.9f" [expr {1e9 * $time}] $supply]
    }
    close $channel
    return [list [expr {1e9 * [lindex $times $fall_start]}] [expr {1e9 * [lindex $times $low_index]}]]
}

# Times in the model are in ns
proc run_model {parameters} {
    global root model_timeout
    set folder [file join [environment SIGNOFF_DIR] model_tb]
    file delete -force $folder
    file mkdir $folder
    set ramp [file join $folder ramp.txt]
    set table [::tolrail::measure::read_table [file join [environment SIGNOFF_DIR] trip trip.dat]]
    lassign [write_ramp $table $ramp] fall_from rise_from
    dict set parameters FallFrom $fall_from
    dict set parameters RiseFrom $rise_from
    set image [file join $folder model_tb.vvp]
    set overrides [list "-Pmodel_tb.RampFile=\"$ramp\""]
    dict for {name value} $parameters {
        lappend overrides -Pmodel_tb.$name=$value
    }
    set sources [lmap path {benches/model_tb.sv model/tolrail_model.sv
            rtl/tolrail_logic.sv rtl/tolrail_clock_gate.sv} {file join $root $path}]
    if {[catch {exec iverilog -g2012 -o $image {*}$overrides {*}$sources} message]} {
        fail "iverilog failed on the model: $message"
    }
    if {[catch {exec timeout $model_timeout vvp -n $image} output]} {
        fail "the model run failed: $output"
    }
    set lines [lsearch -all -inline -regexp [split $output \n] {^\s*[a-z_]+\s*=}]
    set figures [parse_figures "the model run" [join $lines \n]]
    need $figures "the model run" fall_v rise_v
    return $figures
}

# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

set vref [environment SIGNOFF_VREF]
if {![string is double -strict $vref]} {
    fail "SIGNOFF_VREF is '$vref', not a number"
}

set blocks [simulate model]
need $blocks "the model bench" vdd_work_v wake_us detect_us offset_fall_mv offset_rise_mv \
    lag_fall_mv lag_rise_mv ratio_high ratio_low
set transistors [simulate trip]
need $transistors "the trip bench" fall_v rise_v

set parameters [dict create \
    Vref        $vref \
    RatioHigh   [dict get $blocks ratio_high] \
    RatioLow    [dict get $blocks ratio_low] \
    OffsetFall  [expr {1e-3 * [dict get $blocks offset_fall_mv]}] \
    OffsetRise  [expr {1e-3 * [dict get $blocks offset_rise_mv]}] \
    DetectDelay [expr {1e3 * [dict get $blocks detect_us]}] \
    WakeTime    [expr {1e3 * [dict get $blocks wake_us]}] \
    VddWork     [dict get $blocks vdd_work_v]]
set model [run_model $parameters]

set printed [dict create \
    fall_error_mv  [expr {1e3 * ([dict get $model fall_v] - [dict get $transistors fall_v])}] \
    rise_error_mv  [expr {1e3 * ([dict get $model rise_v] - [dict get $transistors rise_v])}] \
    model_fall_v   [dict get $model fall_v] \
    model_rise_v   [dict get $model rise_v] \
    trip_fall_v    [dict get $transistors fall_v] \
    trip_rise_v    [dict get $transistors rise_v]]
foreach name {ratio_high ratio_low offset_fall_mv offset_rise_mv lag_fall_mv lag_rise_mv
        detect_us wake_us vdd_work_v} {
    dict set printed $name [dict get $blocks $name]
}
dict for {name value} $printed {
    puts [format "%s = %.6g" $name $value]
}
