* Sampling core

.subckt sampling_core VINP VINN CLKS TRK PD TOPP TOPN BP6 BP5 BP4 BP3 BP2 BP1 BP0
+ BN6 BN5 BN4 BN3 BN2 BN1 BN0 SMP VDD VDDH VSS

XCLK CLKS TRK PD CKN CKP SMP VDD VDDH VSS clkgen
XSW VINP VINN TOPP TOPN BP4 BN4 BP2 BN2 CKN CKP VDDH VSS sampsw
XARR TOPP TOPN BP6 BP5 BP4 BP3 BP2 BP1 BP0 BN6 BN5 BN4 BN3 BN2 BN1 BN0 VSS cdac_array

.ends sampling_core
