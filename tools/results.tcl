#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# results.tcl  corner table of a sign-off run for the README
# ---------------------------------------------------------------------------
#
# Usage: tclsh tools/results.tcl VALUES.csv
# VALUES.csv is the spec/values.csv that signoff leaves beside its report.
# Prints one Markdown row a specification row, with its figure at typical,
# slow and fast, the least and greatest of them with their corners, and the
# netlist that produced them.

set here [file dirname [file normalize [info script]]]
source [file join $here measure.tcl]
namespace import ::tolrail::measure::worst

set corners {typ slow fast}

proc read_values {path} {
    if {![file readable $path]} {
        error "results: cannot read $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "results: $path does not start with signoff's header"
    }
    set values {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            error "results: $path line $number holds [llength $fields] fields, not 5"
        }
        lassign $fields row where value unit netlist
        if {![string is double -strict $value]} {
            error "results: $path line $number: '$value' is not a number"
        }
        dict set values $row unit $unit
        dict set values $row netlist $netlist
        dict set values $row at $where $value
    }
    if {[dict size $values] == 0} {
        error "results: $path holds no figure"
    }
    return $values
}

proc main {arguments} {
    global corners
    if {[llength $arguments] != 1} {
        error "usage: tclsh tools/results.tcl VALUES.csv"
    }
    set values [read_values [lindex $arguments 0]]
    puts "| row | typ | slow | fast | least | greatest | unit | netlist |"
    puts "|-----|-----|------|------|-------|----------|------|---------|"
    dict for {row entry} $values {
        set named {}
        set cells {}
        foreach corner $corners {
            if {[dict exists $entry at $corner]} {
                set value [dict get $entry at $corner]
                lappend named $corner $value
                lappend cells [format %.6g $value]
            } else {
                lappend cells "not run"
            }
        }
        if {[llength $named] == 0} {
            continue
        }
        lassign [worst $named min] low_corner low
        lassign [worst $named max] high_corner high
        puts [format "| %s | %s | %s | %s | %.6g (%s) | %.6g (%s) | %s | %s |" $row {*}$cells \
            $low $low_corner $high $high_corner [dict get $entry unit] [dict get $entry netlist]]
    }
}

if {[catch {main $argv} message]} {
    puts stderr $message
    exit 1
}
