Comparator offset and integration time of the sample for the model
.include spice/wire_loads.spice

.param tclk=5.208333n
.param ten='1n+2.5*tclk'
.param tneg='1n+5*tclk'
.param tr0='1n+6*tclk'
.param tr1='1n+66*tclk'
.param vcm=0.5
.param vstep=2.3m
.param vspan=60m

* supply the core
VDD vdd 0 {vdd}
VSS vss 0 0

* drive the bit clock and controls
VCLK clksrc 0 PULSE(0 {vdd} 1n 100p 100p {tclk/2-100p} {tclk})
RCLK clksrc clkb 50
VEN en 0 PWL(0 0 {ten} 0 {ten+80p} {vdd})
VPD pd 0 0

* apply +2.3 mV for the integration time, then a ramp of 1 mV a period
VINP inp 0 PWL(0 {vcm+vstep/2} {tneg} {vcm+vstep/2} {tneg+100p} {vcm-vspan/4}
+ {tr0} {vcm-vspan/4} {tr1} {vcm+vspan/4})
VINN inn 0 PWL(0 {vcm-vstep/2} {tneg} {vcm-vstep/2} {tneg+100p} {vcm+vspan/4}
+ {tr0} {vcm+vspan/4} {tr1} {vcm-vspan/4})
RINP inp topp 1k
RINN inn topn 1k
XCTP topp vss cap_cmim w=13u l=13u
XCTN topn vss cap_cmim w=13u l=13u

XDUT topp topn clkb en pd decp decn decrp decrn vdd vss comparator

* load the decisions
CDRP decrp 0 20f
CDRN decrn 0 20f
XW1 decrp 0 wire_decision
XW2 decrn 0 wire_decision
CDP decp 0 10f
CDN decn 0 10f
.ic v(decp)=0

.control
set num_threads=1
save vdd decp inp inn xdut.ck xdut.lp xdut.ln

* Steps up to 100 ps. The 20 ps limit of ngspice's default doubled the timepoints
* between decisions; over the five corners and 20 seeds the offset came out the
* same in 24 of 25 runs (1 mV, the ramp's step, apart in the other) and the
* integration time within 0.9 ps (design notes, simulation budget). The noise copy
* has a deck of its own (comparator_noise.sp), so that this transient does not
* carry it.
tran 20p 352n 0 100p

* integration time of the first enabled decision, as the comparator bench takes it
let tclk = 5.208333e-9
let vh = v(vdd)[0] / 2
let outcm = (v(xdut.lp) + v(xdut.ln)) / 2
let vcmthr = 1.4 * vh
meas tran tckint when v(xdut.ck)=$&vh rise=1
meas tran tcm when outcm=$&vcmthr fall=1
let tint = tcm - tckint
let fnbw = 1 / (2 * tint)

* offset: midway between the inputs at the last negative and the first positive
* decision of the ramp, 1 mV apart
let tramp = 1e-9 + 6 * tclk
meas tran tflip when v(decp)=$&vh rise=1 from=$&tramp
let tedge = 1e-9 + floor((tflip - 1e-9) / tclk) * tclk
let tbefore = tedge - tclk
meas tran vpflip find v(inp) at=$&tedge
meas tran vnflip find v(inn) at=$&tedge
meas tran vpbefore find v(inp) at=$&tbefore
meas tran vnbefore find v(inn) at=$&tbefore
let offset_mv = (vpflip - vnflip + vpbefore - vnbefore) / 2 * 1e3
let tint_ps = tint * 1e12
echo "offset_mv = $&offset_mv"
echo "tint_ps = $&tint_ps"

* CPU time of the analyses, for the simulation budget
rusage time
.endc
.end
