sampsw NMOS and PMOS conductance

* The switches are drawn inside the sampling core, so this bench reads their
* schematic on its own.
.include spice/sampsw.spice

* supply
VDDHS vddh_source 0 {vddh}
RVDDH vddh_source vddh 0.5

* gate levels
VGATEHIGH gate_high_source 0 {vddh}
RGATEHIGH gate_high_source gate_high 50
VGATELOW gate_low_source 0 0
RGATELOW gate_low_source gate_low 50

* NMOS alone: CKN high, CKP high holds the PMOS off
VN3 n3_in_source 0 0.3
RN3IN n3_in_source n3_in 50
VN3T n3_top_source 0 0.29
RN3T n3_top n3_top_source 50
XN3 n3_in n3_in n3_top n3_top n3_in n3_in n3_in n3_in gate_high gate_high vddh 0 sampsw

VN6 n6_in_source 0 0.6
RN6IN n6_in_source n6_in 50
VN6T n6_top_source 0 0.59
RN6T n6_top n6_top_source 50
XN6 n6_in n6_in n6_top n6_top n6_in n6_in n6_in n6_in gate_high gate_high vddh 0 sampsw

VN9 n9_in_source 0 0.9
RN9IN n9_in_source n9_in 50
VN9T n9_top_source 0 0.89
RN9T n9_top n9_top_source 50
XN9 n9_in n9_in n9_top n9_top n9_in n9_in n9_in n9_in gate_high gate_high vddh 0 sampsw

* PMOS alone: CKP low, CKN low holds the NMOS off
VP3 p3_in_source 0 0.3
RP3IN p3_in_source p3_in 50
VP3T p3_top_source 0 0.29
RP3T p3_top p3_top_source 50
XP3 p3_in p3_in p3_top p3_top p3_in p3_in p3_in p3_in gate_low gate_low vddh 0 sampsw

VP6 p6_in_source 0 0.6
RP6IN p6_in_source p6_in 50
VP6T p6_top_source 0 0.59
RP6T p6_top p6_top_source 50
XP6 p6_in p6_in p6_top p6_top p6_in p6_in p6_in p6_in gate_low gate_low vddh 0 sampsw

VP9 p9_in_source 0 0.9
RP9IN p9_in_source p9_in 50
VP9T p9_top_source 0 0.89
RP9T p9_top p9_top_source 50
XP9 p9_in p9_in p9_top p9_top p9_in p9_in p9_in p9_in gate_low gate_low vddh 0 sampsw

.control
set num_threads=1
op

* halve the current because both sides of each copy carry it
let ron_n_0v3_ohm = v(n3_in,n3_top) / (0.5 * i(vn3t))
let ron_n_0v6_ohm = v(n6_in,n6_top) / (0.5 * i(vn6t))
let ron_n_0v9_ohm = v(n9_in,n9_top) / (0.5 * i(vn9t))
let gon_p_0v3_us = 1e6 * 0.5 * i(vp3t) / v(p3_in,p3_top)
let gon_p_0v6_us = 1e6 * 0.5 * i(vp6t) / v(p6_in,p6_top)
let gon_p_0v9_us = 1e6 * 0.5 * i(vp9t) / v(p9_in,p9_top)

echo "ron_n_0v3_ohm = $&ron_n_0v3_ohm"
echo "ron_n_0v6_ohm = $&ron_n_0v6_ohm"
echo "ron_n_0v9_ohm = $&ron_n_0v9_ohm"
echo "gon_p_0v3_us = $&gon_p_0v3_us"
echo "gon_p_0v6_us = $&gon_p_0v6_us"
echo "gon_p_0v9_us = $&gon_p_0v9_us"
* CPU time of the analyses, for the simulation budget
rusage time
quit
.endc

.end
