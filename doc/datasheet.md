# Elkwood-AFE datasheet

Elkwood-AFE is one ECG/EEG input channel for a wearable monitoring chip, delivered as a hard macro on SKY130. It amplifies the difference between two electrodes by 50 (34 dB) from below 0.4 Hz to above 11 kHz at the tt, ss_cold and ff_hot corners (above 9.5 kHz with slow transistors at 70 C), with at most 6 uVrms of input noise from 1 Hz to 1 kHz, and draws about 12.4 uA from a 1.62 V to 1.98 V supply over 0 to 70 C. The op-amp's bias current is trimmed in production by a 4-bit code, and this datasheet gives the tester's procedure.

The channel is a capacitive-feedback amplifier. Each electrode drives a 10 pF MIM input capacitor, a 200 fF feedback capacitor sets the gain, and pseudo-resistors of series pfet_01v8 stages close the DC loop. A two-stage Miller op-amp with a pfet_01v8 input pair, sized by the gm/ID method, sits inside. A servo bias generator forces the 0.5 V reference across a res_high_po resistor, and its current reaches the op-amp through the trim DAC. The input and output rest at VCM = 0.7 x VREF = 0.35 V.

## Block diagram

```
 IN_P --||Cin 10 pF--+--------------------------+
                     |  ||Cf 200 fF             |
                     |  ~~ pseudo-R ---------- VCM 0.35 V (cm_bias)
                     +--(+)\                    |
                           op-amp >---OUT----+--|--> to a 2 pF sampling load
                     +--(-)/   |             |
 IN_N --||Cin 10 pF--+         | ibias       |
                     |  ||Cf   |             |
                     |  ~~ pseudo-R ---------+
                               |
 VREF 0.5 V --> bias generator (servo, res_high_po) --> trim DAC (TRIM3..TRIM0) --> op-amp tail mirror
```

In the passband OUT - VCM = 50 (IN_P - IN_N). The channel does not invert.

## Pins

The edge and metal of each pin are in "Area and layout" below.

| Pin | Direction | Description |
|---|---|---|
| VDDA | supply | Op-amp core only, 1.62 V to 1.98 V. It must reach its own pad, because the tester trims on I(VDDA) alone |
| VDDB | supply | Bias generator, trim DAC and VCM network, 1.62 V to 1.98 V |
| VSS | ground | Ground and substrate |
| VREF | input | 0.5 V reference |
| IN_P, IN_N | input | Electrode inputs, AC-coupled through 10 pF each |
| OUT | output | VCM + 50 (IN_P - IN_N), into 2 pF held on OUT (see the operating conditions for a switched sampling capacitor) |
| VCM | output | 0.35 V, 0.7 x VREF. Leave it unloaded, or load it only with high-impedance inputs |
| TRIM0 to TRIM3 | input | Bias trim code, TRIM3 the most significant bit, static CMOS levels referred to VDDB |
| SETTLE | input | Asserted high: resets the input nodes to VCM through the settle switches. Static CMOS level referred to VDDB |
| EN | input | Asserted high: powers the channel up. Low: every bias leg off, VCM and OUT fall towards VSS. Static CMOS level referred to VDDB |
| MID_P, MID_N | none | The pseudo-resistors' middle nodes, for simulation only. Leave them open |

## Operating conditions

| Condition | Value |
|---|---|
| VDDA, VDDB | 1.62 V to 1.98 V |
| Ambient temperature | 0 C to 70 C |
| VREF | 0.5 V, from 1 kOhm or less |
| Electrode model used for every figure | 100 kOhm parallel 10 nF in series with each input |
| Load on OUT | 2 pF, held on OUT |
| Trim code | set once in production, then held |
| EN, SETTLE in normal operation | EN high, SETTLE low |

Every figure is for 2 pF that stays connected to OUT. The recovery of OUT after a sampler switches its capacitor onto OUT is not given. The sampler must track for long enough for OUT to settle to the converter's resolution, and you should simulate that with your sampler's switch and capacitor.

## Electrical characteristics

Every row holds at the corners tt (27 C, 1.8 V), ss_cold (ss process, 0 C, 1.62 V) and ff_hot (ff process, 70 C, 1.98 V), and each figure is the worst of the three. The rows that the specification judges untrimmed are taken at mid code 8. The others are taken after the trim procedure below, with the code found at 27 C and 1.8 V for the corner's process and then held.

Three runs of 2026-12-25 made the figures:

- **Extracted blocks**: `signoff run signoff/afe.toml`. The core (op-amp, capacitor array and both pseudo-resistors) and the bias block (bias generator, trim DAC and VCM network) are each Magic's extracted netlist of the drawn layout, with its wiring capacitance. The pseudo-resistors' well diodes stay schematic beside them, because Magic extracts no well junction.
- **Flat macro**: `signoff run signoff/afe_channel.toml`, the whole macro extracted as one cell, for the gain at 100 Hz.
- **Schematic**: `signoff sim signoff/afe.toml ac noise loop servo channel trim startup settle settle_loop power_down wake model --schematic`, with every block as its hand-written netlist.

| Parameter | Limit | Schematic | Extracted blocks |
|---|---|---|---|
| Gain at 100 Hz, mid code | 33 dB to 35 dB | 33.95 dB (ff_hot) | 33.90 dB (ff_hot); flat macro 33.90 dB (ff_hot) |
| Upper -3 dB corner | 1 kHz or more | 12.0 kHz (ss_cold) | 11.4 kHz (ss_cold) |
| High-pass corner, at 0 C and 70 C | 1 Hz or less | 0.397 Hz (ff_hot, 70 C) | 0.387 Hz (ff_hot, 70 C) |
| Input noise, 1 Hz to 1 kHz | 6 uVrms or less | 5.22 uVrms (ff_hot) | 5.20 uVrms (ff_hot) |
| Input noise, stretch goal | 4 uVrms or less | missed, 5.22 uVrms (ff_hot) | missed, 5.20 uVrms (ff_hot) |
| Loop phase margin | 55 deg or more | 89.1 deg (ff_hot) | 89.2 deg (ff_hot) |
| Bias servo phase margin | 55 deg or more | 75.7 deg (ff_hot) | 74.2 deg (tt) |
| Bias start-up after a 1 us or 1 ms supply ramp | 100 us or less | 25.0 us (ss_cold, 1 us) | 26.1 us (ss_cold, 1 us) |
| Op-amp current I(VDDA) after trim | 9.2 uA to 10.8 uA | 9.66 uA (ff_hot) | 9.66 uA (ff_hot) |
| Total supply current after trim | 25 uA or less (tt) | 12.37 uA (tt) | 12.38 uA (tt) |
| CMRR at 50 Hz, matched electrodes, worst of 20 mismatch samples | 60 dB or more | 76.2 dB (ff_hot) | 74.0 dB (tt) |
| Gain of a 100 Hz tone in transient | 33 dB to 35 dB | 33.94 dB (ff_hot) | 33.89 dB (ff_hot) |
| Model gain less transistor gain at 100 Hz | within 0.5 dB | +0.047 dB (ff_hot) | +0.071 dB (ff_hot) |
| OUT's rest level against VCM at 70 C (project row) | 20 mV or less | 0.087 mV (tt) | 0.071 mV (tt) |

The noise row is an estimate from `.noise` with noiseless electrodes. The pseudo-resistors' own noise, which BSIM4 does not show, is added from their measured conductance, the settle switches included (0.23 uVrms at tt, 2.29 uVrms at ff_hot, extracted blocks). At tt the noise is 4.11 uVrms on the schematic and 4.16 uVrms on the extracted blocks, so the 4 uVrms stretch goal is met only at ss_cold.

The upper corner falls below the table's figure with slow transistors at 70 C, a point of the operating range that the three corners leave out. It is 9.55 kHz at 1.62 V and 9.63 kHz at 1.98 V there, with the resistors and capacitors at their high corner as in ss_cold (`signoff sim signoff/afe.toml ac --corner ss_cold --samples 0 --at temp=70`, and again with `--at vdd=1.98`, extracted blocks, 2026-12-26).

## Typical performance curves

The curves are drawn by `doc/plot_datasheet.py` (`make datasheet_plots`) from its own `signoff sim` runs on the extracted blocks. Each title names its bench.

![Gain against frequency](gain_vs_frequency.png)

Gain against frequency at mid code (`ac` bench). The high-pass corner moves by more than three decades between ss at 0 C and ff at 70 C, because the pseudo-resistors' conductance follows their junction leakage.

![Input noise density](input_noise_density.png)

Input-referred noise density from `.noise` (`noise` bench). The pseudo-resistors' added term is not in these curves.

![Op-amp current against trim code](current_vs_code.png)

I(VDDA) against the trim code, each corner's code swept at its own temperature and supply (`code_sweep` bench). One code step is 3.1% of the current.

![100 Hz tone](tone_transient.png)

OUT and 50 times the differential input for a 1 mV, 100 Hz tone with a 300 mV electrode offset at tt (`channel` bench).

## Settle and power-down

Two static pins referred to VDDB control the channel. In normal operation EN is high and SETTLE is low, and every figure above is taken there.

While SETTLE is high, two switches across each pseudo-resistor (one across each of its stages) tie the non-inverting input node to VCM and the inverting input node to OUT, so the op-amp follows VCM and each input capacitor charges to its electrode's DC level through the electrode. When SETTLE falls, the channel is at rest again, with OUT at VCM plus the op-amp's offset. The switches are pfet_01v8_lvt devices whose diffusions lie in the pseudo-resistors' own wells, so at rest every junction on the input nodes sits at zero bias.

While EN is low, the bias generator, the trim DAC, the VCM network and the op-amp carry no current, and VCM, OUT and the input nodes lose their rest levels. When EN rises, the bias starts as it does after a supply ramp.

### Host sequences

| Event | What the host does |
|---|---|
| Power-up, or EN rising | Hold SETTLE high from EN's rising edge for at least 2 ms. The bias is within 1% of its final value within 26 us, and the pulse then brings the input nodes from wherever power-down left them to VCM |
| Electrode step, lead-off and lead-on, or an overload (OUT outside the window that the application allows) | Pulse SETTLE high for 1 ms. Use a longer pulse where the electrode's own time constant is near 1 ms or more, because the last part of the step then still arrives through the input capacitor after the pulse |
| Power-down | Drive EN low. SETTLE may stay low |
| Trim | The tester holds EN high and SETTLE low |

| Mode figure | Limit (project's row) | Schematic | Extracted blocks |
|---|---|---|---|
| OUT 1 ms after a 1 ms pulse that starts with a 300 mV electrode step, against OUT before the step, worst of both polarities and 20 mismatch samples | 10 mV or less (`settle_recovery`) | 4.58 mV (ss_cold) | 5.28 mV (ss_cold) |
| Supply current I(VDDA) + I(VDDB) with EN low, from a transient | 100 nA or less (`power_down_current`) | 0.070 nA (ff_hot) | 0.066 nA (ff_hot) |
| Bias within 1% after EN rises | 100 us or less (`wake_startup`) | 24.5 us (ss_cold) | 25.8 us (ss_cold) |
| Op-amp loop phase margin while SETTLE is high | 45 deg or more (`settle_loop`) | missed, 9.1 deg (tt) | missed, 9.7 deg (tt) |

The schematic figures come from `signoff sim signoff/afe.toml settle power_down wake settle_loop --schematic` and the extracted ones from `signoff run signoff/afe.toml`, both on 2026-12-25. OUT after a pulse sits within -0.53 mV to +1.15 mV of VCM over the 20 samples at every corner (schematic). The error 1 ms after the pulse is mostly the electrode's own settling: over 10 s it stays within 5.7 mV at tt and falls to -0.2 mV at ff_hot (`settle_late`, schematic), as the released charge spreads and the high-pass corner restores the rest level.

![Settle pulse](settle_transient.png)

OUT through power-up from 0 V, a first settle pulse of 2 ms, a falling 300 mV electrode step at 3 ms and a second pulse of 1 ms at the three corners (`settle` bench). The falling step is the slower polarity for the switches.

While SETTLE is high the op-amp is a follower through the switches, with a phase margin of 9 to 17 deg. It rings at about 170 kHz and settles well within the pulse, but it has far less margin than the specification's other loops.

## Input range and supply rejection

The output rests at VCM = 0.35 V, so its swing towards ground sets the input range: the second stage leaves saturation about 70 mV above ground. The table gives the differential peak input at which the output's THD reaches 1% at 100 Hz. Larger inputs clip.

| Figure | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|
| Input for 1% THD at 100 Hz, differential peak | 5.72 mV | 5.58 mV | 5.51 mV | `thd` |
| THD at 1 mV peak | 0.010% | 0.010% | 0.029% | `thd` |
| PSRR of VDDA at 50 Hz | 86.9 dB | 83.9 dB | 86.5 dB | `psrr` |
| PSRR of VDDA at 1 kHz | 86.8 dB | 83.7 dB | 86.5 dB | `psrr` |
| PSRR of VDDB at 50 Hz | 95.4 dB | 95.7 dB | 95.2 dB | `psrr` |
| PSRR of VDDB at 1 kHz | 95.3 dB | 95.5 dB | 95.2 dB | `psrr` |
| PSRR of VDDA at 50 Hz, worst of 20 mismatch samples | 86.4 dB | 80.7 dB | 86.3 dB | `psrr` |
| PSRR of VDDA at 1 kHz, worst of 20 mismatch samples | 86.3 dB | 80.4 dB | 86.3 dB | `psrr` |
| PSRR of VDDB at 50 Hz, worst of 20 mismatch samples | 95.0 dB | 95.1 dB | 94.7 dB | `psrr` |
| PSRR of VDDB at 1 kHz, worst of 20 mismatch samples | 94.9 dB | 94.9 dB | 94.7 dB | `psrr` |

PSRR is the differential gain over the gain from the supply to OUT, with the inputs at rest and mid code. The bench holds EN and TRIM3 high through 1 kOhm from VDDB, as a static CMOS driver on VDDB would, so ripple on VDDB reaches the channel through EN's power-down devices and through the settle switches' gate lines, which sit at VDDB while SETTLE is low, as well as through the bias block. The worst figures with mismatch are 80.4 dB for VDDA (ss_cold, 1 kHz) and 94.7 dB for VDDB (ff_hot). The supply-rejection figures come from `signoff sim signoff/afe.toml psrr --samples 0` at every corner, and from `signoff sim signoff/afe.toml psrr --samples 20` at tt and again with `--corner ss_cold,ff_hot`, on 2026-12-26 on the extracted blocks. The THD figures come from `make datasheet_benches` (`signoff sim signoff/afe.toml thd psrr trim_settle`, every corner) on 2026-12-25 on the extracted blocks, before the settle switches and the power-down devices were added, and were not run again. None of these figures has a row of the specification.

## Trim procedure

The DAC gives I(code) in proportion to 24 + code, so one step is about 3.1% and the codes reach from -25% to +22% of mid code. This covers the spread of the res_high_po sheet resistance with room for mirror mismatch. The tester trims each die at 27 C and 1.8 V:

1. Power the die at 1.8 V with code 8 on the trim pins, wait 200 us for the bias to start, and measure I(VDDA) = I_mid.
2. Compute code = clamp(round(32 x 10 uA / I_mid - 24), 0, 15). A code on a clamp fails the die.
3. Set the code, wait 10 us, and measure I(VDDA) = I_trim.
4. Pass the die when I_trim lies within 4.5% of 10 uA and the ratio screen passes.

Every reading is taken 10 us after the last code change. The 4.5% test limit is the 8% window less 2.5% for temperature and 1.0% for supply, which the tester cannot see. The ratio screen compares the two readings with the DAC's unit count: I_trim x 32 / (24 + code) must lie within 3.0% of I_mid. The constants and equations are defined once, in `model/trim_pkg.sv`, and the tester's steps are the `run_trim_screened` task of `model/trim_tester.sv`.

VDDA must have its own pad. If VDDA and VDDB share a pad, the tester reads about 12.5 uA at mid code, computes code 1 and sets 7.9 uA, so every good die fails.

### Test time

| Step | Time |
|---|---|
| Bias start-up after a supply ramp, slowest corner (ss_cold) | 25.2 us |
| Wait after power-up (`TRIM_POWER_UP_US`) | 200 us |
| Settling of I(VDDA) to 0.1% after a code change, slowest corner (ss_cold, code 8 to 15) | 2.20 us |
| Wait before each reading (`TRIM_SETTLE_US`) | 10 us |
| Measuring time of each reading (`TRIM_MEASURE_US`, the tester's) | 1 ms |
| Test time: one power-up wait and two readings | 2.22 ms |

The start-up time is the `startup` row of the extracted run above. The settling time comes from `make datasheet_benches` (`signoff sim signoff/afe.toml trim_settle` at each corner, 2026-12-25, extracted blocks), a transient of I(VDDA) after the trim pins switch through 1 kOhm with 10 ns edges. The step from code 8 to code 0 settles in 1.50 us at ss_cold. The measuring time is set by the tester's current meter, not by the macro, so substitute your own.

### Trim across the process spread

The `model` bench runs the procedure on the real-number model at every corner, for that corner's measured currents and a fixed grid of dies about them: a process scale from 0.60 to 1.60 (which reaches past the trim range at both ends), and each DAC segment at -3, 0 and +3 sigma of its measured mismatch (16,281 dies). Each trimmed die is then read at five temperatures from 0 to 70 C and three supplies from 1.62 to 1.98 V. An escape is a die that passes the tester's check but leaves the 8% window somewhere.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Dies | 16,281 | 16,281 | 16,281 |
| Pass the tester's check | 8,991 | 9,936 | 7,965 |
| Escapes | 0 | 0 | 0 |
| Fail the check but stay inside the window (overkill) | 1,468 | 1,582 | 1,307 |
| Clamped code | 7,290 | 6,345 | 8,316 |
| Worst error of a passing die over temperature and supply | 5.86% | 6.07% | 5.78% |
| Worst ratio error of a passing die (screen limit 3.0%) | 2.39% | 2.39% | 2.39% |

The counts are from the model on each corner's tables in the extracted run above.

Every overkilled die sits on a clamp, where its clamped code still holds the window. `doc/trim_screen.rst` gives the grid and the DAC's mismatch.

### Leak on VDDA

A leak on VDDA adds to both readings. The tester then picks a lower code, and the op-amp runs below its target by the leak. The ratio screen sees the leak only when the trimmed code is away from mid code, because both readings move the ratio by L (8 - code) / 320 uA.

| Trimmed code | 0 | 2 | 4 | 6 | 7 | 8, 9 | 10 | 12 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|
| Smallest leak rejected (uA) | 1.11 | 1.52 | 2.32 | 4.74 | 9.59 | none | 4.77 | 2.36 | 1.56 | 1.33 |

These are the model's figures for a constant leak on a die without mismatch at the middle of its code, from the trim bench in the `model` bench of the extracted run above at tt. A die whose code lands at 6 to 10 can carry a leak of several uA and still pass.

A leak through a junction is worse. One that grows as an n-well diode does reaches 1 uA at 70 C from 3 nA at 27 C, so neither reading sees it, and the die leaves the 8% window when hot. Of the trim bench's six such dies, all pass the check and the screen, and all six escape at every corner. The procedure cannot screen them. If your application needs them rejected, add a reading with VREF at 0 V, where I(VDDA) is the leak alone, at a raised temperature.

## Behavioural model

`model/afe_channel.sv` is a real-number SystemVerilog model of the channel with the macro's pins (VDDA, VDDB, VSS, VREF, IN_P, IN_N, OUT and VCM as `real`, TRIM0 to TRIM3, SETTLE and EN as `logic`). SETTLE high holds its high-pass state at rest, so OUT returns to VCM, and EN low sets OUT and VCM to VSS and its supply currents to their power-down value (20 nA in all); the high-pass state starts from rest when EN rises. Its self-checking bench tests both pins. It computes the closed-loop response from the node equations of the two input nodes and the op-amp's open loop, then runs the differential input through one high-pass and one low-pass pole at the corners it finds, and clips OUT to the output swing. It adds input-referred noise from a seeded generator (a white floor, flicker from thirteen one-pole sections, and the pseudo-resistors' 1/f^2 term), and it gives I(VDDA) and I(VDDB) for the trim code, temperature and supply.

Its parameters are the package `afe_corner_pkg`, which `benches/model.py` writes for each corner from block runs on the same netlist: the capacitor counts and parasitics read from the netlist with one simulated unit, the op-amp's open loop, the pair's capacitance and the pseudo-resistors' conductance in place, the op-amp's input noise, and the supply currents at codes 0, 1, 2, 4 and 8 at 0, 27 and 70 C and 1.62, 1.8 and 1.98 V. `tests/cases/afe_corner_pkg_tt.sv` is a tt package that the bench wrote on the extracted core before the bias block was drawn, kept as a test input. A testbench sets the die's temperature with `dut.temperature_c`, and may set `process_scale`, `segment_error[0:3]` and `vdda_leak_a` for trim studies.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Gain at 100 Hz, transistors | 33.904 dB | 33.912 dB | 33.895 dB |
| Gain at 100 Hz, model (tone in Icarus) | 33.967 dB | 33.969 dB | 33.966 dB |
| Model less transistors | +0.063 dB | +0.057 dB | +0.071 dB |
| High-pass corner at the corner's temperature, model (transistors) | 5.10 mHz (5.12 mHz) | 107 uHz (171 uHz) | 0.392 Hz (0.387 Hz) |
| Upper -3 dB corner, model (transistors) | 12.6 kHz (12.7 kHz) | 11.3 kHz (11.4 kHz) | 14.1 kHz (14.9 kHz) |
| Input noise, 1 Hz to 1 kHz, model (transistors) | 4.11 uVrms (4.16) | 3.94 uVrms (3.98) | 5.07 uVrms (5.20) |
| Trim code, model (transistors) | 8 (8) | 12 (12) | 4 (4) |
| I(VDDA) after trim at the corner, model (transistors) | 9.906 uA (9.906) | 10.162 uA (10.155) | 9.660 uA (9.660) |
| Largest current error between table points | 0.040% | 0.077% | 0.048% |

The figures are the `model` bench's at each corner in the extracted-blocks run above (the transistor figures in brackets are from the same run's benches). The model's gain comes from a 100 Hz tone through the model in Icarus, and the transistor gain from an AC run of the whole channel in the same `model` bench. The two project rows `model_trim_current` (the model's trimmed current against the transistors' at the same code, within 1%) and `model_gain_window` (the model's own gain within 33 dB to 35 dB) hold at every corner. The model's upper corner and noise are printed for comparison and gate nothing.

## Limitations

- **Recovery without a settle pulse.** A 300 mV step drives the output to a rail, and the pseudo-resistors must then move about 3 pC. Without a settle pulse the output is back within 50 mV of rest after a rising step in 1.75 s at tt and in 103 s at 0 C. A falling step is far slower, because the element conducts about ten times less in that polarity: 710 s at tt, and not back within 3000 s at 0 C (`recovery` bench, schematic, 2026-12-25, before the settle switches were added). Use SETTLE after every step.
- **Settle loop margin.** While SETTLE is high the op-amp's loop has 9 to 17 deg of phase margin (the project's row asks 45 deg). The loop rings but settles within the pulse at every corner and mismatch sample simulated.
- **Switch leakage at 70 C.** The off settle switches add about 0.24 pS to each pseudo-resistor at ff and 70 C, which raises the high-pass corner there from 0.28 Hz to 0.39 Hz and the noise by about 0.16 uVrms (extracted blocks). At 70 C the pseudo-resistors' own leakage also moves the input nodes' rest level, and after a settle pulse that level returns over about two minutes, so OUT can drift by up to about 18 mV in that time with mismatch (the design review's estimate, not simulated here).
- **Input range.** A differential input beyond about 5.5 mV peak clips the output, so the channel suits ECG and EEG but not large artefacts.
- **Leak screen.** Codes 6 to 10 are not screened for a constant leak on VDDA, and a leak that grows as a junction does is not screened at any code.
- **Noise stretch goal.** 4 uVrms is met only at ss_cold.

## Area and layout

The macro is one cell, `afe_channel`, of 386.28 um x 178.40 um (68,912 um2, signoff's LVS figure), drawn by `layout/afe_channel.tcl` and checked by `signoff run signoff/afe_channel.toml`: no error in the PDK's KLayout rules or Magic's full rules, LVS match on the whole macro, and the LEF check. `make layout` writes the GDS and its LEF abstract, `build/layout/afe_channel.lef` (CLASS BLOCK, every pin on its own metal and the rest of the metal as obstruction).

![Whole macro](afe_channel_layout.png)

The capacitor array is on the west side, with the input units interleaved about a common centroid, both feedback units side by side in the middle row and a ring of dummies. The op-amp is in the middle, with its input pair at the height of the array's pins, and the two pseudo-resistors sit in the gap between them. The bias block is on the east side, beside the op-amp and away from the array, so no bias line runs over an input top plate: the trim DAC along the bottom, the servo amplifier and bias mirror above it, then the MIM block of the servo's compensation and the VCM bypass, and the resistor array of the bias and VCM resistors at the east edge. VDDA, the bias current and VREF run up the 6 um gap between the two blocks. A substrate ring on VSS runs around the macro and down the gap.

| Pin | Edge | Layer | Position (um from the lower-left corner) |
|---|---|---|---|
| VDDA | north | met4 | x 301.5 to 302.5 |
| VREF | north | met3 | x 304.55 to 304.95 |
| MID_P | north | met4 | x 184.3 to 184.7 |
| MID_N | north | met4 | x 186.3 to 186.7 |
| IN_P | west | met3 | y 8.0 to 9.0 |
| IN_N | west | met3 | y 5.0 to 6.0 |
| OUT | east | met3 | y 5.2 to 5.8 |
| VCM | east | met4 | y 3.25 to 3.75 |
| VDDB | east | met3 | y 8.0 to 8.8 |
| TRIM0 | south | met2 | x 310.08 to 310.48 |
| TRIM1 | south | met2 | x 319.74 to 320.14 |
| TRIM2 | south | met2 | x 329.40 to 329.80 |
| TRIM3 | south | met2 | x 339.06 to 339.46 |
| SETTLE | south | met2 | x 348.33 to 348.73 |
| EN | south | met2 | x 349.83 to 350.23 |
| VSS | south | met2 | x 14.5 to 15.5 |

MID_P and MID_N carry the pseudo-resistors' middle nodes to the well diodes that every simulation puts beside the macro, because Magic extracts no well junction. Leave them open. Keep signal and supply routing off the macro, which uses metal1 to metal4: the MIM capacitors use metal3 and metal4 over most of the array and the bias block.

| Block | Size | Configuration |
|---|---|---|
| Core (`afe_core`: capacitor array, op-amp, pseudo-resistors) | 294.78 um x 165.40 um | `signoff/afe_core.toml` |
| Bias block (`afe_bias`: bias generator, trim DAC, VCM network) | 74.50 um x 158.20 um | `signoff/afe_bias.toml` |
| Macro (`afe_channel`) | 386.28 um x 178.40 um | `signoff/afe_channel.toml` |

The macro has no on-chip logic, so it has no digital flow, no OpenROAD run and no timing views. The trim code is a static input.
