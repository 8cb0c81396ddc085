cmbuf operating point, headroom and power-down currents

.include spice/wire_loads.spice

* supply VDD, sensed at the pin
VDD vddsource 0 {vdd}
VSENSE vddsource vddfeed 0
RVDD vddfeed vdd 0.5
VSS vss 0 0

* feed VREF, sensed at the pin
VREF refsource 0 0.6
RREF refsource refpin 10
CREF refpin 0 100n
VREFSENSE refpin vref 0

* feed 10 uA into IBIAS
IBIAS vddsource ibias 10u
RBIAS vddsource ibias 1meg

* assert PD after the operating point
VPD pdsource 0 PWL(0 0 100n 0 100.08n {vdd})
RPD pdsource pd 1k

XDUT vref ibias pd vcm vdd vss cmbuf

* load with DAC bottom plates and reference line
XCDAC vcm vss cap_cmim w=18u l=18u
XW1 vcm 0 wire_reference

.control
set num_threads=1

* measure headroom and offset in operation
op
let vds1 = @n.xdut.xm1.nsg13_lv_pmos[vds] - @n.xdut.xm1.nsg13_lv_pmos[vdss]
let vds2 = @n.xdut.xm2.nsg13_lv_pmos[vds] - @n.xdut.xm2.nsg13_lv_pmos[vdss]
let vdst = @n.xdut.xmt.nsg13_lv_pmos[vds] - @n.xdut.xmt.nsg13_lv_pmos[vdss]
let margin = vds1
if vds2 < margin
  let margin = vds2
end
if vdst < margin
  let margin = vdst
end
let headroom_mv = margin * 1e3
let vcm_err_mv = (v(vcm) - v(vref) / 2) * 1e3
let ivdd_ua = i(vsense) * 1e6
echo "headroom_mv = $&headroom_mv"
echo "vcm_err_mv = $&vcm_err_mv"
echo "ivdd_ua = $&ivdd_ua"

* measure leakage in power-down
save vcm vsense#branch vrefsense#branch
tran 1n 1.2u
meas tran ipd avg vsense#branch from=0.7u to=1.2u
meas tran iref avg vrefsense#branch from=0.7u to=1.2u
meas tran vcmpd find v(vcm) at=1.2u
let ipd_na = ipd * 1e9
let ivref_pd_na = iref * 1e9
echo "ipd_na = $&ipd_na"
let vcm_pd_mv = vcmpd * 1e3
echo "ivref_pd_na = $&ivref_pd_na"
echo "vcm_pd_mv = $&vcm_pd_mv"
* CPU time of the analyses, for the simulation budget
rusage time
.endc

.end
