cmbuf follower loop gain

.include spice/wire_loads.spice

* supply VDD
VDD vddsource 0 {vdd}
RVDD vddsource vdd 0.5
VSS vss 0 0

* feed VREF
VREF refsource 0 0.6
RREF refsource vref 10
CREF vref 0 100n

* feed 10 uA into IBIAS
IBIAS vddsource ibias 10u
RBIAS vddsource ibias 1meg

* keep PD low
VPD pdsource 0 0
RPD pdsource pd 1k

XDUT vref ibias pd vcm vdd vss cmbuf

* load with DAC bottom plates and reference line
XCDAC vcm vss cap_cmim w=18u l=18u
XW1 vcm 0 wire_reference

* break the loop at the feedback resistor
LBREAK vcm xdut.fb 1e9
CBREAK xdut.fb inject 1
VINJECT inject 0 0 ac 1

.control
set num_threads=1

* Open the feedback resistor, so the choke closes the loop at DC alone and
* the injection drives the gate of the inverting input.
alter @n.xdut.xrfb.nr1[m] = 1e-9
ac dec 40 10 10g

let loop = -v(vcm) / v(xdut.fb)
let loopdb = db(loop)
let loopdeg = 180 / pi * cph(loop)
meas ac fugf when loopdb=0 fall=1
meas ac phugf find loopdeg when loopdb=0 fall=1
let pm_deg = 180 + phugf
let ugf_mhz = fugf / 1e6
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
* CPU time of the analyses, for the simulation budget
rusage time
.endc

.end
