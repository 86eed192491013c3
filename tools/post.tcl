#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# post.tcl  prints a bench's figures from its wrdata table
# ---------------------------------------------------------------------------
#
# Usage: tclsh tools/post.tcl BENCH [FOLDER]
# FOLDER defaults to $SIGNOFF_DIR. Exits 1 with a message on any failure.

set here [file dirname [file normalize [info script]]]
source [file join $here measure.tcl]
source [file join $here figures.tcl]

# The tables that the deck writes, each with the last scale value of the
# analysis before it: the stop time of a transient or the end of a DC sweep.
proc deck_tables {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 {} 1}
    set number {([-+0-9.eE]+)([fpnum]?)}
    set end {}
    set tables {}
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\s*\\.?tran\\s+\\S+\\s+$number" $line -> value suffix] ||
                [regexp -nocase "^\\s*\\.?dc\\s+\\S+\\s+\\S+\\s+$number" $line -> value suffix]} {
            set end [expr {$value * [dict get $scale [string tolower $suffix]]}]
        } elseif {[regexp -nocase {^\s*wrdata\s+(\S+)} $line -> file]} {
            if {$end eq {}} {
                error "post: $path writes $file before any analysis"
            }
            dict set tables [file rootname $file] [list $file $end]
        }
    }
    if {[dict size $tables] == 0} {
        error "post: $path writes no table"
    }
    return $tables
}

proc main {arguments} {
    global env
    if {[llength $arguments] < 1 || [llength $arguments] > 2} {
        error "usage: tclsh tools/post.tcl BENCH ?FOLDER?"
    }
    lassign $arguments bench folder
    if {$folder eq {}} {
        if {![info exists env(SIGNOFF_DIR)]} {
            error "post: give FOLDER or set SIGNOFF_DIR"
        }
        set folder $env(SIGNOFF_DIR)
    }
    if {[info commands ::tolrail::figures::$bench] eq {}} {
        error "post: no figures are defined for bench '$bench'"
    }
    set tables {}
    dict for {name entry} [deck_tables [file join $folder run.sp]] {
        lassign $entry file end
        dict set tables $name [::tolrail::measure::read_table [file join $folder $file] $end]
    }
    dict for {name value} [::tolrail::figures::$bench $tables] {
        puts [format "%s = %.6g" $name $value]
    }
}

if {[catch {main $argv} message]} {
    puts stderr $message
    exit 1
}
