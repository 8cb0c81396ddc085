* CDAC bottom-plate switches

* Group grant
* XPB and XNB are precharged high on RSTB and pulled low by their own set
* network, which passes through an NMOS gated by the other side's node, so
* whichever side falls first blocks the other. Each side's NMOS keeper, gated
* by its own grant, shares that blocker, so a grant holds until RST and the
* other side can never be granted after it. P is set by EN and DECRP, N by EN
* and DECRN or by FORCE (the next group's enable), so a group that was not
* decided moves in its 0 direction before the next comparison.
.subckt cdac_grant EN FORCE DECRP DECRN RST RSTB SP SN XPB XNB VDD VSS
+ wpo=0.6u wno=0.3u wset=1.2u
* shared enable
XEN ES EN VSS VSS sg13_lv_nmos w={wset} l=0.13u

* P side
XPPRE XPB RSTB VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XPKP XPB SP VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPBLK XPB XNB PA VSS sg13_lv_nmos w={wset} l=0.13u
XPSET PA DECRP ES VSS sg13_lv_nmos w={wset} l=0.13u
* The NMOS keepers' sources sit on RST, so the precharge never fights them
* during reset. Both keepers can then be strong, because a half-set side
* resolves no faster than the keepers' current at mid-rail allows, and at
* ss_cold long or narrow keepers left a grant near mid-rail for over 1 ns.
XPKN PA SP RST VSS sg13_lv_nmos w=1u l=0.13u
XPOP SP XPB VDD VDD sg13_lv_pmos w={wpo} l=0.13u
XPON SP XPB VSS VSS sg13_lv_nmos w={wno} l=0.13u

* N side
XNPRE XNB RSTB VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XNKP XNB SN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XNBLK XNB XPB NA VSS sg13_lv_nmos w={wset} l=0.13u
XNSET NA DECRN ES VSS sg13_lv_nmos w={wset} l=0.13u
XNFRC NA FORCE VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XNKN NA SN RST VSS sg13_lv_nmos w=1u l=0.13u
XNOP SN XNB VDD VDD sg13_lv_pmos w={wpo} l=0.13u
XNON SN XNB VSS VSS sg13_lv_nmos w={wno} l=0.13u
.ends cdac_grant

* Binary group, both sides
* SP granted: P side to VSS, N side to VREF. SN granted: the reverse. Neither:
* both at VCM. The VCM enable is a NOR2 of SP and SN.
.subckt cdac_group EN ENNEXT DECRP DECRN RST RSTB BP BN STATE VREF VCM VDD VSS
+ wss=0.5u wcm=0.5u wref=0.5u wpo=0.6u wno=0.3u wset=1.2u wnor=1.2u wnorn=0.3u lcm=0.3u
XGR EN ENNEXT DECRP DECRN RST RSTB SP SN XPB XNB VDD VSS cdac_grant wpo={wpo} wno={wno} wset={wset}

* inverted grants for the VREF PMOS gates
* SN inverted is also the state that the sequencer records.
XIPP SPB SP VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XIPN SPB SP VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XINP STATE SN VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XINN STATE SN VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* VCM enable
XMC1 C1 SP VDD VDD sg13_lv_pmos w={wnor} l=0.13u
XMC2 CM SN C1 VDD sg13_lv_pmos w={wnor} l=0.13u
XMC4 CM SP VSS VSS sg13_lv_nmos w={wnorn} l=0.13u
XMC5 CM SN VSS VSS sg13_lv_nmos w={wnorn} l=0.13u

* P side switches
XPSS BP SP VSS VSS sg13_lv_nmos w={wss} l=0.13u
* VREF at mid-rail: L of 0.5 um, because short lv devices lose 2.7 times the conductance at ss_cold
XPRN BP SN VREF VSS sg13_lv_nmos w={wref} l=0.5u
XPRP BP STATE VREF VDD sg13_lv_pmos w={wref} l=0.5u
* VCM at L of 0.13 um where a group must settle by the 2.6 ns read at sf_hot (lcm), 0.3 um elsewhere
XPCM BP CM VCM VSS sg13_lv_nmos w={wcm} l={lcm}

* N side switches
XNSS BN SN VSS VSS sg13_lv_nmos w={wss} l=0.13u
XNRN BN SP VREF VSS sg13_lv_nmos w={wref} l=0.5u
XNRP BN SPB VREF VDD sg13_lv_pmos w={wref} l=0.5u
XNCM BN CM VCM VSS sg13_lv_nmos w={wcm} l={lcm}
.ends cdac_group

* Gain group, both sides
* As the binary group, with the VCM switches also open while HOLD (SMP) is high.
.subckt cdac_gain_group EN ENNEXT DECRP DECRN RST RSTB HOLD BP BN STATE VREF VCM VDD VSS
+ wss=0.5u wcm=0.5u wref=0.5u wpo=0.6u wno=0.3u wset=1.2u wnor=1.2u wnorn=0.3u lcm=0.3u
XGR EN ENNEXT DECRP DECRN RST RSTB SP SN XPB XNB VDD VSS cdac_grant wpo={wpo} wno={wno} wset={wset}

* inverted grants, STATE as in the binary group
XIPP SPB SP VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XIPN SPB SP VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XINP STATE SN VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XINN STATE SN VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* VCM enable, NOR3 with HOLD
XMC1 C1 SP VDD VDD sg13_lv_pmos w={wnor} l=0.13u
XMC2 C2 SN C1 VDD sg13_lv_pmos w={wnor} l=0.13u
XMC3 CM HOLD C2 VDD sg13_lv_pmos w={wnor} l=0.13u
XMC4 CM SP VSS VSS sg13_lv_nmos w={wnorn} l=0.13u
XMC5 CM SN VSS VSS sg13_lv_nmos w={wnorn} l=0.13u
XMC6 CM HOLD VSS VSS sg13_lv_nmos w={wnorn} l=0.13u

* P side switches
XPSS BP SP VSS VSS sg13_lv_nmos w={wss} l=0.13u
XPRN BP SN VREF VSS sg13_lv_nmos w={wref} l=0.5u
XPRP BP STATE VREF VDD sg13_lv_pmos w={wref} l=0.5u
XPCM BP CM VCM VSS sg13_lv_nmos w={wcm} l={lcm}

* N side switches
XNSS BN SN VSS VSS sg13_lv_nmos w={wss} l=0.13u
XNRN BN SP VREF VSS sg13_lv_nmos w={wref} l=0.5u
XNRP BN SPB VREF VDD sg13_lv_pmos w={wref} l=0.5u
XNCM BN CM VCM VSS sg13_lv_nmos w={wcm} l={lcm}
.ends cdac_gain_group

* Termination group
* Only the higher side's unit moves, from VCM to VSS. With no next enable,
* WB records that EN was high, and FORCE rises once EN has fallen.
.subckt cdac_term EN DECRP DECRN RST RSTB BP BN STATE VCM VDD VSS
XGR EN FORCE DECRP DECRN RST RSTB SP SN XPB STATE VDD VSS cdac_grant

* enabled once
XWPRE WB RSTB VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XWKP WB FORCE VDD VDD sg13_lv_pmos w=0.22u l=0.5u
XWSET WB EN VSS VSS sg13_lv_nmos w=0.6u l=0.13u

* FORCE, NOR2 of WB and EN
XFP1 F1 WB VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XFP2 FORCE EN F1 VDD sg13_lv_pmos w=0.6u l=0.13u
XFN1 FORCE WB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XFN2 FORCE EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* switches, the VCM pair gated by the grant nodes
XPSS BP SP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPCM BP XPB VCM VSS sg13_lv_nmos w=0.5u l=0.3u
XNSS BN SN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XNCM BN STATE VCM VSS sg13_lv_nmos w=0.5u l=0.3u
.ends cdac_term

.subckt cdac_switch BP6 BP5 BP4 BP3 BP2 BP1 BP0 BN6 BN5 BN4 BN3 BN2 BN1 BN0
+ DECRP DECRN EN6 EN5 EN4 EN3 EN2 EN1 EN0 RST SMP VREF VCM STATE6 STATE5 STATE4 STATE3 STATE2 STATE1 STATE0
+ VDD VSS

* reset input gate, drives 15 precharge devices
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
* Each group is forced by the next group's enable.
* 32 units: 8 um VREF gate for about 3 kohm at ss_cold, settling tau near 0.2 ns
* Its set stack of 2 um takes the plate across half its step 0.33 ns after DECRP at ss_cold.
XG6 EN6 EN5 DECRP DECRN RST RSTB BP6 BN6 STATE6 VREF VCM VDD VSS cdac_group
+ wss=2u wcm=2u wref=8u wpo=3u wno=1.5u wset=2u
XG5 EN5 EN4 DECRP DECRN RST RSTB BP5 BN5 STATE5 VREF VCM VDD VSS cdac_group
+ wss=1u wcm=4u wref=4u wpo=1.6u wno=0.8u wnor=2u wnorn=1u lcm=0.13u
* 8 units, in the gain group, whose VCM NOR takes SMP as its input gate
* VCM switch of 12 um: the return from the input to VCM settles with a tau near 70 ps at sf_hot
XG4 EN4 EN3 DECRP DECRN RST RSTB SMP BP4 BN4 STATE4 VREF VCM VDD VSS cdac_gain_group
+ wss=0.5u wcm=12u wref=2u wpo=1u wno=0.5u wnor=6u wnorn=2u lcm=0.13u
XG3 EN3 EN2 DECRP DECRN RST RSTB BP3 BN3 STATE3 VREF VCM VDD VSS cdac_group
+ wss=0.5u wcm=0.5u wref=1u wpo=0.6u wno=0.3u
* 2 units, also in the gain group, its VCM switch sized for the bus coupling
XG2 EN2 EN1 DECRP DECRN RST RSTB SMP BP2 BN2 STATE2 VREF VCM VDD VSS cdac_gain_group
+ wss=0.5u wcm=6u wref=0.5u wpo=0.6u wno=0.3u wnor=4u wnorn=1.5u lcm=0.13u
XG1 EN1 EN0 DECRP DECRN RST RSTB BP1 BN1 STATE1 VREF VCM VDD VSS cdac_group
+ wss=0.5u wcm=0.5u wref=0.5u wpo=0.6u wno=0.3u
XG0 EN0 DECRP DECRN RST RSTB BP0 BN0 STATE0 VCM VDD VSS cdac_term
.ends cdac_switch
