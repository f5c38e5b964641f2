# Drawn error amplifier of the 0.1 V dropout version: lowdrop_ea
# Run with LAYOUT_OUT=build/layout magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/lowdrop_ea.tcl

source [file join [file dirname [info script]] procs.tcl]

set top lowdrop_ea
load $top -silent
array unset dev
array unset track
array unset spine
array unset at
set drops {}

# Every terminal drops in metal3 to its net's metal2 track in the channel under its row, and
# every track runs right to a metal3 spine of its net beside the devices.

# device with its source, drain and gate nets
# Short devices of one or two fingers bring source and drain out sideways in metal1, because a
# gate drop between their stripes would come closer to the stripe vias than metal3 spacing
# allows. With four fingers the gate drop lies between the third and fourth stripes, clear of
# the vias on the first two.
proc part {row name type x y w l nf s d g} {
    mos $name $type $x $y $w $l $nf
    global dev
    set hh [halfheight $name]
    if {$l >= 1 || $nf >= 4} {
        set ys [- $y [/ $w 4.0]]
        set yd [+ $y [/ $w 4.0]]
        for {set i 0} {$i <= $nf} {incr i 2} { tap $name $i $ys }
        hwire m2 [stripe $name 0] [stripe $name [expr {$nf - $nf % 2}]] $ys
        via2 [stripe $name 0] $ys
        drop $row $s [stripe $name 0] $ys
        for {set i 1} {$i <= $nf} {incr i 2} { tap $name $i $yd }
        hwire m2 [stripe $name 1] [stripe $name [expr {$nf - 1 + $nf % 2}]] $yd
        via2 [stripe $name 1] $yd
        drop $row $d [stripe $name 1] $yd
        set xg [expr {$nf == 1 ? $x : $x + ($l + 0.29) / 2.0}]
    } else {
        rect m1 [- $x 1.2] [- $y 0.115] [+ [stripe $name 0] 0.115] [+ $y 0.115]
        rect m1 [- [stripe $name 1] 0.115] [- $y 0.115] [+ $x 1.2] [+ $y 0.115]
        foreach {xn n} [list [- $x 1.2] $s [+ $x 1.2] $d] {
            via1 $xn $y
            via2 $xn $y
            drop $row $n $xn $y
        }
        set xg $x
    }
    if {$l < 0.26} { widen $name }
    set yg [expr {$y + $hh + 0.4}]
    gate $name [+ $yg 0.18]
    via1 $xg $yg
    via2 $xg $yg
    drop $row $g $xg $yg
}

# devices of a row left to right from x0, gap apart; a dash for nets draws a dummy
proc row {name y x0 gap list} {
    set x $x0
    foreach {dname type w l nf s d g} $list {
        set half [expr {$nf * ($l + 0.29) / 2.0 + ([string match *03v3* $type] ? 0.815 : 0.655)}]
        set x [+ $x $half]
        if {$s eq "-"} {
            dmos $dname $type $x $y $w $l $nf [- $y [/ $w 4.0]]
        } else {
            part $name $dname $type $x $y $w $l $nf $s $d $g
        }
        set x [expr {$x + $half + $gap}]
    }
    return [- $x $gap]
}

#----------------------------------------------------------------
# row A: NMOS mirror, CS stage, tail and NB mirrors
#----------------------------------------------------------------
set ya 0.0
set xa [row A $ya -4.8 2.0 {
    XDA1 nfet_01v8 8 8 1 - - -
    XMN1 nfet_01v8 8 8 2 VSS d1 d1
    XMN2 nfet_01v8 8 8 2 VSS VE d1
    XDA2 nfet_01v8 8 8 1 - - -
    XMCS nfet_01v8 8 4 4 VSS VP VE
    XDA3 nfet_01v8 8 4 1 - - -
    XMNB nfet_01v8 8 4 1 VSS NB NB
    XMPN nfet_01v8 8 4 1 VSS pbn NB
    XMSN nfet_01v8 8 4 1 VSS sbn NB
    XMT nfet_01v8 8 4 1 VSS tail NB
    XMCN nfet_01v8 2 4 1 VSS vcp NB
    XDA4 nfet_01v8 8 4 1 - - -
}]
foreach name {XMN1 XMN2 XMCS XMNB XMPN XMSN XMT XMCN} { bodytie $name }
set track(A) [list [- $ya 5.87] {VSS d1 VE VP NB pbn sbn tail vcp}]

#----------------------------------------------------------------
# row R: cascode bias resistor, lying under row A's channel
#----------------------------------------------------------------
set yr -14.0
set xrc [- $xa 67.0]
load ${top}_rcp -silent
box values 0 0 0 0
sky130::sky130_fd_pr__res_high_po_0p35_draw [dict merge [sky130::sky130_fd_pr__res_high_po_0p35_defaults] {w 0.35 l 130}]
load $top -silent
box values [f $xrc]um [f $yr]um [f $xrc]um [f $yr]um
getcell ${top}_rcp 90 child 0 0
foreach {n x} [list VIN [- $xrc 66.0] rcp [+ $xrc 66.0]] {
    via1 $x $yr
    via2 $x $yr
    drop R $n $x $yr
}
set track(R) [list [- $yr 1.6] {VIN rcp}]

#----------------------------------------------------------------
# row B: switches, inverters and the bias resistor
#----------------------------------------------------------------
set yb 19.8
switch_row $yb

#----------------------------------------------------------------
# row C: PMOS bias, pull-up, the sink's copy and the switches
#----------------------------------------------------------------
set yc 37.2
set xc [row C $yc 2.0 2.5 {
    XDC1 pfet_01v8_lvt 8 1 1 - - -
    XMPB pfet_01v8_lvt 8 1 2 VIN PB PB
    XMPU pfet_01v8_lvt 4 1 1 pus VP PB
    XMSD pfet_01v8_lvt 8 1 2 VIN sbp sbp
    XMSO pfet_01v8_lvt 9 1 2 VIN NS sbp
    XDC2 pfet_01v8_lvt 8 1 1 - - -
    XIE2 pfet_01v8 1 0.15 1 VIN enb EN
    XIS2 pfet_01v8 1 0.15 1 VIN seb SINK_EN
    XMPBOFF pfet_01v8 1 0.15 1 VIN PB EN
    XMVPOFF pfet_01v8 1 0.15 1 VIN VP EN
    XMSOFF pfet_01v8 1 0.15 1 VIN sbp SINK_EN
    XMPUS pfet_01v8 2 0.15 1 VIN pus MEAS
}]
foreach name {XMPB XMSD XMSO} { bodytie $name }

# The channel starts 0.5 um lower than the 8 um rings need, for XMSO's taller ring.
set track(C) [list [- $yc 6.415] {VIN PB VP sbp NS enb EN seb SINK_EN pus MEAS}]
rect nwell 0.8 [- $yc 5.7] [+ $xc 1.2] [+ $yc 5.7]

#----------------------------------------------------------------
# native input quad, one diagonal a side, dummies at both ends, on the left;
# fold sources and cascodes beside its lower row, all over one channel
#----------------------------------------------------------------
set yq 59.0
set yq1 [+ $yq 17.6]
set xq0 0.3
foreach {rname y list} [list Q $yq {XDQ3 - - XM2B f2 VFB XM1B f1 VREF1 XDQ4 - -} \
                            D1 $yq1 {XDQ1 - - XM1A f1 VREF1 XM2A f2 VFB XDQ2 - -}] {
    set cells {}
    foreach {name d g} $list {
        if {$d eq "-"} {
            lappend cells $name nfet_03v3_nvt 10 0.5 1 - - -
        } else {
            lappend cells $name nfet_03v3_nvt 10 0.5 4 tail $d $g
        }
    }
    set xq [row $rname $y $xq0 1.2 $cells]
}
set track(D1) [list [- $yq1 7.11] {tail f1 f2 VREF1 VFB}]
set rtop [expr {$yq1 + 6.11 + 1.2}]
set rbot [expr {$yq - 6.11 - 0.6}]
ring p [/ [+ $xq0 $xq] 2.0] [/ [+ $rtop $rbot] 2.0] [expr {$xq - $xq0 + 1.6}] [- $rtop $rbot]

set xf0 [+ $xq 5.0]
set xf [row Q $yq $xf0 2.5 {
    XDF1 pfet_01v8_lvt 8 2 1 - - -
    XMF1 pfet_01v8_lvt 8 2 4 VIN f1 PB
    XMF2 pfet_01v8_lvt 8 2 4 VIN f2 PB
    XDF2 pfet_01v8_lvt 8 2 1 - - -
    XDG1 pfet_01v8_lvt 10 1 1 - - -
    XMC1 pfet_01v8_lvt 10 1 2 f1 d1 vcp
    XMC2 pfet_01v8_lvt 10 1 2 f2 VE vcp
    XMCR pfet_01v8_lvt 10 1 1 rcp vcp vcp
    XDG2 pfet_01v8_lvt 10 1 1 - - -
}]
foreach name {XMF1 XMF2} { bodytie $name }
set track(Q) [list [- $yq 7.11] {tail f1 f2 VREF1 VFB VIN PB d1 VE vcp rcp}]
rect nwell [- $xf0 1.0] [- $yq 6.3] [+ $xf 1.0] [+ $yq 6.3]

#----------------------------------------------------------------
# spines right of the devices
#----------------------------------------------------------------
set xspine [expr {ceil([+ $xrc 68.0]) + 1.0}]
set order {VSS VIN EN enb SINK_EN seb IBIAS NB pbn PB tail VREF1 VFB f1 f2 vcp rcp d1 VE VP sbn sbp NS VOUT MEAS pus}
spines $xspine $order

# tracks and drops
route {A R B C Q D1}

#----------------------------------------------------------------
# CE and Cc arrays
#----------------------------------------------------------------
capacitor_cells
set xm [+ $spine(pus) 4.0]
set cx0 [+ $xm 20.0]
set cy0 0.0
ce_units $cx0 $cy0

lassign [ce_plates $cx0 $cy0] ytop ybot

# Cc sits so that its VP and VOUT lines, like VE's at row C, cross the spines at heights that
# no track uses.
set ccx [expr {$cx0 + 4 * 34.0}]
set ccy [+ $yb 11.5]
set ccy2 [+ $ccy 26.0]
foreach y [list $ccy $ccy2] {
    box values [f $ccx]um [f $y]um [f $ccx]um [f $y]um
    getcell ${top}_mim22 child 0 0
}
rect m4 [- $ccx 1.73] $ccy [+ $ccx 0.27] [+ $ccy 40.0]
rect m4 [- $ccx 1.73] [+ $ccy 39.0] [+ $ccx 20.0] [+ $ccy 40.0]
rect m4 [+ $ccx 11.68] [- $ccy 12.0] [+ $ccx 12.16] $ccy2
rect m4 [+ $ccx 11.68] [- $ccy 12.0] [+ $ccx 20.0] [- $ccy 11.0]

# plates to the spines through metal2 lines
rect m4 $xm [- $ybot 1.0] [- $cx0 1.73] $ybot
down VSS [+ $xm 0.3] [- $ybot 0.5]
set yve $yc
rect m4 [+ $xm 2.0] $yve [+ $xm 2.6] $ytop
rect m4 [+ $xm 2.0] [- $ytop 1.0] [- $cx0 1.73] $ytop
down VE [+ $xm 2.3] $yve
down VOUT [+ $ccx 19.5] [+ $ccy 39.5]
down VP [+ $ccx 19.5] [- $ccy 11.5]

#----------------------------------------------------------------
# spines and ports
#----------------------------------------------------------------
foreach n $order {
    if {[llength $span($n)] == 0} { continue }
    set lo [tcl::mathfunc::min {*}$span($n)]
    set hi [tcl::mathfunc::max {*}$span($n)]
    vwire m3 $spine($n) [- $lo 0.3] [+ $hi 0.3] 0.3
    set ylabel($n) [expr {($lo + $hi) / 2.0}]
}
foreach n {VIN VSS EN IBIAS VREF1 VFB VOUT VP PB NB NS SINK_EN MEAS} {
    pin $n m3 $spine($n) $ylabel($n)
}

finish lowdrop_ea

quit -noprompt
