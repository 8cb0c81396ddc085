comparator decision time, sign, quiescent current, noise and offset

.include spice/wire_loads.spice

* The sparse solver is selected because KLU breaks .noise.
.options sparse

.param tclk=5.208333n
.param ten='1n+12.5*tclk+0.5n'
.param tneg='1n+16.5*tclk'
.param tramp='1n+20.5*tclk'
.param tr0='1n+21*tclk'
.param tr1='1n+221*tclk'
.param vcm=0.5
.param vstep=2.3m
.param vspan=30m

* supply the core
VDD vdd 0 {vdd}
VSS vss 0 0

* Integrate the VDD current on 100 fF for the quiescent figure, because the
* average of the sampled current is dominated by the clock-edge spikes.
FQ 0 charge VDD 1
CQ charge 0 100f
RQ charge 0 1e12
.ic v(charge)=0

* drive the bit clock and controls
VCLK clksrc 0 PULSE(0 {vdd} 1n 100p 100p {tclk/2-100p} {tclk})
RCLK clksrc clkb 50
VEN en 0 PWL(0 0 {ten} 0 {ten+80p} {vdd})
VPD pd 0 0

* apply +2.3 mV, then -2.3 mV, then a slow ramp
VINP inp 0 PWL(0 {vcm+vstep/2} {tneg} {vcm+vstep/2} {tneg+100p} {vcm-vstep/2}
+ {tramp} {vcm-vstep/2} {tramp+100p} {vcm-vspan/2} {tr0} {vcm-vspan/2} {tr1} {vcm+vspan/2})
VINN inn 0 PWL(0 {vcm-vstep/2} {tneg} {vcm-vstep/2} {tneg+100p} {vcm+vstep/2}
+ {tramp} {vcm+vstep/2} {tramp+100p} {vcm+vspan/2} {tr0} {vcm+vspan/2} {tr1} {vcm-vspan/2})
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

* Start the decision latch in a defined state, because a metastable start
* resolves slowly when cold and would show up as quiescent current.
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
save charge vdd clkb decrp decrn decp decn inp inn xdut.ck xdut.lp xdut.ln

* Shrink the chokes for the transient, because 1 MH stalls its first timepoint.
alter @ldp[inductance] = 1n
alter @ldn[inductance] = 1n
alter @llp[inductance] = 1n
alter @lln[inductance] = 1n
tran 20p 1.158u

* repeat the source timing
let tclk = 5.208333e-9
let vh = v(vdd)[0] / 2
let tiq0 = 1e-9 + 2 * tclk
let tiq1 = 1e-9 + 12 * tclk
let tpos0 = 1e-9 + 12.5 * tclk
let tpos1 = 1e-9 + 16.4 * tclk
let tneg0 = 1e-9 + 17 * tclk - 0.5e-9
let tneg1 = 1e-9 + 20.4 * tclk
let tramp = 1e-9 + 20.6 * tclk

* measure quiescent current, CMPEN low with CLKB running
meas tran qiq0 find v(charge) at=$&tiq0
meas tran qiq1 find v(charge) at=$&tiq1

* time the first decision of each sign
meas tran tckp when v(clkb)=$&vh rise=14
meas tran tdecp when v(decrp)=$&vh rise=1
meas tran tckn when v(clkb)=$&vh rise=18
meas tran tdecn when v(decrn)=$&vh rise=1
let tdec = tdecp - tckp
if tdecn - tckn > tdec
  let tdec = tdecn - tckn
end

* check the sign of both directions
meas tran wrongn max v(decrn) from=$&tpos0 to=$&tpos1
meas tran wrongp max v(decrp) from=$&tneg0 to=$&tneg1
meas tran heldp find v(decp) at=$&tpos1
meas tran heldn find v(decn) at=$&tneg1
let ok = 1
if tdecp < tckp
  let ok = 0
end
if tdecn < tckn
  let ok = 0
end
if tdecp - tckp > tclk / 2
  let ok = 0
end
if tdecn - tckn > tclk / 2
  let ok = 0
end
if wrongn > vh
  let ok = 0
end
if wrongp > vh
  let ok = 0
end
if heldp < vh
  let ok = 0
end
if heldn < vh
  let ok = 0
end

* find the flip point of the ramp
meas tran tflip when v(decp)=$&vh rise=1 from=$&tramp
meas tran vpflip find v(inp) at=$&tflip
meas tran vnflip find v(inn) at=$&tflip

* The noise figure is an estimate, because devices are silent in transient. The
* input-referred density is summed from 1 kHz to 1/(2 tint), the noise bandwidth
* of an integrator of length tint. Integration is taken to end when the output
* common mode has fallen by 30% of VDD, where the PMOS pair takes over.
let outcm = (v(xdut.lp) + v(xdut.ln)) / 2
let vcmthr = 1.4 * vh
meas tran tckint when v(xdut.ck)=$&vh rise=1
meas tran tcm when outcm=$&vcmthr fall=1
let tint = tcm - tckint
let fnbw = 1 / (2 * tint)

* print figures
let tdec_ns = tdec * 1e9
let iq_na = -(qiq1 - qiq0) * 100e-15 / (tiq1 - tiq0) * 1e9
let offset_mv = (vpflip - vnflip) * 1e3
let tint_ps = tint * 1e12
echo "tdec_ns = $&tdec_ns"
if ok = 1
  echo "ok_sign = 1"
end
echo "iq_na = $&iq_na"
echo "offset_mv = $&offset_mv"
echo "tint_ps = $&tint_ps"

* estimate input-referred noise of the copy
delete all
alter @fq[gain] = 0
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
