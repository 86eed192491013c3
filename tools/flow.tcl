#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# flow.tcl  violations and corner slacks of the logic flow
# ---------------------------------------------------------------------------
#
# Usage: tclsh tools/flow.tcl, from the project's root. Scratch files go to
# $SIGNOFF_DIR when it is set. Exits 1 with a message on any failure.

package require Tcl 8.6
package require json

namespace eval ::tolrail::flow {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable design tolrail_logic
    variable stage  ihp-sg13g2/tolrail_logic/base

    # Gate capacitance of the thin-oxide devices: 3.9 eps0 over the kit
    # model's 2.24 nm oxide, and 29 nm of overlap at each gate edge
    variable oxide_f_per_um2 15.4e-15
    variable overlap_um      0.029
}

proc ::tolrail::flow::read_text {path} {
    if {[catch {open $path r} channel]} {
        error "flow: cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

# SPICE value with an engineering suffix
proc ::tolrail::flow::spice_number {word} {
    set scale {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?[a-z]*$} \
            $word -> value suffix]} {
        error "flow: '$word' is not a SPICE number"
    }
    if {$suffix eq {}} {
        return [expr {double($value)}]
    }
    return [expr {$value * [dict get $scale [string tolower $suffix]]}]
}

# Liberty file of each corner, as the flow's configuration gives it to
# CORNERS (SLOW_LIB_FILES and FAST_LIB_FILES under the platform's lib)
proc ::tolrail::flow::corner_libraries {config} {
    set text [read_text $config]
    set corners {}
    foreach corner {slow fast} {
        set name [string toupper $corner]_LIB_FILES
        set found [regexp -all -inline -line "^\\s*export\\s+$name\\s*=\\s*(.*)\$" $text]
        if {[llength $found] != 2} {
            error "flow: $config sets $name [expr {[llength $found] / 2}] times, not once"
        }
        set value [string trim [lindex $found 1]]
        if {![regexp {^\$\(PLATFORM_DIR\)/lib/(\S+\.lib)$} $value -> file]} {
            error "flow: $name in $config is '$value', not one Liberty file of the platform"
        }
        dict set corners $corner $file
    }
    return $corners
}

# ---------------------------------------------------------------------------
# Route violations
# ---------------------------------------------------------------------------

# Violations in a detailed-route DRC report. A clean route leaves it empty.
proc ::tolrail::flow::drc_count {path} {
    set count 0
    set boxes 0
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq {}} {
            continue
        } elseif {[regexp {^violation type:} $line]} {
            incr count
        } elseif {[regexp {^bbox\s*=} $line]} {
            incr boxes
        } elseif {![regexp {^(srcs|congestion information|comment):} $line]} {
            error "flow: line $number of $path is not part of a violation: $line"
        }
    }
    if {$boxes != $count} {
        error "flow: $path lists $count violations with $boxes boxes"
    }
    return $count
}

# A count that the flow wrote into a stage's metrics
proc ::tolrail::flow::metric {path key} {
    if {[catch {::json::json2dict [read_text $path]} metrics]} {
        error "flow: $path is not JSON: $metrics"
    }
    if {![dict exists $metrics $key]} {
        error "flow: $path holds no $key"
    }
    set value [dict get $metrics $key]
    if {![string is integer -strict $value] || $value < 0} {
        error "flow: $key in $path is '$value', not a count"
    }
    return $value
}

# ---------------------------------------------------------------------------
# Load on DONE
# ---------------------------------------------------------------------------

# Capacitance in farads on DONE inside the core: its capacitors and the
# gates that it drives. The core must be a flat netlist, as extracted.
proc ::tolrail::flow::core_load {path {cell tolrail_core} {net DONE}} {
    variable oxide_f_per_um2
    variable overlap_um
    set text [read_text $path]
    regsub -all {\n\+} $text { } text

    set inside 0
    set found 0
    set wires 0.0
    set gates 0.0
    set devices 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {![llength $words] || [string index [lindex $words 0] 0] eq "*"} {
            continue
        }
        set first [lindex $words 0]
        if {$first eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq [string tolower $cell]}]
            if {$inside} {
                incr found
                if {[string tolower $net] ni [lrange $words 2 end]} {
                    error "flow: $cell in $path has no port $net"
                }
            }
            continue
        } elseif {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside} {
            continue
        }
        set kind [string index $first 0]
        if {$kind eq "c"} {
            lassign $words name plus minus value
            if {[string tolower $net] in [list $plus $minus]} {
                set wires [expr {$wires + [spice_number [regsub -nocase {^c=} $value {}]]}]
            }
        } elseif {$kind in {x m} && [lindex $words 2] eq [string tolower $net] &&
                  [regexp {(?:^|\s)\S*(?:nmos|pmos)(?:\s|$)} $words]} {
            if {![regexp {(?:^|\s)w=(\S+)} $words -> width] ||
                    ![regexp {(?:^|\s)l=(\S+)} $words -> length]} {
                error "flow: device $first in $path has no w or l"
            }
            set multiple 1
            regexp {(?:^|\s)m=(\S+)} $words -> multiple
            set width_um [expr {[spice_number $width] * 1e6}]
            set length_um [expr {[spice_number $length] * 1e6 + 2 * $overlap_um}]
            set gates [expr {$gates + $multiple * $width_um * $length_um * $oxide_f_per_um2}]
            incr devices
        }
    }
    if {$found != 1} {
        error "flow: $path defines $cell $found times, not once"
    }
    if {$devices == 0} {
        error "flow: $net drives no transistor gate in $cell of $path, which must be flat"
    }
    return [expr {$wires + $gates}]
}

# The macro's wiring capacitor on a net, from the macro netlist
proc ::tolrail::flow::macro_wire {path {net DONE}} {
    set found {}
    foreach line [split [read_text $path] \n] {
        if {[regexp -nocase "^\\s*x\\S*\\s+$net\\s+\\S+\\s+cparasitic\\s+c=(\\S+)" $line -> value]} {
            lappend found [spice_number $value]
        }
    }
    if {[llength $found] != 1} {
        error "flow: $path has [llength $found] wiring capacitors on $net, not one"
    }
    return [lindex $found 0]
}

# ---------------------------------------------------------------------------
# Timing
# ---------------------------------------------------------------------------

# One OpenSTA session on the final layout with one corner's Liberty. The
# SPEF is read again after the SDC, so that its load on DONE is timed.
proc ::tolrail::flow::sta_script {odb spef liberty sdc checks} {
    return [string map [list @ODB@ $odb @SPEF@ $spef @LIB@ $liberty @SDC@ $sdc @CHECKS@ $checks] {
read_db @ODB@
read_liberty @LIB@
read_spef @SPEF@
set ::clock_tree_built 1
read_sdc @SDC@
read_spef @SPEF@

check_setup -verbose > @CHECKS@

set unrouted 0
foreach net [[ord::get_db_block] getNets] {
    if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} continue
    set ends [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
    if {$ends > 1 && [$net getWire] eq "NULL"} { incr unrouted }
}

puts "flow_sta unrouted = $unrouted"
puts "flow_sta done_load = [sta::port_ext_pin_cap [get_ports done] max]"
puts "flow_sta setup = [sta::time_sta_ui [sta::worst_slack_cmd max]]"
puts "flow_sta hold = [sta::time_sta_ui [sta::worst_slack_cmd min]]"
}]
}

# The values that an STA session printed, each checked as a number
proc ::tolrail::flow::sta_values {text} {
    set values [dict create]
    foreach {- name value} [regexp -all -inline -line {^flow_sta (\w+) = (\S+)$} $text] {
        if {![string is double -strict $value] || abs($value) > 1e6} {
            error "flow: STA gave $name = $value"
        }
        dict set values $name $value
    }
    foreach name {unrouted done_load setup hold} {
        if {![dict exists $values $name]} {
            error "flow: STA printed no $name"
        }
    }
    return $values
}

proc ::tolrail::flow::run_sta {folder corner liberty odb spef sdc} {
    file mkdir $folder
    set script [file join $folder sta.tcl]
    set checks [file join $folder check_setup.rpt]
    file delete $checks
    set channel [open $script w]
    puts $channel [sta_script $odb $spef $liberty $sdc $checks]
    close $channel
    set log [file join $folder sta.log]
    if {[catch {exec openroad -no_init -no_splash -threads 1 -exit $script < /dev/null > $log 2>@1} message]} {
        error "flow: OpenSTA stopped at the $corner corner ($message), see $log"
    }
    set text [read_text $log]
    if {[regexp -line {^(Error|\[ERROR).*$} $text line]} {
        error "flow: OpenSTA at the $corner corner: $line"
    }
    set problems [string trim [read_text $checks]]
    if {$problems ne {}} {
        error "flow: check_setup at the $corner corner: [lindex [split $problems \n] 0]"
    }
    return [sta_values $text]
}

# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

proc ::tolrail::flow::main {} {
    variable root
    variable stage
    global env

    cd $root
    if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne {}} {
        set scratch [file normalize $env(SIGNOFF_DIR)]
    } else {
        set scratch [file join $root build flow_bench]
    }
    file mkdir $scratch
    foreach tool {make openroad} {
        if {[auto_execok $tool] eq {}} {
            error "flow: $tool is not installed"
        }
    }

    # Flow, rerun only where its sources changed
    set make_log [file join $scratch make.log]
    if {[catch {exec make flow < /dev/null > $make_log 2>@1} message]} {
        set tail [lrange [split [string trim [read_text $make_log]] \n] end-9 end]
        error "flow: make flow failed ($message), see $make_log\n[join $tail \n]"
    }
    set results [file join $root build flow results $stage]
    set reports [file join $root build flow reports $stage]
    set logs    [file join $root build flow logs $stage]
    set odb     [file join $results 6_final.odb]
    set spef    [file join $results 6_final.spef]
    foreach path [list $odb $spef] {
        if {![file isfile $path]} {
            error "flow: the flow wrote no $path"
        }
    }

    # Route violations
    set route_json [file join $logs 5_2_route.json]
    set drc [drc_count [file join $reports 5_route_drc.rpt]]
    set drc_metric [metric $route_json detailedroute__route__drc_errors]
    if {$drc != $drc_metric} {
        error "flow: the DRC report lists $drc violations, the route metrics $drc_metric"
    }
    set antenna [metric $route_json detailedroute__antenna__violating__nets]

    # Load that the core and the macro wiring put on DONE
    if {[info exists env(SIGNOFF_NETLIST)] && $env(SIGNOFF_NETLIST) ne {}} {
        set core_netlist $env(SIGNOFF_NETLIST)
    } else {
        set core_netlist [file join $root build extracted tolrail_core.spice]
        if {![file isfile $core_netlist]} {
            error "flow: no $core_netlist, which make extract writes"
        }
    }
    set load [expr {[core_load $core_netlist] + [macro_wire [file join $root cells tolrail.spice]]}]

    # Corners, one Liberty at a time
    if {[info exists env(FLOW_HOME)]} {
        set platform [file join $env(FLOW_HOME) platforms ihp-sg13g2 lib]
    } else {
        set platform /opt/orfs/flow/platforms/ihp-sg13g2/lib
    }
    set sdc [file join $root flow tolrail_logic.sdc]
    set corners [corner_libraries [file join $root flow config.mk]]
    set figures {}
    set unrouted {}
    dict for {corner file} $corners {
        set liberty [file join $platform $file]
        if {![file isfile $liberty]} {
            error "flow: no Liberty $liberty"
        }
        set values [run_sta [file join $scratch sta_$corner] $corner $liberty $odb $spef $sdc]
        if {[dict get $values done_load] < $load} {
            error [format "flow: the SDC loads DONE with %.1f fF, below the %.1f fF of the core and its wiring" \
                [expr {[dict get $values done_load] * 1e15}] [expr {$load * 1e15}]]
        }
        lappend unrouted [dict get $values unrouted]
        lappend figures setup_${corner}_ns [dict get $values setup] hold_${corner}_ns [dict get $values hold]
    }
    if {[lindex $unrouted 0] != [lindex $unrouted 1]} {
        error "flow: the two sessions count [join $unrouted { and }] unrouted nets"
    }

    puts "violations = [expr {$drc + $antenna + [lindex $unrouted 0]}]"
    foreach name {setup_slow_ns hold_slow_ns setup_fast_ns hold_fast_ns} {
        puts [format "%s = %.4f" $name [dict get $figures $name]]
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::tolrail::flow::main} message]} {
        puts stderr $message
        exit 1
    }
}
