# device sizes in um, as in the leaf schematics
set pd_w 0.64;   set pd_l 0.13
set ax_w 0.15;   set ax_l 0.13
set pu_w 0.15;   set pu_l 0.40
set pch_w 0.20;  set pch_l 0.13
set eq_w 0.15;   set eq_l 0.13
set drv_w 0.40;  set drv_l 0.13
set invn_w 0.30; set invp_w 0.45; set inv_l 0.13
set in_w 4.6;    set in_l 0.13
set tail_w 0.15; set tail_l 1.0
set switch_w 0.15; set switch_l 0.13
set load_w 6.0;  set load_l 0.15
set rst_w 0.3;   set rst_l 0.13

drc off
snap internal
cellname rename (UNNAMED) column

# painting in a local frame, optionally mirrored in y or turned a quarter clockwise
# (local x runs down from oy, local y is the column's x)
set ox 0; set oy 0; set fy 0; set turn 0
proc fmt {v} { return [format %.3f $v] }
proc place {x1 y1 x2 y2} {
    global ox oy fy turn
    if {$turn} {
        box values [fmt [expr {$ox + $y1}]] [fmt [expr {$oy - $x2}]] [fmt [expr {$ox + $y2}]] [fmt [expr {$oy - $x1}]]
        return
    }
    if {$fy} {
        set a [expr {$oy - $y2}]; set b [expr {$oy - $y1}]
    } else {
        set a [expr {$oy + $y1}]; set b [expr {$oy + $y2}]
    }
    box values [fmt [expr {$ox + $x1}]] [fmt $a] [fmt [expr {$ox + $x2}]] [fmt $b]
}
proc r {layer x1 y1 x2 y2} { place $x1 $y1 $x2 $y2; paint $layer }
proc e {layer x1 y1 x2 y2} { place $x1 $y1 $x2 $y2; erase $layer }
proc lab {name layer x y} {
    global ox oy fy
    set yy [expr {$fy ? $oy - $y : $oy + $y}]
    box values [fmt [expr {$ox + $x}]] [fmt $yy] [fmt [expr {$ox + $x}]] [fmt $yy]
    label $name c $layer
}

# a channel under 0.3 um widens for its contacts, 0.14 um from the gate
proc gap {w} { return [expr {$w < 0.3 ? 0.14 : 0.11}] }
proc up {v} { return [expr {ceil($v * 200.0 - 1e-6) / 200.0}] }

# contacts with their metal pads
proc pad {layer x y long short horizontal} {
    if {!$horizontal} { lassign [list $short $long] long short }
    r $layer [expr {$x - $long}] [expr {$y - $short}] [expr {$x + $long}] [expr {$y + $short}]
}
proc cut {layer x y} { r $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}] }
proc via1 {x y {horizontal 1}} {
    pad m1 $x $y 0.15 0.105 $horizontal
    pad m2 $x $y 0.145 0.1 $horizontal
    cut via1 $x $y
}
proc via2 {x y {horizontal 1}} {
    pad m2 $x $y 0.145 0.1 $horizontal
    pad m3 $x $y 0.145 0.1 $horizontal
    cut via2 $x $y
}
proc via3 {x y} {
    pad m3 $x $y 0.145 0.1 0
    pad m4 $x $y 0.145 0.1 0
    cut via3 $x $y
}
proc via4 {x y} {
    pad m4 $x $y 0.145 0.1 0
    pad m5 $x $y 0.145 0.1 0
    cut via4 $x $y
}
# a gate contact taken up to a labelled metal3 line across the column
proc gate_line {x y name} {
    global cell_w
    via1 $x $y
    r m1 $x [expr {$y - 0.105}] [expr {$x + 0.30}] [expr {$y + 0.105}]
    r m2 [expr {$x - 0.145}] [expr {$y - 0.1}] [expr {$x + 0.575}] [expr {$y + 0.1}]
    via2 [expr {$x + 0.43}] $y
    r m3 0 [expr {$y - 0.105}] $cell_w [expr {$y + 0.105}]
    lab $name m3 0.1 $y
}
proc cont {type x1 y1 x2 y2} { r $type $x1 $y1 $x2 $y2 }
proc m1v {x y0 y1} { r m1 [expr {$x - 0.08}] $y0 [expr {$x + 0.08}] $y1 }
proc m1h {y x0 x1} { r m1 $x0 [expr {$y - 0.08}] $x1 [expr {$y + 0.08}] }
proc m2v {x y0 y1} { r m2 [expr {$x - 0.1}] $y0 [expr {$x + 0.1}] $y1 }
proc m2h {y x0 x1} { r m2 $x0 [expr {$y - 0.1}] $x1 [expr {$y + 0.1}] }
proc pcon {x y} {
    r poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    cont pc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
}

# bit cell geometry
set g_bot [expr {0.08 + max([gap $pu_w], [gap $pd_w])}]
set pu_top [expr {$g_bot + $pu_l}]
set pd_top [expr {$g_bot + $pd_l}]
set node_bot [up [expr {max($pu_top + [gap $pu_w], $pd_top + 0.11)}]]
set node_top [expr {$node_bot + 0.16}]
set gr_y [expr {($g_bot + $pu_top) / 2.0}]
set wl_bot [expr {$node_top + 0.25}]
set wl_top [expr {$wl_bot + $ax_l}]
set wlc_y [expr {$node_top + 0.05 + 0.18 + 0.105}]
set cell_h [up [expr {max($wl_top + [gap $ax_w] + 0.08, $wlc_y + 0.24)}]]
if {$node_top - 0.13 - ($gr_y + 0.15) < 0.18} { error "bit cell: gate levels collide" }

set nl0 0.27
set nl1 [expr {$nl0 + $pd_w}]
set ax_c [expr {max($ax_w, 0.3)}]
set pl1 [expr {$nl1 + 0.62 + max($pu_w, 0.3)}]
set pl0 [expr {$pl1 - max($pu_w, 0.3)}]
set riser0 [expr {$pl1 + 0.07}]
set riser1 [expr {$riser0 + 0.13}]
set x1 [expr {$riser1 + 0.33}]
set x2 [expr {$x1 + 0.44}]
set dy [expr {$node_bot - 0.07 - $pu_top}]
set prn0 [up [expr {$x2 + 0.15 + 0.18 + sqrt(max(0.0324 - $dy * $dy, 0.0))}]]
set pr1 [expr {$prn0 + $pu_w}]
set pr0 [expr {$pr1 - max($pu_w, 0.3)}]
set nr0 [expr {$pr1 + 0.62}]
set nr1 [expr {$nr0 + $pd_w}]
set cell_w [expr {$nr1 + $nl0}]
set well0 [expr {$nl1 + 0.31}]
set well1 [expr {$pr1 + 0.31}]
set bl_x [expr {$nl1 - $ax_c / 2.0}]
set blb_x [expr {$nr0 + $ax_c / 2.0}]
set blv_x [expr {$nl1 + 0.07}]
set blbv_x [expr {$cell_w - $blv_x}]
set vss_x [expr {$nl0 + 0.15}]
set vdd_x [expr {($pr0 + $pr1) / 2.0}]
set wl_x [expr {$pl1 + 0.07}]
set wlm_y [up [expr {$cell_h / 2.0}]]
set cvdd_x [up [expr {$cell_w / 2.0}]]

proc pstrip {x0 x1 xn0 xn1} {
    # narrow channel between two contact parts
    global node_bot node_top
    r pdiff $x0 -0.15 $x1 0.15
    r pdiff $xn0 0.15 $xn1 [expr {$node_bot - 0.07}]
    r pdiff $x0 [expr {$node_bot - 0.07}] $x1 [expr {$node_top + 0.07}]
}

proc bitcell {} {
    global ax_w pu_w g_bot pu_top pd_top node_bot node_top gr_y
    global wl_bot wl_top wlc_y cell_h nl0 nl1 ax_c pl0 pl1 riser0 riser1 x1 x2
    global prn0 pr0 pr1 nr0 nr1 cell_w bl_x blb_x blv_x blbv_x vss_x vdd_x wl_x wlm_y cvdd_x

    # n strips
    set ntop [expr {$pd_top + 0.23}]
    foreach {a b c d} [list $nl0 $nl1 [expr {$nl1 - $ax_c}] $nl1 $nr0 $nr1 $nr0 [expr {$nr0 + $ax_c}]] {
        r ndiff $a -0.15 $b $ntop
        r ndiff $c $ntop $d [expr {$cell_h + 0.15}]
    }
    if {$ax_w < 0.3} {
        # wide contact parts stay 0.07 um off the wordline
        e ndiff [expr {$nl1 - $ax_c}] [expr {$wl_bot - 0.07}] [expr {$nl1 - $ax_w}] [expr {$wl_top + 0.07}]
        e ndiff [expr {$nr0 + $ax_w}] [expr {$wl_bot - 0.07}] [expr {$nr0 + $ax_c}] [expr {$wl_top + 0.07}]
    }

    # p strips
    pstrip $pl0 $pl1 [expr {$pl1 - $pu_w}] $pl1
    pstrip $pr0 $pr1 $prn0 $pr1

    # left gate, up to the node level
    r poly 0.09 $g_bot [expr {$pl1 - $pu_w - 0.18}] $pd_top
    r poly [expr {$pl1 - $pu_w - 0.18}] $g_bot $riser1 $pu_top
    r poly $riser0 $g_bot $riser1 $node_top
    r poly $riser0 [expr {$node_top - 0.13}] [expr {$x2 + 0.15}] $node_top
    r poly [expr {$x2 - 0.15}] [expr {$node_bot - 0.07}] [expr {$x2 + 0.15}] [expr {$node_top + 0.07}]
    cont pc [expr {$x2 - 0.08}] $node_bot [expr {$x2 + 0.08}] $node_top

    # right gate
    r poly [expr {$x1 - 0.15}] $g_bot [expr {$prn0 - 0.18}] $pd_top
    pcon $x1 $gr_y
    r poly [expr {$prn0 - 0.18}] $g_bot [expr {$pr1 + 0.18}] $pu_top
    r poly [expr {$pr1 + 0.18}] $g_bot [expr {$cell_w - 0.09}] $pd_top

    # wordline
    r poly [expr {$nl1 - $ax_c - 0.18}] $wl_bot [expr {$nr0 + $ax_c + 0.18}] $wl_top
    pcon $wl_x $wlc_y
    r m1 [expr {$wl_x - 0.15}] [expr {$wlc_y - 0.105}] [expr {$wl_x + 0.30}] [expr {$wlc_y + 0.105}]
    via1 $wl_x $wlc_y
    r m2 [expr {$wl_x - 0.145}] [expr {$wlm_y - 0.1}] [expr {$wl_x + 0.145}] [expr {$wlc_y + 0.1}]
    via2 $wl_x $wlm_y
    r m3 0 [expr {$wlm_y - 0.105}] $cell_w [expr {$wlm_y + 0.105}]

    # supply contacts
    cont ndc [expr {$vss_x - 0.08}] -0.08 [expr {$vss_x + 0.08}] 0.08
    cont ndc [expr {$cell_w - $vss_x - 0.08}] -0.08 [expr {$cell_w - $vss_x + 0.08}] 0.08
    set plc [expr {($pl0 + $pl1) / 2.0}]
    cont pdc [expr {$plc - 0.08}] -0.08 [expr {$plc + 0.08}] 0.08
    cont pdc [expr {$vdd_x - 0.08}] -0.08 [expr {$vdd_x + 0.08}] 0.08
    r m1 [expr {$plc - 0.13}] -0.08 [expr {$pr1}] 0.08
    via1 $cvdd_x 0

    # storage nodes
    foreach {type x} [list ndc $bl_x pdc $plc pdc $vdd_x ndc $blb_x] {
        cont $type [expr {$x - 0.08}] $node_bot [expr {$x + 0.08}] $node_top
    }
    r m1 [expr {$bl_x - 0.08}] [expr {$node_bot - 0.05}] [expr {$x1 + 0.13}] [expr {$node_top + 0.05}]
    r m1 [expr {$x1 - 0.13}] [expr {$gr_y - 0.08}] [expr {$x1 + 0.13}] [expr {$node_top + 0.05}]
    r m1 [expr {$x2 - 0.08}] [expr {$node_bot - 0.05}] [expr {$blb_x + 0.08}] [expr {$node_top + 0.05}]

    # bitline contacts
    foreach x [list $bl_x $blb_x] {
        cont ndc [expr {$x - 0.08}] [expr {$cell_h - 0.08}] [expr {$x + 0.08}] [expr {$cell_h + 0.08}]
    }
    r m1 [expr {$bl_x - 0.08}] [expr {$cell_h - 0.13}] [expr {$blv_x + 0.15}] [expr {$cell_h + 0.13}]
    r m1 [expr {$blbv_x - 0.15}] [expr {$cell_h - 0.13}] [expr {$blb_x + 0.08}] [expr {$cell_h + 0.13}]
    via1 $blv_x $cell_h
    via1 $blbv_x $cell_h
}

proc taprow {} {
    global nl0 cell_w cvdd_x well0
    set t0 [expr {$well0 + 0.68}]
    foreach {x0 x1} [list $nl0 [expr {$nl0 + 0.6}] [expr {$cell_w - $nl0 - 0.6}] [expr {$cell_w - $nl0}]] {
        r psd $x0 -0.81 $x1 -0.45
    }
    foreach x [list [expr {$nl0 + 0.07}] [expr {$cell_w - $nl0 - 0.23}]] {
        cont psc $x -0.68 [expr {$x + 0.16}] -0.52
    }
    r nsd $t0 -0.75 [expr {$cvdd_x + 0.15}] -0.45
    cont nsc [expr {$t0 + 0.07}] -0.68 [expr {$cvdd_x + 0.08}] -0.52
    r m1 [expr {$t0 + 0.02}] -0.705 [expr {$cvdd_x + 0.15}] -0.495
    via1 $cvdd_x -0.6
}

# array
set rows 16
for {set k 0} {$k < $rows} {incr k} {
    set pair [expr {$k / 2}]
    if {$k % 2} {
        set oy [expr {($pair + 1) * 2 * $cell_h}]; set fy 1
    } else {
        set oy [expr {$pair * 2 * $cell_h}]; set fy 0
    }
    bitcell
    lab wl$k m3 0.1 $wlm_y
}
set array_h [expr {$rows * $cell_h}]
set oy 0; set fy 0
taprow
set oy $array_h; set fy 1
taprow
set oy 0; set fy 0
r nwell $well0 -1.0 $well1 [expr {$array_h + 1.0}]
r m2 [expr {$cvdd_x - 0.1}] -1.0 [expr {$cvdd_x + 0.1}] [expr {$array_h + 1.0}]

# devices in a row along x with vertical gates. A segment is c (contact, optionally c LO HI for
# its metal from yc + LO to yc + HI), g L W (gate) or n (bare diffusion between series gates),
# and the centers are returned. Series gates of unequal width stand 0.3 um apart in place of
# 0.25 um, and the wider one's diffusion stops 0.07 um short of the narrower gate.
proc series_gap {w0 w1} { return [expr {abs($w0 - $w1) < 1e-6 ? 0.25 : 0.30}] }
proc strip {dtype x0 yc segs} {
    set n [llength $segs]
    set out {}
    set x [expr {$x0 + 0.07}]
    for {set i 0} {$i < $n} {incr i} {
        set s [lindex $segs $i]
        switch [lindex $s 0] {
            c {
                set h 0.3
                foreach j [list [expr {$i - 1}] [expr {$i + 1}]] {
                    if {$j >= 0 && $j < $n && [lindex $segs $j 0] eq "g"} {
                        set h [expr {max($h, [lindex $segs $j 2])}]
                    }
                }
                set hh [expr {$h / 2.0}]
                r $dtype [expr {$x - 0.07}] [expr {$yc - $hh}] [expr {$x + 0.23}] [expr {$yc + $hh}]
                set ct [expr {$dtype eq "pdiff" ? "pdc" : "ndc"}]
                lassign [list [expr {0.02 - $hh}] [expr {$hh - 0.02}]] lo hi
                if {[llength $s] == 3} { lassign [lrange $s 1 2] lo hi }
                cont $ct $x [expr {$yc + $lo + 0.05}] [expr {$x + 0.16}] [expr {$yc + $hi - 0.05}]
                r m1 $x [expr {$yc + $lo}] [expr {$x + 0.16}] [expr {$yc + $hi}]
                lappend out [expr {$x + 0.08}]
                set x [expr {$x + 0.16}]
                set x [expr {$x + ($i + 1 < $n && [lindex $segs [expr {$i + 1}] 2] < $h ? 0.14 : 0.11)}]
            }
            g {
                set l [lindex $s 1]; set w [lindex $s 2]
                set left [expr {$x - 0.07}]
                if {[lindex $segs [expr {$i - 1}] 0] eq "n"} {
                    set w0 [lindex $segs [expr {$i - 2}] 2]
                    set left [expr {$x - ($w0 < $w ? 0.23 : [series_gap $w0 $w])}]
                }
                set nxt [lindex $segs [expr {$i + 1}] 0]
                if {$nxt eq "n"} {
                    set w1 [lindex $segs [expr {$i + 2}] 2]
                    set gapr [series_gap $w $w1]
                } else {
                    set h 0.3
                    if {$i + 2 < $n && [lindex $segs [expr {$i + 2}] 0] eq "g"} { set h [expr {max($h, [lindex $segs [expr {$i + 2}] 2])}] }
                    set h [expr {max($h, $w)}]
                    set gapr [expr {$w < $h ? 0.14 : 0.11}]
                }
                set right [expr {$x + $l + $gapr - 0.07}]
                if {$nxt eq "n"} {
                    set right [expr {$x + $l + ($w1 < $w ? 0.23 : $gapr)}]
                }
                r $dtype $left [expr {$yc - $w / 2.0}] $right [expr {$yc + $w / 2.0}]
                r poly $x [expr {$yc - $w / 2.0 - 0.18}] [expr {$x + $l}] [expr {$yc + $w / 2.0 + 0.18}]
                lappend out [expr {$x + $l / 2.0}]
                set x [expr {$x + $l + $gapr}]
            }
            n { }
        }
    }
    return $out
}

# precharge and equalizer
set y [expr {-1.0 - 0.62 - 0.31 - 0.15}]
set xs [strip pdiff [expr {$blv_x - 0.15}] $y [list c [list g $pch_l $pch_w] c [list g $eq_l $eq_w] c [list g $pch_l $pch_w] c]]
lassign $xs c0 g1 c1 g2 c2 g3 c3
r poly [expr {$g1 - $pch_l / 2.0}] [expr {$y + 0.22}] [expr {$g3 + $pch_l / 2.0}] [expr {$y + 0.35}]
set pg_x [expr {$c2 + 0.18}]
set pg_y [expr {$y + 0.42}]
pcon $pg_x $pg_y
gate_line $pg_x $pg_y pch_n
via1 $c1 $y
r m1 [expr {$c1 - 0.25}] [expr {$y - 0.105}] $c1 [expr {$y + 0.105}]
r m2 [expr {$blv_x - 0.1}] [expr {$y - 0.1}] [expr {$c1 + 0.1}] [expr {$y + 0.1}]
via1 $c2 $y
r m1 $c2 [expr {$y - 0.105}] [expr {$c2 + 0.25}] [expr {$y + 0.105}]
r m2 [expr {$c2 - 0.1}] [expr {$y - 0.1}] [expr {$blbv_x + 0.1}] [expr {$y + 0.1}]
set tap0 [expr {$c3 + 0.36}]
r nsd $tap0 [expr {$y - 0.15}] [expr {$tap0 + 0.42}] [expr {$y + 0.15}]
cont nsc [expr {$tap0 + 0.07}] [expr {$y - 0.08}] [expr {$tap0 + 0.35}] [expr {$y + 0.08}]
r m1 [expr {$tap0 + 0.07}] [expr {$y - 0.49}] [expr {$tap0 + 0.35}] [expr {$y + 0.13}]
r m1 [expr {$c0 - 0.08}] [expr {$y - 0.49}] [expr {$tap0 + 0.35}] [expr {$y - 0.33}]
r m1 [expr {$c0 - 0.08}] [expr {$y - 0.49}] [expr {$c0 + 0.08}] $y
r m1 [expr {$c3 - 0.08}] [expr {$y - 0.49}] [expr {$c3 + 0.08}] $y
lab vdd_pch m1 [expr {$c3 + 0.2}] [expr {$y - 0.41}]
r nwell [expr {$c0 - 0.46}] [expr {$y - 0.46}] [expr {$tap0 + 0.66}] [expr {$y + 0.46}]
set pch_bot [expr {$y - 0.46}]

# write driver
set yp [expr {$pch_bot - 0.62 - 0.31 - $invp_w / 2.0}]
set yn [expr {$yp - 1.0}]
set yd [expr {$yn - 0.85}]
set g [list g $drv_l $drv_w]
lassign [strip ndiff [expr {$blv_x - 0.15}] $yd [list c $g n $g c $g n $g c]] d0 dg1 dg2 d2 dg3 dg4 d4
set x0 [expr {$dg3 - $inv_l / 2.0 - 0.34}]
lassign [strip ndiff $x0 $yn [list c [list g $inv_l $invn_w] c]] n0 ng n2
lassign [strip pdiff $x0 $yp [list c [list g $inv_l $invp_w] c]] p0 pg p2

set hl [expr {$drv_l / 2.0}]
# din gate through the inverter
set din_y [expr {$yp + $invp_w / 2.0 - 0.02 + 0.18 + 0.105}]
r poly [expr {$dg3 - $hl}] $yd [expr {$dg3 + $hl}] $din_y
pcon $dg3 $din_y
gate_line $dg3 $din_y din

# din_n
set dn_x [expr {$dg2 + 0.035}]
set dn_y [expr {$yd + $drv_w / 2.0 + 0.24}]
r poly [expr {$dg2 - $hl}] $yd [expr {$dg2 + $hl}] $dn_y
pcon $dn_x $dn_y
r m1 [expr {$dn_x - 0.13}] [expr {$dn_y - 0.08}] [expr {$n0 + 0.08}] $yn
r m1 [expr {$n0 - 0.08}] $yn [expr {$n0 + 0.08}] $yp

# wen gates
set wen_x [expr {$dg4 + 0.045}]
set wen_y [expr {$yd - 0.60}]
r poly [expr {$dg1 - $hl}] [expr {$yd - 0.69}] [expr {$dg1 + $hl}] $yd
r poly [expr {$dg4 - $hl}] [expr {$yd - 0.69}] [expr {$dg4 + $hl}] $yd
r poly [expr {$dg1 - $hl}] [expr {$yd - 0.69}] $wen_x [expr {$yd - 0.56}]
pcon $wen_x $wen_y
via1 $wen_x $wen_y
r m1 $wen_x [expr {$wen_y - 0.105}] [expr {$wen_x + 0.30}] [expr {$wen_y + 0.105}]
r m2 [expr {$wen_x - 0.575}] [expr {$wen_y - 0.1}] [expr {$wen_x + 0.145}] [expr {$wen_y + 0.1}]
via2 [expr {$wen_x - 0.43}] $wen_y
r m3 0 [expr {$wen_y - 0.105}] $cell_w [expr {$wen_y + 0.105}]
lab wen m3 0.1 $wen_y

# bitlines and ground
via1 $d0 $yd
r m1 [expr {$d0 - 0.25}] [expr {$yd - 0.105}] $d0 [expr {$yd + 0.105}]
r m1 [expr {$d4 - 0.08}] [expr {$yd - 0.105}] [expr {$blbv_x + 0.15}] [expr {$yd + 0.105}]
via1 $blbv_x $yd
r m1 [expr {$d2 - 0.08}] [expr {$wen_y - 0.08}] [expr {$d2 + 0.08}] $yd
r m1 [expr {$vss_x - 0.08}] [expr {$wen_y - 0.08}] [expr {$d2 + 0.08}] [expr {$wen_y + 0.08}]
r m1 [expr {$n2 - 0.08}] [expr {$yn - 0.08}] [expr {$cell_w - $vss_x + 0.08}] [expr {$yn + 0.08}]

# supply and well tie
set tap0 [expr {$p2 + 0.15 + 0.21}]
r nsd $tap0 [expr {$yp - 0.15}] [expr {$tap0 + 0.42}] [expr {$yp + 0.15}]
cont nsc [expr {$tap0 + 0.07}] [expr {$yp - 0.08}] [expr {$tap0 + 0.35}] [expr {$yp + 0.08}]
r m1 [expr {$p2 - 0.08}] [expr {$yp - 0.08}] [expr {$vdd_x + 0.15}] [expr {$yp + 0.08}]
via1 $vdd_x $yp
r nwell [expr {$x0 - 0.31}] [expr {$yp - $invp_w / 2.0 - 0.31}] [expr {$tap0 + 0.66}] [expr {$yp + $invp_w / 2.0 + 0.31}]
lab vdd_sa m1 [expr {$tap0 + 0.395}] $yp

# input pair, drawn turned so that it runs down the column: dummy, A A, B B, B B, A A, dummy.
# sa_qb (A) and sa_q (B) each drain two rows shared by two fingers, and every other row is common.
set axis [expr {$cell_w / 2.0}]
set fw [expr {$in_w / 4.0}]
set hi [expr {$in_l / 2.0}]
set out_offset [expr {0.16 + 2 * [gap [expr {$load_w / 2.0}]] + $load_l}]
set y_pair [expr {$wen_y - 0.31}]
set oy $y_pair; set turn 1
# the inner rows are contacted over part of their width, the common ones in the middle and the
# drains at their outer ends, to cut the coupling between each output and the common rows; the
# two outer rows and the tail's drain row take the whole width
set nets {cm cm qb cm q cm q cm qb cm cm}
set tail_row 7
set full [expr {$fw / 2.0 - 0.02}]
set part [dict create cm [list c -0.3 0.3] q [list c 0.25 $full] qb [list c -$full -0.25]]
set segs {}
for {set k 0} {$k < [llength $nets]} {incr k} {
    if {$k > 0} { lappend segs [list g $in_l $fw] }
    if {$k in [list 0 $tail_row [expr {[llength $nets] - 1}]]} {
        lappend segs c
    } else {
        lappend segs [dict get $part [lindex $nets $k]]
    }
}
set rows [strip ndiff 0 $axis $segs]
set row {}; set gate {}
foreach {contact finger} $rows { lappend row $contact; if {$finger ne ""} { lappend gate $finger } }
set edge_a [expr {$axis - $fw / 2.0}]
set edge_b [expr {$axis + $fw / 2.0}]
set ya [expr {$edge_a - 0.37}]
set yb [expr {$edge_b + 0.37}]

# rows to the common, sa_qb and sa_q lines
foreach x $row net $nets {
    via1 $x [expr {$axis + [dict get {cm 0 q 1 qb -1} $net] * $out_offset}]
}
r m2 [expr {[lindex $row 0] - 0.145}] [expr {$axis - 0.1}] [expr {[lindex $row end] + 0.145}] [expr {$axis + 0.1}]

# A gates to bl on the left, B gates to blb on the right, a contact for each pair of fingers;
# each dummy's gate is strapped to the outer common row beside it
foreach k {0 1 2 7 8 9} {
    set x [lindex $gate $k]
    r poly [expr {$x - $hi}] $ya [expr {$x + $hi}] $edge_a
}
foreach k {3 4 5 6} {
    set x [lindex $gate $k]
    r poly [expr {$x - $hi}] $edge_b [expr {$x + $hi}] $yb
}
foreach {k0 k1 yg line} [list 1 2 $ya $blv_x 7 8 $ya $blv_x 3 4 $yb $blbv_x 5 6 $yb $blbv_x] {
    r poly [expr {[lindex $gate $k0] - $hi}] [expr {$yg - 0.15}] [expr {[lindex $gate $k1] + $hi}] [expr {$yg + 0.15}]
    set x [lindex $row $k1]
    pcon $x $yg
    r m1 [expr {$x - 0.08}] [expr {min($yg - 0.13, $line - 0.105)}] [expr {$x + 0.08}] [expr {max($yg + 0.13, $line + 0.105)}]
    via1 $x $line
}
foreach k {0 9} outer [list 0 [expr {[llength $row] - 1}]] {
    set x [lindex $gate $k]
    set xo [lindex $row $outer]
    pcon $x $ya
    r m1 [expr {min($x, $xo) - 0.08}] [expr {$ya - 0.13}] [expr {max($x, $xo) + 0.08}] [expr {$edge_a + 0.1}]
}

# tail beside the pair, drain on a common row, as far from sa_q as the vss line allows, and its
# tail_en switch in series on the vss side; sae crosses the pair over the lowest common row so
# that it passes both outputs alike
set y_tail [expr {$cell_w - $vss_x - 0.08 - 0.18 - 0.13}]
set sae_x [expr {$y_tail - $tail_w / 2.0 - 0.27}]
if {$sae_x - 0.15 < $edge_b + 0.36} { error "tail gate contact too close to the input pair" }
set x_drain [lindex $row $tail_row]
lassign [strip ndiff [expr {$x_drain - 0.15}] $y_tail [list c [list g $tail_l $tail_w] n [list g $switch_l $switch_w] c]] t0 tg sg t1
r m1 [expr {$x_drain - 0.08}] [expr {$edge_b - 0.02}] [expr {$x_drain + 0.08}] $y_tail
r m1 [expr {$t1 - 0.08}] $y_tail [expr {$t1 + 0.08}] [expr {$cell_w - $vss_x + 0.08}]
set x_sae [lindex $row 9]
if {abs($x_sae - $tg) > $tail_l / 2.0 - 0.15} { error "sae row is off the tail gate" }
pcon $x_sae $sae_x
via1 $x_sae $sae_x 0
via2 $x_sae $sae_x 0
r m1 [expr {$x_sae - 0.105}] [expr {$sae_x - 0.225}] [expr {$x_sae + 0.105}] [expr {$sae_x + 0.225}]
r m2 [expr {$x_sae - 0.1}] [expr {$sae_x - 0.1}] [expr {$x_sae + 0.1}] [expr {$sae_x + 0.62}]
r m3 [expr {$x_sae - 0.105}] 0 [expr {$x_sae + 0.105}] $cell_w
set pair_len [expr {max([lindex $row end], $t1) + 0.15}]

# tail_en taken up to metal5, its contact clear of the tail gate and of the source contact's metal
# and its via pads turned away from sa_q; the metal5 bar reaches as far past sa_qb as past sa_q
# so that it crosses both alike
set x_tail_en [expr {max($sg, $tg + $tail_l / 2.0 + 0.33)}]
set tail_en_x [expr {$y_tail - max($switch_w, 0.3) / 2.0 - 0.3}]
set hs [expr {$switch_l / 2.0}]
r poly [expr {$sg - $hs}] $tail_en_x [expr {$sg + $hs}] [expr {$y_tail - $switch_w / 2.0}]
pcon $x_tail_en $tail_en_x
via1 $x_tail_en $tail_en_x 0
r m1 [expr {$x_tail_en - 0.105}] [expr {$tail_en_x - 0.3}] [expr {$x_tail_en + 0.105}] [expr {$tail_en_x + 0.15}]
foreach layer {m2 m3 m4} {
    r $layer [expr {$x_tail_en - 0.1}] [expr {$tail_en_x - 0.145}] [expr {$x_tail_en + 0.1}] [expr {$tail_en_x + 0.58}]
}
via2 $x_tail_en $tail_en_x 0
via3 $x_tail_en $tail_en_x
via4 $x_tail_en $tail_en_x
r m5 [expr {$x_tail_en - 0.1}] [expr {$cell_w - $tail_en_x - 0.145}] [expr {$x_tail_en + 0.1}] [expr {$tail_en_x + 0.145}]

set turn 0; set oy 0
set sae_y [expr {$y_pair - $x_sae}]
set tail_en_y [expr {$y_pair - $x_tail_en}]
lab sae m3 0.1 $sae_y
set pair_bot [expr {$y_pair - $pair_len}]

# reset, its gates on sae through a spur under the supply line
set g_r [gap $rst_w]
set hr [expr {max($rst_w, 0.3) / 2.0}]
set well_top [expr {$pair_bot - 0.31}]
set yr [expr {$well_top - 0.31 - $hr}]
set xr [expr {$axis - 0.15 - (0.16 + 2 * $g_r + $rst_l)}]
lassign [strip pdiff $xr $yr [list c [list g $rst_l $rst_w] c [list g $rst_l $rst_w] c]] rqb rg0 rvdd rg1 rq
r poly [expr {$rg0 - $rst_l / 2.0}] [expr {$yr + $hr + 0.07}] [expr {$rg1 + $rst_l / 2.0}] [expr {$yr + $hr + 0.20}]
set y_reset_gate [expr {$yr + $hr + 0.27}]
pcon $axis $y_reset_gate
via1 $axis $y_reset_gate
via2 $axis $y_reset_gate
r m1 [expr {$axis - 0.225}] [expr {$y_reset_gate - 0.105}] [expr {$axis + 0.225}] [expr {$y_reset_gate + 0.105}]
r m2 [expr {$axis - 0.145}] [expr {$y_reset_gate - 0.4}] [expr {$axis + 0.145}] [expr {$y_reset_gate + 0.1}]
r m3 [expr {$axis - 0.1}] [expr {$y_reset_gate - 0.1}] [expr {$axis + 0.1}] $sae_y
foreach x [list $rqb $rq] { m1v $x $yr [expr {$yr + 0.40}] }
via1 [expr {$axis - $out_offset}] $yr 0
via1 [expr {$axis + $out_offset}] $yr 0

# cross-coupled load, two fingers each
set hl [expr {$load_w / 4.0}]
set yl [expr {$yr - $hr - 1.05 - $hl}]
set gl [list g $load_l [expr {2 * $hl}]]
set xld [expr {$axis - 0.15 - 2 * $out_offset}]
lassign [strip pdiff $xld $yl [list c $gl c $gl c $gl c $gl c]] l0 lx0 lqb lx1 l2 ly0 lq ly1 l4
set ltop [expr {$yl + $hl}]
set lbot [expr {$yl - $hl}]
set hll [expr {$load_l / 2.0}]
set ygx [expr {$ltop + 0.51}]
foreach x [list $lx0 $lx1] { r poly [expr {$x - $hll}] $ltop [expr {$x + $hll}] [expr {$ygx - 0.02}] }
r poly [expr {$lx0 - $hll}] [expr {$ygx - 0.15}] [expr {$lq + 0.15}] [expr {$ygx - 0.02}]
pcon $lq $ygx
via1 $lq $ygx
r m1 [expr {$lq - 0.26}] [expr {$ygx - 0.15}] [expr {$lq + 0.105}] [expr {$ygx + 0.15}]
set ygy [expr {$lbot - 0.51}]
foreach x [list $ly0 $ly1] { r poly [expr {$x - $hll}] [expr {$ygy + 0.02}] [expr {$x + $hll}] $lbot }
r poly [expr {$lqb - 0.15}] [expr {$ygy + 0.02}] [expr {$ly1 + $hll}] [expr {$ygy + 0.15}]
pcon $lqb $ygy
via1 $lqb $ygy
r m1 [expr {$lqb - 0.105}] [expr {$ygy - 0.15}] [expr {$lqb + 0.30}] [expr {$ygy + 0.15}]

# reset source on the load's middle supply row
m1v $axis [expr {$ltop - 0.1}] $yr

# outputs, both lines from the pair's top sa_qb row to the load's lower gate contact, so that
# they see the same wiring
set out_top [expr {$y_pair - [lindex $row 2] + 0.145}]
foreach x [list $lqb $lq] { m2v $x [expr {$ygy - 0.1}] $out_top }
via1 $lq [expr {$yl + $hl / 2.0}] 0
via1 $lqb [expr {$yl - $hl / 2.0}] 0
lab sa_q m2 $lq [expr {$yr - 0.3}]
lab sa_qb m2 $lqb [expr {$yr - 0.3}]

# tail_en down the axis over the load's supply, to where the outputs end
r m5 [expr {$axis - 0.1}] [expr {$ygy - 0.1}] [expr {$axis + 0.1}] [expr {$tail_en_y + 0.1}]
lab tail_en m5 $axis [expr {$yr - 0.3}]

# load supply, metal4 up to the write driver, on the axis past the outputs
foreach x [list $l0 $l2 $l4] {
    via1 $x $yl 0
    r m2 [expr {$x - 0.145}] [expr {$yl - 0.25}] [expr {$x + 0.145}] [expr {$yl + 0.25}]
    via2 $x $yl 0
}
r m3 [expr {$l0 - 0.1}] [expr {$yl - 0.145}] [expr {$l4 + 0.1}] [expr {$yl + 0.145}]
via3 $axis $yl
set tap0 [expr {$l4 + 0.15 + 0.21}]
r nsd $tap0 [expr {$yl - 0.4}] [expr {$tap0 + 0.42}] [expr {$yl + 0.4}]
cont nsc [expr {$tap0 + 0.07}] [expr {$yl - 0.33}] [expr {$tap0 + 0.35}] [expr {$yl + 0.33}]
r m1 [expr {$tap0 + 0.07}] [expr {$yl - 0.38}] [expr {$tap0 + 0.35}] [expr {$yl + 0.38}]
m1h $yl $l4 [expr {$tap0 + 0.35}]
if {$xld - 0.31 < 0.3 || $tap0 + 0.66 > $cell_w - 0.31} { error "load row is wider than the column" }
r nwell [expr {$xld - 0.31}] [expr {$lbot - 0.40}] [expr {$tap0 + 0.66}] $well_top
r m2 [expr {$vdd_x - 0.145}] [expr {$yp - 0.25}] [expr {$vdd_x + 0.145}] [expr {$yp + 0.25}]
via2 $vdd_x $yp 0
via3 $vdd_x $yp
r m3 [expr {$vdd_x - 0.22}] [expr {$yp - 0.2}] [expr {$vdd_x + 0.22}] [expr {$yp + 0.16}]
r m4 [expr {$vdd_x - 0.1}] [expr {$y_pair - 0.1}] [expr {$vdd_x + 0.1}] [expr {$yp + 0.145}]
r m4 [expr {$axis - 0.1}] [expr {$y_pair - 0.1}] [expr {$vdd_x + 0.1}] [expr {$y_pair + 0.1}]
r m4 [expr {$axis - 0.1}] [expr {$yl - 0.145}] [expr {$axis + 0.1}] [expr {$y_pair + 0.1}]

# substrate ties joining both ground lines
set ypt [expr {$lbot - 0.95}]
r psd $nl0 [expr {$ypt - 0.15}] [expr {$cell_w - $nl0}] [expr {$ypt + 0.15}]
cont psc [expr {$vss_x - 0.03}] [expr {$ypt - 0.08}] [expr {$cell_w - $vss_x + 0.03}] [expr {$ypt + 0.08}]
m1h $ypt [expr {$vss_x - 0.08}] [expr {$cell_w - $vss_x + 0.08}]
set bottom [expr {$ypt - 0.15}]

# long lines
foreach x [list $vss_x [expr {$cell_w - $vss_x}]] { m1v $x $ypt [expr {$array_h + 1.0}] }
m2v $blv_x [expr {$y_pair - [lindex $row 8] - 0.145}] [expr {$array_h + 1.0}]
m2v $blbv_x [expr {$y_pair - [lindex $row 6] - 0.145}] [expr {$array_h + 1.0}]
lab bl m2 $blv_x -1.2
lab blb m2 $blbv_x -1.2
lab vdd_cell m2 $cvdd_x [expr {$array_h / 2.0 + 0.7}]
lab vss m1 $vss_x -1.2

puts "column [fmt $cell_w] x [fmt [expr {$array_h + 1.0 - $bottom}]] um"
file mkdir build/layout
gds write build/layout/column.gds
quit -noprompt
