* CDAC unit array
* Written by spice/gen_cdac_array.py, one cap_cmim instance a unit; edit the script, not this file.
.subckt cdac_array TOPP TOPN BP6 BP5 BP4 BP3 BP2 BP1 BP0 BN6 BN5 BN4 BN3 BN2 BN1 BN0 VSS
* side P
XCP6_0 TOPP BP6 cap_cmim w=1.6u l=1.6u
XCP6_1 TOPP BP6 cap_cmim w=1.6u l=1.6u
XCP6_2 TOPP BP6 cap_cmim w=1.6u l=1.6u
XCP6_3 TOPP BP6 cap_cmim w=1.6u l=1.6u
XCP6_4 TOPP BP6 cap_cmim w=1.6u l=1.6u
XCP6_5 TOPP BP6 cap_cmim w=1.6u l=1.6u
XCP6_6 TOPP BP6 cap_cmim w=1.6u l=1.6u
XCP6_7 TOPP BP6 cap_cmim w=1.6u l=1.6u
XCP6_8 TOPP BP6 cap_cmim w=1.6u l=1.6u
XCP6_9 TOPP BP6 cap_cmim w=1.6u l=1.6u
XCP6_10 TOPP BP6 cap_cmim w=1.6u l=1.6u
XCP6_11 TOPP BP6 cap_cmim w=1.6u l=1.6u
XCP6_12 TOPP BP6 cap_cmim w=1.6u l=1.6u
XCP6_13 TOPP BP6 cap_cmim w=1.6u l=1.6u
XCP6_14 TOPP BP6 cap_cmim w=1.6u l=1.6u
XCP6_15 TOPP BP6 cap_cmim w=1.6u l=1.6u
XCP6_16 TOPP BP6 cap_cmim w=1.6u l=1.6u
XCP6_17 TOPP BP6 cap_cmim w=1.6u l=1.6u
XCP6_18 TOPP BP6 cap_cmim w=1.6u l=1.6u
XCP6_19 TOPP BP6 cap_cmim w=1.6u l=1.6u
XCP6_20 TOPP BP6 cap_cmim w=1.6u l=1.6u
XCP6_21 TOPP BP6 cap_cmim w=1.6u l=1.6u
XCP6_22 TOPP BP6 cap_cmim w=1.6u l=1.6u
XCP6_23 TOPP BP6 cap_cmim w=1.6u l=1.6u
XCP6_24 TOPP BP6 cap_cmim w=1.6u l=1.6u
XCP6_25 TOPP BP6 cap_cmim w=1.6u l=1.6u
XCP6_26 TOPP BP6 cap_cmim w=1.6u l=1.6u
XCP6_27 TOPP BP6 cap_cmim w=1.6u l=1.6u
XCP6_28 TOPP BP6 cap_cmim w=1.6u l=1.6u
XCP6_29 TOPP BP6 cap_cmim w=1.6u l=1.6u
XCP6_30 TOPP BP6 cap_cmim w=1.6u l=1.6u
XCP6_31 TOPP BP6 cap_cmim w=1.6u l=1.6u
XCP5_0 TOPP BP5 cap_cmim w=1.6u l=1.6u
XCP5_1 TOPP BP5 cap_cmim w=1.6u l=1.6u
XCP5_2 TOPP BP5 cap_cmim w=1.6u l=1.6u
XCP5_3 TOPP BP5 cap_cmim w=1.6u l=1.6u
XCP5_4 TOPP BP5 cap_cmim w=1.6u l=1.6u
XCP5_5 TOPP BP5 cap_cmim w=1.6u l=1.6u
XCP5_6 TOPP BP5 cap_cmim w=1.6u l=1.6u
XCP5_7 TOPP BP5 cap_cmim w=1.6u l=1.6u
XCP5_8 TOPP BP5 cap_cmim w=1.6u l=1.6u
XCP5_9 TOPP BP5 cap_cmim w=1.6u l=1.6u
XCP5_10 TOPP BP5 cap_cmim w=1.6u l=1.6u
XCP5_11 TOPP BP5 cap_cmim w=1.6u l=1.6u
XCP5_12 TOPP BP5 cap_cmim w=1.6u l=1.6u
XCP5_13 TOPP BP5 cap_cmim w=1.6u l=1.6u
XCP5_14 TOPP BP5 cap_cmim w=1.6u l=1.6u
XCP5_15 TOPP BP5 cap_cmim w=1.6u l=1.6u
XCP4_0 TOPP BP4 cap_cmim w=1.6u l=1.6u
XCP4_1 TOPP BP4 cap_cmim w=1.6u l=1.6u
XCP4_2 TOPP BP4 cap_cmim w=1.6u l=1.6u
XCP4_3 TOPP BP4 cap_cmim w=1.6u l=1.6u
XCP4_4 TOPP BP4 cap_cmim w=1.6u l=1.6u
XCP4_5 TOPP BP4 cap_cmim w=1.6u l=1.6u
XCP4_6 TOPP BP4 cap_cmim w=1.6u l=1.6u
XCP4_7 TOPP BP4 cap_cmim w=1.6u l=1.6u
XCP3_0 TOPP BP3 cap_cmim w=1.6u l=1.6u
XCP3_1 TOPP BP3 cap_cmim w=1.6u l=1.6u
XCP3_2 TOPP BP3 cap_cmim w=1.6u l=1.6u
XCP3_3 TOPP BP3 cap_cmim w=1.6u l=1.6u
XCP2_0 TOPP BP2 cap_cmim w=1.6u l=1.6u
XCP2_1 TOPP BP2 cap_cmim w=1.6u l=1.6u
XCP1_0 TOPP BP1 cap_cmim w=1.6u l=1.6u
XCP0_0 TOPP BP0 cap_cmim w=1.6u l=1.6u
* side N
XCN6_0 TOPN BN6 cap_cmim w=1.6u l=1.6u
XCN6_1 TOPN BN6 cap_cmim w=1.6u l=1.6u
XCN6_2 TOPN BN6 cap_cmim w=1.6u l=1.6u
XCN6_3 TOPN BN6 cap_cmim w=1.6u l=1.6u
XCN6_4 TOPN BN6 cap_cmim w=1.6u l=1.6u
XCN6_5 TOPN BN6 cap_cmim w=1.6u l=1.6u
XCN6_6 TOPN BN6 cap_cmim w=1.6u l=1.6u
XCN6_7 TOPN BN6 cap_cmim w=1.6u l=1.6u
XCN6_8 TOPN BN6 cap_cmim w=1.6u l=1.6u
XCN6_9 TOPN BN6 cap_cmim w=1.6u l=1.6u
XCN6_10 TOPN BN6 cap_cmim w=1.6u l=1.6u
XCN6_11 TOPN BN6 cap_cmim w=1.6u l=1.6u
XCN6_12 TOPN BN6 cap_cmim w=1.6u l=1.6u
XCN6_13 TOPN BN6 cap_cmim w=1.6u l=1.6u
XCN6_14 TOPN BN6 cap_cmim w=1.6u l=1.6u
XCN6_15 TOPN BN6 cap_cmim w=1.6u l=1.6u
XCN6_16 TOPN BN6 cap_cmim w=1.6u l=1.6u
XCN6_17 TOPN BN6 cap_cmim w=1.6u l=1.6u
XCN6_18 TOPN BN6 cap_cmim w=1.6u l=1.6u
XCN6_19 TOPN BN6 cap_cmim w=1.6u l=1.6u
XCN6_20 TOPN BN6 cap_cmim w=1.6u l=1.6u
XCN6_21 TOPN BN6 cap_cmim w=1.6u l=1.6u
XCN6_22 TOPN BN6 cap_cmim w=1.6u l=1.6u
XCN6_23 TOPN BN6 cap_cmim w=1.6u l=1.6u
XCN6_24 TOPN BN6 cap_cmim w=1.6u l=1.6u
XCN6_25 TOPN BN6 cap_cmim w=1.6u l=1.6u
XCN6_26 TOPN BN6 cap_cmim w=1.6u l=1.6u
XCN6_27 TOPN BN6 cap_cmim w=1.6u l=1.6u
XCN6_28 TOPN BN6 cap_cmim w=1.6u l=1.6u
XCN6_29 TOPN BN6 cap_cmim w=1.6u l=1.6u
XCN6_30 TOPN BN6 cap_cmim w=1.6u l=1.6u
XCN6_31 TOPN BN6 cap_cmim w=1.6u l=1.6u
XCN5_0 TOPN BN5 cap_cmim w=1.6u l=1.6u
XCN5_1 TOPN BN5 cap_cmim w=1.6u l=1.6u
XCN5_2 TOPN BN5 cap_cmim w=1.6u l=1.6u
XCN5_3 TOPN BN5 cap_cmim w=1.6u l=1.6u
XCN5_4 TOPN BN5 cap_cmim w=1.6u l=1.6u
XCN5_5 TOPN BN5 cap_cmim w=1.6u l=1.6u
XCN5_6 TOPN BN5 cap_cmim w=1.6u l=1.6u
XCN5_7 TOPN BN5 cap_cmim w=1.6u l=1.6u
XCN5_8 TOPN BN5 cap_cmim w=1.6u l=1.6u
XCN5_9 TOPN BN5 cap_cmim w=1.6u l=1.6u
XCN5_10 TOPN BN5 cap_cmim w=1.6u l=1.6u
XCN5_11 TOPN BN5 cap_cmim w=1.6u l=1.6u
XCN5_12 TOPN BN5 cap_cmim w=1.6u l=1.6u
XCN5_13 TOPN BN5 cap_cmim w=1.6u l=1.6u
XCN5_14 TOPN BN5 cap_cmim w=1.6u l=1.6u
XCN5_15 TOPN BN5 cap_cmim w=1.6u l=1.6u
XCN4_0 TOPN BN4 cap_cmim w=1.6u l=1.6u
XCN4_1 TOPN BN4 cap_cmim w=1.6u l=1.6u
XCN4_2 TOPN BN4 cap_cmim w=1.6u l=1.6u
XCN4_3 TOPN BN4 cap_cmim w=1.6u l=1.6u
XCN4_4 TOPN BN4 cap_cmim w=1.6u l=1.6u
XCN4_5 TOPN BN4 cap_cmim w=1.6u l=1.6u
XCN4_6 TOPN BN4 cap_cmim w=1.6u l=1.6u
XCN4_7 TOPN BN4 cap_cmim w=1.6u l=1.6u
XCN3_0 TOPN BN3 cap_cmim w=1.6u l=1.6u
XCN3_1 TOPN BN3 cap_cmim w=1.6u l=1.6u
XCN3_2 TOPN BN3 cap_cmim w=1.6u l=1.6u
XCN3_3 TOPN BN3 cap_cmim w=1.6u l=1.6u
XCN2_0 TOPN BN2 cap_cmim w=1.6u l=1.6u
XCN2_1 TOPN BN2 cap_cmim w=1.6u l=1.6u
XCN1_0 TOPN BN1 cap_cmim w=1.6u l=1.6u
XCN0_0 TOPN BN0 cap_cmim w=1.6u l=1.6u
.ends cdac_array
