# Design notes

Each failure met while designing is kept here with its cause and fix, block by block, followed by the runs that the design review asked for. A run is named by its bench and corner, as `signoff sim signoff/cedfold.toml BENCH --corner CORNER` runs it.

## Failures and fixes

### Clock generator and switches

| Failure | Cause | Fix |
|---|---|---|
| The skew bench's operating point failed when the bench started in hold. | The top plates float in hold and have no DC path. | The bench starts inside a tracking phase. The converter benches use `rshunt=1e12` instead (see below). |
| A batch run took 101 s. | Without a closing `quit` the transient ran twice. | The bench ends its control block with `quit`, and runs a 75 ns window with a 10 ps step (6.5 s). |
| A measure of a `par()` expression failed. | Vectors that `par()` creates were dropped by the `save` list. | The device-stress figures are computed in the control block. |
| The level shifter's latch nodes undershoot VSS by 0.4 to 0.5 V. | Coupling of the VDD-level input edges into the latch. Slower input falls eased it only slightly. | Not fixed. It sets the largest hv abs(Vgs) of 3.99 V at ff_hot, which the datasheet must state. |
| A large output cross-coupled pair (2/1 um) added 10 to 20 ps of skew at sf_hot. | It slowed whichever edge led. | The outer pair is minimum size and the inner pair's pull-down does most of the alignment. |
| CKP rose in 107 to 112 ps at sf_hot after the PMOS switches grew from 4 to 20 um. | More gate load on CKP. | The CKP driver (72 um), the inner cross pair's pull-down (20 um) and the second CKN driver (36 um) were upsized and the first CKP pull-down retuned to 5 um. |
| A planted fault that left out the inner cross pair moved skew to only 9.9 ps at tt, inside the limit. | The outer pair and the chain lengths alone keep the edges close at tt. | The planted fault is a CKP driver sized like the CKN driver, which gives 27.1 ps at tt. |

### CDAC switches

| Failure | Cause | Fix |
|---|---|---|
| A VREF transmission gate of 1 um at L = 0.13 um had 66 kohm at ss_cold. | Short lv devices have a higher threshold at ss_cold (reverse short-channel effect), and mid-rail VREF leaves both devices near threshold. | VREF switches use L = 0.5 um (24 kohm um against 66 kohm um) and 8 um for the 32-unit group. |
| VREF drew 2.6 mA at the start of every converter run and recovered with the pin's 1 us time constant. | d_cosim holds every output at 0 through the operating point, so RST was low and each group latch settled with both SP and SN set, shorting VREF to VSS through its switches. | The sequencer's wrapper drives rst inverted and the deck's d_cosim subcircuit inverts it back, so RST reads 1 at the operating point. |
| VREF drew 1.38 uA in power-down at ff_hot against a first bound of 0.1 uA. | The VREF switches' NMOS (32 um at L = 0.5 um) leak 32 nA/um at 125 C with 0.6 V across them, since the bottom plates sit at VSS. | PMOS-only VREF switches were tried and left 11 LSB of the 32-unit step unsettled at ss_cold, because the PMOS with its body at VDD barely conducts at 0.6 V. The transmission gates stay. The row `pd_vref_current` is set at 2 uA, which a divider left connected (5 uA) still fails. |
| The converter's operating point failed. | The held top plates and the MIM units' inner nodes have no DC path. | `rshunt=1e12` in the sign-off options. It discharges a top plate with a time constant near 0.3 s, far longer than a frame. |

### Sequencer

| Failure | Cause | Fix |
|---|---|---|
| Bits came out reversed in the first d_cosim run. | The Verilator shim gives the first node of a d_cosim vector the vector's top bit. | The deck lists inputs from decp down to clkb and outputs from valid down to en[0]. |
| A missing library did not stop ngspice. | d_cosim prints that it failed to load the binary and runs on with its outputs stuck. | The converter benches read the codes and fail when no valid code comes. |
| Code-to-valid timing misfired in a smoke run with a 50 ps step. | Bridges see a crossing only at an analog timepoint. | Timing checks on bridge outputs allow one step. |
| pd raised at time 0 missed the asynchronous reset in Icarus. | No posedge is seen at time 0. | The testbench raises pd at 500 ps. |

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

`dac_settle`: the residue of the 32-unit step 3.4 ns after the decision is 0.0043 LSB at ss_cold and 0.0049 LSB at sf_hot, and the bottom plate crosses half its step 0.33 ns (ss_cold) and 0.27 ns (sf_hot) after the decision.

### Simulation rate of the whole converter (R4)

A 0.2 us run of `dc_levels` at tt, alone on one core, with reltol=1e-4 and Gear integration:

| Setting | Timepoints | CPU time | CPU minutes per simulated us |
|---|---|---|---|
| as first run (ngspice cuts trtol to 1 for XSPICE) | 11,743 | 77 s | 6.4 |
| `xtrtol=7` | 6,360 | 47 s | 3.9 |
| `xtrtol=7`, KLU | 6,344 | 47 s | 3.9 |
| `xtrtol=7`, trapezoidal | 4,900 | 32 s | 2.6 |
| `xtrtol=7`, reltol=1e-3 | 3,098 | 20 s | 1.6 |

The benches keep Gear and reltol=1e-4, which the kit's MOS models need to avoid 'timestep too small', and set `xtrtol=7`. These runs used a stand-in buffer in a scratch copy, not the `cmbuf` that the design holds.
