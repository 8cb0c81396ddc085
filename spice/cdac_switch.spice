* CDAC bottom-plate switches

* Group decision latch
* Set pulls QB low through EN and the raw decision, reset pulls QB high
* through RSTB. Only the QB keeper is weak, so Q is driven at full strength.
.subckt cdac_latch EN DEC RSTB Q VDD VSS wpo=1u wno=0.5u
* set stack, wins over the keeper
XMS1 QB EN S VSS sg13_lv_nmos w=0.6u l=0.13u
XMS2 S DEC VSS VSS sg13_lv_nmos w=0.6u l=0.13u
* reset, wins over the keeper
XMR QB RSTB VDD VDD sg13_lv_pmos w=0.6u l=0.13u
* weak keeper
XMKP QB Q VDD VDD sg13_lv_pmos w=0.15u l=0.5u
XMKN QB Q VSS VSS sg13_lv_nmos w=0.15u l=0.5u
* output driver, sized per group for its switch gates
XMOP Q QB VDD VDD sg13_lv_pmos w={wpo} l=0.13u
XMON Q QB VSS VSS sg13_lv_nmos w={wno} l=0.13u
.ends cdac_latch

* Group decision arbiter
* RP and RN are the comparator's requests, latched while EN is high. DONE
* remembers that the group was enabled, so once EN falls with neither request
* set, the N request is forced and the group moves in its 0 direction. A mutual
* exclusion element grants exactly one side, so a late or unresolved decision
* can go either way but never both, and the granted side is also the state
* that the sequencer records.
.subckt cdac_arbiter EN DECRP DECRN RSTB GP GN VDD VSS wpo=0.6u wno=0.3u
XLP EN DECRP RSTB RP VDD VSS cdac_latch wpo=1.2u wno=0.6u
XLN EN DECRN RSTB RN VDD VSS cdac_latch wpo=1.2u wno=0.6u

* delayed enable, so DONE cannot set while ENB is still high after EN rises
XEIP ENB EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XEIN ENB EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XE2P EN2 ENB VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XE2N EN2 ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XLD EN2 VDD RSTB DONE VDD VSS cdac_latch wpo=0.6u wno=0.3u

* N request, RN or (DONE and ENB), as an AOI21 and an inverter
XQA1 QNB RN Q1 VDD sg13_lv_pmos w=1.2u l=0.13u
XQA2 Q1 DONE VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XQA3 Q1 ENB VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XQA4 QNB RN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XQA5 QNB DONE Q2 VSS sg13_lv_nmos w=0.6u l=0.13u
XQA6 Q2 ENB VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XQIP QN QNB VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XQIN QN QNB VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* cross-coupled NAND pair, A low grants P and B low grants N
XAP1 A RP VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XAP2 A B VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XAN1 A RP A1 VSS sg13_lv_nmos w=1.2u l=0.13u
XAN2 A1 B VSS VSS sg13_lv_nmos w=1.2u l=0.13u
XBP1 B QN VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XBP2 B A VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XBN1 B QN B1 VSS sg13_lv_nmos w=1.2u l=0.13u
XBN2 B1 A VSS VSS sg13_lv_nmos w=1.2u l=0.13u

* metastability filter
* A grant rises only once its NAND output sits a PMOS threshold below the
* other's, so a metastable pair holds both grants low.
XFPP FILTP A B VDD sg13_lv_pmos w=1.2u l=0.13u
XFPN FILTP A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XFNP FILTN B A VDD sg13_lv_pmos w=1.2u l=0.13u
XFNN FILTN B VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* grant drivers, sized per group for its switch gates
XGP1P FILTPB FILTP VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XGP1N FILTPB FILTP VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XGP2P GP FILTPB VDD VDD sg13_lv_pmos w={wpo} l=0.13u
XGP2N GP FILTPB VSS VSS sg13_lv_nmos w={wno} l=0.13u
XGN1P FILTNB FILTN VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XGN1N FILTNB FILTN VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XGN2P GN FILTNB VDD VDD sg13_lv_pmos w={wpo} l=0.13u
XGN2N GN FILTNB VSS VSS sg13_lv_nmos w={wno} l=0.13u
.ends cdac_arbiter

* Group state output
.subckt cdac_state GP STATE VDD VSS
XS1P SB GP VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XS1N SB GP VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XS2P STATE SB VDD VDD sg13_lv_pmos w=1u l=0.13u
XS2N STATE SB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends cdac_state

* Binary group, both sides
* SP granted: P side to VSS, N side to VREF. SN granted: the reverse. Neither:
* both at VCM, unless HOLD is high (the gain group while tracking).
.subckt cdac_group EN DECRP DECRN RSTB HOLD BP BN STATE VREF VCM VDD VSS
+ wss=0.5u wcm=0.5u wref=0.5u wpo=0.6u wno=0.3u wnor=1.2u wnorn=0.3u lcm=0.3u
XARB EN DECRP DECRN RSTB SP SN VDD VSS cdac_arbiter wpo={wpo} wno={wno}
XST SP STATE VDD VSS cdac_state

* inverted decisions for the VREF PMOS gates
XIPP SPB SP VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XIPN SPB SP VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XINP SNB SN VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XINN SNB SN VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* VCM enable, NOR3 of SP, SN and HOLD, sized by the group with its VCM switches
XMC1 C1 SP VDD VDD sg13_lv_pmos w={wnor} l=0.13u
XMC2 C2 SN C1 VDD sg13_lv_pmos w={wnor} l=0.13u
XMC3 CM HOLD C2 VDD sg13_lv_pmos w={wnor} l=0.13u
XMC4 CM SP VSS VSS sg13_lv_nmos w={wnorn} l=0.13u
XMC5 CM SN VSS VSS sg13_lv_nmos w={wnorn} l=0.13u
XMC6 CM HOLD VSS VSS sg13_lv_nmos w={wnorn} l=0.13u

* P side switches
XPSS BP SP VSS VSS sg13_lv_nmos w={wss} l=0.13u
* VREF at mid-rail: L of 0.5 um, because short lv devices lose 2.7 times the conductance at ss_cold
XPRN BP SN VREF VSS sg13_lv_nmos w={wref} l=0.5u
XPRP BP SNB VREF VDD sg13_lv_pmos w={wref} l=0.5u
* VCM at L of 0.13 um where a group must settle by the 2.6 ns read at sf_hot (lcm), 0.3 um elsewhere
XPCM BP CM VCM VSS sg13_lv_nmos w={wcm} l={lcm}

* N side switches
XNSS BN SN VSS VSS sg13_lv_nmos w={wss} l=0.13u
XNRN BN SP VREF VSS sg13_lv_nmos w={wref} l=0.5u
XNRP BN SPB VREF VDD sg13_lv_pmos w={wref} l=0.5u
XNCM BN CM VCM VSS sg13_lv_nmos w={wcm} l={lcm}
.ends cdac_group

* Termination group
* Only the higher side's unit moves, from VCM to VSS.
.subckt cdac_term EN DECRP DECRN RSTB BP BN STATE VCM VDD VSS
XARB EN DECRP DECRN RSTB SP SN VDD VSS cdac_arbiter
XST SP STATE VDD VSS cdac_state

* VCM enables
XIPP SPB SP VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XIPN SPB SP VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XINP SNB SN VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XINN SNB SN VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* switches
XPSS BP SP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPCM BP SPB VCM VSS sg13_lv_nmos w=0.5u l=0.3u
XNSS BN SN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XNCM BN SNB VCM VSS sg13_lv_nmos w=0.5u l=0.3u
.ends cdac_term

.subckt cdac_switch BP6 BP5 BP4 BP3 BP2 BP1 BP0 BN6 BN5 BN4 BN3 BN2 BN1 BN0
+ DECRP DECRN EN6 EN5 EN4 EN3 EN2 EN1 EN0 RST SMP VREF VCM STATE6 STATE5 STATE4 STATE3 STATE2 STATE1 STATE0
+ VDD VSS

* reset input gate, drives 21 latch reset devices
XRP RSTB RST VDD VDD sg13_lv_pmos w=2u l=0.13u
XRN RSTB RST VSS VSS sg13_lv_nmos w=1u l=0.13u

* groups of 32 16 8 4 2 1 units; VREF and VSS switch widths scale with the group down to 0.5 um
* VCM switches: at sf_hot CKN falls 1.74 ns after CLKS on the extracted core and SMP
* 0.45 ns later, so the gain groups' return, and the kick that their buses couple into
* the others (up to 60 fF a bus), have about 0.35 ns to settle before the 2.6 ns read.
* The gain groups and group 5, whose kicked bus left the largest differential error at
* the read in scratch runs at sf_hot (7 mV between its sides at 2.6 ns), take short wide
* switches. Wider switches in groups 6, 3 and 1 as well cost 0.8% of reach at ff_hot
* (design notes).
* 32 units: 8 um VREF gate for about 3 kohm at ss_cold, settling tau near 0.2 ns
XG6 EN6 DECRP DECRN RSTB VSS BP6 BN6 STATE6 VREF VCM VDD VSS cdac_group
+ wss=2u wcm=2u wref=8u wpo=3u wno=1.5u
XG5 EN5 DECRP DECRN RSTB VSS BP5 BN5 STATE5 VREF VCM VDD VSS cdac_group
+ wss=1u wcm=4u wref=4u wpo=1.6u wno=0.8u wnor=2u wnorn=1u lcm=0.13u
* 8 units, in the gain group, whose VCM NOR takes SMP as its input gate
* VCM switch of 12 um: the return from the input to VCM settles with a tau near 70 ps at sf_hot
XG4 EN4 DECRP DECRN RSTB SMP BP4 BN4 STATE4 VREF VCM VDD VSS cdac_group
+ wss=0.5u wcm=12u wref=2u wpo=1u wno=0.5u wnor=6u wnorn=2u lcm=0.13u
XG3 EN3 DECRP DECRN RSTB VSS BP3 BN3 STATE3 VREF VCM VDD VSS cdac_group
+ wss=0.5u wcm=0.5u wref=1u wpo=0.6u wno=0.3u
* 2 units, also in the gain group, its VCM switch sized for the bus coupling
XG2 EN2 DECRP DECRN RSTB SMP BP2 BN2 STATE2 VREF VCM VDD VSS cdac_group
+ wss=0.5u wcm=6u wref=0.5u wpo=0.6u wno=0.3u wnor=4u wnorn=1.5u lcm=0.13u
XG1 EN1 DECRP DECRN RSTB VSS BP1 BN1 STATE1 VREF VCM VDD VSS cdac_group
+ wss=0.5u wcm=0.5u wref=0.5u wpo=0.6u wno=0.3u
XG0 EN0 DECRP DECRN RSTB BP0 BN0 STATE0 VCM VDD VSS cdac_term
.ends cdac_switch
