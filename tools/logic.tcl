#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# logic.tcl  logic benches on the RTL and the gate netlist
# ---------------------------------------------------------------------------
#
# Usage: tclsh tools/logic.tcl
# Works in $SIGNOFF_DIR when it is set, else in build/logic_bench. The gate
# netlist is $LOGIC_NETLIST, by default build/logic/tolrail_logic.v.

package require Tcl 8.6

namespace eval ::tolrail::logic {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# ---------------------------------------------------------------------------
# Kit cell models
# ---------------------------------------------------------------------------

# Icarus 13 stops with "sorry: ifnone with an edge-sensitive path is not
# supported" on the kit's Verilog models. Each such ifnone entry is dropped,
# which changes no function and no delay, because every path in the models
# is 0.0. Returns the text and the number of entries dropped.
proc ::tolrail::logic::cell_models {text} {
    set lines [split $text \n]
    set kept {}
    set dropped 0
    for {set index 0} {$index < [llength $lines]} {incr index} {
        set line [lindex $lines $index]
        if {![regexp {^\s*ifnone\s*$} $line]} {
            lappend kept $line
            continue
        }
        set path [lindex $lines [expr {$index + 1}]]
        if {[string trim $path] eq {}} {
            error "logic: cell models line [expr {$index + 1}]: ifnone with no path after it"
        }
        if {![regexp {^\s*\((pos|neg)edge\s} $path]} {
            lappend kept $line
            continue
        }
        if {![regexp {\);\s*$} $path]} {
            error "logic: cell models line [expr {$index + 2}]: edge-sensitive path does not end on its line"
        }
        incr index
        incr dropped
    }
    return [list [join $kept \n] $dropped]
}

# ---------------------------------------------------------------------------
# Bench output
# ---------------------------------------------------------------------------

# A bench prints "case NAME" lines, "failure:", "unknown:" and "note:" lines,
# and last "NAME = N". Anything else, a second figure or a figure that is
# not a count fails. Returns a dict of value, cases and messages.
proc ::tolrail::logic::bench_figure {text name} {
    set value {}
    set cases 0
    set messages {}
    set number 0
    foreach line [split [string trimright $text \n] \n] {
        incr number
        if {$value ne {}} {
            error "logic: output line $number follows the '$name' line: '$line'"
        }
        if {[regexp {^case \S+$} $line]} {
            incr cases
        } elseif {[regexp {^(failure|unknown): \S} $line]} {
            lappend messages $line
        } elseif {[regexp {^note: \S} $line]} {
        } elseif {[regexp "^$name = (\\S+)\$" $line -> count]} {
            if {![regexp {^[0-9]+$} $count]} {
                error "logic: output line $number: '$count' is not a count"
            }
            set value [scan $count %d]
        } else {
            error "logic: output line $number is unexpected: '$line'"
        }
    }
    if {$value eq {}} {
        error "logic: the output ends without a '$name = N' line"
    }
    return [dict create value $value cases $cases messages $messages]
}

# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

proc ::tolrail::logic::readable {path what} {
    if {![file readable $path]} {
        error "logic: cannot read $what $path"
    }
    return $path
}

proc ::tolrail::logic::tool {variable default} {
    global env
    set name [expr {[info exists env($variable)] ? $env($variable) : $default}]
    if {[auto_execok $name] eq {}} {
        error "logic: $name not found"
    }
    return $name
}

proc ::tolrail::logic::read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Compiles and runs one bench, and returns its output. Any message from the
# compiler or on the simulator's error stream fails the run.
proc ::tolrail::logic::simulate {folder run top files} {
    set iverilog [tool IVERILOG iverilog]
    set vvp [tool VVP vvp]
    set image [file join $folder $run.vvp]
    set log [file join $folder $run.log]
    set errors [file join $folder $run.err]
    file delete -force $image $log $errors

    if {[catch {exec $iverilog -g2012 -o $image -s $top {*}$files 2>@1} message] || $message ne {}} {
        error "logic: $run does not compile:\n$message"
    }
    if {[catch {exec $vvp -n $image > $log 2> $errors} message]} {
        error "logic: $run stopped: $message\n[string trim [read_file $errors]]\n[string trim [read_file $log]]"
    }
    set stderr [string trim [read_file $errors]]
    if {$stderr ne {}} {
        error "logic: $run wrote to its error stream:\n$stderr"
    }
    return [read_file $log]
}

proc ::tolrail::logic::main {} {
    global env
    variable root

    # Tools and inputs
    tool IVERILOG iverilog
    tool VVP vvp
    set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
    set models [file join $pdk ihp-sg13g2 libs.ref sg13g2_stdcell verilog]
    set cells [readable [file join $models sg13g2_stdcell.v] "the kit cell models"]
    set primitives [readable [file join $models sg13g2_udp.v] "the kit cell primitives"]
    set netlist [expr {[info exists env(LOGIC_NETLIST)] ? $env(LOGIC_NETLIST) : "build/logic/tolrail_logic.v"}]
    set netlist [readable [file join $root $netlist] "the gate netlist"]
    if {![regexp {\msg13g2_\w+\s+\S+\s*\(} [read_file $netlist]]} {
        error "logic: $netlist instantiates no kit cell, so it is no gate netlist"
    }
    foreach path {benches/logic_tb.sv benches/logic_reset_tb.sv model/tolrail_model.sv
                  rtl/tolrail_logic.sv rtl/tolrail_clock_gate.sv} {
        set source([file rootname [file tail $path]]) [readable [file join $root $path] "the source"]
    }

    # Work folder
    if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne {}} {
        set folder $env(SIGNOFF_DIR)
    } else {
        set folder [file join $root build logic_bench]
    }
    file mkdir $folder

    lassign [cell_models [read_file $cells]] text dropped
    set icarus_cells [file join $folder sg13g2_stdcell_icarus.v]
    set channel [open $icarus_cells w]
    puts $channel "// Generated by tools/logic.tcl from $cells, less $dropped ifnone entries"
    puts $channel $text
    close $channel

    # Views
    set views [dict create \
        rtl   [list $source(tolrail_logic) $source(tolrail_clock_gate)] \
        gates [list $netlist $icarus_cells $primitives]]
    set benches {
        logic_tb       failures
        logic_reset_tb unknowns
    }

    set total [dict create failures 0 unknowns 0]
    foreach {top figure} $benches {
        foreach view [dict keys $views] {
            set run ${top}_$view
            set files [concat [list $source($top) $source(tolrail_model)] [dict get $views $view]]
            set result [bench_figure [simulate $folder $run $top $files] $figure]
            if {$top eq "logic_tb" && [dict get $result cases] == 0} {
                error "logic: $run ran no case"
            }
            set count [dict get $result value]
            set listed [llength [dict get $result messages]]
            if {$listed > $count || ($count > 0 && $listed == 0)} {
                error "logic: $run lists $listed messages against $count $figure"
            }
            dict incr total $figure $count
            puts stderr "$run: $count $figure"
            foreach message [dict get $result messages] {
                puts stderr "  $message"
            }
        }
    }

    puts "failures = [dict get $total failures]"
    puts "unknowns = [dict get $total unknowns]"
}

if {[file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::tolrail::logic::main} message]} {
        puts stderr $message
        exit 1
    }
}
