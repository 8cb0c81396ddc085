# Cedfold

Cedfold is an 8-bit, 16 MS/s differential SAR ADC hard macro on IHP SG13G2. It undersamples the 68 to 72 MHz IF band of a satellite-link receiver and folds it to 4 to 8 MHz, so the radio needs no second mixer. The input is sampled on the top plates of a binary-weighted capacitive DAC by thick-oxide transmission-gate switches. A clock generator on the 3.3 V supply turns the NMOS and PMOS of each switch off within one window of a few picoseconds, so the held charge stops tracking the input at one instant. A StrongARM comparator decides one bit per 192 MHz bit-clock period and steers the active DAC group directly, and a SystemVerilog sequencer delivers an offset-binary code with a valid strobe.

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

Every figure below comes from one run of `signoff run signoff/cedfold.toml` on the circuits of commit 7107a39, on the schematic netlists with estimated wire loads (no block is laid out yet), at the corners tt (tt, 1.20 V, 3.3 V, 27 C), ss_cold (ss, 1.08 V, 3.0 V, -40 C, passives wcs), ff_hot (ff, 1.32 V, 3.6 V, 125 C, passives bcs), sf_hot (sf, 1.08 V, 3.0 V, 125 C) and fs_cold (fs, 1.08 V, 3.0 V, -40 C). The run ended SIGNOFF OPEN, with 17 of 24 rows met and the other 7 listed in `signoff/pending`.

| Row | Limit | Worst figure | Where | Source | Status |
|---|---|---|---|---|---|
| SNDR, whole converter, 70.75 MHz at -1 dBFS, 64 codes | at least 44 dB | 48.7 dB | tt | schematic | met |
| Held-sample THD, 70.75 MHz at -1 dBFS | at most -56 dBc | -68.8 dBc | fs_cold | schematic (extracted required) | met on the schematic |
| NMOS-to-PMOS turn-off skew | at most 20 ps | 8.3 ps | ss_cold | schematic (extracted required) | met on the schematic |
| Skew over 20 mismatch seeds | at most 20 ps | 5.2 ps | tt | schematic | met on the schematic |
| Sixteen DC levels after gain and offset removal | at most 1.5 LSB | 0.69 LSB | ss_cold | schematic | met |
| DC levels over 20 mismatch seeds | at most 1.5 LSB | 0.63 LSB | tt | schematic | met |
| Levels 2.5 LSB inside each end of full scale | at most 1.5 LSB | 0.60 LSB | ss_cold | schematic | met |
| Wake-up to the first valid code within 2 LSB | at most 1 us | 0.34 us | ss_cold | schematic | met |
| Error of the first valid code after wake-up | at most 2 LSB | 0 LSB | every corner | schematic | met |
| Power-down current, VDD and VDDH | at most 5 uA | 1.02 uA | ff_hot | schematic | met |
| VREF pin current in power-down | at most 2 uA | 1.38 uA | ff_hot | schematic | met |
| Common-mode buffer phase margin | at least 60 deg | 79.6 deg | fs_cold | schematic | met |
| Buffer input pair and tail saturation margin | at least 0 mV | 136 mV | ff_hot | schematic | met |
| CDAC capacitance of one side | at most 300 fF | 262 fF | tt | schematic | met |
| Residue of the 32-unit step at the next clock edge | at most 0.25 LSB | 0.006 LSB | ff_hot | schematic | met |
| Sequencer testbench failures, unknown outputs after reset | 0 | 0, 0 | one run | logic simulation | met |
| Total power at tt | at most 1.0 mW | 0.298 mW analog alone | tt | schematic | open, the routed sequencer's power is missing |
| SNDR at 70.97 MHz over 4096 points, also over 20 seeds | at least 44 dB | | | model | open, the model is not built |
| Model against transistor THD | within 3 dB | | | model | open, the model is not built |
| Setup and hold slack, routing violations of the sequencer | at least 0 ns, 0 | | | routed design | open, the flow is not built |

The stretch row for THD (at most -62 dBc) is met on the schematic at every corner. The hv devices see up to 3.99 V across gate and source at ff_hot, above the kit's 3.3 V rating, because the level shifter's nodes undershoot VSS.

![Spectrum of 64 codes at tt](doc/convert_spectrum_tt.png)

## Sampling core

The clock generator, the sampling switches and the CDAC unit array are drawn as one cell, `sampling_core`, by the Magic scripts in `layout/` (one per block and one that stacks them). The array interleaves both sides' 1.6 um MIM units about a common centre inside a ring of dummies, the switches of the two sides are mirror images, and CKN and CKP run straight down to two equal trunks at the switch gates. Every converter bench simulates the netlist that Magic extracts from this cell (capacitance only). The blocks outside it (DAC switches, comparator, buffer) are simulated from their schematics with estimated wire loads.

![Drawn sampling core](doc/sampling_core.png)

The picture is drawn by `make layout-plot` (`cedfold/layout_plot.py`, with KLayout's Python module) from the GDS that `make layout` builds from the scripts of this commit.

## Use

You need the IHP SG13G2 kit under `PDK_ROOT` (default `/opt/pdk`), ngspice 45 with XSPICE and d_cosim, Verilator, Icarus Verilog, Magic, Python 3 with its `venv` module, and the project's sign-off tool `signoff`, which judges every row of the specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`. Both make targets below build the Python environment they need in `build/venv` (NumPy, pytest, Matplotlib and KLayout's Python module, installed from PyPI) and draw the sampling core before they simulate it.

Run the converter at tt on a 70.75 MHz tone and write its spectrum to `doc/convert_spectrum_tt.png`:

```
make spectrum
```

Build everything and pass the tests (the measurement and logic tests, the latch-up and wide-metal rules on the drawn core, the sign-off of the core and of the converter, then the open items):

```
make check
```

`.ci/run` installs the system packages it needs and runs `make check`.

## Layout of the project

| Folder | Contents |
|---|---|
| `spice/` | one hand-written SPICE file a block, the sampling core and the converter core, and the estimated wire loads; `cdac_array.spice` is written by `gen_cdac_array.py` |
| `layout/` | Magic Tcl scripts that draw clkgen, sampsw and cdac_array, and the one that places them as the sampling core |
| `logic/` | the sequencer, its d_cosim wrapper, testbenches and Makefile |
| `benches/` | ngspice testbenches, one a row, and the converter fixture |
| `cedfold/` | measurement code that the benches call (held samples, coherent spectra, the DC fit, codes and wake-up), the latch-up and wide-metal rule script, and the layout plot |
| `signoff/` | the sign-off configurations of the converter and of the drawn core, the locked limits and the pending list |
| `crossings/` | the configuration that runs each block's shortest bench at the crossings of the specification's ranges (`make crossings`, outside CI) |
| `tests/` | pytest tests of the measurement code, and planted faults in `tests/faults/` |
| `doc/` | design review, design notes and plots |
