* Cedfold converter core

.subckt adc_core VINP VINN VREF IBIAS CLKS CLKB PD EN6 EN5 EN4 EN3 EN2 EN1 EN0 RST CMPEN TRK
+ DECP DECN STATE6 STATE5 STATE4 STATE3 STATE2 STATE1 STATE0 VDD VDDH VSS

* sampling core: clock generator, switches and unit array, drawn as one cell
XSC VINP VINN CLKS TRK PD TOPP TOPN BP6 BP5 BP4 BP3 BP2 BP1 BP0 BN6 BN5 BN4 BN3 BN2 BN1 BN0 SMP VDD VDDH VSS
+ sampling_core

* DAC switches
XDSW BP6 BP5 BP4 BP3 BP2 BP1 BP0 BN6 BN5 BN4 BN3 BN2 BN1 BN0
+ DECRP DECRN EN6 EN5 EN4 EN3 EN2 EN1 EN0 RST SMP VREF VCM STATE6 STATE5 STATE4 STATE3 STATE2 STATE1 STATE0
+ VDD VSS cdac_switch

* decision
XCMP TOPP TOPN CLKB CMPEN PD DECP DECN DECRP DECRN VDD VSS comparator

* common mode
XBUF VREF IBIAS PD VCM VDD VSS cmbuf

* wire loads outside the sampling core
XWTP TOPP VSS wire_top
XWTN TOPN VSS wire_top
XWDP DECRP VSS wire_decision
XWDN DECRN VSS wire_decision
XWRF VREF VSS wire_reference
XWCM VCM VSS wire_reference
XWP6 BP6 VSS wire_bottom
XWP5 BP5 VSS wire_bottom
XWP4 BP4 VSS wire_bottom
XWP3 BP3 VSS wire_bottom
XWP2 BP2 VSS wire_bottom
XWP1 BP1 VSS wire_bottom
XWP0 BP0 VSS wire_bottom
XWN6 BN6 VSS wire_bottom
XWN5 BN5 VSS wire_bottom
XWN4 BN4 VSS wire_bottom
XWN3 BN3 VSS wire_bottom
XWN2 BN2 VSS wire_bottom
XWN1 BN1 VSS wire_bottom
XWN0 BN0 VSS wire_bottom
.ends adc_core
