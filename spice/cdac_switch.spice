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

* Binary group, both sides
* SP set: P side to VSS, N side to VREF. SN set: the reverse. Neither: both at
* VCM, unless HOLD is high (the gain group while tracking).
.subckt cdac_group EN DECRP DECRN RSTB HOLD BP BN VREF VCM VDD VSS
+ wss=0.5u wcm=0.5u wref=0.5u wpo=0.6u wno=0.3u
XLP EN DECRP RSTB SP VDD VSS cdac_latch wpo={wpo} wno={wno}
XLN EN DECRN RSTB SN VDD VSS cdac_latch wpo={wpo} wno={wno}

* inverted decisions for the VREF PMOS gates
XIPP SPB SP VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XIPN SPB SP VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XINP SNB SN VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XINN SNB SN VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* VCM enable, NOR3 of SP, SN and HOLD
XMC1 C1 SP VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XMC2 C2 SN C1 VDD sg13_lv_pmos w=1.2u l=0.13u
XMC3 CM HOLD C2 VDD sg13_lv_pmos w=1.2u l=0.13u
XMC4 CM SP VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMC5 CM SN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMC6 CM HOLD VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* P side switches
XPSS BP SP VSS VSS sg13_lv_nmos w={wss} l=0.13u
* VREF at mid-rail: L of 0.5 um, because short lv devices lose 2.7 times the conductance at ss_cold
XPRN BP SN VREF VSS sg13_lv_nmos w={wref} l=0.5u
XPRP BP SNB VREF VDD sg13_lv_pmos w={wref} l=0.5u
XPCM BP CM VCM VSS sg13_lv_nmos w={wcm} l=0.3u

* N side switches
XNSS BN SN VSS VSS sg13_lv_nmos w={wss} l=0.13u
XNRN BN SP VREF VSS sg13_lv_nmos w={wref} l=0.5u
XNRP BN SPB VREF VDD sg13_lv_pmos w={wref} l=0.5u
XNCM BN CM VCM VSS sg13_lv_nmos w={wcm} l=0.3u
.ends cdac_group

* Termination group
* Only the higher side's unit moves, from VCM to VSS.
.subckt cdac_term EN DECRP DECRN RSTB BP BN VCM VDD VSS
XLP EN DECRP RSTB SP VDD VSS cdac_latch wpo=0.6u wno=0.3u
XLN EN DECRN RSTB SN VDD VSS cdac_latch wpo=0.6u wno=0.3u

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
+ DECRP DECRN EN6 EN5 EN4 EN3 EN2 EN1 EN0 RST SMP VREF VCM VDD VSS

* reset input gate, drives 14 latch reset devices
XRP RSTB RST VDD VDD sg13_lv_pmos w=2u l=0.13u
XRN RSTB RST VSS VSS sg13_lv_nmos w=1u l=0.13u

* groups of 32 16 8 4 2 1 units; switch widths scale with the group down to 0.5 um
* 32 units: 8 um VREF gate for about 3 kohm at ss_cold, settling tau near 0.2 ns
XG6 EN6 DECRP DECRN RSTB VSS BP6 BN6 VREF VCM VDD VSS cdac_group
+ wss=2u wcm=2u wref=8u wpo=3u wno=1.5u
XG5 EN5 DECRP DECRN RSTB VSS BP5 BN5 VREF VCM VDD VSS cdac_group
+ wss=1u wcm=1u wref=4u wpo=1.6u wno=0.8u
* 8 units, the gain group, whose VCM NOR takes SMP as its input gate
* VCM switch of 2 um: the return from the input to VCM settles within 0.3 ns at ss_cold
XG4 EN4 DECRP DECRN RSTB SMP BP4 BN4 VREF VCM VDD VSS cdac_group
+ wss=0.5u wcm=2u wref=2u wpo=1u wno=0.5u
XG3 EN3 DECRP DECRN RSTB VSS BP3 BN3 VREF VCM VDD VSS cdac_group
+ wss=0.5u wcm=0.5u wref=1u wpo=0.6u wno=0.3u
XG2 EN2 DECRP DECRN RSTB VSS BP2 BN2 VREF VCM VDD VSS cdac_group
+ wss=0.5u wcm=0.5u wref=0.5u wpo=0.6u wno=0.3u
XG1 EN1 DECRP DECRN RSTB VSS BP1 BN1 VREF VCM VDD VSS cdac_group
+ wss=0.5u wcm=0.5u wref=0.5u wpo=0.6u wno=0.3u
XG0 EN0 DECRP DECRN RSTB BP0 BN0 VCM VDD VSS cdac_term
.ends cdac_switch
