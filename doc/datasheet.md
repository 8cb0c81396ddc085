# Cedfold datasheet

Cedfold is an 8-bit, 16 MS/s differential SAR ADC hard macro on IHP SG13G2. It is meant for the IF receiver of a satellite-link radio. It undersamples the 68 to 72 MHz IF band and folds it to 4 to 8 MHz, so the radio needs no second mixer. A tone at f appears at f - 64 MHz, without spectral inversion.

The input is sampled on the top plates of a binary-weighted capacitive DAC by thick-oxide transmission-gate switches. The PMOS of each switch never conducts over the input range, because its well sits at VDDH, so the NMOS sets the on-resistance and the sampling instant, and the PMOS balances the NMOS's gate feedthrough. A clock generator on VDDH turns the two gates over within a few picoseconds of each other, so both feedthrough charges land on the held charge at the instant the NMOS turns off. A StrongARM comparator then decides one bit per CLKB period, and a SystemVerilog sequencer delivers the result as an offset-binary code with a valid strobe. A common-mode buffer derives VCM (VREF/2) from VREF inside the macro.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VINP, VINN | input | 0.3 to 0.9 V | IF input, 1.2 Vpp differential full scale at 0.6 V common mode |
| VREF | input | 0.6 V | reference, to be decoupled outside the macro with 100 nF |
| IBIAS | input | 10 uA | bias current sunk by the macro, also in power-down |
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

Note that VDDH reaches 3.6 V at the top of its range, which is above the 3.3 V that the kit allows on the gate of an hv device (SG13G2 process specification, Process Control Parameters) and above the range to which the kit's hv models were fitted. The clock generator's edges also overshoot their rails, so the largest voltage between two terminals of an hv device in the sampling core is 3.685 V, at ff_hot (VDDH 3.6 V plus 85 mV). The excess over VDDH is largest at ss_cold (94.5 mV, 3.09 V in all), and the crossings of the ranges read up to 122 mV over VDDH (fs at 1.32 V, VDDH 3.0 V and 125 C). The sign-off row that bounds the excess at 50 mV (`hv_excess`) is not met.

## Timing

### Sampling and conversion

The input is sampled on the falling edge of CLKS, which must coincide with a falling edge of CLKB. The sequencer samples CLKS on the rising edges of CLKB, half a period away from its edges. The testbenches drive CLKS with a 50% duty cycle. The switches track only while CLKS and the sequencer's own TRK are both high, so CLKS must be high from period 9 to its falling edge. Each frame of 12 CLKB periods runs as follows.

| CLKB period after the sampling edge | Action |
|---|---|
| 0 | CLKS falls, the switches open and the top plates hold the input |
| 1 to 8 | one comparison per period, made in the CLKB high phase, from the MSB down |
| 9 | CODE changes on the falling edge that starts the period, VALID rises half a period later, the DAC returns to VCM and TRK rises |
| 9 to 12 | the switches track the input from the flip of the clock generator's level shifter until CLKS falls, 8 to 10 ns at tt, ss_cold, ff_hot and fs_cold and about 5.5 ns at sf_hot |

The track times in the table are those of the five sign-off corners (Results, below). With slow transistors at VDD 1.08 V, VDDH 3.6 V and 125 C the level shifter flips later and the switches track for less than this.

### CODE and VALID

CODE changes on a CLKB falling edge, 9 CLKB periods (46.9 ns) after the sampling edge of the sample that it converts. It then holds for a whole frame. VALID rises half a CLKB period after CODE changes and stays high for one CLKB period, so you can capture CODE on either edge of VALID. CODE also changes in frames whose result is not flagged (after wake-up, below), so you must always qualify it with VALID.

### Power-down and wake-up

While PD is high, CODE is held at zero and VALID low, even with the clocks stopped. The sampling switches are open, both clocks are blocked at the input of every block, the divider that feeds VCM is disconnected and the bias mirror from IBIAS is off, so neither supply draws bias current and both carry only leakage. The IBIAS pin still sinks the bias source's current through its diode. To save that current, turn the bias source off with PD. The clocks may keep running.

Hold PD high while the supplies come up and until VREF has settled. The sequencer is reset only by PD, and the wake-up figures assume a settled VREF.

The wake-up sequence is as follows:

1. Lower PD. The release takes effect on the second CLKB falling edge after it.
2. The sequencer starts converting with the next sampling edge, while VCM recovers from VSS.
3. The codes of the first four frames (0.25 us) are not flagged, and VALID stays low.
4. The fifth frame's code is the first one flagged by VALID, and it is already within 2 LSB of the settled code.

The wake-up row below bounds the time from the fall of PD to the first valid code within 2 LSB of settled at 1 us.

## Results

Every figure comes from the sign-off run (`signoff run signoff/cedfold.toml`) inside one `.ci/run` on a clean clone of commit c475c43 (the plots below name their own runs), at five corners: tt (1.20 V, 3.3 V, 27 C), ss_cold (1.08 V, 3.0 V, -40 C, passives wcs), ff_hot (1.32 V, 3.6 V, 125 C, passives bcs), sf_hot (1.08 V, 3.0 V, 125 C) and fs_cold (1.08 V, 3.0 V, -40 C). Min and Max are taken over the five corners, and a mismatch row's over 20 fixed seeds at tt, where Typical is the tt run without mismatch. Tones are at -1 dBFS. In the Source column, model means the Python error-and-noise model, whose parameters come from block simulations of the same corner and seed. Extracted means that the testbench simulates the netlist extracted from the drawn sampling core (capacitance only), with the DAC switches, comparator and buffer as schematics with estimated wire loads.

| Row | Limit | Min | Typical (tt) | Max | Source | Status |
|---|---|---|---|---|---|---|
| SNDR at 70.97 MHz, 4096 points (`sndr`) | at least 44 dB | 46.23 dB (ff_hot) | 46.57 dB | 46.92 dB (ss_cold) | model | met; stretch row of 47 dB missed |
| SNDR at 70.97 MHz over 20 seeds (`sndr_mismatch`) | at least 44 dB | 46.21 dB | 46.57 dB | 46.91 dB | model | met |
| SNDR of the whole converter at 70.75 MHz, 64 codes (`convert`) | at least 44 dB | | 48.70 dB | | extracted | met, tt only |
| Held-sample THD at 70.75 MHz, read 4.75 ns after the edge (`thd`) | at most -56 dBc | -74.3 dBc (ff_hot) | -70.0 dBc | -67.2 dBc (ss_cold) | extracted | met; stretch row of -62 dBc met |
| Model against transistor held-sample THD (`model_agreement`) | within 3 dB | 0.03 dB (sf_hot) | 0.48 dB | 1.77 dB (fs_cold) | model | met |
| NMOS-to-PMOS turn-off skew (`skew`) | at most 20 ps | 0.58 ps (fs_cold) | 1.69 ps | 6.25 ps (ff_hot) | extracted | met |
| Skew over 20 seeds (`skew_mismatch`) | at most 20 ps | 1.00 ps | 1.69 ps | 2.88 ps | extracted | met |
| CKN fall at the switch gates (`ckn_fall`) | at most 100 ps | 56.6 ps (fs_cold) | 64.9 ps | 89.7 ps (sf_hot) | extracted | met |
| CKP rise at the switch gates (`ckp_rise`) | at most 100 ps | 47.7 ps (fs_cold) | 51.8 ps | 67.3 ps (sf_hot) | extracted | met |
| Sixteen DC levels after gain and offset removal (`dc_levels`) | at most 1.5 LSB | 0.44 LSB (fs_cold) | 0.47 LSB | 0.79 LSB (ss_cold) | extracted | met |
| DC levels over 20 seeds (`dc_levels_mismatch`) | at most 1.5 LSB | 0.44 LSB | 0.47 LSB | 1.08 LSB | extracted | met |
| Levels 2.5 LSB inside each end of full scale (`dc_ends`) | at most 1.5 LSB | 0.15 LSB (fs_cold) | 0.38 LSB | 1.26 LSB (ff_hot) | extracted | met; judged at the corners, and the 20 seeds convert no end level |
| Wake-up to the first valid code within 2 LSB, worst of three releases (`wake`) | at most 1 us | 0.354 us | 0.354 us | 0.354 us | extracted | met |
| Error of the first valid code after wake-up (`wake_first_valid`) | at most 2 LSB | 0 LSB | 1 LSB | 1 LSB (tt) | extracted | met |
| Power-down current, VDD and VDDH (`pd_current`) | at most 5 uA | 0.006 uA (ss_cold) | 0.010 uA | 0.86 uA (ff_hot) | extracted | met |
| VREF pin current in power-down (`pd_vref_current`) | at most 2 uA | 0.00002 uA (ss_cold) | 0.010 uA | 1.38 uA (ff_hot) | extracted | met |
| Total power at 16 MS/s (`power`) | at most 1.0 mW | | 0.791 mW | | extracted, logic from the routed design | met, tt only |
| CDAC capacitance of one side (`cdac_size`) | at most 300 fF | | 280.2 fF | | extracted | met, tt only |
| Worst group's residue at the next comparator edge (`dac_residue`) | at most 0.25 LSB | 0.011 LSB (ff_hot) | 0.029 LSB | 0.226 LSB (ss_cold) | extracted | met |
| Common-mode buffer phase margin (`cmbuf_pm`) | at least 60 deg | 79.6 deg (fs_cold) | 80.6 deg | 82.2 deg (sf_hot) | schematic | met |
| Buffer saturation margin (`cmbuf_headroom`) | at least 0 mV | 136 mV (ff_hot) | 243 mV | 243 mV (tt) | schematic | met |
| Setup slack of the routed sequencer (`logic_setup`) | at least 0 ns | | 0.552 ns | | routed design, slow and fast corners | met |
| Hold slack of the routed sequencer (`logic_hold`) | at least 0 ns | | 0.124 ns | | routed design, slow and fast corners | met |
| Routing violations of the routed sequencer (`logic_route`) | 0 | | 0 | | routed design | met |
| Largest hv device voltage above VDDH (`hv_excess`) | at most 50 mV | 81.7 mV (sf_hot) | 93.8 mV | 96.2 mV (ss_cold) | extracted | missed, three attempts recorded |

The power splits into 0.314 mW analog (0.056 mW on VDD and 0.258 mW on VDDH, the clock generator and switch gates) and 0.477 mW for the routed sequencer, from OpenROAD's power report at the typical Liberty (1.2 V, 25 C) with the activity of 20 converting frames of the sequencer's testbench.

In the model at tt, the input-referred error is 1.35 mV of quantization, 0.18 mV of kT/C and 0.36 mV of comparator noise. The comparator noise is an estimate from `.noise` of the comparator held in its integration phase, integrated up to the integrator's noise bandwidth, because ngspice has no periodic noise analysis; it reads 225 to 447 uV over the corners. The comparator offset is untrimmed. The extracted weights of group 2 (2.11 units against 2) and group 6 (31.84 units against 32) cost about 2.5 dB of SNDR against ideal groups.

The Walden figure of merit is

FOM = P / (2^ENOB x fs), with ENOB = (SNDR - 1.76 dB) / 6.02 dB.

With the total power at tt (0.791 mW), the model's SNDR at tt (46.57 dB, ENOB 7.44) and fs of 16 MS/s, it is 284 fJ per conversion step. With the SNDR of 64 transistor codes at tt (48.70 dB, ENOB 7.80) it would be 222 fJ. Note that the input lies in the ninth Nyquist zone, so the figure holds for a 70.97 MHz input and not for a baseband one.

## Plots

The plots are drawn by `cedfold/datasheet_plots.py` from a sign-off run's folder, and each names that run:

```
make datasheet-plots RUN_LABEL="signoff run of commit ..."
```

| File | Contents |
|---|---|
| `datasheet_model_spectrum.png` | the model's 4096-point spectrum at the corner of lowest SNDR, with its SNDR |
| `datasheet_convert_spectrum.png` | the spectrum of 64 transistor codes at tt (`convert`), with its SNDR |
| `datasheet_thd_skew.png` | held-sample THD and turn-off skew at the five corners, against their limits |
| `datasheet_dc_levels.png` | the error of each of the sixteen DC levels after gain and offset removal, at every corner |
| `datasheet_wake.png` | PD, VALID and CODE at tt after PD falls, with the first valid code marked |
| `sampling_core.png` | the drawn sampling core, from `make layout-plot` |

![Model spectrum at the worst corner](datasheet_model_spectrum.png)

![Spectrum of 64 codes at tt](datasheet_convert_spectrum.png)

![Held-sample THD and skew](datasheet_thd_skew.png)

![DC level errors](datasheet_dc_levels.png)

![Wake-up at tt](datasheet_wake.png)

![Drawn sampling core](sampling_core.png)
