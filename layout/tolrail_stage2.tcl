# ---------------------------------------------------------------------------
# tolrail_stage2.tcl  Magic layout of the second stage
# ---------------------------------------------------------------------------

proc draw_tolrail_stage2 {} {
    cellname create tolrail_stage2
    load tolrail_stage2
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

    # Metal2 riser with a Via2 on each Metal3 track it joins
    set riser {{x tracks} {
        upvar 1 cuts cuts rect rect um um cut cut
        foreach y $tracks {
            apply $cut via2 $x $y
        }
        set low  [tcl::mathfunc::min {*}$tracks]
        set high [tcl::mathfunc::max {*}$tracks]
        apply $rect m2 [expr {$x - 0.15}] [expr {$low - 0.2}] [expr {$x + 0.15}] [expr {$high + 0.2}]
    }}

    # Stacked vias from Metal(low) to Metal(high). Inner pads are 0.4 um
    # square for the Metal2 to Metal4 minimum area (Mn.d).
    set stack {{x y low high} {
        upvar 1 cuts cuts rect rect um um
        for {set level $low} {$level <= $high} {incr level} {
            apply $rect m$level [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
            if {$level < $high} {
                lappend cuts [list via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]]
            }
        }
    }}

    # TopVia1 from a Metal5 island to a TopMetal1 pad
    set topvia {{x y} {
        upvar 1 cuts cuts rect rect um um
        apply $rect m5 [expr {$x - 0.41}] [expr {$y - 0.41}] [expr {$x + 0.41}] [expr {$y + 0.41}]
        apply $rect m6 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
        lappend cuts [list via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]]
    }}

    set track {{y left right} {
        upvar 1 rect rect um um width width
        if {$left > 0} {set left [expr {$left - 0.2}]}
        if {$right < $width} {set right [expr {$right + 0.2}]}
        apply $rect m3 $left [expr {$y - 0.15}] $right [expr {$y + 0.15}]
    }}

    # One generated cell for each device size, placed by its centre
    set generate {{device params} {
        box values 0 0 0 0
        magic::gencell sg13g2::$device scratch {*}$params
        select cell scratch
        set cell [lindex [what -list] 2 0 1]
        delete
        select clear
        return $cell
    }}

    set place {{cell name x y} {
        upvar 1 um um
        box [apply $um $x] [apply $um $y] [apply $um $x] [apply $um $y]
        getcell $cell child 0 0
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
    # Device cells
    # -----------------------------------------------------------------------

    set fet {nf 1 viasrc 0 viadrn 0 viagate 0 doports 0}
    set cell(unit)    [apply $generate sg13_lv_nmos [list w 2 l 2 {*}$fet]]
    set cell(foot)    [apply $generate sg13_lv_nmos [list w 1 l 0.13 {*}$fet]]
    set cell(switch)  [apply $generate sg13_lv_nmos [list w 0.5 l 0.13 {*}$fet]]
    set cell(clamp)   [apply $generate sg13_lv_nmos [list w 0.15 l 0.13 {*}$fet]]
    set cell(top)     [apply $generate sg13_lv_pmos [list w 0.5 l 1 {*}$fet]]
    set cell(drain)   [apply $generate sg13_lv_pmos [list w 1 l 0.13 {*}$fet]]
    set cell(rtop)    [apply $generate sg13_lv_pmos [list w 0.5 l 3 {*}$fet]]
    set cell(rdrain)  [apply $generate sg13_lv_pmos [list w 0.33 l 0.13 {*}$fet]]
    set cell(cascode) [apply $generate sg13_lv_pmos [list w 1 l 4 {*}$fet]]
    set cell(pullup)  [apply $generate sg13_lv_pmos [list w 0.15 l 1 {*}$fet]]
    set cell(clampa)  [apply $generate sg13_lv_pmos [list w 0.15 l 0.5 {*}$fet]]
    set cell(filter)  [apply $generate rhigh {w 0.5 l 100 bar 0}]
    set cell(mim)     [apply $generate cap_cmim {w 7 l 7}]

    # -----------------------------------------------------------------------
    # Floorplan
    # -----------------------------------------------------------------------

    # Rows, bottom up
    set rail_vss  0.3
    set row_t     5.0
    set row_r     11.4
    set row_s     17.0
    set row_c     24.2
    set row_b     27.0
    set row_a     29.0
    set rail_vdd  33.0

    # Metal3 tracks, bottom up
    set t_pd      1.3
    set t_pdb     2.1
    set t_vbn     2.9
    set t_rc      7.0
    set t_nb      7.8
    set t_foot    8.6
    set t_sg      9.4
    set t_ra      13.4
    set t_vref    14.2
    set t_foots   15.0
    set t_sgs     19.0
    set t_out2    20.2
    set t_rap     21.0
    set t_nbp     21.8
    set t_rcp     22.6
    set t_out2p   25.6
    set t_out1    30.2

    # RUN and the PMOS branch of PDB pass above the VDD rail, away from
    # OUT1, because both switch at wake.
    set t_run     34.0
    set t_pdbp    34.8

    # Unit rows: dummy, four units, dummy
    for {set column 0} {$column < 6} {incr column} {
        set xn($column) [expr {4.6 + 3.6 * $column}]
    }
    set tie_left  2.3
    set tie_right 24.9

    # Gain fingers, then the replica and the copy finger
    for {set finger 1} {$finger <= 5} {incr finger} {
        set xf($finger) [expr {3.7 + 2.4 * ($finger - 1)}]
    }
    set x_rep     [expr {$xf(5) + 3.3}]
    set x_copy    [expr {$x_rep + 4.3}]
    set x_pullup  25.0
    set x_clampa  27.4

    # Risers: PDB at the left edge, the rest in a channel left of the filter
    set r_pdb     0.8
    set r_out2    29.6
    set r_ra      30.2
    set r_rc      30.8
    set r_nb      31.4
    set r_foot    32.0
    set r_sg      32.6

    # Filter units share their guard rings at this pitch. The lower ring
    # edge lies in the VSS rail. An odd count ends the chain at a lower
    # head, beside the sg track.
    set filter_n  5
    set filter_x0 34.3
    set filter_p  1.62
    set filter_y  51.24
    set head      50.24
    for {set unit 1} {$unit <= $filter_n} {incr unit} {
        set xr($unit) [expr {$filter_x0 + $filter_p * ($unit - 1)}]
    }

    set width     48.5
    set nwell_x1  2.0
    set nwell_x2  28.9
    set nwell_y1  22.9
    set nwell_y2  33.7

    # XCUP above the VDD rail, XCC below the filter's right end, where it
    # stood with nine units; the sg track runs on past XCC's via
    set x_cup     24.0
    set y_cup     38.5
    set x_cc      [expr {$filter_x0 + 6 * $filter_p}]
    set y_cc      15.0
    set x_sgend   [expr {$x_cc + 2 * $filter_p}]

    # -----------------------------------------------------------------------
    # Rails and ties
    # -----------------------------------------------------------------------

    apply $rect m1  0 0 $width 0.6
    apply $rect psd 0.3 0.1 33.0 0.5

    apply $rect nwell $nwell_x1 $nwell_y1 $nwell_x2 $nwell_y2
    apply $rect m1  0 [expr {$rail_vdd - 0.3}] 28.6 [expr {$rail_vdd + 0.3}]
    apply $rect nsd [expr {$nwell_x1 + 0.5}] [expr {$rail_vdd - 0.2}] [expr {$nwell_x2 - 0.5}] [expr {$rail_vdd + 0.2}]

    # ptap columns at both ends of the unit rows
    foreach tie [list $tie_left $tie_right] {
        apply $rect psd [expr {$tie - 0.2}] 0.5 [expr {$tie + 0.2}] [expr {$row_s + 1.2}]
        apply $rect m1  [expr {$tie - 0.25}] 0.3 [expr {$tie + 0.25}] [expr {$row_s + 1.25}]
    }

    # -----------------------------------------------------------------------
    # Unit rows: VREF-gated replica devices and the sink
    # -----------------------------------------------------------------------

    # row, name prefix, drain, gate and source tracks
    set rows [list \
        $row_r  XMNR  $t_ra    $t_vref  $t_rc    {A B C D} \
        $row_s  XMS   $t_out2  $t_sgs   $t_foots {1 2 3 4}]
    foreach {row prefix drain gate source names} $rows {
        foreach column {1 2 3 4} suffix $names {
            set xc $xn($column)
            apply $place $cell(unit) $prefix$suffix $xc $row
            apply $drop [expr {$xc - 1.19}] [expr {$row + 0.7}] $drain
            apply $drop $xc [expr {$row + 1.22}] $gate
            apply $drop [expr {$xc + 1.19}] [expr {$row - 0.7}] $source
        }

        # Dummies joined over the top gate contact and tied to the ptap columns
        foreach column {0 5} {
            set xc $xn($column)
            apply $place $cell(unit) ${prefix}DUMMY$column $xc $row
            apply $rect m1 [expr {$xc - 1.32}] [expr {$row + 0.8}] [expr {$xc + 1.32}] [expr {$row + 1.3}]
        }
        apply $rect m1 [expr {$tie_left - 0.25}] [expr {$row - 0.5}] [expr {$xn(0) - 1.06}] [expr {$row + 0.5}]
        apply $rect m1 [expr {$xn(5) + 1.06}] [expr {$row - 0.5}] [expr {$tie_right + 0.25}] [expr {$row + 0.5}]
    }

    # -----------------------------------------------------------------------
    # Tail copy, switches and clamps
    # -----------------------------------------------------------------------

    # Gates drop to the tracks below the row and sources strap to the VSS
    # rail. The tail copies are joined by Metal1 bars (rm, rf).
    set y $row_t
    apply $place $cell(unit) XMTRA $xn(0) $y
    apply $place $cell(unit) XMTRB $xn(1) $y
    apply $drop [expr {$xn(0) - 1.19}] [expr {$y + 0.7}] $t_rc
    foreach column {0 1} {
        apply $drop $xn($column) [expr {$y - 1.22}] $t_vbn
    }
    apply $rect m1 [expr {$xn(0) + 1.08}] [expr {$y - 0.3}] [expr {$xn(1) - 1.06}] [expr {$y + 0.3}]

    set x_switch 10.3
    apply $rect m1 [expr {$xn(1) + 1.08}] [expr {$y - 0.15}] [expr {$x_switch - 0.125}] [expr {$y + 0.15}]

    # Diode: drain joined to the top gate contact
    set x_diode 15.4
    apply $place $cell(unit) XMD $x_diode $y
    apply $rect m1 [expr {$x_diode - 1.32}] [expr {$y + 0.8}] [expr {$x_diode - 0.4}] [expr {$y + 1.3}]
    apply $drop [expr {$x_diode - 1.19}] [expr {$y + 0.7}] $t_nb
    apply $strap [expr {$x_diode + 1.19}] [expr {$y - 0.7}] $rail_vss

    # Short devices: name, cell, x, drain track, gate track, half height of
    # the source and drain strips, centre of the gate contacts. Drain and
    # source pads sit 0.75 um out; the drain of XMFR is the rf bar. The gate
    # via sits 0.05 um beyond the bottom contact, and the top contact gets a
    # stub for M1.d.
    set shorts [list \
        XMFR  switch  $x_switch  {}       $t_pdb  0.145  0.47 \
        XMF   foot    12.5       $t_foot  $t_pdb  0.145  0.72 \
        XMCN  clamp   18.0       $t_nb    $t_pd   0.08   0.37 \
        XMCG  clamp   21.6       $t_sg    $t_pd   0.08   0.37]
    foreach {name kind xc drain gate strip contact} $shorts {
        apply $place $cell($kind) $name $xc $y
        if {$drain ne ""} {
            apply $rect m1 [expr {$xc - 0.75}] [expr {$y - $strip}] [expr {$xc - 0.125}] [expr {$y + $strip}]
            apply $drop [expr {$xc - 0.75}] $y $drain
        }
        apply $rect m1 [expr {$xc + 0.125}] [expr {$y - $strip}] [expr {$xc + 0.75}] [expr {$y + $strip}]
        apply $strap [expr {$xc + 0.75}] $y $rail_vss

        set gate_y [expr {$y - $contact - 0.05}]
        apply $rect m1 [expr {$xc - 0.145}] [expr {$gate_y - 0.2}] [expr {$xc + 0.145}] [expr {$gate_y + 0.145}]
        apply $drop $xc $gate_y $gate
        apply $rect m1 [expr {$xc - 0.13}] [expr {$y + $contact - 0.08}] [expr {$xc + 0.13}] [expr {$y + $contact + 0.28}]
    }

    # -----------------------------------------------------------------------
    # Gain, replica and copy fingers
    # -----------------------------------------------------------------------

    # Every finger is the same stack: a long top device whose source (right)
    # rises to VDD in Metal1, over a short drain device joined on the left.
    # Risers keep 0.22 um from the gate contacts, which the generator draws
    # only 0.08 um beside the source and drain strips.
    # name, x, top cell, bottom cell, top half width, bottom strip half height
    set fingers {}
    for {set finger 1} {$finger <= 5} {incr finger} {
        lappend fingers XMA$finger $xf($finger) top drain 0.7 0.145
    }
    lappend fingers XMR1 $x_rep rtop rdrain 1.7 0.095
    lappend fingers XMM1 $x_copy rtop rdrain 1.7 0.095

    foreach {name xc upper lower inner bridge} $fingers {
        apply $place $cell($upper) ${name}T $xc $row_a
        apply $place $cell($lower) ${name}B $xc $row_b
        set outer [expr {$inner + 0.26}]

        # Source to VDD
        apply $rect m1 [expr {$xc + $inner - 0.14}] [expr {$row_a - 0.18}] [expr {$xc + $outer}] [expr {$row_a + 0.18}]
        apply $rect m1 [expr {$xc + $inner}] [expr {$row_a - 0.18}] [expr {$xc + $outer}] $rail_vdd

        # Middle node down the left
        apply $rect m1 [expr {$xc - $outer}] [expr {$row_a - 0.18}] [expr {$xc - $inner + 0.14}] [expr {$row_a + 0.18}]
        apply $rect m1 [expr {$xc - $outer}] [expr {$row_b - $bridge}] [expr {$xc - $inner}] [expr {$row_a + 0.18}]
        apply $rect m1 [expr {$xc - $outer}] [expr {$row_b - $bridge}] [expr {$xc - 0.125}] [expr {$row_b + $bridge}]

        # Gates joined between the devices; the lower device's bottom
        # contact gets a stub for M1.d
        set low_gate [expr {$lower eq "drain" ? 0.72 : 0.385}]
        apply $rect m1 [expr {$xc - 0.13}] [expr {$row_b + $low_gate - 0.08}] [expr {$xc + 0.13}] [expr {$row_a - 0.39}]
        apply $rect m1 [expr {$xc - 0.13}] [expr {$row_b - $low_gate - 0.28}] [expr {$xc + 0.13}] [expr {$row_b - $low_gate + 0.08}]

        # Gate via above the top device, to OUT1 or to ra on the same line
        apply $rect m1 [expr {$xc - 0.145}] [expr {$row_a + 0.39}] [expr {$xc + 0.145}] [expr {$row_a + 0.745}]
        apply $drop $xc [expr {$row_a + 0.6}] $t_out1
    }

    # Gain drains to OUT2
    for {set finger 1} {$finger <= 5} {incr finger} {
        apply $drop [expr {$xf($finger) + 0.255}] $row_b $t_out2p
    }

    # Replica drain: one riser joins ra on the gate track, the drain and the
    # track down to the replica's NMOS.
    set x_ra [expr {$x_rep + 0.8}]
    apply $rect m1 [expr {$x_rep + 0.125}] [expr {$row_b - 0.095}] [expr {$x_ra + 0.145}] [expr {$row_b + 0.095}]
    apply $cut via1 $x_ra $row_b
    apply $riser $x_ra [list $t_out1 $t_rap]

    # Copy drain (mx) to the cascode source beneath. The bar fills the
    # whole upper half of the strip, which would otherwise leave a notch.
    set x_mx [expr {$x_copy + 2.45}]
    apply $place $cell(cascode) XMMC $x_copy $row_c
    apply $rect m1 [expr {$x_copy + 0.125}] [expr {$row_b - 0.095}] [expr {$x_mx + 0.26}] [expr {$row_b + 0.095}]
    apply $rect m1 $x_mx [expr {$row_c - 0.145}] [expr {$x_mx + 0.26}] [expr {$row_b + 0.095}]
    apply $rect m1 [expr {$x_copy + 2.06}] [expr {$row_c - 0.145}] [expr {$x_mx + 0.26}] [expr {$row_c + 0.43}]

    # Cascode drain to nb, gate to rc
    apply $drop [expr {$x_copy - 2.19}] $row_c $t_nbp
    set gate_y [expr {$row_c - 0.77}]
    apply $rect m1 [expr {$x_copy - 0.145}] [expr {$gate_y - 0.2}] [expr {$x_copy + 0.145}] [expr {$gate_y + 0.145}]
    apply $drop $x_copy $gate_y $t_rcp

    # -----------------------------------------------------------------------
    # Pull-up and ra clamp
    # -----------------------------------------------------------------------

    # name, x, drain pad offset, drain track, gate track, gate contact half
    # width, source strip inner edge
    set pulls [list \
        XMU   $x_pullup  1.2  $t_out2p  $t_run   0.48  0.59 \
        XMCA  $x_clampa  1.0  $t_out1   $t_pdbp  0.23  0.34]
    foreach {name xc pad drain gate half inner} $pulls {
        set kind [expr {$name eq "XMU" ? "pullup" : "clampa"}]
        apply $place $cell($kind) $name $xc $row_a
        set riser_x [expr {$half + 0.22}]

        apply $rect m1 [expr {$xc + $inner}] [expr {$row_a - 0.08}] [expr {$xc + $riser_x + 0.26}] [expr {$row_a + 0.08}]
        apply $rect m1 [expr {$xc + $riser_x}] [expr {$row_a - 0.08}] [expr {$xc + $riser_x + 0.26}] $rail_vdd

        apply $rect m1 [expr {$xc - $pad}] [expr {$row_a - 0.08}] [expr {$xc - $inner}] [expr {$row_a + 0.08}]
        apply $drop [expr {$xc - $pad}] $row_a $drain

        set gate_y [expr {$row_a + 0.355}]
        apply $rect m1 [expr {$xc - 0.145}] [expr {$gate_y - 0.145}] [expr {$xc + 0.145}] [expr {$gate_y + 0.2}]
        apply $drop $xc $gate_y $gate
        apply $rect m1 [expr {$xc - 0.13}] [expr {$row_a - 0.585}] [expr {$xc + 0.13}] [expr {$row_a - 0.225}]
    }

    # -----------------------------------------------------------------------
    # Sink gate filter
    # -----------------------------------------------------------------------

    # Chain from nb at the top of XRC1 to sg at the bottom of the last
    # unit. Each link is a straight Metal2 bar between neighbouring heads,
    # at the bottom after an odd unit and at the top after an even one.
    for {set unit 1} {$unit <= $filter_n} {incr unit} {
        apply $place $cell(filter) XRC$unit $xr($unit) $filter_y
    }
    for {set first 1} {$first < $filter_n} {incr first} {
        set level [expr {$first % 2 ? -1 : 1}]
        set yh [expr {$filter_y + $level * $head}]
        apply $rect m2 [expr {$xr($first) - 0.18}] [expr {$yh - 0.185}] [expr {$xr([expr {$first + 1}]) + 0.18}] [expr {$yh + 0.185}]
    }

    set top_head [expr {$filter_y + $head}]
    set low_head [expr {$filter_y - $head}]
    apply $rect m2 [expr {$r_nb - 0.15}] [expr {$top_head - 0.185}] [expr {$xr(1) + 0.18}] [expr {$top_head + 0.185}]
    apply $rect m2 [expr {$r_nb - 0.15}] [expr {$t_nb - 0.2}] [expr {$r_nb + 0.15}] [expr {$top_head + 0.185}]
    apply $cut via2 $r_nb $t_nb
    apply $cut via2 $r_nb $t_nbp

    set x_last $xr($filter_n)
    apply $rect m2 [expr {$x_last - 0.18}] [expr {$low_head - 0.185}] [expr {$x_last + 0.18}] [expr {$t_sg + 0.2}]
    apply $cut via2 $x_last $t_sg

    # -----------------------------------------------------------------------
    # MIM capacitors
    # -----------------------------------------------------------------------

    # Top plates leave on TopMetal1 to a TopVia1 beside the plate, because
    # the Metal5 beneath is the bottom plate.
    apply $place $cell(mim) XCUP $x_cup $y_cup
    apply $topvia $x_cup $rail_vdd
    apply $rect m6 [expr {$x_cup - 0.82}] [expr {$rail_vdd - 0.82}] [expr {$x_cup + 0.82}] [expr {$y_cup - 3.0}]
    apply $stack $x_cup $rail_vdd 1 5
    apply $rect m5 [expr {$x_cup + 4.0}] [expr {$y_cup - 0.5}] [expr {$r_out2 + 0.4}] [expr {$y_cup + 0.5}]
    apply $stack $r_out2 $y_cup 2 5

    set x_sgvia [expr {$x_cc + 2.48}]
    set x_vss   [expr {$x_cc - 2.5}]
    apply $place $cell(mim) XCC $x_cc $y_cc
    apply $topvia $x_sgvia $t_sg
    apply $rect m6 [expr {$x_sgvia - 0.82}] [expr {$t_sg - 0.82}] [expr {$x_sgvia + 0.82}] [expr {$y_cc - 3.0}]
    apply $stack $x_sgvia $t_sg 3 5
    apply $rect m5 [expr {$x_vss - 0.5}] 0.1 [expr {$x_vss + 0.5}] [expr {$y_cc - 4.0}]
    apply $stack $x_vss $rail_vss 1 5

    # -----------------------------------------------------------------------
    # Metal3 tracks and risers
    # -----------------------------------------------------------------------

    set tracks [list \
        $t_pd     0                          21.6 \
        $t_pdb    0                          12.5 \
        $t_vbn    0                          $xn(1) \
        $t_rc     [expr {$xn(0) - 1.19}]     $r_rc \
        $t_nb     [expr {$x_diode - 1.19}]   $r_nb \
        $t_sg     20.85                      $x_sgend \
        $t_foot   11.75                      $r_foot \
        $t_ra     [expr {$xn(1) - 1.19}]     $r_ra \
        $t_vref   0                          $xn(4) \
        $t_foots  [expr {$xn(1) + 1.19}]     $r_foot \
        $t_sgs    $xn(1)                     $r_sg \
        $t_out2   [expr {$xn(1) - 1.19}]     $width \
        $t_rap    $x_ra                      $r_ra \
        $t_nbp    [expr {$x_copy - 2.19}]    $r_nb \
        $t_rcp    $x_copy                    $r_rc \
        $t_out2p  [expr {$xf(1) + 0.255}]    $r_out2 \
        $t_out1   0                          $xf(5) \
        $t_out1   $x_rep                     [expr {$x_clampa - 1.0}] \
        $t_run    0                          $x_pullup \
        $t_pdbp   $r_pdb                     $x_clampa]
    foreach {y left right} $tracks {
        apply $track $y $left $right
    }

    apply $riser $r_pdb  [list $t_pdb $t_pdbp]
    apply $riser $r_out2 [list $t_out2 $t_out2p $y_cup]
    apply $riser $r_ra   [list $t_ra $t_rap]
    apply $riser $r_rc   [list $t_rc $t_rcp]
    apply $riser $r_sg   [list $t_sg $t_sgs]
    apply $riser $r_foot [list $t_foot $t_foots]

    # -----------------------------------------------------------------------
    # Contacts and cuts
    # -----------------------------------------------------------------------

    apply $rect psc 0.42 0.22 32.88 0.38
    foreach tie [list $tie_left $tie_right] {
        apply $rect psc [expr {$tie - 0.08}] 0.62 [expr {$tie + 0.08}] [expr {$row_s + 1.08}]
    }
    apply $rect nsc [expr {$nwell_x1 + 0.62}] [expr {$rail_vdd - 0.08}] [expr {$nwell_x2 - 0.62}] [expr {$rail_vdd + 0.08}]
    foreach entry $cuts {
        apply $rect {*}$entry
    }

    # -----------------------------------------------------------------------
    # Ports
    # -----------------------------------------------------------------------

    apply $port VDD   1  m1  0.3                     $rail_vdd
    apply $port VSS   2  m1  0.3                     $rail_vss
    apply $port OUT1  3  m3  0.2                     $t_out1
    apply $port VBN   4  m3  0.2                     $t_vbn
    apply $port VREF  5  m3  0.2                     $t_vref
    apply $port PD    6  m3  0.2                     $t_pd
    apply $port PDB   7  m3  0.2                     $t_pdb
    apply $port RUN   8  m3  0.2                     $t_run
    apply $port OUT2  9  m3  [expr {$width - 0.2}]   $t_out2

    select clear
    return tolrail_stage2
}
