# Cedfold datasheet

Cedfold is an 8-bit, 16 MS/s differential SAR ADC hard macro on IHP SG13G2. It is meant for the IF receiver of a satellite-link radio. It undersamples the 68 to 72 MHz IF band and folds it to 4 to 8 MHz, so the radio needs no second mixer. A tone at f appears at f - 64 MHz, without spectral inversion.

The input is sampled on the top plates of a binary-weighted capacitive DAC by thick-oxide transmission-gate switches. A clock generator on VDDH turns the NMOS and PMOS of each switch off within a few picoseconds of each other, so the held charge stops tracking the input at one instant. A StrongARM comparator then decides one bit per CLKB period, and a SystemVerilog sequencer delivers the result as an offset-binary code with a valid strobe. A common-mode buffer derives VCM (VREF/2) from VREF inside the macro.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VINP, VINN | input | 0.3 to 0.9 V | IF input, 1.2 Vpp differential full scale at 0.6 V common mode |
| VREF | input | 0.6 V | reference, to be decoupled outside the macro with 100 nF |
| IBIAS | input | 10 uA | bias current sunk by the macro |
| CLKS | input | VDD | 16 MHz sample clock, the input is sampled on its falling edge |
| CLKB | input | VDD | 192 MHz bit clock, 12 periods per CLKS period |
| PD | input | VDD | power-down, active high, asynchronous |
| CODE[7:0] | output | VDD | conversion result, offset binary |
| VALID | output | VDD | high for one CLKB period when CODE holds a new valid result |
| VDD, VSS | supply | | core supply and ground |
| VDDH | supply | | supply of the level shifter, clock generator and switch wells |

## Operating conditions

| Condition | Min | Typical | Max | Unit |
|---|---|---|---|---|
| VDD | 1.08 | 1.20 | 1.32 | V |
| VDDH | 3.0 | 3.3 | 3.6 | V |
| Temperature | -40 | 27 | 125 | C |
| VINP, VINN | 0.3 | 0.6 | 0.9 | V |
| VREF | | 0.6 | | V |
| IBIAS | | 10 | | uA |
| CLKS | | 16 | | MHz |
| CLKB | | 192 | | MHz |

Full scale is 1.2 Vpp differential, so one LSB is 4.6875 mV. Code 0 stands for -0.6 V and code 255 for +0.6 V - 1 LSB. A -1 dBFS tone is 0.535 V peak differential.

Note that VDDH reaches 3.6 V at the top of its range, which is above the 3.3 V that the kit allows on the gate of an hv device (SG13G2 process specification, Process Control Parameters) and above the range to which the kit's hv models were fitted. The clock generator's edges also overshoot their rails, so the hv devices of the sampling core see up to VDDH plus about 95 mV (at ss_cold). The sign-off row that bounds this excess at 50 mV (`hv_excess`) is not met.

## Timing

### Sampling and conversion

The input is sampled on the falling edge of CLKS, which must coincide with a falling edge of CLKB. The sequencer samples CLKS on the rising edges of CLKB, half a period away from its edges. The testbenches drive CLKS with a 50% duty cycle. The switches track only while CLKS and the sequencer's own TRK are both high, so CLKS must be high from period 9 to its falling edge. Each frame of 12 CLKB periods runs as follows.

| CLKB period after the sampling edge | Action |
|---|---|
| 0 | CLKS falls, the switches open and the top plates hold the input |
| 1 to 8 | one comparison per period, made in the CLKB high phase, from the MSB down |
| 9 | CODE changes on the falling edge that starts the period, VALID rises half a period later, the DAC returns to VCM and tracking starts |
| 9 to 12 | the switches track the input for about three CLKB periods |

### CODE and VALID

CODE changes on a CLKB falling edge, 9 CLKB periods (46.9 ns) after the sampling edge of the sample that it converts. It then holds for a whole frame. VALID rises half a CLKB period after CODE changes and stays high for one CLKB period, so you can capture CODE on either edge of VALID. CODE also changes in frames whose result is not flagged (after wake-up, below), so you must always qualify it with VALID.

### Power-down and wake-up

While PD is high, CODE is held at zero and VALID low, even with the clocks stopped. The sampling switches are open, both clocks are blocked at the input of every block, the divider that feeds VCM is disconnected and the bias mirror from IBIAS is off. No block then draws bias current, and both supplies carry only leakage. The clocks may keep running.

The wake-up sequence is as follows:

1. Lower PD. The release takes effect on the second CLKB falling edge after it.
2. The sequencer starts converting with the next sampling edge, while VCM recovers from VSS.
3. The codes of the first four frames (0.25 us) are not flagged, and VALID stays low.
4. The fifth frame's code is the first one flagged by VALID, and it is already within 2 LSB of the settled code.

The wake-up row below bounds the time from the fall of PD to the first valid code within 2 LSB of settled at 1 us.

## Results

Every figure comes from the sign-off run (`signoff run signoff/cedfold.toml`) at five corners: tt (1.20 V, 3.3 V, 27 C), ss_cold (1.08 V, 3.0 V, -40 C, passives wcs), ff_hot (1.32 V, 3.6 V, 125 C, passives bcs), sf_hot (1.08 V, 3.0 V, 125 C) and fs_cold (1.08 V, 3.0 V, -40 C). Mismatch rows use 20 fixed seeds at tt. Tones are at -1 dBFS. In the Source column, model means the Python error-and-noise model with its parameters from block simulations at the same corner. Extracted means that the testbench simulates the netlist extracted from the drawn sampling core (capacitance only), with the DAC switches, comparator and buffer as schematics with estimated wire loads.

**Placeholder: the columns Min, Typical (tt), Max and Status are left empty until they are filled from the final sign-off run (its `report.json` and `spec/values.csv`).**

| Row | Limit | Min | Typical (tt) | Max | Source | Status |
|---|---|---|---|---|---|---|
| SNDR at 70.97 MHz, 4096 points (`sndr`) | at least 44 dB | | | | model | |
| SNDR at 70.97 MHz over 20 seeds (`sndr_mismatch`) | at least 44 dB | | | | model | |
| SNDR of the whole converter at 70.75 MHz, 64 codes, tt only (`convert`) | at least 44 dB | | | | extracted | |
| Held-sample THD at 70.75 MHz (`thd`) | at most -56 dBc | | | | extracted | |
| Model against transistor held-sample THD (`model_agreement`) | within 3 dB | | | | model | |
| NMOS-to-PMOS turn-off skew (`skew`) | at most 20 ps | | | | extracted | |
| Skew over 20 seeds (`skew_mismatch`) | at most 20 ps | | | | extracted | |
| Sixteen DC levels after gain and offset removal (`dc_levels`) | at most 1.5 LSB | | | | extracted | |
| DC levels over 20 seeds (`dc_levels_mismatch`) | at most 1.5 LSB | | | | extracted | |
| Levels 2.5 LSB inside each end of full scale (`dc_ends`) | at most 1.5 LSB | | | | extracted | |
| Wake-up to the first valid code within 2 LSB (`wake`) | at most 1 us | | | | extracted | |
| Error of the first valid code after wake-up (`wake_first_valid`) | at most 2 LSB | | | | extracted | |
| Power-down current, VDD and VDDH (`pd_current`) | at most 5 uA | | | | extracted | |
| VREF pin current in power-down (`pd_vref_current`) | at most 2 uA | | | | extracted | |
| Total power at 16 MS/s, tt only (`power`) | at most 1.0 mW | | | | extracted, logic from the routed design | |
| CDAC capacitance of one side, tt only (`cdac_size`) | at most 300 fF | | | | extracted | |
| Largest hv device voltage above VDDH (`hv_excess`) | at most 50 mV | | | | extracted | |

The stretch rows, which gate nothing, are SNDR of at least 47 dB (model) and held-sample THD of at most -62 dBc (extracted).

The Walden figure of merit is

FOM = P / (2^ENOB * fs), with ENOB = (SNDR - 1.76 dB) / 6.02 dB,

where P is the total power at tt, SNDR is the model's SNDR at tt and fs is 16 MS/s. Note that the input lies in the ninth Nyquist zone, so the figure holds for a 70.97 MHz input and not for a baseband one.

**Placeholder: FOM is to be computed from the final sign-off run.**

## Plots

The plots are drawn from a sign-off run's folder, and each names that run:

```
python -m cedfold.datasheet_plots build/signoff/cedfold doc --label TEXT
```

| File | Contents |
|---|---|
| `datasheet_model_spectrum.png` | the model's 4096-point spectrum at the corner of lowest SNDR, with its SNDR |
| `datasheet_convert_spectrum.png` | the spectrum of 64 transistor codes at tt (`convert`), with its SNDR |
| `datasheet_thd_skew.png` | held-sample THD and turn-off skew at the five corners, against their limits |
| `datasheet_dc_levels.png` | the error of each of the sixteen DC levels after gain and offset removal, at every corner |
| `datasheet_wake.png` | PD, VALID and CODE at tt after PD falls, with the first valid code marked |

![Model spectrum at the worst corner](datasheet_model_spectrum.png)

![Spectrum of 64 codes at tt](datasheet_convert_spectrum.png)

![Held-sample THD and skew](datasheet_thd_skew.png)

![DC level errors](datasheet_dc_levels.png)

![Wake-up at tt](datasheet_wake.png)
