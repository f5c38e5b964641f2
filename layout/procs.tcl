# Geometry and device helpers of the drawn cells, sourced by each cell's script

set out [expr {[info exists ::env(LAYOUT_OUT)] ? $::env(LAYOUT_OUT) : "build/layout"}]
file mkdir $out
drc off
namespace path ::tcl::mathop

# geometry helpers, in um
proc f {x} { return [format %.3f $x] }

proc rect {layer x1 y1 x2 y2} {
    box values [f $x1]um [f $y1]um [f $x2]um [f $y2]um
    paint $layer
}

proc via1 {x y} {
    rect m1 [- $x 0.18] [- $y 0.18] [+ $x 0.18] [+ $y 0.18]
    rect m2 [- $x 0.18] [- $y 0.18] [+ $x 0.18] [+ $y 0.18]
    rect via1 [- $x 0.13] [- $y 0.13] [+ $x 0.13] [+ $y 0.13]
}

proc via2 {x y} {
    rect m2 [- $x 0.19] [- $y 0.19] [+ $x 0.19] [+ $y 0.19]
    rect m3 [- $x 0.19] [- $y 0.19] [+ $x 0.19] [+ $y 0.19]
    rect via2 [- $x 0.14] [- $y 0.14] [+ $x 0.14] [+ $y 0.14]
}

proc hwire {layer x1 x2 y {w 0.36}} {
    set h [/ $w 2.0]
    rect $layer [expr {min($x1,$x2) - $h}] [- $y $h] [expr {max($x1,$x2) + $h}] [+ $y $h]
}

proc vwire {layer x y1 y2 {w 0.36}} {
    set h [/ $w 2.0]
    rect $layer [- $x $h] [expr {min($y1,$y2) - $h}] [+ $x $h] [expr {max($y1,$y2) + $h}]
}

proc pin {name layer x y} {
    box values [f [- $x 0.1]]um [f [- $y 0.1]]um [f [+ $x 0.1]]um [f [+ $y 0.1]]um
    label $name c $layer
    port make
}

# device records: type, centre, finger width, length, fingers
proc pmos {type} { return [string match p* $type] }

# Every size is drawn once at the origin by the kit's generator, in a
# subcell of its own, and placed by its centre.
proc mos {name type x y w l nf {extra {}}} {
    global dev top drawn
    set dev($name) [list $type $x $y $w $l $nf]
    set cell [string map {. p} "${top}_${type}_${w}_${l}_${nf}"]
    if {$extra ne {}} { append cell _tied }
    if {![info exists drawn($cell)]} {
        set drawn($cell) 1
        load $cell -silent
        box values 0 0 0 0
        set p [dict merge [sky130::sky130_fd_pr__${type}_defaults] [list w $w l $l nf $nf viagb 100] $extra]
        sky130::sky130_fd_pr__${type}_draw $p
        load $top -silent
    }
    box values [f $x]um [f $y]um [f $x]um [f $y]um
    getcell $cell child 0 0
}

proc stripe {name i} {
    global dev
    lassign $dev($name) type x y w l nf
    return [expr {$x + ($i - $nf / 2.0) * ($l + 0.29)}]
}

proc halfwidth {name} {
    global dev
    lassign $dev($name) type x y w l nf
    set edge [expr {[string match *03v3* $type] ? 0.815 : 0.655}]
    return [expr {$nf * ($l + 0.29) / 2.0 + $edge}]
}

proc halfheight {name} {
    global dev
    lassign $dev($name) type x y w l nf
    if {[string match *03v3* $type]} { return [expr {$w / 2.0 + 1.11}] }
    return [expr {$w / 2.0 + ([pmos $type] ? 0.915 : 0.87)}]
}

# gate contacts joined and brought up in metal1 to ytop
proc gate {name ytop} {
    global dev
    lassign $dev($name) type x y w l nf
    set pad [expr {max(($l - 0.04) / 2.0, 0.145)}]
    set lo [expr {$y + $w / 2.0 + ([pmos $type] ? 0.205 : 0.16)}]
    set x1 [expr {[stripe $name 0] + 0.145 + $l / 2.0 - $pad}]
    set x2 [expr {[stripe $name $nf] - 0.145 - $l / 2.0 + $pad}]
    rect m1 $x1 $lo $x2 $ytop
}

# short gates leave the unused bottom contact under the metal1 minimum area
proc widen {name} {
    global dev
    lassign $dev($name) type x y w l nf
    set hi [expr {$y - $w / 2.0 - ([pmos $type] ? 0.205 : 0.16)}]
    rect m1 [- $x 0.3] [- $hi 0.23] [+ $x 0.3] $hi
}

# gate via above the ring
proc gatevia {name ytop} {
    global dev
    lassign $dev($name) type x y w l nf
    gate $name [+ $ytop 0.18]
    via1 $x $ytop
}

# source or drain stripe to metal2 at height y
proc tap {name i y} {
    via1 [stripe $name $i] $y
}

# bottom side of the device's own ring to metal2, then up to ybus
proc body {name ybus} {
    global dev
    lassign $dev($name) type x y w l nf
    set yr [expr {$y - [halfheight $name] + 0.085}]
    via1 $x $yr
    vwire m2 $x $yr $ybus
}

# dummy: gate joined to the top of its own ring, stripes and ring bottom on ybus
proc dmos {name type x y w l nf ybus} {
    mos $name $type $x $y $w $l $nf {viagt 100}
    gate $name [+ $y [halfheight $name]]
    for {set i 0} {$i <= $nf} {incr i} {
        tap $name $i $ybus
    }
    hwire m2 [stripe $name 0] [stripe $name $nf] $ybus
    body $name $ybus
}

# guard ring of width 0.17 on the centre line gw by gh
proc ring {type x y gw gh} {
    if {$type eq "n"} {
        set p [dict merge $sky130::ruleset {plus_diff_type nsd plus_contact_type nsc sub_type nwell}]
    } else {
        set p [dict merge $sky130::ruleset {plus_diff_type psd plus_contact_type psc sub_type psub}]
    }
    box values [f $x]um [f $y]um [f $x]um [f $y]um
    sky130::guard_ring $gw $gh $p
}

proc finish {cell} {
    global out
    set here [pwd]
    cd $out
    writeall force
    gds write $cell.gds
    cd $here
}

# shared by the error amplifiers
proc via3 {x y} {
    rect m3 [- $x 0.28] [- $y 0.28] [+ $x 0.28] [+ $y 0.28]
    rect m4 [- $x 0.28] [- $y 0.28] [+ $x 0.28] [+ $y 0.28]
    rect via3 [- $x 0.16] [- $y 0.16] [+ $x 0.16] [+ $y 0.16]
}

# drop from (x, y) to the track of its net, in the row's channel
proc drop {row name x y} {
    global drops
    lappend drops [list $row $name $x $y]
}

# source tied to the body through the ring bottom
proc bodytie {name} {
    global dev
    lassign $dev($name) type x y w l nf
    set xs [stripe $name 0]
    set yr [expr {$y - [halfheight $name] + 0.085}]
    via1 $xs $yr
    via2 $xs $yr
}

# a plate to its spine through a metal2 line
proc down {n xm ym} {
    global spine span
    via3 $xm $ym
    via2 $xm $ym
    hwire m2 $spine($n) $xm $ym 0.3
    via2 $spine($n) $ym
    lappend span($n) $ym
}

# one metal3 spine a net, 1 um apart from x0
proc spines {x0 order} {
    global spine span
    set xspine $x0
    set i 0
    foreach n $order {
        set spine($n) [expr {$xspine + $i * 1.0}]
        set span($n) {}
        incr i
    }
}

# each row's channel tracks, the drops onto them and the tracks run to their spines
proc route {rows} {
    global track spine span drops ty tx at
    foreach row $rows {
        lassign $track($row) y0 nets
        set k 0
        foreach n $nets {
            set ty($row,$n) [expr {$y0 - $k * 0.8}]
            set tx($row,$n) $spine($n)
            incr k
        }
    }
    foreach d $drops {
        lassign $d row n x y
        vwire m3 $x $y $ty($row,$n) 0.3
        via2 $x $ty($row,$n)
        set tx($row,$n) [expr {min($tx($row,$n), $x)}]
    }
    foreach d $drops {
        lassign $d row n x y
        lappend at($row,$n) $x
    }
    foreach key [array names at] {
        set xs [lsort -real $at($key)]
        foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
            if {$b - $a < 1.0} { hwire m3 $a $b $ty($key) 0.38 }
        }
    }
    foreach key [array names ty] {
        lassign [split $key ,] row n
        if {$tx($key) == $spine($n)} { continue }
        hwire m2 $tx($key) $spine($n) $ty($key) 0.3
        via2 $spine($n) $ty($key)
        lappend span($n) $ty($key)
    }
}

# the MIM units of CE and Cc, drawn once each
proc capacitor_cells {} {
    global top
    foreach {cell w} {mim30 30 mim22 22.5} {
        load ${top}_$cell -silent
        box values 0 0 0 0
        sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $w l $w]]
        load $top -silent
    }
}

# nine CE units, four columns of 34 um by rows of 32 um
proc ce_units {cx0 cy0} {
    global top
    for {set i 0} {$i < 9} {incr i} {
        set cx [expr {$cx0 + ($i % 4) * 34.0}]
        set cy [expr {$cy0 + ($i / 4) * 32.0}]
        box values [f $cx]um [f $cy]um [f $cx]um [f $cy]um
        getcell ${top}_mim30 child 0 0
    }
}

# CE's top plates, VE, joined above the array and its bottom plates, VSS, below it; returns the
# heights of the two joins
proc ce_plates {cx0 cy0} {
    set ytop [expr {$cy0 + 2 * 32.0 + 17.0}]
    set ybot [expr {$cy0 - 17.5}]
    for {set c 0} {$c < 4} {incr c} {
        set cx [expr {$cx0 + $c * 34.0}]
        set rows [expr {$c < 1 ? 3 : 2}]
        set yhi [expr {$cy0 + ($rows - 1) * 32.0}]
        rect m4 [- $cx 1.73] $cy0 [+ $cx 0.27] $ytop
        rect m4 [+ $cx 15.43] $ybot [+ $cx 15.91] $yhi
    }
    rect m4 [- $cx0 1.73] [- $ytop 1.0] [expr {$cx0 + 3 * 34.0 + 0.27}] $ytop
    rect m4 [- $cx0 1.73] [- $ybot 1.0] [expr {$cx0 + 3 * 34.0 + 15.91}] $ybot
    return [list $ytop $ybot]
}

# the error amplifiers' row B at yb: enable and sink inverters, bias switches, the IBIAS resistor
# and the VE switch, with the row's channel tracks
proc switch_row {yb} {
    global top track
    set x 2.0
    foreach {name type w s d g} {
        XIE1 nfet_01v8 0.5 VSS enb EN
        XIS1 nfet_01v8 0.5 VSS seb SINK_EN
        XMNBOFF nfet_01v8 1 VSS NB enb
        XMPC nfet_01v8 2 pbn PB EN
        XMSC nfet_01v8 2 sbn sbp SINK_EN
        XMSG nfet_01v8 1 VSS NS seb
    } {
        part B $name $type $x $yb $w 0.15 1 $s $d $g
        set x [+ $x 5.0]
    }
    set xr [+ $x 1.0]
    load ${top}_rib -silent
    box values 0 0 0 0
    sky130::sky130_fd_pr__res_high_po_0p69_draw [dict merge [sky130::sky130_fd_pr__res_high_po_0p69_defaults] {w 1 l 2 wmax 1}]
    load $top -silent
    box values [f $xr]um [f $yb]um [f $xr]um [f $yb]um
    getcell ${top}_rib child 0 0
    via1 $xr [+ $yb 2.0]
    via2 $xr [+ $yb 2.0]
    drop B IBIAS $xr [+ $yb 2.0]
    via1 $xr [- $yb 2.0]
    hwire m2 $xr [+ $xr 1.8] [- $yb 2.0]
    via2 [+ $xr 1.8] [- $yb 2.0]
    drop B NB [+ $xr 1.8] [- $yb 2.0]
    part B XMVEG nfet_01v8 [+ $xr 5.0] $yb 1 0.5 1 VSS VE MEAS

    # MEAS and VE take the two top tracks and the channel starts 1.6 um higher, because tracks added
    # at its foot would run into row A's gate vias
    set track(B) [list [- $yb 3.13] {MEAS VE VSS enb EN seb SINK_EN NB pbn PB sbn sbp NS IBIAS}]
}
