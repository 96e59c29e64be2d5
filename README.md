# Corvale

Corvale is a per-tile clock generator IP for a many-tile accelerator, designed on the ASAP7 predictive kit with its low-threshold FinFETs (nmos_lvt, pmos_lvt) at 0.7 V ±5 % from -40 to 125 °C. A three-stage ring DCO is frequency-locked at N times a shared 400 MHz reference (N even, 10 to 16, so 4.0 to 6.4 GHz), and a 40-element NAND delay line between the DCO and the post-divider holds the output phase on the reference. The DCO never closes a phase loop: its phase wanders against the reference and the delay line absorbs the wander, wrapping by one DCO period when it runs out of range. A post-divider of 1, 2 or 4 gives the tile 1.0 to 6.4 GHz.

```
 ref_in ──►[ref_buffer]──┬── ref_clk ──► rfd, logic, post_divider restart
 (50 Ω, 20 ps edges)     └── ref_pd ───► pd

 [dco]──dco_fb──►[fb_divider]──fb_i, fb_q──►[rfd]──up, dn──► frequency filter ──coarse, fine──► dco
   │                                                            (logic)
   └──dco_dl──►[delay_line]──dl_out──►[post_divider]──clk_pre──►[out_buffer]──► clk_out
                 ▲   │ dl_ref                │ fb_pd (undivided replica)
                 │   ▼                       ▼
       sel, turn │  [pd]◄── ref_pd (or dl_ref in calibration)
                 │   │ early, late
            delay-line controller (logic)
```

This is a pre-layout design. Every analog block is a transistor schematic, and the logic is synthesisable SystemVerilog that runs inside the ngspice decks through XSPICE d_cosim and Verilator.

## Results

RESULTS_TABLE

A whole transistor run long enough to show the lock flag would take hours a corner, so two runs stand in for it, as the specification allows. `settle` has a behavioural DCO (Verilog-A through OpenVAF) and feedback divider (XSPICE counters), both fitted at the run's corner by transistor runs made inside the same bench, with every other block in transistors and the logic in d_cosim. It starts from preset codes in gear 1 with a phase error of five elements and runs through the lock flag and a 40-cycle window. `lock` has every analog block in transistors and starts in lock with a phase error of one and a half elements for ten reference cycles. Both runs take their preset codes from a short sweep of the transistor DCO at their own corner.

## Running it

| Command | What it does |
|---|---|
| `make lock` | The main job: the ten-cycle transistor run at the typical corner, through `signoff sim` |
| `make settle` | The settling run at the typical corner |
| `make test` | Builds everything from source, runs the Python tests and the d_cosim port check, then `signoff run signoff/corvale.toml` whole |

`make test` is what CI runs (`.ci/run` installs what it needs first). A whole sign-off run takes about RUN_MINUTES minutes on 8 cores, because the settling run is long at every corner.

The project needs the `signoff` command of this machine. It runs the benches at the typical, slow and fast corners and holds each figure to the specification's limits in `signoff/corvale.limits.toml`, which is a verbatim copy of the locked limits. Its last line is the verdict, and only SIGNOFF PASS is signed off. While rows stand in `signoff/pending`, the verdict is SIGNOFF OPEN. Other tools used here are ngspice 45, xschem, Verilator, Icarus Verilog, OpenVAF and Yosys, all as installed on this machine, and numpy and pytest from PyPI.

## Files

| Folder | Contents |
|---|---|
| cells/ | xschem leaf schematics and the two device symbols |
| spice/ | SPICE levels above the leaves (delay line, feedback divider, post-divider) |
| benches/ | ngspice decks and the command benches' scripts |
| rtl/, tb/ | SystemVerilog logic, its testbench, behavioural models and reset test |
| model/ | Verilog-A DCO of the settling run and the d_cosim wrapper of the logic |
| corvale/, tests/ | Python measurements and their tests; `tests/faults` holds planted slips |
| signoff/ | the locked limits, `corvale.toml` and `pending` |
| doc/ | block descriptions, the design review table and the design notes |

## Status

The loop locks at the typical corner in both closed-loop runs. Every row that is not met yet, and every part of the specification and of the design review that is not built yet, stands in `signoff/pending` with its reason, so the verdict is SIGNOFF OPEN. The main gaps are these:

- At ff and -40 °C both closed-loop runs stop with an ngspice time-step failure, so the rows of `settle` and `lock` at every corner have no ff figure yet. The slow corner runs.
- The band search, calibration, the start-up sequencer, the register file and the C bring-up code are not built. The logic starts from preset codes.
- The behavioural loop model, the agreement bench, the random-jitter estimate, the delay line's mismatch bench and the OpenROAD flow of the logic are not built, so their rows have no bench.
- One planted slip is in place (fb_i and fb_q swapped at the rotational detector). The other three that the specification asks for wait for the parts they test.

The design notes (`doc/design_notes.rst`) keep each failure met on the way, and the design review table (`doc/design_review.rst`) says which test covers each fault of the review.
