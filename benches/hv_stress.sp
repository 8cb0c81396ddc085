hv device stress in the sampling core
.include benches/sampling_core.inc

.control
set num_threads=1
save v(xcore.ckn) v(xcore.ckp) v(vdd) v(vddh) v(vddh_source) v(topp) v(topn) v(vinp) v(vinn) v(gbp) v(gbn) v(gbp2) v(gbn2)
+ v(xcore.xclk.level_track) v(xcore.xclk.level_hold) v(xcore.xclk.common) v(xcore.xclk.n_first)
+ v(xcore.xclk.n_second) v(xcore.xclk.p_first)
tran 10p 80n
let ckn = v(xcore.ckn)
let ckp = v(xcore.ckp)

* hv device stress from node voltages
let vgs_max = vecmax(abs(ckn - v(vdd)))
let vds_max = 0
foreach node xcore.ckn xcore.ckp xcore.xclk.level_track xcore.xclk.level_hold xcore.xclk.common
+ xcore.xclk.n_first xcore.xclk.n_second xcore.xclk.p_first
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
foreach pair xcore.ckn,topp xcore.ckn,topn xcore.ckn,vinp xcore.ckn,vinn xcore.ckn,gbp xcore.ckn,gbn
+ xcore.ckn,gbp2 xcore.ckn,gbn2 xcore.ckp,topp xcore.ckp,topn xcore.ckp,vinp xcore.ckp,vinn
  if vecmax(abs(v($pair))) > vgs_max
    let vgs_max = vecmax(abs(v($pair)))
  end
end
foreach pair vinp,topp vinn,topn vinp,gbp vinn,gbn vinp,gbp2 vinn,gbn2
  if vecmax(abs(v($pair))) > vds_max
    let vds_max = vecmax(abs(v($pair)))
  end
end
echo "hv_vgs_max_v = $&vgs_max"
echo "hv_vds_max_v = $&vds_max"

* excess over VDDH
let hv_excess = vgs_max
if vds_max > hv_excess
  let hv_excess = vds_max
end
let hv_excess_mv = (hv_excess - vecmax(v(vddh_source))) * 1000
echo "hv_excess_mv = $&hv_excess_mv"
* CPU time of the analyses, for the simulation budget
rusage time
quit
.endc

.end
