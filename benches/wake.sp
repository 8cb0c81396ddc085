Whole converter waking from power-down
.include benches/converter.inc

* DC input of +0.2 V differential, between code transitions
VINPS vinps 0 0.7
VINNS vinns 0 0.5
RINP vinps vinp 50
RINN vinns vinn 50

* power-down released at 100 ns with the clocks running
VPDS pds 0 pwl(0 {vdd} 100n {vdd} 101n 0)
RPD pds pd 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save valid code7 code6 code5 code4 code3 code2 code1 code0 clks vinps vinns pd
* Limit the step to 0.1 ns, because near-balanced last comparisons stopped ngspice
* with 'timestep too small' (design notes, sequencer)
tran 0.2n 0.86u 0 0.1n
wrdata codes.txt valid code7 code6 code5 code4 code3 code2 code1 code0 clks vinps vinns pd
.endc
.end
