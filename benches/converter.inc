* Converter testbench fixture

* Each deck that includes this sets its own truncation tolerance (xtrtol). ngspice
* cuts it to 1 when XSPICE elements are present, which nearly doubled the
* timepoints of a converter run.

.include spice/wire_loads.spice
.include spice/adc_core.spice
.include benches/sequencer.inc

* timing: CLKB falls at k tbit, CLKS falls with it every 12th edge from tfirst
* A deck may set its own tfirst after this file.
.param tbit=5.208333n tframe={12*tbit} tfirst={3*tbit}

* supplies, each through 0.5 ohm
VDDS vdds 0 {vdd}
RVDD vdds vdd 0.5
VDDHS vddhs 0 {vddh}
RVDDH vddhs vddh 0.5

* reference with the user's 100 nF at the pin
VREFS vrefs 0 0.6
RREF vrefs vref 10
CREF vref 0 100n

* bias current from the bench's own supply
VBIAS vbias 0 {vdd}
IBIAS vbias ibias 10u
RBIAS vbias ibias 1meg

* clocks, 100 ps edges through 50 ohm
VCLKB clkbs 0 pulse({vdd} 0 {tbit} 100p 100p {tbit/2-100p} {tbit})
RCLKB clkbs clkb 50
VCLKS clkss 0 pulse({vdd} 0 {tfirst} 100p 100p {6*tbit-100p} {tframe})
RCLKS clkss clks 50

* converter and its sequencer
XCORE vinp vinn vref ibias clks clkb pd en6 en5 en4 en3 en2 en1 en0 rst cmpen trk decp decn
+ state6 state5 state4 state3 state2 state1 state0 vdd vddh 0 adc_core
XSEQ clkb clks pd decp state6 state5 state4 state3 state2 state1 state0 en6 en5 en4 en3 en2 en1 en0 rst cmpen trk
+ code7 code6 code5 code4 code3 code2 code1 code0 valid sequencer

* output loads
CC7 code7 0 20f
CC6 code6 0 20f
CC5 code5 0 20f
CC4 code4 0 20f
CC3 code3 0 20f
CC2 code2 0 20f
CC1 code1 0 20f
CC0 code0 0 20f
CVALID valid 0 20f
