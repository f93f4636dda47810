# Cahdel

Cahdel is a deskew DLL for the general clock of an SoC in SKY130 (1.8 V ±5 %, −40 to 125 °C). It takes the 500 to 800 MHz clock of the chip's main PLL and aligns the far leaf of a repeated clock spine to it. The reference is received, delayed by a coarse line of 64 inverter pairs and a fine line of two section-switched tristate stages, and driven down the spine. The far leaf comes back on a return path built like the spine, and a bang-bang detector at the receiver compares it with the reference delayed by a twin of that return path. A controller in SystemVerilog sweeps the coarse code from minimum delay to the first late-to-early transition of the detector and then tracks with the fine code, carrying into the coarse code.

The fine line sets its delay the way a section-switched ring DCO sets its drive: each stage has an always-on tristate-inverter section and eight sections that are enabled one by one (section 2.1 of "Comparison of parameters of ring and LC-tank digitally controlled oscillators in 0.13 μm CMOS", Jurgo et al., ANT 2021). The always-on section bounds the largest step, and the sections are graded so that the steps stay even.

```
ref_in ─►[rx]─┬─►[coarse_line 64]─►[tap_mux]─►[fine_line 2×(1+8)]─►[repeater]─[wire_1mm]─►[leaf_driver]─► leaf (64 flops)
              │                        ▲ load        ▲ load_out                                    │ far-leaf tap
              └─►[dummy: repeater + wire_1mm]─►[rx]─► refd ─►[bbpd]◄── fbk ◄─[rx]◄─[rx]◄─[return: repeater + wire_1mm]◄┘
                                                   │      │ decision
                                                   └─►[div2]─►[div2]─►[div2]─► clk_ctl ─►[dll_ctrl]─► coarse[5:0], fine_a[7:0], fine_b[7:0]
                                                      [capture]─► ref_late, load
```

This loop has one spine segment, its return path and dummy, and one leaf. The full four-segment spine with two leaves comes later.

### Code loading

dll_ctrl updates once every eight reference cycles and moves its codes just after clk_ctl rises. The capture block beside the dividers registers the detector's decision (`ref_late`) on refd's falling edge in the seventh cycle, and a load request (`load`) on the falling edges of cycles 2 and 3, so `load` is high from cycle 2 to cycle 4, after the codes have settled. The tap mux samples `load` on each rising edge of its output and hands the sample (`load_out`) to the fine line. The mux's code latches and both ranks of the fine line's code latches open only in an output cycle that sampled `load`, so the coarse and fine codes always move on the same edge and never while a code is changing. The mux's select latches then switch in the low phase that follows, when the old and the new tap are both low. With no clock, an idle detector turns the mux's latches transparent, so a tap is selected from any latch state at power-up.

### Controller

dll_ctrl resets to coarse 0 and fine 8 of 16 and waits two updates for the loop to fill. It then sweeps the coarse code up by one every update. The first early decision after two late ones holds the code for one update, and a second early decision at the same code accepts it. Tracking then moves the fine code by one per update, alternating sections between the two stages. A carry at fine 16 moves coarse up by one and fine down by `CARRY_CODES`, and a borrow mirrors it. Lock is asserted after four reversals within 16 updates.

The rules below belong to the controller and are not built yet (see `signoff/pending`):

- the sweep passes over transitions below MIN_COARSE, a register written with the frequency (default 0), set only as high as drift at that frequency requires;
- the coarse code moves by at most one step per update in every mode, and restart and manual writes walk to their target;
- entering standby clears `lock` without setting `lost`, and four new reversals after exit assert it again;
- reset and standby hold the line input low through a gate that opens on a low phase of the received reference after the mux has loaded its code;
- loss of lock, acceleration on standby exit and on loss of lock, `range_error`, and the registers other than CARRY_CODES.

### Registers

Registers are 8 bits wide, written synchronously to clk_ctl.

| Address | Name | Reset | Built | Function |
|---|---|---|---|---|
| 0 | CTRL | | no | enable, restart, standby, manual codes |
| 1 | STATUS | | no | state, lock, lost, range_error |
| 2 | COARSE | | no | coarse code |
| 3 | FINE | | no | fine code |
| 4 | CARRY_CODES | 10 | yes | fine codes moved at a carry or borrow, 1 to 16; other values are ignored |
| 5 | RUN_LENGTH | | no | agreeing decisions before an accelerated coarse step |
| 6 | MIN_COARSE | | no | lowest coarse code at which the sweep accepts a transition |

CARRY_CODES resets to one coarse step in fine steps at the spine repeater's output at tt (84 ps against 8.5 ps), so a carry leaves the leaf within about one fine step of where it was.

## Results

The figures below are from the schematic (no layout is drawn yet), at 800 MHz, made by `signoff sim signoff/cahdel.toml BENCH --corner C` on the blocks as committed, except where a row says otherwise. The closed-loop figures come from the transistor loop with dll_ctrl co-simulated in Icarus, started 100 ps early of lock from preset codes.

| Figure | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| closed loop locks and holds lock | locked | yes | yes | yes | `loop` (transistors) |
| mean static skew at the leaf | ±30 ps | −1.9 ps | 3.4 ps | −0.3 ps | `loop` (transistors) |
| bang-bang dither at the leaf, pp | ≤ 70 ps | 14.4 ps | 12.3 ps | 18.0 ps | `loop` (transistors) |
| cycles to recover from the 100 ps error, transistors against model | within 20 % | 121.5 / 128 (5.3 %) | 89.7 / 88 (1.9 %) | 201.4 / 184 (8.6 %) | `loop` (transistors and model) |
| power, DLL supply, one spine segment and one leaf | ≤ 15 mW at tt | 5.58 mW | | | `loop` (transistors) |
| leaf flops' own clock power, own supply | reported | 0.87 mW | | | `loop` (transistors) |
| setup and hold of ref_late at the controller clock | > 0 | 1.79 ns, 8.18 ns | 1.74 ns, 8.23 ns | 1.83 ns, 8.15 ns | `loop` (transistors) |
| CPU time of the loop deck, clean-clone CI run | ≤ 30 min a corner | 16.8 min | 10.5 min | 29.8 min | `loop` |
| range margin (coarse + fine span − 2 ns − one step) | ≥ 0 | 2762 ps | 4557 ps | 1654 ps | `line` (schematic) |
| sweep margin (62 coarse steps − 2 ns) | ≥ 0 | 2645 ps | 4394 ps | 1558 ps | `line` (schematic) |
| largest fine step, worst of 10 mismatch samples | ≤ 20 ps | 10.1 ps | 14.1 ps | 9.2 ps | `fine` (schematic) |
| smallest fine step, worst of 10 | > 0 | 6.5 ps | 7.3 ps | 5.4 ps | `fine` (schematic) |
| fine span over the largest coarse step, worst of 10 | ≥ 1.2 | 1.50 | 1.31 | 1.73 | `fine` (schematic) |
| cold lock, worst start phase, 500 and 800 MHz | ≤ 1000 cycles | 384 | 328 | 416 | `blocks` (model) |
| relock after 100 ps of drift | ≤ 256 cycles | 184 | 152 | 224 | `blocks` (model) |

The tt and ss loop figures come from `signoff sim signoff/cahdel.toml loop --corner tt,ss,ff` on the committed blocks, and the ff figures and the CPU times from `.ci/run` in a clean clone, whose tt and ss figures were the same. Rows that are not met or not built yet are listed in `signoff/pending`.

![Closed loop at tt](doc/plots/lock_transient_tt.png)

![Delay steps at tt](doc/plots/delay_tables.png)

The plots are made by `python3 -m cahdel.plots RUN_FOLDER doc/plots` from a `loop` run folder.

## Setup and use

Two commands do all of the set-up on a fresh machine. The first runs the main job, the closed transistor loop at typical with dll_ctrl co-simulated in Icarus, and prints lock, skew, dither and power. The second passes the tests.

```
make loop
make test
```

Both install the Python packages they use (scipy, matplotlib, pytest, cocotb) and compile the controller from source.

The project needs these tools, which the machine provides: ngspice 45 with XSPICE d_cosim, Icarus Verilog 13, the SKY130 PDK under `$PDK_ROOT`, Python 3.11 with numpy, and `signoff`, the sign-off command. `signoff run signoff/cahdel.toml` runs every bench at the tt, ss and ff corners and judges each figure against the specification's limits. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, with its reason and best figure.

| Target | What it does |
|---|---|
| `make loop` | closed loop at tt (about 30 minutes of CPU) |
| `make test` | pytest: measurements, model, controller sweep and reset in Icarus |
| `make signoff` | `signoff run` over all benches and corners |
| `make tapmux` | tap-mux switching bench at tt, ss and ff |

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
