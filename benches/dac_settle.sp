DAC settling of the 32-unit step

* The array is drawn inside the sampling core, so this bench reads its
* schematic on its own.
.include spice/cdac_array.spice
.include spice/wire_loads.spice

* supplies and references
VDD vdd 0 {vdd}
VREFS vrefs 0 0.6
RREF vrefs vref 10
CREF vref 0 100n
VCMS vcm 0 0.3
RVCM vcm vcmi 100

* held top plates at 0.6 V, 10 fF each for the comparator's gates
RTP topp vhold 1g
RTN topn vhold 1g
VHOLD vhold 0 0.6
CCP topp 0 10f
CCN topn 0 10f
XWTP topp 0 wire_top
XWTN topn 0 wire_top

* sequencer lines, 80 ps edges: group 32 enabled from 1 ns, reset released at 0.5 ns
VRST rst 0 pwl(0 {vdd} 0.5n {vdd} 0.58n 0)
VEN6 en6 0 pwl(0 0 1n 0 1.08n {vdd})
VSMP smp 0 0
* raw decision as the comparator gives it, 1.5 ns after the clock edge at 2 ns
VDEC decrp 0 pwl(0 0 3.5n 0 3.58n {vdd} 4.5n {vdd} 4.58n 0)
VDECN decrn 0 0

XDAC bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn6 bn5 bn4 bn3 bn2 bn1 bn0
+ decrp decrn en6 0 0 0 0 0 0 rst smp vref vcmi state6 state5 state4 state3 state2 state1 state0 vdd 0 cdac_switch
XARR topp topn bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn6 bn5 bn4 bn3 bn2 bn1 bn0 0 cdac_array
XW6 bp6 0 wire_bottom
XW5 bn6 0 wire_bottom

.control
set num_threads=1
tran 10p 30n
let vhalf = v(vdd)[0] / 2
let vdiff = v(topp) - v(topn)
meas tran vstart find vdiff at=3.4n
meas tran vedge find vdiff at=6.9n
meas tran vfinal find vdiff at=29n
meas tran tswitch trig v(decrp) val=$&vhalf rise=1 targ v(bp6) val=0.15 fall=1
let residue_lsb = abs(vedge - vfinal) / 4.6875e-3
let step_mv = (vfinal - vstart) * 1e3
let switch_ns = tswitch * 1e9
echo "residue_lsb = $&residue_lsb"
echo "step_mv = $&step_mv"
echo "switch_ns = $&switch_ns"
.endc
.end
