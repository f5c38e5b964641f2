# Drawn parallel amplifier of the 0.1 V dropout version: lowdrop_pa
# Run with LAYOUT_OUT=build/layout magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/lowdrop_pa.tcl

source [file join [file dirname [info script]] procs.tcl]

set top lowdrop_pa
load $top -silent
array unset dev

# port on metal3 over a metal2 wire, on a stub long enough for the metal3 minimum area
proc pin3 {name x y} {
    via2 $x $y
    vwire m3 $x [- $y 0.25] [+ $y 0.25] 0.38
    pin $name m3 $x $y
}

#----------------------------------------------------------------
# NMOS row: tail and NMOS mirror, dummies at both ends
#----------------------------------------------------------------
set ymn 0.0
set yvss [- $ymn 2.5]
set ydt [+ $ymn 1.5]
set ydn [+ $ymn 2.5]
set ygn [expr {$ymn + 4.87 + 0.4}]

foreach {name x} {XDN1 0 XMND 6.6 XMOA 13.2 XMT 19.8 XDN2 26.4} {
    if {[string match XD* $name]} {
        dmos $name nfet_01v8 $x $ymn 8 4 1 $yvss
    } else {
        mos $name nfet_01v8 $x $ymn 8 4 1
        body $name $yvss
        gatevia $name $ygn
    }
}
hwire m2 -2.145 28.545 $yvss

# XMND, XMOA: sources left, drains right
foreach name {XMND XMOA} {
    tap $name 0 $yvss
    tap $name 1 $ydn
}
via2 [stripe XMND 1] $ydn

# XMT: source on the right stripe, drain (tail) on the left one, under the quad's tail line
tap XMT 1 $yvss
tap XMT 0 $ydt
via2 [stripe XMT 0] $ydt

# nmir: diode, gate line of both halves, out to the left spine
set xnm -1.0
vwire m3 [stripe XMND 1] $ydn $ygn 0.38
via2 [stripe XMND 1] $ygn
hwire m2 $xnm 13.2 $ygn
via2 $xnm $ygn

# VP: drain of XMOA out to the right spine
set xvp 25.6
hwire m2 [stripe XMOA 1] $xvp $ydn
via2 $xvp $ydn

# NB: gate of the tail, out to its port
set xnb 21.4
hwire m2 19.8 $xnb $ygn

#----------------------------------------------------------------
# native input quad, A B B A between dummies, one substrate ring
#----------------------------------------------------------------
set yq [expr {$ygn + 1.0 + 0.9 + 3.11}]
set cols {XDQ1 4.2 XMI1A 7.8 XMI2A 11.4 XMI2B 15.0 XMI1B 18.6 XDQ2 22.2}
set ytail [- $yq 1.2]
set ydb [+ $yq 0.2]
set yda [+ $yq 1.4]
foreach {name x} $cols {
    if {[string match XD* $name]} {
        dmos $name nfet_03v3_nvt $x $yq 4 0.5 1 $ytail
    } else {
        mos $name nfet_03v3_nvt $x $yq 4 0.5 1
    }
}
hwire m2 [stripe XMI1A 0] [stripe XMI1B 0] $ytail
foreach name {XMI1A XMI2A XMI2B XMI1B} {
    tap $name 0 $ytail
}
tap XMI1A 1 $yda
tap XMI1B 1 $yda
hwire m2 [stripe XMI1A 1] [stripe XMI1B 1] $yda
tap XMI2A 1 $ydb
tap XMI2B 1 $ydb

set yvfb [expr {$yq + 3.11 + 0.4}]
set yvref [+ $yvfb 0.8]
gatevia XMI2A $yvfb
gatevia XMI2B $yvfb
hwire m2 11.4 15.0 $yvfb
gatevia XMI1A $yvref
gatevia XMI1B $yvref
hwire m2 7.8 18.6 $yvref

set qtop [+ $yvref 0.9]
set qbot [expr {$yq - 3.11 - 0.9}]
ring p 13.2 [/ [+ $qtop $qbot] 2.0] 22.42 [- $qtop $qbot]

# tail spine from XMT
vwire m3 [stripe XMT 0] $ydt $ytail 0.38
via2 [stripe XMT 0] $ytail

#----------------------------------------------------------------
# lvt PMOS row: diodes and mirror halves, dummies at both ends, one n-well
#----------------------------------------------------------------
set yp [expr {$qtop + 2.0 + 5.915}]
set yvin [- $yp 2.5]
set ydp [+ $yp 2.5]
set ygp [expr {$yp + 5.915 + 0.4}]
foreach {name x} {XDP1 1.62 XMNA 5.865 XMDA 10.755 XMDB 15.645 XMOB 20.535 XDP2 24.78} {
    if {[string match XD* $name]} {
        dmos $name pfet_01v8_lvt $x $yp 10 1 1 $yvin
    } else {
        mos $name pfet_01v8_lvt $x $yp 10 1 2
        tap $name 0 $yvin
        tap $name 2 $yvin
        body $name $yvin
        tap $name 1 $ydp
        gatevia $name $ygp
    }
}
hwire m2 [stripe XMNA 0] [stripe XMOB 2] $yvin
hwire m2 5.865 10.755 $ygp
hwire m2 15.645 20.535 $ygp
rect nwell -1.0 [expr {$yp - 5.915 - 0.4}] 27.4 [expr {$ygp + 0.6}]

# diodes: drains to their gate lines and down to the quad
foreach {name y} [list XMDA $yda XMDB $ydb] {
    set x [stripe $name 1]
    via2 $x $ydp
    via2 $x $ygp
    vwire m3 $x $y $ygp 0.38
    via2 $x $y
}
hwire m2 [stripe XMI2A 1] [stripe XMDB 1] $ydb

# nmir spine up to XMNA, VP spine up to XMOB
vwire m3 $xnm $ygn $ydp 0.38
via2 $xnm $ydp
hwire m2 $xnm [stripe XMNA 1] $ydp
vwire m3 $xvp $ydn $ydp 0.38
via2 $xvp $ydp
hwire m2 [stripe XMOB 1] $xvp $ydp

#----------------------------------------------------------------
# ports, on metal3
#----------------------------------------------------------------
pin3 VSS 13.2 $yvss
pin3 NB $xnb $ygn
pin3 VFB 12.6 $yvfb
pin3 VREF2 13.8 $yvref
pin3 VIN 13.2 $yvin
pin VP m3 $xvp [/ [+ $ydn $ydp] 2.0]

finish lowdrop_pa

quit -noprompt
