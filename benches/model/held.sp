Held samples of the sampling core
.include spice/wire_loads.spice
.include spice/adc_core.spice

* Tone, warm-up frames, record length, CLKB's rest and step limit, set by each bench
.param fin=68.25meg
.param warmup=4
.param records=16
.param maxstep=0.2n
.csparam tmax={maxstep}
.param tbit=5.208333n tframe={12*tbit}
.csparam tstop={3*tbit+(warmup+records-1)*tframe+6n}

* supplies and reference
VDDS vdds 0 {vdd}
RVDD vdds vdd 0.5
VDDHS vddhs 0 {vddh}
RVDDH vddhs vddh 0.5
VREFS vrefs 0 0.6
RREF vrefs vref 10
CREF vref 0 100n
VBIAS vbias 0 {vdd}
IBIAS vbias ibias 10u
RBIAS vbias ibias 1meg

* -1 dBFS tone
VINPS vinps 0 sin(0.6 0.2675 {fin} 0 0 17)
VINNS vinns 0 sin(0.6 -0.2675 {fin} 0 0 17)
RINP vinps vinp 50
RINN vinns vinn 50

* Clocks as in the converter, the comparator left idle.
.param clkb_rest=0
.if (clkb_rest == 1)
* With clkb_rest = 1 (the model bench's switch fit, at reltol 1e-5), CLKB toggles from a
* period before the switches track until after the held sample is read (falls
* at 1 to 3 tbit of each frame, the third with CLKS, rises half a period later)
* and rests high while the sample is held unread (4 to 12 tbit). Those sixteen
* edges reach only the idle comparator's clock gate, and the next tracking phase
* erases what they leave on the top plates: at reltol 1e-5 the rest moved no held
* value by more than 25 uV at ss_cold (design notes, error-and-noise model). They
* cost a quarter of the deck's timepoints at that tolerance. The first frame's
* pattern repeats from 12 tbit.
VCLKB clkbs 0 pwl(0 {vdd}
+ {tbit} {vdd} {tbit+100p} 0 {1.5*tbit} 0 {1.5*tbit+100p} {vdd}
+ {2*tbit} {vdd} {2*tbit+100p} 0 {2.5*tbit} 0 {2.5*tbit+100p} {vdd}
+ {3*tbit} {vdd} {3*tbit+100p} 0 {3.5*tbit} 0 {3.5*tbit+100p} {vdd}
+ {12*tbit} {vdd} {12*tbit+100p} 0 {12.5*tbit} 0 {12.5*tbit+100p} {vdd}
+ {13*tbit} {vdd} {13*tbit+100p} 0 {13.5*tbit} 0 {13.5*tbit+100p} {vdd}
+ {14*tbit} {vdd} {14*tbit+100p} 0 {14.5*tbit} 0 {14.5*tbit+100p} {vdd}
+ {15*tbit} {vdd} {15*tbit+100p} 0 {15.5*tbit} 0 {15.5*tbit+100p} {vdd}
+ {24*tbit} {vdd}) r={12*tbit}
.else
VCLKB clkbs 0 pulse({vdd} 0 {tbit} 100p 100p {tbit/2-100p} {tbit})
.endif
RCLKB clkbs clkb 50
VCLKS clkss 0 pulse({vdd} 0 {3*tbit} 100p 100p {6*tbit-100p} {tframe})
RCLKS clkss clks 50
VPDS pds 0 0
RPD pds pd 1k

* sequencer lines between conversions, 0.847 ns after CLKB (the routed sequencer's
* clock-to-output) with 80 ps edges
VRST rst 0 {vdd}
VCMPEN cmpen 0 0

* TRK starts high so that the operating point sees the top plates tracking
* rather than floating (with KLU they found no operating point at sf_hot).
VTRK trk 0 pulse({vdd} 0 {4*tbit+0.847n} 80p 80p {8*tbit-80p} {tframe})
VEN en 0 0

XCORE vinp vinn vref ibias clks clkb pd en en en en en en en rst cmpen trk decp decn
+ state6 state5 state4 state3 state2 state1 state0 vdd vddh 0 adc_core
CDP decp 0 10f
CDN decn 0 10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save clks vinps vinns xcore.topp xcore.topn
tran 0.2n $&tstop 0 $&tmax
let topp = v(xcore.topp)
let topn = v(xcore.topn)
wrdata held.txt clks vinps vinns topp topn
* CPU time of the analyses, for the simulation budget
rusage time
.endc
.end
