# ---------------------------------------------------------------------------
# tolrail_divider.tcl  layout of the rhigh divider and tap select
# ---------------------------------------------------------------------------

proc draw_tolrail_divider {} {

    # -----------------------------------------------------------------------
    # Plan
    # -----------------------------------------------------------------------

    # Kind of each unit from the centre unit (R35) outwards, the same on both
    # sides: A lies above tap_hi (R63 to R36), B below tap_lo (R34 to R1).
    # Mirroring gives both sections the centroid of R35, and this order also
    # balances the square term of a gradient between them.
    set pattern   BABBABAABABABABABABBABBABBABABA
    set dummies   2

    # Neighbouring units share their guard ring at this pitch.
    set pitch     3.12
    set count     [expr {2 * [string length $pattern] + 1 + 2 * $dummies}]
    set centre    [expr {$count / 2}]
    set x0        1.74
    set row_y     36.97
    set head      14.74
    set ring      15.57
    set xc        [expr {$x0 + $centre * $pitch}]

    # Track centres on Metal3; drops are Metal2
    set y_pd      0.2
    set y_sel     1.2
    set y_selb    2.2
    set y_device  8.0
    set y_top     13.3
    set y_taphi   14.3
    set y_taplo   15.3
    set y_vtap    16.3
    set y_blong   17.5
    set y_along   18.5
    set y_bshort  19.5
    set y_ashort  20.5
    set y_tashort [expr {$row_y + 16.5}]
    set y_tbshort [expr {$row_y + 17.5}]
    set half      0.2
    set drop      0.6
    set via_half  0.515

    # Header and tap select, offsets from the centre unit
    set x_head    [expr {$xc - 12.5}]
    set x_lop     [expr {$xc - 8.5}]
    set x_hip     [expr {$xc - 3.5}]
    set x_selp    [expr {$xc + 0.5}]
    set x_seln    [expr {$xc + 4.5}]
    set x_hin     [expr {$xc + 8.5}]
    set x_lon     [expr {$xc + 12.5}]
    set x_selb    [expr {$xc + 2.5}]
    set x_cross   [expr {$xc + 1.56}]
    set x_mirror  [expr {$xc - 1.56}]
    set pad       0.255

    # -----------------------------------------------------------------------
    # Helpers
    # -----------------------------------------------------------------------

    set paint {{layer x1 y1 x2 y2} {
        box values [format %.3fum [expr {min($x1, $x2)}]] [format %.3fum [expr {min($y1, $y2)}]] \
            [format %.3fum [expr {max($x1, $x2)}]] [format %.3fum [expr {max($y1, $y2)}]]
        paint $layer
    }}
    set place {{cell name x y} {
        box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
        getcell $cell child 0 0
        identify $name
    }}
    set generate {{device params} {
        box values 0 0 0 0
        magic::gencell sg13g2::$device scratch {*}$params
        select cell scratch
        set cell [lindex [what -list] 2 0 1]
        delete
        return $cell
    }}

    # Metal2 from y1 to a track at y2, with a via2 there
    set riser {{paint x y1 y2 half} {
        apply $paint metal2 [expr {$x - $half}] [expr {min($y1, $y2 - 0.2)}] \
            [expr {$x + $half}] [expr {max($y1, $y2 + 0.2)}]
        apply $paint via2 [expr {$x - 0.1}] [expr {$y2 - 0.1}] [expr {$x + 0.1}] [expr {$y2 + 0.1}]
    }}

    # Via1 on a Metal1 terminal at (x, y), 0.2 um square
    set via {{paint x y} {
        apply $paint via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }}

    # Horizontal Metal3 over a list of x
    set run {{paint xs y} {
        apply $paint metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.6}] [expr {$y - 0.2}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.6}] [expr {$y + 0.2}]
    }}

    # -----------------------------------------------------------------------
    # Cell and devices
    # -----------------------------------------------------------------------

    cellname create tolrail_divider
    load tolrail_divider
    set unit   [apply $generate rhigh {w 2 l 29 bar 0}]
    set header [apply $generate sg13_lv_pmos {w 7 l 0.5 nf 2 guard 1 viasrc 0 viadrn 0 viagate 0}]
    set pmos   [apply $generate sg13_lv_pmos {w 0.5 l 0.13 nf 1 guard 1 viasrc 0 viadrn 0 viagate 0}]
    set nmos   [apply $generate sg13_lv_nmos {w 0.5 l 0.13 nf 1 guard 1 viasrc 0 viadrn 0 viagate 0}]

    # -----------------------------------------------------------------------
    # Resistor row
    # -----------------------------------------------------------------------

    set near_a {}
    set near_b {}
    for {set d 1} {$d <= [string length $pattern]} {incr d} {
        if {[string index $pattern [expr {$d - 1}]] eq "A"} {
            lappend near_a $d
        } else {
            lappend near_b $d
        }
    }

    # Chain order from R63 (top) to R1 (VSS). Each section starts and ends
    # next to the centre and jumps once between the far ends of the row.
    set order {}
    foreach d $near_a { lappend order [expr {$centre - $d}] }
    foreach d [lreverse $near_a] { lappend order [expr {$centre + $d}] }
    lappend order $centre
    foreach d $near_b { lappend order [expr {$centre + $d}] }
    foreach d [lreverse $near_b] { lappend order [expr {$centre - $d}] }
    set last [expr {[llength $order] - 1}]

    for {set k 0} {$k < $count} {incr k} {
        set index [lsearch $order $k]
        set name [expr {$index < 0 ? "RDUMMY$k" : "R[expr {$last + 1 - $index}]"}]
        apply $place $unit $name [expr {$x0 + $k * $pitch}] $row_y
    }

    # Connection j joins chain units j and j + 1; even ones run on top.
    set a_jump  [expr {[llength $near_a] - 1}]
    set tap_lo  [expr {2 * [llength $near_a]}]
    set b_jump  [expr {$tap_lo + [llength $near_b]}]
    for {set j 0} {$j < $last} {incr j} {
        set above [expr {$j < $tap_lo}]
        if {$j == $a_jump} {
            set track_y($j) $y_along
        } elseif {$j == $b_jump} {
            set track_y($j) $y_blong
        } elseif {$j % 2 == 0} {
            set track_y($j) [expr {$above ? $y_tashort : $y_tbshort}]
        } else {
            set track_y($j) [expr {$above ? $y_ashort : $y_bshort}]
        }
        set track_x($j) {}
    }

    # Drops from the heads; R1 ends on the guard ring
    for {set i 0} {$i <= $last} {incr i} {
        set x [expr {$x0 + [lindex $order $i] * $pitch}]
        foreach side {upper lower} j [list [expr {$i - 1}] $i] {
            set on_top [expr {($i % 2 == 1) == ($side eq "upper")}]
            set sign [expr {$on_top ? 1 : -1}]
            set y [expr {$row_y + $sign * $head}]
            if {$j == $last} {
                apply $paint metal1 [expr {$x - 0.98}] [expr {$row_y + $sign * ($head - 0.145)}] \
                    [expr {$x + 0.98}] [expr {$row_y + $sign * $ring}]
                continue
            }
            set target [expr {$j < 0 ? $y_top : $track_y($j)}]
            if {$j >= 0} { lappend track_x($j) $x }
            apply $paint via1 [expr {$x - $via_half}] [expr {$y - 0.1}] [expr {$x + $via_half}] [expr {$y + 0.1}]
            apply $riser $paint $x [expr {$y - $sign * 0.145}] $target $drop
            apply $paint via2 [expr {$x - $via_half}] [expr {$target - 0.1}] [expr {$x + $via_half}] [expr {$target + 0.1}]
        }
    }

    # tap_hi continues down from R35 to the switches
    apply $riser $paint $xc $y_ashort $y_taphi $drop

    # tap_lo crosses the row over the ring right of R35. A VSS line over the
    # ring on its left keeps the metal around R35 symmetric.
    apply $riser $paint $x_cross [expr {$y_tbshort + 0.2}] $y_taplo 0.15
    apply $paint via2 [expr {$x_cross - 0.1}] [expr {$y_tbshort - 0.1}] [expr {$x_cross + 0.1}] [expr {$y_tbshort + 0.1}]
    lappend track_x($tap_lo) $x_cross
    set ring_top [expr {$row_y + $ring}]
    apply $paint metal2 [expr {$x_mirror - 0.15}] [expr {$y_taplo - 0.2}] [expr {$x_mirror + 0.15}] [expr {$y_tbshort + 0.2}]
    apply $paint metal1 [expr {$x_mirror - 0.145}] [expr {$ring_top - 0.185}] [expr {$x_mirror + 0.145}] [expr {$ring_top + 0.025}]
    apply $via $paint $x_mirror [expr {$ring_top - 0.08}]

    for {set j 0} {$j < $last} {incr j} {
        apply $run $paint $track_x($j) $track_y($j)
    }

    # Dummies: both heads on the guard ring
    for {set k 0} {$k < $count} {incr k} {
        if {[lsearch $order $k] >= 0} { continue }
        set x [expr {$x0 + $k * $pitch}]
        apply $paint metal1 [expr {$x - 0.98}] [expr {$row_y + $head - 0.145}] [expr {$x + 0.98}] [expr {$row_y + $ring}]
        apply $paint metal1 [expr {$x - 0.98}] [expr {$row_y - $ring}] [expr {$x + 0.98}] [expr {$row_y - $head + 0.145}]
    }

    # -----------------------------------------------------------------------
    # Header
    # -----------------------------------------------------------------------

    set y $y_device
    apply $place $header XMHEAD $x_head $y

    # Gates joined at both ends of the drain finger. The top bar only meets
    # the minimum Metal1 area (M1.d).
    foreach sign {-1 1} {
        apply $paint metal1 [expr {$x_head - 0.67}] [expr {$y + $sign * 3.825}] [expr {$x_head + 0.67}] [expr {$y + $sign * 3.615}]
    }
    apply $via $paint $x_head [expr {$y - 3.72}]
    apply $riser $paint $x_head [expr {$y - 3.62}] $y_pd 0.145

    # Sources onto the well ring
    foreach sign {-1 1} {
        apply $paint metal1 [expr {$x_head + $sign * 0.75}] [expr {$y - 3.43}] [expr {$x_head + $sign * 1.47}] [expr {$y + 3.43}]
    }

    # Drain up to the top of the string
    apply $paint via1 [expr {$x_head - 0.1}] [expr {$y - 2.8}] [expr {$x_head + 0.1}] [expr {$y + 3.3}]
    apply $riser $paint $x_head [expr {$y - 2.85}] $y_top 0.145
    apply $run $paint [list $x_head [expr {$x0 + [lindex $order 0] * $pitch}]] $y_top

    # -----------------------------------------------------------------------
    # Tap select
    # -----------------------------------------------------------------------

    # name, cell, x, gate net track, left pad track, right pad track
    set switches [list \
        XMLOP  $pmos $x_lop  $y_sel  $y_taplo $y_vtap  \
        XMHIP  $pmos $x_hip  $y_selb $y_vtap  $y_taphi \
        XMSELP $pmos $x_selp $y_sel  {}       {}       \
        XMSELN $nmos $x_seln $y_sel  {}       {}       \
        XMHIN  $nmos $x_hin  $y_sel  $y_taphi $y_vtap  \
        XMLON  $nmos $x_lon  $y_selb $y_vtap  $y_taplo ]
    foreach {name cell x gate left right} $switches {
        apply $place $cell $name $x $y

        # Gate from the lower contact. Both contacts are widened to the
        # minimum Metal1 area (M1.d).
        foreach sign {-1 1} {
            apply $paint metal1 [expr {$x - 0.215}] [expr {$y + $sign * 0.575}] [expr {$x + 0.215}] [expr {$y + $sign * 0.365}]
        }
        apply $via $paint $x [expr {$y - 0.47}]
        apply $riser $paint $x [expr {$y - 0.37}] $gate 0.145
        lappend gates($gate) $x

        foreach side {-1 1} target [list $left $right] {
            if {$target eq ""} { continue }
            set xp [expr {$x + $side * $pad}]
            apply $via $paint $xp $y
            apply $riser $paint $xp [expr {$y - 0.1}] $target 0.145
            lappend taps($target) $xp
        }
    }
    lappend taps($y_taphi) $xc
    lappend taps($y_taplo) $x_cross

    # Inverter: sources onto the rings, drains joined on Metal3
    apply $paint metal1 [expr {$x_selp - 0.845}] [expr {$y - 0.18}] [expr {$x_selp - 0.125}] [expr {$y + 0.18}]
    apply $paint metal1 [expr {$x_seln + 0.125}] [expr {$y - 0.18}] [expr {$x_seln + 0.845}] [expr {$y + 0.18}]
    foreach xp [list [expr {$x_selp + $pad}] [expr {$x_seln - $pad}]] {
        apply $via $paint $xp $y
        apply $paint metal2 [expr {$xp - 0.145}] [expr {$y - 0.1}] [expr {$xp + 0.145}] [expr {$y + 0.42}]
        apply $paint via2 [expr {$xp - 0.1}] [expr {$y - 0.1}] [expr {$xp + 0.1}] [expr {$y + 0.1}]
    }
    apply $paint metal3 [expr {$x_selp + $pad - 0.15}] [expr {$y - 0.15}] [expr {$x_seln - $pad + 0.15}] [expr {$y + 0.15}]
    apply $paint via2 [expr {$x_selb - 0.1}] [expr {$y - 0.1}] [expr {$x_selb + 0.1}] [expr {$y + 0.1}]
    apply $riser $paint $x_selb [expr {$y + 0.15}] $y_selb 0.145
    lappend gates($y_selb) $x_selb

    foreach net [list $y_sel $y_selb] { apply $run $paint $gates($net) $net }
    foreach net [list $y_taphi $y_taplo $y_vtap] { apply $run $paint $taps($net) $net }

    # -----------------------------------------------------------------------
    # Supplies
    # -----------------------------------------------------------------------

    # VDD between the well rings, VSS between the substrate rings
    foreach {x1 x2} [list [expr {$x_head + 1.31}] [expr {$x_lop - 0.685}] \
                          [expr {$x_lop + 0.685}] [expr {$x_hip - 0.685}] \
                          [expr {$x_hip + 0.685}] [expr {$x_selp - 0.685}] \
                          [expr {$x_seln + 0.685}] [expr {$x_hin - 0.685}] \
                          [expr {$x_hin + 0.685}] [expr {$x_lon - 0.685}]] {
        apply $paint metal1 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    }

    # Switch rings up to the guard rings of the row
    apply $paint metal1 [expr {$x_lon + 0.685}] $y [expr {$x_lon + 0.985}] [expr {$row_y - $ring + 0.16}]

    # -----------------------------------------------------------------------
    # Ports
    # -----------------------------------------------------------------------

    # PDB drives nothing here; its stub only carries the port.
    set x_pdb [expr {$x_head - 6.0}]
    apply $paint metal3 [expr {$x_head - 3.0}] [expr {$y_pd - $half}] [expr {$x_head + 0.6}] [expr {$y_pd + $half}]
    apply $paint metal3 [expr {$x_pdb - 1.0}] [expr {$y_pd - $half}] [expr {$x_pdb + 1.0}] [expr {$y_pd + $half}]

    set ports [list \
        VDD  metal1 [expr {$x_head + 1.5}] [expr {$y - 0.15}] [expr {$x_lop - 0.9}]  [expr {$y + 0.15}] \
        VSS  metal1 [expr {$x_lon + 0.685}] [expr {$y + 3.0}] [expr {$x_lon + 0.985}] [expr {$y + 4.0}] \
        PD   metal3 [expr {$x_head - 3.0}] [expr {$y_pd - $half}] [expr {$x_head - 2.0}] [expr {$y_pd + $half}] \
        PDB  metal3 [expr {$x_pdb - 1.0}] [expr {$y_pd - $half}] [expr {$x_pdb + 1.0}] [expr {$y_pd + $half}] \
        SEL  metal3 [expr {$x_lop - 0.5}] [expr {$y_sel - $half}] [expr {$x_lop + 0.5}] [expr {$y_sel + $half}] \
        VTAP metal3 [expr {$x_hip - 1.0}] [expr {$y_vtap - $half}] $x_hip [expr {$y_vtap + $half}]]
    set index 0
    foreach {name layer x1 y1 x2 y2} $ports {
        box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
        label $name c $layer
        port make [incr index]
    }
    select clear
}
