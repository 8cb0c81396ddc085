* Sampling clock generator

.subckt clkgen CLKS TRK PD CKN CKP SMP VDD VDDH VSS

* gate the clock with PD
XPDI_P pd_bar PD VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ minimum inverter, drives one gate
XPDI_N pd_bar PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ minimum inverter
XREQ_PA request_bar CLKS VDD VDD sg13_lv_pmos w=1.5u l=0.13u $ parallel pull-up, fast sampling edge
XREQ_PB request_bar TRK VDD VDD sg13_lv_pmos w=1.5u l=0.13u $ parallel pull-up, fast sampling edge
XREQ_PC request_bar pd_bar VDD VDD sg13_lv_pmos w=1.5u l=0.13u $ parallel pull-up, fast sampling edge
XREQ_NA request_bar CLKS req_mid1 VSS sg13_lv_nmos w=0.6u l=0.13u $ slow fall eases the shifter undershoot
XREQ_NB req_mid1 TRK req_mid2 VSS sg13_lv_nmos w=0.6u l=0.13u $ slow fall eases the shifter undershoot
XREQ_NC req_mid2 pd_bar VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ slow fall eases the shifter undershoot
XREQI_P request request_bar VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ tracking edge, slow rise keeps level_hold under VDDH
XREQI_N request request_bar VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ slow fall eases the shifter undershoot

* shift to VDDH
* The pull-downs see only VDD at their gates, so they keep the short 0.45 um
* channel for drive at 1.08 V. The latch PMOS are long and narrow so that
* the pull-downs win at the slow corner.
XLSN_T level_track request_bar VSS VSS sg13_hv_nmos w=4u l=0.45u $ sampling edge, pulls down against the latch
XLSN_H level_hold request VSS VSS sg13_hv_nmos w=1.5u l=0.45u $ tracking edge, narrow to couple less into level_hold
XLSP_T level_track level_hold VDDH VDDH sg13_hv_pmos w=0.3u l=1u $ weak latch, a quarter of the pull-down
XLSP_H level_hold level_track VDDH VDDH sg13_hv_pmos w=0.3u l=1u $ weak latch, a quarter of the pull-down

* hold the low latch node at VSS
* Each input edge couples through its pull-down's gate-drain capacitance into
* the low node just as that pull-down lets go. Without these the node dropped
* 0.4 to 0.5 V below VSS. Each keeper's gate is the opposite node, which is
* still high at that moment, so it only lets go once the latch flips.
XLK_T level_track level_hold VSS VSS sg13_hv_nmos w=6u l=0.6u $ gate at VDDH, so L of 0.6 um
XLK_H level_hold level_track VSS VSS sg13_hv_nmos w=6u l=0.6u $ gate at VDDH, so L of 0.6 um

* buffer the shifter output
XBUF_P common level_track VDDH VDDH sg13_hv_pmos w=8u l=0.5u $ drives both chain inputs
XBUF_N common level_track VSS VSS sg13_hv_nmos w=4u l=0.6u $ drives both chain inputs

* CKN chain, three stages
XN1_P n_first common VDDH VDDH sg13_hv_pmos w=4u l=0.5u $ tracking edge, not timed
XN1_N n_first common VSS VSS sg13_hv_nmos w=6u l=0.6u $ drives the n_second stage
XN2_P n_second n_first VDDH VDDH sg13_hv_pmos w=36u l=0.5u $ drives the CKN pull-down and the XXA pair
XN2_N n_second n_first VSS VSS sg13_hv_nmos w=4u l=0.6u $ tracking edge, not timed
XN3_P CKN n_second VDDH VDDH sg13_hv_pmos w=20u l=0.5u $ tracking edge, not timed
XN3_N CKN n_second VSS VSS sg13_hv_nmos w=30u l=0.6u $ CKN fall under 100 ps at sf_hot

* CKP chain, two stages
XP1_P p_first common VDDH VDDH sg13_hv_pmos w=4u l=0.5u $ tracking edge, not timed
XP1_N p_first common VSS VSS sg13_hv_nmos w=4.25u l=0.6u $ trimmed for skew against the CKN chain on the extracted core
XP2_P CKP p_first VDDH VDDH sg13_hv_pmos w=72u l=0.5u $ CKP rise under 100 ps at sf_hot with 40 um of switch gate
XP2_N CKP p_first VSS VSS sg13_hv_nmos w=6u l=0.6u $ hold edge, not timed

* tie the chains together
XXA_P p_first n_second VDDH VDDH sg13_hv_pmos w=4u l=0.5u $ tracking edge, small
XXA_N p_first n_second VSS VSS sg13_hv_nmos w=20u l=0.6u $ pulls p_first down once n_second rises
XXB_P n_second p_first VDDH VDDH sg13_hv_pmos w=1u l=0.5u $ small, so it aligns without stalling
XXB_N n_second p_first VSS VSS sg13_hv_nmos w=0.5u l=0.6u $ small, so it aligns without stalling
XXC_P CKP CKN VDDH VDDH sg13_hv_pmos w=1u l=0.5u $ minimum, a larger pair slows the leading edge
XXC_N CKP CKN VSS VSS sg13_hv_nmos w=0.5u l=0.6u $ minimum, a larger pair slows the leading edge
XXD_P CKN CKP VDDH VDDH sg13_hv_pmos w=1u l=0.5u $ minimum, a larger pair slows the leading edge
XXD_N CKN CKP VSS VSS sg13_hv_nmos w=0.5u l=0.6u $ minimum, a larger pair slows the leading edge

* sense CKN at VDD level
* The PMOS gate sees CKN up to VDDH while its source sits at VDD, which only
* turns it harder off.
XSEN_P ckn_sense_bar CKN VDD VDD sg13_hv_pmos w=16u l=0.5u $ CKN gate, so L of 0.5 um; wide, since it pulls up with only VDD of drive and its drawn node is long
XSEN_N ckn_sense_bar CKN VSS VSS sg13_hv_nmos w=0.5u l=0.6u $ CKN gate, so L of 0.6 um

* form SMP from the request and the CKN sense
XSMP_PA smp_early request_bar VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ minimum NAND
XSMP_PB smp_early ckn_sense_bar VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ minimum NAND
XSMP_NA smp_early request_bar smp_mid VSS sg13_lv_nmos w=1.2u l=0.13u $ fast SMP fall after CKN
XSMP_NB smp_mid ckn_sense_bar VSS VSS sg13_lv_nmos w=1.2u l=0.13u $ fast SMP fall after CKN
XSMPB_P smp_bar smp_early VDD VDD sg13_lv_pmos w=1.2u l=0.13u $ fast SMP fall after CKN
XSMPB_N smp_bar smp_early VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ minimum inverter
XSMPI_P SMP smp_bar VDD VDD sg13_lv_pmos w=2u l=0.13u $ drives the SMP line along the switch row
XSMPI_N SMP smp_bar VSS VSS sg13_lv_nmos w=2u l=0.13u $ drives the SMP line down the core and along the switch row

.ends clkgen
