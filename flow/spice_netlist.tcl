# ---------------------------------------------------------------------------
# spice_netlist.tcl  kit-cell SPICE netlist from a Yosys JSON netlist
# ---------------------------------------------------------------------------

# Instance pins follow the .subckt lines of the kit's SPICE file, because its
# pin order differs from the Liberty order that Yosys keeps. The subcircuit
# takes its ports in the order given, followed by the two supplies.

package require Tcl 8.6
package require json

if {[llength $argv] != 7} {
    puts stderr "usage: tclsh spice_netlist.tcl TOP NETLIST.json CELLS.spice OUT.spice\
\"PORT ...\" POWER GROUND"
    exit 2
}
lassign $argv top json_path cells_path out_path port_order power ground

proc fail {message} {
    puts stderr "spice_netlist.tcl: $message"
    exit 1
}

proc read_text {path} {
    if {[catch {open $path r} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

proc spice_name {name} {
    regsub -all {[^A-Za-z0-9_]} $name _ name
    return $name
}

# ---------------------------------------------------------------------------
# Kit cell pin order
# ---------------------------------------------------------------------------

set cells_text [read_text $cells_path]
regsub -all {\n\+} $cells_text { } cells_text
set kit_pins [dict create]
foreach line [split $cells_text \n] {
    if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> cell pins]} {
        set pin_list {}
        foreach pin $pins {
            if {[string first = $pin] < 0} {
                lappend pin_list $pin
            }
        }
        dict set kit_pins $cell $pin_list
    }
}
if {[dict size $kit_pins] == 0} {
    fail "no .subckt found in $cells_path"
}

# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

set design [json::json2dict [read_text $json_path]]
if {![dict exists $design modules $top]} {
    fail "module $top not found in $json_path"
}
set module [dict get $design modules $top]

# Ports keep the names and the order given, so that the subcircuit fits the
# macro's instance. Each must be one bit wide.
set net_names [dict create]
set given [dict create]
foreach name $port_order {
    dict set given [string tolower $name] $name
}
dict for {port info} [dict get $module ports] {
    set key [string tolower $port]
    if {![dict exists $given $key]} {
        fail "port $port of $top is not in the port list \"$port_order\""
    }
    set bits [dict get $info bits]
    if {[llength $bits] != 1} {
        fail "port $port is [llength $bits] bits wide"
    }
    set bit [lindex $bits 0]
    if {![string is integer -strict $bit]} {
        fail "port $port is tied to constant $bit"
    }
    if {[dict exists $net_names $bit]} {
        fail "ports [dict get $net_names $bit] and $port share one net"
    }
    dict set net_names $bit [dict get $given $key]
    dict unset given $key
}
if {[dict size $given] > 0} {
    fail "$top has no port [join [dict values $given] {, }]"
}
foreach name [list $power $ground] {
    if {[string tolower $name] in [lmap port $port_order {string tolower $port}]} {
        fail "supply $name is also in the port list"
    }
}

# Other bits take their shortest public name, or n<bit> when all are hidden.
set candidates [dict create]
dict for {net info} [dict get $module netnames] {
    if {[dict get $info hide_name]} {
        continue
    }
    set bits [dict get $info bits]
    set width [llength $bits]
    for {set index 0} {$index < $width} {incr index} {
        set bit [lindex $bits $index]
        if {![string is integer -strict $bit]} {
            continue
        }
        set name [expr {$width == 1 ? [spice_name $net] : [spice_name ${net}_$index]}]
        dict lappend candidates $bit $name
    }
}
dict for {bit names} $candidates {
    if {![dict exists $net_names $bit]} {
        set names [lsort -command {apply {{a b} {
            set order [expr {[string length $a] - [string length $b]}]
            expr {$order != 0 ? $order : [string compare $a $b]}
        }}} $names]
        dict set net_names $bit [lindex $names 0]
    }
}

proc net_of {bit} {
    global net_names
    if {![string is integer -strict $bit]} {
        fail "constant $bit on a cell pin, tie cells expected"
    }
    if {![dict exists $net_names $bit]} {
        dict set net_names $bit n$bit
    }
    return [dict get $net_names $bit]
}

# ---------------------------------------------------------------------------
# Instances
# ---------------------------------------------------------------------------

# Instances keep the netlist's names, as in the layout. Cells without an
# output, such as fill, are kept: the kit gives them empty subcircuits.
set instances {}
set instance_names [dict create]
dict for {cell info} [dict get $module cells] {
    set type [dict get $info type]
    if {![dict exists $kit_pins $type]} {
        fail "cell $cell has type $type, which is not in $cells_path"
    }
    set connections [dict get $info connections]

    set name X[spice_name $cell]
    set key [string tolower $name]
    if {[dict exists $instance_names $key]} {
        fail "instance name $name is not unique"
    }
    dict set instance_names $key 1

    set nodes {}
    set used {}
    foreach pin [dict get $kit_pins $type] {
        if {$pin eq "VDD"} {
            lappend nodes $power
            continue
        }
        if {$pin eq "VSS"} {
            lappend nodes $ground
            continue
        }
        if {![dict exists $connections $pin]} {
            fail "pin $pin of cell $cell ($type) is not connected"
        }
        set bits [dict get $connections $pin]
        if {[llength $bits] != 1} {
            fail "pin $pin of cell $cell ($type) is [llength $bits] bits wide"
        }
        lappend nodes [net_of [lindex $bits 0]]
        lappend used $pin
    }
    foreach pin [dict keys $connections] {
        if {$pin ni $used} {
            fail "pin $pin of cell $cell ($type) is not a pin of the kit cell"
        }
    }
    lappend instances [list $name $nodes $type]
}

# SPICE names are case-blind
set seen [dict create [string tolower $power] 1 [string tolower $ground] 1]
foreach name [dict values $net_names] {
    set key [string tolower $name]
    if {[dict exists $seen $key]} {
        fail "net name $name is not unique"
    }
    dict set seen $key 1
}

# ---------------------------------------------------------------------------
# Write
# ---------------------------------------------------------------------------

set source [file tail $json_path]
if {[dict exists $module attributes src]} {
    regexp {^([^:|]+)} [dict get $module attributes src] -> source
    set source "[file tail $source] through [file tail $json_path]"
}

set lines {}
lappend lines "* [file tail $out_path]  kit-cell netlist of $top"
lappend lines "* Generated by flow/spice_netlist.tcl from $source. Do not edit."
lappend lines "* Cells and pin order from [file tail $cells_path] of the PDK."
lappend lines ""
lappend lines ".subckt $top [join $port_order] $power $ground"
foreach instance [lsort -index 0 $instances] {
    lassign $instance name nodes type
    lappend lines "$name [join $nodes] $type"
}
lappend lines ".ends $top"

set temporary $out_path.tmp
set channel [open $temporary w]
puts $channel [join $lines \n]
close $channel
file rename -force $temporary $out_path
