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
