Sampling core turn-off skew
.include benches/sampling_core.inc

.tran 10p 80n

* gate crossings at both sampling edges
.meas tran ckn_half_1 when v(xcore.ckn)={vddh/2} fall=1
.meas tran ckn_half_2 when v(xcore.ckn)={vddh/2} fall=2
.meas tran ckp_half_1 when v(xcore.ckp)={vddh/2} rise=1
.meas tran ckp_half_2 when v(xcore.ckp)={vddh/2} rise=2
.meas tran skew_1 param='(ckp_half_1-ckn_half_1)*1e12'
.meas tran skew_2 param='(ckp_half_2-ckn_half_2)*1e12'

* worst skew
.meas tran skew_ps param='max(abs(skew_1),abs(skew_2))'
.meas tran skew_signed_ps param='abs(skew_1)>=abs(skew_2) ? skew_1 : skew_2'

* gate edge times, 10 to 90 %
.meas tran ckn_fall_1 trig v(xcore.ckn) val={0.9*vddh} fall=1 targ v(xcore.ckn) val={0.1*vddh} fall=1
.meas tran ckn_fall_2 trig v(xcore.ckn) val={0.9*vddh} fall=2 targ v(xcore.ckn) val={0.1*vddh} fall=2
.meas tran ckp_rise_1 trig v(xcore.ckp) val={0.1*vddh} rise=1 targ v(xcore.ckp) val={0.9*vddh} rise=1
.meas tran ckp_rise_2 trig v(xcore.ckp) val={0.1*vddh} rise=2 targ v(xcore.ckp) val={0.9*vddh} rise=2
.meas tran ckn_fall_ps param='max(ckn_fall_1,ckn_fall_2)*1e12'
.meas tran ckp_rise_ps param='max(ckp_rise_1,ckp_rise_2)*1e12'

* SMP against CKN
.meas tran smp_fall_1 when v(smp)={vdd/2} fall=1
.meas tran smp_fall_2 when v(smp)={vdd/2} fall=2
.meas tran smp_rise_1 when v(smp)={vdd/2} rise=1
.meas tran ckn_rise_1 when v(xcore.ckn)={vddh/2} rise=1
.meas tran smp_fall_after_ckn_ps param='min(smp_fall_1-ckn_half_1,smp_fall_2-ckn_half_2)*1e12'
.meas tran smp_rise_before_ckn_ps param='(ckn_rise_1-smp_rise_1)*1e12'

.control
set num_threads=1
save v(xcore.ckn) v(xcore.ckp) v(smp)
run
* CPU time of the analyses, for the simulation budget
rusage time
quit
.endc

.end
