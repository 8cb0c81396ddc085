CDAC and top-plate parasitic capacitance
.include spice/wire_loads.spice

* supplies, the switches holding and the comparator idle
VDD vdd 0 {vdd}
VDDH vddh 0 {vddh}
VCLKS clks 0 0
VTRK trk 0 0
VPD pd 0 0
VCLKB clkb 0 0
VCMPEN cmpen 0 0
VIN vin 0 0.6
VBOTTOM bottom 0 0.3

* array alone: Ct of one side, and Cx of the gain group with the others shorted out
IACT 0 tt dc 0 ac 1
RDCT tt vin 1g
XARRT tt vin bottom bottom bottom bottom bottom bottom bottom bottom bottom bottom bottom bottom bottom bottom 0 cdac_array
IACX 0 tx dc 0 ac 1
RDCX tx vin 1g
XARRX tx tx tx tx bottom tx tx tx tx tx tx tx tx tx tx tx 0 cdac_array

* parasitic of one top plate: switch, gain-group switch, comparator input and wire
IACP 0 tp dc 0 ac 1
RDCP tp vin 1g
RDCN tn vin 1g
XCLK clks trk pd ckn ckp smp vdd vddh 0 clkgen
XSW vin vin tp tn bottom bottom ckn ckp vddh 0 sampsw
XCMP tp tn clkb cmpen pd decp decn decrp decrn vdd 0 comparator
XWTP tp 0 wire_top
XWTN tn 0 wire_top

.control
set num_threads=1
ac lin 1 1meg 1meg
let omega = 2 * pi * 1e6
let ct = real(1 / (omega * mag(v(tt))))
let cx = real(1 / (omega * mag(v(tx))))
let cp = real(1 / (omega * mag(v(tp))))
let side_ff = ct * 1e15
let cx_ff = cx * 1e15
let cp_ff = cp * 1e15
let atten = ct / (ct + cp)
let reach_v = 0.6 * 127 / 128 * ct / (ct + cp - cx)
echo "side_ff = $&side_ff"
echo "cx_ff = $&cx_ff"
echo "cp_ff = $&cp_ff"
echo "atten = $&atten"
echo "reach_v = $&reach_v"
.endc
.end
