Whole converter on sixteen DC levels
.include benches/converter.inc
* Truncation tolerance of 10: it takes 10% of the Newton iterations off 7 and gave
* the same codes in all 25 runs, where 14 moved a code in 4 of the 20 seeds (design
* notes, simulation budget).
.option xtrtol=10

* levels at (k + 0.5)/16 of full scale, one a frame from the second, 1 ns steps,
* then 2.5 LSB inside each end of full scale
* The frames whose VALID the sequencer withholds after start carry levels too,
* because every frame's code is read on the bus when it is published. The first
* frame carries none: TRK rises a period after start, and at sf_hot the level
* shifter's slow tracking edge comes after the first sampling edge.
* Each step falls 52 ns after a sampling edge, while the switches track. A step
* during a conversion reaches the held top plates through the off switches'
* drain-source coupling (about 2 fF a side in the drawn core), which moved the
* code of the level being converted by up to 2 LSB.
VINPS vinps 0 pwl(
+ 0.0000n 0.318750 130.0917n 0.318750 131.0917n 0.356250 192.5917n 0.356250
+ 193.5917n 0.393750 255.0917n 0.393750 256.0917n 0.431250 317.5917n 0.431250
+ 318.5917n 0.468750 380.0917n 0.468750 381.0917n 0.506250 442.5917n 0.506250
+ 443.5917n 0.543750 505.0917n 0.543750 506.0917n 0.581250 567.5917n 0.581250
+ 568.5917n 0.618750 630.0917n 0.618750 631.0917n 0.656250 692.5917n 0.656250
+ 693.5917n 0.693750 755.0917n 0.693750 756.0917n 0.731250 817.5917n 0.731250
+ 818.5917n 0.768750 880.0917n 0.768750 881.0917n 0.806250 942.5917n 0.806250
+ 943.5917n 0.843750 1005.0917n 0.843750 1006.0917n 0.881250 1067.5917n 0.881250
+ 1068.5917n 0.305859 1130.0917n 0.305859 1131.0917n 0.894141)
VINNS vinns 0 pwl(
+ 0.0000n 0.881250 130.0917n 0.881250 131.0917n 0.843750 192.5917n 0.843750
+ 193.5917n 0.806250 255.0917n 0.806250 256.0917n 0.768750 317.5917n 0.768750
+ 318.5917n 0.731250 380.0917n 0.731250 381.0917n 0.693750 442.5917n 0.693750
+ 443.5917n 0.656250 505.0917n 0.656250 506.0917n 0.618750 567.5917n 0.618750
+ 568.5917n 0.581250 630.0917n 0.581250 631.0917n 0.543750 692.5917n 0.543750
+ 693.5917n 0.506250 755.0917n 0.506250 756.0917n 0.468750 817.5917n 0.468750
+ 818.5917n 0.431250 880.0917n 0.431250 881.0917n 0.393750 942.5917n 0.393750
+ 943.5917n 0.356250 1005.0917n 0.356250 1006.0917n 0.318750 1067.5917n 0.318750
+ 1068.5917n 0.894141 1130.0917n 0.894141 1131.0917n 0.305859)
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
tran 0.2n 1.194u 0 0.2n
wrdata codes.txt valid code7 code6 code5 code4 code3 code2 code1 code0 clks vinps vinns pd
* CPU time of the analyses, for the simulation budget
rusage time
.endc
.end
