# ---------------------------------------------------------------------------
# tolrail_pair.tcl  Magic layout of the input pair and mirror
# ---------------------------------------------------------------------------

proc draw_tolrail_pair {} {
    load tolrail_pair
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

    # Generated device centred on (x, y). A turn of 90 is counterclockwise
    # and puts the drain at the bottom. Every device keeps both gate
    # contacts, so that its bounding box is centred on its origin.
    set device {{name type x y turn args} {
        upvar 1 um um
        box 0 0 0 0
        magic::gencell sg13g2::$type $name nf 1 viasrc 0 viadrn 0 viagate 0 doports 0 {*}$args
        select cell $name
        if {$turn == 90} {clockwise 270}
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

    set pitch    3.6
    set first    4.0
    set row_s    2.3
    set row_n    7.2

    set track_pd     4.2
    set track_vbn    5.0
    set track_tail   5.8
    set track_inp    9.2
    set track_inn    10.0
    set track_shield 10.8
    set track_out1   11.6
    set track_mir    12.4

    set bar_low   [expr {$track_mir + 0.6}]
    set bar_high  [expr {$bar_low + 0.3}]
    set row_p     [expr {$bar_low + 5.0}]
    set track_top [expr {$row_p + 5.0}]
    set track_jog [expr {$row_p - 1.4}]
    set rail_vdd  [expr {$track_top + 1.3}]
    set top_edge  [expr {$rail_vdd + 0.5}]

    for {set column 0} {$column < 10} {incr column} {
        set x($column) [expr {$first + $pitch * $column}]
    }
    set middle [expr {($x(4) + $x(5)) / 2.0}]

    # Header beside the mirror, clamps of OUT1, mir and top beyond the pair
    set header_x    [expr {$x(7) + 3.4}]
    set nwell_right [expr {$header_x + 1.9}]
    set ntap_right  [expr {$header_x - 0.8}]
    set clamp_x(XMC4) [expr {$middle + 3.2}]
    set clamp_x(XMC1) [expr {$x(9) + 4.2}]
    set clamp_x(XMC2) [expr {$clamp_x(XMC1) + 2.4}]
    set clamp_x(XMC3) [expr {$clamp_x(XMC2) + 2.4}]
    set pd_riser      [expr {$clamp_x(XMC3) + 1.2}]
    set width         [expr {$pd_riser + 0.8}]

    # Pair A B B A A B B A in columns 1 to 8, dummies in 0 and 9
    set pair {
        1  XMN1A  mir   INP
        2  XMN2A  OUT1  INN
        3  XMN2B  OUT1  INN
        4  XMN1B  mir   INP
        5  XMN1C  mir   INP
        6  XMN2C  OUT1  INN
        7  XMN2D  OUT1  INN
        8  XMN1D  mir   INP
    }

    # Mirror A B B A in columns 3 to 6, dummies in 2 and 7
    set mirror {
        3  XMP1A  mir
        4  XMP2A  OUT1
        5  XMP2B  OUT1
        6  XMP1B  mir
    }

    set track(mir)  $track_mir
    set track(OUT1) $track_out1
    set track(INP)  $track_inp
    set track(INN)  $track_inn

    # -----------------------------------------------------------------------
    # Rails and ties
    # -----------------------------------------------------------------------

    apply $rect m1  0 0 $width 0.6
    apply $rect psd 0.3 0.1 [expr {$width - 0.3}] 0.5

    set nwell_left  [expr {$x(2) - 1.8}]
    apply $rect nwell $nwell_left [expr {$bar_low + 0.1}] $nwell_right $top_edge
    apply $rect m1  0 [expr {$rail_vdd - 0.3}] $width [expr {$rail_vdd + 0.3}]
    apply $rect nsd [expr {$nwell_left + 0.5}] [expr {$rail_vdd - 0.2}] $ntap_right [expr {$rail_vdd + 0.2}]

    # ptap columns beside the pair's dummies, strapped down to the VSS rail
    set tie_left  [expr {$x(0) - 2.3}]
    set tie_right [expr {$x(9) + 2.3}]
    foreach tie [list $tie_left $tie_right] {
        apply $rect psd [expr {$tie - 0.2}] [expr {$row_n - 1.2}] [expr {$tie + 0.2}] [expr {$row_n + 1.2}]
        apply $rect m1  [expr {$tie - 0.25}] 0.3 [expr {$tie + 0.25}] [expr {$row_n + 1.25}]
    }

    # -----------------------------------------------------------------------
    # Input pair
    # -----------------------------------------------------------------------

    foreach {column name drain gate} $pair {
        set xc $x($column)
        apply $device $name sg13_lv_nmos $xc $row_n 0 w 2 l 2
        apply $drop [expr {$xc - 1.19}] [expr {$row_n + 0.7}] $track($drain)
        apply $drop $xc [expr {$row_n + 1.22}] $track($gate)
        apply $drop [expr {$xc + 1.19}] [expr {$row_n - 0.7}] $track_tail
    }

    # Dummies joined over the top gate contact and tied to the ptap columns
    foreach {column name} {0 XDN0 9 XDN9} {
        set xc $x($column)
        apply $device $name sg13_lv_nmos $xc $row_n 0 w 2 l 2
        apply $rect m1 [expr {$xc - 1.32}] [expr {$row_n + 0.8}] [expr {$xc + 1.32}] [expr {$row_n + 1.3}]
    }
    apply $rect m1 [expr {$tie_left - 0.25}] [expr {$row_n - 0.5}] [expr {$x(0) - 1.06}] [expr {$row_n + 0.5}]
    apply $rect m1 [expr {$x(9) + 1.06}] [expr {$row_n - 0.5}] [expr {$tie_right + 0.25}] [expr {$row_n + 0.5}]

    # The VSS track between the inputs and the outputs shields INN and INP
    # from OUT1. It is tied at both ends to the ptap columns.
    foreach tie [list $tie_left $tie_right] {
        apply $cut via1 $tie [expr {$row_n + 1.0}]
        apply $cut via2 $tie $track_shield
        apply $rect m2 [expr {$tie - 0.15}] [expr {$row_n + 0.8}] [expr {$tie + 0.15}] [expr {$track_shield + 0.2}]
    }

    # -----------------------------------------------------------------------
    # Mirror, turned so that the drains face the pair
    # -----------------------------------------------------------------------

    # Gate strips run down to one Metal1 bar, tied to mir at the centre.
    set gate_low [expr {$row_p - 3.98}]

    foreach {column name drain} $mirror {
        set xc $x($column)
        apply $device $name sg13_lv_pmos $xc $row_p 90 w 2 l 8
        apply $drop $xc [expr {$row_p - 4.19}] $track($drain)
        apply $drop $xc [expr {$row_p + 4.19}] $track_top
        foreach side {-1 1} {
            set inner [expr {$xc + $side * 1.14}]
            set outer [expr {$xc + $side * 1.3}]
            apply $rect m1 [expr {min($inner, $outer)}] $bar_low [expr {max($inner, $outer)}] $gate_low
        }
    }
    apply $rect m1 [expr {$x(3) - 1.3}] $bar_low [expr {$x(6) + 1.3}] $bar_high
    apply $drop $middle [expr {($bar_low + $bar_high) / 2.0}] $track_mir

    # Dummies with every terminal on VDD
    foreach {column name} {2 XDP2 7 XDP7} {
        set xc $x($column)
        apply $device $name sg13_lv_pmos $xc $row_p 90 w 2 l 8
        foreach side {-1 1} {
            set inner [expr {$xc + $side * 1.14}]
            set outer [expr {$xc + $side * 1.3}]
            apply $rect m1 [expr {min($inner, $outer)}] $bar_low [expr {max($inner, $outer)}] [expr {$track_top + 0.1}]
        }
        apply $rect m1 [expr {$xc - 1.3}] $bar_low [expr {$xc + 1.3}] $bar_high
        apply $rect m1 [expr {$xc - 0.3}] $bar_high [expr {$xc + 0.3}] [expr {$row_p - 4.06}]
        apply $rect m1 [expr {$xc - 0.3}] [expr {$row_p + 4.06}] [expr {$xc + 0.3}] $rail_vdd
        apply $rect m1 [expr {$xc - 1.3}] [expr {$track_top - 0.2}] [expr {$xc + 1.3}] [expr {$track_top + 0.1}]
    }

    # -----------------------------------------------------------------------
    # Header
    # -----------------------------------------------------------------------

    apply $device XMH sg13_lv_pmos $header_x $row_p 0 w 1 l 0.5
    apply $drop [expr {$header_x - 0.44}] [expr {$row_p + 0.285}] $track_top
    apply $strap [expr {$header_x + 0.44}] [expr {$row_p + 0.285}] $rail_vdd
    apply $cut via1 $header_x [expr {$row_p - 0.78}]
    apply $cut via2 $header_x $track_jog
    apply $rect m2 [expr {$header_x - 0.15}] [expr {$track_jog - 0.2}] [expr {$header_x + 0.15}] [expr {$row_p - 0.58}]

    # The unused top gate contact gets enough Metal1 for M1.d.
    apply $rect m1 [expr {$header_x - 0.23}] [expr {$row_p + 0.64}] [expr {$header_x + 0.23}] [expr {$row_p + 0.85}]

    # -----------------------------------------------------------------------
    # Tail and power-down clamps
    # -----------------------------------------------------------------------

    apply $device XMT sg13_lv_nmos $middle $row_s 0 w 2 l 2
    apply $drop [expr {$middle - 1.19}] [expr {$row_s + 0.7}] $track_tail
    apply $drop $middle [expr {$row_s + 1.22}] $track_vbn
    apply $strap [expr {$middle + 1.19}] [expr {$row_s - 0.7}] 0.3

    # Drain and source pads sit 0.75 um out, clear of the gate contact. The
    # unused bottom gate contact gets enough Metal1 for M1.d.
    set clamps [list \
        XMC4  $track_tail \
        XMC1  $track_out1 \
        XMC2  $track_mir \
        XMC3  $track_top]
    foreach {name height} $clamps {
        set xc $clamp_x($name)
        apply $device $name sg13_lv_nmos $xc $row_s 0 w 0.15 l 0.13
        apply $rect m1 [expr {$xc - 0.75}] [expr {$row_s - 0.08}] [expr {$xc - 0.155}] [expr {$row_s + 0.08}]
        apply $rect m1 [expr {$xc + 0.155}] [expr {$row_s - 0.08}] [expr {$xc + 0.75}] [expr {$row_s + 0.08}]
        apply $drop [expr {$xc - 0.75}] $row_s $height
        apply $strap [expr {$xc + 0.75}] $row_s 0.3
        apply $drop $xc [expr {$row_s + 0.42}] $track_pd
        apply $rect m1 [expr {$xc - 0.145}] [expr {$row_s + 0.42}] [expr {$xc + 0.145}] [expr {$row_s + 0.62}]
        apply $rect m1 [expr {$xc - 0.13}] [expr {$row_s - 0.65}] [expr {$xc + 0.13}] [expr {$row_s - 0.29}]
    }

    # -----------------------------------------------------------------------
    # Metal3 tracks
    # -----------------------------------------------------------------------

    set tracks [list \
        $track_pd      $clamp_x(XMC4)          $width \
        $track_vbn     0                       $middle \
        $track_tail    [expr {$x(1) + 1.19}]   [expr {$x(8) + 1.19}] \
        $track_inp     0                       $x(8) \
        $track_inn     0                       $x(7) \
        $track_shield  $tie_left               $tie_right \
        $track_out1    [expr {$x(2) - 1.19}]   $width \
        $track_mir     [expr {$x(1) - 1.19}]   [expr {$clamp_x(XMC2) - 0.75}] \
        $track_top     $x(3)                   [expr {$clamp_x(XMC3) - 0.75}] \
        $track_jog     $header_x               $pd_riser]
    foreach {y left right} $tracks {
        if {$left > 0} {set left [expr {$left - 0.2}]}
        if {$right < $width} {set right [expr {$right + 0.2}]}
        apply $rect m3 $left [expr {$y - 0.15}] $right [expr {$y + 0.15}]
    }
    apply $cut via2 $pd_riser $track_pd
    apply $cut via2 $pd_riser $track_jog
    apply $rect m2 [expr {$pd_riser - 0.15}] [expr {$track_pd - 0.2}] [expr {$pd_riser + 0.15}] [expr {$track_jog + 0.2}]

    # PDB is not used inside, so it ends on a stub.
    apply $rect m3 [expr {$width - 1.0}] [expr {$row_n - 0.15}] $width [expr {$row_n + 0.15}]

    # -----------------------------------------------------------------------
    # Contacts and cuts
    # -----------------------------------------------------------------------

    apply $rect psc 0.42 0.22 [expr {$width - 0.42}] 0.38
    foreach tie [list $tie_left $tie_right] {
        apply $rect psc [expr {$tie - 0.08}] [expr {$row_n - 1.08}] [expr {$tie + 0.08}] [expr {$row_n + 1.08}]
    }
    apply $rect nsc [expr {$nwell_left + 0.62}] [expr {$rail_vdd - 0.08}] [expr {$ntap_right - 0.12}] [expr {$rail_vdd + 0.08}]
    foreach entry $cuts {
        apply $rect {*}$entry
    }

    # -----------------------------------------------------------------------
    # Ports
    # -----------------------------------------------------------------------

    apply $port VDD   1  m1  0.3                     $rail_vdd
    apply $port VSS   2  m1  0.3                     0.3
    apply $port INP   3  m3  0.2                     $track_inp
    apply $port INN   4  m3  0.2                     $track_inn
    apply $port VBN   5  m3  0.2                     $track_vbn
    apply $port PD    6  m3  [expr {$width - 0.2}]   $track_pd
    apply $port PDB   7  m3  [expr {$width - 0.2}]   $row_n
    apply $port OUT1  8  m3  [expr {$width - 0.2}]   $track_out1

    select clear
    return tolrail_pair
}
