Late and unresolved decisions against the recorded code
* Truncation tolerance of 14. It took 18% of the Newton iterations off 7 on a slice
* of dc_levels, and gave no disagreement and the same undecided steps here (design
* notes, simulation budget).
.option xtrtol=14

.include spice/wire_loads.spice
.include spice/adc_core.spice
.include benches/sequencer.inc

* timing: CLKB falls at t0 + k tbit, so the frame starts almost a period
* earlier than in the converter benches, and CLKS falls with it at t0 + 2 tbit,
* which keeps the 9.6 ns of tracking. Period 5 (group 2) compares on the rising
* edge at t0 + 7.5 tbit, and the code is published on the falling edge at
* t0 + 11 tbit.
.param tbit=5.208333n tframe={12*tbit} t0=0.3n
.param trise={t0+7.5*tbit}

* high phase of the stretched period, set by the search below
.param width=2.5n

* supplies, each through 0.5 ohm
VDDS vdds 0 {vdd}
RVDD vdds vdd 0.5
VDDHS vddhs 0 {vddh}
RVDDH vddhs vddh 0.5

* reference with the user's 100 nF, and an ammeter into the core's pin
VREFS vrefs 0 0.6
RREF vrefs vref 10
CREF vref 0 100n
VIREF vref vref_core 0

* bias current from the bench's own supply
VBIAS vbias 0 {vdd}
IBIAS vbias ibias 10u
RBIAS vbias ibias 1meg

* CLKB with one rising edge held back
* VLATE cancels the nominal rise at trise and releases it at the end of the hold,
* so that only the high phase of period 5 shortens and every falling edge stays.
VCLKB clkbn 0 pulse({vdd} 0 {t0} 100p 100p {tbit/2-100p} {tbit})
VLATE clkbs clkbn pulse(0 {-vdd} {trise} 100p 100p {tbit/2-width-100p} 1)
RCLKB clkbs clkb 50
VCLKS clkss 0 pulse({vdd} 0 {t0+2*tbit} 100p 100p {6*tbit-100p} {tframe})
RCLKS clkss clks 50
VPDS pds 0 0
RPD pds pd 1k

* 44 LSB differential, which leaves a residue of about 4 LSB at the group 2
* comparison, half its range, and at least 4 LSB at the groups above it
VINP vinp 0 0.703125
VINN vinn 0 0.496875

* Start the top plates at the input's common mode. The operating point holds
* them at 0 V otherwise, and the first tracking edge then kicks VCM 0.15 V high,
* which left the first frame's comparisons at a 0.4 V common mode at ss_cold.
.ic v(xcore.topp)=0.6 v(xcore.topn)=0.6

* converter and its sequencer
XCORE vinp vinn vref_core ibias clks clkb pd en6 en5 en4 en3 en2 en1 en0 rst cmpen trk decp decn
+ state6 state5 state4 state3 state2 state1 state0 vdd vddh 0 adc_core
XSEQ clkb clks pd decp state6 state5 state4 state3 state2 state1 state0 en6 en5 en4 en3 en2 en1 en0 rst cmpen trk
+ code7 code6 code5 code4 code3 code2 code1 code0 valid sequencer

.control
set num_threads=1
save clkb xcore.xcmp.ck xcore.topp xcore.topn code7 code6 code5 code4 code3 code2 code1 code0 xcore.decrp xcore.decrn i(viref)
+ xcore.bp6 xcore.bp5 xcore.bp4 xcore.bp3 xcore.bp2 xcore.bp1 xcore.bp0
+ xcore.bn6 xcore.bn5 xcore.bn4 xcore.bn3 xcore.bn2 xcore.bn1 xcore.bn0

let tbit = 5.208333e-9
let t0 = 0.3e-9
let trise = t0 + 7.5 * tbit
let tfall = t0 + 8 * tbit
let tread = t0 + 11 * tbit - 0.2e-9
let tcode = t0 + 11 * tbit + 1.1e-9
let tstop = t0 + 11 * tbit + 1.2e-9
let tlimit = tfall + 0.3e-9
let tnext = t0 + 8.5 * tbit + 50e-12
let force_margin = 1
let thold = tread - 1e-9

* bisect the high phase between a width that cannot decide and one that can
let low = 0.15e-9
let high = 2.5e-9
let steps = 10
let undecided = 0
let disagreements = 0
let closest = 1
let reached = 0
let ivref_max = 0
let ivref_hold = 0
let step = 0
while step < steps
  if step = 0
    let width = high
  else
    if step = 1
      let width = low
    else
      let width = (low + high) / 2
    end
  end
  alterparam width = $&width
  reset
  tran 0.1n $&tstop
  * CPU time of this run, for the simulation budget
  rusage time

  * decision: the first rise of either raw output after the held-back edge
  * The period ends for the comparator when its own clock falls and the
  * precharge starts, a gate delay after CLKB.
  let vhalf = v(vdd)[0] / 2
  meas tran tedge when v(clkb)=$&vhalf rise=1 from=$&trise
  meas tran tend when v(xcore.xcmp.ck)=$&vhalf fall=1 from=$&trise
  let tp = 1
  let tn = 1
  let tdp = 0
  let tdn = 0
  meas tran tdp when v(xcore.decrp)=$&vhalf rise=1 from=$&tedge to=$&tlimit
  if tdp > 0
    let tp = tdp
  end
  meas tran tdn when v(xcore.decrn)=$&vhalf rise=1 from=$&tedge to=$&tlimit
  if tdn > 0
    let tn = tdn
  end
  let tdec = tp
  if tn < tp
    let tdec = tn
  end

  * group states from the bottom plates before RST, against the code
  let mismatch = 0
  foreach g 6 5 4 3 2 1 0
    let bitnumber = $g + 1
    set b = $&bitnumber
    meas tran pside find v(xcore.bp$g) at=$&tread
    meas tran nside find v(xcore.bn$g) at=$&tread
    meas tran bit find v(code$b) at=$&tcode
    let state = -1
    if pside < 0.1
      if nside > 0.2
        let state = 1
      end
    end
    if nside < 0.1
      if pside > 0.2
        let state = 0
      end
    end
    let recorded = 0
    if bit > vhalf
      let recorded = 1
    end
    if state <> recorded
      let mismatch = mismatch + 1
    end
  end

  * VREF current, peak over the frame and largest while every group holds
  let iref = abs(i(viref))
  meas tran ipeak max iref from=5n to=$&tread
  meas tran ihold max iref from=$&thold to=$&tread
  if ipeak > ivref_max
    let ivref_max = ipeak
  end
  if ihold > ivref_hold
    let ivref_hold = ihold
  end
  let disagreements = disagreements + mismatch

  if step = 0
    let topdiff = v(xcore.topp) - v(xcore.topn)
    meas tran residue find topdiff at=$&tedge
    let residue_mv = residue * 1000
    echo "residue_mv = $&residue_mv"
  end
  if tdec < 1
    let margin = tend - tdec
    let reached = tdec - tedge
    if abs(margin) < closest
      let closest = abs(margin)
    end
    if step > 1
      let high = width
    end
    echo "step $&step width $&width decided after $&reached, $&margin before the period's end, $&mismatch disagreements"
  else
    * time the forced move of group 2 against the next comparison
    let tfp = 1
    let tfn = 1
    meas tran tfp when v(xcore.bp2)=0.15 fall=1 from=$&tfall
    meas tran tfn when v(xcore.bn2)=0.15 fall=1 from=$&tfall
    let tforced = tfp
    if tfn < tfp
      let tforced = tfn
    end
    if tnext - tforced < force_margin
      let force_margin = tnext - tforced
    end
    let undecided = undecided + 1
    if step > 1
      let low = width
    end
    echo "step $&step width $&width undecided, $&mismatch disagreements"
  end
  let step = step + 1
end

if undecided = 0
  let force_margin = 0
end
let decision_ns = reached * 1e9
let force_margin_ns = force_margin * 1e9
let margin_ps = closest * 1e12
let ivref_max_ma = ivref_max * 1e3
let ivref_hold_ua = ivref_hold * 1e6
echo "decision_ns = $&decision_ns"
echo "end_margin_ps = $&margin_ps"
echo "undecided_steps = $&undecided"
echo "disagreements = $&disagreements"
echo "force_margin_ns = $&force_margin_ns"
echo "ivref_max_ma = $&ivref_max_ma"
echo "ivref_hold_ua = $&ivref_hold_ua"
quit
.endc
.end
