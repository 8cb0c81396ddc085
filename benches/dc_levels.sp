Whole converter on sixteen DC levels
.include benches/converter.inc

* levels at (k + 0.5)/16 of full scale, one a frame from the fifth, 1 ns steps,
* then 2.5 LSB inside each end of full scale
VINPS vinps 0 pwl(
+ 0.0000n 0.318750 276.0917n 0.318750 277.0917n 0.356250 338.5917n 0.356250
+ 339.5917n 0.393750 401.0917n 0.393750 402.0917n 0.431250 463.5917n 0.431250
+ 464.5917n 0.468750 526.0917n 0.468750 527.0917n 0.506250 588.5917n 0.506250
+ 589.5917n 0.543750 651.0917n 0.543750 652.0917n 0.581250 713.5917n 0.581250
+ 714.5917n 0.618750 776.0917n 0.618750 777.0917n 0.656250 838.5917n 0.656250
+ 839.5917n 0.693750 901.0917n 0.693750 902.0917n 0.731250 963.5917n 0.731250
+ 964.5917n 0.768750 1026.0917n 0.768750 1027.0917n 0.806250 1088.5917n 0.806250
+ 1089.5917n 0.843750 1151.0917n 0.843750 1152.0917n 0.881250 1213.5917n 0.881250
+ 1214.5917n 0.305859 1276.0917n 0.305859 1277.0917n 0.894141)
VINNS vinns 0 pwl(
+ 0.0000n 0.881250 276.0917n 0.881250 277.0917n 0.843750 338.5917n 0.843750
+ 339.5917n 0.806250 401.0917n 0.806250 402.0917n 0.768750 463.5917n 0.768750
+ 464.5917n 0.731250 526.0917n 0.731250 527.0917n 0.693750 588.5917n 0.693750
+ 589.5917n 0.656250 651.0917n 0.656250 652.0917n 0.618750 713.5917n 0.618750
+ 714.5917n 0.581250 776.0917n 0.581250 777.0917n 0.543750 838.5917n 0.543750
+ 839.5917n 0.506250 901.0917n 0.506250 902.0917n 0.468750 963.5917n 0.468750
+ 964.5917n 0.431250 1026.0917n 0.431250 1027.0917n 0.393750 1088.5917n 0.393750
+ 1089.5917n 0.356250 1151.0917n 0.356250 1152.0917n 0.318750 1213.5917n 0.318750
+ 1214.5917n 0.894141 1276.0917n 0.894141 1277.0917n 0.305859)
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
tran 0.2n 1.388u
wrdata codes.txt valid code7 code6 code5 code4 code3 code2 code1 code0 clks vinps vinns pd
.endc
.end
