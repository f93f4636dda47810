# Cahdel

Cahdel is a deskew DLL for the general clock of an SoC in SKY130 (1.8 V ±5 %, −40 to 125 °C). It takes the 500 to 800 MHz clock of the chip's main PLL and aligns the far leaf of a repeated clock spine to it. The reference is received, delayed by a coarse line of 64 inverter pairs and a fine line of two section-switched tristate stages, and driven down the spine. The far leaf comes back on a return path built like the spine, and a bang-bang detector at the receiver compares it with the reference delayed by a twin of that return path. A controller in SystemVerilog sweeps the coarse code from minimum delay to the first late-to-early transition of the detector and then tracks with the fine code, carrying into the coarse code.

The fine line sets its delay the way a section-switched ring DCO sets its drive: each stage has an always-on tristate-inverter section and eight sections that are enabled one by one (section 2.1 of "Comparison of parameters of ring and LC-tank digitally controlled oscillators in 0.13 μm CMOS", Jurgo et al., ANT 2021). The always-on section bounds the largest step, and the sections are graded so that the steps stay even.

```
ref_in ─►[rx]─┬─►[line_gate]─►[coarse_line 64]─►[tap_mux]─►[fine_line 2×(1+8)]─►[repeater]─[wire_1mm]─►[leaf_driver]─► leaf (64 flops)
              │       ▲ line_on                   ▲ load        ▲ load_out                                                  │ far-leaf tap
              └─►[dummy: repeater + wire_1mm]─►[rx]─► refd ─►[bbpd]◄── fbk ◄─[rx]◄─[rx]◄─[return: repeater + wire_1mm]◄──────────────┘
                                                   │      │ decision
                                                   └─►[div2]─►[div2]─►[div2]─► clk_ctl ─►[dll_ctrl]─► coarse[5:0], fine_a[7:0], fine_b[7:0], line_on
                                                      [capture]─► ref_late, load
```

This loop has one spine segment, its return path and dummy, and one leaf. The full four-segment spine with two leaves comes later.

### Code loading

dll_ctrl updates once every eight reference cycles and moves its codes just after clk_ctl rises. The capture block beside the dividers registers the decision of refd edge 7 (`ref_late`) on refd's falling edge in the eighth cycle, 0.5 T before clk_ctl rises, and a load request (`load`) on the falling edges of cycles 2 and 3, so `load` is high from cycle 2 to cycle 4, after the codes have settled. The tap mux samples `load` on each rising edge of its output and hands the sample (`load_out`) to the fine line. The mux's code latches and both ranks of the fine line's code latches open only in an output cycle that sampled `load`, so the coarse and fine codes always move on the same edge and never while a code is changing. The mux's select latches then switch in the low phase that follows, when the old and the new tap are both low. Two counters on a copy of the reference from the detector side watch the mux's output. If it stays high for two reference edges, every latch turns transparent, so a tap is selected from any latch state at power-up. If it stays low for two edges, as it does while the line gate holds the line, the code latches open, so the mux takes a new code while every tap is low.

### Controller

dll_ctrl makes one update on every rising edge of clk_ctl, and its codes move just after that edge. After reset it waits in idle at coarse 0 and fine 8 of 16 until ENABLE is written, then waits two updates for the loop to fill.

- **Sweep.** The coarse code steps up by one every update. The first early decision after two late ones holds the code for one update, and a second early decision at the same code accepts it. A transition below MIN_COARSE is passed over. Code 63 without an accepted transition sets `range_error` and the controller halts.
- **Track.** The fine code moves by one per update, alternating sections between the two stages. A carry at fine 16 moves coarse up by one and fine down by CARRY_CODES, and a borrow mirrors it. A carry above 63 or a borrow below 0 sets `range_error` and halts.
- **Lock.** `lock` is asserted after four reversals within 16 updates. Eight agreeing decisions while locked clear it and set the sticky `lost`, and tracking goes on.
- **Acceleration.** It is armed on standby exit from tracking and when `lost` is raised. While armed, once RUN_LENGTH decisions in a row agree, each further agreeing decision moves coarse by one instead of fine. The first reversal disarms it.
- **Standby.** The standby pin (through a two-flop synchroniser) or the STANDBY bit holds the codes, ignores the detector, clears `lock` without setting `lost`, and closes the line gate. On exit the gate opens, the controller waits two updates and returns to the state it left, so a standby taken in tracking resumes from the held codes and needs four new reversals for `lock`.
- **Walks.** The coarse code never moves by more than one step per update. RESTART, clearing ENABLE and leaving manual control walk coarse down to 0, and the sweep starts only from there. In manual control coarse walks to the COARSE register and then fine takes the FINE register.

Reset asserts asynchronously and releases through a two-flop synchroniser. Every register resets at once except the code register, which takes coarse 0 and fine 8 at the second clk_ctl edge in reset. `line_on` falls with reset, so the gate has closed the line a whole update before the code moves, and the mux takes the new code while its output stays low. `line_on` rises at the third edge after release.

### Line gate

A gate after the split holds the line input low in reset and standby, while the dummy, the dividers and clk_ctl keep running. It samples `line_on` on the falling edge of the received reference and ANDs the sample with the reference, so it opens and closes only in a low phase and never cuts a pulse. Its delay (72, 100 and 55 ps at tt, ss and ff) is part of the line's delay at code 0, which it raises to 1030 ps at tt and 1470 ps at ss from ref_in to the fine line's output.

### Registers

Registers are 8 bits wide, written synchronously to clk_ctl. A write acts from the next update on.

| Address | Name | Reset | Bits |
|---|---|---|---|
| 0 | CTRL | 0 | 0 ENABLE, 1 RESTART (write 1, reads 0), 2 STANDBY, 3 MANUAL |
| 1 | STATUS | | 3:0 state, 4 lock, 5 lost (write 1 to clear), 6 range_error, 7 acceleration armed |
| 2 | COARSE | 0 | reads the coarse code, writes the manual target (0 to 63) |
| 3 | FINE | 8 | reads the fine code, writes the manual target (0 to 16) |
| 4 | CARRY_CODES | 10 | fine codes moved at a carry or borrow (1 to 16) |
| 5 | RUN_LENGTH | 4 | agreeing decisions before an accelerated coarse step (1 to 15) |
| 6 | MIN_COARSE | 0 | lowest coarse code at which the sweep accepts a transition (0 to 63) |

A write of a value outside the range given is ignored. The states are idle 0, fill 1, sweep 2, confirm 3, track 4, standby 5, wait 6, walk 7, manual 8 and halt 9.

CARRY_CODES resets to one coarse step in fine steps at the spine repeater's output at tt (84 ps against 8.5 ps), so a carry leaves the leaf within about one fine step of where it was.

MIN_COARSE must be written with the frequency before ENABLE. It keeps a lock point above code 0 where the supply and temperature can drift while the loop runs. Room below the lock point is needed only where the forward delay at code 0, at the slow end of the supply and temperature range, exceeds the lock period, because a transition passed over lengthens the path by a period and doubles its supply jitter. The values below are the largest over the three processes, from the line tables at both ends of the range of each (`cahdel.blocks.min_coarse_bands` on `tests/cases/plant_*.txt`, schematic with the line gate, one spine segment).

| Reference | MIN_COARSE |
|---|---|
| 500 to 600 MHz | 0 |
| 600 to 625 MHz | 4 |
| 625 to 675 MHz | 3 |
| 675 to 700 MHz | 2 |
| 700 to 750 MHz | 0 |
| 750 to 775 MHz | 4 |
| 775 to 800 MHz | 3 |

## Results

Every figure below is from the schematic (no layout is drawn yet) with estimated wire loads, made by `.ci/run` in a clean clone of the project at commit 649232f (`signoff run signoff/cahdel.toml`, SIGNOFF OPEN), at 800 MHz unless a row says otherwise. The later commits changed only the logic bench's plant files, the MIN_COARSE table and the documents, and the logic bench's figures below come from `signoff sim signoff/cahdel.toml logic` on the plant files with the line gate. The loop is judged in the specification's two-run form: a settling run with the line, dividers and capture behavioural and everything after the line on transistors, started 100 ps early of lock from preset codes, and 25 reference cycles on transistors alone, started beside lock, with two controller updates.

| Figure | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| loop settles and holds lock, right count and correction on transistors | locked | yes | yes | yes | `loop`, both runs |
| mean static skew at the leaf | ±30 ps | −0.5 ps | −9.3 ps | −1.7 ps | `loop`, transistor run and settled detector phase |
| twin error in the transistor run (leaf error less detector phase) | | 0.2 ps | −10.9 ps | −1.9 ps | `loop`, transistor run |
| bang-bang dither at the leaf, pp | ≤ 70 ps | 17.4 ps | 11.8 ps | 13.9 ps | `loop`, settling run |
| cycles to recover from the 100 ps error, loop against model | within 20 % | 119.8 / 120 (0.2 %) | 96.0 / 88 (8.3 %) | 143.6 / 136 (5.3 %) | `loop`, settling run and model |
| largest fine step the loop shows at the leaf | | 9.3 ps | 13.0 ps | 8.4 ps | `loop`, settling run |
| leaf jump at each carry | about one fine step | −0.7 ps | +8.1 ps | −8.4, −8.1 ps | `loop`, settling run |
| refd edges from the update to the first moved fbk edge | ≤ 6 for one update of latency | 5 | 6 | 1 (see below) | `loop`, transistor run |
| power, DLL supply, one spine segment and one leaf | ≤ 15 mW at tt | 6.83 mW | 6.15 mW | 7.31 mW | `loop`, transistor run |
| leaf flops' own clock power, own supply | reported | 0.87 mW | 0.77 mW | 0.97 mW | `loop`, transistor run |
| range margin (coarse + fine span − 2 ns − one step) | ≥ 0 | 3339 ps | 5396 ps | 2064 ps | `line` |
| sweep margin (62 coarse steps − 2 ns) | ≥ 0 | 3200 ps | 5210 ps | 1953 ps | `line` |
| ref_in to fine line output at code 0, line gate included | | 1024 ps | 1459 ps | 740 ps | `line` |
| largest fine step at the repeater, worst of 10 mismatch samples | ≤ 20 ps | 9.7 ps | 14.0 ps | 8.9 ps | `fine` |
| smallest fine step, worst of 10 | > 0 | 6.8 ps | 8.0 ps | 5.6 ps | `fine` |
| fine span over the largest coarse step, worst of 10 | ≥ 1.2 | 1.33 | 1.21 | 1.46 | `fine` |
| reference cycles to the first full-width mux output from no selected tap, worse of 500 and 800 MHz | ≤ 4 | 2.6 | 3.8 | 2.4 | `powerup` |
| narrowest leaf phase through a reset on the running clock from coarse 40 | ≥ 40 % | 42.3 % | 31.9 % (open) | 45.2 % | `gate` |
| twin pair errors, return and receivers | within 6 ps each | −1.2, 2.0 ps | −1.1, 1.4 ps | −0.7, 0.5 ps | `blocks` |
| skew moved by a 40 and a 100 ps pin edge | | −1.5, 1.4 ps | −2.0, 2.0 ps | −0.3, −1.1 ps | `blocks` |
| cold lock, worst start phase, 500 and 800 MHz, README's MIN_COARSE | ≤ 1000 cycles | 344 | 288 | 416 | `blocks` (model) |
| relock after 100 ps of drift, standby exit to the new lock | ≤ 256 cycles | 112 | 136 | 168 | `blocks` (model) |
| failed cases of the logic bench, reset bits left unknown | 0, 0 | 0, 0 | | | `logic` (RTL in Icarus around the model) |

The latency figure at ff is not a code move. The measure takes the first fbk edge that jumps by half a fine step, and at ff fbk still wanders by about 5 ps from edge to edge in the transistor run, which it took at edge 17. The checked code reaches fbk at edges 19 to 21 there.

In that run the leaf's first pulse after the line gate reopens was 31.9 % of the period at ss, from the tap mux's short first pulse after a quiet line. The mux's data path has since been rebuilt for the leaf's duty cycle (design notes, "Forward duty and twins"), and the `gate` bench now gives 47.4, 48.4 and 46.3 % at tt, ss and ff, with the leaf's high time in the transistor run at 51.6, 49.6 and 51.9 % and the twin error at −2.2, −4.4 and −0.6 ps (`leaf_duty` and `twin_skew` rows). The table above is not yet rerun on the new mux.

The logic bench drives dll_ctrl in Icarus with the model's controller in lockstep, around a plant built from the line tables at each process and at both ends of its supply and temperature range (`tests/cases/plant_*.txt`). Its 49 cases and a reset test cover cold lock over 16 start phases, relock over drifts of 0 to 150 ps, standby in the sweep, in tracking and during relock, loss of lock, drift past either end of the line, a period beyond the span, a stuck detector, restart and manual writes, MIN_COARSE and supply and temperature drift at 500 and 800 MHz, and register writes. Its worst figures are a cold lock of 352 cycles (ff, 500 MHz), a relock of 184 cycles over every drift (ff, 500 MHz) and a drift skew of 19.1 ps (ff, 800 MHz), from the model's plant.

The whole closed loop on transistors (`make loop`, the `loop_full` bench, outside CI) was run once at tt, from the same kind of preset, on the loop as it stood before the complete controller and the line gate. It was not run again. It asserted lock at 202 ns with a skew of −3.1 ps, a dither of 16.4 ps and 6.75 mW, but recovered in 139 cycles against the model's 104 (25 %), and the run ended before lock had been held six updates, so it printed `locked = 0`. The preset sat 40 ps further from lock than the tables placed it, and the loop's fine step at the leaf was about 9.3 ps against the bench's 8.5 ps. The settling run, whose line is built from the same tables, cannot show that error. The item is open in `signoff/pending`.

The code walk of the tap mux (`make tapmux`, outside CI), run before the mux's quiet detector was added, gave no extra output edge and a narrowest pulse of 536 ps at tt and 534 ps at ff at 800 MHz, but 80 extra edges at ss, where the output did not follow the code. That failure is open and listed in `signoff/pending`, with every other row that is not met or not built.

![Settling run at tt](doc/plots/settling_tt.png)

![Delay steps at tt](doc/plots/delay_tables.png)

The plots are made by `python3 -m cahdel.plots RUN_FOLDER doc/plots` from a `loop` run folder.

## Setup and use

Two commands do all of the set-up on a fresh machine. The first runs the main job, the whole closed loop on transistors at typical with dll_ctrl co-simulated in Icarus, and prints lock, skew, dither and power. The second passes the tests.

```
make loop
make test
```

Both install the Python packages they use (scipy, matplotlib, pytest, cocotb) and compile the controller from source.

The project needs these tools, which the machine provides: ngspice 45 with XSPICE d_cosim, Icarus Verilog 13, the SKY130 PDK under `$PDK_ROOT`, Python 3.11 with numpy, and `signoff`, the sign-off command. `signoff run signoff/cahdel.toml` runs every bench that a row names at the tt, ss and ff corners and judges each figure against the specification's limits. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, with its reason and best figure.

| Target | What it does |
|---|---|
| `make loop` | whole closed loop on transistors at tt (`loop_full` bench) |
| `make loop-corners` | the same at tt, ss and ff |
| `make test` | pytest: measurements, model, controller sweep, reset and CARRY_CODES in Icarus |
| `make logic` | the controller's bench in Icarus around the model (`logic`), every case and the reset test |
| `make signoff` | `signoff run` over every bench a row names, at every corner |
| `make tapmux` | tap-mux code walks at 800 and 500 MHz at tt, ss and ff |
| `make crossings` | each block's shortest bench once at ss −40 °C, ff 125 °C and 1.71 V, and tt with high and with low passives (benches/crossings.toml) |

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one block a file, hand-written SPICE on the kit's devices |
| benches/ | ngspice decks; benches/blocks/ holds the block decks that the `blocks` bench runs |
| rtl/ | dll_ctrl |
| cahdel/ | measurements, the sampled loop model, and the `blocks` and `loop` benches |
| tests/ | pytest and cocotb tests, cases/ for inputs written here |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review, design notes and figures |
