# Elkwood-AFE

Elkwood-AFE is one ECG/EEG input channel for a wearable monitoring chip, built as a hard macro on SKY130. A two-stage Miller op-amp with a pfet_01v8 input pair, sized by the gm/ID method, sits inside a capacitive-feedback network of MIM capacitors, so the midband gain is the capacitor ratio of 50 (34 dB). Pseudo-resistors of series pfet_01v8 stages close the DC loop and set the high-pass corner below 1 Hz. A servo bias generator forces a 0.5 V reference across a res_high_po resistor, and its current reaches the op-amp through a 4-bit trim DAC whose code is set in production. A settle pin resets the input nodes after an electrode step, and an enable pin powers the channel down.

```
 IN_P --[electrode]--||Cin (10 pF)--+---------------------+
                                    |  ||Cf (200 fF)       |
                                    |  ~~ pseudo-R ------ VCM 0.35 V (cm_bias)
                                    +--(+)\                |
                                          opamp >--OUT--+--|-- 2 pF sampling load
                                    +--(-)/   |         |
 IN_N --[electrode]--||Cin (10 pF)--+         | ibias   |
                                    |  ||Cf   |         |
                                    |  ~~ pseudo-R ----fb (joined to OUT)
                                              |
 VREF 0.5 V --> bias_gen (servo, res_high_po) --> trim_dac (TRIM[3:0]) --> op-amp tail mirror
 SETTLE, EN --> mode buffers (VDDB) --> settle switches across each pseudo-R, power-down of every bias leg
```

In the passband OUT - VCM = 50 (IN_P - IN_N), and the channel does not invert.

## Results

Every row below is the worst over the corners tt (27 C, 1.8 V), ss_cold (0 C, 1.62 V) and ff_hot (70 C, 1.98 V). Three runs of 2026-12-25 made them:

- **Schematic**: `signoff sim signoff/afe.toml ac noise loop servo channel trim startup settle settle_loop power_down wake model --schematic`, with every block as its hand-written netlist.
- **Extracted blocks**: `signoff run signoff/afe.toml` (the run that `make test` and CI make). The core (op-amp, capacitor array and both pseudo-resistors) and the bias block (bias generator, trim DAC and VCM network) are each Magic's extracted netlist of the drawn layout, with its wiring capacitance, joined by `cells/afe_channel.sp`. Only the pseudo-resistors' well diodes stay schematic, beside the macro, because Magic extracts no well junction. For that reason signoff's own table (`build/signoff/afe/spec/table.md`) calls these rows "met on the schematic".
- **Flat macro**: `signoff run signoff/afe_channel.toml`, the whole macro extracted as one cell, where the loops are closed in metal. The specification's gain row is judged there too.

| Row | Limit | Schematic | Extracted blocks | Status |
|---|---|---|---|---|
| Closed-loop gain at 100 Hz, mid code | 33 to 35 dB | 33.95 dB (ff_hot) | 33.90 dB (ff_hot); flat macro 33.90 dB (ff_hot) | met |
| Upper -3 dB corner | 1 kHz or more | 12.0 kHz (ss_cold) | 11.4 kHz (ss_cold) | met |
| High-pass corner, at 0 C and 70 C | 1 Hz or less | 0.397 Hz (ff_hot, 70 C) | 0.387 Hz (ff_hot, 70 C) | met |
| Input noise, 1 Hz to 1 kHz | 6 uVrms or less | 5.22 uVrms (ff_hot) | 5.20 uVrms (ff_hot) | met |
| Input noise, stretch | 4 uVrms or less | 5.22 uVrms (ff_hot) | 5.20 uVrms (ff_hot) | missed (stretch, gates nothing) |
| Loop phase margin in the feedback network | 55 deg or more | 89.1 deg (ff_hot) | 89.2 deg (ff_hot) | met |
| Servo phase margin | 55 deg or more | 75.7 deg (ff_hot) | 74.2 deg (tt) | met |
| Bias start-up after a 1 us or 1 ms ramp | 100 us or less | 25.0 us (ss_cold, 1 us) | 26.1 us (ss_cold, 1 us) | met |
| Op-amp current after trim | 9.2 to 10.8 uA | 9.66 uA (ff_hot) | 9.66 uA (ff_hot) | met |
| Total supply current after trim | 25 uA or less (tt) | 12.37 uA (tt) | 12.38 uA (tt) | met |
| CMRR at 50 Hz, worst of 20 mismatch samples | 60 dB or more | 76.2 dB (ff_hot) | 74.0 dB (tt) | met |
| Whole channel in transient, 100 Hz tone (typical) | 33 to 35 dB | 33.95 dB (tt) | 33.90 dB (tt) | met |
| Whole channel in transient, 100 Hz tone | 33 to 35 dB | 33.94 dB (ff_hot) | 33.89 dB (ff_hot) | met |
| Model gain against the transistors | within 0.5 dB | +0.047 dB (ff_hot) | +0.071 dB (ff_hot) | met |
| Model's trimmed current against the transistors' (project row) | within 1% | +0.113% (ss_cold) | +0.074% (ss_cold) | met |
| Model's current between its table points (project row) | within 0.5% | 0.053% (ss_cold) | 0.077% (ss_cold) | met |
| Model's own gain at 100 Hz (project row) | 33 to 35 dB | 33.996 dB (ss_cold) | 33.966 dB (ff_hot) | met |
| OUT's rest level against VCM at 70 C (project row) | 20 mV or less | 0.087 mV (tt) | 0.071 mV (tt) | met |
| OUT after a 300 mV step and a 1 ms settle pulse, worst of 20 mismatch samples (project row) | 10 mV or less | 4.58 mV (ss_cold) | 5.28 mV (ss_cold) | met |
| Op-amp loop phase margin with SETTLE high (project row) | 45 deg or more | 9.1 deg (tt) | 9.7 deg (tt) | missed, pending |
| Supply current with EN low (project row) | 100 nA or less | 0.070 nA (ff_hot) | 0.066 nA (ff_hot) | met |
| Bias within 1% after EN rises (project row) | 100 us or less | 24.5 us (ss_cold) | 25.8 us (ss_cold) | met |

`doc/datasheet.md` is the user guide: pins, operating conditions, these rows, the curves, the input range and supply rejection, the trim procedure with its test time, the model's agreement, the limitations, the area and the macro's pins.

The noise at tt is 4.11 uVrms on the schematic and 4.16 uVrms on the extracted blocks, so the stretch of 4 uVrms is missed at tt and ff_hot and met at ss_cold (3.93 and 3.98 uVrms). The settle switches raise the 70 C high-pass corner (0.276 Hz before them) and the noise at ff_hot (5.04 uVrms before them), both within their limits.

The op-amp's loop while SETTLE is high has far less margin than the 45 deg of the project's row. Three ways were tried and none meets it (`doc/design_notes.rst`, "Settle loop"). The loop rings but settles within the pulse, so `settle_recovery` holds, and the row stands in `signoff/pending`, which CI prints with everything else not done yet.

Four configurations sign off the project, and CI runs each. Each verdict below is the last line of its run in the CI log of this landing.

| Configuration | Judges | Figures | Verdict |
|---|---|---|---|
| `signoff/afe_core.toml` | the drawn core: DRC (KLayout and Magic's full rules), LVS, extraction, and the loop phase margin of the extracted core alone with a 1 uA bias from the bench | 89.2 deg at worst (ff_hot); 294.78 um x 165.40 um | SIGNOFF PASS |
| `signoff/afe_bias.toml` | the drawn bias block: DRC, LVS, extraction, and the start-up after a 1 us and a 1 ms VDDB ramp on the extracted block alone | 26.1 us at worst (ss_cold, 1 us); 74.50 um x 158.20 um | SIGNOFF PASS |
| `signoff/afe_channel.toml` | the whole macro: DRC, LVS, the LEF, extraction, and the gain at 100 Hz of the flat macro | 33.90 dB at worst (ff_hot); 386.28 um x 178.40 um, 68,912 um2 | SIGNOFF PASS |
| `signoff/afe.toml` | every row of the specification and the project's own, with both blocks extracted, and the six planted faults: a feedback-capacitor slip caught on the transistors and on the model, a reversed trim bus, a settle switch in a well on the supply, and one layout slip in each drawn block | the table above | SIGNOFF OPEN (`settle_loop` pending) |

![Whole macro](doc/afe_channel_layout.png)

The capacitor array is on the west side. Cin_p and Cin_n units are interleaved about a common centroid, with both feedback units side by side in the middle row and a ring of dummies. The op-amp is in the middle, with the input pair at the height of the array's pins, the load above it and the Miller capacitor below, and the two pseudo-resistors sit in the gap between them. The bias block is on the east side, beside the op-amp and away from the array: the trim DAC along the bottom, the servo amplifier and bias mirror above it, the MIM block of the servo's compensation and the VCM bypass, and the resistor array at the east edge. A substrate ring on VSS runs around both blocks. `doc/design_notes.rst` gives the extracted couplings onto the input nodes and the bias block's wiring.

## Quick start

The project needs the machine's `signoff` command, ngspice, Magic, Icarus Verilog and the SKY130 PDK under `$PDK_ROOT`. `signoff` is the project's sign-off: it runs the benches at every corner and holds each figure to the specification's limits. Only a run whose last line says SIGNOFF PASS is signed off.

Two commands do all the set-up on a fresh machine. They install numpy, matplotlib, pytest and pytest-xdist into a virtual environment in `build/venv`, so the machine's own python3 is left as it is:

```
make channel     # the whole channel at the typical corner; prints gain_db
make test        # gm/ID charts, pytest, the layout, then signoff on every configuration
```

`make sim BENCH=ac CORNER=ss_cold` runs any bench at one corner while you work, and `make sizing` prints the op-amp sizes from the gm/ID charts. `make layout` draws the core, the bias block and the macro into `build/layout/` (`afe_core.gds`, `afe_bias.gds`, `afe_channel.gds`) and writes the macro's LEF abstract, `afe_channel.lef`. `make layout_plot` redraws the pictures of the core and the macro in `doc/` with the klayout module of `$PYTHON_EXE`.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDDA | supply | Op-amp core only, 1.62 to 1.98 V. It must reach its own pad, because the tester trims on I(VDDA) alone |
| VDDB | supply | Bias generator, trim DAC and VCM bias |
| VSS | ground | Substrate and ground |
| VREF | input | 0.5 V reference |
| IN_P, IN_N | input | Electrode inputs, AC-coupled through 10 pF |
| OUT | output | VCM + 50 (IN_P - IN_N), into 2 pF held on OUT. The recovery from a switched sampling capacitor is not given (`doc/datasheet.md`, "Operating conditions") |
| VCM | output | 0.35 V common-mode level, 0.7 x VREF |
| TRIM0 to TRIM3 | input | Bias trim code, TRIM3 the most significant bit, static CMOS levels from VDDB |
| SETTLE | input | Asserted high: resets the input nodes through the settle switches. Pulse it for 1 ms after an electrode step, an overload or EN rising. Static CMOS level from VDDB |
| EN | input | Asserted high: powers the channel up. Low: every bias leg is off (0.07 nA at most). Static CMOS level from VDDB |
| MID_P, MID_N | none | The pseudo-resistors' middle nodes, for the simulation's well diodes only. Leave them open |

## Trim

The tester measures I(VDDA) at mid code 8 at 27 C and 1.8 V, computes code = clamp(round(32 x 10 uA / I_mid - 24), 0, 15), sets it and measures again. A die passes when the second reading lies within 4.5% of 10 uA, and when the two readings agree with the DAC's unit count within 3.0% (the ratio screen for a leak on VDDA). The 4.5% limit is the 8% window of the specification less the temperature and supply drift that the tester cannot see. The equations and constants are defined once, in `model/trim_pkg.sv`. The `trim` bench runs the package's own code in Icarus on the transistors, and the `model` bench runs the tester's task (`model/trim_tester.sv`) on the model across a grid of 16,281 dies at each corner and fails on any die that passes the check but leaves the window. `doc/datasheet.md` gives the procedure with its test time, and `doc/trim_screen.rst` the grid and the leak screen.

## Model

`model/afe_channel.sv` is a real-number SystemVerilog model of the channel with the macro's pins. Its parameters are a package that the `model` bench writes at each corner from block runs on the simulated netlist, so on the extracted blocks. The same bench simulates the transistor channel's gain at 100 Hz, runs the model in Icarus and prints `gain_error_db`, the model's own gain, corners and noise, and the trim bench's counts. `doc/datasheet.md` compares the model with the transistors at each corner.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | One hand-written SPICE subcircuit a block. `cap_array.sp` and `cap_counts.sp` are typed out by `gen_cap_array.py` from its placement map. `afe_channel.sp` joins the two drawn blocks, `afe_core` and `afe_bias` |
| `layout/` | The Magic Tcl scripts of the core (`afe_core.tcl`), the bias block (`afe_bias.tcl`) and the macro (`afe_channel.tcl`), one file a sub-block, the macro's LEF script and the picture script |
| `benches/` | ngspice decks, the trim command bench and their post scripts |
| `sizing/` | gm/ID sweeps (`charts.py`), chart pictures, and the op-amp sizing script |
| `model/` | The real-number channel model, the trim constants and equations, the tester's procedure, and the model's and trim benches in SystemVerilog |
| `signoff/` | The locked limits, the four configurations, and the pending list |
| `tests/` | pytest tests, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | The datasheet, design review, design notes, plan changes, the trim screen, and the pictures |

The chart pictures in `doc/` are generated by `sizing/plot_charts.py` (`make plots`), `doc/afe_core_layout.png` and `doc/afe_channel_layout.png` by `layout/plot_layout.py` (`make layout_plot`), and the datasheet's curves by `doc/plot_datasheet.py` (`make datasheet_plots`). `make datasheet_benches` runs the datasheet's benches that have no row (input range, supply rejection, trim settling and the DAC's mismatch), which CI does not run.

The macro has no on-chip logic, so there is no digital flow, no OpenROAD script and no timing view. The trim code is a static input.
