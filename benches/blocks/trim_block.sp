* trim_block: ldo_trim alone, offset at every code and the filter's response to a code step

* supply, reference and the bias lines of ldo_ea
VIN vin 0 {vdd}
VREF ref_src 0 0.5
IB vin nb 10u
XMNB nb nb 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=8.58 ps=8.58
XMPN pb nb 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=8.58 ps=8.58
XMPB pb pb vin vin sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=16.58 ps=16.58

* one copy at each code, bits tied, two's complement, the reference through the pin's 10 kOhm
RREF0 ref_src ref0 10k
XDUT0 vin 0 pb vin ref0 reft0 0 0 0 vin ldo_trim
RREF1 ref_src ref1 10k
XDUT1 vin 0 pb vin ref1 reft1 vin 0 0 vin ldo_trim
RREF2 ref_src ref2 10k
XDUT2 vin 0 pb vin ref2 reft2 0 vin 0 vin ldo_trim
RREF3 ref_src ref3 10k
XDUT3 vin 0 pb vin ref3 reft3 vin vin 0 vin ldo_trim
RREF4 ref_src ref4 10k
XDUT4 vin 0 pb vin ref4 reft4 0 0 vin vin ldo_trim
RREF5 ref_src ref5 10k
XDUT5 vin 0 pb vin ref5 reft5 vin 0 vin vin ldo_trim
RREF6 ref_src ref6 10k
XDUT6 vin 0 pb vin ref6 reft6 0 vin vin vin ldo_trim
RREF7 ref_src ref7 10k
XDUT7 vin 0 pb vin ref7 reft7 vin vin vin vin ldo_trim
RREF8 ref_src ref8 10k
XDUT8 vin 0 pb vin ref8 reft8 0 0 0 0 ldo_trim
RREF9 ref_src ref9 10k
XDUT9 vin 0 pb vin ref9 reft9 vin 0 0 0 ldo_trim
RREF10 ref_src ref10 10k
XDUT10 vin 0 pb vin ref10 reft10 0 vin 0 0 ldo_trim
RREF11 ref_src ref11 10k
XDUT11 vin 0 pb vin ref11 reft11 vin vin 0 0 ldo_trim
RREF12 ref_src ref12 10k
XDUT12 vin 0 pb vin ref12 reft12 0 0 vin 0 ldo_trim
RREF13 ref_src ref13 10k
XDUT13 vin 0 pb vin ref13 reft13 vin 0 vin 0 ldo_trim
RREF14 ref_src ref14 10k
XDUT14 vin 0 pb vin ref14 reft14 0 vin vin 0 ldo_trim
RREF15 ref_src ref15 10k
XDUT15 vin 0 pb vin ref15 reft15 vin vin vin 0 ldo_trim

* a copy stepped from code 0 to +7 at 1 us
VSTEP step 0 pwl(0 0 1u 0 1.01u {vdd})
RREFS ref_src refs 10k
XSTEP vin 0 pb vin refs refts step step step 0 ldo_trim

.control
set num_threads=1
op
let offset = vector(16)
let pin = vector(16)
let offset[0] = 1000*(v(reft0) - v(ref0))
let pin[0] = 1e5*(v(ref_src) - v(ref0))
let offset[1] = 1000*(v(reft1) - v(ref1))
let pin[1] = 1e5*(v(ref_src) - v(ref1))
let offset[2] = 1000*(v(reft2) - v(ref2))
let pin[2] = 1e5*(v(ref_src) - v(ref2))
let offset[3] = 1000*(v(reft3) - v(ref3))
let pin[3] = 1e5*(v(ref_src) - v(ref3))
let offset[4] = 1000*(v(reft4) - v(ref4))
let pin[4] = 1e5*(v(ref_src) - v(ref4))
let offset[5] = 1000*(v(reft5) - v(ref5))
let pin[5] = 1e5*(v(ref_src) - v(ref5))
let offset[6] = 1000*(v(reft6) - v(ref6))
let pin[6] = 1e5*(v(ref_src) - v(ref6))
let offset[7] = 1000*(v(reft7) - v(ref7))
let pin[7] = 1e5*(v(ref_src) - v(ref7))
let offset[8] = 1000*(v(reft8) - v(ref8))
let pin[8] = 1e5*(v(ref_src) - v(ref8))
let offset[9] = 1000*(v(reft9) - v(ref9))
let pin[9] = 1e5*(v(ref_src) - v(ref9))
let offset[10] = 1000*(v(reft10) - v(ref10))
let pin[10] = 1e5*(v(ref_src) - v(ref10))
let offset[11] = 1000*(v(reft11) - v(ref11))
let pin[11] = 1e5*(v(ref_src) - v(ref11))
let offset[12] = 1000*(v(reft12) - v(ref12))
let pin[12] = 1e5*(v(ref_src) - v(ref12))
let offset[13] = 1000*(v(reft13) - v(ref13))
let pin[13] = 1e5*(v(ref_src) - v(ref13))
let offset[14] = 1000*(v(reft14) - v(ref14))
let pin[14] = 1e5*(v(ref_src) - v(ref14))
let offset[15] = 1000*(v(reft15) - v(ref15))
let pin[15] = 1e5*(v(ref_src) - v(ref15))
print offset pin

* steps, all must be positive for a monotonic trim
let steps = offset[1,15] - offset[0,14]
let step_min_mv = vecmin(steps)
let step_max_mv = vecmax(steps)
let range_low_mv = -offset[0]
let range_high_mv = offset[15]
let range_mv = range_low_mv
if range_high_mv < range_low_mv
  let range_mv = range_high_mv
end
let zero_code_offset_mv = offset[8]
let pin_max_na = vecmax(abs(pin))
echo "step_min_mv = $&step_min_mv"
echo "step_max_mv = $&step_max_mv"
echo "range_low_mv = $&range_low_mv"
echo "range_high_mv = $&range_high_mv"
echo "range_mv = $&range_mv"
echo "zero_code_offset_mv = $&zero_code_offset_mv"
echo "pin_current_max_na = $&pin_max_na"

* filter, 63 % of the code step
tran 20n 101u
let shift = 1000*(v(refts) - v(refs))
let final = shift[length(shift) - 1]
let level = 0.632*final
meas tran t63 when shift=level rise=1
let filter_tau_us = (t63 - 1e-6)*1e6
echo "filter_tau_us = $&filter_tau_us"
echo "step_final_mv = $&final"
.endc
.end
