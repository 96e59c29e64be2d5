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

Every figure below comes from one whole run of `.ci/run` on a clean clone of this tree at commit a245c82, on 8 cores (75.7 minutes wall, 436.5 CPU minutes). Block figures come from the schematic. The settling run has a behavioural DCO and divider with the other blocks in schematic, and the model's rows come from the behavioural model fitted to the schematic at each corner. The limits in brackets are the specification's. Random jitter and the logic's OpenROAD flow have no bench yet.

| Figure | tt | ss | ff | Run | From |
|---|---|---|---|---|---|
| DCO lowest frequency, every capacitor in (at most 3.90 GHz), -40 / 125 °C | 2.17 GHz / 1.94 GHz | 1.32 GHz / 1.19 GHz | 3.63 GHz / 3.23 GHz | dco bench | schematic |
| DCO highest frequency, every capacitor out (at least 6.60 GHz), -40 / 125 °C | 11.92 GHz / 10.59 GHz | 7.73 GHz / 6.89 GHz | 18.30 GHz / 16.20 GHz | dco bench | schematic |
| Least overlap of adjacent bands (at least 20 %), -40 / 125 °C | 52.5 % / 52.5 % | 52.5 % / 52.5 % | 52.4 % / 52.4 % | dco bench | schematic |
| Worst fine step, -40 / 125 °C | 1.68 LSB / 1.82 LSB | 1.67 LSB / 1.79 LSB | 1.72 LSB / 1.84 LSB | dco bench | schematic |
| Divider quadrature error over N = 10 to 16 (at most 0.5 UI) | 0.009 UI | 0.008 UI | 0.010 UI | divider bench | schematic |
| Highest clock the divider counts, over the DCO's highest | at least 1.5 | at least 1.5 | at least 1.5 | divider bench | schematic |
| Quarter turns lost or of the wrong direction, transistor divider into the detector, N = 10 to 16 at ±1 % and ±24 % | 8 lost, 0 wrong | 8 lost, 0 wrong | 8 lost, 0 wrong | rfd_divider bench | schematic |
| Delay-line span (at least 275 ps at ff), -40 / 125 °C | not required | not required | 302.6 ps / 350.9 ps | delay_line bench | schematic |
| Pulses lost, added and short over the worst steps and both wraps at 6.4 and 4.0 GHz | 0, 0, 0 | 1, 0, 1 | 0, 0, 1 | delay_steps bench | schematic |
| Detector window with 6.4 GHz feedback, reference less feedback (the architecture's aim: centred within 2 ps) | -8.7 to +7.0 ps | -12.0 to +10.6 ps | -7.1 to +4.7 ps | pd bench | schematic |
| First clk_out edge after a restart at divide by 2 and 4, 6.4 and 4.0 GHz, worst offset from the reference edge (at most 78 ps) | 25.7 ps, no lost or added edge | 27.7 ps, none | 24.7 ps, none | restart bench | schematic |
| Lock flag rises and holds from a 1.5-element error, with a wrap up in the window | 1 (cycle 38) | 1 (cycle 40) | 0 (flag never rises) | settle run | behavioural DCO and divider, rest schematic |
| Mean offset after lock (at most 40 ps) | -7.5 ps | -11.3 ps | none | settle run | behavioural DCO and divider, rest schematic |
| Deterministic jitter after lock, TIE on the reference grid (at most 70 ps pk-pk) | 18.7 ps | 24.6 ps | none | settle run | behavioural DCO and divider, rest schematic |
| 2N/P edges in every two cycles, right-signed corrections and a wrap down (1 when met) | 1 | 1 | NaN in the device model | lock run | schematic |
| Mean offset (at most 40 ps) | -0.9 ps | -2.8 ps | NaN in the device model | lock run | schematic |
| Deterministic jitter (at most 70 ps pk-pk) | 17.8 ps | 23.9 ps | NaN in the device model | lock run | schematic |
| Power of the analog blocks at 6.4 GHz (at most 12 mW at tt) | 5.86 mW | 3.77 mW | NaN in the device model | lock run | schematic |
| Model against transistors, time to hold after a four-element phase step (within 20 %) | 0 % | no figure | 0 % | agreement bench | model and schematic |
| Model against transistors, tap slope after a two-LSB fine step (within 20 %) | 25 % | no figure | 100 % | agreement bench | model and schematic |
| Relock 4.0 to 6.4 GHz (at most 10 µs) | 6.75 µs | 4.06 µs | 5.43 µs | model bench | model |
| Relock 6.4 to 4.0 GHz (at most 10 µs) | 4.58 µs | 6.60 µs | 7.32 µs | model bench | model |
| Frequency-loop bandwidth in lock (at most 40 MHz) | 0.030 MHz | 0.19 MHz | 0.017 MHz | model bench | model |
| Firmware checks failed through DPI (at most 0) | 0 | 0 | 0 | model bench | model |
| Losses of lock in a 20 µs hold at 6.4 GHz (0) | 0 | 0 | 0 | model bench | model |
| Width of 3.90 to 6.60 GHz no band reaches inside its hand-off range, -40 / 125 °C | 0 / 0 MHz | 0 / 0 MHz | 0 / 0 MHz | model_bands bench | model fitted to the schematic DCO |
| Logic testbench failures, misses (listed), reset unknowns | 0, 1, 0 | | | logic bench | RTL |

| Run | Transistors | Time points | CPU minutes of the main transient (one thread) |
|---|---|---|---|
| settle at tt / ss (3 ps step) / ff (1 ps step) | 912 | 51,380 / 51,379 / 150,829 | 21.9 / 19.0 / 52.8 |
| lock at tt / ss (2 ps step); ff (1 ps) stopped at 10.3 ns | 1110 | 18,760 / 18,768 | 9.0 / 8.6 |
| agreement at tt / ff, whole bench | 1110 | | 18.9 / 33.1 |
| model at tt / ss / ff, whole bench | | | 5.4 / 4.6 / 4.8 |

![DCO bands at tt](doc/dco_tuning.png)

The plot shows both ends of every band's fine range at tt, at -40 and 125 °C, from the DCO bench logs of an earlier sign-off run. It is generated by `doc/plots.py tuning LOG...`. The settling transient below comes from the clean-clone run of the table, at tt, and is drawn by `doc/plots.py settle FOLDER`, with its cycles counted from the first one that clk_out shows: the output starts 24.5 ps early, the tap steps up twice two cycles apart, and then the DCO, set 0.15 elements a cycle fast, walks the output early so that the controller steps up every 6 to 8 cycles. The lock flag rises, and in the window the tap wraps from 39 to 25 and the controller steps once more, since the wrap by M = 15 lands about 5 ps short of a whole element.

![Settling run at tt](doc/settle_transient.png)

A whole transistor run long enough to show the lock flag would take hours a corner, so two runs stand in for it, as the specification allows. `settle` has a behavioural DCO (Verilog-A through OpenVAF) and feedback divider (XSPICE counters), both fitted at the run's corner by transistor runs made inside the same bench, with every other block in transistors and the logic in d_cosim. It starts from preset codes in gear 1 with the output one and a half elements early and runs 58 reference cycles, through the lock flag (cycle 38 to 40) and a 16-cycle window. Its fine code is set so that the DCO runs fast by 0.15 elements a reference cycle and its start tap so that the drift carries the tap over the top of the line in the middle of the window, so the window holds a wrap up. `lock` has every analog block in transistors and starts in lock at tap 0 with the output about one and a half elements late, so its first correction wraps down, and its ten cycles count from the first reference edge after the gate opens. Both runs fail if their wrap is missing or any two reference cycles hold other than 2N/P output edges, both start with a non-zero fraction on the fine code, so the sigma-delta toggles the DCO's fine LSB, and both take their preset codes from a short sweep of the transistor DCO at their own corner and place the reference from two short runs of their own deck. The reference reaches ref_in from a 50 Ω source whose 20 ps ramp is rounded by a 5 ps pole (19.2 ps from 10 to 90 %), every logic output reaches its node through 2 kΩ with the clock-to-q and transition of the kit's DFFHQNx1 at the run's corner, and every logic input carries its Liberty pin load. The ten-cycle run takes a 2 ps step at every corner, and the settling run 3 ps at tt and ss and 2.5 ps at ff, where a 3 ps step lets the device model return a NaN (design notes).

The behavioural model (`benches/model.py`, described in `doc/model.rst`) measures the DCO's band table, the element delay, the detector's window and the reference-buffer, replica and divider delays with short transistor runs at its corner, fits the model, and runs the whole logic, a post-divider and the C bring-up code in one Verilated d_cosim library around a Verilog-A DCO. Its rows come from the model, not from transistors.

## Running it

| Command | What it does |
|---|---|
| `make lock` | The ten-cycle transistor run at the typical corner, through `signoff sim` |
| `make settle` | The settling run at the typical corner |
| `make logic-report` | The logic testbench, the reset test and the mapping to the kit's Liberty |
| `make logic-grid` | Every N and ratio from cold in the logic testbench, written to `doc/logic_grid.rst` |
| `make model-sweep`, `make model-drift` | The model's longer runs at tt, written to `doc/model_sweep_tt.txt` and `doc/model_drift_tt.txt` |
| `make fw-test` | The C bring-up code's unit test against a register fake |
| `make delay-sweep` | Every delay-line step and both wraps at 6.4 and 4.0 GHz and three corners (about 80 CPU minutes), written to `doc/delay_sweep.rst` |
| `make speed` | CPU seconds of one fixed deck, so that run costs from two machines compare as a ratio |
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
| doc/ | block descriptions, the model, the design review table and the design notes |

## Status

Both closed-loop runs lock at tt and ss with a wrap inside their windows, and the settling run's fast corner now runs at a 1 ps step. The logic starts from reset on its own in the model and in its testbench, and the C bring-up code steps it between rates through DPI at every corner. Every row that is not met yet, and every part of the specification and of the design review that is not built yet, stands in `signoff/pending` with its reason, so the verdict is SIGNOFF OPEN. The main gaps are these:

- At ff and -40 °C the ten-cycle transistor run stops on a NaN of the device model at a 2 ps and at a 1 ps step. The first NaN came from the delay line's `dl_load` dummy, which is now mended, and the attempts since are in the design notes.
- The wrap down from tap 0 loses a pulse at ss and leaves a short one at ss and ff in the delay-step bench, which lands the code with the kit's flop timing. Every single step and the wrap up are clean at every corner.
- The rotational detector driven by the transistor divider misses quarter turns at ±24 % error for N = 10 and 14, because fb_i and fb_q are not at half duty for odd N/2.
- The agreement bench holds the phase step at tt but misses the frequency-step slope by 25 % there, and gives no figure at ss, where four elements take the skew near half a DCO period.
- The logic testbench passes with one listed miss: M learns only at wraps, so the first wrap after about 3700 cycles without one, while the elements slow by 15 %, misses by 1.42 elements.
- The model's fitted band tables show band hand-offs that miss by more than the controller follows.
- The random-jitter estimate, the delay line's mismatch bench, the OpenROAD flow of the logic, the doubled wire-load run and the crossing runs are not built or not run yet.

The design notes (`doc/design_notes.rst`) keep each failure met on the way, and the design review table (`doc/design_review.rst`) says which test covers each fault of the reviews.
