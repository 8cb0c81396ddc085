* Sampling core fixture for the skew and hv stress benches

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

* device under test, the gain groups' plates left to the switches
XCORE vinp vinn clks trk pd topp topn bp6 bp5 gbp bp3 gbp2 bp1 bp0 bn6 bn5 gbn bn3 gbn2 bn1 bn0 smp vdd vddh 0
+ sampling_core

* top-plate wires beyond the core and the comparator inputs
XWTOPP topp 0 wire_top
XWTOPN topn 0 wire_top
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
RBP1 bottom bp1 200
RBP0 bottom bp0 200
RBN6 bottom bn6 200
RBN5 bottom bn5 200
RBN3 bottom bn3 200
RBN1 bottom bn1 200
RBN0 bottom bn0 200
