Held-sample distortion of the switches and CDAC
.include spice/wire_loads.spice
.include spice/adc_core.spice

.param tbit=5.208333n tframe={12*tbit}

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

* -1 dBFS, 283 cycles over 64 samples
VINPS vinps 0 sin(0.6 0.2675 70.75meg 0 0 17)
VINNS vinns 0 sin(0.6 -0.2675 70.75meg 0 0 17)
RINP vinps vinp 50
RINN vinns vinn 50

* clocks as in the converter, the comparator left idle
VCLKB clkbs 0 pulse({vdd} 0 {tbit} 100p 100p {tbit/2-100p} {tbit})
RCLKB clkbs clkb 50
VCLKS clkss 0 pulse({vdd} 0 {3*tbit} 100p 100p {6*tbit-100p} {tframe})
RCLKS clkss clks 50
VPDS pds 0 0
RPD pds pd 1k

* sequencer lines as the sequencer drives them between conversions: groups in reset,
* TRK high from period 9 to period 1, 0.847 ns after CLKB (the routed sequencer's
* clock-to-output) with 80 ps edges
VRST rst 0 {vdd}
VCMPEN cmpen 0 0
VTRK trk 0 pulse(0 {vdd} 0.847n 80p 80p {4*tbit-80p} {tframe})
VEN en 0 0

XCORE vinp vinn vref ibias clks clkb pd en en en en en en en rst cmpen trk decp decn
+ state6 state5 state4 state3 state2 state1 state0 vdd vddh 0 adc_core
CDP decp 0 10f
CDN decn 0 10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save clks xcore.topp xcore.topn
tran 0.2n 4.15u
let topp = v(xcore.topp)
let topn = v(xcore.topn)
wrdata thd.txt clks topp topn
.endc
.end
