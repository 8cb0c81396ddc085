# Cedfold

Cedfold is an 8-bit, 16 MS/s differential SAR ADC hard macro on IHP SG13G2. It undersamples the 68 to 72 MHz IF band of a satellite-link receiver and folds it to 4 to 8 MHz, so the radio needs no second mixer. The input is sampled on the top plates of a binary-weighted capacitive DAC by thick-oxide transmission-gate switches. Their PMOS, with its well at VDDH, never conducts over the input range, so the NMOS sets the sampling instant and the PMOS balances the NMOS's gate feedthrough. A clock generator on the 3.3 V supply turns both gates over within a few picoseconds of each other, so the two feedthrough charges land on the held charge at the instant the NMOS turns off. A StrongARM comparator decides one bit per 192 MHz bit-clock period and steers the active DAC group directly, and a SystemVerilog sequencer delivers an offset-binary code with a valid strobe.

```
 VINP,VINN ─► sampsw ─TOPP,TOPN─┬─► comparator ─DECP─► sequencer ─► CODE[7:0], VALID
                ▲               │       ▲  │raw decision   │ EN[6:0], RST, CMPEN, TRK
          CKN,CKP│        cdac_array     │  ▼               ▼
 CLKS,TRK,PD ─► clkgen ─SMP─┐   │ bottom plates ◄── cdac_switch ◄── VREF, VCM
                            └───────────────────────►  ▲
 VREF ─► rppd divider ─► cmbuf (5T OTA follower) ─► VCM     IBIAS ─► cmbuf bias
```

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VINP, VINN | input | 0.3 to 0.9 V | IF input, 1.2 Vpp differential full scale at 0.6 V common mode |
| VREF | input | 0.6 V | reference, decoupled outside the macro (100 nF) |
| IBIAS | input | 10 uA | bias current sunk by the macro |
| CLKS | input | VDD | 16 MHz sample clock, the input is sampled on its falling edge |
| CLKB | input | VDD | 192 MHz bit clock, 12 periods per CLKS period, CLKS edges on CLKB falling edges |
| PD | input | VDD | power-down, active high, asynchronous |
| CODE[7:0] | output | VDD | offset binary, 0 at -0.6 V and 255 at +0.6 V - 1 LSB |
| VALID | output | VDD | rises half a CLKB period after CODE changes and stays high one period |
| VDD, VSS | supply | 1.08 to 1.32 V | core, comparator, DAC, buffer, sequencer |
| VDDH | supply | 3.0 to 3.6 V | level shifter, clock generator, switch wells |

One LSB is 4.6875 mV differential. After PD is released, VALID is withheld for four frames (0.25 us) while VCM settles.

## Results

Every figure below, unless its row says otherwise, comes from the sign-off run (`signoff run signoff/cedfold.toml`) inside one `.ci/run` on a clean clone of commit c475c43, which ended SIGNOFF OPEN: everything that failed is in `signoff/pending`, and `.ci/run` passed, in 57 minutes on 8 cores and 371 CPU minutes, within the 60 minutes and 400 CPU minutes that it must fit (design notes, simulation budget). The sampling core is simulated from its extracted netlist (capacitance only) in every bench that holds it, and the DAC switches, comparator and buffer from their schematics. The corners are tt (tt, 1.20 V, 3.3 V, 27 C), ss_cold (ss, 1.08 V, 3.0 V, -40 C, passives wcs), ff_hot (ff, 1.32 V, 3.6 V, 125 C, passives bcs), sf_hot (sf, 1.08 V, 3.0 V, 125 C) and fs_cold (fs, 1.08 V, 3.0 V, -40 C). The same run signed off the drawn core alone (`signoff/sampling_core.toml`: DRC, LVS and skew at tt, ss_cold and ff_hot) with SIGNOFF PASS. The datasheet, [doc/datasheet.md](doc/datasheet.md), gives every row at every corner.

| Row | Limit | Worst figure | Where | Source | Status |
|---|---|---|---|---|---|
| SNDR at 70.97 MHz, -1 dBFS, 4096 points | at least 44 dB | 46.23 dB | ff_hot | model | met; 46.57 dB at tt, the stretch row of 47 dB missed |
| SNDR over 20 mismatch seeds | at least 44 dB | 46.21 dB | tt | model | met |
| Model against transistor held-sample THD, same 64 samples | within 3 dB | 1.77 dB | fs_cold | model | met; the transistors' 64 samples carry about 2 dB of numerical scatter (design notes, error-and-noise model) |
| SNDR, whole converter, 70.75 MHz at -1 dBFS, 64 codes | at least 44 dB | 48.70 dB | tt | extracted core | met; 49.03 dB before the clock generator was drawn in fewer fingers (design notes, simulation budget) |
| Held-sample THD, 70.75 MHz at -1 dBFS, read 4.75 ns after the edge | at most -56 dBc | -67.2 dBc | ss_cold | extracted core | met; -68.0 to -74.3 dBc at the other corners |
| NMOS-to-PMOS turn-off skew | at most 20 ps | 6.2 ps | ff_hot | extracted core | met |
| Skew over 20 mismatch seeds | at most 20 ps | 2.9 ps | tt | extracted core | met |
| CKN fall and CKP rise at the switch gates | at most 100 ps | 89.7 ps, 67.3 ps | sf_hot | extracted core | met |
| Sixteen DC levels after gain and offset removal | at most 1.5 LSB | 0.79 LSB | ss_cold | extracted core | met |
| DC levels over 20 mismatch seeds | at most 1.5 LSB | 1.08 LSB | tt | extracted core | met |
| Levels 2.5 LSB inside each end of full scale | at most 1.5 LSB | 1.26 LSB | ff_hot | extracted core | met; the 20 seeds convert no end level, since the row judges the corners only |
| Wake-up to the first valid code within 2 LSB, three releases | at most 1 us | 0.354 us | every corner | extracted core | met |
| Error of the first valid code after wake-up | at most 2 LSB | 1 LSB | tt | extracted core | met |
| Power-down current, VDD and VDDH | at most 5 uA | 0.86 uA | ff_hot | extracted core | met |
| VREF pin current in power-down | at most 2 uA | 1.38 uA | ff_hot | extracted core | met |
| Total power at tt, 16 MS/s | at most 1.0 mW | 0.791 mW | tt | extracted core and routed sequencer | met; 0.314 mW analog (0.258 mW on VDDH), 0.477 mW logic |
| Setup and hold slack of the routed sequencer | at least 0 ns | 0.552 ns, 0.124 ns | slow, fast | routed design | met |
| Routing violations of the routed sequencer | 0 | 0 | | routed design | met |
| Common-mode buffer phase margin | at least 60 deg | 79.6 deg | fs_cold | schematic | met |
| Buffer input pair and tail saturation margin | at least 0 mV | 136 mV | ff_hot | schematic | met |
| CDAC capacitance of one side | at most 300 fF | 280 fF | tt | extracted core | met |
| Worst group's residue at the next comparator edge, drawn array | at most 0.25 LSB | 0.226 LSB | ss_cold | extracted core | met (0.229 LSB with a 10 ps step in the run of commit e476b85) |
| Group plates, states and code after a runt of stepped height | 0 | 0 | every corner | extracted core | met |
| Group states against the code, one comparison cut short in ten steps | 0 | 0 | every corner | extracted core | met |
| Steps of that search with no decision, closest decision to the evaluation's end | at least 1, at most 50 ps | 2, 35.4 ps | sf_hot, fs_cold | extracted core | met |
| Forced move of an undecided group before the next comparison | at least 0.5 ns | 1.06 ns | ss_cold | extracted core | met |
| VREF current while every group holds | at most 10 uA | 6.2 uA | ff_hot | extracted core | met |
| Sequencer testbench failures, unknown outputs after reset | 0 | 0, 0 | one run | logic simulation | met |
| Largest hv device voltage above VDDH | at most 50 mV | 96.2 mV | ss_cold | extracted core | missed (pending, three attempts recorded); the largest voltage across an hv device is 3.686 V at ff_hot |

The planted faults of the model (a column of the array given to the wrong group), of the layout (a doubled CKP pull-down, and CKP routed the long way round the array) and of the logic (a short wake-up count) are caught. The weak CKP driver of the first cut, redrawn in the layout, is not caught by the skew or edge-time rows and stays a listed miss in `signoff/pending`. VDDH itself reaches 3.6 V at ff_hot, above the kit's 3.3 V rating.

The `.ci/run` of commit c475c43 took 57 minutes and its sign-off 371 CPU minutes, within the 60 minutes and 400 CPU minutes that it must fit, against an aim of 30 minutes (design notes, simulation budget).

![Spectrum of 64 codes at tt](doc/convert_spectrum_tt.png)

The spectrum above is drawn from the codes of `convert` at tt in the run of commit e476b85 (47.7 dB); the codes of the run of commit c475c43 give 48.7 dB.

## Sampling core

The clock generator, the sampling switches and the CDAC unit array are drawn as one cell, `sampling_core`, by the Magic scripts in `layout/` (one per block and one that stacks them). The array interleaves both sides' 1.6 um MIM units about a common centre inside a ring of dummies, the switches of the two sides are mirror images, each with a plate pair that couples the other side's input to its top plate as much as its own off switches couple its own, and CKN and CKP run straight down to two equal trunks at the switch gates. The clock generator's wide devices are drawn in fingers of up to 18 um, contacted at one end (about 5 ps of gate time constant against 100 ps edges), because every finger is one more device in each simulation. Every converter bench simulates the netlist that Magic extracts from this cell (capacitance only). The blocks outside it (DAC switches, comparator, buffer) are simulated from their schematics with estimated wire loads.

![Drawn sampling core](doc/sampling_core.png)

The picture is drawn by `make layout-plot` (`cedfold/layout_plot.py`, with KLayout's Python module) from the GDS that `make layout` builds from the scripts of this commit.

## Use

You need the IHP SG13G2 kit under `PDK_ROOT` (default `/opt/pdk`), ngspice 45 with XSPICE and d_cosim, Verilator, Icarus Verilog, Magic, Yosys, OpenROAD with the OpenROAD flow scripts under `FLOW_HOME` (default `/opt/orfs/flow`), KLayout, Python 3 with its `venv` module, and the project's sign-off tool `signoff`, which judges every row of the specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`. The make targets build the Python environment they need in `build/venv` (NumPy, pytest, Matplotlib and KLayout's Python module, installed from PyPI), and those that simulate draw the sampling core first.

| Target | What it does | Wall time on 8 cores |
|---|---|---|
| `make test` | the measurement code's pytest tests and the sequencer's testbench and reset test | under a minute |
| `make rules` | the latch-up and wide-metal rules measured on the drawn core | under a minute |
| `make layout-plot` | draws `doc/sampling_core.png` from the drawn core | under a minute |
| `make spectrum` | runs `convert` at tt and draws its spectrum to `build/spectrum/convert_spectrum_tt.png`, printing its progress once a minute | about 20 minutes |
| `make signoff` | the sign-off of the drawn core, then of the converter | about 56 minutes |
| `make check` | `test`, `rules` and `signoff`, then prints the open items | 57 minutes (commit c475c43) |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges, outside CI | not timed with this design |

`.ci/run` installs the system packages it needs and runs `make check`.

Draw the datasheet's plots into `doc/` from the sign-off run in `build/signoff/cedfold`, naming the run that made it:

```
make datasheet-plots RUN_LABEL="signoff run of commit ..."
```

## Layout of the project

| Folder | Contents |
|---|---|
| `spice/` | one hand-written SPICE file a block, the sampling core and the converter core, and the estimated wire loads; `cdac_array.spice` is written by `gen_cdac_array.py` |
| `layout/` | Magic Tcl scripts that draw clkgen, sampsw and cdac_array, and the one that places them as the sampling core |
| `logic/` | the sequencer, its d_cosim wrapper, testbenches and Makefile, and in `logic/flow/` the stock OpenROAD flow's settings, constraints and run script |
| `benches/` | ngspice testbenches, one a row, the converter fixture, and in `benches/model/` the block decks that the model's benches run |
| `cedfold/` | measurement code that the benches call (held samples, coherent spectra, the DC fit, codes and wake-up), the DC levels bench, the error-and-noise model and its benches, the power row's script, the latch-up and wide-metal rule script, the CPU table of a sign-off run, and the layout and datasheet plots |
| `signoff/` | the sign-off configurations of the converter and of the drawn core, the locked limits and the pending list |
| `crossings/` | the configuration that runs each block's shortest bench at the crossings of the specification's ranges (`make crossings`, outside CI) |
| `tests/` | pytest tests of the measurement code, and planted faults in `tests/faults/` |
| `doc/` | datasheet, design review, design notes and plots |
