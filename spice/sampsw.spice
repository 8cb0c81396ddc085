* Sampling switches

.subckt sampsw VINP VINN TOPP TOPN GBP GBN GBP2 GBN2 CKN CKP VDDH VSS

* top-plate switches, P side
XTNP VINP CKN TOPP VSS sg13_hv_nmos w=12u l=0.6u ng=4 $ Ron under 300 ohm at ss_cold and 0.9 V
XTPP VINP CKP TOPP VDDH sg13_hv_pmos w=20u l=0.5u ng=4 $ off-state gate coupling equal to the NMOS, 20 to 12 um

* top-plate switches, N side
XTNN VINN CKN TOPN VSS sg13_hv_nmos w=12u l=0.6u ng=4 $ Ron under 300 ohm at ss_cold and 0.9 V
XTPN VINN CKP TOPN VDDH sg13_hv_pmos w=20u l=0.5u ng=4 $ off-state gate coupling equal to the NMOS, 20 to 12 um

* gain-group bottom plates, groups 4 and 2
XGNP VINP CKN GBP VSS sg13_hv_nmos w=2u l=0.6u $ eight units settle within a few ps
XGNN VINN CKN GBN VSS sg13_hv_nmos w=2u l=0.6u $ eight units settle within a few ps
XG2NP VINP CKN GBP2 VSS sg13_hv_nmos w=2u l=0.6u $ two units, but the BP2 bus couples 60 fF to its neighbours
XG2NN VINN CKN GBN2 VSS sg13_hv_nmos w=2u l=0.6u $ two units, but the BN2 bus couples 60 fF to its neighbours

.ends sampsw
