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

# Stop time of the deck's transient, so that a cut table is caught.
proc deck_stop_time {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 {} 1}
    set stop {}
    foreach {line step value suffix} [regexp -all -inline -line -nocase \
            {^\s*\.?tran\s+(\S+)\s+([0-9.eE+-]+)([fpnum]?)} $text] {
        set seconds [expr {$value * [dict get $scale [string tolower $suffix]]}]
        if {$stop eq {} || $seconds > $stop} {
            set stop $seconds
        }
    }
    if {$stop eq {}} {
        error "post: no transient found in $path"
    }
    return $stop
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
    set until [deck_stop_time [file join $folder run.sp]]
    set table [::tolrail::measure::read_table [file join $folder $bench.dat] $until]
    dict for {name value} [::tolrail::figures::$bench $table] {
        puts [format "%s = %.6g" $name $value]
    }
}

if {[catch {main $argv} message]} {
    puts stderr $message
    exit 1
}
