Comparator offset and noise of the sample for the model
.include spice/wire_loads.spice

* The sparse solver is selected because KLU breaks .noise.
.options sparse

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

* Noise copy in its integration phase, on its own supply. CLKB is held high, and
* 1 MH chokes hold the pair drains at 0.8 VDD and the outputs at VDD for the
* operating point, so that the pair is saturated as it is while it integrates.
* The 1 kohm feeds are noiseless because the held top plate has no resistor.
VDDZ vddz 0 {vdd}
VCLKZ clkz 0 {vdd}
VINPZ inpz 0 {vcm}
VINNZ innz 0 {vcm}
RINPZ inpz heldpz 1k noisy=0
RINNZ innz heldnz 1k noisy=0
XCTPZ heldpz vss cap_cmim w=13u l=13u
XCTNZ heldnz vss cap_cmim w=13u l=13u
VNZ heldpz toppz 0 ac 1
XNZ toppz heldnz clkz vddz vss decpz decnz decrpz decrnz vddz vss comparator
VHOLDD holdd 0 {0.8*vdd}
VHOLDL holdl 0 {vdd}
LDP xnz.dp holdd 1e6
LDN xnz.dn holdd 1e6
LLP xnz.lp holdl 1e6
LLN xnz.ln holdl 1e6
CDRPZ decrpz 0 20f
CDRNZ decrnz 0 20f
CDPZ decpz 0 10f
CDNZ decnz 0 10f

.control
set num_threads=1
save vdd decp inp inn xdut.ck xdut.lp xdut.ln

* Shrink the chokes for the transient, because 1 MH stalls its first timepoint.
alter @ldp[inductance] = 1n
alter @ldn[inductance] = 1n
alter @llp[inductance] = 1n
alter @lln[inductance] = 1n
tran 20p 352n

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

* input-referred noise of the copy, summed to the integrator's noise bandwidth
delete all
alter @ldp[inductance] = 1e6
alter @ldn[inductance] = 1e6
alter @llp[inductance] = 1e6
alter @lln[inductance] = 1e6
noise v(xnz.dp, xnz.dn) VNZ dec 20 1e3 $&fnbw
let noise_uv = inoise_total * 1e6
echo "noise_uv = $&noise_uv"
* CPU time of the analyses, for the simulation budget
rusage time
.endc
.end
