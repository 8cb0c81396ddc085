* StrongARM comparator

.subckt comparator TOPP TOPN CLKB CMPEN PD DECP DECN DECRP DECRN VDD VSS

* invert PD
XMPDP PDB PD VDD VDD sg13_lv_pmos w=0.5u l=0.13u  $ minimum, static input
XMPDN PDB PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ minimum, static input

* gate CLKB, nearest the output
XMGP1 CKB CLKB VDD VDD sg13_lv_pmos w=1u l=0.13u  $ matches the stacked pull-down
XMGP2 CKB CMPEN VDD VDD sg13_lv_pmos w=1u l=0.13u  $ matches the stacked pull-down
XMGP3 CKB PDB VDD VDD sg13_lv_pmos w=1u l=0.13u  $ matches the stacked pull-down
XMGN1 CKB CLKB GS1 VSS sg13_lv_nmos w=2u l=0.13u  $ triple stack, sized for a fast CK rise
XMGN2 GS1 CMPEN GS2 VSS sg13_lv_nmos w=2u l=0.13u  $ triple stack, sized for a fast CK rise
XMGN3 GS2 PDB VSS VSS sg13_lv_nmos w=2u l=0.13u  $ triple stack, sized for a fast CK rise

* drive the internal clock
XMCP CK CKB VDD VDD sg13_lv_pmos w=4u l=0.13u  $ drives the tail and four reset gates, about 10 fF
XMCN CK CKB VSS VSS sg13_lv_nmos w=2u l=0.13u  $ drives the tail and four reset gates, about 10 fF

* switch the tail
XMT TAIL CK VSS VSS sg13_lv_nmos w=4u l=0.13u  $ keeps the tail node low at ss_cold

* sense the top plates
XM1 DP TOPP TAIL VSS sg13_lv_nmos w=8u l=0.3u ng=4  $ 2.4 um2 for offset, against top-plate load
XM2 DN TOPN TAIL VSS sg13_lv_nmos w=8u l=0.3u ng=4  $ 2.4 um2 for offset, against top-plate load

* regenerate
XM3 LP LN DP VSS sg13_lv_nmos w=2u l=0.13u  $ regeneration speed at ss_cold
XM4 LN LP DN VSS sg13_lv_nmos w=2u l=0.13u  $ regeneration speed at ss_cold
XM5 LP LN VDD VDD sg13_lv_pmos w=2u l=0.13u  $ regeneration speed, small output load
XM6 LN LP VDD VDD sg13_lv_pmos w=2u l=0.13u  $ regeneration speed, small output load

* precharge outputs and pair drains
XMR1 LP CK VDD VDD sg13_lv_pmos w=0.5u l=0.13u  $ precharge within the low phase, light CK load
XMR2 LN CK VDD VDD sg13_lv_pmos w=0.5u l=0.13u  $ precharge within the low phase, light CK load
XMR3 DP CK VDD VDD sg13_lv_pmos w=0.5u l=0.13u  $ clears memory of the last decision
XMR4 DN CK VDD VDD sg13_lv_pmos w=0.5u l=0.13u  $ clears memory of the last decision

* buffer the raw decision
XMBPP DECRP LP VDD VDD sg13_lv_pmos w=2u l=0.13u  $ 25 fF and the group latch gates, small load on LP
XMBPN DECRP LP VSS VSS sg13_lv_nmos w=1.5u l=0.13u  $ trip point near mid-supply, loser's dip stays below it
XMBNP DECRN LN VDD VDD sg13_lv_pmos w=2u l=0.13u  $ 25 fF and the group latch gates, small load on LN
XMBNN DECRN LN VSS VSS sg13_lv_nmos w=1.5u l=0.13u  $ trip point near mid-supply, loser's dip stays below it

* Set the decision latch from the buffered outputs, because a latch on LP and LN
* loads them unequally by its state and gave 3 mV of hysteresis.
XMSP1 DECP DECRN SP VDD sg13_lv_pmos w=2u l=0.13u  $ series pull-up, 10 fF load
XMSP2 SP DECN VDD VDD sg13_lv_pmos w=2u l=0.13u  $ series pull-up, 10 fF load
XMSN1 DECP DECRN VSS VSS sg13_lv_nmos w=0.5u l=0.13u  $ light load on DECRN
XMSN2 DECP DECN VSS VSS sg13_lv_nmos w=0.5u l=0.13u  $ holds DECP low
XMSP3 DECN DECRP SN VDD sg13_lv_pmos w=2u l=0.13u  $ series pull-up, 10 fF load
XMSP4 SN DECP VDD VDD sg13_lv_pmos w=2u l=0.13u  $ series pull-up, 10 fF load
XMSN3 DECN DECRP VSS VSS sg13_lv_nmos w=0.5u l=0.13u  $ light load on DECRP
XMSN4 DECN DECP VSS VSS sg13_lv_nmos w=0.5u l=0.13u  $ holds DECN low

.ends comparator
