# Corvale

Corvale is a per-tile clock generator IP for a many-tile accelerator, designed on the ASAP7 predictive kit with its low-threshold FinFETs (nmos_lvt, pmos_lvt) at 0.7 V ±5 % from -40 to 125 °C. A three-stage ring DCO is frequency-locked at N times a shared 400 MHz reference (N even, 10 to 16, so 4.0 to 6.4 GHz), and a 40-element NAND delay line between the DCO and the post-divider holds the output phase on the reference. The DCO never closes a phase loop: its phase wanders against the reference and the delay line absorbs the wander, wrapping by one DCO period when it runs out of range. A post-divider of 1, 2 or 4 gives the tile 1.0 to 6.4 GHz.

```
 ref_in ──►[ref_buffer]──┬── ref_clk ──► rfd, logic
 (50 Ω, 20 ps edges)     └── ref_pd ───► pd, post_divider restart

 [dco]──dco_fb──►[fb_divider]──fb_i, fb_q──►[rfd]──up, dn──► frequency filter ──coarse, fine──► dco
   │                                                            (logic)
   └──dco_dl──►[delay_line]──dl_out──►[post_divider]──clk_pre──►[out_buffer]──► clk_out
                 ▲   │ dl_ref                │ fb_pd (undivided replica)
                 │   ▼                       ▼
       sel, turn │  [pd]◄── ref_pd (or dl_ref in calibration)
                 │   │ early, late
            delay-line controller and calibration (logic)
```

This is a pre-layout design. Every analog block is a transistor schematic, and the logic is synthesisable SystemVerilog that runs inside the ngspice decks through XSPICE d_cosim and Verilator.

After reset, firmware writes RATE and then CTRL with enable and start. The logic searches the coarse band by counting the divided clock, closes the frequency loop through the rotational detector with a fine code of four fractional bits dithered by a sigma-delta modulator, calibrates the number of elements per DCO period against the line's own zero-code replica, and tracks the reference phase with the delay line. Once the controller holds it arms the post-divider's restart, which takes ref_pd on fb_pd's falling edge and starts its count a fixed number of DCO periods later, and only then opens the output gate. A rate change, a loss of lock or a failed calibration gates clk_out again. The register map, the sequence and the logic testbench are described in `doc/blocks/logic.rst`, and the C bring-up code in `fw/README.rst`.

| Register | Address | Fields |
|---|---|---|
| CTRL | 0x0 | enable, start, free_run, preset, freeze (frequency loop held, a FINE write then goes straight to the DCO) |
| RATE | 0x1 | n[4:0] (N itself), ratio[9:8] (0, 1, 2 for divide by 1, 2, 4) |
| STATUS | 0x2 | lock, loss_of_lock (sticky), cal_fail, bad_write (sticky), state[7:4] |
| COARSE, FINE, DELAY | 0x3 to 0x5 | preset codes when written, running codes when read; FINE has four fractional bits, DELAY holds the tap and M |

## Results

Every figure below comes from one whole run of `.ci/run` on a clean clone of this tree at commit 5641fae, on 8 cores (31.0 minutes wall, 208.6 CPU minutes, the fixed deck of `make speed` 6.74 CPU seconds, against 6.84 to 8.01 in the four runs before on machines of the same kind). Block figures come from the schematic. The settling run has a behavioural DCO and divider with the other blocks in schematic, and the model's rows come from the behavioural model fitted to the schematic at each corner. The limits in brackets are the specification's. The random-jitter, mismatch and flow benches came after that run, and their figures come from their own runs (`doc/noise.rst`, `doc/blocks/delay_line.rst`, `doc/logic_flow.rst`).

| Figure | tt | ss | ff | Run | From |
|---|---|---|---|---|---|
| DCO lowest frequency, every capacitor in (at most 3.90 GHz), -40 / 125 °C | 2.17 GHz / 1.94 GHz | 1.32 GHz / 1.19 GHz | 3.63 GHz / 3.23 GHz | dco bench | schematic |
| DCO highest frequency, every capacitor out (at least 6.60 GHz), -40 / 125 °C | 11.87 GHz / 10.51 GHz | 7.70 GHz / 6.84 GHz | 18.22 GHz / 16.09 GHz | dco bench | schematic |
| Least overlap of adjacent bands (at least 20 %), -40 / 125 °C | 52.6 % / 52.3 % | 52.7 % / 52.4 % | 52.5 % / 52.5 % | dco bench | schematic |
| Worst and least fine step at the major carries, -40 / 125 °C | 1.41 and 0.62 / 2.78 and 0.95 LSB | 1.39 and 0.24 / 1.43 and 0.20 LSB | 1.40 and 0.20 / 1.45 and -0.97 LSB | dco bench | schematic |
| Divider quadrature error over N = 10 to 16 (at most 0.5 UI) | 0.013 UI | 0.019 UI | 0.015 UI | divider bench | schematic |
| Highest clock the divider counts, over the DCO's highest, -40 and 125 °C | at least 1.5 | at least 1.5 | at least 1.5 | divider_ladder bench | schematic |
| Quarter turns lost or of the wrong direction, transistor divider into the detector, N = 10 to 16 at ±1 % and ±24 % | 8 lost, 0 wrong | 8 lost, 0 wrong | 8 lost, 0 wrong | rfd_divider bench | schematic |
| Delay-line span (at least 275 ps at ff), -40 / 125 °C | not required | not required | 302.6 ps / 350.9 ps | delay_line bench | schematic |
| Pulses lost, added and short over the worst steps and both wraps at 6.4 and 4.0 GHz | 0, 0, 0 | 1, 0, 1 | 0, 0, 1 | delay_steps bench | schematic |
| Wrap error after calibration, worst of 8 fixed-seed mismatched lines at 6.4 and 4.0 GHz, with the detector's 1.5-element window (at most 1 element) | 1.03 | 0.84 | 0.63 | delay_wrap bench, signoff sim at 2bc66a5 | schematic |
| Distance of the detector window's centre from zero, 6.4 GHz feedback (the architecture's aim: within 2 ps) | 0.77 ps | 0.81 ps | 1.25 ps | pd bench | schematic |
| First clk_out edge after a restart at divide by 2 and 4, 6.4 and 4.0 GHz, worst offset from the reference edge (at most 78 ps) | 25.9 ps, no lost or added edge | 27.8 ps, none | 24.7 ps, none | restart bench | schematic |
| Lock flag rises and holds from a 1.5-element error, with a wrap up in the window | 1 (cycle 38) | 1 (cycle 38) | 1 (cycle 40) | settle run | behavioural DCO and divider, rest schematic |
| Mean offset after lock, size (at most 40 ps) | 7.5 ps | 12.7 ps | 5.2 ps | settle run | behavioural DCO and divider, rest schematic |
| Deterministic jitter after lock, TIE on the reference grid (at most 70 ps pk-pk) | 19.0 ps | 23.0 ps | 10.1 ps | settle run | behavioural DCO and divider, rest schematic |
| 2N/P edges in every two cycles, right-signed corrections and a wrap down (1 when met) | 1 | 0 (the wrap down loses a pulse) | 1 | lock run | schematic |
| Mean offset (at most 40 ps) | +1.6 ps | -2.7 ps | +2.7 ps | lock run | schematic |
| Deterministic jitter (at most 70 ps pk-pk) | 16.8 ps | 136.1 ps | 12.1 ps | lock run | schematic |
| Power of the analog blocks at 6.4 GHz (at most 12 mW at tt) | 5.88 mW | | | lock run | schematic |
| Model against transistors, time to hold after a 24 ps reference step (within 20 %) | 0 % | 0 % | 0 % | agreement bench | model and schematic |
| Model against transistors, change of slope of the absorbed phase across a two-LSB fine step (within 20 %) | 7.8 % | 18.6 % | 19.0 % | agreement bench | model and schematic |
| Relock 4.0 to 6.4 GHz (at most 10 µs) | 5.51 µs | 4.41 µs | 6.04 µs | model bench | model |
| Relock 6.4 to 4.0 GHz (at most 10 µs) | 6.17 µs | 6.16 µs | 7.97 µs | model bench | model |
| Frequency-loop bandwidth in lock (at most 40 MHz) | 0.030 MHz | 0.16 MHz | 0.022 MHz | model bench | model |
| Firmware checks failed through DPI (at most 0) | 0 | 0 | 0 | model bench | model |
| Losses of lock in a 20 µs hold at 6.4 GHz (0) | 0 | 0 | 0 | model bench | model |
| Width of 3.90 to 6.60 GHz no band reaches inside its hand-off range, -40 / 125 °C | 0 / 0 MHz | 0 / 0 MHz | 0 / 0 MHz | model_bands bench | model fitted to the schematic DCO |
| Logic testbench failures, reset unknowns | 0, 0 | | | logic bench | RTL |

The benches' own CPU minutes in the same run, as CI printed them (one thread a run; the benches add up to 195.6, and the faults' reruns and the build make up the rest of the 208.6):

| Bench | Transistors | tt | ss | ff |
|---|---|---|---|---|
| settle (3 ps step, 2.5 ps at ff) | 912 | 17.2 | 15.3 | 21.7 |
| lock (3 ps step, 2.5 ps at ff) | 1134 | 6.1 | 5.2 | 8.0 |
| agreement (model, 16 transistor cycles; the fits shared with the model bench) | 1134 | 6.7 | 5.8 | 9.2 |
| model | | 4.0 | 3.9 | 4.3 |
| dco, -40 / 125 °C | 79 | 3.5 / 3.8 | 5.0 / 5.5 | 2.7 / 2.8 |
| rfd_divider | 277 | 6.3 | 6.2 | 10.6 |
| divider at the corner's temperature, and divider_ladder at -40 / 125 °C | 183 | 0.9, 0.9 / 0.9 | 0.9, 1.0 / 0.9 | 0.9, 0.8 / 0.8 |
| the other block benches (delay_line, delay_steps, pd, post_divider, restart, rfd) | | 8.6 | 8.9 | 12.2 |

![DCO bands at tt](doc/dco_tuning.png)

The plot shows both ends of every band's fine range at tt, at -40 and 125 °C, from the DCO bench logs of an earlier sign-off run. It is generated by `doc/plots.py tuning LOG...`. The settling transient below comes from an earlier clean-clone run (commit a245c82, before the logic boundary took the kit's timing), at tt, and is drawn by `doc/plots.py settle FOLDER`, with its cycles counted from the first one that clk_out shows: the output starts 24.5 ps early, the tap steps up twice two cycles apart, and then the DCO, set 0.15 elements a cycle fast, walks the output early so that the controller steps up every 6 to 8 cycles. The lock flag rises, and in the window the tap wraps from 39 to 25 and the controller steps once more, since the wrap by M = 15 lands about 5 ps short of a whole element.

![Settling run at tt](doc/settle_transient.png)

A whole transistor run long enough to show the lock flag would take hours a corner, so two runs stand in for it, as the specification allows. `settle` has a behavioural DCO (Verilog-A through OpenVAF) and feedback divider (XSPICE counters), both fitted at the run's corner by transistor runs made inside the same bench, with every other block in transistors and the logic in d_cosim. It starts from preset codes in gear 1 with the output one and a half elements early and runs 58 reference cycles, through the lock flag (cycle 38 to 40) and a 16-cycle window. Its fine code is set so that the DCO runs fast by 0.15 elements a reference cycle and its start tap so that the drift carries the tap over the top of the line in the middle of the window, so the window holds a wrap up. `lock` has every analog block in transistors and starts in lock at tap 0 with the output about one and a half elements late, so its first correction wraps down, and its ten cycles count from the first reference edge after the gate opens. Both runs fail if their wrap is missing or any two reference cycles hold other than 2N/P output edges, both start with a non-zero fraction on the fine code, so the sigma-delta toggles the DCO's fine LSB, and both take their preset codes from a short sweep of the transistor DCO at their own corner and place the reference from two short runs of their own deck. The reference reaches ref_in from a 50 Ω source whose 20 ps ramp is rounded by a 5 ps pole (19.2 ps from 10 to 90 %), every logic output reaches its node through 2 kΩ with the clock-to-q and transition of the kit's DFFHQNx1 at the run's corner, and every logic input carries its Liberty pin load. Both runs take a 3 ps step at tt and ss and 2.5 ps at ff, where a 3 ps step lets the device model return a NaN (design notes). The DCO presets and the model's fits, which two benches need alike at a corner, are made once in a sign-off run (`corvale/shared_runs.py`).

The behavioural model (`benches/model.py`, described in `doc/model.rst`) measures the DCO's band table, the element delay, the detector's window and the reference-buffer, replica and divider delays with short transistor runs at its corner, fits the model, and runs the whole logic, a post-divider and the C bring-up code in one Verilated d_cosim library around a Verilog-A DCO. Its rows come from the model, not from transistors.

## Running it

| Command | What it does |
|---|---|
| `make lock` | The ten-cycle transistor run at the typical corner, through `signoff sim` |
| `make settle` | The settling run at the typical corner |
| `make logic-report` | The logic testbench, the reset test and the mapping to the kit's Liberty |
| `make flow` | The logic through the stock OpenROAD flow for ASAP7 in build/flow, then its slack at the slow and fast corners and its power (about 15 CPU minutes); `make flow-power` also writes `signoff/logic_power.txt`, and `make flow-plot` draws `doc/logic_layout.png` |
| `make logic-grid` | Every N and ratio from cold in the logic testbench, written to `doc/logic_grid.rst` |
| `make model-sweep`, `make model-drift` | The model's longer runs at tt, written to `doc/model_sweep_tt.txt` and `doc/model_drift_tt.txt` |
| `make fw-test` | The C bring-up code's unit test against a register fake |
| `make delay-sweep` | Every delay-line step and both wraps at 6.4 and 4.0 GHz and three corners (about 80 CPU minutes), written to `doc/delay_sweep.rst` |
| `make wires` | Every block bench and both closed-loop runs at tt, ss and ff with the wire load doubled to 0.30 fF, in a copy of the tree, against a whole sign-off run at 0.15 fF (about 150 CPU minutes), written to `doc/wire_loads_table.rst` and read in `doc/corners.rst` |
| `make crossings` | The block benches at ss and -40 °C, at ff and 125 °C at 0.665 V, and with the passives of the other corner (cap_scale 1.2 at ff, 0.8 at ss), about 125 CPU minutes, written to `doc/crossings_table.rst` and read in `doc/corners.rst` |
| `make speed` | CPU seconds of one fixed deck, so that run costs from two machines compare as a ratio |
| `make noise`, `make phase-noise-plot` | The random-jitter bench at ss, and `doc/phase_noise.png` from its spectra |
| `make costs` | CPU minutes of each bench at each corner, from the logs of the last `signoff run` |
| `make test` | Builds everything from source, runs the Python tests and the d_cosim smoke run, then `signoff run signoff/corvale.toml` whole |

`make test` is what CI runs. `.ci/run` installs what it needs first, runs the fixed deck once, and prints at its end each bench's CPU minutes at each corner, the core count, its wall time, the CPU minutes of `make test` and the fixed deck's CPU seconds. Every bench prints its device count, time points and CPU minutes, and announces its estimate before its first run.

The project needs the `signoff` command of this machine. It runs the benches at the typical, slow and fast corners and holds each figure to the specification's limits in `signoff/corvale.limits.toml`, which is a verbatim copy of the locked limits. Its last line is the verdict, and only SIGNOFF PASS is signed off. While rows stand in `signoff/pending`, the verdict is SIGNOFF OPEN. Other tools used here are ngspice 45, xschem, Verilator, Icarus Verilog, OpenVAF, Yosys and gcc, all as installed on this machine, and numpy and pytest from PyPI.

## Files

| Folder | Contents |
|---|---|
| cells/ | xschem leaf schematics and the two device symbols |
| spice/ | SPICE levels above the leaves (delay line, feedback divider, post-divider) |
| benches/ | ngspice decks and the command benches' scripts, the behavioural model's bench among them |
| rtl/, tb/ | SystemVerilog logic, its testbench, behavioural models and reset test |
| model/ | Verilog-A DCOs, the model's d_cosim library and the logic's d_cosim wrapper |
| fw/ | C bring-up code, its register table, the generated header and the DPI scenario |
| corvale/, tests/ | Python measurements and the shared ngspice runner, with their tests; `tests/faults` holds planted slips |
| signoff/ | the locked limits, `corvale.toml` and `pending` |
| doc/ | block descriptions, the model, the doubled wire loads and crossed corners, the design review table and the design notes |

## Status

Both closed-loop runs now finish at every corner, the fast corner included, and the settling run locks at tt, ss and ff with a wrap up in its window. The ten-cycle run locks at tt and ff; at ss its first correction, a wrap down from tap 0, loses one clk_out pulse once the code bits land with the kit's flop timing. The logic starts from reset on its own in the model and in its testbench, and the C bring-up code steps it between rates through DPI at every corner. Every row that is not met yet, and every part of the specification and of the design review that is not built yet, stands in `signoff/pending` with its reason, so the verdict is SIGNOFF OPEN. The main gaps are these:

- The wrap down from tap 0 loses a pulse at ss and leaves a short one at ss and ff in the delay-step bench, and the ten-cycle run at ss shows the lost pulse. Every single step and the wrap up are clean at every corner. The staged wrap down of the architecture is not built.
- CI took 208.6 CPU minutes and 31.0 minutes wall on 8 cores, inside the plan's 220 and 60, with both closed-loop runs at ff at a 2.5 ps step. The closed-loop runs and the DCO bench are inside their shares of the plan's run table; the block benches take about 61 against 50 and the model, faults and build about 30 against 17, which leaves no room for the benches still to come.
- The DCO's switch nodes now have keepers and bleeders, which move the band 15 carry at 125 °C to 2.78 LSB at tt and -0.97 LSB at ff.
- The rotational detector driven by the transistor divider misses quarter turns at ±24 % error for N = 10 and 14, because fb_i and fb_q are not at half duty for odd N/2.
- The agreement bench matches the time to hold after a 24 ps step at every corner, and the response to the fine step, measured on the phase that the line absorbs, within 7.8 to 19.0 %; the lower fine bits weigh 80 to 86 % of their share of the band's line at ss, which the model does not copy.
- The logic testbench passes with one listed miss: M learns only at wraps, so the first wrap after about 3700 cycles without one, while the elements slow by 15 %, misses by 1.42 elements.
- With every wire load doubled to 0.30 fF (`make wires`, `doc/corners.rst`), the DCO, divider, rotational detector, post-divider and restart rows move by little and the delay-line span grows from 302.6 to 368.1 ps; the ten-cycle run still locks at tt and ff; the settling run still locks at tt and ff but misses its wrap in the window at tt and locks too late for its window at ss; the detector at ss raises both outputs at 33.6 ps of skew; and the wrap down leaves more short pulses. The crossed corners (`make crossings`) show every block working, with the post-divider bench stopped on the device model's NaN at ff with slow passives and the window centre at 2.04 ps at ss with fast passives.
- The logic routes with no violation in the stock OpenROAD flow, with 20.7 and 288.5 ps of setup slack and 35.2 and 21.7 ps of hold slack at the slow and fast corners (flow bench, `doc/logic_flow.rst`), and draws 1.61 mW at 400 MHz at the flow's fast corner; the bench takes 15.1 CPU minutes against its share of 5.
- The random-jitter estimate (`doc/noise.rst`) gives 0.68, 0.82 and 0.56 ps at tt, ss and ff from `signoff sim`. The delay line's mismatch bench reads 1.03 elements at tt against 1.0 with the 1.5-element window of the detector as built, and 0.58 with the window as designed, one element wide.

The design notes (`doc/design_notes.rst`) keep each failure met on the way, and the design review table (`doc/design_review.rst`) says which test covers each fault of the reviews.
