* Common-mode buffer

.subckt cmbuf VREF IBIAS PD VCM VDD VSS

* invert PD
XMPDP PDB PD VDD VDD sg13_lv_pmos w=0.5u l=0.13u  $ minimum, static input
XMPDN PDB PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ minimum, static input

* divide VREF
XRTOP VREF VDIV VSS rppd w=0.5u l=117u  $ 60 kohm, 5 uA from VREF
XRBOT VDIV DIVLO VSS rppd w=0.5u l=117u  $ 60 kohm, 5 uA from VREF
XMDIV DIVLO PDB VSS VSS sg13_lv_nmos w=4u l=0.13u  $ about 200 ohm, 0.5 mV of VDIV error

* take the bias current
XMBD IBIAS IBIAS VSS VSS sg13_lv_nmos w=4u l=2u  $ long channel for mirror accuracy

* Break the mirror gate from IBIAS and ground it in power-down, so the external
* bias current stays in the diode while no current flows from either supply.
XMGTN IBIAS PDB NB VSS sg13_lv_nmos w=0.5u l=0.13u  $ passes a gate node only
XMGTP IBIAS PD NB VDD sg13_lv_pmos w=0.5u l=0.13u  $ passes a gate node only
XMGOFF NB PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u  $ holds the mirror off

* mirror to the PMOS side
XMBM PB NB VSS VSS sg13_lv_nmos w=2u l=2u  $ half the input diode, 5 uA to save power
XMBP PB PB VDD VDD sg13_lv_pmos w=20u l=2u ng=2  $ half the tail, low overdrive for tail headroom
XMBOFF PB PDB VDD VDD sg13_lv_pmos w=0.5u l=0.13u  $ pulls the PMOS gates up in power-down

* bias the tail
XMT TAIL PB VDD VDD sg13_lv_pmos w=40u l=2u ng=4  $ twice the PMOS diode, 10 uA

* compare, bulk on the common source
XM1 DL VDIV TAIL TAIL sg13_lv_pmos w=20u l=1u ng=2  $ weak inversion keeps Vgs low for tail headroom
XM2 VCM FB TAIL TAIL sg13_lv_pmos w=20u l=1u ng=2  $ weak inversion keeps Vgs low for tail headroom

* Close the follower through a poly resistor, which a testbench can open to
* measure the loop gain. With the gate it makes a pole above 1 GHz.
XRFB VCM FB VSS rppd w=0.5u l=2u  $ about 1 kohm

* mirror the pair currents
XM3 DL DL VSS VSS sg13_lv_nmos w=4u l=2u  $ long channel, pole well above the loop crossing
XM4 VCM DL VSS VSS sg13_lv_nmos w=4u l=2u  $ long channel, pole well above the loop crossing

* hold and clamp VCM
XCOUT VCM VSS cap_cmim w=26u l=26u  $ 1 pF
XMCL VCM PD VSS VSS sg13_lv_nmos w=1u l=0.13u  $ pulls VCM to VSS in power-down

.ends cmbuf
