# ---------------------------------------------------------------------------
# tolrail_core.tcl  Magic layout of the analog core
# ---------------------------------------------------------------------------

set layout_dir [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
set block_dir  [file dirname [info script]]

foreach block {bias divider pair stage2 schmitt always_on} {
    source [file join $block_dir tolrail_$block.tcl]
}

proc draw_tolrail_core {} {
    foreach block {bias divider pair stage2 schmitt always_on} {
        draw_tolrail_$block
    }
    cellname create tolrail_core
    load tolrail_core
    box values 0 0 0 0

    # -----------------------------------------------------------------------
    # Drawing helpers
    # -----------------------------------------------------------------------

    set um {{value} {format %.3fum $value}}

    set rect {{layer x1 y1 x2 y2} {
        upvar 1 um um
        box [apply $um [expr {min($x1, $x2)}]] [apply $um [expr {min($y1, $y2)}]] \
            [apply $um [expr {max($x1, $x2)}]] [apply $um [expr {max($y1, $y2)}]]
        paint $layer
    }}

    # Straight wire of the given width between two points on one axis
    set wire {{layer x1 y1 x2 y2 {width 0.3}} {
        upvar 1 rect rect um um
        set half [expr {$width / 2.0}]
        if {$x1 == $x2} {
            apply $rect $layer [expr {$x1 - $half}] $y1 [expr {$x1 + $half}] $y2
        } else {
            apply $rect $layer $x1 [expr {$y1 - $half}] $x2 [expr {$y1 + $half}]
        }
    }}

    # Cuts are painted last, so that later metal cannot replace them. Pads
    # of Metal2 to Metal5 are 0.4 um square (Mn.d).
    set cuts {}
    set cut {{layer x y} {
        upvar 1 cuts cuts rect rect um um
        set size 0.1
        switch $layer {
            via1 {set lower m1; set upper m2; set low 0.145; set high 0.2}
            via2 {set lower m2; set upper m3; set low 0.2;   set high 0.2}
            via3 {set lower m3; set upper m4; set low 0.2;   set high 0.2}
            via4 {set lower m4; set upper m5; set low 0.2;   set high 0.2}
            via5 {set lower m5; set upper m6; set low 0.31;  set high 0.82; set size 0.31}
        }
        apply $rect $lower [expr {$x - $low}] [expr {$y - $low}] [expr {$x + $low}] [expr {$y + $low}]
        apply $rect $upper [expr {$x - $high}] [expr {$y - $high}] [expr {$x + $high}] [expr {$y + $high}]
        lappend cuts [list $layer [expr {$x - $size}] [expr {$y - $size}] [expr {$x + $size}] [expr {$y + $size}]]
    }}

    # Cuts from Metal(from) up to Metal(to) at one point
    set stack {{x y from to} {
        upvar 1 cuts cuts rect rect um um cut cut
        for {set level $from} {$level < $to} {incr level} {
            apply $cut via$level $x $y
        }
    }}

    # Cell instance with its origin at (x, y) after the turn
    set place {{cell name x y {turn 0}} {
        upvar 1 um um
        box [apply $um $x] [apply $um $y] [apply $um $x] [apply $um $y]
        getcell $cell $turn child 0 0
        identify $name
        select clear
    }}

    set port {{name index layer x y} {
        upvar 1 um um
        box [apply $um $x] [apply $um $y] [apply $um $x] [apply $um $y]
        label $name FreeSans 0.3 0 0 0 c $layer
        select area label
        port make $index
        select clear
    }}

    # -----------------------------------------------------------------------
    # Floorplan
    # -----------------------------------------------------------------------

    # The divider lies along the bottom, turned upside down so that its
    # switches and pins face the channel. The bias, the pair and the second
    # stage stand above the channel. The second stage is turned about its
    # diagonal, which lays its filter along the top and brings its pins to
    # its bottom edge. The Schmitt trigger sits in the free corner that this
    # leaves, and the always-on block stands beside the divider.
    set width     314.5
    set height    109.8

    set x_div     2.0
    set y_div     1.0
    set div_top   [expr {$y_div + 54.67}]
    set y_row     60.3
    set x_bias    2.0
    set x_pair    64.9
    set x_stage2  118.0
    set x_schmitt 163.0
    set y_schmitt 71.4
    set x_aon     218.5
    set y_aon     1.0

    # Reference capacitor in the divider's free corner under the bias, and
    # the VREF line from the left edge beneath it
    set x_cref    11.6
    set y_cref    49.5
    set plate     10.6
    set top_plate 9.8
    set y_line    45.0

    # Guard ring at each end of the divider's resistor row, after the turn
    set ring_low  [expr {$y_div + 2.13}]
    set ring_high [expr {$y_div + 33.27}]

    # Channel: VDD trunk on Metal1, VSS trunk on Metal2, buses on Metal5.
    # A VSS shield runs between PGOOD and PD, because PGOOD is held only by
    # weak devices while VDD ramps and side by side the PD edge kicked it
    # by 55 mV at slow.
    set vdd_low   56.2
    set vdd_high  57.2
    set vss_low   58.0
    set vss_high  59.0
    set bus_pgood 55.2
    set shield    56.0
    set bus_pd    56.8
    set bus_pdb   57.6
    set bus_comp  58.4
    set x_shield  100.5

    # Divider pins, measured down from its top edge after the turn
    set y_vtap    [expr {$div_top - 16.3}]
    set y_stub    [expr {$div_top - 0.2}]
    set y_sel     [expr {$div_top - 1.2}]
    set x_vtap    [expr {$x_div + 80.0}]
    set x_pdb     [expr {$x_div + 86.2}]
    set x_pd      [expr {$x_div + 89.7}]
    set x_sel     [expr {$x_div + 96.2}]
    set x_vdd     [expr {$x_div + 94.5}]
    set x_vss     [expr {$x_div + 118.035}]

    # INP and INN are reached from below by twin risers, VREF on the left
    set x_vref    [expr {$x_vtap - 1.2}]
    set y_vref    [expr {$y_row + 16.5}]

    # Gap columns between bias and pair (G1) and between pair and stage 2 (G2)
    set x_g1      60.3
    set x_g1vdd   62.5
    set x_g2pd    113.2
    set x_g2pdb   114.2
    set x_g2vbn   115.2
    set x_g2out   116.2

    # Point (x, y) of the second stage in core coordinates, axes swapped
    set s2 {{x y} {
        upvar 1 x_stage2 x_stage2 y_row y_row
        list [expr {$x_stage2 + $y}] [expr {$y_row + $x}]
    }}

    # Schmitt trigger columns: COMP down to its bus, VDD down to the trunk
    set x_comp    [expr {$x_schmitt + 8.3}]
    set x_svdd    [expr {$x_schmitt + 9.6}]

    # Columns beside the always-on block (G4) and at the right edge
    set x_g4ring  [expr {$x_div + 208.5}]
    set x_g4vss   211.2
    set x_g4comp  212.6
    set x_g4pdb   213.6
    set x_g4done  214.6
    set x_g4vddl  216.6
    set x_rpd     311.8
    set x_rpgood  314.0

    # -----------------------------------------------------------------------
    # Blocks and reference capacitor
    # -----------------------------------------------------------------------

    apply $place tolrail_divider   XDIV     $x_div     $div_top v
    apply $place tolrail_bias      XBIAS    $x_bias    $y_row
    apply $place tolrail_pair      XPAIR    $x_pair    $y_row
    apply $place tolrail_stage2    XSTAGE2  $x_stage2  $y_row 90v
    apply $place tolrail_schmitt   XSCHMITT $x_schmitt $y_schmitt
    apply $place tolrail_always_on XAON     $x_aon     $y_aon

    # cap_cmim without a guard ring, placed by its centre
    box values 0 0 0 0
    magic::gencell sg13g2::cap_cmim scratch w 20 l 20 doports 0
    select cell scratch
    set cap [lindex [what -list] 2 0 1]
    delete
    select clear
    apply $place $cap XCREF $x_cref $y_cref

    # -----------------------------------------------------------------------
    # VSS
    # -----------------------------------------------------------------------

    # Left edge strap onto the divider's end ring, the bias and the cap plate
    apply $rect m1 0 [expr {$ring_low + 0.4}] 1.6 [expr {$y_row + 0.3}]
    apply $rect m1 0 [expr {$ring_low + 0.9}] [expr {$x_div + 0.26}] [expr {$ring_high - 0.8}]
    foreach y {40.0 50.0 55.0} {
        apply $stack [expr {$x_cref - $plate + 0.3}] $y 1 5
    }

    # Trunk and the straps under the bottom rails of the upper blocks
    apply $rect m2 0 $vss_low [expr {$x_g4vss + 0.8}] $vss_high
    set straps [list \
        0                          [expr {$x_bias + 57.6}]  [expr {$y_row + 0.3}]     4.0 \
        $x_pair                    [expr {$x_pair + 47.4}]  [expr {$y_row + 0.3}]     4.0 \
        $x_stage2                  [expr {$x_stage2 + 0.6}] [expr {$y_row + 0.3}]     4.0 \
        [expr {$x_schmitt + 1.0}]  [expr {$x_schmitt + 2.0}] [expr {$y_schmitt + 0.6}] 0.5]
    foreach {x1 x2 top pitch} $straps {
        apply $rect m1 $x1 $vss_low $x2 $top
        for {set x [expr {$x1 + 0.25}]} {$x < $x2 - 0.2} {set x [expr {$x + $pitch}]} {
            apply $cut via1 $x [expr {$vss_low + 0.25}]
            apply $cut via1 $x [expr {$vss_high - 0.25}]
        }
    }

    # Divider: from the ring of its last tap switch up to the trunk
    apply $rect m1 [expr {$x_vss - 0.15}] [expr {$div_top - 7.5}] [expr {$x_vss + 0.15}] [expr {$div_top + 0.28}]
    foreach y [list [expr {$div_top - 0.37}] [expr {$div_top + 0.08}]] {
        apply $cut via1 $x_vss $y
    }
    apply $rect m2 [expr {$x_vss - 0.2}] [expr {$div_top - 0.57}] [expr {$x_vss + 0.2}] $vss_high

    # Always-on block: its bottom rail across G4 to the divider's end ring,
    # and up to the trunk on Metal2
    apply $rect m1 $x_g4ring $y_aon $x_aon [expr {$y_aon + 0.6}]
    apply $rect m1 $x_g4ring $y_aon [expr {$x_g4ring + 1.0}] [expr {$ring_high - 9.27}]
    apply $rect m2 [expr {$x_g4vss - 0.2}] $y_aon [expr {$x_g4vss + 0.2}] $vss_high
    foreach y [list [expr {$y_aon + 0.3}] 10.0 20.0] {
        apply $cut via1 $x_g4vss $y
    }

    # -----------------------------------------------------------------------
    # VDD
    # -----------------------------------------------------------------------

    apply $rect m1 [expr {$x_g1vdd - 0.5}] $vdd_low [expr {$x_aon + 92.5}] $vdd_high

    # G1 riser to the top edge, joining the bias and pair rails
    apply $rect m1 [expr {$x_g1vdd - 0.5}] $vdd_low [expr {$x_g1vdd + 0.5}] $height
    apply $rect m1 [expr {$x_bias + 57.6}] [expr {$y_row + 36.1}] $x_g1vdd [expr {$y_row + 36.7}]
    apply $rect m1 $x_g1vdd [expr {$y_row + 24.0}] $x_pair [expr {$y_row + 24.6}]

    # Divider: the header's strap between the well rings
    apply $rect m1 [expr {$x_vdd - 0.3}] [expr {$div_top - 8.0}] [expr {$x_vdd + 0.3}] $vdd_high

    # Second stage: its rail ends on the bottom edge
    lassign [apply $s2 0 33.0] x
    apply $rect m1 [expr {$x - 0.3}] $vdd_low [expr {$x + 0.3}] [expr {$y_row + 0.3}]

    # Schmitt trigger: top rail out to the right and down
    set rail [expr {$y_schmitt + 8.4}]
    apply $rect m1 [expr {$x_schmitt + 7.5}] [expr {$rail - 0.3}] [expr {$x_svdd + 0.4}] [expr {$rail + 0.3}]
    apply $rect m1 [expr {$x_svdd - 0.4}] $vdd_low [expr {$x_svdd + 0.4}] [expr {$rail + 0.3}]

    # Always-on block: top rail up to the trunk
    foreach dx {18.0 48.0 78.0} {
        set x [expr {$x_aon + $dx}]
        apply $rect m1 [expr {$x - 0.5}] [expr {$y_aon + 40.0}] [expr {$x + 0.5}] $vdd_high
    }

    # -----------------------------------------------------------------------
    # VTAP and VREF
    # -----------------------------------------------------------------------

    # VTAP leaves the divider west on its own track, clear of the switches,
    # and rises to INP. VREF comes from the left edge under the capacitor and
    # rises beside it to INN, then crosses over the pair to stage 2.
    apply $rect m3 $x_vtap [expr {$y_vtap - 0.2}] [expr {$x_div + 96.2}] [expr {$y_vtap + 0.2}]
    apply $cut via3 $x_vtap $y_vtap
    apply $wire m4 $x_vtap $y_vtap $x_vtap [expr {$y_row + 9.2}]
    apply $cut via3 $x_vtap [expr {$y_row + 9.2}]

    apply $wire m4 0 $y_line [expr {$x_vref + 0.15}] $y_line
    apply $wire m4 $x_vref [expr {$y_line - 0.15}] $x_vref $y_vref
    apply $cut via3 $x_vref [expr {$y_row + 10.0}]
    apply $cut via4 $x_vref $y_vref
    lassign [apply $s2 16.5 14.2] x y
    apply $wire m5 $x_vref $y_vref $x $y_vref
    apply $stack $x $y 3 5

    # Capacitor top plate: TopMetal1 tab past the bottom plate to a TopVia1
    # on its own Metal5 pad, down to the VREF line
    set x_tab [expr {$x_cref + $plate + 0.7 + 0.31}]
    apply $rect m6 [expr {$x_cref + $top_plate - 1.0}] [expr {$y_line - 0.9}] [expr {$x_tab + 0.82}] [expr {$y_line + 0.9}]
    apply $cut via5 $x_tab $y_line
    apply $cut via4 $x_tab $y_line

    # -----------------------------------------------------------------------
    # Bias outputs
    # -----------------------------------------------------------------------

    # Bias stubs into G1, each up to Metal5 over the pair
    foreach y {19.5 21.9 22.7 23.5} {
        set y [expr {$y_row + $y}]
        apply $rect m3 [expr {$x_bias + 57.6}] [expr {$y - 0.15}] [expr {$x_g1 + 0.2}] [expr {$y + 0.15}]
        apply $stack $x_g1 $y 3 5
    }

    # VBN: down G1 into the pair, across the pair to G2, down to stage 2
    set y_vbn [expr {$y_row + 19.5}]
    set y_low [expr {$y_row + 5.0}]
    apply $wire m4 $x_g1 $y_low $x_g1 $y_vbn
    apply $cut via3 $x_g1 $y_low
    apply $wire m3 [expr {$x_g1 - 0.2}] $y_low $x_pair $y_low
    apply $wire m5 $x_g1 $y_vbn $x_g2vbn $y_vbn
    apply $cut via4 $x_g2vbn $y_vbn
    lassign [apply $s2 6.0 2.9] x y
    apply $wire m4 $x_g2vbn $y $x_g2vbn $y_vbn
    apply $cut via4 $x_g2vbn $y
    apply $wire m5 $x_g2vbn $y $x $y
    apply $stack $x $y 3 5

    # RUN: across the pair and stage 2 to a jog beside XCUP
    set y_run [expr {$y_row + 21.9}]
    lassign [apply $s2 21.9 33.6] x_jog
    lassign [apply $s2 21.9 34.0] x_run
    apply $wire m5 $x_g1 $y_run $x_jog $y_run
    apply $cut via4 $x_jog $y_run
    apply $wire m4 $x_jog $y_run $x_run $y_run
    apply $cut via3 $x_run $y_run

    # -----------------------------------------------------------------------
    # OUT1 and OUT2
    # -----------------------------------------------------------------------

    set y_out1 [expr {$y_row + 11.6}]
    apply $wire m3 [expr {$x_pair + 47.4}] $y_out1 [expr {$x_g2out + 0.2}] $y_out1
    apply $stack $x_g2out $y_out1 3 5
    lassign [apply $s2 11.6 30.2] x
    apply $wire m5 $x_g2out $y_out1 $x $y_out1
    apply $stack $x $y_out1 3 5

    # OUT2 passes between the two pieces of the OUT1 track in stage 2
    set y_out2 [expr {$y_schmitt + 3.9}]
    lassign [apply $s2 0 20.2] x
    apply $cut via3 $x $y_out2
    apply $wire m4 $x $y_out2 [expr {$x_schmitt - 0.8}] $y_out2
    apply $wire m3 [expr {$x_schmitt - 1.0}] $y_out2 $x_schmitt $y_out2
    apply $cut via3 [expr {$x_schmitt - 0.8}] $y_out2

    # -----------------------------------------------------------------------
    # Channel buses
    # -----------------------------------------------------------------------

    apply $wire m5 [expr {$x_sel - 0.2}]   $bus_pgood [expr {$x_rpgood + 0.2}] $bus_pgood
    apply $wire m5 [expr {$x_pd - 0.2}]    $bus_pd    [expr {$x_rpd + 0.2}]    $bus_pd
    apply $wire m5 [expr {$x_pdb - 0.2}]   $bus_pdb   [expr {$x_g4pdb + 0.2}]  $bus_pdb
    apply $wire m5 [expr {$x_comp - 0.2}]  $bus_comp  [expr {$x_g4comp + 0.2}] $bus_comp

    # Shield, tied down to the VSS trunk at its left end
    apply $wire m5 [expr {$x_sel - 0.6}]   $shield    [expr {$x_rpd + 0.4}]    $shield
    apply $cut via4 $x_shield $shield
    apply $wire m4 $x_shield [expr {$shield - 0.2}] $x_shield [expr {$vss_high - 0.3}]
    apply $stack $x_shield [expr {$vss_high - 0.5}] 2 4

    # Drops onto the divider's pins
    foreach {x y bus} [list $x_pdb $y_stub $bus_pdb  $x_pd $y_stub $bus_pd  $x_sel $y_sel $bus_pgood] {
        apply $wire m4 $x [expr {$y - 0.2}] $x [expr {$bus + 0.2}]
        apply $cut via3 $x $y
        apply $cut via4 $x $bus
    }

    # Risers to the pair (G2), to stage 2 and to the bias over stage 2
    lassign [apply $s2 1.0 1.3]   x_s2pd  y_s2pd
    lassign [apply $s2 2.0 2.1]   x_s2pdb y_s2pdb
    lassign [apply $s2 22.7 16.2] x_bpd   y_bpd
    lassign [apply $s2 23.5 17.4] x_bpdb  y_bpdb
    set risers [list \
        $x_g2pd  $bus_pd  [expr {$y_row + 4.2}] via3 \
        $x_g2pdb $bus_pdb [expr {$y_row + 7.2}] via3 \
        $x_s2pd  $bus_pd  $y_s2pd               via3 \
        $x_s2pdb $bus_pdb $y_s2pdb              via3 \
        $x_bpd   $bus_pd  $y_bpd                via4 \
        $x_bpdb  $bus_pdb $y_bpdb               via4]
    foreach {x bus y layer} $risers {
        apply $wire m4 $x [expr {$bus - 0.2}] $x [expr {$y + 0.2}]
        apply $cut via4 $x $bus
        apply $cut $layer $x $y
    }
    foreach {y x2} [list [expr {$y_row + 4.2}] [expr {$x_g2pd + 0.2}] [expr {$y_row + 7.2}] [expr {$x_g2pdb + 0.2}]] {
        apply $wire m3 [expr {$x_pair + 47.4}] $y $x2 $y
    }
    apply $wire m5 $x_g1 $y_bpd  $x_bpd  $y_bpd
    apply $wire m5 $x_g1 $y_bpdb $x_bpdb $y_bpdb

    # COMP from the Schmitt trigger down to the bus
    set y_comp [expr {$y_schmitt + 4.5}]
    apply $wire m3 [expr {$x_schmitt + 7.5}] $y_comp [expr {$x_comp + 0.2}] $y_comp
    apply $cut via3 $x_comp $y_comp
    apply $wire m4 $x_comp [expr {$bus_comp - 0.2}] $x_comp [expr {$y_comp + 0.2}]
    apply $cut via4 $x_comp $bus_comp

    # -----------------------------------------------------------------------
    # Always-on block
    # -----------------------------------------------------------------------

    # Left stubs into G4: COMP and PDB up to their buses, COMP, DONE and
    # VDDL down to the bottom edge
    foreach {x y} [list $x_g4comp 20.5 $x_g4pdb 21.9 $x_g4done 22.6] {
        set y [expr {$y_aon + $y}]
        apply $wire m3 [expr {$x - 0.2}] $y $x_aon $y
        apply $cut via3 $x $y
    }
    apply $wire m4 $x_g4comp 0 $x_g4comp [expr {$bus_comp + 0.2}]
    apply $cut via4 $x_g4comp $bus_comp
    apply $wire m4 $x_g4pdb [expr {$y_aon + 21.7}] $x_g4pdb [expr {$bus_pdb + 0.2}]
    apply $cut via4 $x_g4pdb $bus_pdb
    apply $wire m4 $x_g4done 0 $x_g4done [expr {$y_aon + 22.8}]

    apply $rect m3 [expr {$x_g4vddl - 1.2}] [expr {$y_aon + 25.0}] $x_aon [expr {$y_aon + 27.0}]
    apply $rect m4 [expr {$x_g4vddl - 1.0}] 0 [expr {$x_g4vddl + 1.0}] [expr {$y_aon + 27.0}]
    foreach dx {-0.5 0.5} {
        foreach dy {25.5 26.5} {
            lappend cuts [list via3 [expr {$x_g4vddl + $dx - 0.1}] [expr {$y_aon + $dy - 0.1}] \
                [expr {$x_g4vddl + $dx + 0.1}] [expr {$y_aon + $dy + 0.1}]]
        }
    }

    # Right stubs out to the edge, and up to their buses
    foreach {x y bus} [list $x_rpd 24.0 $bus_pd $x_rpgood 21.2 $bus_pgood] {
        set y [expr {$y_aon + $y}]
        apply $wire m3 [expr {$x_aon + 93.0}] $y $width $y
        apply $cut via3 $x $y
        apply $wire m4 $x [expr {$y - 0.2}] $x [expr {$bus + 0.2}]
        apply $cut via4 $x $bus
    }

    # -----------------------------------------------------------------------
    # Cuts
    # -----------------------------------------------------------------------

    foreach entry $cuts {
        apply $rect {*}$entry
    }

    # -----------------------------------------------------------------------
    # Ports
    # -----------------------------------------------------------------------

    apply $port VDD    1  m1  $x_g1vdd            [expr {$height - 0.2}]
    apply $port VSS    2  m1  0.3                 20.0
    apply $port VREF   3  m4  0.2                 $y_line
    apply $port PD     4  m3  [expr {$width - 0.2}] [expr {$y_aon + 24.0}]
    apply $port DONE   5  m4  $x_g4done           0.2
    apply $port COMP   6  m4  $x_g4comp           0.2
    apply $port VDDL   7  m4  $x_g4vddl           0.2
    apply $port PGOOD  8  m3  [expr {$width - 0.2}] [expr {$y_aon + 21.2}]

    select clear
    return tolrail_core
}

draw_tolrail_core
gds write [file join $layout_dir tolrail_core_magic.gds]
quit -noprompt
