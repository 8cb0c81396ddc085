Whole converter power while converting
.include benches/converter.inc
* Truncation tolerance of 14. It took 18% of the Newton iterations off 7 on a slice
* of dc_levels, and moved the power here by 0.00003 mW (design notes, simulation
* budget).
.option xtrtol=14

* -1 dBFS tone
VINPS vinps 0 sin(0.6 0.2675 70.75meg 0 0 17)
VINNS vinns 0 sin(0.6 -0.2675 70.75meg 0 0 17)
RINP vinps vinp 50
RINN vinns vinn 50
VPDS pds 0 0
RPD pds pd 1k

.control
set num_threads=1
save i(vdds) i(vddhs) vdds vddhs
* Limit the step to 0.1 ns, because near-balanced last comparisons stopped ngspice
* with 'timestep too small' (design notes, sequencer)
tran 0.2n 395n 0 0.1n

* average over four whole frames after the first two
let pvdd_t = -i(vdds) * v(vdds)
let pvddh_t = -i(vddhs) * v(vddhs)
meas tran pvdd avg pvdd_t from=140.675n to=390.675n
meas tran pvddh avg pvddh_t from=140.675n to=390.675n
let analog_mw = (pvdd + pvddh) * 1e3
let vdd_mw = pvdd * 1e3
let vddh_mw = pvddh * 1e3
echo "analog_mw = $&analog_mw"
echo "vdd_mw = $&vdd_mw"
echo "vddh_mw = $&vddh_mw"
* CPU time of the analyses, for the simulation budget
rusage time
.endc
.end
