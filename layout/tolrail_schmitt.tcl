# ---------------------------------------------------------------------------
# tolrail_schmitt.tcl  Magic layout of the Schmitt trigger
# ---------------------------------------------------------------------------

proc draw_tolrail_schmitt {} {
    load tolrail_schmitt
    box 0 0 0 0

    # -----------------------------------------------------------------------
    # Drawing helpers
    # -----------------------------------------------------------------------

    set um {{value} {format %.3fum $value}}

    set rect {{layer x1 y1 x2 y2} {
        upvar 1 um um
        box [apply $um $x1] [apply $um $y1] [apply $um $x2] [apply $um $y2]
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

    # Generated device centred on (x, y). Every device keeps both gate
    # contacts, so that its bounding box is centred on its origin.
    set device {{name type x y args} {
        upvar 1 um um
        box 0 0 0 0
        magic::gencell sg13g2::$type $name nf 1 viasrc 0 viadrn 0 viagate 0 doports 0 {*}$args
        select cell $name
        lassign [select bbox] llx lly urx ury
        box [apply $um $llx] [apply $um $lly] [apply $um $llx] [apply $um $lly]
        move to [apply $um [expr {$x - ($urx - $llx) / 2.0}]] [apply $um [expr {$y - ($ury - $lly) / 2.0}]]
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

    set pitch     2.2
    set first     1.2
    set pad       0.8
    set row_n     2.0
    set row_p     6.6
    set track_n   3.3
    set track_in  3.9
    set track_out 4.5
    set track_p   5.1
    set rail_vdd  [expr {$row_p + 1.8}]
    set top_edge  [expr {$rail_vdd + 0.5}]

    for {set column 0} {$column < 3} {incr column} {
        set x($column) [expr {$first + $pitch * $column}]
    }
    set riser_vdd [expr {$x(2) + $pad}]
    set riser_vss [expr {$x(2) + $pad + 0.6}]
    set width     [expr {$riser_vss + 0.5}]

    set track(N)   $track_n
    set track(P)   $track_p
    set track(IN)  $track_in
    set track(OUT) $track_out

    # Each device: column, name, w, l, nets on the left, gate and right,
    # then the generator's geometry: half width and centre height of the gate
    # contact's Metal1, inner edge and half height of the source and drain
    # strips
    set nmos {
        0  XM1  0.3   0.13  VSS  IN   N    0.13  0.37  0.125  0.08
        1  XM2  1     0.13  N    IN   OUT  0.13  0.72  0.125  0.43
        2  XM3  0.42  0.13  N    OUT  VDD  0.13  0.43  0.125  0.14
    }
    set pmos {
        0  XM4  0.3   0.5   VDD  IN   P    0.23  0.37  0.31   0.08
        1  XM5  1.5   0.13  P    IN   OUT  0.13  0.97  0.125  0.68
        2  XM6  0.42  0.5   P    OUT  VSS  0.23  0.43  0.31   0.14
    }

    # -----------------------------------------------------------------------
    # Rails and ties
    # -----------------------------------------------------------------------

    apply $rect m1    0 0 $width 0.6
    apply $rect psd   0.3 0.1 [expr {$width - 0.3}] 0.5
    apply $rect nwell 0 [expr {$row_p - 1.3}] $width $top_edge
    apply $rect m1    0 [expr {$rail_vdd - 0.3}] $width [expr {$rail_vdd + 0.3}]
    apply $rect nsd   0.3 [expr {$rail_vdd - 0.2}] [expr {$width - 0.3}] [expr {$rail_vdd + 0.2}]

    # -----------------------------------------------------------------------
    # Devices
    # -----------------------------------------------------------------------

    # NMOS gates are contacted at the top and PMOS gates at the bottom,
    # facing the tracks. The gate via sits 0.05 um out from the contact to
    # clear the source and drain, and the unused contact on the far side
    # gets enough Metal1 for M1.d. Source and drain pads sit 0.8 um out.
    foreach {row type side} [list $row_n sg13_lv_nmos 1 $row_p sg13_lv_pmos -1] {
        set devices [expr {$side > 0 ? $nmos : $pmos}]
        foreach {column name w l left gate right half contact inner strip} $devices {
            set xc $x($column)
            apply $device $name $type $xc $row w $w l $l

            set gate_y [expr {$row + $side * ($contact + 0.05)}]
            set near [expr {$gate_y - $side * 0.145}]
            set beyond [expr {$gate_y + $side * 0.2}]
            apply $rect m1 [expr {$xc - 0.145}] [expr {min($near, $beyond)}] [expr {$xc + 0.145}] [expr {max($near, $beyond)}]
            set far [expr {$row - $side * ($contact + 0.08)}]
            set stub [expr {$row - $side * ($contact + 0.27)}]
            apply $rect m1 [expr {$xc - $half}] [expr {min($far, $stub)}] [expr {$xc + $half}] [expr {max($far, $stub)}]
            apply $drop $xc $gate_y $track($gate)

            set bridge [expr {min($strip, 0.145)}]
            apply $rect m1 [expr {$xc - $pad - 0.145}] [expr {$row - $bridge}] [expr {$xc - $inner}] [expr {$row + $bridge}]
            apply $rect m1 [expr {$xc + $inner}] [expr {$row - $bridge}] [expr {$xc + $pad + 0.145}] [expr {$row + $bridge}]
            foreach {net offset} [list $left -1 $right 1] {
                set pad_x [expr {$xc + $offset * $pad}]
                if {[info exists track($net)]} {
                    apply $drop $pad_x $row $track($net)
                }
            }
        }
    }

    # XM1 to VSS and XM4 to VDD in Metal1
    apply $rect m1 [expr {$x(0) - $pad - 0.13}] 0.3 [expr {$x(0) - $pad + 0.13}] $row_n
    apply $rect m1 [expr {$x(0) - $pad - 0.13}] $row_p [expr {$x(0) - $pad + 0.13}] $rail_vdd

    # XM3 to VDD and XM6 to VSS cross both rows in Metal2. The pad of XM6
    # moves out to the second riser.
    apply $strap $riser_vdd $row_n $rail_vdd
    apply $rect m1 [expr {$x(2) + $pad}] [expr {$row_p - 0.08}] [expr {$riser_vss + 0.145}] [expr {$row_p + 0.08}]
    apply $strap $riser_vss $row_p 0.3

    # -----------------------------------------------------------------------
    # Metal3 tracks
    # -----------------------------------------------------------------------

    set tracks [list \
        $track_n    [expr {$x(0) + $pad}]  [expr {$x(2) - $pad}] \
        $track_in   0                      $x(1) \
        $track_out  [expr {$x(1) + $pad}]  $width \
        $track_p    [expr {$x(0) + $pad}]  [expr {$x(2) - $pad}]]
    foreach {y left right} $tracks {
        if {$left > 0} {set left [expr {$left - 0.2}]}
        if {$right < $width} {set right [expr {$right + 0.2}]}
        apply $rect m3 $left [expr {$y - 0.15}] $right [expr {$y + 0.15}]
    }

    # -----------------------------------------------------------------------
    # Contacts and cuts
    # -----------------------------------------------------------------------

    apply $rect psc 0.42 0.22 [expr {$width - 0.42}] 0.38
    apply $rect nsc 0.42 [expr {$rail_vdd - 0.08}] [expr {$width - 0.42}] [expr {$rail_vdd + 0.08}]
    foreach entry $cuts {
        apply $rect {*}$entry
    }

    # -----------------------------------------------------------------------
    # Ports
    # -----------------------------------------------------------------------

    apply $port VDD  1  m1  0.3                     $rail_vdd
    apply $port VSS  2  m1  0.3                     0.3
    apply $port IN   3  m3  0.2                     $track_in
    apply $port OUT  4  m3  [expr {$width - 0.2}]   $track_out

    select clear
    return tolrail_schmitt
}
