Runt decisions against the group states and the code
* Truncation tolerance of 14. It took 18% of the Newton iterations off 7 on a slice
* of dc_levels, and gave no disagreement here (design notes, simulation budget).
.option xtrtol=14

.include spice/wire_loads.spice
.include benches/sequencer.inc

* timing: CLKB falls at t0 + k tbit and CLKS with it at t0 + tbit, so group 6
* is enabled from t0 + 2 tbit and the period of group k compares on the rising
* edge at t0 + (8.5 - k) tbit. The input is never compared, so the frame starts
* without tracking.
.param tbit=5.208333n tframe={12*tbit} t0=0.3n

* runt on DECRP in group 6's comparison, as a fraction of VDD, set by the loop
.param height=1
.param trunt={t0+2.5*tbit+1n}

* supplies, each through 0.5 ohm
VDDS vdds 0 {vdd}
RVDD vdds vdd 0.5
VDDHS vddhs 0 {vddh}
RVDDH vddhs vddh 0.5

* reference with the user's 100 nF, and VCM through 100 ohm
VREFS vrefs 0 0.6
RREF vrefs vref 10
CREF vref 0 100n
VCMS vcms 0 0.3
RVCM vcms vcm 100

* clocks, 100 ps edges through 50 ohm
VCLKB clkbs 0 pulse({vdd} 0 {t0} 100p 100p {tbit/2-100p} {tbit})
RCLKB clkbs clkb 50
VCLKS clkss 0 pulse({vdd} 0 {t0+tbit} 100p 100p {6*tbit-100p} {tframe})
RCLKS clkss clks 50
VPD pd 0 0
VINP vinp 0 0.6
VINN vinn 0 0.6
.ic v(topp)=0.6 v(topn)=0.6

* raw decisions in place of the comparator, 80 ps edges through the wire loads
* Groups 5 to 0 and the last bit take 1 0 1 - 1 - 1, where a dash leaves the
* comparison unresolved, so group 2 is forced by EN1 and the termination group
* by its own record of EN0. Each pulse rises 0.6 ns after the CLKB rising edge
* and falls just after the falling edge, as the comparator's reset does.
VDECRP decrp 0 pwl(0 0 {trunt} 0 {trunt+80p} {height*vdd} {trunt+1.08n} {height*vdd} {trunt+1.16n} 0
+ {t0+3.5*tbit+0.6n} 0 {t0+3.5*tbit+0.68n} {vdd} {t0+4*tbit+50p} {vdd} {t0+4*tbit+130p} 0
+ {t0+5.5*tbit+0.6n} 0 {t0+5.5*tbit+0.68n} {vdd} {t0+6*tbit+50p} {vdd} {t0+6*tbit+130p} 0
+ {t0+7.5*tbit+0.6n} 0 {t0+7.5*tbit+0.68n} {vdd} {t0+8*tbit+50p} {vdd} {t0+8*tbit+130p} 0
+ {t0+9.5*tbit+0.6n} 0 {t0+9.5*tbit+0.68n} {vdd} {t0+10*tbit+50p} {vdd} {t0+10*tbit+130p} 0)
VDECRN decrn 0 pwl(0 0
+ {t0+4.5*tbit+0.6n} 0 {t0+4.5*tbit+0.68n} {vdd} {t0+5*tbit+50p} {vdd} {t0+5*tbit+130p} 0)
VDECP decp 0 pwl(0 0 {t0+9.5*tbit+0.6n} 0 {t0+9.5*tbit+0.68n} {vdd})
XWDP decrp 0 wire_decision
XWDN decrn 0 wire_decision

* sampling core, DAC switches and sequencer
XSC vinp vinn clks trk pd topp topn bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn6 bn5 bn4 bn3 bn2 bn1 bn0 smp vdd vddh 0
+ sampling_core
XDSW bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn6 bn5 bn4 bn3 bn2 bn1 bn0
+ decrp decrn en6 en5 en4 en3 en2 en1 en0 rst smp vref vcm state6 state5 state4 state3 state2 state1 state0
+ vdd 0 cdac_switch
XSEQ clkb clks pd decp state6 state5 state4 state3 state2 state1 state0 en6 en5 en4 en3 en2 en1 en0 rst cmpen trk
+ code7 code6 code5 code4 code3 code2 code1 code0 valid sequencer

* wire loads outside the sampling core
XWTP topp 0 wire_top
XWTN topn 0 wire_top
XWRF vref 0 wire_reference
XWCM vcm 0 wire_reference
XWP6 bp6 0 wire_bottom
XWP5 bp5 0 wire_bottom
XWP4 bp4 0 wire_bottom
XWP3 bp3 0 wire_bottom
XWP2 bp2 0 wire_bottom
XWP1 bp1 0 wire_bottom
XWP0 bp0 0 wire_bottom
XWN6 bn6 0 wire_bottom
XWN5 bn5 0 wire_bottom
XWN4 bn4 0 wire_bottom
XWN3 bn3 0 wire_bottom
XWN2 bn2 0 wire_bottom
XWN1 bn1 0 wire_bottom
XWN0 bn0 0 wire_bottom

.control
set num_threads=1
save decrp xdsw.xg6.sp xdsw.xg6.sn code7 code6 code5 code4 code3 code2 code1 code0
+ bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn6 bn5 bn4 bn3 bn2 bn1 bn0
+ state6 state5 state4 state3 state2 state1 state0

let tbit = 5.208333e-9
let t0 = 0.3e-9
let trunt = t0 + 2.5 * tbit + 1e-9
let tcode = t0 + 10 * tbit + 1.1e-9
let tstop = t0 + 10 * tbit + 1.2e-9
let tread = t0 + 10 * tbit - 0.2e-9

* drawn decisions of groups 5 to 0
compose expected values 1 0 1 0 1 0
let disagreements = 0
let smallest = 1
let midrail = 0

* Heights: none, a full pulse, then ten steps of a bisection on group 6's
* recorded bit, which closes in on the height where the grant is slowest to
* resolve.
let low = 0
let high = 1
let steps = 12
let step = 0
while step < steps
  if step = 0
    let height = 0
  else
    if step = 1
      let height = 1
    else
      let height = (low + high) / 2
    end
  end
  alterparam height = $&height
  reset
  tran 0.1n $&tstop
  * CPU time of this run, for the simulation budget
  rusage time
  let vdd_now = v(vdd)[0]
  let vhalf = vdd_now / 2
  let mismatch = 0
  let worst = 1

  * code as published
  let codebits = vector(8) * 0
  foreach b 0 1 2 3 4 5 6 7
    meas tran bitlevel find v(code$b) at=$&tcode
    if bitlevel > vhalf
      let codebits[$b] = 1
    end
  end
  if codebits[0] <> 1
    let mismatch = mismatch + 1
  end

  * time each grant of group 6 spent between 10% and 90% of VDD
  let lower = 0.1 * vdd_now
  let upper = 0.9 * vdd_now
  let inbandp = (v(xdsw.xg6.sp) gt lower) * (v(xdsw.xg6.sp) lt upper)
  let inbandn = (v(xdsw.xg6.sn) gt lower) * (v(xdsw.xg6.sn) lt upper)
  meas tran bandp integ inbandp from=$&trunt to=$&tread
  meas tran bandn integ inbandn from=$&trunt to=$&tread
  if bandp > midrail
    let midrail = bandp
  end
  if bandn > midrail
    let midrail = bandn
  end

  * every comparator edge after group 6's, then the read before RST
  let period = 2
  while period < 10
    let tcheck = t0 + (1.5 + period) * tbit
    if period = 9
      let tcheck = tread
    end
    let last = 7 - period
    if last < -1
      let last = -1
    end
    let group = 6
    while group > last
      let bit = group + 1
      set g = $&group
      set b = $&bit
      meas tran pside find v(bp$g) at=$&tcheck
      meas tran nside find v(bn$g) at=$&tcheck
      meas tran statelevel find v(state$g) at=$&tcheck

      * plate state: 1 for P down, 0 for N down, -1 unless each moving plate
      * has left VCM by 75 mV towards its level (VSS or VREF), and the
      * termination group's other plate is still within 75 mV of VCM
      let downp = 0.3 - pside
      let downn = 0.3 - nside
      let movep = downp
      if -downn < movep
        let movep = -downn
      end
      let moven = downn
      if -downp < moven
        let moven = -downp
      end
      if group = 0
        let movep = downp
        if abs(downn) > 0.075
          let movep = -1
        end
        let moven = downn
        if abs(downp) > 0.075
          let moven = -1
        end
      end
      let plates = -1
      if movep > 0.075
        let plates = 1
      end
      if moven > 0.075
        let plates = 0
      end
      let move = movep
      if moven > movep
        let move = moven
      end
      if move < worst
        let worst = move
      end

      let state = 0
      if statelevel > vhalf
        let state = 1
      end
      let drawn = codebits[$&bit]
      if group < 6
        let drawn = expected[5 - group]
      end
      if step < 2
        if group = 6
          let drawn = step
        end
      end
      if plates <> state
        let mismatch = mismatch + 1
      end
      if state <> codebits[$&bit]
        let mismatch = mismatch + 1
      end
      if codebits[$&bit] <> drawn
        let mismatch = mismatch + 1
      end
      let group = group - 1
    end
    let period = period + 1
  end

  let disagreements = disagreements + mismatch
  if worst < smallest
    let smallest = worst
  end
  let band_ns = bandp * 1e9
  if bandn > bandp
    let band_ns = bandn * 1e9
  end
  let worst_mv = worst * 1e3
  let recorded = codebits[7]
  echo "step $&step height $&height of VDD: group 6 recorded $&recorded, grant between 10 and 90% for $&band_ns ns, smallest plate move $&worst_mv mV, $&mismatch disagreements"

  if step > 1
    if recorded = 1
      let high = height
    else
      let low = height
    end
  end
  let step = step + 1
end

let move_mv = smallest * 1e3
let midrail_ns = midrail * 1e9
let height_mv = (low + high) / 2 * vdd_now * 1e3
echo "flip_height_mv = $&height_mv"
echo "disagreements = $&disagreements"
echo "plate_move_mv = $&move_mv"
echo "grant_midrail_ns = $&midrail_ns"
quit
.endc
.end
