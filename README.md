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

RESULTS_TABLE

## Use

You need the IHP SG13G2 kit under `PDK_ROOT` (default `/opt/pdk`), ngspice 45 with XSPICE and d_cosim, Verilator, Icarus Verilog, Python 3 with NumPy, pytest and Matplotlib, and the project's sign-off tool `signoff`, which judges every row of the specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

Run the converter at tt on a 70.75 MHz tone and write its spectrum to `doc/convert_spectrum_tt.png`:

```
make spectrum
```

Build everything and pass the tests (the measurement and logic tests, then the whole sign-off run, then the open items):

```
make check
```

`.ci/run` installs the system and Python packages it needs and runs `make check`.

## Layout of the project

| Folder | Contents |
|---|---|
| `spice/` | one hand-written SPICE file a block, the converter core and the estimated wire loads; `cdac_array.spice` is written by `gen_cdac_array.py` |
| `logic/` | the sequencer, its d_cosim wrapper, testbenches and Makefile |
| `benches/` | ngspice testbenches, one a row, and the converter fixture |
| `cedfold/` | measurement code that the benches call: held samples, coherent spectra, the DC fit, codes and wake-up |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest tests of the measurement code, and planted faults in `tests/faults/` |
| `doc/` | design review, design notes and plots |
