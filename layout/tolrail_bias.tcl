# ---------------------------------------------------------------------------
# tolrail_bias.tcl  Magic layout of the beta-multiplier bias
# ---------------------------------------------------------------------------

proc draw_tolrail_bias {} {
    cellname create tolrail_bias
    load tolrail_bias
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

    # Cuts are painted last, so that later metal cannot replace them.
    set cuts {}
    set cut {{layer x y} {
        upvar 1 cuts cuts rect rect um um
        switch $layer {
            via1 {set lower m1; set upper m2; set low 0.145}
            via2 {set lower m2; set upper m3; set low 0.15}
        }
        apply $rect $lower [expr {$x - $low}] [expr {$y - $low}] [expr {$x + $low}] [expr {$y + $low}]
        apply $rect $upper [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
        lappend cuts [list $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]]
    }}

    # Metal2 from a Via1 on a device to a Via2 on a Metal3 track
    set drop {{x y track} {
        upvar 1 cuts cuts rect rect um um cut cut
        apply $cut via1 $x $y
        apply $cut via2 $x $track
        apply $rect m2 [expr {$x - 0.15}] [expr {min($y, $track) - 0.2}] [expr {$x + 0.15}] [expr {max($y, $track) + 0.2}]
    }}

    # Metal2 between two Via1
    set strap {{x y1 y2} {
        upvar 1 cuts cuts rect rect um um cut cut
        apply $cut via1 $x $y1
        apply $cut via1 $x $y2
        apply $rect m2 [expr {$x - 0.15}] [expr {min($y1, $y2) - 0.2}] [expr {$x + 0.15}] [expr {max($y1, $y2) + 0.2}]
    }}

    # One generated cell a device size. The generators put the origin at
    # the device centre, and copies are placed by their origin.
    set generate {{device params} {
        box values 0 0 0 0
        magic::gencell sg13g2::$device scratch {*}$params
        select cell scratch
        set cell [lindex [what -list] 2 0 1]
        delete
        return $cell
    }}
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

    set width      57.6
    set top_edge   37.0
    set rail_vdd   36.4

    # Resistor rows, turned to run along x. Neighbours share their guard
    # ring, and the top ring is the VSS strip under the NMOS row.
    set res_x      28.8
    set res_first  2.01
    set res_pitch  2.12
    set res_head   27.24
    set ring_top   [expr {$res_first + 5 * $res_pitch + 1.06}]

    # NMOS row, Metal3 tracks, PMOS row and VDD line
    set row_n      15.7
    set unit_first 3.5
    set unit_pitch 3.0
    set row_p      25.6
    set line_vdd   28.1
    set nwell_low  24.0

    set track(SR)  17.9
    set track(D2)  18.7
    set track(VBN) 19.5
    set track(VBP) 20.3
    set track(SS)  21.1
    set track(RUN) 21.9
    set track(PD)  22.7
    set track(PDB) 23.5

    # Start-up stack, turned so that its channels run along y. XM9N sits
    # on the left next to XM10, XM9A on the right.
    set stack_left  31.0
    set stack_pitch 1.2
    set stack_y     29.75
    set stack_reach 5.6

    set sr_riser    2.2
    set vss_riser   56.3

    # -----------------------------------------------------------------------
    # Device cells
    # -----------------------------------------------------------------------

    set fet {nf 1 viasrc 0 viadrn 0 viagate 0 doports 0}
    set unit     [apply $generate sg13_lv_nmos [list w 2    l 2    {*}$fet]]
    set mirror   [apply $generate sg13_lv_pmos [list w 2    l 4    {*}$fet]]
    set long     [apply $generate sg13_lv_pmos [list w 0.15 l 10   {*}$fet]]
    set switch   [apply $generate sg13_lv_pmos [list w 0.15 l 0.5  {*}$fet]]
    set narrow   [apply $generate sg13_lv_nmos [list w 0.15 l 0.13 {*}$fet]]
    set wide     [apply $generate sg13_lv_nmos [list w 0.3  l 0.13 {*}$fet]]
    set resistor [apply $generate rhigh {w 1 l 54 bar 0}]

    # -----------------------------------------------------------------------
    # Rails, VDD line and well
    # -----------------------------------------------------------------------

    # The VSS rail is widened up to the contacts of the lowest guard ring.
    apply $rect m1  0 0 $width 0.6
    apply $rect m1  1.0 0.3 [expr {$width - 1.0}] [expr {$res_first - 1.06 + 0.08}]
    apply $rect psd 0.3 0.1 [expr {$width - 0.3}] 0.5

    apply $rect nwell 0 $nwell_low $width $top_edge
    apply $rect m1  0 [expr {$rail_vdd - 0.3}] $width [expr {$rail_vdd + 0.3}]
    apply $rect nsd 0.5 [expr {$rail_vdd - 0.2}] [expr {$width - 0.5}] [expr {$rail_vdd + 0.2}]

    set line_end 30.0
    apply $rect m1  0.3 [expr {$line_vdd - 0.3}] $line_end [expr {$line_vdd + 0.3}]
    apply $rect nsd 1.0 [expr {$line_vdd - 0.2}] [expr {$line_end - 0.5}] [expr {$line_vdd + 0.2}]
    apply $rect m1  0.3 [expr {$line_vdd - 0.3}] 0.8 [expr {$rail_vdd + 0.3}]

    # -----------------------------------------------------------------------
    # Resistors
    # -----------------------------------------------------------------------

    # Rows from the bottom: dummy, XR4, XR3, XR2, XR1, dummy. The chain
    # turns on Metal2 links between neighbouring heads. SR leaves from the
    # left head of XR1 and XR4 ends on the guard ring.
    set rows {RDUMMY0 XR4 XR3 XR2 XR1 RDUMMY5}
    foreach name $rows {
        set y($name) [expr {$res_first + [lsearch $rows $name] * $res_pitch}]
        apply $place $resistor $name $res_x $y($name) 90
    }
    set left  [expr {$res_x - $res_head}]
    set right [expr {$res_x + $res_head}]

    foreach {lower upper x} [list XR4 XR3 $right XR3 XR2 $left XR2 XR1 $right] {
        apply $rect m2 [expr {$x - 0.185}] [expr {$y($lower) - 0.43}] [expr {$x + 0.185}] [expr {$y($upper) + 0.43}]
    }

    # Heads onto the end contacts of the ring
    foreach {name sides} {RDUMMY0 {-1 1} XR4 {-1} RDUMMY5 {-1 1}} {
        foreach side $sides {
            apply $rect m1 [expr {$res_x + $side * 27.1}] [expr {$y($name) - 0.48}] \
                [expr {$res_x + $side * 27.94}] [expr {$y($name) + 0.48}]
        }
    }

    # SR steps right, clear of the head above, and rises to its track.
    apply $rect m2 [expr {$left - 0.185}] [expr {$y(XR1) - 0.185}] [expr {$sr_riser + 0.15}] [expr {$y(XR1) + 0.185}]
    apply $rect m2 [expr {$sr_riser - 0.15}] [expr {$y(XR1) - 0.185}] [expr {$sr_riser + 0.15}] [expr {$track(SR) + 0.2}]
    apply $cut via2 $sr_riser $track(SR)
    lappend reach(SR) $sr_riser

    # -----------------------------------------------------------------------
    # NMOS row
    # -----------------------------------------------------------------------

    # Dummy, four units, the reference diode, four units, dummy, then XM11,
    # one more VBN copy. Dummies have every terminal on the ring below.
    set row {XDN0 XM2A XM2B XM2C XM2D XM1 XM2E XM2F XM2G XM2H XDN10 XM11}
    foreach name $row {
        set xc [expr {$unit_first + [lsearch $row $name] * $unit_pitch}]
        apply $place $unit $name $xc $row_n
        set drain_x  [expr {$xc - 1.19}]
        set source_x [expr {$xc + 1.19}]
        set drain_y  [expr {$row_n + 0.7}]
        set source_y [expr {$row_n - 0.7}]
        set gate_y   [expr {$row_n + 1.22}]
        switch -glob $name {
            XM2* {
                apply $drop $drain_x $drain_y $track(D2)
                apply $drop $xc $gate_y $track(VBN)
                apply $drop $source_x $source_y $track(SR)
                lappend reach(D2) $drain_x
                lappend reach(VBN) $xc
                lappend reach(SR) $source_x
            }
            XM1 {
                apply $drop $drain_x $drain_y $track(VBN)
                apply $drop $xc $gate_y $track(VBN)
                apply $strap $source_x $source_y $ring_top
            }
            XM11 {
                apply $drop $drain_x $drain_y $track(SS)
                apply $drop $xc $gate_y $track(VBN)
                apply $strap $source_x $source_y $ring_top
                lappend reach(SS) $drain_x
            }
            XDN* {
                foreach sign {-1 1} {
                    apply $rect m1 [expr {$xc - 1.32}] [expr {$row_n + $sign * 0.8}] \
                        [expr {$xc + 1.32}] [expr {$row_n + $sign * 1.3}]
                }
                apply $rect m1 [expr {$xc - 0.3}] [expr {$ring_top - 0.08}] [expr {$xc + 0.3}] [expr {$row_n - 0.8}]
            }
        }
    }

    # Power-down and start-up NMOS. Pads sit 0.75 um out, clear of the gate
    # contact, and sources on VSS run down to the ring on Metal1. The unused
    # bottom gate contact gets enough Metal1 for M1.d.
    set clamps [list \
        XM5   $narrow  40.0  VBN  PD   VSS \
        XM8   $narrow  42.8  D2   PD   VSS \
        XM7   $wide    45.6  VBP  PDB  D2  \
        XM13  $wide    48.4  D2   SS   VSS \
        XM12  $narrow  51.2  SS   PD   VSS \
        XM15  $narrow  54.0  RUN  SS   VSS ]
    foreach {name cell xc drain gate source} $clamps {
        apply $place $cell $name $xc $row_n
        apply $rect m1 [expr {$xc - 0.75}] [expr {$row_n - 0.08}] [expr {$xc - 0.155}] [expr {$row_n + 0.08}]
        apply $rect m1 [expr {$xc + 0.155}] [expr {$row_n - 0.08}] [expr {$xc + 0.75}] [expr {$row_n + 0.08}]
        apply $drop [expr {$xc - 0.75}] $row_n $track($drain)
        apply $drop $xc [expr {$row_n + 0.42}] $track($gate)
        apply $rect m1 [expr {$xc - 0.145}] [expr {$row_n + 0.42}] [expr {$xc + 0.145}] [expr {$row_n + 0.62}]
        apply $rect m1 [expr {$xc - 0.13}] [expr {$row_n - 0.65}] [expr {$xc + 0.13}] [expr {$row_n - 0.29}]
        lappend reach($drain) [expr {$xc - 0.75}]
        lappend reach($gate) $xc
        if {$source eq "VSS"} {
            apply $rect m1 [expr {$xc + 0.6}] [expr {$ring_top - 0.08}] [expr {$xc + 0.9}] [expr {$row_n + 0.08}]
        } else {
            apply $drop [expr {$xc + 0.75}] $row_n $track($source)
            lappend reach($source) [expr {$xc + 0.75}]
        }
    }

    # -----------------------------------------------------------------------
    # PMOS row
    # -----------------------------------------------------------------------

    # Short PMOS: gate from the lower contact, pads 0.9 um out. The upper
    # gate contact is widened for M1.d.
    set switches {
        2.5   XM14  RUN  SS   VDD
        5.0   XM6   VBP  PDB  VDD
        28.5  XM10  SS   PD   SD
    }
    foreach {xc name drain gate source} $switches {
        apply $place $switch $name $xc $row_p
        apply $rect m1 [expr {$xc - 0.9}] [expr {$row_p - 0.08}] [expr {$xc - 0.34}] [expr {$row_p + 0.08}]
        apply $rect m1 [expr {$xc + 0.34}] [expr {$row_p - 0.08}] [expr {$xc + 0.9}] [expr {$row_p + 0.08}]
        apply $rect m1 [expr {$xc - 0.23}] [expr {$row_p + 0.225}] [expr {$xc + 0.23}] [expr {$row_p + 0.45}]
        apply $drop [expr {$xc - 0.9}] $row_p $track($drain)
        apply $drop $xc [expr {$row_p - 0.355}] $track($gate)
        lappend reach($drain) [expr {$xc - 0.9}]
        lappend reach($gate) $xc
        if {$source eq "VDD"} {
            apply $rect m1 [expr {$xc + 0.75}] [expr {$row_p - 0.145}] [expr {$xc + 1.05}] $line_vdd
        } else {
            set sd_x [expr {$xc + 0.9}]
        }
    }

    # Mirror: dummy, XM3, XM4, dummy, sources strapped up to the VDD line.
    # Dummies have every terminal on VDD.
    set mirrors {
        9.5   XDP0  {}
        14.5  XM3   VBP
        19.5  XM4   VBN
        24.5  XDP3  {}
    }
    foreach {xc name drain} $mirrors {
        apply $place $mirror $name $xc $row_p
        if {$drain eq ""} {
            apply $rect m1 [expr {$xc - 2.32}] [expr {$row_p + 0.8}] [expr {$xc + 2.32}] [expr {$row_p + 1.3}]
            apply $rect m1 [expr {$xc - 0.3}] [expr {$row_p + 1.3}] [expr {$xc + 0.3}] $line_vdd
            continue
        }
        apply $drop [expr {$xc - 2.19}] [expr {$row_p - 0.7}] $track($drain)
        apply $drop $xc [expr {$row_p - 1.22}] $track(VBP)
        apply $strap [expr {$xc + 2.19}] [expr {$row_p + 0.7}] $line_vdd
        lappend reach($drain) [expr {$xc - 2.19}]
        lappend reach(VBP) $xc
    }

    # -----------------------------------------------------------------------
    # Start-up stack
    # -----------------------------------------------------------------------

    # Fourteen devices in a row, chained by Metal1 straps at alternate ends
    # 5.6 um out, clear of the gate contacts. Gates are joined between the
    # devices and leave on Metal2 for the guard ring.
    set stack {XM9N XM9M XM9L XM9K XM9J XM9I XM9H XM9G XM9F XM9E XM9D XM9C XM9B XM9A}
    set last [expr {[llength $stack] - 1}]
    for {set k 0} {$k <= $last} {incr k} {
        set device_x($k) [expr {$stack_left + $k * $stack_pitch}]
        apply $place $long [lindex $stack $k] $device_x($k) $stack_y 90
        foreach side {-1 1} {
            apply $rect m1 [expr {$device_x($k) - 0.08}] [expr {$stack_y + $side * 5.09}] \
                [expr {$device_x($k) + 0.08}] [expr {$stack_y + $side * ($stack_reach + 0.15)}]
        }
    }
    for {set k 0} {$k < $last} {incr k} {
        set side [expr {$k % 2 == 0 ? -1 : 1}]
        set next [expr {$k + 1}]
        apply $rect m1 [expr {$device_x($k) - 0.15}] [expr {$stack_y + $side * ($stack_reach - 0.15)}] \
            [expr {$device_x($next) + 0.15}] [expr {$stack_y + $side * ($stack_reach + 0.15)}]
        apply $rect m1 [expr {$device_x($k) + 0.385}] [expr {$stack_y - 2.0}] [expr {$device_x($next) - 0.385}] [expr {$stack_y + 2.0}]
    }
    set top_strap [expr {$stack_y + $stack_reach}]

    # XM9A up to the rail, XM9N across to XM10
    apply $rect m1 [expr {$device_x($last) - 0.15}] [expr {$top_strap - 0.15}] [expr {$device_x($last) + 0.15}] $rail_vdd
    apply $rect m1 [expr {$sd_x - 0.15}] [expr {$top_strap - 0.15}] [expr {$device_x(0) + 0.15}] [expr {$top_strap + 0.15}]
    apply $strap $sd_x $top_strap $row_p

    # Gates out through the free contact of XM9A, down the right edge
    set gate_x [expr {$device_x($last) + 0.9}]
    apply $rect m1 [expr {$device_x($last) + 0.225}] [expr {$stack_y - 1.0}] [expr {$gate_x + 0.145}] [expr {$stack_y + 1.0}]
    apply $cut via1 $gate_x $stack_y
    apply $cut via1 $vss_riser $ring_top
    apply $rect m2 [expr {$gate_x - 0.15}] [expr {$stack_y - 0.15}] [expr {$vss_riser + 0.15}] [expr {$stack_y + 0.15}]
    apply $rect m2 [expr {$vss_riser - 0.15}] [expr {$ring_top - 0.2}] [expr {$vss_riser + 0.15}] [expr {$stack_y + 0.15}]

    # -----------------------------------------------------------------------
    # Metal3 tracks
    # -----------------------------------------------------------------------

    foreach net {SR D2 VBN VBP SS RUN PD PDB} {
        set low  [expr {[tcl::mathfunc::min {*}$reach($net)] - 0.2}]
        set high [expr {[tcl::mathfunc::max {*}$reach($net)] + 0.2}]
        if {$net in {VBN RUN PD PDB}} {set high $width}
        apply $rect m3 $low [expr {$track($net) - 0.15}] $high [expr {$track($net) + 0.15}]
    }

    # -----------------------------------------------------------------------
    # Contacts and cuts
    # -----------------------------------------------------------------------

    apply $rect psc 0.42 0.22 [expr {$width - 0.42}] 0.38
    apply $rect nsc 0.62 [expr {$rail_vdd - 0.08}] [expr {$width - 0.62}] [expr {$rail_vdd + 0.08}]
    apply $rect nsc 1.12 [expr {$line_vdd - 0.08}] [expr {$line_end - 0.62}] [expr {$line_vdd + 0.08}]
    foreach entry $cuts {
        apply $rect {*}$entry
    }

    # -----------------------------------------------------------------------
    # Ports
    # -----------------------------------------------------------------------

    apply $port VDD  1  m1  0.3                    $rail_vdd
    apply $port VSS  2  m1  0.3                    0.3
    apply $port PD   3  m3  [expr {$width - 0.2}]  $track(PD)
    apply $port PDB  4  m3  [expr {$width - 0.2}]  $track(PDB)
    apply $port VBN  5  m3  [expr {$width - 0.2}]  $track(VBN)
    apply $port RUN  6  m3  [expr {$width - 0.2}]  $track(RUN)

    select clear
    return tolrail_bias
}
