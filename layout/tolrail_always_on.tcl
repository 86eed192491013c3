# ---------------------------------------------------------------------------
# tolrail_always_on.tcl  Magic layout of the always-on block
# ---------------------------------------------------------------------------

proc draw_tolrail_always_on {} {
    load tolrail_always_on
    box 0 0 0 0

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
    # Pads of Metal2 to Metal4 are 0.4 um where a cut stands alone (Mn.d).
    set cuts {}
    set cut {{layer x y {pad 0.3}} {
        upvar 1 cuts cuts rect rect um um
        set size 0.1
        switch $layer {
            via1 {set lower m1; set upper m2; set low 0.145}
            via2 {set lower m2; set upper m3; set low [expr {$pad / 2.0}]}
            via3 {set lower m3; set upper m4; set low 0.2}
            via4 {set lower m4; set upper m5; set low 0.2}
            via5 {set lower m5; set upper m6; set low 0.31; set size 0.31}
        }
        set high [expr {$layer eq "via5" ? 0.82 : $pad / 2.0}]
        apply $rect $lower [expr {$x - $low}] [expr {$y - $low}] [expr {$x + $low}] [expr {$y + $low}]
        apply $rect $upper [expr {$x - $high}] [expr {$y - $high}] [expr {$x + $high}] [expr {$y + $high}]
        lappend cuts [list $layer [expr {$x - $size}] [expr {$y - $size}] [expr {$x + $size}] [expr {$y + $size}]]
    }}

    # Vertical Metal2 at x, with a Via1 at each height in ends and a Via2
    # at each height in tracks
    set column {{x ends tracks} {
        upvar 1 cuts cuts rect rect um um cut cut
        set all [concat $ends $tracks]
        apply $rect m2 [expr {$x - 0.15}] [expr {[tcl::mathfunc::min {*}$all] - 0.2}] \
            [expr {$x + 0.15}] [expr {[tcl::mathfunc::max {*}$all] + 0.2}]
        foreach y $ends { apply $cut via1 $x $y }
        foreach y $tracks { apply $cut via2 $x $y }
    }}

    # Horizontal Metal3 track, 0.3 um wide
    set track {{y x1 x2} {
        upvar 1 rect rect um um
        apply $rect m3 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    }}

    # Device centred on (x, y), turned by 90 degrees if asked
    set centre {{name x y turn} {
        upvar 1 um um
        select cell $name
        if {$turn} {clockwise 90}
        lassign [select bbox] llx lly urx ury
        box [apply $um $llx] [apply $um $lly] [apply $um $llx] [apply $um $lly]
        move to [apply $um [expr {$x - ($urx - $llx) / 2.0}]] [apply $um [expr {$y - ($ury - $lly) / 2.0}]]
        select clear
    }}

    # Generated device. Every FET keeps both gate contacts, so that its
    # bounding box is centred on its origin.
    set device {{name type x y args} {
        upvar 1 um um centre centre
        box 0 0 0 0
        magic::gencell sg13g2::$type $name doports 0 {*}$args
        apply $centre $name $x $y 0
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

    set width      93.0
    set height     40.6
    set rail_vdd   [expr {$height - 0.5}]

    # rhigh row along the bottom, turned so that each unit runs across the
    # block. Neighbours share their guard ring at this pitch.
    set unit_pitch 1.62
    set unit_y0    1.26
    set unit_x     [expr {$width / 2.0}]
    set head       45.28
    set mid_low    [expr {$unit_y0 + 5 * $unit_pitch + 0.66}]
    set mid_high   11.0

    # MIM pair above the row, bottom plates (Metal5) 29.2 um square
    set cap_y      25.0
    set cap_dec    15.1
    set cap_res    47.1
    set plate      14.6
    set top_plate  13.8
    set tab_gap    0.7

    # Device region right of the MIMs: the detector band, band 1, the NMOS
    # row, band 2 and the PMOS row under the VDD rail
    set row_r      13.3
    set row_n      18.6
    set row_p      37.4
    set rail_local 16.9

    set track_res  13.9
    set track_vdd  15.3
    set track_det  15.9
    set track_comp 20.5
    set track_pg   21.2
    set track_pdb  21.9
    set track_done 22.6
    set track_pgb  23.3
    set track_pd   24.0
    set strap_low  25.0
    set strap_high 27.0
    set track_vddl [expr {($strap_low + $strap_high) / 2.0}]

    # PGOOD column over the right head of the top unit; the gate, PD
    # buffer and detector pull-downs step left from it at the row pitch
    set pitch      2.2
    set pad        0.8
    set x_pgood    [expr {$unit_x + $head}]
    set x_out      [expr {$x_pgood - $pad}]
    for {set k 1} {$k <= 6} {incr k} {
        set x_col($k) [expr {$x_out - $k * $pitch}]
    }
    set x_gate1    $x_col(1)
    set x_gate2    $x_col(2)
    set x_gate3    $x_col(3)
    set x_buffer   $x_col(4)
    set x_pgd      $x_col(5)
    set x_cpd      $x_col(6)
    set x_header   [expr {$x_pgd - 1.0}]

    # Detector band: XMDET, the res tie, XMCHG; XMDTN below the NMOS row
    set x_det      66.0
    set x_tie      67.5
    set x_chg      73.7
    set x_dtn      69.5
    set x_strap    73.92
    set x_riser    64.1
    set x_det_via  64.9

    # -----------------------------------------------------------------------
    # Rails and ties
    # -----------------------------------------------------------------------

    # VSS at the bottom over the first guard ring, and over the last ring.
    # Both stop at the inner edge of the ring's Metal1, clear of the heads.
    apply $rect m1 0 0 $width 0.6
    apply $rect m1 0 $mid_low $width $mid_high

    # VSS under the NMOS row, joined to the middle rail at both ends
    set local_left  63.9
    set local_right [expr {$width - 0.1}]
    apply $rect m1  $local_left [expr {$rail_local - 0.3}] $local_right [expr {$rail_local + 0.3}]
    apply $rect psd [expr {$local_left + 0.5}] [expr {$rail_local - 0.2}] [expr {$local_right - 0.6}] [expr {$rail_local + 0.2}]
    apply $rect m1  $local_left [expr {$mid_high - 0.1}] [expr {$local_left + 0.4}] $rail_local
    apply $rect m1  [expr {$local_right - 0.5}] [expr {$mid_low + 0.1}] $local_right $rail_local

    # VDD at the top, with the well tie over the PMOS row
    set well_left  [expr {$x_header - 1.9}]
    set well_right [expr {$width - 0.3}]
    apply $rect nwell $well_left [expr {$row_p - 2.1}] $well_right $height
    apply $rect m1  0 [expr {$rail_vdd - 0.3}] $width [expr {$rail_vdd + 0.3}]
    apply $rect nsd [expr {$well_left + 0.4}] [expr {$rail_vdd - 0.2}] [expr {$well_right - 0.4}] [expr {$rail_vdd + 0.2}]

    # Own well of the detector, tied to res. It must stay 1.8 um or more
    # from the VDD well (NW.b1).
    set res_left   64.6
    set res_right  79.8
    apply $rect nwell $res_left [expr {$row_r - 1.6}] $res_right [expr {$row_r + 1.6}]
    apply $rect nsd   [expr {$x_tie - 0.25}] [expr {$row_r - 0.8}] [expr {$x_tie + 0.25}] [expr {$row_r + 0.8}]
    apply $rect m1    [expr {$x_tie - 0.15}] [expr {$row_r - 0.8}] [expr {$x_tie + 0.15}] [expr {$row_r + 0.8}]

    # -----------------------------------------------------------------------
    # rhigh pull-down
    # -----------------------------------------------------------------------

    box 0 0 0 0
    magic::gencell sg13g2::rhigh scratch w 0.5 l 90 bar 0 vias 0 doports 0
    select cell scratch
    set unit [lindex [what -list] 2 0 1]
    delete

    # XRPG1 is the top unit, at PGOOD; the chain turns at alternate ends
    # down to XRPG6, whose right head ends on its guard ring.
    for {set k 0} {$k < 6} {incr k} {
        set y [expr {$unit_y0 + $k * $unit_pitch}]
        box 0 0 0 0
        getcell $unit child 0 0
        identify XRPG[expr {6 - $k}]
        apply $centre XRPG[expr {6 - $k}] $unit_x $y 1
        set unit_row($k) $y
    }
    for {set k 0} {$k < 5} {incr k} {
        set x [expr {$k % 2 == 0 ? $unit_x - $head : $x_pgood}]
        apply $column $x [list $unit_row($k) $unit_row([expr {$k + 1}])] {}
    }
    apply $rect m1 [expr {$x_pgood - 0.1}] [expr {$unit_y0 - 0.23}] [expr {$unit_x + 46.14}] [expr {$unit_y0 + 0.23}]

    # -----------------------------------------------------------------------
    # MIM capacitors
    # -----------------------------------------------------------------------

    apply $device XCDEC cap_cmim $cap_dec $cap_y w 28 l 28
    apply $device XCRES cap_cmim $cap_res $cap_y w 28 l 28

    # Bottom plates down to the middle VSS rail, through their 0.6 um margin
    # below the MIM
    set margin_y [expr {$cap_y - $plate + 0.3}]
    foreach xc [list $cap_dec $cap_res] {
        foreach offset {-10 0 10} {
            set x [expr {$xc + $offset}]
            foreach layer {via4 via3 via2 via1} { apply $cut $layer $x $margin_y 0.4 }
        }
    }

    # Top plates: a TopMetal1 tab past the bottom plate to a TopVia1 stack
    # that lands on Metal3 (VDDL strap, res track)
    set tabs [list \
        $cap_dec  $track_vddl \
        $cap_res  $track_res]
    foreach {xc y} $tabs {
        set x [expr {$xc + $plate + $tab_gap + 0.31}]
        apply $rect m6 [expr {$xc + $top_plate - 1.0}] [expr {$y - 0.9}] [expr {$x + 0.82}] [expr {$y + 0.9}]
        apply $cut via5 $x $y
        apply $cut via4 $x $y 0.4
        apply $cut via3 $x $y 0.4
        set tab_x($xc) $x
    }

    # -----------------------------------------------------------------------
    # Collapse detector
    # -----------------------------------------------------------------------

    apply $device XMDET sg13_lv_pmos $x_det $row_r nf 1 w 2 l 0.5 viasrc 0 viadrn 0 viagate 0
    apply $device XMCHG sg13_lv_pmos $x_chg $row_r nf 1 w 0.15 l 10 viasrc 0 viadrn 0 viagate 0
    apply $device XMDTN sg13_lv_nmos $x_dtn $row_n nf 1 w 0.15 l 8 viasrc 0 viadrn 0 viagate 0

    # res: XMDET source, the well tie and XMCHG drain on one Metal1 bar,
    # thin where it meets the XMCHG gate strips
    apply $rect m1 [expr {$x_det + 0.31}] [expr {$row_r - 0.08}] [expr {$x_chg - 5.09}] [expr {$row_r + 0.08}]
    apply $cut via1 $x_tie $track_res
    apply $cut via2 $x_tie $track_res 0.4

    # det: XMDET drain out to the left, XMCHG gate from its upper strip
    apply $rect m1 $x_det_via [expr {$row_r - 0.145}] [expr {$x_det - 0.31}] [expr {$row_r + 0.145}]
    apply $column $x_det_via [list $row_r] [list $track_det]
    apply $rect m1 [expr {$x_strap - 0.145}] [expr {$row_r + 0.225}] [expr {$x_strap + 0.145}] [expr {$row_r + 0.545}]
    apply $rect m1 [expr {$x_dtn + 4.09}] [expr {$row_n - 0.08}] [expr {$x_strap + 0.145}] [expr {$row_n + 0.08}]
    apply $column $x_strap [list [expr {$row_r + 0.4}] $row_n] [list $track_det]

    # VDD: XMDET gate, XMCHG source, XMDTN gate, and a riser from the rail
    apply $column $x_det [list [expr {$row_r + 1.3}]] [list $track_vdd]
    apply $rect m1 [expr {$x_det - 0.23}] [expr {$row_r - 1.5}] [expr {$x_det + 0.23}] [expr {$row_r - 1.14}]
    set x_source [expr {$x_chg + 5.445}]
    apply $rect m1 [expr {$x_chg + 5.09}] [expr {$row_r - 0.08}] [expr {$x_source + 0.145}] [expr {$row_r + 0.08}]
    apply $column $x_source [list $row_r] [list $track_vdd]
    apply $rect m1 [expr {$x_dtn - 0.145}] [expr {$row_n - 0.545}] [expr {$x_dtn + 0.145}] [expr {$row_n - 0.225}]
    apply $column $x_dtn [list [expr {$row_n - 0.4}]] [list $track_vdd]
    apply $column $x_riser [list $rail_vdd] [list $track_vdd]

    # XMDTN source down to VSS, clear of the gate strip
    apply $rect m1 [expr {$x_dtn - 4.52}] [expr {$rail_local + 0.3}] [expr {$x_dtn - 4.2}] [expr {$row_n + 0.08}]

    # -----------------------------------------------------------------------
    # NMOS row and PMOS row
    # -----------------------------------------------------------------------

    # name, type, x, row, w, l, gate side (1 up, -1 down), left pad,
    # right pad (net names; VDD and VSS go to the rails on Metal1), then
    # the generator's geometry: half width and centre height of the gate
    # contact, inner edge and half height of the source and drain strips
    set devices [list \
        XMCPD  sg13_lv_nmos $x_cpd    $row_n 1   0.13 -1 VSS  COMP   0.13 0.72 0.125 0.43 \
        XMPGD  sg13_lv_nmos $x_pgd    $row_n 1   0.13 -1 VSS  PGOOD  0.13 0.72 0.125 0.43 \
        XMPDN  sg13_lv_nmos $x_buffer $row_n 0.5 0.13  1 VSS  PDB    0.13 0.47 0.125 0.18 \
        XMGN3  sg13_lv_nmos $x_gate3  $row_n 0.5 0.13  1 VSS  gn2    0.13 0.47 0.125 0.18 \
        XMGN2  sg13_lv_nmos $x_gate2  $row_n 0.5 0.13  1 gn2  gn1    0.13 0.47 0.125 0.18 \
        XMGN1  sg13_lv_nmos $x_gate1  $row_n 0.5 0.13  1 gn1  pgb    0.13 0.47 0.125 0.18 \
        XMON   sg13_lv_nmos $x_out    $row_n 1   0.13  1 VSS  PGOOD  0.13 0.72 0.125 0.43 \
        XMPDP  sg13_lv_pmos $x_buffer $row_p 1   0.5  -1 VDD  PDB    0.23 0.72 0.31  0.43 \
        XMGP3  sg13_lv_pmos $x_gate3  $row_p 0.5 0.13 -1 VDD  pgb    0.13 0.47 0.125 0.18 \
        XMGP2  sg13_lv_pmos $x_gate2  $row_p 0.5 0.13 -1 pgb  VDD    0.13 0.47 0.125 0.18 \
        XMGP1  sg13_lv_pmos $x_gate1  $row_p 0.5 0.13 -1 VDD  pgb    0.13 0.47 0.125 0.18 \
        XMOP   sg13_lv_pmos $x_out    $row_p 2   0.5  -1 VDD  PGOOD  0.23 1.22 0.31  0.93 ]

    foreach {name type xc row w l side left right half contact inner strip} $devices {
        apply $device $name $type $xc $row nf 1 w $w l $l viasrc 0 viadrn 0 viagate 0

        # Gate via 0.05 um out from the contact, toward band 2 for the gate
        # block and toward band 1 for the pull-downs. The other contact gets
        # a stub for M1.d.
        set gate_y [expr {$row + $side * ($contact + 0.05)}]
        apply $rect m1 [expr {$xc - 0.145}] [expr {$gate_y - $side * 0.145}] [expr {$xc + 0.145}] [expr {$gate_y + $side * 0.2}]
        set gate_via($name) $gate_y
        apply $rect m1 [expr {$xc - $half}] [expr {$row - $side * ($contact + 0.05)}] \
            [expr {$xc + $half}] [expr {$row - $side * ($contact + 0.3)}]

        # Source and drain bridged out to the pad pitch, full height so that
        # no notch is left beside a rail strap
        set bridge [expr {max($strip, 0.145)}]
        apply $rect m1 [expr {$xc - $pad - 0.145}] [expr {$row - $bridge}] [expr {$xc - $inner}] [expr {$row + $bridge}]
        apply $rect m1 [expr {$xc + $inner}] [expr {$row - $bridge}] [expr {$xc + $pad + 0.145}] [expr {$row + $bridge}]
        foreach net [list $left $right] offset {-1 1} {
            set x [expr {$xc + $offset * $pad}]
            switch $net {
                VSS { apply $rect m1 [expr {$x - 0.13}] [expr {$rail_local + 0.3}] [expr {$x + 0.13}] $row }
                VDD { apply $rect m1 [expr {$x - 0.13}] $row [expr {$x + 0.13}] [expr {$rail_vdd - 0.3}] }
            }
        }
    }

    # Stack of the NAND (gn2, gn1), and the pgb drains of XMGP3 and XMGP2
    foreach {left right row} [list $x_gate3 $x_gate2 $row_n  $x_gate2 $x_gate1 $row_n  $x_gate3 $x_gate2 $row_p] {
        apply $rect m1 [expr {$left + $pad}] [expr {$row - 0.145}] [expr {$right - $pad}] [expr {$row + 0.145}]
    }

    # Header, two fingers: sources outward and up to the rail, gates joined
    # on both sides, drain in the middle
    set xh $x_header
    apply $device XMHDR sg13_lv_pmos $xh $row_p nf 2 w 2 l 0.5 viasrc 0 viadrn 0 viagate 0
    foreach sign {-1 1} {
        apply $rect m1 [expr {$xh + $sign * 0.75}] [expr {$row_p - 0.93}] [expr {$xh + $sign * 1.35}] [expr {$row_p + 0.93}]
        apply $rect m1 [expr {$xh + $sign * 1.05}] $row_p [expr {$xh + $sign * 1.35}] [expr {$rail_vdd - 0.3}]
        apply $rect m1 [expr {$xh - 0.67}] [expr {$row_p + $sign * 1.14}] [expr {$xh + 0.67}] [expr {$row_p + $sign * 1.3}]
    }
    apply $rect m1 [expr {$xh - 0.745}] [expr {$row_p - 1.6}] [expr {$xh - 0.455}] [expr {$row_p - 1.14}]
    apply $column [expr {$xh - 0.6}] [list [expr {$row_p - 1.45}]] [list $track_pd]
    apply $column $xh [list [expr {$row_p - 0.5}]] [list [expr {$track_vddl + 0.5}] [expr {$track_vddl - 0.5}]]

    # -----------------------------------------------------------------------
    # Columns
    # -----------------------------------------------------------------------

    # Gates shared by the NMOS and PMOS of one column
    set gates [list \
        $x_buffer XMPDN XMPDP $track_pd \
        $x_gate3  XMGN3 XMGP3 $track_pdb \
        $x_gate2  XMGN2 XMGP2 $track_comp \
        $x_gate1  XMGN1 XMGP1 $track_done \
        $x_out    XMON  XMOP  $track_pgb]
    foreach {x lower upper y} $gates {
        apply $column $x [list $gate_via($lower) $gate_via($upper)] [list $y]
    }

    # Drains
    apply $column [expr {$x_buffer + $pad}] [list $row_n $row_p] [list $track_pdb]
    apply $column [expr {$x_gate1 + $pad}] [list $row_n $row_p] [list $track_pgb]
    apply $column [expr {($x_gate3 + $x_gate2) / 2.0}] [list $row_p] [list $track_pgb]
    apply $column $x_pgood [list $unit_row(5) $row_n $row_p] [list $track_pg]
    apply $column [expr {$x_cpd + $pad}] [list $row_n] [list $track_comp]
    apply $column [expr {$x_pgd + $pad}] [list $row_n] [list $track_pg]

    # Pull-down gates to det
    apply $column $x_cpd [list $gate_via(XMCPD)] [list $track_det]
    apply $column $x_pgd [list $gate_via(XMPGD)] [list $track_det]

    # -----------------------------------------------------------------------
    # Metal3 tracks
    # -----------------------------------------------------------------------

    set tracks [list \
        $track_res   [expr {$tab_x($cap_res) - 0.2}]  [expr {$x_tie + 0.2}] \
        $track_vdd   [expr {$x_riser - 0.2}]          [expr {$x_source + 0.2}] \
        $track_det   [expr {$x_det_via - 0.2}]        [expr {$x_pgd + 0.2}] \
        $track_comp  0                                [expr {$x_gate2 + 0.2}] \
        $track_pg    [expr {$x_pgd + $pad - 0.2}]     $width \
        $track_pdb   0                                [expr {$x_gate3 + 0.2}] \
        $track_done  0                                [expr {$x_gate1 + 0.2}] \
        $track_pgb   [expr {$x_gate3 + 0.9}]          [expr {$x_out + 0.2}] \
        $track_pd    [expr {$xh - 0.8}]               $width]
    foreach {y x1 x2} $tracks {
        apply $track $y $x1 $x2
    }

    # VDDL, a 2 um strap from the header under both MIMs to the left edge
    apply $rect m3 0 $strap_low [expr {$xh + 0.4}] $strap_high

    # -----------------------------------------------------------------------
    # Contacts and cuts
    # -----------------------------------------------------------------------

    apply $rect psc [expr {$local_left + 0.62}] [expr {$rail_local - 0.08}] [expr {$local_right - 0.72}] [expr {$rail_local + 0.08}]
    apply $rect nsc [expr {$well_left + 0.52}] [expr {$rail_vdd - 0.08}] [expr {$well_right - 0.52}] [expr {$rail_vdd + 0.08}]
    apply $rect nsc [expr {$x_tie - 0.08}] [expr {$row_r - 0.68}] [expr {$x_tie + 0.08}] [expr {$row_r + 0.68}]
    foreach entry $cuts {
        apply $rect {*}$entry
    }

    # -----------------------------------------------------------------------
    # Ports
    # -----------------------------------------------------------------------

    apply $port VDD    1  m1  0.3                    $rail_vdd
    apply $port VSS    2  m1  0.3                    0.3
    apply $port PD     3  m3  [expr {$width - 0.2}]  $track_pd
    apply $port DONE   4  m3  0.2                    $track_done
    apply $port COMP   5  m3  0.2                    $track_comp
    apply $port PDB    6  m3  0.2                    $track_pdb
    apply $port VDDL   7  m3  0.2                    $track_vddl
    apply $port PGOOD  8  m3  [expr {$width - 0.2}]  $track_pg

    select clear
    return tolrail_always_on
}
