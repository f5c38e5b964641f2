# Gate follower of the 0.1 V dropout version
# Run with magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/lowdrop_buf.tcl

source [file join [file dirname [info script]] procs.tcl]

set top lowdrop_buf
load $top -silent
array unset dev

# via1 and via2 of any size, centred
proc via1area {x y w h} {
    set a [/ $w 2.0]
    set b [/ $h 2.0]
    rect m1 [- $x $a 0.05] [- $y $b 0.05] [+ $x $a 0.05] [+ $y $b 0.05]
    rect m2 [- $x $a 0.05] [- $y $b 0.05] [+ $x $a 0.05] [+ $y $b 0.05]
    rect via1 [- $x $a] [- $y $b] [+ $x $a] [+ $y $b]
}

proc via2area {x y w h} {
    set a [/ $w 2.0]
    set b [/ $h 2.0]
    rect m2 [- $x $a 0.05] [- $y $b 0.05] [+ $x $a 0.05] [+ $y $b 0.05]
    rect m3 [- $x $a 0.05] [- $y $b 0.05] [+ $x $a 0.05] [+ $y $b 0.05]
    rect via2 [- $x $a] [- $y $b] [+ $x $a] [+ $y $b]
}

# stripe to a wide metal2 row through a via1 as tall as the row
proc widetap {name i y h} {
    via1area [stripe $name $i] $y 0.26 [- $h 0.1]
}

# VG and VIN rows
set wide 1.2

# follower sink, six units between dummies
set ymn 0.0
set yvss [- $ymn 2.5]
set yvg [+ $ymn 2.5]
set ynb [expr {$ymn + 4.87 + 0.4}]
set sinks {XDS1 0 XMS1 6.6 XMS2 13.2 XMS3 19.8 XMS4 26.4 XMS5 33.0 XMS6 39.6 XDS2 46.2}
foreach {name x} $sinks {
    if {[string match XD* $name]} {
        dmos $name nfet_01v8 $x $ymn 8 4 1 $yvss
    } else {
        mos $name nfet_01v8 $x $ymn 8 4 1
        tap $name 0 $yvss
        widetap $name 1 $yvg $wide
        body $name $yvss
        gatevia $name $ynb
    }
}
hwire m2 -2.145 48.345 $yvss
hwire m2 [stripe XMS1 1] [stripe XMS6 1] $yvg $wide
hwire m2 6.6 39.6 $ynb

# native follower, source stripes outside
set xf 26.4
set yf 14.61
mos XMF nfet_03v3_nvt $xf $yf 10 0.5 4
set yfs [- $yf 2.5]
set yfd [+ $yf 2.5]
foreach i {0 2 4} { widetap XMF $i $yfs $wide }
foreach i {1 3} { widetap XMF $i $yfd $wide }
hwire m2 [stripe XMF 0] [stripe XMF 4] $yfs $wide
set yvp [expr {$yf + 6.11 + 0.4}]
gatevia XMF $yvp

# pull-up beside the follower, VIN on its drain row and VG on its source row
set xu [- $xf 5.4]
mos XMU pfet_01v8 $xu $yf 8 0.15 1
widetap XMU 0 $yfd $wide
widetap XMU 1 $yfs $wide
hwire m2 [stripe XMU 1] [stripe XMF 0] $yfs $wide
set yen [expr {$yf + 4.915 + 0.4}]
gatevia XMU $yen
widen XMU

# The pull-up's well ties to VIN from the ring's left corner, because a drop under the device
# would cross the VG row.
set xw [expr {$xu - [halfwidth XMU] + 0.085}]
set yr [expr {$yf - [halfheight XMU] + 0.085}]
via1 $xw $yr
vwire m2 $xw $yr $yfd
hwire m2 $xw [stripe XMF 3] $yfd $wide

# VG up to the follower's sources and the pull-up
set xvg [stripe XMF 0]
vwire m3 $xvg $yvg $yfs $wide
via2area $xvg $yvg 0.9 [- $wide 0.3]
via2area $xvg $yfs 0.9 [- $wide 0.3]

# ports
pin VIN m2 [stripe XMF 1] $yfd
pin VSS m2 -2.0 $yvss
pin EN m2 $xu $yen
pin NB m2 10.0 $ynb
pin VP m2 $xf $yvp
pin VG m2 10.0 $yvg

finish lowdrop_buf

quit -noprompt
