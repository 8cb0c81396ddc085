Group capacitances of the sample's CDAC for the model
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

* 1 V of AC on one top plate at a time, each bottom-plate bus through its own ammeter
VTOPP tp 0 dc 0.6 ac 1
VTOPN tn 0 dc 0.6 ac 0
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
let omega = 2 * pi * 1e6

* P side
ac lin 1 1meg 1meg
let p6 = abs(real(i(vmp6) / (j(1) * omega))) * 1e15
let p5 = abs(real(i(vmp5) / (j(1) * omega))) * 1e15
let p4 = abs(real(i(vmp4) / (j(1) * omega))) * 1e15
let p3 = abs(real(i(vmp3) / (j(1) * omega))) * 1e15
let p2 = abs(real(i(vmp2) / (j(1) * omega))) * 1e15
let p1 = abs(real(i(vmp1) / (j(1) * omega))) * 1e15
let p0 = abs(real(i(vmp0) / (j(1) * omega))) * 1e15
let ptotal = abs(real(i(vtopp) / (j(1) * omega))) * 1e15
echo "cp6_ff = $&p6"
echo "cp5_ff = $&p5"
echo "cp4_ff = $&p4"
echo "cp3_ff = $&p3"
echo "cp2_ff = $&p2"
echo "cp1_ff = $&p1"
echo "cp0_ff = $&p0"
echo "cp_total_ff = $&ptotal"

* the N buses against TOPP
let x6 = abs(real(i(vmn6) / (j(1) * omega))) * 1e15
echo "cnp6_ff = $&x6"
let x5 = abs(real(i(vmn5) / (j(1) * omega))) * 1e15
echo "cnp5_ff = $&x5"
let x4 = abs(real(i(vmn4) / (j(1) * omega))) * 1e15
echo "cnp4_ff = $&x4"
let x3 = abs(real(i(vmn3) / (j(1) * omega))) * 1e15
echo "cnp3_ff = $&x3"
let x2 = abs(real(i(vmn2) / (j(1) * omega))) * 1e15
echo "cnp2_ff = $&x2"
let x1 = abs(real(i(vmn1) / (j(1) * omega))) * 1e15
echo "cnp1_ff = $&x1"
let x0 = abs(real(i(vmn0) / (j(1) * omega))) * 1e15
echo "cnp0_ff = $&x0"

* N side
alter vtopp ac = 0
alter vtopn ac = 1
ac lin 1 1meg 1meg
let n6 = abs(real(i(vmn6) / (j(1) * omega))) * 1e15
let n5 = abs(real(i(vmn5) / (j(1) * omega))) * 1e15
let n4 = abs(real(i(vmn4) / (j(1) * omega))) * 1e15
let n3 = abs(real(i(vmn3) / (j(1) * omega))) * 1e15
let n2 = abs(real(i(vmn2) / (j(1) * omega))) * 1e15
let n1 = abs(real(i(vmn1) / (j(1) * omega))) * 1e15
let n0 = abs(real(i(vmn0) / (j(1) * omega))) * 1e15
let ntotal = abs(real(i(vtopn) / (j(1) * omega))) * 1e15
echo "cn6_ff = $&n6"
echo "cn5_ff = $&n5"
echo "cn4_ff = $&n4"
echo "cn3_ff = $&n3"
echo "cn2_ff = $&n2"
echo "cn1_ff = $&n1"
echo "cn0_ff = $&n0"
echo "cn_total_ff = $&ntotal"

* the P buses against TOPN
let y6 = abs(real(i(vmp6) / (j(1) * omega))) * 1e15
echo "cpn6_ff = $&y6"
let y5 = abs(real(i(vmp5) / (j(1) * omega))) * 1e15
echo "cpn5_ff = $&y5"
let y4 = abs(real(i(vmp4) / (j(1) * omega))) * 1e15
echo "cpn4_ff = $&y4"
let y3 = abs(real(i(vmp3) / (j(1) * omega))) * 1e15
echo "cpn3_ff = $&y3"
let y2 = abs(real(i(vmp2) / (j(1) * omega))) * 1e15
echo "cpn2_ff = $&y2"
let y1 = abs(real(i(vmp1) / (j(1) * omega))) * 1e15
echo "cpn1_ff = $&y1"
let y0 = abs(real(i(vmp0) / (j(1) * omega))) * 1e15
echo "cpn0_ff = $&y0"
* CPU time of the analyses, for the simulation budget
rusage time
.endc
.end
