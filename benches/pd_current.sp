Whole converter in power-down
.include benches/converter.inc
* Truncation tolerance of 14. It took 18% of the Newton iterations off 7 on a slice
* of dc_levels, and moved the currents here by at most 0.006 uA (design notes,
* simulation budget).
.option xtrtol=14

* mid-scale input, both clocks running
VINPS vinps 0 0.6
VINNS vinns 0 0.6
RINP vinps vinp 50
RINN vinns vinn 50
VPDS pds 0 {vdd}
RPD pds pd 1k

.control
set num_threads=1
save i(vdds) i(vddhs) i(vrefs)
tran 0.2n 260n

* average over two frames after the first two
meas tran ivdd avg i(vdds) from=130n to=255n
meas tran ivddh avg i(vddhs) from=130n to=255n
meas tran ivref avg i(vrefs) from=130n to=255n
let ivdd_ua = -ivdd * 1e6
let ivddh_ua = -ivddh * 1e6
let ipd_ua = ivdd_ua + ivddh_ua
let ivref_pd_ua = -ivref * 1e6
echo "ipd_ua = $&ipd_ua"
echo "ivdd_pd_ua = $&ivdd_ua"
echo "ivddh_pd_ua = $&ivddh_ua"
echo "ivref_pd_ua = $&ivref_pd_ua"
* CPU time of the analyses, for the simulation budget
rusage time
.endc
.end
