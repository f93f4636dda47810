# Cahdel

Cahdel is a deskew DLL for the general clock of an SoC in SKY130 (1.8 V ±5 %, −40 to 125 °C). It takes the 500 to 800 MHz clock of the chip's main PLL and aligns the far leaf of a repeated clock spine to it. The reference is received, delayed by a coarse line of 64 inverter pairs and a fine line of two section-switched tristate stages, and driven down the spine. The far leaf comes back on a return path built like the spine, and a bang-bang detector at the receiver compares it with the reference delayed by a twin of that return path. A controller in SystemVerilog sweeps the coarse code from minimum delay to the first late-to-early transition of the detector and then tracks with the fine code, carrying into the coarse code.

The fine line sets its delay the way a section-switched ring DCO sets its drive: each stage has an always-on tristate-inverter section and eight sections that are enabled one by one (section 2.1 of "Comparison of parameters of ring and LC-tank digitally controlled oscillators in 0.13 μm CMOS", Jurgo et al., ANT 2021). The always-on section bounds the largest step, and the sections are graded so that the steps stay even.

```
ref_in ─►[rx]─┬─►[coarse_line 64]─►[tap_mux]─►[fine_line 2×(1+8)]─►[repeater]─[wire_1mm]─►[leaf_driver]─► leaf (64 flops)
              │                                                                                    │ far-leaf tap
              └─►[dummy: repeater + wire_1mm]─►[rx]─► refd ─►[bbpd]◄── fbk ◄─[rx]◄─[rx]◄─[return: repeater + wire_1mm]◄┘
                                                   │      │ decision, re-registered once per update (capture)
                                                   └─►[div2]─►[div2]─►[div2]─► clk_ctl ─►[dll_ctrl]─► coarse[5:0], fine_a[7:0], fine_b[7:0]
```

This first closed loop has one spine segment, its return path and dummy, and one leaf. The full four-segment spine with two leaves comes later.

## Results

RESULTS_TABLE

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
