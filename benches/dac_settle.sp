DAC settling of every group on the sampling core
.include spice/wire_loads.spice

* One comparison every four periods, so each group's step has settled before the
* next group moves. The decision comes 1.5 ns after the comparator's clock edge
* and the residue is read at the next edge.
.param tbit=5.208333n tsample=2n
.csparam tbit={tbit}
.csparam tsample={tsample}

* supplies, reference with the user's 100 nF, bias current
VDD vdd 0 {vdd}
VDDH vddh 0 {vddh}
VREFS vrefs 0 0.6
RREF vrefs vref 10
CREF vref 0 100n
VBIAS vbias 0 {vdd}
IBIAS vbias ibias 10u
RBIAS vbias ibias 1meg
VPD pd 0 0

* zero differential input, sampled at tsample
VINP vinp 0 0.6
VINN vinn 0 0.6
VCLKS clks 0 pwl(0 {vdd} {tsample-50p} {vdd} {tsample+50p} 0)
VCLKB clkb 0 pulse({vdd} 0 {tsample} 80p 80p {tbit/2-80p} {tbit})
VCMPEN cmpen 0 0

* sequencer lines, 80 ps edges, 0.847 ns after the CLKB falling edge
VTRK trk 0 pwl(0 {vdd} {tsample+tbit+0.847n} {vdd} {tsample+tbit+0.927n} 0)
VRST rst 0 pwl(0 {vdd} {tsample+tbit+0.847n} {vdd} {tsample+tbit+0.927n} 0)
VEN6 en6 0 pulse(0 {vdd} {tsample+tbit+0.847n} 80p 80p {tbit-80p} 1u)
VEN5 en5 0 pulse(0 {vdd} {tsample+5*tbit+0.847n} 80p 80p {tbit-80p} 1u)
VEN4 en4 0 pulse(0 {vdd} {tsample+9*tbit+0.847n} 80p 80p {tbit-80p} 1u)
VEN3 en3 0 pulse(0 {vdd} {tsample+13*tbit+0.847n} 80p 80p {tbit-80p} 1u)
VEN2 en2 0 pulse(0 {vdd} {tsample+17*tbit+0.847n} 80p 80p {tbit-80p} 1u)
VEN1 en1 0 pulse(0 {vdd} {tsample+21*tbit+0.847n} 80p 80p {tbit-80p} 1u)
VEN0 en0 0 pulse(0 {vdd} {tsample+25*tbit+0.847n} 80p 80p {tbit-80p} 1u)

* raw decisions as the comparator gives them, until CLKB falls: P for the
* 32-unit group, then N for every other group
VDECP decrp 0 pwl(0 0 {tsample+1.5*tbit+1.5n} 0 {tsample+1.5*tbit+1.58n} {vdd}
+ {tsample+2*tbit+0.1n} {vdd} {tsample+2*tbit+0.18n} 0)
VDECN decrn 0 pulse(0 {vdd} {tsample+5.5*tbit+1.5n} 80p 80p {tbit/2-1.4n} {4*tbit})

* sampling core, DAC switches and buffer as the converter core joins them
XSC vinp vinn clks trk pd topp topn bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn6 bn5 bn4 bn3 bn2 bn1 bn0 smp vdd vddh 0
+ sampling_core
XDSW bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn6 bn5 bn4 bn3 bn2 bn1 bn0
+ decrp decrn en6 en5 en4 en3 en2 en1 en0 rst smp vref vcm state6 state5 state4 state3 state2 state1 state0
+ vdd 0 cdac_switch
XBUF vref ibias pd vcm vdd 0 cmbuf

* comparator idle, as the top plates' load only
XCMP topp topn clkb cmpen pd decp decn idlep idlen vdd 0 comparator

* wire loads as in the converter core
XWTP topp 0 wire_top
XWTN topn 0 wire_top
XWDP decrp 0 wire_decision
XWDN decrn 0 wire_decision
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
save topp topn clkb bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn6 bn5 bn4 bn3 bn2 bn1 bn0
let tstop = tsample + 30 * tbit
* Print every 10 ps but let the step grow to 0.1 ns. Against a 10 ps step limit the
* residues move by at most 0.003 LSB, in a quarter of the CPU time.
tran 10p $&tstop 0 0.1n
let vhalf = v(clkb)[0] / 2
let vdiff = v(topp) - v(topn)
let residue_lsb = 0
let switch_ns = 0

* Comparison k has its clock edge 1.5 + 4k periods after the sampling edge. The
* step's final value is read just before the next comparison's decision.
let k = 0
foreach g 6 5 4 3 2 1 0
  let tclock = tsample + (1.5 + 4 * k) * tbit
  let tbefore = tclock + 1.4e-9
  let tdecide = tclock + 1.54e-9
  let tfinal = tclock + 4 * tbit + 1.4e-9
  meas tran edge_$g when v(clkb)=$&vhalf rise=1 td=$&tdecide
  let tnext = edge_$g
  meas tran before_$g find vdiff at=$&tbefore
  meas tran next_$g find vdiff at=$&tnext
  meas tran final_$g find vdiff at=$&tfinal

  * time the bus to half its step, VREF for a binary group and VCM for the termination
  let bus = abs(v(bp$g) - v(bn$g))
  let half = 0.3 - 0.15 * ($g = 0)
  meas tran bushalf_$g when bus=$&half rise=1 td=$&tbefore

  let residue = abs(next_$g - final_$g) / 4.6875e-3
  let step = (final_$g - before_$g) * 1e3
  let switch = (bushalf_$g - tdecide) * 1e9
  echo "residue{$g}_lsb = $&residue"
  echo "step{$g}_mv = $&step"
  let residue_lsb = max(residue_lsb, residue)
  let switch_ns = max(switch_ns, switch)
  let k = k + 1
end
echo "residue_lsb = $&residue_lsb"
echo "switch_ns = $&switch_ns"
* CPU time of the analyses, for the simulation budget
rusage time
.endc
.end
