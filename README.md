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

Every row of `signoff run` judges this loop with one spine segment, its return path and dummy, and one leaf. The full spine is built too: four repeaters on 1 mm of 2 um met4, split into two leaves of 64 kit flops, with a 4 mm return path and a 4 mm dummy (`circuits/spine.spice`, `circuits/return_path.spice`, `circuits/spine_loop_full.spice`). With `CAHDEL_SPINE=full` the benches run through it in place of the single segment (`make spine`), but at ss it misses the latency row, which the single segment meets, and the supply-jitter row at 125 °C, where the single segment meets it, so it stays on the pending list and out of the rows (see Results).

### Drawn fine line

The fine line is drawn (`layout/fine_line.py`, klayout.db, `make layout` writes `build/gds/fine_line.gds`): 69.3 by 55.3 µm, 3835 µm², in six rows. The two stages sit in the middle rows with their sections in weight order, the clock generator at the input end and an input inverter between them, so the tap mux drives one inverter. Above and below them, each unit row holds four bits' latch pairs and enable inverters on four met1 clock rails. `signoff/fine_line.toml` signs it off alone: DRC in the kit's KLayout deck and in Magic, LVS against `circuits/fine_line.spice`, capacitance-only extraction, and the drawn line's row under mismatch. Every bench of `signoff/cahdel.toml` simulates that extraction in place of the schematic's wires. The rest of the DLL is still schematic, with estimated wire loads, and no area is given for it yet.

![fine line layout](doc/plots/fine_line_layout.png)

### Code loading

dll_ctrl updates once every eight reference cycles and moves its codes just after clk_ctl rises. The capture block beside the dividers registers the decision of refd edge 7 (`ref_late`) on refd's falling edge in the eighth cycle, 0.5 T before clk_ctl rises, and a load request (`load`) on the falling edges of cycles 2 and 3, so `load` is high from cycle 2 to cycle 4, after the codes have settled. The tap mux samples `load` on each rising edge of its output, taken one buffer early at its merge node, and hands the sample (`load_out`) to the fine line, whose latches load in that cycle. In the same cycle each row of the mux switches its own select latches, decoded straight from the code bus, in the taps' low window: a timing node that follows the selected tap two cells up the line opens them, so the switch lands while the old and the new tap are both low at every corner, and the coarse and fine steps leave on the next output edge together. Two counters on a copy of the reference from the detector side watch the mux's output. If it stays high through a rising and then a falling reference edge, counted from six cells after it rose, every latch turns transparent, so a tap is selected from any latch state at power-up. If it stays low for two edges, as it does while the line gate holds the line, the select latches and the fine line's latches open, so the line restarts at the new code while every tap is low.

### Controller

dll_ctrl makes one update on every rising edge of clk_ctl, and its codes move just after that edge. After reset it waits in idle at coarse 0 and fine 8 of 16 until ENABLE is written, then waits two updates for the loop to fill.

- **Sweep.** The coarse code steps up by one every update. The first early decision after two late ones holds the code for one update, and a second early decision at the same code accepts it. A transition below MIN_COARSE is passed over. Code 63 without an accepted transition sets `range_error` and the controller halts.
- **Track.** The fine code moves by one per update, alternating sections between the two stages. A carry at fine 16 moves coarse up by one and fine down by CARRY_CODES, and a borrow mirrors it. A carry above 63 or a borrow below 0 sets `range_error` and halts.
- **Lock.** `lock` is asserted after four reversals within 16 updates. Eight agreeing decisions while locked clear it and set the sticky `lost`, and tracking goes on.
- **Acceleration.** It is armed on standby exit from tracking and when `lost` is raised. While armed, once RUN_LENGTH decisions in a row agree, each further agreeing decision moves coarse by one instead of fine. The first reversal disarms it.
- **Standby.** The standby pin (through a two-flop synchroniser) or the STANDBY bit holds the codes, ignores the detector, clears `lock` without setting `lost`, and closes the line gate. On exit the gate opens, the controller waits two updates and returns to the state it left, so a standby taken in tracking resumes from the held codes and needs four new reversals for `lock`.
- **Walks.** The coarse code never moves by more than one step per update. RESTART, clearing ENABLE and leaving manual control walk coarse down to 0, and the sweep starts only from there. In manual control coarse walks to the COARSE register and then fine takes the FINE register.

Reset asserts asynchronously and releases through a two-flop synchroniser. Every register resets at once except the code register, which takes coarse 0 and fine 8 at the second clk_ctl edge in reset. `line_on` falls with reset, so the gate has closed the line a whole update before the code moves, and the mux takes the new code while its output stays low. `line_on` rises at the third edge after release.

The decision `ref_late` arrives about 1.25 ns before the controller's clock reaches its flops at the slow Liberty, so every next value is computed for both decisions from registered state, and `ref_late` selects between the two in one kept mux cell before each flop. The flow bench (`make flow`, `python3 -m cahdel.flow`) takes dll_ctrl through the kit's stock OpenROAD flow on sky130hd, routed, at the slow (ss, 100 °C, 1.60 V) and fast (ff, −40 °C, 1.95 V) Liberty with a 5 % derate, and times the same routed block at the typical Liberty (tt, 25 °C, 1.80 V). Figures from `signoff sim signoff/cahdel.toml flow` on commit bfdedd7, whose slow and fast figures are those of commit eb9eeeb and of the clean-clone CI run on commit 9d8f0cc to the last digit:

| Figure | slow | typical | fast |
|---|---|---|---|
| routing violations | 0 | | |
| setup slack | −0.161 ns | 0.335 ns | 0.435 ns |
| hold slack | 0.278 ns | 0.147 ns | 0.091 ns |
| clock latency at the flops | 0.835 to 0.933 ns | 0.472 to 0.529 ns | 0.319 to 0.358 ns |
| clk to coarse and fine codes | 1.450 to 1.715 ns | 0.788 to 0.913 ns | 0.521 to 0.599 ns |
| clk to `line_on` | 1.559 to 1.811 ns | 0.842 to 0.957 ns | 0.557 to 0.630 ns |

The loop decks delay the codes and `line_on` after clk_ctl by the latest of these arrivals, 1811 ps at ss, 957 ps at tt and 630 ps at ff. The slow setup miss is on `line_on` and the codes against the SDC's 1.7 ns, which was the decks' earlier estimate, and it stays in `signoff/pending`. By the capture and loading timing the codes need to settle within about 2.9 ns of clk less the mux's select decode at ss and 800 MHz, and `line_on` within about an update (design notes, Code timing at the line).

### Line gate

A gate after the split holds the line input low in reset and standby, while the dummy, the dividers and clk_ctl keep running. It samples `line_on` on the falling edge of the received reference and ANDs the sample with the reference, so it opens and closes only in a low phase and never cuts a pulse. Its delay (71, 100 and 54 ps at tt, ss and ff) is part of the line's delay at code 0, which is 1014 ps at tt, 1400 ps at ss and 754 ps at ff from ref_in to the fine line's output (`blocks` and `line` benches in the CI run on commit 9d8f0cc).

### Registers

Registers are 8 bits wide, written synchronously to clk_ctl. A write acts from the next update on.

| Address | Name | Reset | Bits |
|---|---|---|---|
| 0 | CTRL | 0 | 0 ENABLE, 1 RESTART (write 1, reads 0), 2 STANDBY, 3 MANUAL |
| 1 | STATUS | | 3:0 state, 4 lock, 5 lost (write 1 to clear), 6 range_error, 7 acceleration armed |
| 2 | COARSE | 0 | reads the coarse code, writes the manual target (0 to 63) |
| 3 | FINE | 8 | reads the fine code, writes the manual target (0 to 16) |
| 4 | CARRY_CODES | 9 | fine codes moved at a carry or borrow (1 to 16) |
| 5 | RUN_LENGTH | 4 | agreeing decisions before an accelerated coarse step (1 to 15) |
| 6 | MIN_COARSE | 0 | lowest coarse code at which the sweep accepts a transition (0 to 63) |

A write of a value outside the range given is ignored. The states are idle 0, fill 1, sweep 2, confirm 3, track 4, standby 5, wait 6, walk 7, manual 8 and halt 9.

CARRY_CODES resets to 9, one coarse step in fine steps at tt (84 ps against about 9.3 ps at the spine repeater's output), so a carry leaves the leaf within about one fine step of where it was, except a carry or borrow between coarse 0 and 1. The step from code 0 to 1 through the tap mux is much shorter than the others, so there the leaf moves by several fine steps against the correction, and the fine code walks it back. The ratio is 9.0, 9.5 and 8.5 at tt, ss and ff, and from 7.4 to 10.0 over the four ends of the supply and temperature range at the three processes (drift bench), so a carry between any two codes from 1 up can move the leaf by up to about 1.6 fine steps.

MIN_COARSE must be written with the frequency before ENABLE. It keeps a lock point above code 0 where the supply and temperature can drift while the loop runs. Room below the lock point is needed only where the forward delay at code 0, at the slowest end of the supply and temperature range, exceeds the lock period, because a transition passed over lengthens the path by a period and doubles its supply jitter. The values below are the largest over the three processes, from the running line at the four ends of the range of each, as the drift bench reads it (`cahdel.blocks.min_coarse_bands` on `tests/cases/drift_*.txt`, made by `python3 -m cahdel.drift --write-ends` from the drift bench's runs, schematic with the line gate, one spine segment). They hold no margin against another measure of the line.

| Reference | MIN_COARSE |
|---|---|
| 500 to 525 MHz | 0 |
| 525 to 550 MHz | 5 |
| 550 to 600 MHz | 4 |
| 600 to 625 MHz | 3 |
| 625 to 675 MHz | 2 |
| 675 to 725 MHz | 4 |
| 725 to 775 MHz | 3 |
| 775 to 800 MHz | 2 |

## Results

The [datasheet](doc/datasheet.rst) gives the pins, registers and operating modes with every figure, the power split, the area and the CPU by bench.

Every bench of `signoff/cahdel.toml` simulates the drawn fine line's extraction, and the loop decks take the routed controller's code delay (957, 1811 and 630 ps at tt, ss and ff). Rows marked "extracted, CI f888fd2" come from the clean-clone run of `.ci/run` on commit f888fd2, whose `signoff run` of `signoff/cahdel.toml` ended with its spec check OPEN, 34 of 36 items met, the two misses being on the pending list (the controller's setup at the slow Liberty and the tap-mux phase rule at tt). The other rows name their own source:

- **Extracted.** `signoff run -j 3 signoff/cahdel.toml` on commit 71775b8 of the drawn line's branch, with the earlier code delay estimates (800, 1700 and 500 ps), stopped after 68 minutes (design notes, Drawn line in the loop).
- **Schematic.** The clean-clone CI run on commit 9d8f0cc, with the schematic fine line and its estimated wire loads.
- **Model.** The sampled loop model on the block or line runs of the run named.

The drawn fine line alone is signed off by `signoff/fine_line.toml`, whose figures are in the second table. Every figure is at 800 MHz unless a row says otherwise. The loop is judged in the specification's two-run form: a settling run with the line, dividers and capture behavioural and the receiver, spine, leaf, return path, dummy and detector on transistors, started 100 ps early of lock from preset codes, and 26 reference cycles on transistors alone, started beside lock, with two controller updates, at a 7 ps step limit and with the leaf's flops lumped to their clock-pin capacitance.

| Figure | Limit | tt | ss | ff | Run | Source |
|---|---|---|---|---|---|---|
| loop settles and holds lock, right count and correction on transistors | locked | yes | yes | yes | `loop`, both runs | extracted, CI f888fd2 |
| mean static skew at the leaf | ±30 ps | 1.3 ps | 0.9 ps | −1.5 ps | `loop`, transistor run and settled detector phase | extracted, CI f888fd2 |
| twin error in the transistor run (leaf error less detector phase) | ±6 ps | 0.24 ps | 0.02 ps | 0.07 ps | `loop`, transistor run | extracted, CI f888fd2 |
| leaf high time | 47 to 53 % | 51.7 % | 48.6 % | 52.2 % | `loop`, transistor run | extracted, CI f888fd2 |
| bang-bang dither at the leaf, pp | ≤ 70 ps | 11.7 ps | 14.9 ps | 17.2 ps | `loop`, settling run | extracted, CI f888fd2 |
| recovery from the 100 ps error, loop against model | within 20 % | 6.9 % | 9.0 % | 0.3 % | `loop`, settling run and model | extracted, CI f888fd2, and model |
| the same on the whole transistor loop (outside CI, earlier tap mux, commit 3d50d37's circuits) | within 20 % | 115.2 / 112 (2.7 %) | 91.4 / 80 (12.5 %) | 131.0 / 120 (8.4 %) | `loop_full` (`make loop-corners`) | schematic |
| power, DLL supply, one spine segment and one leaf | ≤ 15 mW at tt | 8.67 mW | 7.77 mW | 9.76 mW | `loop`, transistor run | extracted, CI f888fd2 |
| largest fine step the loop shows at the leaf | | 11.1 ps | 14.1 ps | 10.4 ps | `loop`, settling run | extracted, CI f888fd2 |
| leaf jump at each carry | about one fine step | −7.5 ps | 8.3 ps | −15.7 ps | `loop`, settling run | extracted, CI f888fd2 |
| locked skew moved by a 48 or 52 % reference | ≤ 3 ps | 0.16 ps | 0.31 ps | 0.04 ps | `loop`, duty run at 7 ps | extracted, CI f888fd2 |
| margin from the first moved fbk edge to the decision at refd edge 7, worse of 500 and 800 MHz | ≥ 0.3 ns | 2.46 ns | 1.18 ns | 2.48 ns | `latency` | extracted, CI f888fd2 |
| fbk edge beyond both the old and the new phase across a carry and a borrow at 800 MHz | ≤ 2 fine steps | 0.62 | 0.40 | 1.05 | `latency` | extracted, CI f888fd2 |
| refd edges without an fbk edge across that carry and borrow | 0 | 0 | 0 | 0 | `latency` | extracted, CI f888fd2 |
| `out` edges added or lost, every coarse step kind at 800 MHz | 0 | 0 | 0 | 0 | `tapmux` | extracted, CI f888fd2 |
| narrowest `out` phase against the phase rule | ≥ 0 ps | **−0.34 ps, missed** | 2.15 ps | 0.87 ps | `tapmux` | extracted, CI f888fd2 |
| least select-switch margin to the both-low interval | ≥ 0 ps | 34 ps | 21 ps | 14 ps | `tapmux` | extracted, CI f888fd2 |
| `out` high time less half a period | ≤ 50 ps | 15.7 ps | −20.7 ps | 29.4 ps | `tapmux` | extracted, CI f888fd2 |
| range margin (coarse + fine span − 2 ns − one step) | ≥ 0 | 3274 ps | 5308 ps | 2006 ps | `line` | extracted, CI f888fd2 |
| sweep margin (62 coarse steps − 2 ns) | ≥ 0 | 3118 ps | 5106 ps | 1878 ps | `line` | extracted, CI f888fd2 |
| mean coarse step | | 83.4 ps | 115.7 ps | 63.2 ps | `line` | extracted, CI f888fd2 |
| ref_in to fine line output at code 0, line gate included | | 1023 ps | 1417 ps | 764 ps | `line` | extracted, CI f888fd2 |
| forward delay at coarse 0, as the ripple bench's phase run reads it | | 1367 ps | 1870 ps | 1026 ps | `ripple` | extracted, CI f888fd2 |
| largest fine step at the repeater, worst of 10 mismatch samples | ≤ 20 ps | 12.6 ps | 14.8 ps | 11.3 ps | `fine` | extracted, CI f888fd2 |
| smallest fine step, worst of 10 | > 0 | 6.6 ps | 6.8 ps | 5.4 ps | `fine` | extracted, CI f888fd2 |
| fine span over the largest coarse step, worst of 10 | ≥ 1.2 | 1.52 | 1.35 | 1.69 | `fine` | extracted, CI f888fd2 |
| reference cycles to the first full-width mux output from no selected tap, worse of 500 and 800 MHz | ≤ 4 | 2.6 | 2.8 | 2.4 | `powerup` | extracted, CI f888fd2 |
| narrowest leaf phase through a reset on the running clock from coarse 40 | ≥ 40 % | 47.0 % | 46.2 % | 46.4 % | `gate` | extracted, CI f888fd2 |
| twin pair errors at equal duty, return and receivers | within 6 ps each | −1.4, 1.8 ps | −2.3, 1.7 ps | −0.8, 0.8 ps | `blocks` | extracted, CI f888fd2 |
| twin pair errors at the duty each twin sees, return and receivers | within 6 ps each | −1.4, 1.6 ps | −2.6, 1.9 ps | −0.9, 0.7 ps | `twins` | extracted, CI f888fd2 |
| skew moved by a 40 and a 100 ps pin edge | | −1.8, 1.5 ps | −2.7, 3.4 ps | −0.2, −0.7 ps | `blocks` | extracted, CI f888fd2 |
| jitter for 18 mV pp of 10 MHz ripple at the 500 MHz lock code, periods at lock | ≤ 45 ps | 33.3 ps, 1 | 37.4 ps, 1 | 28.3 ps, 1 | `ripple`, forward path, lock rule with code 0's excess through the mux | extracted, CI 32aadb3 |
| the same with slow transistors at 1.71 V and −40 °C (`supply_jitter_cold`) | ≤ 45 ps | | **54.6 ps, 1, missed** | | `ripple` at ss and −40 °C, lock at coarse 2 | extracted, CI 32aadb3 |
| added random jitter at the leaf, rms, an estimate from .noise and kick sensitivities at the 800 MHz lock code (stretch) | ≤ 2 ps | 0.70 ps | 0.93 ps | 0.46 ps | `noise`, forward path | extracted, CI f888fd2 |
| drift runs raising range_error, of 256 | 0 | 0 | 0 | 0 | `drift` | model on extracted line runs, CI f888fd2 |
| largest skew through the drift ramps | ≤ 30 ps | 12.4 ps | 13.7 ps | 20.2 ps | `drift` | model on extracted line runs, CI f888fd2 |
| cold lock, worst start phase, 500 and 800 MHz, the MIN_COARSE table above | ≤ 1000 cycles | 328 | 288 | 376 | `blocks` | model on extracted block runs, CI f888fd2 |
| relock after 100 ps of drift, from the update that leaves standby (after the pin's two-flop synchroniser) to the new lock | ≤ 256 cycles | 112 | 136 | 168 | `blocks` | model on extracted block runs, CI f888fd2 |
| failed cases of the logic bench, reset bits left unknown | 0, 0 | 0, 0 | | | `logic` | RTL in Icarus around the model, CI run on 9d8f0cc |

The drawn fine line on its own, from the clean-clone CI run on commit f888fd2 (`signoff/fine_line.toml`, extracted):

| Figure | Limit | Value |
|---|---|---|
| largest fine step of the drawn line at the repeater, worst of 10 mismatch samples at each of tt, ss and ff (`fine_step_max_drawn`) | ≤ 20 ps | 14.8 ps over all 30 runs |
| area, drawn (signoff's figure) | | 69.3 by 55.3 µm, 3835 µm² |
| section drawn wider in the layout alone (`fine_section_width`) | caught | caught by LVS |
| stage A's section 7 drawn twice as wide in both views (`fine_section7_width`) | caught | **not caught**, 15.2 ps against 14.8 ps as built |

On the schematic line the noise bench gave 0.695 ps at tt, and on the drawn line 0.699 ps, of which the fine line holds 0.146 ps. The fine bench's rows of `signoff/cahdel.toml` run on the extraction too, but no record of them on the drawn line from a signoff run is kept here. The latency bench with the routed code delay on commit 3d7d7fa (schematic) gave margins of 2.48, 1.20 and 2.49 ns at tt, ss and ff, within 10 ps of the runs on the estimates, since `load` and not the code sets when the line takes a new code. The loop bench with that delay on the same commit met every row at ss and ff (schematic). No loop run combines the drawn line with the routed code delay.

Through the full spine, from `signoff sim` of the benches `spine`, `ripple_spine`, `latency_spine`, `loop_spine` and `leaves` by hand (extracted fine line, the rest schematic; design notes, Full spine). No row judges these figures yet:

| Figure | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| loop settles and holds lock; skew; dither | locked; ±30 ps; ≤ 70 ps | yes; −0.22 ps; 11.3 ps | yes; 0.44 ps; 26.1 ps | yes; 0.79 ps; 8.5 ps | `loop_spine` |
| recovery, loop against model | within 20 % | 15.6 % | 9.8 % | 8.4 % | `loop_spine` |
| power, DLL supply, full spine and both leaves, check run | ≤ 15 mW at tt | 13.91 mW | 12.75 mW | 15.16 mW | `loop_spine` |
| DLL supply at coarse 0 without the controller; flops' own clock power; sum | | 14.51; 1.75; 16.26 mW | 13.00; 1.54; 14.54 mW | stopped, no figure | `spine`, kit flops on both leaves |
| leaf high time in the check run | 47 to 53 % | **53.03 %** | 50.10 % | **53.47 %** | `loop_spine` |
| locked skew moved by a 48 or 52 % reference | ≤ 3 ps | 0.47 ps | **6.38 ps** | 0.80 ps | `loop_spine`, duty run |
| jitter for 18 mV pp of 10 MHz ripple at the 500 MHz lock code, periods at lock | ≤ 45 ps | 32.8 ps, 1 | **68.9 ps, 2** | 27.6 ps, 1 | `ripple_spine` |
| latency margin to refd edge 7, worse of 500 and 800 MHz | ≥ 0.3 ns | no figure | **−0.090 ns** | 1.256 ns | `latency_spine` |
| leaf-to-leaf skew, worst of 10 mismatch samples (stretch) | ≤ 20 ps | 1.78 ps | 2.50 ps | 1.21 ps | `leaves` |

These rows are not met, and each is listed in `signoff/pending` with its reason and best figure:

- Supply jitter with slow transistors at 1.71 V and −40 °C is 54.6 ps against 45 ps, at the one-period 500 MHz lock. In three recorded attempts, low-Vt devices in the forward path brought the estimate near 40 ps but made the forward delay at ss and 125 °C too long for a one-period lock, which doubles the jitter there.
- `tap_mux_phase` misses at tt by 0.34 ps on the drawn line, where the schematic line met it by 1.8 ps. The phase margins at every corner lie within the bench's 25 ps time step.
- The controller misses setup at the slow Liberty by 0.161 ns, on `line_on` and the codes against the SDC's 1.7 ns. By the loading timing the codes have about 1.2 ns more than that.
- The fault `fine_section7_width` is no longer caught by the drawn line's row.
- Through the full spine the loop misses supply jitter and latency at ss after three recorded attempts each, the leaf's high time at tt and ff and the duty-cycle row at ss, so the rows above still judge one segment and one leaf. The latency run at tt gave no figure (a singular-matrix note in its first operating point).
- At ff the tap mux misses its phase rule by 41 ps at 500 MHz and its high time by up to 3 ps at 650 MHz (schematic), and the code walk of 0 to 63 and back was not run on it.
- At ss, 1.71 V and −40 °C the mux's switches land up to 26 ps past their interval and `out` is high for 546 of 1250 ps.
- A CI run takes 255 minutes of CPU and 64 minutes of wall time on this machine (clean-clone run on commit 32aadb3), against 180 minutes of CPU and the 45 minutes of wall time a run should take on 8 cores, and `loop`, `latency` and `noise` exceed 12 minutes of CPU at ff.

The whole closed loop on transistors (`make loop-corners`, outside CI) held lock at tt, ss and ff and agreed with the model within 20 % at each on the earlier mux and the schematic line (design notes, Whole loop at every corner). It was not rerun on the rebuilt mux or the drawn line.

![Settling run at tt](doc/plots/settling_tt.png)

![Delay steps at tt](doc/plots/delay_tables.png)

![Random jitter by block at tt](doc/plots/jitter_by_source.png)

The settling and delay plots are made by `python3 -m cahdel.plots RUN_FOLDER doc/plots` from the `loop` run folder at tt of the CI run on commit 9d8f0cc (schematic), and the jitter plot by the same command from the `noise` run at tt on commit 32a1b9c (schematic).

## Setup and use

Two commands do all of the set-up on a fresh machine. The first runs the main job, the whole closed loop on transistors at typical with dll_ctrl co-simulated in Icarus, and prints lock, skew, dither and power. It takes about 30 minutes of CPU and prints each simulation as it starts and its CPU minutes as it ends. The second passes the tests.

```
make loop
make test
```

Both install the Python packages they use (scipy, matplotlib, pytest, cocotb), compile the controller from source and draw the fine line's GDS.

The project needs these tools, which the machine provides: ngspice 45 with XSPICE d_cosim, Icarus Verilog 13, the SKY130 PDK under `$PDK_ROOT`, Python 3.11 with numpy and KLayout's Python module (klayout.db), and `signoff`, the sign-off command, which runs KLayout, Magic and Netgen for the drawn fine line. `signoff run signoff/fine_line.toml` signs off the drawn fine line, and `signoff run signoff/cahdel.toml` runs every bench that a row names at the tt, ss and ff corners and judges each figure against the specification's limits. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, with its reason and best figure.

| Target | What it does |
|---|---|
| `make loop` | whole closed loop on transistors at tt (`loop_full` bench) |
| `make loop-corners` | the same at tt, ss and ff |
| `make test` | pytest: measurements, model, controller sweep, reset and CARRY_CODES in Icarus |
| `make logic` | the controller's bench in Icarus around the model (`logic`), every case and the reset test |
| `make layout` | draws the fine line (`build/gds/fine_line.gds`) |
| `make signoff` | `signoff run` of both configurations, every bench a row names at every corner |
| `make spine` | the full spine's benches by hand: twins deck, ripple, latency and the loop's two runs through four segments and two leaves, at tt, ss and ff |
| `make loop-corners-spine` | the whole closed loop on transistors through the full spine at tt, ss and ff |
| `make tapmux` | the `tapmux` short run of every coarse step kind at 800, 650 and 500 MHz at tt, ss and ff |
| `make tapmux-walk` | the tap-mux code walk of 0 to 63 and back at 800 MHz at tt, ss and ff |
| `make noise` | the `noise` bench's random jitter estimate at tt, ss and ff, one corner at a time |
| `make crossings` | each block's shortest bench once at ss −40 °C, ff 125 °C and 1.71 V, and tt with high and with low passives (benches/crossings.toml) |

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one block a file, hand-written SPICE on the kit's devices |
| benches/ | ngspice decks; benches/blocks/ holds the block decks that the `blocks` bench runs |
| rtl/ | dll_ctrl |
| layout/ | the fine line's drawing script (klayout.db) |
| cahdel/ | measurements, the sampled loop model, and the `blocks` and `loop` benches |
| tests/ | pytest and cocotb tests, cases/ for inputs written here |
| signoff/ | the two sign-off configurations (the DLL on its models, the drawn fine line), the locked limits and the pending list |
| doc/ | datasheet, design review, design notes and figures |
