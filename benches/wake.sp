Whole converter waking from power-down at three phases of the frame
.include benches/converter.inc
* Truncation tolerance of 14. It took 18% of the Newton iterations off 7 on a slice
* of dc_levels, and gave the same codes here (design notes, simulation budget).
.option xtrtol=14

* three releases, 1.75, 5.75 and 9.75 periods after a sampling edge
* Each release runs until the second valid code that follows it, then PD is
* asserted again for 6.75 to 10.75 periods, which takes VCM back to VSS. The
* release at 9.75 periods is the last that still converts at the next sampling
* edge, so VCM gets the least time before the first conversion, and the
* switches do not track before it.
.param release1={4.75*tbit} assert1={86*tbit}
.param release2={92.75*tbit} assert2={170*tbit}
.param release3={180.75*tbit}
VPDS pds 0 pwl(0 {vdd} {release1-0.5n} {vdd} {release1+0.5n} 0
+ {assert1-0.5n} 0 {assert1+0.5n} {vdd} {release2-0.5n} {vdd} {release2+0.5n} 0
+ {assert2-0.5n} 0 {assert2+0.5n} {vdd} {release3-0.5n} {vdd} {release3+0.5n} 0)
RPD pds pd 1k

* input of +0.55 V differential, near the top of full scale
* A small input would hide a wrong VCM, because its error cancels between the
* sides. The input swaps to -0.55 V a period before each PD assertion, while the
* switches track, and returns three periods after it, once they are open. The top
* plates then hold a stale sample through power-down, which a first conversion
* without tracking would give as a valid code.
VINPS vinps 0 pwl(0 0.875
+ {assert1-tbit-0.5n} 0.875 {assert1-tbit+0.5n} 0.325 {assert1+3*tbit-0.5n} 0.325 {assert1+3*tbit+0.5n} 0.875
+ {assert2-tbit-0.5n} 0.875 {assert2-tbit+0.5n} 0.325 {assert2+3*tbit-0.5n} 0.325 {assert2+3*tbit+0.5n} 0.875)
VINNS vinns 0 pwl(0 0.325
+ {assert1-tbit-0.5n} 0.325 {assert1-tbit+0.5n} 0.875 {assert1+3*tbit-0.5n} 0.875 {assert1+3*tbit+0.5n} 0.325
+ {assert2-tbit-0.5n} 0.325 {assert2-tbit+0.5n} 0.875 {assert2+3*tbit-0.5n} 0.875 {assert2+3*tbit+0.5n} 0.325)
RINP vinps vinp 50
RINN vinns vinn 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save valid code7 code6 code5 code4 code3 code2 code1 code0 clks vinps vinns pd
* Limit the step to 0.2 ns, as dc_levels does. With the sequencer model's 10 ps
* delay, near-balanced last comparisons stopped ngspice with 'timestep too small'
* unless the step was held to 0.1 ns (design notes, sequencer).
tran 0.2n 1.322u 0 0.2n
wrdata codes.txt valid code7 code6 code5 code4 code3 code2 code1 code0 clks vinps vinns pd
* CPU time of the analyses, for the simulation budget
rusage time
.endc
.end
