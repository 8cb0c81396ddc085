Whole converter on sixteen DC levels
.include benches/converter.inc

* levels at (k + 0.5)/16 of full scale, one a frame from the fifth, 1 ns steps,
* then 2.5 LSB inside each end of full scale
* Each step falls 52 ns after a sampling edge, while the switches track. A step
* during a conversion reaches the held top plates through the off switches'
* drain-source coupling (about 2 fF a side in the drawn core), which moved the
* code of the level being converted by up to 2 LSB.
VINPS vinps 0 pwl(
+ 0.0000n 0.318750 317.5917n 0.318750 318.5917n 0.356250 380.0917n 0.356250
+ 381.0917n 0.393750 442.5917n 0.393750 443.5917n 0.431250 505.0917n 0.431250
+ 506.0917n 0.468750 567.5917n 0.468750 568.5917n 0.506250 630.0917n 0.506250
+ 631.0917n 0.543750 692.5917n 0.543750 693.5917n 0.581250 755.0917n 0.581250
+ 756.0917n 0.618750 817.5917n 0.618750 818.5917n 0.656250 880.0917n 0.656250
+ 881.0917n 0.693750 942.5917n 0.693750 943.5917n 0.731250 1005.0917n 0.731250
+ 1006.0917n 0.768750 1067.5917n 0.768750 1068.5917n 0.806250 1130.0917n 0.806250
+ 1131.0917n 0.843750 1192.5917n 0.843750 1193.5917n 0.881250 1255.0917n 0.881250
+ 1256.0917n 0.305859 1317.5917n 0.305859 1318.5917n 0.894141)
VINNS vinns 0 pwl(
+ 0.0000n 0.881250 317.5917n 0.881250 318.5917n 0.843750 380.0917n 0.843750
+ 381.0917n 0.806250 442.5917n 0.806250 443.5917n 0.768750 505.0917n 0.768750
+ 506.0917n 0.731250 567.5917n 0.731250 568.5917n 0.693750 630.0917n 0.693750
+ 631.0917n 0.656250 692.5917n 0.656250 693.5917n 0.618750 755.0917n 0.618750
+ 756.0917n 0.581250 817.5917n 0.581250 818.5917n 0.543750 880.0917n 0.543750
+ 881.0917n 0.506250 942.5917n 0.506250 943.5917n 0.468750 1005.0917n 0.468750
+ 1006.0917n 0.431250 1067.5917n 0.431250 1068.5917n 0.393750 1130.0917n 0.393750
+ 1131.0917n 0.356250 1192.5917n 0.356250 1193.5917n 0.318750 1255.0917n 0.318750
+ 1256.0917n 0.894141 1317.5917n 0.894141 1318.5917n 0.305859)
RINP vinps vinp 50
RINN vinns vinn 50

* awake from the start, so VCM starts at its operating point
VPDS pds 0 0
RPD pds pd 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save valid code7 code6 code5 code4 code3 code2 code1 code0 clks vinps vinns pd
* Limit the step to 0.1 ns, because near-balanced last comparisons stopped ngspice
* with 'timestep too small' (design notes, sequencer)
tran 0.2n 1.388u 0 0.1n
wrdata codes.txt valid code7 code6 code5 code4 code3 code2 code1 code0 clks vinps vinns pd
.endc
.end
