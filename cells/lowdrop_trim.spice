* lowdrop_trim: 4-bit offset on the parallel amplifier's reference, filtered, in the 0.1 V dropout
* version
.subckt lowdrop_trim VIN VSS PB RAMP REF2 REFT TRIM0 TRIM1 TRIM2 TRIM3

* ramp done
* The string's current stays off while the soft start's ramp is low, since a sink without headroom
* while REF2 is near ground would let the source push REF2 ahead of REF1. A weak nfet puts the
* first inverter's trip near 0.6 VIN, as the references near their final level. Its output falls
* as slowly as the ramp climbs, so two more inverters give the sharp pair that switches the
* source and the sink at the same instant.
XDN1 rampb RAMP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1 ps=1
XDP1 rampb RAMP VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDN2 done rampb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1 ps=1
XDP2 done rampb VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=1.42 ps=1.42
XDN3 doneb done VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1 ps=1
XDP3 doneb done VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=1.42 ps=1.42

* string current, about 1.7 uA
* Sourced at the top and sunk at the bottom, so the pin sees only the mismatch of the two. The sink
* mirrors a replica of the source, because mirrors of PB and NB of this size missed each other by
* 0.9 uA at tt. The switches sit at the rails and turn on together. Either one first pushes or
* pulls REF2 through its follower, which moved REF2 by 40 to 50 mV while the soft start ran. The
* replica's own switch pair is always on, so both mirrors see the same drop.
* The two PB mirrors are lvt, like the version's PB diode, which a pfet_01v8 would not mirror at
* 1.3 V.
XSSRC ssrc doneb VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSRC t15 PB ssrc VIN sky130_fd_pr__pfet_01v8_lvt w=1.6 l=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XSREP srep VSS VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMREP rep PB srep VIN sky130_fd_pr__pfet_01v8_lvt w=1.6 l=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XMRD rep rep srd VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=2.58 ps=2.58
XSRD srd VIN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSNK t0 rep ssnk VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=2.58 ps=2.58
XSSNK ssnk done VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* string, tap 8 on REF2
* 2.8 kOhm a unit gives a step of about 4.6 mV, so that seven steps still reach 24 mV with the
* poly at its low corner
XRU15 t15 t14 VSS sky130_fd_pr__res_high_po w=1 l=7.3
XRU14 t14 t13 VSS sky130_fd_pr__res_high_po w=1 l=7.3
XRU13 t13 t12 VSS sky130_fd_pr__res_high_po w=1 l=7.3
XRU12 t12 t11 VSS sky130_fd_pr__res_high_po w=1 l=7.3
XRU11 t11 t10 VSS sky130_fd_pr__res_high_po w=1 l=7.3
XRU10 t10 t9 VSS sky130_fd_pr__res_high_po w=1 l=7.3
XRU9 t9 REF2 VSS sky130_fd_pr__res_high_po w=1 l=7.3
XRU8 REF2 t7 VSS sky130_fd_pr__res_high_po w=1 l=7.3
XRU7 t7 t6 VSS sky130_fd_pr__res_high_po w=1 l=7.3
XRU6 t6 t5 VSS sky130_fd_pr__res_high_po w=1 l=7.3
XRU5 t5 t4 VSS sky130_fd_pr__res_high_po w=1 l=7.3
XRU4 t4 t3 VSS sky130_fd_pr__res_high_po w=1 l=7.3
XRU3 t3 t2 VSS sky130_fd_pr__res_high_po w=1 l=7.3
XRU2 t2 t1 VSS sky130_fd_pr__res_high_po w=1 l=7.3
XRU1 t1 t0 VSS sky130_fd_pr__res_high_po w=1 l=7.3

* code inverters
XIN0 nt0 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1 ps=1
XIP0 nt0 TRIM0 VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=1.42 ps=1.42
XIN1 nt1 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1 ps=1
XIP1 nt1 TRIM1 VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=1.42 ps=1.42
XIN2 nt2 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1 ps=1
XIP2 nt2 TRIM2 VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=1.42 ps=1.42
XIN3 nt3 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1 ps=1
XIP3 nt3 TRIM3 VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=1.42 ps=1.42

* tap tree
* Tap index is the code plus 8, so TRIM3 (the sign) picks the lower half. The switches carry no
* DC current, since the filter ends on a gate.
XSA0 t0 nt0 a0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1 ps=1
XSA1 t1 TRIM0 a0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1 ps=1
XSA2 t2 nt0 a1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1 ps=1
XSA3 t3 TRIM0 a1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1 ps=1
XSA4 t4 nt0 a2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1 ps=1
XSA5 t5 TRIM0 a2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1 ps=1
XSA6 t6 nt0 a3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1 ps=1
XSA7 t7 TRIM0 a3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1 ps=1
XSA8 REF2 nt0 a4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1 ps=1
XSA9 t9 TRIM0 a4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1 ps=1
XSA10 t10 nt0 a5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1 ps=1
XSA11 t11 TRIM0 a5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1 ps=1
XSA12 t12 nt0 a6 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1 ps=1
XSA13 t13 TRIM0 a6 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1 ps=1
XSA14 t14 nt0 a7 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1 ps=1
XSA15 t15 TRIM0 a7 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1 ps=1
XSB0 a0 nt1 b0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1 ps=1
XSB1 a1 TRIM1 b0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1 ps=1
XSB2 a2 nt1 b1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1 ps=1
XSB3 a3 TRIM1 b1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1 ps=1
XSB4 a4 nt1 b2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1 ps=1
XSB5 a5 TRIM1 b2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1 ps=1
XSB6 a6 nt1 b3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1 ps=1
XSB7 a7 TRIM1 b3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1 ps=1
XSC0 b0 nt2 c0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1 ps=1
XSC1 b1 TRIM2 c0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1 ps=1
XSC2 b2 nt2 c1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1 ps=1
XSC3 b3 TRIM2 c1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1 ps=1
XSD0 c0 TRIM3 tap VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1 ps=1
XSD1 c1 nt3 tap VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1 ps=1

* filter
* 2.1 MOhm into 7.6 pF, about 16 us, so that a code step reaches the pair slower than the slow
* path can follow. The capacitor returns to REF2, so REFT follows the reference itself at once
* and only the offset is filtered.
XRF1 tap f1 VSS sky130_fd_pr__res_high_po w=0.35 l=514
XRF2 f1 f2 VSS sky130_fd_pr__res_high_po w=0.35 l=514
XRF3 f2 f3 VSS sky130_fd_pr__res_high_po w=0.35 l=514
XRF4 f3 REFT VSS sky130_fd_pr__res_high_po w=0.35 l=514
XCF1 REF2 REFT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF2 REF2 REFT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF3 REF2 REFT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF4 REF2 REFT sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* filter bypass while the ramp runs
* REFT follows REF2 through it into the soft start. Without it REFT came out of the ramp 3 to 5 mV
* under REF1, from the amplifier's gate capacitance against the filter's, and took 16 us to
* recover while VE wound up, and VOUT peaked at 1.279 V (ss_hot, 0.1 mA, 100 pF). It opens as the
* string's current starts.
XSB tap doneb REFT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1 ps=1

* wire estimates
CWTAP tap VSS 5f
CWREFT REFT VSS 10f
CWSTR t15 VSS 5f
.ends lowdrop_trim
