# Drawn core of the regulator: ldo_pa, ldo_buf and ldo_ea
# Run with magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/core.tcl

source [file join [file dirname [info script]] procs.tcl]

#----------------------------------------------------------------
# ldo_pa
#----------------------------------------------------------------
set top ldo_pa
load $top -silent
array unset dev

set ymn 0.0
set yp3 12.5
set yq 23.415

# NMOS diodes and mirror halves, dummies at both ends
foreach {name x} {XDN1 0 XMNA 6.6 XMDA 13.2 XMDB 19.8 XMOB 26.4 XDN2 33.0} {
    if {[string match XD* $name]} {
        dmos $name nfet_01v8 $x $ymn 8 4 1 [- $ymn 2.5]
    } else {
        mos $name nfet_01v8 $x $ymn 8 4 1
    }
}

# VSS rail over the sources
set yvss [- $ymn 2.5]
hwire m2 -2.145 35.145 $yvss
foreach name {XMNA XMDA XMDB XMOB} {
    tap $name 0 $yvss
}
foreach name {XMNA XMDA XMDB XMOB} {
    body $name $yvss
}

# drains up to metal3
set ydn [+ $ymn 2.5]
foreach name {XMNA XMDA XMDB XMOB} {
    tap $name 1 $ydn
    via2 [stripe $name 1] $ydn
}

# diode gates
set ygn [expr {$ymn + 4.87 + 0.4}]
foreach name {XMNA XMDA XMDB XMOB} {
    gatevia $name $ygn
}
hwire m2 6.6 [stripe XMDA 1] $ygn
hwire m2 19.8 26.4 $ygn
via2 [stripe XMDA 1] $ygn
via2 [stripe XMDB 1] $ygn

# tail and PMOS mirror
mos XMPD pfet_01v8 8.745 $yp3 8 4 2
mos XMT pfet_01v8 16.635 $yp3 8 1 2
mos XMOA pfet_01v8 28.545 $yp3 8 4 2
dmos XDP3 pfet_01v8 0.0 $yp3 8 4 1 [- $yp3 2.0]
dmos XDP4 pfet_01v8 37.29 $yp3 8 4 1 [- $yp3 2.0]

set yvin [- $yp3 2.0]
hwire m2 [stripe XMPD 0] [stripe XMOA 2] $yvin
foreach name {XMPD XMT XMOA} {
    tap $name 0 $yvin
    tap $name 2 $yvin
    body $name $yvin
}
set ydp [+ $yp3 2.0]
foreach name {XMPD XMT XMOA} {
    tap $name 1 $ydp
    via2 [stripe $name 1] $ydp
}

set ygp [expr {$yp3 + 4.915 + 0.4}]
gatevia XMPD $ygp
gatevia XMOA $ygp
hwire m2 8.745 28.545 $ygp
via2 8.745 $ygp
set ypb [+ $ygp 0.8]
gatevia XMT $ypb

# input pair, ABBA halves with dummies, in one well with an outer ring
set cols {XDP1 11.0 XMI1A 14.6 XMI2A 18.2 XMI2B 21.8 XMI1B 25.4 XDP2 29.0}
foreach {name x} $cols {
    if {[string match XD* $name]} {
        dmos $name pfet_01v8_lvt $x $yq 4 1 1 [- $yq 1.2]
    } else {
        mos $name pfet_01v8_lvt $x $yq 4 1 1
    }
}
set ytail [- $yq 1.2]
set ydb [+ $yq 0.2]
set yda [+ $yq 1.4]
hwire m2 [stripe XMI1A 0] [stripe XMI1B 0] $ytail
foreach name {XMI1A XMI2A XMI2B XMI1B} {
    tap $name 0 $ytail
}
tap XMI1A 1 $yda
tap XMI1B 1 $yda
hwire m2 [expr {[stripe XMI1A 0] + 1.2}] [stripe XMI1B 1] $yda
tap XMI2A 1 $ydb
tap XMI2B 1 $ydb
hwire m2 [stripe XMI2A 1] [stripe XMI2B 1] $ydb

set yvfb [expr {$yq + 2.915 + 0.4}]
set yvref [+ $yvfb 0.8]
gatevia XMI2A $yvfb
gatevia XMI2B $yvfb
hwire m2 18.2 21.8 $yvfb
gatevia XMI1A $yvref
gatevia XMI1B $yvref
hwire m2 14.6 25.4 $yvref

set ringtop [+ $yvref 0.9]
set ringbot [expr {$yq - 2.915 - 0.9}]
ring n 20.0 [/ [+ $ringtop $ringbot] 2.0] 22.6 [- $ringtop $ringbot]
rect nwell -3.2 [expr {$yp3 - 5.2}] 40.5 [+ $ringtop 0.4]

# vertical nets in metal3
vwire m3 [stripe XMNA 1] $ydn $ygp 0.38
vwire m3 [stripe XMOB 1] $ydn $ydp 0.38
vwire m3 [stripe XMDA 1] $ydn $yda 0.38
vwire m3 [stripe XMDB 1] $ydn $ydb 0.38
vwire m3 16.635 $ydp $ytail 0.38
via2 [stripe XMDA 1] $yda
via2 [stripe XMDB 1] $ydb
via2 16.635 $ytail

# ports
pin VIN m2 4.455 $yvin
pin VSS m2 -2.0 $yvss
pin PB m2 16.635 $ypb
pin VFB m2 20.0 $yvfb
pin VREF2 m2 20.0 $yvref
pin VP m3 28.545 [+ $ydn 4.0]

finish ldo_pa

#----------------------------------------------------------------
# ldo_buf
#----------------------------------------------------------------
set top ldo_buf
load $top -silent
array unset dev

# follower sink, four units between dummies
set ymn 0.0
set yvss [- $ymn 2.5]
set yvg [+ $ymn 2.5]
set ynb [expr {$ymn + 4.87 + 0.4}]
foreach {name x} {XDS1 0 XMS1 6.6 XMS2 13.2 XMS3 19.8 XMS4 26.4 XDS2 33.0} {
    if {[string match XD* $name]} {
        dmos $name nfet_01v8 $x $ymn 8 4 1 $yvss
    } else {
        mos $name nfet_01v8 $x $ymn 8 4 1
        tap $name 0 $yvss
        tap $name 1 $yvg
        body $name $yvss
        gatevia $name $ynb
    }
}
hwire m2 -2.145 35.145 $yvss
hwire m2 [stripe XMS1 1] [stripe XMS4 1] $yvg
hwire m2 6.6 26.4 $ynb

# native follower, source stripes outside
set yf 14.61
mos XMF nfet_03v3_nvt 20.0 $yf 10 0.5 4
set yfs [- $yf 2.5]
set yfd [+ $yf 2.5]
foreach i {0 2 4} { tap XMF $i $yfs }
foreach i {1 3} { tap XMF $i $yfd }
hwire m2 [stripe XMF 0] [stripe XMF 4] $yfs
set yvp [expr {$yf + 6.11 + 0.4}]
gatevia XMF $yvp

# pull-up, VIN side on the drain row of the follower
set yu [+ $yf 3.0]
mos XMU pfet_01v8 14.6 $yu 2 0.15 1
tap XMU 0 [- $yu 0.5]
tap XMU 1 [+ $yu 0.5]
body XMU [- $yu 0.5]
hwire m2 [stripe XMU 0] [stripe XMF 3] $yfd
hwire m2 [stripe XMU 1] [stripe XMF 0] [+ $yu 0.5]
set yen [expr {$yu + 1.915 + 0.4}]
gatevia XMU $yen
widen XMU

# VG up to the follower's sources and the pull-up
set xvg [stripe XMF 0]
vwire m3 $xvg $yvg [+ $yu 0.5] 0.38
via2 $xvg $yvg
via2 $xvg $yfs
via2 $xvg [+ $yu 0.5]

# ports
pin VIN m2 [stripe XMF 1] $yfd
pin VSS m2 -2.0 $yvss
pin EN m2 14.6 $yen
pin NB m2 10.0 $ynb
pin VP m2 20.0 $yvp
pin VG m2 10.0 $yvg

finish ldo_buf

#----------------------------------------------------------------
# ldo_ea
#----------------------------------------------------------------
# Rows of devices, each with a channel of metal2 tracks below it, one track
# per net; every terminal drops to its track in metal3, and every track runs
# right to a metal3 spine of its net beside the devices.
set top ldo_ea
load $top -silent
array unset dev
array unset net
array unset track
array unset spine
array unset at
set drops {}

# device with its source, drain and gate nets
# Devices shorter than 1 um bring source and drain out sideways in metal1, because a gate drop
# between their stripes would come closer to the stripe vias than metal3 spacing allows.
proc part {row name type x y w l nf s d g} {
    mos $name $type $x $y $w $l $nf
    global dev
    set hh [halfheight $name]
    if {$l >= 1} {
        set ys [- $y [/ $w 4.0]]
        set yd [+ $y [/ $w 4.0]]
        for {set i 0} {$i <= $nf} {incr i 2} { tap $name $i $ys }
        hwire m2 [stripe $name 0] [stripe $name [expr {$nf - $nf % 2}]] $ys
        via2 [stripe $name 0] $ys
        drop $row $s [stripe $name 0] $ys
        for {set i 1} {$i <= $nf} {incr i 2} { tap $name $i $yd }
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

# row A: NMOS mirror, CS stage and NB mirrors
set ya 0.0
dmos XDA1 nfet_01v8 0.0 $ya 8 8 1 [- $ya 2.0]
part A XMN1 nfet_01v8 [expr {0.0 + 4.8 + 2.0 + 8.945}] $ya 8 8 2 VSS d1 d1
part A XMN2 nfet_01v8 [expr {15.745 + 17.89 + 2.0}] $ya 8 8 2 VSS VE d1
dmos XDA2 nfet_01v8 [expr {35.635 + 8.945 + 2.0 + 4.8}] $ya 8 8 1 [- $ya 2.0]
part A XMCS nfet_01v8 [expr {51.38 + 9.6 + 2.0}] $ya 8 8 1 VSS VP VE
dmos XDA3 nfet_01v8 [expr {62.98 + 4.8 + 2.0 + 2.8}] $ya 8 4 1 [- $ya 2.0]
part A XMNB nfet_01v8 [expr {72.58 + 7.6}] $ya 8 4 1 VSS NB NB
part A XMPN nfet_01v8 [expr {80.18 + 7.6}] $ya 8 4 1 VSS pbn NB
part A XMSN nfet_01v8 [expr {87.78 + 7.6}] $ya 8 4 1 VSS sbn NB
dmos XDA4 nfet_01v8 [expr {95.38 + 7.6}] $ya 8 4 1 [- $ya 2.0]
foreach name {XMN1 XMN2 XMCS XMNB XMPN XMSN} { bodytie $name }
set track(A) [list [- $ya 5.87] {VSS d1 VE VP NB pbn sbn}]

# row B: switches, inverters and the bias resistor
set yb 19.8
switch_row $yb

# row C: PMOS bias, tail, pull-ups and the sink's copy
set yc 37.0
set x 2.0
foreach {name w l nf s d g} {
    XDC1 8 1 1 - - -
    XMT 8 1 2 VIN tail PB
    XMPB 8 1 2 VIN PB PB
    XMPU 4 1 1 pus VP PB
    XMSD 8 1 2 VIN sbp sbp
    XMSO 8 1 2 VIN NS sbp
    XDC2 8 1 1 - - -
    XIE2 1 0.15 1 VIN enb EN
    XIS2 1 0.15 1 VIN seb SINK_EN
    XMPBOFF 1 0.15 1 VIN PB EN
    XMVPOFF 1 0.15 1 VIN VP EN
    XMSOFF 1 0.15 1 VIN sbp SINK_EN
    XMPUS 2 0.15 1 VIN pus MEAS
} {
    set half [expr {$nf * ($l + 0.29) / 2.0 + 0.655}]
    set x [+ $x $half]
    if {$s eq "-"} {
        dmos $name pfet_01v8 $x $yc $w $l $nf [- $yc 2.0]
    } else {
        part C $name pfet_01v8 $x $yc $w $l $nf $s $d $g
        if {$l >= 1 && $s eq "VIN"} { bodytie $name }
    }
    set x [expr {$x + $half + 2.5}]
}
# MEAS stays last, as its track starts right of row B's gate vias, which reach its height
set track(C) [list [- $yc 5.915] {VIN tail PB VP sbp NS enb EN seb SINK_EN pus MEAS}]

# input quad, one diagonal a side, dummies at both ends
set yd2 53.2
set yd1 70.4
set cols {}
for {set i 0} {$i < 4} {incr i} { lappend cols [expr {4.0 + $i * 7.89}] }
dmos XDD1 pfet_01v8_lvt [lindex $cols 0] $yd1 10 2 2 [- $yd1 2.5]
part D1 XM1A pfet_01v8_lvt [lindex $cols 1] $yd1 10 2 2 tail d1 VREF1
part D1 XM2A pfet_01v8_lvt [lindex $cols 2] $yd1 10 2 2 tail VE VFB
dmos XDD2 pfet_01v8_lvt [lindex $cols 3] $yd1 10 2 2 [- $yd1 2.5]
dmos XDD3 pfet_01v8_lvt [lindex $cols 0] $yd2 10 2 2 [- $yd2 2.5]
part D2 XM2B pfet_01v8_lvt [lindex $cols 1] $yd2 10 2 2 tail VE VFB
part D2 XM1B pfet_01v8_lvt [lindex $cols 2] $yd2 10 2 2 tail d1 VREF1
dmos XDD4 pfet_01v8_lvt [lindex $cols 3] $yd2 10 2 2 [- $yd2 2.5]
set track(D1) [list [- $yd1 6.915] {tail d1 VE VREF1 VFB}]
set track(D2) [list [- $yd2 6.915] {tail d1 VE VREF1 VFB}]
set rx [expr {([lindex $cols 0] + [lindex $cols 3]) / 2.0}]
set rtop [expr {$yd1 + 5.915 + 1.2}]
set rbot [expr {$yd2 - 5.915 - 0.6}]
ring n $rx [/ [+ $rtop $rbot] 2.0] [expr {[lindex $cols 3] - [lindex $cols 0] + 2 * 2.945 + 1.6}] [- $rtop $rbot]

# spines right of the devices
set xspine 109.0
set order {VSS VIN EN enb SINK_EN seb IBIAS NB pbn PB tail VREF1 VFB d1 VE VP sbn sbp NS VOUT MEAS pus}
spines $xspine $order

# tracks and drops
route {A B C D1 D2}

# CE and Cc arrays
capacitor_cells
set cx0 154.0
set cy0 -10.0
ce_units $cx0 $cy0
lassign [ce_plates $cx0 $cy0] ytop ybot
set ccx [expr {$cx0 + 4 * 34.0}]
set ccy $cy0
set ccy2 [+ $ccy 26.0]
foreach y [list $ccy $ccy2] {
    box values [f $ccx]um [f $y]um [f $ccx]um [f $y]um
    getcell ${top}_mim22 child 0 0
}
rect m4 [- $ccx 1.73] $ccy [+ $ccx 0.27] 30.0
rect m4 [- $ccx 1.73] 29.0 [+ $ccx 20.0] 30.0
rect m4 [+ $ccx 11.68] [- $ccy 12.0] [+ $ccx 12.16] $ccy2
rect m4 [+ $ccx 11.68] [- $ccy 12.0] [+ $ccx 20.0] [- $ccy 11.0]

# plates to the spines through metal2 lines
set xm [- $cx0 20.0]
rect m4 $xm [- $ybot 1.0] [- $cx0 1.73] $ybot
down VSS [+ $xm 0.3] [- $ybot 0.5]
set yve 40.0
rect m4 [+ $xm 2.0] $yve [+ $xm 2.6] $ytop
rect m4 [+ $xm 2.0] [- $ytop 1.0] [- $cx0 1.73] $ytop
down VE [+ $xm 2.3] $yve
down VOUT [+ $ccx 19.5] 29.5
down VP [+ $ccx 19.5] [- $ccy 11.5]

# spines and ports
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

# one well for the PMOS rows and the quad
rect nwell -1.0 [expr {$yc - 5.2}] 68.5 [+ $rtop 0.8]

finish ldo_ea

quit -noprompt
