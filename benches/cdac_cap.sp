CDAC and top-plate capacitance
.include spice/wire_loads.spice

* supplies, the switches holding and the comparator idle
VDD vdd 0 {vdd}
VDDH vddh 0 {vddh}
VCLKS clks 0 0
VTRK trk 0 0
VPD pd 0 0
VCLKB clkb 0 0
VCMPEN cmpen 0 0
VIN vin 0 0.6
VBOTTOM bottom 0 0.3

* 1 V of AC on TOPP, TOPN held, each bottom-plate bus through its own ammeter
VTOPP tp 0 dc 0.6 ac 1
VTOPN tn 0 0.6
VMP6 bp6 bottom 0
VMP5 bp5 bottom 0
VMP4 bp4 bottom 0
VMP3 bp3 bottom 0
VMP2 bp2 bottom 0
VMP1 bp1 bottom 0
VMP0 bp0 bottom 0
VMN6 bn6 bottom 0
VMN5 bn5 bottom 0
VMN4 bn4 bottom 0
VMN3 bn3 bottom 0
VMN2 bn2 bottom 0
VMN1 bn1 bottom 0
VMN0 bn0 bottom 0
XCORE vin vin clks trk pd tp tn bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn6 bn5 bn4 bn3 bn2 bn1 bn0 smp vdd vddh 0
+ sampling_core

* the rest of the top plate: comparator input and the wire beyond the core
XCMP tp tn clkb cmpen pd decp decn decrp decrn vdd 0 comparator
XWTP tp 0 wire_top
XWTN tn 0 wire_top

.control
set num_threads=1
ac lin 1 1meg 1meg
let omega = 2 * pi * 1e6

* each group's capacitance to TOPP, and the total on TOPP
let c6 = abs(real(i(vmp6) / (j(1) * omega)))
let c5 = abs(real(i(vmp5) / (j(1) * omega)))
let c4 = abs(real(i(vmp4) / (j(1) * omega)))
let c3 = abs(real(i(vmp3) / (j(1) * omega)))
let c2 = abs(real(i(vmp2) / (j(1) * omega)))
let c1 = abs(real(i(vmp1) / (j(1) * omega)))
let c0 = abs(real(i(vmp0) / (j(1) * omega)))
let ct = c6 + c5 + c4 + c3 + c2 + c1 + c0
let cx = c4 + c2
let c6_ff = c6 * 1e15
let c5_ff = c5 * 1e15
let c4_ff = c4 * 1e15
let c3_ff = c3 * 1e15
let c2_ff = c2 * 1e15
let c1_ff = c1 * 1e15
let c0_ff = c0 * 1e15
echo "c6_ff = $&c6_ff"
echo "c5_ff = $&c5_ff"
echo "c4_ff = $&c4_ff"
echo "c3_ff = $&c3_ff"
echo "c2_ff = $&c2_ff"
echo "c1_ff = $&c1_ff"
echo "c0_ff = $&c0_ff"
let ctotal = abs(real(i(vtopp) / (j(1) * omega)))
let cp = ctotal - ct

* group weights in units of the whole side
* A unit of a binary group steps the differential by 2 LSB, because both sides
* move. The termination unit moves one side only, so it steps by 1 LSB.
let unit = ct / 64
let w6_units = c6 / unit
let w5_units = c5 / unit
let w4_units = c4 / unit
let w3_units = c3 / unit
let w2_units = c2 / unit
let w1_units = c1 / unit
let w0_units = c0 / unit
echo "w6_units = $&w6_units"
echo "w5_units = $&w5_units"
echo "w4_units = $&w4_units"
echo "w3_units = $&w3_units"
echo "w2_units = $&w2_units"
echo "w1_units = $&w1_units"
echo "w0_units = $&w0_units"
let e6 = abs(w6_units - 32)
let e5 = abs(w5_units - 16)
let e4 = abs(w4_units - 8)
let e3 = abs(w3_units - 4)
let e2 = abs(w2_units - 2)
let e1 = abs(w1_units - 1)
let e0 = abs(w0_units - 1)
let weight_err_units = max(max(max(e6, e5), max(e4, e3)), max(max(e2, e1), e0))
let weight_err_lsb = max(2 * max(max(max(e6, e5), max(e4, e3)), max(e2, e1)), e0)

let side_ff = ct * 1e15
let cx_ff = cx * 1e15
let cp_ff = cp * 1e15
let atten = ct / (ct + cp)
let reach_v = 0.6 * 127 / 128 * ct / (ct + cp - cx)
echo "side_ff = $&side_ff"
echo "cx_ff = $&cx_ff"
echo "cp_ff = $&cp_ff"
echo "atten = $&atten"
echo "reach_v = $&reach_v"
echo "weight_err_units = $&weight_err_units"
echo "weight_err_lsb = $&weight_err_lsb"
* CPU time of the analyses, for the simulation budget
rusage time
.endc
.end
