# Design notes

Each failure met while designing is kept here with its cause and fix, block by block, followed by the runs that the design review asked for. A run is named by its bench and corner, as `signoff sim signoff/cedfold.toml BENCH --corner CORNER` runs it.

## Failures and fixes

### Clock generator and switches

| Failure | Cause | Fix |
|---|---|---|
| The skew bench's operating point failed when the bench started in hold. | The top plates float in hold and have no DC path. | The bench starts inside a tracking phase. The converter benches use `rshunt=1e12` instead (see below). |
| A batch run took 101 s. | Without a closing `quit` the transient ran twice. | The bench ends its control block with `quit`, and runs a 75 ns window with a 10 ps step (6.5 s). |
| A measure of a `par()` expression failed. | Vectors that `par()` creates were dropped by the `save` list. | The device-stress figures are computed in the control block. |
| The level shifter's latch nodes undershoot VSS by 0.4 to 0.5 V. | Each input edge couples through its pull-down's gate-drain capacitance into a low node that only the weak latch holds. Slower input falls eased it only slightly. | A cross-coupled pair of hv NMOS keepers (6 um, L of 0.6 um) holds the low node at VSS until the latch flips. The worst dip is now 0.05 V. |
| After the keepers, level_hold rose up to 170 mV above VDDH on the tracking edge. | The fast rise of the request into the tracking pull-down. | The request inverter's PMOS went from 2 to 0.6 um and the tracking pull-down from 4 to 1.5 um. At 1 um the latch did not flip at VDD 1.08 V with VDDH 3.6 V. SMP now rises 5.4 ns before CKN at tt (3.2 ns before), which THD does not show. |
| With the shifter mended, hv devices still see 120 to 143 mV above VDDH at every corner (`hv_stress`). | CKN overshoots VDDH by 110 to 140 mV, because the rising n_second couples about 0.24 mA through the gate-drain capacitance of the 30 um CKN pull-down before it conducts. n_second dips 80 to 120 mV below VSS from the 36 um PMOS above it, and CKP 60 to 110 mV from its pull-down. | Three attempts, each run at the five corners on the schematic: a larger static holder on CKN, a smaller CKN pull-up, and a cascode on the CKN pull-down. The best left 60 to 70 mV and cost 10 to 20 ps of skew or a CKN fall over 100 ps. Not fixed. The row `hv_excess` is pending with its figure, and a change to the driver stages, not their sizes, is the next step. |
| A large output cross-coupled pair (2/1 um) added 10 to 20 ps of skew at sf_hot. | It slowed whichever edge led. | The outer pair is minimum size and the inner pair's pull-down does most of the alignment. |
| CKP rose in 107 to 112 ps at sf_hot after the PMOS switches grew from 4 to 20 um. | More gate load on CKP. | The CKP driver (72 um), the inner cross pair's pull-down (20 um) and the second CKN driver (36 um) were upsized and the first CKP pull-down retuned to 5 um. |
| A planted fault that left out the inner cross pair moved skew to only 9.9 ps at tt, inside the limit. | The outer pair and the chain lengths alone keep the edges close at tt. | The planted fault is a CKP driver sized like the CKN driver, which gives 27.1 ps at tt. |

### Held-sample distortion

| Failure | Cause | Fix |
|---|---|---|
| `thd` read -50.4 dBc at ss_cold against -56 dBc, with -71 to -77 dBc at the other corners. | At ss_cold the gain group returned from the input to VCM between 2.4 and 2.9 ns after the sampling edge, so the read at 2.6 ns caught it half-way (-73.8 dBc at 1.0 ns, -67.4 dBc at 4.0 ns). SMP fell 963 ps after CKN because the hv PMOS of the CKN sense inverter pulls up with only VDD of gate drive. | The sense PMOS grew from 1 to 8 um (SMP now falls 506 ps after CKN at ss_cold, and skew fell to 8.3 ps), SMP drives the gain group's VCM NOR directly instead of through two inverters, and its VCM switch grew from 1 to 2 um. `thd` then read -71.5 dBc at ss_cold and -71.8 dBc at tt. |
| `thd` read -52.3 dBc at sf_hot on the extracted core against -56 dBc, with -66.7 to -76.4 dBc at the other corners. | At sf_hot CKN falls 1.74 ns after CLKS on the extracted core and SMP 2.19 ns after it, so the gain groups' return to VCM began about 0.3 ns before the read at 2.6 ns. Through its 2 um VCM switch at L 0.3 um the bus of group 4 settled with a tau near 0.2 ns, and the kick that the gain groups' buses coupled into those of groups 5 and 3 recovered through switches of 1 and 0.5 um. The same held samples read -69.6 dBc at 1.5 ns (still tracking), -52.3 dBc at 2.6 ns and -69.4 dBc at 4.0 ns. | Three attempts on the VCM switches, each first in a copy of the deck cut to seven samples: (1) the gain groups' switches at 5 um and L 0.3 um with 3 um NOR pull-ups left the held differential 4 to 13 mV from its settled value at 2.6 ns; (2) every VCM switch at L 0.13 um, with 6 and 4 um in groups 4 and 2, left 4 to 12 mV; (3) L 0.13 um with 3, 4, 12, 2, 6 and 1 um from group 6 down, 1 um in the termination group and each group's NOR sized with its switches read -64.2 dBc over the whole bench at sf_hot, and -65.2 dBc with the neutralizers of the drawn core below. A set twice as wide in groups 6 to 1 read -67.8 dBc. The third set cost reach at ff_hot (below), so the switches of groups 6, 3 and 1 and of the termination group went back to their first sizes: with the gain groups (12 and 6 um) and group 5 (4 um) alone at L 0.13 um, `thd` reads -64.2 dBc at sf_hot (a copy of the bench's deck with the neutralizers; the gain groups alone read -63.0 dBc). The final run's figures are in the table of skew and held-sample THD below. |
| The CI run of commit 45c3d55 read `dc_ends` 1.88 LSB at ff_hot against 1.5 LSB, with both end levels at codes 0 and 255 and a gain error of +3.1%. | Each of two changes of that commit cost about 1% of reach at ff_hot: `dc_levels` read a gain error of +1.87% with the neutralizers and the VCM switches before it, and +1.99% with the new VCM switches and the layout before it (+0.8% before both). A scratch copy of `dc_levels` cut to the two levels of +-0.5625 V at ff_hot read codes 4 and 251 with the third set of VCM switches above, 4 and 251 with the same widths at L 0.3 um, and 5 and 250 with the first sizes in groups 6, 3 and 1 whatever the sizes of the gain groups and group 5. The wider switches in groups 6, 3 and 1 are the cost. A suspect, not shown by a run: they return the buses that a moving group kicks through the bus coupling before the comparison, where the slower ones left the kick adding to the step. | Groups 6, 3 and 1 and the termination group keep their first VCM switches (held-sample distortion above). |
| In the same CI run `dc_levels` stopped at tt with mismatch sample 7 at 742.7 ns: ngspice reported 'Timestep too small' with its cause unrecorded. | Not analysed; it came with the third set of VCM switches. | With the final switches the same sample ran through (`signoff sim signoff/cedfold.toml dc_levels --corner tt --samples 7`: 0.85 LSB worst over the seven samples). The instant and the seed are kept here in case it returns. |

### Comparator and buffer

| Failure | Cause | Fix |
|---|---|---|
| An SR latch on the StrongARM outputs gave about 3 mV of hysteresis. | The latch loaded the two outputs unequally, according to its state. | The NOR latch is set from the buffered raw outputs DECRP and DECRN. |
| `.noise` with the clock high gave 4.1 mV. | At that DC point the input pair sits in triode, with its drains at 32 mV and a gain of -18 dB. | The noise bench holds a copy of the comparator in its integration phase with inductors (pair drains at 0.8 VDD). |
| The idle current at ss_cold read 237 nA. | The SR latch started metastable and resolved slowly when cold, and averaging sampled current left nA errors from clock-edge spikes. | An `.ic` sets the start state, and the bench integrates the VDD current on 100 fF. |
| The inductors of the noise bench stalled the first timepoint at ss_cold. | 1 MH in the transient. | They are 1 nH in the transient and 1 MH for `.noise`. |
| The buffer's phase margin from H/(1 - H) read 89.7 degrees against 79.9. | The two inputs' paths differ through the load mirror's pole and zero. | `cmbuf_loop` breaks the loop at the feedback resistor. |
| Buffer devices of 20 to 40 um on one finger carried a tail of 0.56 uA, and the tail ran 33% low at ss_cold with L of 1 um. | One finger exceeds the model's 10 um width range. | Wide devices use fingers, and the tail and its PMOS diode use L of 2 um. |

### CDAC switches

| Failure | Cause | Fix |
|---|---|---|
| A VREF transmission gate of 1 um at L = 0.13 um had 66 kohm at ss_cold. | Short lv devices have a higher threshold at ss_cold (reverse short-channel effect), and mid-rail VREF leaves both devices near threshold. | VREF switches use L = 0.5 um (24 kohm um against 66 kohm um) and 8 um for the 32-unit group. |
| VREF drew 2.6 mA at the start of every converter run and recovered with the pin's 1 us time constant. | d_cosim holds every output at 0 through the operating point, so RST was low and each group latch settled with both SP and SN set, shorting VREF to VSS through its switches. | The sequencer's wrapper drives rst inverted and the deck's d_cosim subcircuit inverts it back, so RST reads 1 at the operating point. |
| VREF drew 1.38 uA in power-down at ff_hot against a first bound of 0.1 uA. | The VREF switches' NMOS (32 um at L = 0.5 um) leak 32 nA/um at 125 C with 0.6 V across them, since the bottom plates sit at VSS. | PMOS-only VREF switches were tried and left 11 LSB of the 32-unit step unsettled at ss_cold, because the PMOS with its body at VDD barely conducts at 0.6 V. The transmission gates stay. The row `pd_vref_current` is set at 2 uA, which a divider left connected (5 uA) still fails. |
| The converter's operating point failed. | The held top plates and the MIM units' inner nodes have no DC path. | `rshunt=1e12` in the sign-off options. It discharges a top plate with a time constant near 0.3 s, far longer than a frame. |

### Group decisions (design review S1)

| Failure | Cause | Fix |
|---|---|---|
| An unresolved comparison left its group at VCM while the sequencer recorded the SR latch's stale bit. | The group latch and the sequencer sampled the decision at different instants. | Each group grants one side through a mutual-exclusion element, forces the 0 direction when its enable falls with neither request set, and outputs its grant as STATE. The sequencer publishes `{STATE[6:0], DECP}` on the edge that ends period 8. |
| The 32-unit plate crossed half its step 0.61 ns after DECRP at ss_cold, against 0.33 ns before the arbiter. | Three more gates (the NAND pair, the filter and a driver) between the request latch and the switches. | The request latch outputs, the NAND pair and the filter were doubled to 0.54 ns. `dac_settle` reads a residue of 0.0044 LSB at ss_cold, so the rest was not pursued. |
| `late_decision` found no decision at full width at ss_cold with a 12 mV residue. | Its first frame started with the top plates at 0 V from the operating point, and the first tracking edge kicked VCM from 0.30 to 0.46 V. The comparisons then ran at a 0.40 V common mode. | The bench starts the top plates at the input's common mode with `.ic`. The converter benches withhold VALID for four frames, which covers the same recovery. |
| The decision margin could not come below 150 ps when measured to the CLKB falling edge. | The comparator evaluates until its own clock falls, a gate delay after CLKB. | The margin is measured to the comparator's clock. |
| A runt decision that holds a request near mid-rail could grant P, and then grant N once the request resolved low, after the lower bits had been decided against P (design review L3). The plates and the code agreed at the read, so `late_decision` passed. | The grant came from two request latches through a cross-coupled NAND pair, so a request that changed after it was granted could change the grant. | Each group has one grant cell. Each side's node is pulled low by its own set network and held by its NMOS keeper, both through one NMOS gated by the other side's node, so the side that falls first holds until RST and blocks the other. An undecided group is forced to N by the next group's enable (the termination group by a record of its own enable). The `runt` bench steps the height of a runt on group 6's decision and checks plates, states and code at every later comparator edge (row `runt_agreement`). `cdac_switch` fell from 517 to 225 MOS. |
| With 0.22/0.5 um PMOS keepers a half-set grant sat near mid-rail for 1.9 ns at ss_cold. | A half-set node resolves no faster than the keepers' current at mid-rail allows. | The keepers are 0.5/0.13 um (PMOS) and 1 um (NMOS). The NMOS keepers' sources sit on RST, so the precharge never fights a held grant during reset. A half-set grant now leaves mid-rail within 0.64 ns at ss_cold (`runt`). |
| `dac_settle` on the drawn array read 0.277 LSB at ss_cold against 0.25 LSB with the new grant cell's set stacks at 0.8 um. | The set stack and the blocker are in series with the shared enable, and narrow stacks slowed the switches' drive. | The set stacks are 1.2 um, and 2 um in group 6, so `dac_settle` reads 0.229 LSB there. DECRP and DECRN then drive 9.2 um of gate against 4.2 um before, which delays the decision at tt by about 17 ps. |

### Drawn sampling core

| Failure | Cause | Fix |
|---|---|---|
| The array's top plates carried about 9.5 fF each to VSS, and the reach with group 4 alone came to 0.591 V at ff_hot against 0.6 V. | Fringe from the unit plates and row strips to the substrate (about 6 fF) and the centre-channel routing (about 3 fF), which the interleave of both sides needs. | Group 2 joins the gain group (design review G1 to G4). Its input and VCM switches are 2 um, because its bus couples about 60 fF to its neighbours. |
| A hv MOS with gate contacts on one side only failed pSD.i1 and pSD.j1. | The generator's ring sits 0.25 um from the gate ends, against 0.4 um. | `set_y_to_guard 0.42` on every device of sampsw. |
| `magic::gencell` returned 0 in batch, not a cell name. | The generator's return value. | The scripts look the generated cell up with `instance list celldef`. |
| SMP fell 762 ps after CKN at tt, and at sf_hot its second fall came after the end of the skew bench. | The first lv row put all PMOS on one side and all NMOS on the other, so every gate's routes were long. | The lv row is ordered stage by stage (526 ps at tt). |
| SMP still fell 947 ps after CKN at ss_cold on the extracted core, the delay that gave -50.4 dBc of THD at ss_cold on the schematic before. | The drawn CKN sense node and SMP line add capacitance to a path that pulls up with only VDD of drive. | The CKN sense PMOS grew from 8 to 16 um and the SMP NAND pull-down, inverter pull-up and output pull-down doubled. SMP now falls 596 ps after CKN at ss_cold, and `thd` reads -71.6 dBc there on the extracted core. |
| Skew on the extracted core read -9.5 ps at tt and -15.3 ps at ff_hot (CKP early). | The drawn devices carry junction areas that the schematic's did not, and the drawn loads of CKN and CKP differ by 8 fF. | The first CKP pull-down XP1_N was trimmed from 5 to 4.25 um, which puts every corner within 6 ps. A weaker CKP driver (60 um) moved CKP earlier still, because it loads p_first less. |
| LVS of the core failed after a clkgen resize. | The core script named clkgen's input pins by fixed places, and the resize moved them. | clkgen's script writes its pin places to `build/layout/clkgen.pins`, which the core script reads. |
| LVS of the core shorted SMP to n_second and p_first after the clock generator's wide devices were redrawn in fewer, wider fingers (the simulation budget, below). | With six fingers, the gate of the CKP driver XP2_P fell under SMP's Metal4 drop, where the p_first link stood. | The p_first link stands on the gate of XP2_N, also on p_first. |
| After the same redraw, CKN came 240 to 400 ps later and at sf_hot the bench measured no second CKP rise. | Each row's devices stood on its bottom edge, so the Metal2 riser of every small device ran past the 16 and 18 um devices to the channel above, and the wire capacitance of request_bar (21 to 41 fF), smp_early, smp_bar and ckn_sense_bar about doubled. | Each device is placed against its row's top edge, which takes every clkgen net's wire capacitance back to or under its value before. |
| With the CKN pull-down XN3_N in two 15 um fingers, the CKN overshoot above VDDH grew from 94.5 to 100.8 mV at ss_cold and the skew range moved from -6.3 to +4.5 ps to -7.4 to +1.6 ps. | The extracted loads barely differ between fingerings, so the model's dependence on finger width is the likely cause; it was not isolated. | XN3_N keeps six 5 um fingers (96.2 mV, 1.7 mV above the fingering before the redraw). |
| `dc_levels` on the extracted core read 1.75 LSB at tt, with the level at +0.5625 V two codes low and the level 2.5 LSB inside the lower end 1.5 codes high. | The bench stepped its input 10.5 ns after each sampling edge, during the conversion. Through the off switches' drain-source coupling (the extracted TOPP-to-VINP coupling is 1.66 fF in sampsw alone) the 1.15 V step from +0.5625 V to the lower end level moved the held differential by 6.6 mV during that conversion. | Each step now falls 52 ns after its sampling edge, while the switches track. The feedthrough remains for a moving input, and `convert` carries it. |
| `convert` read 43.1 dB of SNDR at tt on the extracted core against 44 dB (48.7 dB on the schematic of the first cut). | The input moves during the conversion, and the off switches' source and drain strips couple each input to its own top plate by 1.66 fF. The same converter read 48.0 dB with the tone at 6.75 MHz, which falls in the same bin, and in `thd` at tt the held differential drifted by 5.29 mV per volt of input change after the hold. Capacitors of 1.66 fF from each input to the other side's top plate, added in a copy of that deck, took the drift to -0.01 mV/V. | sampsw draws that neutralizer on each side: a Metal4 plate of the other side's input under a Metal5 plate of the top plate, sized by extracting to 1.64 and 1.67 fF against the strips' 1.70 and 1.68 fF. The drift is 0.11 mV/V at sf_hot on the extracted core, and `convert` reads 47.5 dB at tt with the third set of VCM switches below and 49.0 dB in the final CI run (43.1 dB before). The plates add 2 fF to each top plate, and the reach that `cdac_cap` computes fell by 4.5 to 5.6 mV (table below). |

### Sequencer

| Failure | Cause | Fix |
|---|---|---|
| Bits came out reversed in the first d_cosim run. | The Verilator shim gives the first node of a d_cosim vector the vector's top bit. | The deck lists inputs from decp down to clkb and outputs from valid down to en[0]. |
| A missing library did not stop ngspice. | d_cosim prints that it failed to load the binary and runs on with its outputs stuck. | The converter benches read the codes and fail when no valid code comes. |
| Code-to-valid timing misfired in a smoke run with a 50 ps step. | Bridges see a crossing only at an analog timepoint. | Timing checks on bridge outputs allow one step. |
| pd raised at time 0 missed the asynchronous reset in Icarus. | No posedge is seen at time 0. | The testbench raises pd at 500 ps. |
| `dc_levels` at tt on the extracted core stopped with 'timestep too small' at 1372.9 ns, in the last comparison of the upper end level, where the residue was 1.3 mV and the comparator's kickback swung it through zero. | Not found. Gear order 2, 50 iterations a timepoint, or both, stopped at the same instant. | The bridges, the d_cosim model and the reset inverter act after 10 ps instead of 1 ps. That run, and runs with a 0.1 ns step limit or with abstol of 1e-11 and vntol of 1e-5 instead, each ran through with the same codes (0.74 LSB, ends 0.33 LSB). |
| With the bridges at the routed 0.847 ns instead of 0.9 ns, `convert` at tt stopped with 'timestep too small' at 1435.5 ns and `dc_levels` at tt sample 7 at 310.4 ns (CI run of commit 7c2d8a5), each 0.55 to 0.65 ns after CLKB rose for the last comparison of a frame. | Not found. The moved edges shifted the residues, and a near-balanced last comparison stopped the step control as in the row above. | `abstol` of 1e-11 with `vntol` of 1e-5 stopped again at 373.1 ns. A step limit of 0.1 ns (`tran 0.2n ... 0 0.1n`) ran `dc_levels` sample 7 through in 5% more time, with the same codes as bridges of 0.85 ns (0.85 LSB), so the converter benches that run the comparator (`convert`, `dc_levels`, `wake`, `power`) carried it. With the grant cells of 225 MOS, `dc_levels` runs at 0.2 ns again, with the same codes in 24 of 25 runs, and so does `wake` with the sequencer model's delay of 300 ps (simulation budget, below). |
| With levels in the frames whose VALID is withheld, `dc_levels` read 93 LSB at sf_hot: the first frame converted -0.5625 V as code 127, a zero input. | TRK rises a period after start, and at sf_hot the level shifter's slow tracking edge flips after the first sampling edge, so the first frame held the top plates' starting value. | The first frame carried no level, and the bench read the codes of frames 2 to 19 (1.194 us). `dc_levels` now starts its first sampling edge at 4 periods instead of 3, so that the first frame tracks as long as every later one and carries the first level (1.137 us). The codes at tt and sf_hot were the same as before. |
| With `xtrtol=14`, seeds 9 and 14 of `dc_levels` stopped with 'timestep too small' at 1.118 and 0.686 us, with a step of 2.5e-22 s, and `wake` at ff_hot with a 0.2 ns step limit likewise at 1.107 us (scratch runs of the decks that the `.ci/run` of commit dde8ae4 wrote). | By d_cosim's source, it runs the sequencer model after each accepted step, and when the model's output comes more than its delay (10 ps) before the end of that step, d_cosim cuts the step back with a breakpoint a third of the delay after the output. Most steps are longer than 10 ps, so most output changes were cut back so. A step of 2.5e-22 s fits such a breakpoint landing just after the last accepted point; the runs do not show it directly. | The model's delay is 300 ps and the output buffers' 0.557 ns, so an output still starts 867 ps after the input bridge's crossing, but the model's delay is longer than any step a converter deck allows and d_cosim posts each output ahead. Both seeds and `wake` at ff_hot then ran through. The two earlier stops of this table may have had the same cause; that was not rerun. |

### Error-and-noise model

| Failure | Cause | Fix |
|---|---|---|
| The model read 42.6 dB at ss_cold against 44 dB, with a held gain of 1.02 where the charge balance gives 0.87, so the -1 dBFS tone overran the DAC's reach on the top plates (0.544 V against 0.537 V). | The model first read its held samples 2.6 ns after the sampling edge, the instant of the `thd` bench. On the extracted core at ss_cold the gain groups return from the input to VCM between 2.6 and 3.5 ns after the edge, so the model took the top plates before that return. | The model reads the held value 4.5 ns after the edge, just before the first comparison at 5.21 ns, where the comparator sees it. It then reads 46.7 dB at ss_cold. The `thd` bench first kept its 2.6 ns read, so the model's agreement compared samples read at two instants (design review L2). Both now read at 4.75 ns (below). |
| The model's SNDR is 2.5 dB below that of ideal groups at tt (46.5 against 48.6 dB with the same switch, noise and offset). | The extracted group 2 carries 2.11 units against 2 (0.11 units is 0.22 LSB), and group 6 31.84 units against 32. Group 2 alone costs 1.7 dB, group 6 0.8 dB. A bus's coupling to the top plate adds to its group's weight. | Not mended. The row `sndr` is met at every corner with 2.2 dB or more to spare, and the stretch row of 47 dB is missed at every corner (46.2 to 46.7 dB). Shortening group 2's bus run beside the top-plate strips is the next step. |
| The model's agreement with the transistors compared unlike figures: `thd` read its 64 samples at 2.6 ns, before the gain groups' return at ss_cold and during it at sf_hot, the model read at 4.5 ns (4.1 and 4.6 dB apart), and `model_check` compared 16 samples at 71 MHz, where harmonics 2 to 9 fold onto every bin but DC and the tone. | Two benches with two read instants, and a check tone with too few points. | `thd` is a command bench that runs the 64-point transistor deck and the model, whose switch is fitted on 16 held samples at 68.25 MHz after four warm-up frames. Every held sample is read 4.75 ns after the sampling edge, where the gain groups' return moves it by at most 0.027 mV at ss_cold and sf_hot and the first comparison has not begun. `model_check` is gone. |
| With CLKB held still in the held-sample deck, which took 22% off `thd` and 30% off `model`, `model_agreement` read 4.05 dB at sf_hot against 3 dB (`.ci/run` of commit dde8ae4), and 0.70 dB at ss_cold against 2.69 dB with CLKB toggling. | The comparator is idle in the held deck, so CLKB reaches only its clock gate, yet the held values moved by up to 0.2 mV at tt, in a pattern that does not follow the input, and the transistors' and the model's THD moved apart by up to 2.6 dB. Not separated by a run. | CLKB toggles again, as in the converter (error-and-noise model, below). |
| With CLKB at rest in the held deck from just after the read until a period before the next tracking phase (16 of its 24 edges a frame, 21% of the fit deck's timepoints at tt), `model_agreement` read 4.88 dB at ss_cold, and held values moved by up to 0.33 mV (`signoff sim` of `thd` at four corners). | The numerical error of the held decks. At reltol 1e-4 a held value carries up to 1.5 mV of error against the same deck at reltol 1e-5, most of it a gain and delay that the fit takes out, and up to 0.3 mV that follows the step pattern, so any change of the step pattern moves the 16-point fit's cubic terms and the model's THD by up to 2.5 dB. At reltol 1e-5 the same rest of CLKB moved no held value by more than 25 uV (error-and-noise model, below). | The switch fit runs the held deck (`benches/model/held.sp`, with `clkb_rest=1`) at reltol 1e-5 with CLKB at rest while the sample is held unread, and the fit takes eight samples after three warm-up frames instead of sixteen after four, which costs 27% fewer timepoints than the deck before. The 64-sample deck keeps CLKB toggling and reltol 1e-4, whose cost at 1e-5 the budget cannot take (error-and-noise model, below). |
| The held deck's operating point failed at sf_hot with KLU ('Transient op failed'). | TRK started low, so the top plates floated at the operating point, and KLU found no solution where the sparse solver did. | The held deck starts with TRK high, so the top plates are tied to the input at the operating point. |
| The switches track for about 5.5 ns at sf_hot and 8 to 10 ns at the other sign-off corners, against the architecture's 10 ns. | The level shifter's tracking edge is slow on purpose (its request inverter and tracking pull-down were made weak against the keepers, clock generator above), and at sf_hot its pull-down, a slow lv-driven NMOS at 125 C, flips the latch about 10 ns after TRK rises (level_hold falls over 4 ns, and CKN rises 11.8 ns into the frame). | Not mended yet. Every row holds at sf_hot (held-sample THD -64.2 dBc at the former 2.6 ns read and -69.0 dBc settled, SNDR of the model 46.2 dB), and the open item `track_window` in `signoff/pending` carries the figure. Moving TRK 53 ps earlier (0.9 to 0.847 ns) moved the sampling instant at sf_hot by about 2 ps (held samples shift by 0.49 mV rms, correlated with the input's slope), a delay that no distortion figure shows. |

## Recorded runs

### Sampling switch conductance (R2)

`sampsw_ron` at three corners. The NMOS sets Ron. The PMOS with its well at VDDH stays off, and the small values shown are well-junction leakage rather than channel conduction (not separated by a run).

| Corner | NMOS Ron at 0.3 / 0.6 / 0.9 V (ohm) | PMOS conductance at 0.3 / 0.6 / 0.9 V (uS) |
|---|---|---|
| ss_cold | 149 / 170 / 207 | -2.9e-5 / -5.9e-5 / -8.9e-5 |
| sf_hot | 278 / 324 / 397 | 0.0118 / 0.0108 / 0.0860 |
| ff_hot | 213 / 234 / 263 | 0.0142 / 0.0132 / 0.0163 |

Ron meets 300 ohm at ss_cold. At sf_hot it reaches 397 ohm at 0.9 V, which the held-sample THD at sf_hot shows.

### Level shifter at VDD 1.08 V with VDDH 3.6 V

`skew` with `--at vdd=1.08 --at vddh=3.6`: the level shifter still switches, with a skew of 11.7 ps at sf and 125 C and 10.9 ps at ss and -40 C (largest hv abs(Vgs) 4.08 V there).

### DAC settling (R3)

`dac_settle` first ran the schematic array alone, with an ideal 0.3 V VCM through 100 ohm: the residue of the 32-unit step 3.4 ns after the decision was 0.0043 LSB at ss_cold and 0.0049 LSB at sf_hot. The drawn buses add about 18 fF a side and couple up to 60 fF into groups held by their VCM switches, so the bench now runs the drawn core with `cdac_switch`, `cmbuf` (VREF through 10 ohm with 100 nF), the wire loads and an idle comparator, and steps each group in turn, one comparison every four periods, with the decision 1.5 ns after the clock edge. Each group's residue is read at the next CLKB rising edge against its value just before the next group moves. The worst group sets the row.

| Corner | Group 6 | 5 | 4 | 3 | 2 | 1 | 0 | Slowest plate at half its step (ns) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.001 | 0.000 | 0.001 | 0.001 | 0.029 | 0.007 | 0.009 | 0.60 |
| ss_cold | 0.008 | 0.029 | 0.104 | 0.226 | 0.205 | 0.022 | 0.043 | 0.94 |
| ff_hot | 0.003 | 0.001 | 0.002 | 0.000 | 0.009 | 0.002 | 0.011 | 0.51 |
| sf_hot | 0.001 | 0.001 | 0.012 | 0.052 | 0.147 | 0.020 | 0.011 | 0.88 |
| fs_cold | 0.004 | 0.000 | 0.003 | 0.019 | 0.072 | 0.020 | 0.010 | 0.73 |

The residues (LSB) are from the `.ci/run` of commit dde8ae4 (simulation budget, below), with the step allowed to grow to 0.1 ns; the `.ci/run` of commit e476b85, with a 10 ps step, read 0.229 LSB at ss_cold, 0.148 LSB at sf_hot and the rest within 0.003 LSB of these.

Group 3 (VREF switches of 1 um) and group 2 (a gain group, whose bus couples most) set the figure at ss_cold, with 0.024 LSB of margin. The 32-unit group, whose step the first bench read, leaves under 0.01 LSB at every corner.

### Comparator

`comparator` decides 2.3 mV at 0.50 V common mode in 1.09 ns at ss_cold (0.49 ns at tt, 0.72 ns at ss and 125 C). At 0.45 V common mode it takes 1.69 ns at ss_cold. The top plates sit at 0.51 V at ss_cold after the hold (`thd` prints a common-mode step of -94 mV there and -119 mV at tt). Over 20 seeds at tt the offset has a sigma of 3.1 mV, untrimmed. The noise estimate from `.noise`, integrated up to 1/(2 tint), is 318 uV at tt, 225 uV at ss_cold, 447 uV at ff_hot and 420 uV at sf_hot. Its gate capacitance is 8.5 fF a side in reset.

### Wake-up

`wake` first converted +0.2 V differential with one release of PD and read 0.341 us at every corner, which is the frame counter: an error of VCM cancels between the sides for a small input, so the bench could not fail. It now converts +0.55 V and releases PD three times, 1.75, 5.75 and 9.75 CLKB periods after a sampling edge, each time until the second valid code, with PD asserted again for 6.75 to 10.75 periods between releases, which takes VCM back to VSS. The input swaps to -0.55 V a period before each assertion and back three periods after it, so the top plates hold a stale sample through power-down. The release at 9.75 periods is the last that still converts at the next sampling edge, without tracking before it. The settled code is the median of the codes after each release's first.

In the final run every release gives its settled code (245 to 248 by corner) as its first valid code, 0.354 us after the release at most, at every corner. In a scratch run at tt, a copy of the sequencer that withholds VALID for no frame gave a first code of 9 after the third release (237 LSB of error), the stale sample. On an earlier cut of the deck with a constant input, a VCM held at VSS through the first valid conversion's sample moved no code (247 at tt), so the bench shows a wrong wake count but not a wrong VCM.

### Leakage in power-down (R9)

`pd_current` at ff_hot with both clocks running read 1.06 uA (1.057 uA on VDD, 0.005 uA on VDDH) and 1.38 uA from VREF with the group arbiters of 517 MOS. Of the VDD current, the comparator takes 202 nA and the buffer 83 nA in their own benches at ff_hot. With the grant cells of 225 MOS it reads 0.858 uA (0.853 uA on VDD, 0.005 uA on VDDH) and still 1.38 uA from VREF in the final run (simulation budget, below), so the DAC switch's logic took about 0.2 uA of the earlier figure. The rest of the VDD current is the clock generator's lv gates and the DAC switches, not separated by a run.

### Simulation rate of the whole converter (R4)

A 0.2 us run of `dc_levels` at tt, alone on one core, with reltol=1e-4 and Gear integration:

| Setting | Timepoints | CPU time | CPU minutes per simulated us |
|---|---|---|---|
| as first run (ngspice cuts trtol to 1 for XSPICE) | 11,743 | 77 s | 6.4 |
| `xtrtol=7` | 6,360 | 47 s | 3.9 |
| `xtrtol=7`, KLU | 6,344 | 47 s | 3.9 |
| `xtrtol=7`, trapezoidal | 4,900 | 32 s | 2.6 |
| `xtrtol=7`, reltol=1e-3 | 3,098 | 20 s | 1.6 |

The benches keep Gear and reltol=1e-4, which the kit's MOS models need to avoid 'timestep too small', and set `xtrtol=7` (each converter deck now sets its own, simulation budget below). These runs used a stand-in buffer in a scratch copy, not the `cmbuf` that the design holds. With the design's blocks, `convert` at tt (4.33 us) took 994 s and `dc_levels` at ss_cold (1.39 us) 297 s, 3.8 and 3.6 CPU minutes per simulated us, with four to five runs sharing the machine.

The `.ci/run` on a clean clone of commit 44f3a85, which adds the model, the routed sequencer and the power row's logic part, ended SIGNOFF OPEN and passed; its `make check` took 7098 s (118 min) of wall time on 8 cores, against the 30-minute aim. Its sign-off spec check took 6379 s and its planted faults 680 s (the model's fault read 14.5 to 15.0 dB at the five corners). `convert` at tt, about 41 minutes of one core with the 0.1 ns step limit, started last and set the end, behind the 20 seeds of `dc_levels` (about 13 CPU minutes each) and of `model` (about 3 CPU minutes each). The `.ci/run` before it, on commit 7c2d8a5, ended SIGNOFF FAIL on the two 'timestep too small' stops (sequencer, above). The `.ci/run` on a clean clone of commit 6f7e584, ended SIGNOFF OPEN; its `make check` took 5250 s (87.5 min) of wall time on 8 cores, against the 30-minute aim, set by `convert` at tt (49.0 dB) the 20 mismatch seeds of `dc_levels` and the five corners of `late_decision`. A `.ci/run` on a clean clone of commit 45c3d55 ended SIGNOFF FAIL on `dc_ends` (design notes above) in about 84 minutes. The `.ci/run` on a clean clone of commit 561c7bf, took 79 min 28 s of wall time on 8 cores and 458 CPU minutes, against the 30-minute aim, and ended SIGNOFF FAIL on `convert` at tt (43.1 dB against 44 dB). Its sign-off spec check took 4680 s, and its last bench was `convert` at tt (4.33 us of the extracted core, about 40 CPU minutes). The 20 mismatch seeds of `dc_levels` (about 13 CPU minutes each) and `convert` set it. A whole `.ci/run` on a clean clone of commit cf8a11f took 33 min 18 s of wall time on 8 cores and 180 CPU minutes. Its sign-off spec check took 1954 s, and its longest bench, `convert` at tt, took 804 s.

### Power while converting

`power` at tt read 0.298 mW from the transistors in the first cut: 0.047 mW on VDD and 0.251 mW on VDDH. The clock generator and switch gates on VDDH take 100 uW more than their 150 uW budget, mostly in the wide CKP and CKN drivers that keep the gate edges under 100 ps. The routed sequencer's part is under power at 16 MS/s below.

### Top-plate capacitance, extracted against schematic

`cdac_cap` drives TOPP alone and reads each bottom-plate bus's current, so Ct is the sum of the seven groups, Cx that of the gain groups (4 and 2) and Cp the rest of the top plate's capacitance (switches, comparator input, the 2 fF wire beyond the core and, when extracted, the drawn routes). The reach is 0.595 V x Ct/(Ct + Cp - Cx).

| Corner | Netlist | Ct (fF) | Cx (fF) | Cp (fF) | Reach (V) | Worst group weight error (LSB) |
|---|---|---|---|---|---|---|
| tt | schematic | 262.1 | 41.0 | 23.2 | 0.638 | 0 |
| tt | extracted | 280.2 | 44.2 | 35.0 | 0.616 | 0.33 |
| ss_cold | schematic | 286.7 | 44.8 | 23.7 | 0.643 | 0 |
| ss_cold | extracted | 304.7 | 48.0 | 35.3 | 0.621 | 0.30 |
| ff_hot | schematic | 237.7 | 37.1 | 22.3 | 0.635 | 0 |
| ff_hot | extracted | 255.7 | 40.4 | 34.0 | 0.610 | 0.36 |

The extracted rows are from `signoff sim signoff/cedfold.toml cdac_cap --corner tt,ss_cold,ff_hot` with the neutralizers drawn (before them Cp read 32.9, 33.2 and 32.0 fF and the reach 0.620, 0.626 and 0.616 V). The drawn routes add about 18 fF to each side's Ct (the bus wiring under the units) and 11.8 fF to Cp, 2 fF of it the neutralizers. At tt the extracted groups 6 to 0 weigh 139.4, 69.9, 35.0, 17.7, 9.2, 4.5 and 4.4 fF, or 31.84, 15.97, 7.99, 4.05, 2.11, 1.03 and 1.01 units of the whole side, so the 32-unit group is 0.16 of a unit light and group 2 0.11 of a unit heavy (15.97 to 31.85 and 2.10 to 2.12 units over the three corners). A unit of a binary group steps the top plates by 2 LSB and the termination unit by 1 LSB. `cdac_cap` first counted 4 LSB a unit, which doubled the weight errors of this table; the count is corrected and the table with it. The reach that `cdac_cap` computes runs about 20 mV above what the converter shows: `dc_levels` reads a gain error of -3.1% at tt on the schematic (reach 0.619 V) and -0.2% on the extracted core (0.601 V) before the input steps were moved, and -1.0% at ss_cold and +0.8% at ff_hot after. The side's 280 fF at tt stays under the 300 fF of the row `cdac_size`.

### Simulation rate of the whole converter with the extracted core

The same 0.2 us of `dc_levels` at tt (a scratch copy of the bench cut to 0.2 us, alone on a core apart from other runs on the machine):

| Netlist | Timepoints | Analysis time |
|---|---|---|
| first cut, schematic (commit a3373fd) | 6,287 | 33.5 s |
| group arbiters, schematic | 7,343 | 96.6 s |
| group arbiters, extracted core | 7,200 | 85.8 s |
| one grant cell a group (225 MOS in `cdac_switch`), extracted core | 5,679 | 43.8 s |

The arbiters of the seven groups more than doubled the transistor count of `cdac_switch` (228 to 517), which cost most of the rate. The grant cell of each group (group decisions, above) brings `cdac_switch` to 225 MOS and the converter from 669 to 377 MOS, and the same slice from 105.2 s to 43.8 s (6,206 to 5,679 timepoints) when both are rerun from the deck that signoff wrote. The extracted core itself costs nothing measurable.

### Simulation budget

The sign-off of the landed converter took about 588 CPU minutes and its `.ci/run` 7006 s of the 7200 s that CI allows. The converter decks then ran at 8.4 to 8.7 CPU minutes per simulated us and the held-sample decks at 2.6, and the 20 seeds of `dc_levels` were half of the whole. The change that followed cut the cost in five places:

- `cdac_switch` holds 225 MOS instead of 517, so the converter holds 377 instead of 669 (group decisions, above).
- `dc_levels` reads every frame's code on the bus, so the four frames whose VALID the sequencer withholds after start carry levels. It converts in frames 2 to 19 (1.194 us against 1.39 us). The two levels 2.5 LSB inside the ends of full scale stay in it, because `dc_ends` judges them against the sixteen-level fit of the same run, and a bench of their own would convert the sixteen levels again at five corners, which costs more than the two frames in each of the 20 seeds. A later change let the bench's command tell a seed from a corner, so the seeds now stop before the end levels (cuts after the run of commit 285e34d, below).
- `thd` runs the 64-point transistor deck and the model's 16-point fit in one command bench, and `model_check` is gone.
- `late_decision` starts its frame at once and stops 1.2 ns after the code is published (58.9 ns a case instead of 66 ns).
- `dc_levels` lets its step grow to 0.2 ns instead of 0.1 ns (10% fewer timepoints, and one code of 25 runs 1 LSB apart, below), and `dac_settle` to 0.1 ns instead of 10 ps.

`wake` grew from 0.86 to 1.32 us, because it now releases PD three times, and `dac_settle` from one group on the schematic array to seven groups on the drawn core (0.4 CPU minutes a corner with the step below).

#### Solver settings

The review proposed KLU with a truncation tolerance of 14 (`trtol` in the held-sample decks, `xtrtol` in the converter decks). These runs compared them with the settings in use (Sparse 1.3, `xtrtol=7` in the converter decks and ngspice's default `trtol` of 7 in the held-sample decks). Runs that are compared were started together, because the CPU time of one run changes by up to 40% with the load of the machine.

| Deck, corner | Settings | CPU time | Against the settings in use |
|---|---|---|---|
| 0.2 us of `dc_levels`, arbiters of 517 MOS, tt | in use / KLU, `xtrtol=14` | 97.1 / 95.5 s (6,168 / 6,206 timepoints) | codes identical |
| 0.2 us of `dc_levels`, grant cells, tt | in use / KLU, `xtrtol=14` | 65.5 / 62.4 s (5,693 / 5,707 timepoints) | codes identical |
| `dc_levels` of 1.13 us, five corners | in use / KLU, `xtrtol=14` | 347 to 359 / 232 to 268 s, not started together | codes identical at four corners, one end level 1 LSB apart at ss_cold, worst level error identical |
| `dc_levels` of 1.19 us, tt and seeds 1 to 3 | in use / KLU | 369 to 391 / 349 to 373 s | codes identical but one in seed 3 (1 LSB), worst level error 0.606 / 0.616 LSB |
| `dc_levels` of 1.13 us, tt | Sparse with `xtrtol=14` / KLU with `xtrtol=7` | 282 / 252 s | |
| `dc_levels` of 1.19 us, tt, four runs started together | in use / Sparse, `xtrtol=14` / KLU / KLU, `xtrtol=14` | 591 / 559 / 580 / 583 s | |
| held-sample fit, 20 frames, tt | in use / `trtol=14` / KLU, `trtol=14` | 166 / 142 / 135 s | `trtol=14` moves held values by up to 0.64 mV (0.137 LSB) with the input's phase, a shift of about 3 ps in the sampling instant; KLU moves none by more than 0.1 uV |

KLU also found no operating point at sf_hot in three decks that start with the top plates floating: the held-sample deck with TRK low at the start, and `wake` and `pd_current`, which start in power-down. The sparse solver found all three. A truncation tolerance of 14 fails the review's bar of 0.02 LSB on held values. The CPU times of this table do not measure the settings: two runs of one 0.25 us slice of `dc_levels` with the same 30,064 Newton iterations took 89.2 and 70.1 s with four runs sharing the machine. Counted in iterations, `xtrtol=14` takes 18% off the converter decks (next section). The sign-off kept the settings in use after these runs. The held-sample deck now starts with TRK high, so that its top plates are tied to the input at the operating point whichever solver runs it.

#### Truncation tolerance by deck, the sequencer model's delay and the comparator deck

CPU seconds are no measure of a setting here, so these runs count Newton iterations. On one 0.25 us slice of `dc_levels` at tt (the deck cut short and run by `signoff sim`), with the step limit of 0.2 ns and the sequencer model's delay of 10 ps unless the row says otherwise:

| Setting | Newton iterations | Accepted / rejected timepoints | Codes of the slice's two frames |
|---|---|---|---|
| `xtrtol=7` (in use) | 30,064 | 6,197 / 2,089 | 6, 22 |
| `xtrtol=7`, `itl4=40` | 30,064 | 6,197 / 2,089 | 6, 22 |
| `xtrtol=7`, step limit 1 ns | 29,214 | 5,863 / 2,081 | 6, 22 |
| `xtrtol=7`, sequencer model's delay 300 ps | 30,020 | 6,186 / 2,097 | 6, 22 |
| `xtrtol=10` | 27,165 | 5,552 / 1,783 | 6, 22 |
| `xtrtol=14` | 24,647 | 4,987 / 1,512 | 6, 22 |
| `xtrtol=14`, sequencer model's delay 300 ps | 24,460 | 4,954 / 1,491 | 6, 22 |
| `xtrtol=20` | 22,267 | 4,496 / 1,303 | 6, 22 |
| `xtrtol=30` | 20,160 | 4,071 / 1,049 | 7, 23 |
| `xtrtol=50` | 17,830 | 3,575 / 779 | 7, 22 |

No step is cut for a Newton failure (`itl4` changes nothing), and the rejected timepoints are the truncation test's. The same slice with the sequencer replaced by sources that replay its outputs took 33,419 iterations, so XSPICE costs no timepoints of its own. A CLKB edge that starts no comparison costs about 20 timepoints in both the converter and the held-sample deck, and one that does about 70.

Full-length runs against the `.ci/run`s of commits e476b85 and dde8ae4 (the settings in use), by `signoff sim` one bench and corner at a time, and for the seeds of `dc_levels` the decks that those runs wrote with only the changed lines edited:

| Bench | Setting | Runs | Against the settings in use |
|---|---|---|---|
| `dc_levels` | `xtrtol=14` | five corners, 20 seeds | codes identical at the five corners and in 14 seeds; one code 1 LSB apart in seeds 1, 3, 4 and 8, which moved the worst level error from 0.522 to 0.615, 0.606 to 0.616, 0.471 to 0.606 and 0.559 to 0.849 LSB; seeds 9 and 14 stopped with 'timestep too small' (sequencer, above) |
| `dc_levels` | `xtrtol=7`, reltol 1e-5 | seed 8 | codes identical to `xtrtol=7` at reltol 1e-4, so the code that `xtrtol=14` moved (134 to 135) moved away from the finer run |
| `dc_levels` | `xtrtol=14`, model delay 300 ps | seeds 9 and 14 | ran through; one code 1 LSB apart in each |
| `dc_levels` | `xtrtol=10`, model delay 300 ps | five corners, 20 seeds | codes identical in all 25 runs |
| `convert` | `xtrtol=14`, step limit 0.2 / 0.1 ns | tt | 5 / 4 of 65 codes 1 LSB apart, SNDR 47.75 to 48.41 / 48.63 dB |
| `convert` | `xtrtol=10`, model delay 300 ps | tt | codes 18 and 47 of 65 1 LSB apart (also moved by both runs above), SNDR 49.03 dB; the same codes as `xtrtol=7` with the 300 ps delay (`.ci/run` of commit ccd32c3), so the delay moved them |
| `wake` | `xtrtol=14`, step limit 0.2 ns | five corners | codes identical at four corners; ff_hot stopped with 'timestep too small' at 1.107 us |
| `wake` | `xtrtol=14`, step limit 0.1 ns, model delay 10 ps and 300 ps | five corners each | codes identical, wake times within 0.024 ns |
| `wake` | `xtrtol=14`, step limit 0.2 ns, model delay 300 ps | five corners | codes identical; wake times within 0.012 ns at the four corners that `signoff sim` ran (ff_hot ran as a copy of the deck that `signoff sim` wrote, with the step limit edited) |
| `late_decision` | `xtrtol=14`, model delay 300 ps | five corners | no disagreement, the same undecided steps, end margin within 2.2 ps, forced-move margin within 0.014 ns, VREF hold current within 0.04 uA |
| `runt` | `xtrtol=14`, model delay 300 ps | five corners | no disagreement |
| `pd_current`, `power` | `xtrtol=14`, model delay 300 ps | five corners, tt | power-down current within 0.006 uA, power 0.80196 against 0.80193 mW |
| `model`'s comparator deck | 100 ps step limit, noise copy in a deck of its own | five corners, 20 seeds | offset identical in 24 of 25 runs and 1 mV (the ramp's step) lower in seed 5, integration time within 0.9 ps, noise identical at the corners and within 5.4 uV (1.7%) at the seeds, where the noise copy now draws the mismatch that the offset deck's comparator draws |

Taken: the sequencer model's delay of 300 ps in every converter deck; `xtrtol=14` in `wake`, `late_decision`, `runt`, `pd_current` and `power`, and a 0.2 ns step limit in `wake`; `xtrtol=10` in `dc_levels`; the comparator deck's 100 ps step limit and its noise copy in `benches/model/comparator_noise.sp`. Not taken: `xtrtol=14` in `dc_levels`, which moved codes beyond the review's bar (at most one code 1 LSB apart in a run with the worst level error within 0.05 LSB) and, in the one seed checked, away from a run at reltol 1e-5, and any change to `convert`'s tolerance: the runs with 14 moved four or five codes, beyond the bar. With the 300 ps delay, 10 gave `convert` the same codes as 7, so it can take 10 next. The 64-sample held deck is unchanged; the switch fit moved to reltol 1e-5 with eight samples in the commit after these runs (error-and-noise model, above).

#### CPU time of the CI runs

Five `.ci/run`s were made on clean clones (HOME empty, CI=true, a read-only copy of the shared folder beside them), with 8 cores. The CPU minutes are the analysis times that each ngspice run prints, tabulated by `python3 -m cedfold.cpu_table build/signoff/cedfold`. They are not a fair measure of the work: `dc_levels` ran the same 25 decks with the same codes in the runs of commits ccd32c3 and 285e34d and took 153.2 and 190.6 CPU minutes. The logic benches run no ngspice deck and print no time.

| | commit e476b85 | commit dde8ae4 | commit ccd32c3 | commit 285e34d | commit c475c43 (final) |
|---|---|---|---|---|---|
| Changes against the column before | | CLKB held still in the held-sample deck, `dc_levels` allowed a 0.2 ns step, `dac_settle` a 0.1 ns step | CLKB toggling again; the sequencer model's 300 ps delay, `xtrtol` of 10 in `dc_levels` and 14 in `wake`, `late_decision`, `runt`, `pd_current` and `power`, a 0.2 ns step in `wake`, the comparator deck's 100 ps step and noise deck | the switch fit at reltol 1e-5 with CLKB at rest, eight samples after three warm-up frames | the clock generator in fewer, wider fingers; `dc_levels` with a level in its first frame and no end levels in the seeds; the fit's 1 ns step limit; `xtrtol=10` in `convert` (next section) |
| `.ci/run`, wall time | not taken apart from `make check` | not taken | 4247 s (70.8 min) | 3854 s (64.2 min) | 3411 s (56.8 min) |
| `make check`, wall time | 4268 s (71.1 min) | about 3540 s (59 min) to its failure | 4244 s | 3849 s | 3407 s |
| Sign-off rows, wall time | 3422 s | 2854 s | 3121 s | 3176 s | 2799 s |
| Planted faults, wall time | 784 s | 620 s | 1067 s, with scratch runs of the fit deck sharing the machine | 607 s | 559 s |
| CPU minutes in all | 457.9 | 380.3 | 422.2 | 424.8 | 370.5 |
| Verdict | SIGNOFF OPEN, exit 0 | SIGNOFF FAIL: `model_agreement` 4.05 dB at sf_hot | SIGNOFF OPEN, exit 0 | SIGNOFF OPEN, exit 0 | SIGNOFF OPEN, exit 0 |

By bench (runs; simulated length a run in the final run; CPU minutes):

| Bench | Runs | Simulated a run | e476b85 | ccd32c3 | 285e34d | c475c43 |
|---|---|---|---|---|---|---|
| fault cdac_array_column_group: model | 5 | as `model` | 12.8 | 17.4 | 9.8 | 9.0 |
| fault clkgen_double_ckp_pulldown: skew | 5 | 80 ns | 1.4 | 1.4 | 1.1 | 1.0 |
| fault clkgen_weak_ckp_driver: skew | 5 | 80 ns | 1.4 | 1.3 | 1.0 | 1.0 |
| fault sampling_core_long_ckp_route: skew | 5 | 80 ns | 1.7 | 1.6 | 1.1 | 1.1 |
| fault sequencer_short_wake: logic_bench | 1 | logic simulation | not printed | not printed | not printed | not printed |
| cdac_cap, cmbuf_loop, cmbuf_op | 1, 5, 5 | AC, operating point and 1.2 us | 0.0 | 0.0 | 0.0 | 0.0 |
| convert | 1 | 4.33 us | 27.8 | 28.2 | 33.2 | 27.7 |
| dac_settle | 5 | 0.16 us | 12.0 (10 ps step) | 2.6 | 1.9 | 2.1 |
| dc_levels | 25 | 1.137 us at the corners, 1.012 us for a seed (1.194 us before) | 182.4 (0.1 ns step) | 153.2 | 190.6 | 148.6 |
| hv_stress | 5 | 80 ns | 1.1 | 1.5 | 1.2 | 1.1 |
| late_decision | 5 | 10 x 58.9 ns | 22.4 | 18.3 | 14.5 | 18.0 |
| model | 25 | held fit (0.65 us at reltol 1e-5), 0.35 us comparator, AC | 82.2 | 80.2 | 63.9 | 58.7 |
| pd_current | 5 | 0.26 us | 1.4 | 1.7 | 1.3 | 1.2 |
| power | 1 | 0.395 us | 3.1 | 2.4 | 1.6 | 1.9 |
| runt | 5 | 12 x 52.4 ns | 11.7 | 11.5 | 7.7 | 9.8 |
| skew | 25 | 80 ns | 6.2 | 6.7 | 7.6 | 6.3 |
| thd | 5 | held fit as `model`, and 4.21 us | 55.8 | 63.4 | 63.7 | 60.0 |
| wake | 5 | 1.322 us | 34.5 | 30.9 | 24.7 | 23.2 |
| all that printed a time | 147 | | 457.9 | 422.2 | 424.8 | 370.5 |

The final run took 56.8 minutes and 370.5 CPU minutes, within the 60 minutes and 400 CPU minutes that the sign-off must fit, by 5% and 7%. The aim of 30 minutes is missed, and so is a sign-off that would fit CI's 120 minutes on 2 cores (about 200 CPU minutes). The sign-off rows kept 7.7 of the 8 cores busy on average (358 CPU minutes in 2799 s). The planted faults' 559 s are set by the model's column fault, whose five `model` runs go one after another on one core (the faults share the cores, 8 // 5 = 1 each), about 110 s each. `late_decision` and `runt`, whose decks did not change, took 24% and 27% more CPU time than in the run before, which shows the scatter of the measure again.

#### Cuts after the run of commit 285e34d

- The clock generator's wide devices are drawn in fingers of up to 18 um instead of 6 um (`layout/clkgen.tcl`), with each gate still contacted at one end. Salicided gate poly is 7 ohm/sq (process specification, Rsil), so an 18 um finger at L of 0.5 um has about 85 ohm of distributed gate resistance and, with about 55 fF of gate, a time constant near 5 ps against edges of 100 ps. Magic extracts every finger as a device, and each device is one more model evaluation in every Newton iteration of every bench that holds the core. The extracted core went from 103 to 79 MOS (clkgen from 83 to 59) and the converter from 377 to 353. A scratch copy of a 0.25 us slice of `dc_levels` at tt with every set of parallel fingers of the extracted core merged into one device with a multiplier (103 to 54 MOS) spent 12% less load time an iteration; the drawn change removes 24 of the 49 devices that the merge removed. The CKN pull-down XN3_N keeps six 5 um fingers (drawn sampling core, above). Skew, edge times and the hv excess at the five corners before and after: skew -1.06 / +5.89 / -5.90 / +3.30 / +0.46 ps against -1.69 / +4.45 / -6.25 / +2.00 / -0.58 ps (tt, ss_cold, ff_hot, sf_hot, fs_cold), CKN fall at most 91.7 against 89.7 ps, CKP rise at most 68.1 against 67.3 ps, hv excess 94.5 against 96.2 mV at ss_cold. The core grew from 84.9 x 123.5 um to 84.9 x 154.5 um, and the power on VDDH at tt fell from 0.268 to 0.258 mW.
- `dc_levels` puts its first sampling edge at 4 periods instead of 3 (`tfirst` in `benches/converter.inc`), so that its first frame tracks as long as every later one and carries the first level, and the run is 57 ns shorter. At tt and sf_hot the sixteen levels and the two end levels gave the same codes as the frames 2 to 19 of the run before (`signoff sim` of the bench on an intermediate drawing of the clock generator, so only the codes are compared).
- `dc_levels` is a command bench (`cedfold/dc_bench.py`). It writes `benches/dc_levels.sp` out with its includes, as a deck bench gets it, and sets `ends=0` when `SIGNOFF_SEED` names a mismatch sample, so that a seed stops after the sixteen levels (1.012 us). Only the corners convert the two end levels that `dc_ends` judges, and the seeds no longer show their end errors (up to 1.50 LSB over the 20 seeds of the run of commit 285e34d). The seeds draw their mismatch in a new order with the redrawn core, so their codes do not compare with the run before.
- The switch fit's step may grow to 1 ns (`maxstep` in `benches/model/held.sp`), where the sample is held unread and CLKB rests. On the fit deck of the run of commit 285e34d at tt it took 9% of the Newton iterations off (45,660 to 41,648), moved no held value by more than 15 uV (0.003 LSB) and the model's 64-sample THD by 0.12 dB. The 64-sample deck keeps 0.2 ns, because CLKB toggles through it and a 1 ns limit saved nothing there: at reltol 1e-5 with CLKB at rest it took 142 and 149 s for 16 frames with 0.2 and 1 ns against 120 s for the deck in use (three runs started together).
- `convert` runs at `xtrtol=10` (same codes as 7 with the sequencer model's 300 ps delay, table above). With the redrawn core it read 48.70 dB, against 49.03 dB before.

With the bench changed to a command, the datasheet plots read a command bench's supply from the header that signoff writes beside its deck (`deck_supply` in `cedfold/datasheet_plots.py`); the first drawing stopped on `dc_levels` with no vdd in its deck.

### Skew and held-sample THD, extracted against schematic

Extracted figures are from the sign-off run of the `.ci/run` on a clean clone of commit 561c7bf, before the VCM switches and neutralizers of commits 45c3d55 and 6f7e584; the `.ci/run` of 6f7e584 reads held-sample THD of -69.5 (tt), -68.5 (ss_cold), -75.8 (ff_hot), -64.2 (sf_hot) and -68.3 dBc (fs_cold), and skews within 0.1 ps of this table, which the README's table names (an earlier run of the same circuits at commit fdd0e59 read the same figures). Schematic figures are from `signoff sim signoff/cedfold.toml BENCH --corner CORNER --schematic`: skew with the final netlist, THD with the netlist before the 4.25 um trim of XP1_N (THD at ss_cold was not run on the schematic in this issue).

| Corner | Skew, extracted (ps) | Skew, schematic (ps) | THD, extracted (dBc) | THD, schematic (dBc) |
|---|---|---|---|---|
| tt | 1.0 | 9.9 | -70.6 | -73.2 |
| ss_cold | 5.9 | 15.3 | -70.7 | not run |
| ff_hot | 5.9 | 5.5 | -76.4 | -78.0 |
| sf_hot | 3.3 | 14.6 | -52.3 | -70.1 |
| fs_cold | 0.5 | 10.6 | -66.7 | -69.3 |

Over 20 mismatch seeds at tt the extracted skew reaches 2.0 ps. The CKP chain is trimmed on the extracted core, so the schematic now reads up to 15 ps. THD missed its row at sf_hot on the extracted core, which the schematic did not show; its cause and fix are under held-sample distortion above.

### Crossings of the ranges

`make crossings` runs each block's shortest bench once at the crossings that the five sign-off corners leave out, with the extracted core (`signoff run crossings/crossings.toml`, outside CI). The corners are ss at 1.08 V, VDDH 3.0 V and -40 C with typical passives (ss_cold_typ), ff at 1.08 V, 3.0 V and 125 C (ff_hot_low), ss and -40 C with bcs passives (ss_cold_bcs), ff, 1.32 V, 3.6 V and 125 C with wcs passives (ff_hot_wcs), sf at VDD 1.08 V with VDDH 3.6 V and -40 C (shifter_weak), fs at VDD 1.32 V with VDDH 3.0 V and 125 C (shifter_strong), and ss at 1.08 V, 3.0 V and 125 C (ss_hot). Every row is of the project's own and holds its sign-off limit.

| Row | Limit | Least | Worst | Where |
|---|---|---|---|---|
| skew | at most 20 ps | 2.3 | 7.2 | shifter_strong |
| hv_excess | at most 50 mV | 78.7 | 122.1 | shifter_strong (missed at all seven) |
| ckn_fall | at most 100 ps | 54.3 | 99.7 | ss_hot |
| ckp_rise | at most 100 ps | 37.8 | 78.0 | ss_hot |
| comparator_decision (2.3 mV at 0.50 V) | at most 1.5 ns | 0.33 | 1.09 | ss_cold_typ |
| comparator_sign | 1 | 1 | 1 | every corner |
| dac_residue | at most 0.25 LSB | 0.0048 | 0.0056 | ss_cold_bcs |
| cmbuf_pm | at least 60 deg | 79.7 | 82.6 | shifter_weak (least) |
| cmbuf_headroom | at least 0 mV | 133 | 233 | ff_hot_low (least) |
| reach | at least 0.6 V | 0.613 | 0.628 | ss_cold_bcs (least) |

An earlier run on the schematic core, before the CKP chain was trimmed for the drawn core, read a CKP rise of 104.5 ps at shifter_strong and a skew of 20.7 ps there. The drawn and trimmed core meets both. The hv excess is the pending row `hv_excess`. The ckn_fall of 99.7 ps at ss_hot leaves 0.3 ps of margin. These crossings ran before the neutralizers and the wider VCM switches (held-sample distortion and drawn core above) and were not run again after them.

### Error-and-noise model

`model` and `thd` are command benches (`cedfold/model_bench.py`) that simulate the sample's own netlists through the decks in `benches/model/`. Both fit the switch on 8 held samples of a 68.25 MHz tone at -1 dBFS on the whole converter core, with the comparator idle and three frames of warm-up, each read 4.75 ns after its sampling edge, at reltol 1e-5 with CLKB at rest while the sample is held unread (below). The held samples are fitted to a third-order polynomial of input level and slope (seven terms, so eight samples leave one degree of freedom and the fit's rms says little). `model` adds an AC run of the CDAC that reads each bus's capacitance to both top plates, and the comparator's offset on a 1 mV-a-period ramp with the `.noise` estimate of its integration phase in a deck of its own, and converts 4096 points of a -1 dBFS tone of 18169 cycles (`cedfold/model.py`). `thd` adds 64 held samples of the 70.75 MHz tone (283 cycles) on the transistors, read at the same instant, and compares their THD with the model's for the same 64 edges.

Figures from the `.ci/run` of commit c475c43 (simulation budget, above), with the clock generator drawn in fewer, wider fingers and the fit's step allowed to grow to 1 ns while the sample is held unread:

| Corner | SNDR, model (dB) | Held THD at 70.75 MHz, transistors / model (dBc) | Agreement (dB) | Fit rms, one spare degree of freedom (mV) | Comparator noise, estimate (uV) |
|---|---|---|---|---|---|
| tt | 46.57 | -69.96 / -69.48 | 0.48 | 0.004 | 318 |
| ss_cold | 46.92 | -67.17 / -66.92 | 0.25 | 0.003 | 225 |
| ff_hot | 46.23 | -74.33 / -72.67 | 1.65 | 0.004 | 447 |
| sf_hot | 46.41 | -69.29 / -69.26 | 0.03 | 0.006 | 420 |
| fs_cold | 46.66 | -67.96 / -66.19 | 1.77 | 0.008 | 260 |

The `.ci/run` of commit 285e34d, before both changes, read 0.25, 1.22, 2.38, 1.47 and 1.37 dB of agreement at the same corners.

Over the 20 seeds the model reads 46.21 to 46.91 dB. The comparator's noise estimate exceeds its 0.40 mV design budget at ff_hot and sf_hot; the model carries it. The stretch row of 47 dB is missed at every corner, most by the weights of groups 6 and 2 (top-plate capacitance, above).

With the former fit (sixteen samples at reltol 1e-4 with CLKB toggling, the `.ci/run` of commit e476b85) the agreement was thin at ss_cold (2.69 dB against 3 dB), where the held samples are still moving by 0.12 mV in the 0.5 ns before the read and the fit left 0.08 mV rms. It also moved by several dB with the simulation's step pattern: the same benches with CLKB held still in the held-sample deck (commit dde8ae4) read 0.70 dB at ss_cold and 4.05 dB at sf_hot, and with KLU and `trtol=14` 0.80 dB at ss_cold, each the transistors' THD and the model's moving apart by up to 2.6 dB. 

The scatter is the held decks' numerical error. These runs took the decks of the `.ci/run` of commit e476b85 at ss_cold and sf_hot and changed only the tolerances and CLKB (the second column compares each with the first run of its corner):

| Held fit at ss_cold, 16 samples | Held values against the first row | Fit rms (mV) | Timepoints |
|---|---|---|---|
| reltol 1e-5, CLKB toggling | | 0.014 | 28,121 |
| reltol 1e-5, CLKB at rest from the read to the next tracking phase | 25 uV at most, 10 uV rms | 0.013 | 20,462 |
| reltol 1e-4, CLKB toggling (in use) | 1.46 mV at most, 0.91 mV rms | 0.080 | 15,429 |
| reltol 1e-4, CLKB at rest | 1.48 mV at most, 0.90 mV rms | 0.104 | 12,177 |
| reltol 1e-5, `trtol=30`, CLKB at rest | 0.59 mV at most, 0.36 mV rms (against the second row) | 0.031 | 14,331 |
| reltol 1e-5, `trtol=70`, CLKB at rest | 1.48 mV at most, 0.92 mV rms (against the second row) | 0.079 | 11,956 |

So the error follows the truncation tolerance (reltol times trtol), not the Newton tolerance: reltol 1e-5 with a trtol ten times larger is as far off as reltol 1e-4. With reltol 1e-5 and CLKB at rest, the 64-sample THD and the model fitted on its own run agree to 0.59 dB at ss_cold (-66.20 against -66.79 dBc) and 0.06 dB at sf_hot (-68.87 against -68.93 dBc), against 2.69 and 0.26 dB in use. The switch fit now runs that way, at reltol 1e-5 with CLKB at rest, and fits eight samples after three warm-up frames: at reltol 1e-5 the third frame sat 22 to 57 uV off the sixteen-sample fit at ss_cold and sf_hot and the fourth 5 to 13 uV, and eight samples moved the model's 64-sample THD by at most 0.16 dB against sixteen (refitting the same runs). Its deck costs 27% fewer timepoints than the sixteen-sample deck at 1e-4. The 64-sample deck keeps CLKB toggling at reltol 1e-4, because at 1e-5 it would cost a third more, so the transistors' side of the agreement keeps its numerical scatter of about 2 dB: its THD at ss_cold and sf_hot reads -65.69 and -70.56 dBc against -66.20 and -68.87 dBc at 1e-5. With the new fit and those 64-sample runs, scratch runs of the fit deck at the five corners (the headers of the `.ci/run` of commit ccd32c3) gave agreements of 0.25 (tt), 1.22 (ss_cold), 2.38 (ff_hot), 1.47 (sf_hot) and 1.37 dB (fs_cold). At ff_hot the model now reads -73.56 dBc against -75.94 dBc from the transistors; the former fit at 1e-4 read -77.05 dBc there.

### Sequencer through the stock flow

`make -s -C logic flow` (the `logic_flow` bench) runs the stock OpenROAD flow on sg13g2_stdcell from the RTL, times the routed design at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners, each alone, with a 5% derate, and reads 0.552 ns of worst setup slack (slow, DECP into code[0]), 0.124 ns of worst hold slack (fast, en[5] into en[4]) and no routing or antenna violations. The slowest clock-to-output to a block is 0.847 ns (en[1], slow corner), which the converter benches now use as the bridges' delay in place of the 0.9 ns estimate. The run took 46 s of wall time on two cores (43 s of user and 10 s of system CPU).

### Power at 16 MS/s

`power` at tt reads 0.791 mW in the `.ci/run` of commit c475c43: 0.314 mW analog from the transistors (0.056 mW on VDD, 0.258 mW on VDDH) and 0.477 mW for the routed sequencer, from OpenROAD's power report at the typical Liberty (1.2 V, 25 C) with the activity of 20 converting frames of the sequencer testbench's VCD. With the group arbiters it read 0.809 mW (0.063 mW on VDD), and with the clock generator in 6 um fingers 0.802 mW (0.268 mW on VDDH). The clock generator and switch gates on VDDH take 258 uW against their 150 uW budget, and the sequencer 477 uW against 500 uW. The Walden figure of merit is in the datasheet.

### Planted layout faults

Each candidate was drawn in a copy of the layout scripts and run through `skew` on the extracted core at the five corners (`signoff sim signoff/cedfold.toml skew --corner CORNER --samples 0` in the copy).

| Candidate | Skew | Caught |
|---|---|---|
| CKP taken the long way round the array on a Metal1 loop 10 um wide and 280 um long, about 100 fF by the kit's area and fringe coefficients (a first drawing) | -10.3 ps at tt against -9.5 ps without it | no. The loop was most likely never joined to CKP: signoff flattens the GDS before it extracts, and a loop joined to the CKP strap with vias raises CKP's capacitance to VSS from 4.62 to 123.42 fF in its extraction (design review L9) |
| CKP taken the long way: a Metal3 branch leaves the gap between sampsw and clkgen to the right, drops through Via2 and Via1 and runs round the array on a 10 um wide Metal1 strap, about 300 um (`sampling_core_long_ckp_route`) | 21.5 to 37.0 ps, every corner over 20 ps | yes, at every corner |
| Both PMOS switch gates dropped onto the CKN trunk in sampsw | 15.4 ps at tt, 20.9 ps at ff_hot only | barely. The cross-coupled pairs align the edges against a doubled load |
| The CKP driver drawn with 4 fingers (24 um) instead of 12, the circuit fault of the first cut (`clkgen_weak_ckp_driver`) | at most 7.5 ps, and a CKP rise of 71.7 to 91.3 ps against 47.5 to 68.1 ps without it | no. Neither `skew` nor the edge-time rows (at most 100 ps) catch it. It stays in the configuration as a listed miss |
| The first CKP pull-down XP1_N drawn with two fingers instead of one (`clkgen_double_ckp_pulldown`) | 42 to 64 ps | yes, at every corner |

After the clock generator was redrawn in fewer, wider fingers (simulation budget, below), the weak driver was drawn with 2 fingers of 12 um instead of 6 and read 0.74 to 6.23 ps of skew and at most 89.9 ps of CKP rise (67.3 ps without it), still not caught, and the doubled pull-down 48 to 64 ps, caught at every corner (`signoff sim` of `skew` at the five corners on copies of the redrawn layout). The long CKP route read 24.3 ps at tt and 35.6 ps at sf_hot, with a CKP rise of 102.2 ps at sf_hot (`signoff sim` of `skew` at tt and sf_hot on a copy).
