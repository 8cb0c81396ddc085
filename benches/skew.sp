clkgen and sampsw turn-off skew

.include spice/wire_loads.spice

* supplies
VDDS vdd_source 0 {vdd}
RVDD vdd_source vdd 0.5
VDDHS vddh_source 0 {vddh}
RVDDH vddh_source vddh 0.5

* controls
* Start inside a tracking phase so that the operating point sees the top
* plates tied to the input rather than floating.
VCLKS clks_source 0 PULSE({vdd} 0 10n 100p 100p 31.25n 62.5n)
RCLKS clks_source clks 50
VTRK trk_source 0 PULSE({vdd} 0 15n 80p 80p 45n 62.5n)
RTRK trk_source trk 50
VPD pd_source 0 0
RPD pd_source pd 1k

* input tone at -1 dBFS
VINPS vinp_source 0 SIN(0.6 0.2675 70.75meg)
RINP vinp_source vinp 50
VINNS vinn_source 0 SIN(0.6 -0.2675 70.75meg)
RINN vinn_source vinn 50

* device under test
XCLK clks trk pd ckn ckp smp vdd vddh 0 clkgen
XSW vinp vinn topp topn gbp gbn ckn ckp vddh 0 sampsw
XDAC topp topn bp6 bp5 gbp bp3 bp2 bp1 bp0 bn6 bn5 gbn bn3 bn2 bn1 bn0 0 cdac_array

* wire loads
XWCKN ckn 0 wire_gate
XWCKP ckp 0 wire_gate
XWTOPP topp 0 wire_top
XWTOPN topn 0 wire_top

* comparator inputs
CCMPP topp 0 10f
CCMPN topn 0 10f

* SMP input gate of the switch row
XSMPLOAD_P smp_load smp vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XSMPLOAD_N smp_load smp 0 0 sg13_lv_nmos w=0.3u l=0.13u

* idle bottom plates
VBOTTOM bottom 0 0.3
RBP6 bottom bp6 200
RBP5 bottom bp5 200
RBP3 bottom bp3 200
RBP2 bottom bp2 200
RBP1 bottom bp1 200
RBP0 bottom bp0 200
RBN6 bottom bn6 200
RBN5 bottom bn5 200
RBN3 bottom bn3 200
RBN2 bottom bn2 200
RBN1 bottom bn1 200
RBN0 bottom bn0 200

.tran 10p 75n

* gate crossings at both sampling edges
.meas tran ckn_half_1 when v(ckn)={vddh/2} fall=1
.meas tran ckn_half_2 when v(ckn)={vddh/2} fall=2
.meas tran ckp_half_1 when v(ckp)={vddh/2} rise=1
.meas tran ckp_half_2 when v(ckp)={vddh/2} rise=2
.meas tran skew_1 param='(ckp_half_1-ckn_half_1)*1e12'
.meas tran skew_2 param='(ckp_half_2-ckn_half_2)*1e12'

* worst skew
.meas tran skew_ps param='max(abs(skew_1),abs(skew_2))'
.meas tran skew_signed_ps param='abs(skew_1)>=abs(skew_2) ? skew_1 : skew_2'

* gate edge times, 10 to 90 %
.meas tran ckn_fall_1 trig v(ckn) val={0.9*vddh} fall=1 targ v(ckn) val={0.1*vddh} fall=1
.meas tran ckn_fall_2 trig v(ckn) val={0.9*vddh} fall=2 targ v(ckn) val={0.1*vddh} fall=2
.meas tran ckp_rise_1 trig v(ckp) val={0.1*vddh} rise=1 targ v(ckp) val={0.9*vddh} rise=1
.meas tran ckp_rise_2 trig v(ckp) val={0.1*vddh} rise=2 targ v(ckp) val={0.9*vddh} rise=2
.meas tran ckn_fall_ps param='max(ckn_fall_1,ckn_fall_2)*1e12'
.meas tran ckp_rise_ps param='max(ckp_rise_1,ckp_rise_2)*1e12'

* SMP against CKN
.meas tran smp_fall_1 when v(smp)={vdd/2} fall=1
.meas tran smp_fall_2 when v(smp)={vdd/2} fall=2
.meas tran smp_rise_1 when v(smp)={vdd/2} rise=1
.meas tran ckn_rise_1 when v(ckn)={vddh/2} rise=1
.meas tran smp_fall_after_ckn_ps param='min(smp_fall_1-ckn_half_1,smp_fall_2-ckn_half_2)*1e12'
.meas tran smp_rise_before_ckn_ps param='(ckn_rise_1-smp_rise_1)*1e12'

.control
set num_threads=1
save v(ckn) v(ckp) v(smp) v(vdd) v(vddh) v(topp) v(topn) v(vinp) v(vinn) v(gbp) v(gbn) v(xclk.level_track) v(xclk.level_hold) v(xclk.common) v(xclk.n_first) v(xclk.n_second) v(xclk.p_first)
run

* hv device stress from node voltages
let vgs_max = vecmax(abs(v(ckn) - v(vdd)))
let vds_max = 0
foreach node ckn ckp xclk.level_track xclk.level_hold xclk.common xclk.n_first xclk.n_second xclk.p_first
  let rail_stress = vecmax(v($node))
  if vecmax(v(vddh) - v($node)) > rail_stress
    let rail_stress = vecmax(v(vddh) - v($node))
  end
  if rail_stress > vgs_max
    let vgs_max = rail_stress
  end
  if rail_stress > vds_max
    let vds_max = rail_stress
  end
end
foreach pair ckn,topp ckn,topn ckn,vinp ckn,vinn ckn,gbp ckn,gbn ckp,topp ckp,topn ckp,vinp ckp,vinn
  if vecmax(abs(v($pair))) > vgs_max
    let vgs_max = vecmax(abs(v($pair)))
  end
end
foreach pair vinp,topp vinn,topn vinp,gbp vinn,gbn
  if vecmax(abs(v($pair))) > vds_max
    let vds_max = vecmax(abs(v($pair)))
  end
end
echo "hv_vgs_max_v = $&vgs_max"
echo "hv_vds_max_v = $&vds_max"
quit
.endc

.end
