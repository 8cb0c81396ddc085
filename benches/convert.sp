Whole converter on a 70.75 MHz tone
.include benches/converter.inc
* Truncation tolerance of 10. With the sequencer model's 300 ps delay it gave the
* same 65 codes as 7, and on a slice of dc_levels it took 10% of the Newton
* iterations off 7. 14 moved four or five codes with the former 10 ps delay
* (design notes, simulation budget).
.option xtrtol=10

* -1 dBFS, 283 cycles over 64 samples, 0.2675 V peak a side
VINPS vinps 0 sin(0.6 0.2675 70.75meg 0 0 17)
VINNS vinns 0 sin(0.6 -0.2675 70.75meg 0 0 17)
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
tran 0.2n 4.33u 0 0.1n
wrdata codes.txt valid code7 code6 code5 code4 code3 code2 code1 code0 clks vinps vinns pd
* CPU time of the analyses, for the simulation budget
rusage time
.endc
.end
