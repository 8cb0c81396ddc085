Whole converter on sixteen DC levels
.include benches/converter.inc
* Truncation tolerance of 10: it takes 10% of the Newton iterations off 7 and gave
* the same codes in all 25 runs, where 14 moved a code in 4 of the 20 seeds (design
* notes, simulation budget).
.option xtrtol=10

* levels at (k + 0.5)/16 of full scale, one a frame, 1 ns steps, then 2.5 LSB
* inside each end of full scale
* The bench's command sets ends=0 for a mismatch sample, which then stops after
* the sixteen levels. Only the corners' runs judge the end levels.
.param ends=1
.csparam tstop={ends == 1 ? 1.1367u : 1.0117u}
* The frames whose VALID the sequencer withholds after start carry levels too,
* because every frame's code is read on the bus when it is published.
* The first sampling edge comes at 4 periods, a period later than in the other
* converter benches, so that the first frame tracks as long as every later one.
* TRK first rises a period after start, and at sf_hot the level shifter's slow
* tracking edge came after a first sampling edge at 3 periods.
.param tfirst={4*tbit}
* Each step falls 52 ns after a sampling edge, while the switches track. A step
* during a conversion reaches the held top plates through the off switches'
* drain-source coupling (about 2 fF a side in the drawn core), which moved the
* code of the level being converted by up to 2 LSB.
VINPS vinps 0 pwl(
+ 0.0000n 0.318750 72.8000n 0.318750 73.8000n 0.356250 135.3000n 0.356250
+ 136.3000n 0.393750 197.8000n 0.393750 198.8000n 0.431250 260.3000n 0.431250
+ 261.3000n 0.468750 322.8000n 0.468750 323.8000n 0.506250 385.3000n 0.506250
+ 386.3000n 0.543750 447.8000n 0.543750 448.8000n 0.581250 510.3000n 0.581250
+ 511.3000n 0.618750 572.8000n 0.618750 573.8000n 0.656250 635.3000n 0.656250
+ 636.3000n 0.693750 697.8000n 0.693750 698.8000n 0.731250 760.3000n 0.731250
+ 761.3000n 0.768750 822.8000n 0.768750 823.8000n 0.806250 885.3000n 0.806250
+ 886.3000n 0.843750 947.8000n 0.843750 948.8000n 0.881250 1010.3000n 0.881250
+ 1011.3000n 0.305859 1072.8000n 0.305859 1073.8000n 0.894141)
VINNS vinns 0 pwl(
+ 0.0000n 0.881250 72.8000n 0.881250 73.8000n 0.843750 135.3000n 0.843750
+ 136.3000n 0.806250 197.8000n 0.806250 198.8000n 0.768750 260.3000n 0.768750
+ 261.3000n 0.731250 322.8000n 0.731250 323.8000n 0.693750 385.3000n 0.693750
+ 386.3000n 0.656250 447.8000n 0.656250 448.8000n 0.618750 510.3000n 0.618750
+ 511.3000n 0.581250 572.8000n 0.581250 573.8000n 0.543750 635.3000n 0.543750
+ 636.3000n 0.506250 697.8000n 0.506250 698.8000n 0.468750 760.3000n 0.468750
+ 761.3000n 0.431250 822.8000n 0.431250 823.8000n 0.393750 885.3000n 0.393750
+ 886.3000n 0.356250 947.8000n 0.356250 948.8000n 0.318750 1010.3000n 0.318750
+ 1011.3000n 0.894141 1072.8000n 0.894141 1073.8000n 0.305859)
RINP vinps vinp 50
RINN vinns vinn 50

* awake from the start, so VCM starts at its operating point
VPDS pds 0 0
RPD pds pd 1k

* Start the top plates at the input's common mode. The operating point holds
* them at 0 V otherwise, and the first tracking edge kicks VCM about 0.15 V high
* during the first frames (design notes, group decisions).
.ic v(xcore.topp)=0.6 v(xcore.topn)=0.6

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save valid code7 code6 code5 code4 code3 code2 code1 code0 clks vinps vinns pd
* Limit the step to 0.2 ns. With the arbiters of the first DAC switch, near-balanced
* last comparisons stopped ngspice with 'timestep too small' unless the step was
* held to 0.1 ns (design notes, sequencer); with the grant cells, seeds 1 to 7 give
* the same codes at 0.2 ns as at 0.1 ns, in 10% fewer timepoints.
tran 0.2n $&tstop 0 0.2n
wrdata codes.txt valid code7 code6 code5 code4 code3 code2 code1 code0 clks vinps vinns pd
* CPU time of the analyses, for the simulation budget
rusage time
.endc
.end
