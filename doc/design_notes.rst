Design notes
============

Each note is a failure met while building the loop, with its cause and fix. Figures name the run
that made them and are schematic figures at tt unless stated.

Loop bench in two runs
----------------------

The first loop deck, with the whole line on transistors, took 16.8, 10.5 and 29.8 minutes of CPU
at tt, ss and ff on one machine and 35.1, 23.5 and over 53 on another of the same kind. With 128
line nodes an edge is always in flight, so the time step stays near 4 ps however long the run.
CI now judges the loop in the specification's two-run form, and the whole transistor loop is the
``loop_full`` bench (``make loop``, ``make loop-corners``).

- The settling run keeps the receiver, spine, leaf, return path, dummy and detector on
  transistors. The line, the dividers, capture and dll_ctrl are one Icarus module under d_cosim
  (``benches/settle_cosim.sv``). The line is a table of delays by code, fitted at the corner: the
  fine bench's coarse taps and fine codes (at the repeater output) give its shape, and the
  open-loop run at the lock code gives its delay there. It takes a new code the way the mux and
  fine line do, after the first rising output edge that samples ``load``.
- The leaf's 64 kit flops cost almost all of the settling run. 40 ns took 90 s of CPU with them
  and 2.6 s with each clock pin lumped to a capacitor (``benches/flop_pin.sp`` measures
  1.33 fF at tt). The settling run therefore lumps them, as the fallback in the architecture's
  CPU budget plans. To bring CI within its CPU budget, the open-loop runs, the transistor run and
  the whole loop now lump them too. That halved the transistor run at tt (2.4 against 5.2
  minutes) and moved its figures a little: skew −2.4 against −3.9 ps, twin error −0.8 against
  −3.4 ps, leaf high time 51.5 % and power 7.77 mW as before (``signoff sim ... loop --corner
  tt`` on commit 3902ea0's circuits against the clean-clone CI run on ec990d7). The kit's flops
  load the leaf through their clock inverters' Miller capacitance, which a fixed capacitor of the
  same charge does not reproduce, and the 2.6 ps move of the twin error is that difference at tt.
- The transistor run starts at a code the tables place about one fine step from the crossing,
  runs 26 reference cycles and two controller updates, and judges the second: the divider count,
  the sign of the correction against the detector's own phase, the refd edge at which fbk moves,
  the skew and the power. The tables' placement is off by up to 30 ps there (see "Whole
  transistor loop against the two runs"), so the skew is taken as the leaf's error less the
  detector's phase in that run, plus the detector's mean phase in lock from the settling run.
- The transistor decks of the loop held their step to 25 ps until the duty run showed that this
  limit moved the leaf by up to 38 ps and the twins' delays by up to 4 ps (see "Reference duty
  cycle"). The loop deck and the open-loop deck now hold it to 7 ps. At tt the whole transistor
  loop then recovered in 115 cycles against the model's 104, where at 25 ps it took 139
  (``signoff sim ... loop_full --corner tt`` on commit a38c019 with the two decks at 7 ps, 27.8
  minutes of CPU against 23.0). The two-run form's check run took 3.2, 3.1 and 3.6 minutes of CPU
  at tt, ss and ff at 7 ps, against 2.4 at tt at 25 ps. The gate and latency decks keep 25 ps,
  since their figures (a phase in percent of the period and a margin of 0.3 ns) are far coarser
  than that error.

Co-simulation
-------------

- ngspice parses ``name=value`` inside a d_cosim ``sim_args`` string as a parameter in the kit's
  compatibility mode, so a file name cannot be passed that way. The settling module reads
  ``line_table.txt`` and writes ``settle_trace.txt`` in the run folder under fixed names.
- The Icarus shim prints ``Error: time reversal`` whenever ngspice steps back after Icarus has run
  ahead to its next event. The input change is then seen up to one rejected step late (tens of
  ps). Every digital input of the decks is sampled far from its change, so the runs pass over
  that one message and no other.
- The line's input edges are not read through an ``adc_bridge``, which would add up to one time
  step of jitter to every output edge. The module computes them from the reference source's own
  period and first edge.

Start state of the transistor decks
-----------------------------------

Since the code latches open only in a cycle that loads, the mux and fine line keep whatever codes
their latches hold at the operating point until the first ``load``, up to ten cycles in. The
open-loop and transistor decks therefore set the latches to the preset with ``.ic``, and the
transistor run sets the dividers to 111 so that clk_ctl rises on refd edges 8 and 16.

- Setting both outputs of each mux code latch (``c`` and ``cn``) stopped the ff operating point
  from converging: gmin stepping fails there and source stepping cannot follow a forced node.
  Setting the storage node alone converges.
- A divider whose clock is high at the start holds its state on ``qb`` through ``x2``, which needs
  ``x1`` low. With ``qb`` alone set, the third divider flipped in its first 64 ps and clk_ctl
  rose after refd edge 2.
- The operating point with these ``.ic`` lines fails its first Newton solve at every corner and
  converges in dynamic gmin stepping, which at ff takes about 160 s of the open-loop deck's
  246 s of CPU (``open_start`` at ff on commit 8cde5ac's circuits, extracted line, run outside
  signoff on copies of the deck that were not kept). Source stepping (``gminsteps=0`` with 2 to 10
  steps) fails and so does the transient operating point after it; ``itl1=1000`` and ``.nodeset``
  lines at the forced solution of the same deck at another code still fall back to gmin
  stepping; ``rshunt`` of 1 GΩ took about a third off it, but its effect on the figures was not
  run, so it is not used. A plain ``.op`` without the ``.ic`` lines converges in about 10 s but
  leaves the line gate's latch at 0.84 V, so the decks keep their ``.ic`` lines.

Settling of the line at ss and ff
---------------------------------

At ss the detector phase moves by 8 ps over the first eight reference cycles and by 2 to 4 ps an
edge for a few edges after each code change. The cause was not isolated; the fine bench shows the
first edge after a section switches off up to 1.3 ps early at ss. At ff a single fbk edge can sit
6 ps off its neighbours. The first latency measure, a threshold on
the offset from a mean of earlier edges, failed at both corners. The transistor run now judges
its second update and takes the move as the first edge-to-edge jump of half a fine step that
holds over the next edges.

Receiver and twin pairs
-----------------------

The plan matched the input edges of each twin pair within 8 ps, but the pin's edge is fixed while
its twins' edges scale with the corner. The rule is now each pair's delay error with its real
edges and loads, within 6 ps at every corner, and rx's edge sensitivity at most 0.15 ps/ps
(``blocks`` bench, block deck ``spine``).

- A receiver that switches at mid-supply gave 0.25 to 0.37 ps/ps at ss, because the wide pfet's
  drain loads the first stage. The first stage now switches at 0.74 V (41 to 43 % of the supply)
  with a fast pull-down and a light next stage. Delays are still measured at mid-supply.
- No two-inverter receiver held 0.15 ps/ps at ss and a sharp edge into 16 fF. rx is four
  inverters with a small second stage: 0.06, 0.12 and 0.00 ps/ps at tt, ss and ff, at 154, 199
  and 116 ps of delay (it was 51, 62 and 42 ps). The old weak output stage gave a 115 to 134 ps
  edge into the load on the return side, which broke the receiver pair.
- The return pair was 15 ps off at ss with its 20 to 80 % edges matched. The 1 mm of minimum wire
  behind a size-1 repeater does not settle in a 625 ps half period at ss, so the twins' delays
  follow the duty cycle, and the old deck drove the spine from an ideal 50 % source while refr
  carried the receiver's 51 ps rise and fall difference. The deck's spine now starts from refr
  and the receiver's rise and fall delays are balanced. About 0.13 ps of error per ps of duty
  difference remains at ss.
- With p1 and p2 carrying their routes, capture missed every update at ss and 800 MHz, because
  its enable rose 185 ps before the falling clock edge. The div2 devices that set the falling
  output are 1.5 times wider, which leaves about 225 ps.
- The sharper receiver edges moved the detector's offset to 3.9, 5.1 and 2.2 ps. Retrimming the
  split's first inverter from 3 to 2 times minimum brings it to −0.3, −1.0 and −0.4 ps.

After these changes the return pair's error is −1.2, −1.4 and −0.7 ps and the receiver pair's
1.6, 1.5 and 0.3 ps at tt, ss and ff, and a 40 or 100 ps pin edge moves the skew by at most
2.0 ps (``blocks`` bench).

Fine line at the repeater
-------------------------

Stage B's output edge grew from 52 ps at code 0 to 338 ps at code 16 at ss, and the spine
repeater's delay followed it, so the loop saw 20 to 27 ps stage-B steps where the fine bench gave
11.5 ps. A fixed two-inverter buffer now drives the repeater with a 49 ps edge at tt that moves by
under 0.5 ps over the codes, and the sections are graded on the steps at the repeater's output
(8.4 to 8.6 ps at tt). On the way:

- With wire loads and a three-high pull-up gating the first rank, the first-rank window slid into
  the low phase at ss and the line ignored every code. The first-rank clock now comes from a
  three-input gate on ``in``, ``load`` and the second rank's clock, with stronger clock drivers
  and the two latch rows facing each other across their clocks.
- The second rank's enables settled only 66 ps before ``in`` rose at ss and code 16. ``load`` is
  combined with ``in`` low first, so the opening needs only a two-high stack, which leaves 112 to
  130 ps.
- With ``mid`` at the top of that stack its falling edge was pulled through the gate overlap, and
  a loaded cycle ran 5 ps slower than an unloaded one. With ``mid`` at the bottom they differ by
  0.5 ps.
- A keeper of two long devices gated by the enable put 14 fF on each enable and delayed it 130 ps
  at ss. The four-device keeper stays.
- The largest coarse step under mismatch is 11 to 19 % above nominal, so grading for 8.0 ps steps
  left a span of 1.32 coarse steps at ss. The sections are graded for 8.5 ps, which gives 1.41
  at worst over ten samples.

Code loading in the tap mux
---------------------------

The codes load only in an ``out`` cycle that samples ``load``, which capture raises two cycles
after the update, so no code moves near a select switch. The sample is taken at ``merge``, on the
same edge as ``out`` (E0) but one buffer earlier, and opens each row's select latches in the taps'
window of that cycle, while the fine line's latches load in the same cycle (``load_out``). Coarse
and fine then leave on E1. The selects are decoded from the code bus, which has settled over a
nanosecond before ``load``, so the decode never times a switch. With the line gated, the quiet
and idle counts open every latch. The power-up bench starts the mux with every select latch at
0, ``out`` high and the idle node charged.

Tap-mux aperture at ss
----------------------

The walk of the coarse code 0 to 63 and back at 800 MHz (``make tapmux``) added 80 output edges
at ss. Static-code runs of the schematic at ss and 800 MHz give the cause: the select latches
opened 1260 ps after the old tap fell (697 ps of mux path, two delay cells and the enable chain),
10 ps after that tap's next falling edge, where the neighbouring tap lands one cell (115 ps) away.
A switch is safe only from one cell after the tap inverter's edge to one cell before the next half
period, 323 to 718 ps after the tap falls at ss and 800 MHz, so a window timed at a fixed delay
from ``out`` cannot serve 500 to 800 MHz at every corner. Three redesigns were tried then and
none was merged. The mux was later rebuilt from the measured timing (Tap-mux switch timing).

1. Two halves with ping-pong switching at the second level: the selected minimum tap inverter
   then drives both halves' group nodes, its output swung only 0.04 to 1.2 V at ss, and ``out``
   stopped. Dropped.
2. Position latches per row, each row's window timed from its own group node and gated by the
   load sample while ``out`` is high, and the group window timed from ``merge``. Short walks
   (800 MHz, code 28 to 40 and back, 24 updates) added 3 edges at ss and 2 at tt. A row not in
   use opens its window at any time against the load sample, so it can miss an update, and a
   later group step then selects a tap two cells away; that is the cause the third form removes,
   inferred from its design and its result, not traced in a waveform.
3. As 2, with the position latches of every row not in use held open. Its netlist and the
   script that generated its short walks were not kept in the repository, so the figures below
   are those of that attempt and cannot be rerun. The same short walks gave no extra edge at
   tt, ss and ff at 800 MHz and at ss at 500 MHz, with tracked steps of 86.6, 117.8, 65.5 and
   118.1 ps. The narrowest pulse was 436 ps at tt, 559 ps at ff and 764 ps at ss and 500 MHz,
   but 163 ps at ss and 800 MHz: a high time at the group step 32 to 31. At ss each downward step
   also cut the high time from about 505 ps to 330 to 390 ps, and the normal high time of 505 ps
   in a 1250 ps period is itself a duty error; main's mux was sized for a high time within 25 ps
   of half a period at code 0 (its group-inverter note), and its ss walk was not measured for
   this. CPU for one short walk was 832 s at tt, 822 s at ss and 1660 s at ff, and 1096 s at ss
   and 500 MHz.

The walk's edge count compares the rising edges over the whole walk with the reference periods,
so one added and one lost edge cancel; the narrowest pulse is the figure that shows such a pair.

Tap-mux switch timing
---------------------

A ±1 coarse step switches one select level, and the switch must land while the old and the new
tap are both low at that level. We measured the interval from each tap's 20 % points, with the
largest mismatched step (1.23 times the nominal one) and 30 ps guards at both ends. At ss and
800 MHz it runs from about 90 to 360 ps after the old level's fall for a step down. The
mux's own path from a tap driver to ``out`` is 660 ps there, longer than the tap's high phase,
so no window timed from ``out`` or ``merge`` can land in it, and a window timed from the
selected tap's group node lands 500 ps after the fall once a detector, an enable and a latch
are added. The mux therefore works as follows.

- Every slice holds its own position latch, and every row its own enables, so a row's selects
  are timed by that row alone and need no row-in-use signal.
- Each row has a timing node, a copy of its first level shifted two cells up the line: the
  slice that passes tap k onto the group node passes tap driver k − 2 onto the timing node under
  the same select. A high-threshold detector on it, ANDed with the sample, opens the position
  latches two cells ahead of the selected tap, and that advance scales with the cells at every
  corner. Codes 1 and 0 take tap driver 0, so they switch one and two cells later.
- The group latch opens two inverters after the row's position enable, and has a store for
  each gate of its second-level pass gate, so the old group turns off as fast as the new one
  turns on.
- The position decode lines are buffered (1.68/3.36), since up to eight slice latches open on
  one line in a cycle and a NAND3 alone let the line sag to 0.7 V.

The timing table below is from the ``tapmux`` deck (schematic, estimated wires, step limit of a
fiftieth of a period), run at each corner with the bench's own judge. Each cell gives the margin
in ps of the worse of the two switches (old select off, new select on) to the guarded interval.
The ss −40 °C column is the crossing at 1.71 V.

.. list-table::
   :header-rows: 1

   * - Step kind
     - tt 800
     - ss 800
     - ff 800
     - ss −40 °C 800
     - tt 650
     - ss 650
     - ff 650
     - tt 500
     - ss 500
     - ff 500
   * - group down at position 7 (40 to 39)
     - 39
     - 25
     - 15
     - −17
     - 45
     - 64
     - 12
     - 30
     - 52
     - 5
   * - group up at position 7 (39 to 40)
     - 88
     - 113
     - 61
     - 112
     - 93
     - 116
     - 48
     - 77
     - 103
     - 46
   * - position up (40 to 41)
     - 62
     - 142
     - 25
     - 116
     - 62
     - 117
     - 21
     - 55
     - 111
     - 28
   * - position down (41 to 40)
     - 141
     - 23
     - 86
     - −20
     - 134
     - 202
     - 88
     - 129
     - 198
     - 82
   * - group up at position 0 (15 to 16)
     - 87
     - 125
     - 63
     - 111
     - 95
     - 114
     - 59
     - 78
     - 104
     - 53
   * - group down at position 0 (16 to 15)
     - 41
     - 25
     - 30
     - −26
     - 49
     - 73
     - 24
     - 35
     - 34
     - 19
   * - reset from 40 with the line gated (to 15)
     - 2893
     - 3105
     - 2282
     - 3205
     - 4153
     - 3122
     - 3264
     - 4173
     - 5148
     - 4751
   * - ``out`` edges added or lost
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - narrowest phase against the phase rule
     - 2
     - 4
     - 11
     - 26
     - 10
     - 4
     - 10
     - 8
     - 17
     - −41
   * - ``out`` high time less half a period
     - 42
     - 20
     - 48
     - −79
     - 43
     - 33
     - 53
     - 43
     - 40
     - 50

The position and group switches land 200 to 220 ps after the old level's fall at tt, 300 to
370 ps at ss and 130 to 175 ps at ff at 800 MHz. At the ss −40 °C crossing they land about 50 ps
later than at ss and miss the interval's end by up to 26 ps, and ``out`` is high for 546 of
1250 ps there, so the crossing stays pending. At ff and 500 MHz a step down shortens the low
phase by 115 ps, 51 ps more than a step, which was not traced, and at ff the high time is 50 and
53 ps over half a period at 500 and 650 MHz. None of these is in CI, which runs 800 MHz only.

Attempts in this redesign, each at tt and 800 MHz first:

1. One row-in-use signal, the row's first group inverter passed by its group select onto a
   shared node through minimum transmission gates. The node rose over 1 to 1.5 ns and peaked at
   1.3 V, so the enables never opened and the group never switched. Dropped.
2. Per-row enables timed from each row's own group node, with a detector, an AOI gate and the
   slice latches. At tt the position switch landed at 366 to 481 ps (interval 134 to 533), but
   at ss at 496 to 551 ps for a step up (interval end 541) and 514 ps for a step down (end 401),
   because the sample, then taken at ``out1``, arrived after the detector. Kept as the base of 3.
3. As 2, timed from the timing node two cells up the line, with the sample at ``merge`` and
   the group latch with two stores. The table above is this form. It also needed the test bench
   to wait five cycles between steps, since at ss the sample stays high until cycle 4 of an update
   and a code changed in that cycle passed at once, and three more cycles after a gated restart.
   In the loop the updates come eight cycles apart.

The loop decks start in lock from ``.ic`` lines (``start_state``). They set the old mux's code
latches, which no longer exist, so the first CI run of this mux left its select latches at the
operating point, and the check run at ss showed a 1692 ps first period of fbk inside its
high-time window. Setting the slice and group latches was not enough: the load sampler's slave
came up set, so the first row window took the code bus while it still read 0, and the first
``out`` pulse left 650 ps early. The start states now set every select latch at the start code
and empty the sampler (its ``ss1`` node high). The ripple bench's phase run moved its fine-code
changes from 1.25 to 1.5 ns after the reference edge, since at ss this mux's output rises
1.17 ns after it and the change came 72 ps after that edge (150 ps needed).

Detector aperture and its latch
-------------------------------

With the NAND SR latch driven straight from the StrongARM's sense nodes, the aperture moved by
about 4 ps with the previous decision, because the latch loads the sense nodes unequally in its
two states. An inverter now sits between each sense node and the latch, which is a NOR pair.

Controller reset under co-simulation
------------------------------------

Icarus under d_cosim sets the inputs to 0 before any process waits on them, so a deck that holds
rst_n low from time 0 gives no falling edge and the controller's outputs stay unknown. The
co-simulation wrapper adds a 1 ps power-on reset pulse and then loads the preset codes on the first
low phase of the controller clock. A bad preset makes vvp print FATAL while ngspice still exits 0,
so the loop bench checks that the first codes it reads are the preset.

Code register at reset
----------------------

An asynchronous reset of the codes would move coarse from the lock code to 0 within about 0.5 ns of
rst_n, while the line gate closes only at the next low phase of the reference. If rst_n fell in the
output cycle that had sampled ``load``, the mux's code latches would be open, take code 0 and
switch in the next low phase to tap 0, which can still be high there. That is the jump of finding
24 by another road, found by reading the timing and not simulated. The code register therefore
takes its reset value at the next clk_ctl edge, like any other code change. The mux loads it no
earlier than cycle 2 after that edge, when the gate has closed and tap 0 has drained, either from
an edge still in flight or through its idle detector. ``line_on`` rises two updates after release.
The co-simulation wrapper also sets the reset synchroniser when it loads the preset, since the
synchroniser otherwise holds the controller in reset for two more edges and overwrites the preset.

Whole transistor loop against the two runs
------------------------------------------

The whole closed loop on transistors (``make loop``, tt, 30.3 minutes of CPU) started from the
preset that the tables place 99.5 ps early of lock. Its leaf started 140 ps early after the first
cycles' settling (−89, −129, then −131 to −142 ps), climbed 15 fine codes and a carry, asserted
lock at 202 ns and recovered in 139 reference cycles against the model's 104. Skew was −3.1 ps,
dither 16.4 ps and power 6.75 mW. The run length comes from the model's lock time, so lock had
been held fewer than six updates at the end and the bench printed ``locked = 0``.

The two-run form, on the same commit and corner, gave 111.8 cycles against 104, since its line is
built from the same tables as the model. Two errors of those tables show up only on the whole
transistor loop. The open-loop runs that place them read one detector edge 6.6 cycles in, while
the line is still settling, and about 40 ps separate the preset's placed and real phase. The
loop's fine step at the leaf is also about 9.3 ps, where the fine bench, which drives the fine
line from its own buffer rather than the mux, gives 8.5 ps. Tables read from settled edges were
tried and taken back out (next section).

Whole loop at every corner
--------------------------

``make loop-corners`` ran on commit 3d50d37's circuits and tables, with the loop and open-loop
decks at a 7 ps step limit and the leaf's flops lumped (``signoff sim ... loop_full --corner
tt,ss,ff -j 3``, schematic). Each run is sized from the model's lock time with room for six held
updates, and each held lock to its end.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - cycles to recover, loop against model
     - 115.2 / 112 (2.7 %)
     - 91.4 / 80 (12.5 %)
     - 131.0 / 120 (8.4 %)
   * - skew, dither
     - −2.1, 13.6 ps
     - 2.2, 17.5 ps
     - 0.3, 11.8 ps
   * - power, DLL supply
     - 7.97 mW
     - 7.53 mW
     - 8.47 mW
   * - CPU
     - 30.0 min
     - 23.7 min
     - 34.6 min

The same runs at the 25 ps step limit (commit a38c019) also held lock but recovered in 139.2
against 104 (25.3 %), 83.4 against 80 (4.1 %) and 179.0 against 144 (19.5 %), which is the gap
that "Tables from settled edges" describes. ``loop_full_agreement`` leaves the pending list.

Tables from settled edges
-------------------------

The tables that place the preset and build the model still come from the fine bench's line tables
and two open-loop runs at fixed codes. Tables read at the edge that the loop itself samples were
built and run at every corner, and then taken back out, because with the other changes of the
same merge they put the ff loop 31 % off the model (the last paragraph of this section). This
section records that attempt. Its code is not in the repository, apart from the fine code sources
that the ``drift`` bench uses.

The attempt read the tables from open-loop runs at the edge the loop itself samples. The dividers start at 111, so clk_ctl rises after refd edges 8, 16 and so on,
and each update interval has a decision edge (refd edge 8k + 6). The fine code on the controller's
outputs moves once an interval, a quarter cycle in, well away from every load. The detector phase
is read at each decision edge, and the leaf phase and the line's own delay are read on the
reference edge that fbk carries there (edges are paired by count, since the line starts empty).
The leaf's flop clock pins are lumped as in the settling run. That halves the run time (1.2
against 2.2 minutes for 30 ns at tt) and moves the detector phase by 0.4 ps at tt and 4 ps at ff
(13.5 ps with the flops and 9.6 ps lumped at coarse 4, fine 8).

- The start run holds coarse 0 and takes fine 8, 8, 8, 0 and 16 in five intervals. It places the
  tables and gives the fine steps, so the ``blocks`` and ``loop`` benches build them alike.
- The lock run holds the code at which those tables put the sweep's crossing, at fine 8 for three
  intervals, and corrects the tables there.
- Each run prints the change of the detector phase at the decision edge between its last two
  intervals at one code (``open_start_settle_ps``, ``open_lock_settle_ps``). It is under 0.1 ps at
  tt and ss, and 0.2 ps at ff.

The per-edge phases show two things that a single edge read at a fixed time cannot separate.

- The cycles that load a code delay the line's edges by 3 to 11 ps for two edges. At coarse 0 and
  fine 8 the detector reads 87.0 ps on quiet edges and 90.7 ps on edges 13, 14, 21 and 22 at tt,
  568 and 571 ps at ss, and −262 and −251 to −254 ps at ff. With the decision at refd edge 6, edge
  14 is one of them at every corner, so the loop locks a loaded edge onto the reference and the
  others sit that much early. A decision at refd edge 7 falls on a quiet edge at tt.
- After a code change the phase still moves by up to 2 ps over the following edges (tt, fine 0:
  21.1 ps at the decision edge, 19.0 to 19.7 ps three edges later). At ff it wanders by about
  3 ps from edge to edge and drifts by 2 to 3 ps over an update.

The fine table takes codes 0, 8 and 16 from the start run, as the loop sees them at its decision
edge just after each change, and the fine bench's grading between them. The old tables' fine span
came from the fine bench alone.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - fine span, fine bench at the repeater (ps)
     - 136.0
     - 179.0
     - 110.7
   * - fine span at the detector, start run (ps)
     - 136.9
     - 190.8
     - 121.2
   * - largest fine step of the table (ps)
     - 8.8
     - 12.8
     - 9.1
   * - start run's placement at the lock code against the lock run (ps)
     - −16.1
     - −10.5
     - −8.3

The last row is the error that the coarse steps, taken at the taps, gather between coarse 0 and
the lock code, which the lock run removes. On today's circuits the old single-edge read gave
nearly the same phase at tt (32.3 against 33.1 ps at coarse 14), because its edge happened to be
a loaded one too.

Figures before and after, schematic, ``signoff sim ... blocks`` and ``loop`` at each corner. The
old ``blocks`` figures are from the same command on the parent commit, and the old ``loop`` figures
from the clean-clone CI run on commit 649232f, whose circuits and loop code are the same.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt old / new
     - ss old / new
     - ff old / new
   * - cold lock, worst phase, 500 and 800 MHz (model, cycles)
     - 344 / 352
     - 288 / 288
     - 416 / 384
   * - relock after 100 ps (model, cycles)
     - 112 / 112
     - 136 / 136
     - 168 / 168
   * - recovery, settling run against model (cycles)
     - 119.8, 120 / 111.8, 120
     - 96.0, 88 / 80.0, 80
     - 143.6, 136 / not run to the end
   * - model agreement (%)
     - 0.2 / 7.3
     - 8.3 / 0.1
     - 5.3 / not run to the end
   * - skew (ps)
     - −0.5 / −0.7
     - −9.3 / −18.0
     - −1.7 / not run to the end
   * - dither (ps pp)
     - 17.4 / 17.6
     - 11.8 / 12.4
     - 13.9 / not run to the end
   * - locked
     - 1 / 1
     - 1 / 1
     - 1 / failed
   * - CPU, ``blocks`` (minutes)
     - 1.9 / 3.4
     - 1.9 / 3.3
     - 1.9 / 7.0
   * - CPU, ``loop`` (minutes)
     - 8.0 / 7.9
     - 5.8 / 7.4
     - 10.7 / 13.3

These runs shared the machine with other simulations (load 8 to 12 on 8 cores). A second run of
``blocks`` at tt and ff together took 10.4 minutes of CPU, so ``blocks`` at ff stays about 4 minutes
above its old figure, most of it in the start run.

The ss skew moved because the settling run's detector now dithers about −5.9 ps (it was +1.6), within
half of the 12.8 ps step. At ff the ``loop`` bench stopped in its transistor run with "feedback
never moved". Its check code (coarse 4, fine 8) is placed 9.5 ps early, but the transistor run
saw the detector at −4 to −11 ps there, so the first update went late and the checked second one
came back by one step, about 9 ps, while fbk drifted by 2 to 3 ps from edge to edge. The latency
measure, which needs a jump of half a step that holds over three edges, did not find it. The same
gap between the open-loop tables and the transistor run shows at tt, where the old and the new
tables both place the check code 7 ps early and the run sees −7 ps, but not at ss (−16.4 placed
against −14.5 seen). The open-loop deck and the loop deck differ only in the controller's
co-simulation, and the cause is not isolated yet.

The whole transistor loop at tt (``make loop``, 32.4 minutes of CPU) was run again with these
tables. It recovered in 163.2 cycles against the model's 120 (26.5 %), asserted lock at 252 ns and
printed ``locked = 0``, with a skew of 3.2 ps, a dither of 13.3 ps and 6.92 mW. Its detector read
−134 to −142 ps over the first edges at the preset (coarse 12, fine 12), where the tables place
−101 ps. An open-loop run at that code with the leaf's flops in place reads −103.7 ps at the
decision edge. So the settled tables agree with the open-loop deck within 3 ps, and the 30 to 40 ps
that the whole loop still shows lie between the open-loop deck and the loop deck. That gap, and
not the settling, is what finding 26 measures on today's circuits.

Merged with the forward duty repair, the decision at refd edge 7 and the fine span margin, these
tables gave at ff a settling run that needed 19 updates from the preset where the model needed
13 (151.6 against 104 cycles, 31.4 %), with lock asserted too late to be held for six updates
(``locked = 0``), a table error of −19.3 ps at the lock code and a carry that moved the leaf
−26.8 ps (``signoff run`` on the merged tree, schematic). tt and ss gave 0.2 and 0.1 %. The
same loop with the old tables gave 0.3 % at ff on the duty repair alone. The old tables are
back, and loop_full_agreement stays on the pending list with the 30 to 40 ps gap above as its
cause. A second cause was found beside it: the loop decks' 25 ps time-step limit, which the
``ripple`` bench showed to add about 30 ps to the forward delay at tt against 4 to 15 ps limits.

Drift
-----

The ``drift`` bench holds a lock point to the specification's supply and temperature ranges at the
corner's process. It runs the forward path at the four ends of the ranges (1.71 and 1.89 V, −40 and
125 °C) and lets the model lock and follow slow ramps between them.

- Each end is one 14 ns transistor run (``benches/drift.sp``): the receiver, the line gate, the
  coarse line, the tap mux at coarse 0, the fine line, the spine segment, the leaf with its flop
  pins lumped at the corner's own pin capacitance, and the heads of the return and dummy paths.
  ``load`` is held high, so the codes load in every cycle, and the fine code is 0, 8 and 16 for
  three cycles each. Edge 4 gives the delay from ref_in to the leaf at code 0 and every tap's delay
  from the line input, and edges 7 and 10 give fine codes 8 and 16. The fine steps are taken as
  even within each half.
- Between the ends the tables are bilinear in supply and temperature. From each end to each other
  end, with supply first and with temperature first (16 ramps), the model (``cahdel.model``'s Loop
  and Controller) locks cold at the first end, ramps so that no delay at any code moves by more
  than 1 ps an update, and holds 64 updates at the last end.
- It does so at 500 and 800 MHz and at both edges of every band of the README's MIN_COARSE table,
  each with its written code: 224 runs a corner. ``drift_range_errors`` counts the runs that raise
  ``range_error`` and ``drift_skew_ps`` is the largest leaf error while ``lock`` is asserted.

.. list-table::
   :header-rows: 1

   * - Figure (line runs, then model)
     - tt
     - ss
     - ff
   * - ref_in to leaf at code 0, 1.71 V, −40 / 125 °C (ps)
     - 1399 / 1403
     - 1752 / 1727
     - 1130 / 1166
   * - ref_in to leaf at code 0, 1.89 V, −40 / 125 °C (ps)
     - 1160 / 1226
     - 1433 / 1492
     - 948 / 1024
   * - runs that raise ``range_error`` (row ``drift_range``, 0)
     - 0
     - 3
     - 0
   * - largest leaf skew while locked (row ``drift_skew``, 30 ps)
     - 15.4
     - 12.0
     - 22.4
   * - runs that lost ``lock`` while ramping
     - 0
     - 0
     - 0
   * - CPU, whole bench (minutes)
     - 2.6
     - 3.0
     - 2.9

The tt ends agree with the plant files, which come from the ``line`` bench's single edge and the
``blocks`` bench's spine deck (1403 against 1408 ps at 1.71 V and 125 °C, 1160 against 1151 ps at
1.89 V and −40 °C), and the ff ends within 18 ps (1166 against 1148 ps, 948 against 933 ps). At ss
they do not: 1727 against 1787 ps at 1.71 V and 125 °C, and 1433 against 1450 ps at 1.89 V and
−40 °C. The drift deck reads a running line and the ``line`` bench an edge after a 2 ns quiet
gap, which is one difference between them. The cause is not isolated.

Note that at ss and 1.71 V the cold end is the slower one (1752 against 1727 ps), so the slowest
point of the ranges is not the plant files' slow end there.

The three ss misses are all at 625.01 MHz, the lower edge of the 625 to 675 MHz band, written with
MIN_COARSE 2. At 1.89 V and −40 °C code 1 gives 1599.92 ps at fine 8 against a 1599.97 ps period,
so the one-period transition sits at code 2 by 0.05 ps. The sweep accepts it and the loop is
locked at coarse 1, fine 8, and every ramp from there to 1.71 V needs more than code 0 gives and
borrows below it. With the plant files' 1450 ps the transition sits at code 1, which is why the
band's code is 2, so the band table has no margin at this edge. It is to be made again from the
merged circuits, and a MIN_COARSE of 3 there would pass this transition over.

On the merged circuits the bench gave 6, 6 and 0 runs with ``range_error`` and a largest skew of
19.9, 16.1 and 31.0 ps at tt, ss and ff (``signoff sim signoff/cahdel.toml drift`` at each
corner on commit ec990d7, model on schematic line runs). We made three changes.

- Band table. Every miss was at a band edge, all six at tt at 750 MHz and all six at ss at
  600 MHz, each locked at coarse 2 with MIN_COARSE 0 and ramped from 1.89 V to 1.71 V. The table
  came from the plant files, which hold only the ends at 1.71 V and 125 °C and at 1.89 V and
  −40 °C and read the ``line`` bench's single edge after a quiet gap. At tt and ss the slowest
  code-0 delay of the running line is at 1.71 V and −40 °C (1377 and 1755 ps), an end the plant
  files do not hold. The table is now made from the drift bench's own end runs.
  ``python3 -m cahdel.drift --write-ends`` reads the four end waves of a drift run at each
  process as the bench reads them and writes ``tests/cases/drift_tt.txt`` (and ss, ff).
  ``cahdel.blocks.min_coarse_bands`` takes the slowest code-0 delay of the four ends and, code by
  code, the fastest delay at fine 8, which bilinear tables reach at an end. The bench prints
  ``drift_ends_change_ps``, the largest difference between its tables and its process's file, so
  a stale file shows (0.001 ps in the runs below). The new table raises 550 to 600 MHz from 0 to
  4 and 725 to 750 MHz from 0 to 4, and lowers 650 to 675 MHz from 3 to 2 and 750 to 775 MHz
  from 4 to 3. No band needs more than 4, as before, which leaves the ``line`` bench's range
  margin (2043 ps at ff) far above four coarse steps, so that bench was not rerun.
- CARRY_CODES. The worst ff run (750.01 MHz, 1.71 V and −40 °C to 1.71 V and 125 °C to 1.89 V
  and 125 °C, locked at coarse 20, fine 6) dithered between fine 15 and 16 until the carry from
  (20, 16) to (21, 6) moved the leaf from −0.7 to −31.0 ps. The loop came back within four
  updates. The carry moved 10 fine steps, about 101 ps near 1.78 V and 125 °C, against a coarse
  step of about 71 ps. The ramp (1 ps an update) and the lock flag play no part. The tt worst
  run ends the same way at a carry (−19.9 ps) and the ss worst at a borrow (+16.1 ps). With
  CARRY_CODES 9 the ss worst is a fine step of dither (14.0 ps). The model's even steps within
  each half are within 1.2 ps of the fine bench's graded steps over the 9 and 10 codes a carry spans
  (plant files, every process and point). The coarse step over the mean fine step at the drift
  ends is 8.3 to 9.3 at tt, 9.3 to 10.0 at ss and 7.4 to 8.4 at ff. The reset value of 10 was one
  coarse step at tt while the fine steps were 8.4 ps, and since the fine span was widened
  ("Fine span and power-up margins") the tt ratio is 9.0. ``CARRY_CODES_RESET`` in dll_ctrl and
  ``model.CARRY_CODES`` are now 9. Model trials on the saved end runs with the new band table
  gave a largest skew of 15.4, 11.7 and 20.6 ps at tt for CARRY_CODES 8, 9 and 10, 22.5, 14.1 and
  16.1 ps at ss, and 13.9, 22.6 and 31.2 ps at ff, so 9 is the best single value.
- End runs. The runs now stop 2.5 ns after the last read edge in place of 3.75 ns, which leaves
  0.5 ns after the slowest leaf edge (1.96 ns at ss, 1.71 V, −40 °C, fine 16) and 2.2 ns after
  the last tap edge read at ss. The read edges are unchanged and the tables moved by under
  0.001 ps. Two holds a code in place of three, with each change half a cycle after the read
  edge and the taps read on edge 3, saved 22 to 26 % of the line CPU at tt and ss, but moved the
  code-0 delay by up to 2.1 ps and the fine span by up to 2.2 ps at the 1.89 V ends, because the
  line is still settling over the first edges. It was not kept. Single edges differ from their
  neighbours by 1 to 3 ps in these waves (the taps by up to 7 ps at ff, 1.89 V, −40 °C), so
  1 ps is near the measure's own resolution.

Figures of ``signoff sim signoff/cahdel.toml drift --corner tt,ss -j 2`` and ``--corner ff``,
before on commit ec990d7 and after with the three changes, model on schematic line runs.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt before / after
     - ss before / after
     - ff before / after
   * - runs that raise ``range_error`` (row ``drift_range``, 0)
     - 6 / 0
     - 6 / 0
     - 0 / 0
   * - largest leaf skew while locked (row ``drift_skew``, 30 ps)
     - 19.9 / 11.7
     - 16.1 / 14.1
     - 31.0 / 22.6
   * - the same at 500 and at 800 MHz (ps)
     - 19.0, 18.8 / 11.7, 11.6
     - 13.9, 16.1 / 13.9, 14.0
     - 29.8, 29.9 / 21.2, 20.9
   * - line runs, CPU (minutes)
     - 2.96 / 2.79
     - 3.00 / 2.55
     - 3.03 / 3.01
   * - whole bench, CPU (minutes)
     - 3.55 / 3.21
     - 3.65 / 3.18
     - 3.43 / 3.34

The machine was shared with other simulations (load 2 to 9), so the CPU figures move by more
than the 8 % of simulated time that the shorter tail saves.

The fault ``fine_stage_load_width.patch`` on a patched copy, with the changes above, gives a
largest skew of 25.9, 25.3 and 34.8 ps at tt, ss and ff, so ``drift_skew`` fails at ff only,
4.8 ps past its limit, and ``drift_range`` fails at tt with 4 runs, because the fault lengthens
the forward path (1401 against 1377 ps at 1.71 V, −40 °C) past the band table. With CARRY_CODES
10 it had moved tt to 38.9 ps, since a wider fine step adds to every carry's jump.

The ``logic`` bench gives 0 failed cases and 0 unknown reset bits with CARRY_CODES 9, a worst
cold lock of 408 cycles (ff, 500 MHz), a relock of 176 cycles (ff, 800 MHz) and a drift skew of
16.3 ps (ff, 500 MHz), against 416, 184 and 25.7 before. Its plant files and its own MIN_COARSE
are unchanged. The ``blocks`` bench gives a cold lock of 344, 288 and 376 cycles and a relock of
112, 136 and 160 cycles at tt, ss and ff (352, 296 and 384, and 112, 144 and 168 in the CI run
on commit 9788908), with MIN_COARSE 0 and 3 at 500 and 800 MHz as before.

The ``loop`` bench was rerun with CARRY_CODES 9 (``signoff sim signoff/cahdel.toml loop`` at each
corner, schematic). Its settling run carried once at tt, with a leaf jump of −0.3 ps (−9.8 ps
with 10), and once at ff, with −7.9 ps (−15.7 ps), and not at ss. The recovery is 103.8 cycles
against the model's 104 at tt (0.2 %), 79.9 against 80 at ss and 135.6 against 136 at ff
(0.3 %). Skew is −6.9, −2.7 and 1.3 ps and dither 9.6, 12.7 and 15.9 ps pp, and lock, twin
error, leaf high time and power are as in the CI run. The ``ripple``, ``gate``, ``latency`` and
``duty`` benches were not rerun. The ripple bench takes its lock code from the model with
MIN_COARSE at 500 MHz, which is still 0, and the others set no carry.

Band table on the rebuilt tap mux
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The CI run on commit d09d7e0 failed ``drift_range`` with 14 runs at tt and 4 at ss (0 at ff). The
rebuilt tap mux (Tap-mux switch timing) lengthens the forward path: ``drift_ends_change_ps`` was
77.1, 100.8 and 72.2 ps at tt, ss and ff, and the slowest code-0 delay, at 1.71 V and −40 °C, is
now 1453.9, 1855.1 and 1176.5 ps against 1377, 1755 and 1130. The band table was still that of the
old mux. The end files were made again from ``signoff sim signoff/cahdel.toml drift --corner
tt,ss,ff`` on commit d09d7e0 (``python3 -m cahdel.drift --write-ends``), and
``cahdel.blocks.min_coarse_bands`` gives the README's new table: 500 to 525 MHz 0, 525 to 550 MHz
5, 550 to 600 MHz 4, 600 to 625 MHz 3, 625 to 675 MHz 2, 675 to 725 MHz 4, 725 to 775 MHz 3 and
775 to 800 MHz 2. 800 MHz now writes 2 where it wrote 3. With it, ``signoff sim`` of ``drift`` and
``blocks`` at tt, ss and ff (schematic line runs, model) gave 0 runs with ``range_error`` and a
largest skew of 11.6, 14.3 and 21.4 ps, a cold lock of 320, 288 and 376 cycles and a relock of
112, 136 and 160 cycles. The plant files of the ``logic`` bench (``tests/cases/plant_*.txt``) were
made on the old mux and were not made again, so its plant is about 70 to 100 ps short in forward
delay; the logic rows judge the controller, which takes the forward delay only through the lock
code.

Supply ripple
-------------

The ``ripple`` bench holds the forward path at the 500 MHz lock code and puts 18 mV peak to peak
of 10 MHz sine on the DLL supply. The supply is an ideal source, so the ripple reaches the leaf's
timing only through the forward path, and the deck (``benches/ripple.sp``) holds only that path:
the receiver, the line gate held open, the coarse line, the tap mux at fixed codes with load held
high, the fine line, the spine repeater and wire, and the leaf with its flop clock pins lumped as
in the loop's settling run. The heads of the dummy and return paths (repeater, wire and first
receiver) load refr and the leaf's far tap, and the dummy's receivers give refd_div for the mux's
idle counter. All of these sit on the rippled supply, and so do the code bits, which come from
sources on that supply through 1 kOhm in place of the controller's kit buffers. The reference
source and the leaf's flops do not.

The bench finds the lock code at each corner from one run of the same deck without ripple, at
coarse 0. The fine code is 8 on the first three reference edges and then 0 and 16, so this run
gives the leaf's delay from ref_in at coarse 0 and fine 8, the fine table (even within each half,
as in the ``drift`` bench) and every tap's step from the line input. Each code change must fall
inside line_out's high phase, at least 150 ps from its edges. The model's controller then locks
from reset on these tables with the README's MIN_COARSE. It works on the leaf's phase against
ref_in, where the detector aligns fbk with refd. The two differ by the twin errors of the return
path and the receivers, which the twin rows hold within 6 ps, less than one fine step.

Each rising leaf edge is paired with the ref_in edge that launched it. The delay follows the
supply with a lag of under one edge, so its largest value falls on the edges launched just before
the supply's trough and its smallest just before the crest, half a ripple period later. In place of
one run over half a period, two runs of 17 ns each put a trough and a crest at 12 ns. The figure is
the largest delay over the four edges launched from 8.25 to 14.25 ns in the trough run less the
smallest over the same edges of the crest run, and each extreme must fall on an inner edge. At ss
the delay still rises by about 1 ps between the edges launched at 4 and 8 ns, which moved the crest
run's smallest delay onto the first edge of a window starting at 4 ns, so the window starts at
8 ns. The run without ripple (``make ripple``, outside CI) is one run of the same length.

Figures of ``signoff sim signoff/cahdel.toml ripple`` (schematic), tt alone and ss and ff together
with ``-j 2``, on the branch's circuits. The CPU is the bench's own with every simulation it
started, with other simulations sharing the machine, and it moves by up to a third with their
load. With the window from 4 ns (two 13 ns runs) the bench took 2.3 minutes at tt and 2.9 at ff,
each run alone. The ss and ff runs were made before the unused source-stepping fallback was
removed, on the same decks. The specification's limit is 45 ps.

.. list-table::
   :header-rows: 1

   * - Corner
     - Lock code (coarse, fine)
     - Periods at lock
     - Jitter pp (ps)
     - Last CI run, full core (ps)
     - CPU (minutes)
   * - tt
     - 9, 3
     - 1
     - 33.1
     - 36.9
     - 3.0
   * - ss
     - 2, 8
     - 1
     - 37.2
     - 42.2
     - 2.9
   * - ff
     - 17, 1
     - 1
     - 29.6
     - 32.1
     - 3.8

We note the following about these runs:

- The CI figures come from the whole core, where the capture block raised load once every eight
  reference cycles. Each load moved the next two leaf edges by 2 to 5 ps, and in each of the three
  CI runs the largest delay was such an edge (launched at 8.25 ns). Without those steps the CI
  records give about 34, 37 and 30 ps, within 1 ps of the figures above. With load held high the
  mux and fine line take their codes in every cycle, and the forward path shows no such pattern.
- The lock codes are those of the CI run at ss, and one fine code lower at tt and ff, where the
  leaf's phase replaces the detector's.
- The step limit matters. At the loop decks' 25 ps limit the tt figure was 40.2 ps, where 20, 15,
  10 and 4 ps limits gave 39.2, 36.3, 36.4 and 36.3 ps (the 4 ps run with the default
  tolerances). The 25 ps limit also lengthened the forward delay by about 30 ps. The bench uses
  15 ps. These were copies of the earlier tt ripple deck at coarse 8 and fine 3, not kept in the
  repository.
- Each ngspice run of this deck spends about 12 s of CPU expanding the kit's devices before it
  starts, and the runs then take 2 to 3 s of CPU for each simulated nanosecond at tt.
- ngspice's ``bypass`` option cut the transient's CPU by about a fifth, but at ff the operating
  point then reported convergence on a state with the code bits and the receiver outputs near
  mid-rail, and the phase run found an added leaf edge. The deck does not use it. Without it the
  usual operating point sequence converges at tt, ss and ff, so the bench no longer falls back to
  source stepping.
- At ss the code changes fell 162 ps from a line_out edge, against the 150 ps that the phase run
  requires. Moving them 0.1 ns later would centre them between the ss and ff margins. This was not
  run.

Random jitter
-------------

The ``noise`` bench estimates the random jitter that the forward path adds to the leaf's rising
edge. ngspice has no periodic noise analysis and its devices are silent in transient, so the
figure joins two kinds of run. ``.noise`` gives each node's noise current at the bias the node
has as the edge crosses it, and small charge kicks in one transient give how far a charge at that
node moves the leaf edge. The reference is noiseless and the supply ideal, so the figure holds the
forward path's own devices and nothing else.

The deck (``benches/noise.sp``) is the ripple bench's forward path on a clean supply at 800 MHz:
the receiver, the line gate held open, the coarse line, the tap mux with load held high, the fine
line at fine 8, the spine repeater and wire, and the leaf with its flops lumped, with the heads of
the dummy and return paths as loads. The bench makes four kinds of run:

- A run at coarse 0 reads the leaf's delay and every tap's step on one edge. The bench takes the
  coarse code nearest lock at fine 8, next to where the controller's sweep from MIN_COARSE stops
  at the first whole number of periods.
- A quiet run at that code follows the edge from reference edge 2 through every node of the path
  (53 at tt), each in its own direction, and keeps every node's voltage at each crossing.
- Two ``.noise`` decks hold every path node at those voltages through 1 GH, and put each on 1 mF
  to ground except the node being measured, so that node sees only the noise of the devices and
  resistors at it. They give its noise current from 10 kHz to 100 GHz and, from its impedance at
  1 and 10 GHz, its capacitance. The mux is left out of the deck for the nodes outside it.
- A kick run puts a Gaussian charge pulse of 0.25 % of C·vdd on each of 26 nodes at its
  crossing, one of 0.5 % on every other node and on the two sampled coarse nodes, and seven
  pulses across the crossing of one coarse cell's mid node and of another cell's tap, with
  unkicked reference edges between them. The shift of each kicked segment against the reference
  edges gives the sensitivity, and the scan gives the window over which it acts.

A node's rms is its sensitivity times the rms of the charge that its noise current carries in
the window W. The current is taken as steady at its density at the crossing and is integrated
from 10 kHz to 1/(2 W). Nodes are taken as uncorrelated, so their variances add, and the two
sampled coarse nodes stand for every cell from 1 to the code.

Figures of ``signoff sim signoff/cahdel.toml noise --corner C`` (schematic), one corner at a
time on commit 32a1b9c, with other simulations on about seven of the machine's eight cores. The
CPU is the bench's own with every simulation it started. The specification's stretch row is
2 ps rms.

.. list-table::
   :header-rows: 1

   * - Corner
     - Coarse code (forward delay)
     - Random jitter, rms
     - above 1 MHz
     - coarse line, tap mux
     - largest node (share of the variance)
     - CPU (minutes)
   * - tt
     - 14 (2459 ps)
     - 0.695 ps
     - 0.686 ps
     - 0.541, 0.351 ps
     - a coarse cell's mid node (28.8 % for all 14)
     - 9.0
   * - ss
     - 6 (2466 ps)
     - 0.931 ps
     - 0.919 ps
     - 0.582, 0.612 ps
     - a coarse cell's mid node (19.9 % for all 6)
     - 8.9
   * - ff
     - 4 (1217 ps)
     - 0.454 ps
     - 0.451 ps
     - 0.257, 0.304 ps
     - a coarse tap (19.2 % for all 4)
     - 13.7

The coarse line and the tap mux set the figure at every corner, and together hold 77 to 86 % of
the variance. At tt the line's mid nodes and taps carry about equal shares, with 6 to 7 ps/fC
over windows of 64 to 74 ps, about 0.1 ps a node. The mux's share is spread over its eight
nodes, the largest being merge (4.8 % at tt). The mux takes the larger share where the lock code
is low (ss and ff), since fewer cells are on the path. The receiver, the line gate and the fine
line hold 3 to 8 % each, and the spine repeater and leaf, whose large nodes move little for a
given charge, under 1 %. Within the band the devices' thermal noise dominates: the part above
1 MHz is within 2 % of the whole at every corner. A plot of the tt run by block is in
``doc/plots/jitter_by_source.png`` (``python3 -m cahdel.plots RUN_FOLDER doc/plots``).

We note the following about the estimate:

- It is an estimate, not a simulation of noise in time. The bias of each node is that of its own
  crossing on one edge, and the noise in the rest of the window is taken at that bias.
- Only the two sampled coarse nodes are scanned. Every other node's window is the time between
  its neighbours' crossings, which the scans put at 1.1 to 1.3 times their own windows at tt, so
  those nodes' rms is high by up to about 15 %.
- The kicks must be linear and clean. Where both sizes are kicked, on every node with 1 % of the
  variance or more, the two sensitivities must agree within 25 % (0.7, 8.7 and 17.8 % at tt, ss
  and ff, the last on the mux's groupbuf0). The reference edges must lie within a tenth of the
  median kick shift of the line through their neighbours, and every kick must land within 10 ps
  of its crossing. In a first run at ss and coarse 16, the mux's segment delays on reference
  edge 3 stood 70 to 80 fs off those on edges 8 to 15, so the reference edges start at edge 6.
- The same bench on commit 5ea4959, which kicked both sizes on every node, gave 0.697, 0.931 and
  0.442 ps at tt, ss and ff, with 8.7, 7.9 and 17.3 minutes of CPU. At ff the mux's groupbuf0
  moved from 2.14 to 2.80 ps/fC between the two kick schedules, so kicks on neighbouring mux
  nodes of one edge can reach each other. That moves the figure by about 3 %.
- The figure is for 800 MHz alone. At tt the lock also falls at two periods from about 660 MHz
  up, where two periods are up to 0.5 ns longer than at 800 MHz, all of it coarse line. Scaling
  the coarse line's variance by its cells (20 in place of 14) gives about 0.78 ps there. That case
  was not run.
- The detector, the return path, the dummy, the controller, the reference and the supply add no
  noise here. The loop's own dither is the dither row's.

Line gate
---------

The gate's first flop was a pair of pass-gate latches with clocked feedback on minimum devices,
its master closing four gate delays after the line input fell. On the gate alone (receiver, gate
and first coarse cell) at ss and 800 MHz, a step of line_on swept in 1 ps steps gave one 342 ps
phase at the gate's output. Bisecting line_on's time showed why: the master began to regenerate
only once its clocks had closed it, about 200 ps into the low phase, and a change within about
2 ps of its balance point still moved qb after the next rising edge. The master is now a cell
that regenerates all the time and is written through nmos passes while the input is high, so a
sample near the balance point starts to resolve before the input falls. For a change 0.001 ps
from the balance point, qb now settles 29 ps before the next rising edge at ss (186 ps at tt,
297 ps at ff), and the window that can still cut a phase is about 0.0003 ps wide at ss. These
bisection decks are not in the repository.

With line_on itself on the write passes, the first gate bench run at tt never reopened the line.
The cell dragged line_on, behind its kit buffer and route, down through the pass on its high side,
the split inverter followed, and the low side was never pulled. Each side is now written from its
own local driver, and en sees two inverter inputs.

The gate bench then showed two behaviours of the tap mux:

- The mux samples ``load`` on its own output, so it could not take a code while the gate held the
  line. After a reset the leaf came back at the mux's held coarse 40, and the mux jumped to 0 at
  the next load on the running line (a 357 ps high phase at ff, 27.4 % at the leaf).
- The mux's first output pulse after the line has been quiet is 424 to 430 ps long at ss, against
  about 545 ps in steady running, although its taps carry 611 to 618 ps. This happens at the
  start of the run and again when the gate reopens, and gives 32 % at the leaf.

The first is repaired in the mux's idle logic, and the select aperture is untouched. We first ran
the idle counter from ``refd_div``, a copy of the reference that keeps running while the gate
holds the line, in place of tap 0. That alone changed nothing (``gate`` bench, the leaf still came
back at coarse 40), because the select window is open whenever ``out`` is low, and the open window
clears the idle count. A second counter on the same clock now counts two reference edges while
``out`` stays low and then opens the code latches. The window already passes them to the selects,
so the mux takes the new code while every tap is low. After both changes the leaf comes back at
coarse 0 at every corner, and the narrowest phase is 42.3 % at tt and 45.2 % at ff. The
``powerup`` bench gives 3.82, 2.43 and 2.61 cycles at ss, ff and tt, as before
(``signoff sim ... gate`` and ``powerup --corner tt,ss,ff``, schematic).

The second was not repaired at first. At ss the narrowest phase was 31.9 %, the first pulse after the
gate reopens. A copy of the line deck at ss with code 0, eight 800 MHz pulses, a 12.5 ns quiet gap
and eight more shows the cause. The tap inverter's weak pull-up leaves group node 0 at 1.17 V
before each rising tap edge in steady running, but at the 1.71 V rail after the quiet gap, so the
first fall starts 0.54 V higher. The mux output's first pulse is 445 ps against 555 ps after it,
from taps that carry 635 ps.

A long-channel keeper (0.42/1 um pfet from each groupb to its group node) was tried in that deck
and not kept. The node still reached only 1.16 V, and the keeper's fight shortened the mux output's
pulses to 375 ps first and 525 ps steady. The scratch decks are not in the repository. The first
pulse was repaired with the forward path's duty, in the next note.

Forward duty and twins
----------------------

The return and dummy twins were matched at equal duty cycles, and the loop gave them unequal
ones. In the ss loop at 800 MHz the high time was 624.8 ps at ref_in, 647.8 ps at refd, 543.5 ps
at the leaf and 536.1 ps at fbk, and the twin error was −10.9 ps (design review findings 25 and
30). An open-loop copy of the loop deck at coarse 0 with every node of the path saved (schematic,
not in the repository) showed two causes that add:

- The tap mux cut the high phase from 620 ps at the tap to 555 ps at its output at ss (628 to
  570 ps at tt). The minimum tap inverter charged its group node through the pass gate to only
  1.25 V in a half period at ss, and the group inverter's low threshold, set against that slow
  rise, shortened the pulse. Each fall started from the level that the pulse before had reached,
  so the first pulse after a quiet line started from the rail and came out short.
- A size-1 repeater does not settle 1 mm of minimum wire within a half period at ss, so each
  return and dummy segment moved 0.18 ps per ps of its input's duty cycle.

The repair keeps the tap inverter, which is still a copy of the coarse cell's mid dummy, and the
select logic as they were:

- Each tap inverter drives only a tap driver (0.64/1.26 um), and the driver charges the group
  node through the pass gate.
- Two inverters restore each group node, so the tap drivers, the group nodes and the merge node
  rest low on a quiet line and settle low in steady running. Every pulse, the first included,
  starts from the same levels. The second-level pass gates are 0.84 um wide.
- The group node still rises to only 1.58 V at ss. The first group inverter's strong nfet
  (1.26 um low-Vt against a 0.84 um pfet) puts its threshold low, which lengthens the high phase
  most at ss, where the node is slowest. The output inverter's nfet (2.2 um against 3.26 um) then
  sets the high time for every corner at once.
- The slice grows to 5.5 um, so the group nodes, the position code and the select enables are
  estimated at 44, 44 and 54 um of wire.
- The return and dummy repeaters are size 2 with a taper of 8. The input stage stays at size 1,
  so refr and the far-leaf tap keep their loads. Size 2 with a size-2 input stage loaded refr and
  moved the receiver twin by about 5 ps at ss, and size 3 on the size-1 input stage gave
  0.047 ps/ps, because the input stage then drives the output stage too slowly. These trials
  were scratch runs.

The mux path from tap 0 to ``out`` is now 674 ps at ss (697 ps in the aperture note), and the forward
delay at code 0 fell from 1459 to 1296 ps there, so lock codes move and the plant tables and the
README's MIN_COARSE table are due for the regeneration after the circuits merge.

Results at 800 MHz, schematic, as before and after where both exist. "Before" is the CI run that
the README's results come from.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Run
   * - leaf high time in the transistor check run, before and after
     - 51.6 %
     - 43.5 %, 49.6 %
     - 51.9 %
     - ``loop`` (before, the review's waveform)
   * - twin error in the transistor check run
     - 0.2, −2.2 ps
     - −10.9, −4.4 ps
     - −1.9, −0.6 ps
     - ``loop``
   * - static skew
     - −0.5, −0.6 ps
     - −9.3, −6.7 ps
     - −1.7, 3.5 ps
     - ``loop``
   * - dither
     - 17.4, 9.0 ps
     - 11.8, 11.7 ps
     - 13.9, 15.1 ps
     - ``loop``
   * - power, DLL supply
     - 6.83, 7.64 mW
     - 6.15, 6.94 mW
     - 7.31, 8.30 mW
     - ``loop``
   * - model against loop, recovery
     - 0.2, 6.5 %
     - 8.3, 0.1 %
     - 5.3, 0.3 %
     - ``loop``
   * - narrowest leaf phase through a reset
     - 42.3, 47.4 %
     - 31.9, 48.4 %
     - 45.2, 46.3 %
     - ``gate``
   * - mux output, first pulse after a quiet line and steady
     - 643, 649 ps
     - 620, 625 ps
     - 654, 656 ps
     - ``blocks``, deck forward
   * - leaf high time, open loop at coarse 0
     - 51.4 %
     - 49.4 %
     - 51.7 %
     - ``blocks``, deck forward
   * - return and receiver pair errors at their own duty cycles
     - −1.5, 2.9 ps
     - −2.5, 1.5 ps
     - −1.1, 1.3 ps
     - ``blocks``, deck forward
   * - return and receiver pair errors at equal duty cycles
     - −1.2, 2.0 / −1.4, 1.8 ps
     - −1.1, 1.4 / −2.3, 1.7 ps
     - −0.7, 0.5 / −0.8, 0.8 ps
     - ``blocks``, deck spine
   * - return segment delay per ps of duty cycle
     - 0.0004
     - 0.010
     - 0.00002
     - ``blocks``, deck spine
   * - ref_in to fine line output at code 0
     - 1024, 934 ps
     - 1459, 1296 ps
     - 740, 692 ps
     - ``line``
   * - range margin
     - 3339, 3311 ps
     - 5396, 5359 ps
     - 2064, 2032 ps
     - ``line``
   * - power-up, reference cycles
     - 2.6, 2.5
     - 3.8, 2.8
     - 2.4, 2.4
     - ``powerup``

The twin error left at ss does not come from the duty cycle, since the return segment moves only
0.01 ps per ps there. At equal duty cycles the spine deck gives −2.3 ps for the return pair, and the
far-leaf tap's edge is 45 ps against 40 ps at refr.

At 500 MHz and ss the same open-loop copy gives the leaf a high time of 50.8 %, and the mux's
first pulse after a quiet line 1018 ps against 1021 ps for the next ones.

Decision edge and latency
-------------------------

The capture block now takes the decision of refd edge 7. Its enable is a NOR of p1, p2 and p3,
high in the eighth cycle of each update, so ``ref_late`` changes on the falling edge at 7.5 T,
0.5 T before clk_ctl rises. The enable rises one divider delay after edge 7, on p1's fall alone,
where the old decode waited for p1 to rise and p2 to fall. The ripple count never passes through
000 on its way between other states, so the decode does not glitch. The settling module, the
loop bench's correction check and the model (``EVALUATION_CYCLES``) follow the new edge.

The block deck gives 633, 629 and 621 ps from the ``ref_late`` change to clk_ctl at tt, ss and
ff and 800 MHz (1008, 1005 and 997 ps at 500 MHz), and 9.3 ns of hold (``blocks`` bench,
schematic). The controller's clock tree adds to the setup at its flops.

``load`` keeps its timing (registered in cycle 2, high to cycle 4). At ss and 800 MHz it rises
3.70 ns after the update's refd edge and 1.2 ns after the codes settle with the estimated 1.7 ns
of clock tree and clock to output, or about 1.1 ns with the routed controller's 1.811 ns (Code
timing at the line). One cycle earlier it would rise before they settle.

We measure the latency with the ``latency`` bench. An open-loop run at coarse 0 and fine 8 with
every coarse tap probed places a code at the first late-to-early crossing at each frequency. The
codes then step from clk_ctl through a small Icarus module with the loop's code delay, on the
whole transistor path from the line to fbk, with the leaf's flop pins lumped as in the settling
run. The dividers start at 101, so the first update comes at refd edge 6. At 800 MHz the fine
code steps down by four at the first update and the coarse code up by one at the second. At
500 MHz the coarse code steps down by one. fbk wanders by 4 to 5 ps from
edge to edge for several edges after a code change, about one fine step, so the fine step is
four codes, which the fine line loads in the same ``out`` cycle as one. The bench prints the
refd edge after the update from which fbk keeps more than half of its move, searched up to
refd edge 7, and ``latency_margin_ns``, the time from that fbk edge to refd edge 7.

.. list-table::
   :header-rows: 1

   * - Step
     - tt
     - ss
     - ff
   * - 800 MHz, fine −4: moved edge, margin
     - 5, 2.53 ns
     - 6, 1.28 ns
     - 5, 2.53 ns
   * - 800 MHz, coarse +1
     - 6, 1.19 ns
     - not seen (below)
     - 6, 1.22 ns
   * - 500 MHz, coarse −1
     - 5, 4.06 ns
     - 6, 2.00 ns
     - 5, 4.11 ns
   * - ``latency_margin_ns`` (row at least 0.3 ns)
     - 1.19 ns
     - no figure
     - 1.22 ns
   * - CPU minutes
     - 3.9
     - 3.3
     - 5.0

These are schematic figures from ``signoff sim signoff/cahdel.toml latency`` at each corner, with
the one-segment loop. Each step starts within a tenth of a period of lock, which the bench
checks; the worst start is 110 ps at ss and 500 MHz, where the placement predicted 53 ps. The
full spine adds about 1.2 ns from the mux to fbk, as much as the coarse margins at tt and ff, so
the row must be run again on it.

At ss and 800 MHz the coarse step never reached fbk, while at 500 MHz it did. In a 46 ns copy of
the 800 MHz run the mux's latched coarse bit 0 stayed low through the three ``load`` cycles after
the code changed, while the code bus and the mux's load sample (``load_out``) both moved. A copy
with the old capture block gave the same over the one ``load`` cycle it covered. The fine line
took its own step at refd edge 6, so the mux's code latches at ss are the part that fails. The
``latency`` row is on the pending list at ss until the mux's code loading at 800 MHz is repaired
with its select windows (``tap_mux_code_aperture``).

At tt and ff the coarse step reached fbk one refd edge after the fine step. A copy of the tt
800 MHz run with the two steps swapped, so that the coarse step starts from the same phase
(4.6 ps) as the fine step did, gave the same: coarse at edge 6, fine at edge 5. The fine code
therefore reaches the leaf one edge before the coarse code, and a carry would move the leaf by
about CARRY_CODES fine steps the wrong way for one cycle before the coarse step lands. That is
the hazard of finding 12 in the other order, and it belongs to the mux and fine line loading.

On the merged circuits (forward duty repair, fine margins) the coarse step reaches fbk at ss
and 800 MHz, one refd edge after the fine step as at tt and ff, but at refd edge 7 itself, 23 ps
after the decision edge, so the row misses there by 0.32 ns (clean-clone CI run on commit ec990d7,
schematic). The waveforms of that run show where the time goes. clk_ctl rises 0.61 ns after the
update's refd edge, the code bits move 1.9 ns after clk_ctl (the 1.7 ns estimate of clock tree and
clock to output and the output cells), and ``load`` rises 1.18 ns after the code bits, from
which the fine step reaches fbk 3.7 ns and the coarse step 5.1 ns later. Loading one cycle earlier
would put ``load`` 70 ps before the code bits move, so a loaded cycle could latch a half-changed
code, and that was not tried. The extra period of the coarse step is the mux's own. At ss the path
from a first-level pass gate to ``out`` is longer than the time from ``out``'s fall to the select
window's opening leaves before the next tap edge arrives, so the new select misses that edge and
takes the one after. This is the select aperture of ``tap_mux_code_aperture`` and its three
recorded redesigns, and the latency row at ss stays on the pending list with it.

After the change the ``loop`` bench holds lock at every corner with a skew of −0.6, −9.6 and
−5.2 ps, a dither of 9.9, 11.8 and 7.7 ps and a model agreement of 0.2, 8.3 and 5.3 % at tt,
ss and ff, and its transistor run shows fbk moving at refd edge 5, 6 and 3 (at ff this measure
has taken fbk's wander for a move before). The ``blocks`` bench gives a cold lock of 344, 288 and
416 cycles and a relock of 112, 136 and 168 cycles, as before.

On the rebuilt tap mux (Tap-mux switch timing) the coarse step reaches fbk on the same refd edge
as the fine step at every corner: ``signoff sim signoff/cahdel.toml latency`` gave moved edges
5 and 5 at tt, 6 and 6 at ss and 5 and 5 at ff for the fine and coarse steps at 800 MHz, and
``latency_margin_ns`` of 2.48, 1.20 and 2.49 ns (tt and ss with the placement at code 0, ff
with it at code 4, after the ff run at code 0 started 125.4 ps from lock). The model's single
latency of one update therefore holds for both codes and was not changed. The same bench now
runs a carry and a borrow at 800 MHz from fine 12: every fbk edge stayed within 1.40, 0.77 and
0.58 fine steps of the old or the new phase at tt, ss and ff, and none was lost. The bench took
14.3 minutes of CPU at tt and 17.5 at ff with other simulations beside it, past the 15 that a CI
bench may take, and the blocks and drift rows were not rerun on these figures before the end of
this work.

With the routed controller's code delay in the decks (1811, 957 and 630 ps at ss, tt and ff in
place of 1700, 800 and 500 ps, Controller flow), ``signoff sim signoff/cahdel.toml latency
--corner X`` on commit 3d7d7fa gave the figures below (schematic, one spine segment, placement at
code 4 at every corner, one corner at a time with other simulations on the machine).

.. list-table::
   :header-rows: 1

   * - Step
     - tt
     - ss
     - ff
   * - 800 MHz, fine −4: moved edge, margin
     - 5, 2.56 ns
     - 6, 1.32 ns
     - 5, 2.55 ns
   * - 800 MHz, coarse +1
     - 5, 2.48 ns
     - 6, 1.20 ns
     - 5, 2.49 ns
   * - 500 MHz, coarse −1
     - 5, 4.11 ns
     - 5, 4.10 ns
     - 5, 4.08 ns
   * - ``latency_margin_ns`` (row at least 0.3 ns)
     - 2.48 ns
     - 1.20 ns
     - 2.49 ns
   * - Carry and borrow: largest shift beyond both phases, lost edges
     - 1.14 fine steps, 0
     - 0.64 fine steps, 0
     - 0.66 fine steps, 0
   * - CPU minutes
     - 14.8
     - 9.6
     - 19.8

fbk moves 1.20 ns before the decision edge at ss and 800 MHz, against the row's 0.3 ns, and the
coarse and the fine step still reach fbk on the same refd edge at 800 MHz. The margins agree
within 10 ps with the earlier runs on the estimated delays above, although those placed tt and ss
at code 0. The longer delay does not move them because ``load`` and not the code sets when the mux
and the fine line take a code, and the codes still settle 1.06 ns before ``load`` at ss and 2.0
and 2.4 ns before it at tt and ff in these runs' waveforms (Code timing at the line). The model's
latency of one update therefore stands and was not changed. The carry figures moved by up to
0.26 fine steps, which was not traced. At ff the bench took 19.8 minutes of CPU, past the 15 that
a CI bench may take.

The ``loop`` bench ran with the same delays at ss and ff on commit 3d7d7fa (``signoff sim
signoff/cahdel.toml loop --corner X``, schematic), one corner at a time. It was not run at tt,
whose delay moved from 800 to 957 ps.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss
     - ff
   * - Locked, count and correction on transistors
     - yes
     - yes
   * - Static skew, twin error in the transistor run
     - 1.1 ps, −1.5 ps
     - 0.8 ps, 0.2 ps
   * - Leaf high time
     - 49.9 %
     - 52.7 %
   * - Dither, pp
     - 13.0 ps
     - 17.5 ps
   * - Recovery, loop against model
     - 87.9 / 80 (9.0 %)
     - 143.6 / 136 (5.3 %)
   * - fbk moved at refd edge
     - 6
     - 5
   * - Power, DLL supply
     - 7.48 mW
     - 9.24 mW
   * - CPU minutes
     - 13.7
     - 22.1

Every row of the bench holds at both corners. The leaf's high time at ff sits 0.3 % inside the
53 % limit. No run of the same commit with the estimated delays was made, so these figures
cannot separate the change of delay from the circuit changes since the last recorded loop runs.

Reference duty cycle
--------------------

rx is non-inverting, so refd and fbk rise on the reference's rising edge and an unequal duty cycle
reaches the detector only through the twins' sensitivity to it. The ``loop`` bench measures what
that leaves in a third transistor run after its check run. The run holds the one-segment loop open
at the check run's code, with the bench's lumped leaf, and steps ref_in from 50 % for six
cycles to 48 % for six and 52 % for six, at 800 MHz with the usual 60 ps edge through 200 Ω. In
each part the locked skew is the leaf's error less the detector's phase, which is what the loop
leaves once it has moved fbk onto refd. ``skew_shift_ps`` is the larger change against 50 %, and
the project row ``duty_cycle`` holds it to 3 ps.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Skew at 50, 48 and 52 %
     - Shift at 48 and 52 %
     - Pairs at 50, 48 and 52 %
     - CPU of the duty run
   * - tt
     - 15/2
     - 1.41, 1.54, 1.52 ps
     - +0.14, +0.11 ps
     - 2, 2, 2
     - 2.7 min
   * - ss
     - 7/1
     - −0.07, 0.11, 0.46 ps
     - +0.17, +0.53 ps
     - 3, 2, 2
     - 2.4 min
   * - ff
     - 5/0
     - 0.55, 0.61, 0.61 ps
     - +0.06, +0.06 ps
     - 2, 3, 3
     - 2.7 min

The figures are from ``signoff sim signoff/cahdel.toml loop`` at each corner (schematic), run one
or two at a time beside other simulations, so the CPU times are high. Every figure that another
row of the bench uses was the same as in the README's results to the printed digit.

- The first form of this measure was its own ``duty`` bench, with the loop decks' 25 ps step
  limit, its own line tables and two placement runs. It missed the row at every corner with 5.2,
  4.3 and 3.1 ps at tt, ss and ff, and at tt both unequal duties moved the skew up (−2.1, 1.6 and
  3.2 ps at 50, 48 and 52 %). The cause was the step limit, not the duty cycle or settling. A
  copy of the tt run at code 15/2 with 50 % in all three parts gave −2.05, −2.05 and −2.02 ps,
  and the pairs repeated every eight cycles within 0.01 ps. With the parts at 52 and then 48 %
  it gave 2.9 and 1.8 ps, and at 49 and 51 % it gave 1.2 and 0.5 ps. The same run with a 5 ps
  limit gave 1.26, 1.25 and 1.27 ps at reltol 2e-3 and at 5e-4 alike. With the 25 ps limit kept,
  reltol 5e-4 gave 1.51, 0.35 and 1.20 ps, trtol 1 gave −0.77, −0.79 and 2.18 ps and gear
  integration 5.2, 2.7 and 2.9 ps. Limits of 10, 8 and 7 ps left the steady skew 0.9, 0.4 and
  0.2 ps from the 5 ps run. The duty deck now runs at a 7 ps limit. At ff and code 5/0 a 5 ps
  copy of the new run gave 0.77, 0.77 and 0.78 ps, against 0.55, 0.61 and 0.61 ps at 7 ps. These
  were copies of the deck in a scratch folder, not kept in the repository.
- At that code the 25 ps limit also put the leaf 38 ps later (4.8 against −32.9 ps), as the
  ripple bench found. The loop and open-loop decks now hold 7 ps as well (see "Loop bench in two
  runs"), so the check run's code is placed with the same step as the duty run.
- The duty run now reuses the loop bench's tables, placement and lumped leaf, which saves the
  fine deck, the flop pin deck and two open-loop runs. Its total cost went from 3.7 minutes of
  CPU at tt in the old bench to 2.7 minutes, and the parts went from 11, 8 and 6 cycles to six
  each. The first leaf edge comes one period in at ff and two at tt and ss, and the 50 % part is
  read from pair 2.
- With the duty run the loop bench took 12.7, 10.6 and 17.0 minutes of CPU at tt, ss and ff in
  these runs, and ff is over the 15 minutes that a CI bench may take. Its check run took 7.2
  minutes there against 5.8 in the last CI run, so the machine's load added about a quarter, and
  on that scale the ff bench would take about 13.7 minutes. This has not been confirmed on a quiet
  machine.
- The mux and fine line open their code latches for one output cycle after they sample ``load``.
  The leaf and fbk edges around it still move by about 4 ps at tt with the 7 ps limit, mostly
  together, so the skew moves by about 0.2 ps at tt and 0.9 ps at ss. Pairs whose leaf edge lies
  from half a period before to one and a half after ``load`` falls are therefore left out. The
  dividers start at 111, as in the check run, so ``load`` falls 4.1 to 4.6 cycles in and every
  eight cycles after, and the second change is placed over pairs that are passed over anyway.
- A part is read from the forward delay in whole periods plus two edges after its first cycle, up
  to the edge that starts its last cycle, because a refd edge already feels the falling reference
  edge of its own cycle.
- The 50 % part is read on the first leaf edges. Its first pair sits 0.3 ps below the pairs that
  follow at tt and 1.1 ps at ss, which accounts for about 0.35 ps of the 0.53 ps shift at ss.
  Starting the dividers two states later would put every ``load`` window inside a change and let
  the 50 % part be read from pair 3 at the cost of one cycle. This has not been tried.
- The leaf's 64 flops are lumped to their clock-pin capacitance, as in the settling run. The
  bench's first form, with the kit's flops and three separate runs, took 12.9 minutes of CPU at
  ff. At tt and code 14/5, with the 25 ps limit, the lumped leaf moved the two shifts by at most
  0.2 ps.

Crossings
---------

Each block's shortest bench is run by hand at the four crossings that the specification's ranges
allow beyond CI's three corners (``make crossings``). ``benches/crossings.toml`` includes the
project's configuration and adds the corners, so ``signoff run signoff/cahdel.toml`` never reads
it. It is kept outside signoff/, since the check that CI runs covers every configuration there.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Passives, cwire
     - Controller code delay
   * - ``ss_cold``
     - ss
     - 1.71 V
     - −40 °C
     - high, 1.1
     - 1811 ps
   * - ``ff_hot_low``
     - ff
     - 1.71 V
     - 125 °C
     - low, 0.9
     - 957 ps
   * - ``tt_passives_high``
     - tt
     - 1.80 V
     - 25 °C
     - high, 1.1
     - 957 ps
   * - ``tt_passives_low``
     - tt
     - 1.80 V
     - 25 °C
     - low, 0.9
     - 957 ps

The flow bench does not time the controller at these points, so each crossing names its code
delay as the parameter ``code_delay_ps``. The cold ss corner keeps the ss figure and the hot ff
corner at low supply takes the tt figure, both from the flow bench on commit bfdedd7 (Controller
flow).

The crossings were last run on commit 3902ea0's circuits, after the forward duty repair, the
decision at refd edge 7 and the fine margins (``make crossings``, with ``twins`` added to its
benches), with the earlier estimates of 1700 ps at ss_cold and 800 ps elsewhere. The whole loop, the latency and ripple benches and the tap-mux walks were not run there.
The model's cold lock and relock below still used the carry of 10 fine codes.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ``ss_cold``
     - ``ff_hot_low``
     - ``tt_passives_high``
     - ``tt_passives_low``
   * - range margin (``line``)
     - ≥ 0
     - no figure (below)
     - 2744 ps
     - 3381 ps
     - 3268 ps
   * - largest fine step, worse of two samples (``fine``)
     - ≤ 20 ps
     - 15.2 ps
     - 12.0 ps
     - 10.1 ps
     - 10.0 ps
   * - smallest fine step, worse of two (``fine``)
     - > 0
     - 8.0 ps
     - 7.6 ps
     - 8.0 ps
     - 7.6 ps
   * - fine span over the largest coarse step, worse of two (``fine``)
     - ≥ 1.2
     - 1.37
     - 1.87
     - 1.55
     - 1.52
   * - cycles to the first full-width mux output (``powerup``)
     - ≤ 4
     - no figure (below)
     - 1.47
     - 2.55
     - 1.49
   * - narrowest leaf phase through a reset (``gate``)
     - ≥ 40 %
     - 37.5 %
     - 45.4 %
     - 47.8 %
     - 46.7 %
   * - leaf high time in the open-loop forward run (``twins``)
     -
     - 37.8 %
     - 53.4 %
     - 50.9 %
     - 51.7 %
   * - return and receiver twin errors at their own duty (``twins``)
     - within 6 ps each
     - −0.9, 0.8 ps
     - −2.6, 2.5 ps
     - −1.9, 2.7 ps
     - −1.3, 2.4 ps
   * - capture setup at 800 MHz (``blocks``)
     -
     - 645 ps
     - 639 ps
     - 633 ps
     - 632 ps
   * - rx edge sensitivity (``blocks``)
     - ≤ 0.15 ps/ps
     - 0.17 ps/ps
     - 0.04 ps/ps
     - 0.06 ps/ps
     - 0.06 ps/ps
   * - skew moved by a 40 and a 100 ps pin edge (``blocks``)
     -
     - −3.6, 5.6 ps
     - −1.0, 0.7 ps
     - −1.8, 1.4 ps
     - −1.9, 1.4 ps
   * - cold lock, relock (``blocks``, model)
     - ≤ 1000, ≤ 256 cycles
     - 288, 136
     - 352, 144
     - 352, 112
     - 336, 112

The high and low passives at tt and the hot ff corner at low supply hold every row. The capture
block, rebuilt for the decision at refd edge 7, now takes its decision at ss and −40 °C with
645 ps of setup, where the first run of the crossings found none. The fine line keeps a span of
1.37 there.

At ss and −40 °C the tap mux no longer loads a code at 800 MHz, and three rows fail. The case is
on the pending list (``crossing_ss_cold``) for the tap mux's select-window work.

- In the ``line`` bench the code 63 run gives exactly the code 0 delay (6754 ps to the fourth
  edge's output), so its check against the tap steps stops the bench. The same happened with the
  line deck of commit ec990d7, before its runs were shortened. A copy of the code 63 run with the
  mux's nets saved shows why. ``out`` is high for only 520 ps of the 625 ps half period, and the
  select window closes (``winb`` rises) 340 ps after ``out`` rises. The code enable, open while
  ``out`` is high in a loaded cycle with the window closed, is then a 120 ps runt, which the two
  buffers ahead of the code latches never pass. The code latches opened only after the 2 ns gap
  before the fourth edge, too late for it.
- ``powerup`` finds no run of full-width pulses in eight periods. ``out`` is high for 742 to
  751 ps and low for 503 to 507 ps, at the 20 % bound of a full width.
- The leaf is high for only 37.8 % of the period in the open-loop forward run, and ``gate`` gives
  a narrowest phase of 37.5 %. The forward duty repair set the output buffer's nfet for the hot
  ss corner, and the cold one turns the mux's long high phase into a short one at the leaf.
- rx's edge sensitivity is 0.17 ps/ps against the 0.15 of the receiver's rule (see "Receiver and
  twin pairs"), and a 100 ps pin edge moves the skew by 5.6 ps. No row names either figure.

Fine span and power-up margins
------------------------------

The CI run met two rows with almost no margin: the fine span over the largest coarse step (1.215
at ss against 1.2) and power-up (3.82 reference cycles at ss against 4).

The fine span was held down by its denominator. Under mismatch the largest coarse step sits 11 to
23 % above its nominal value (143.2 ps in the worst ss sample against 116.6 ps), while the fine
span moves by a few percent. Stage B's weakest pull-up already sits at its enable length limit,
so we scaled both stages by their load and kept the grading:

- a new MOS load on ``mid``, an nfet and a pfet of 0.84/0.5 um, like stage B's;
- stage B's MOS load widened from 0.42 to 0.84 um.

The nominal steps at tt are now 9.1 to 9.5 ps (8.4 to 8.6 ps before), code 0 is 10 ps slower
(322 against 312 ps), and the line's rising and falling delays differ by up to 5.9 ps at tt
(4.0 ps before). The table gives the fine bench's worst samples, ten a corner
(``signoff sim signoff/cahdel.toml fine --corner tt -j 1``, then ss and ff, schematic). The
span is the fine span over the largest coarse step of the same sample.

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst span, before
     - Worst span, after
     - Largest step, before / after (ps)
     - Smallest step, before / after (ps)
   * - tt
     - 1.325 (132.6 / 100.0 ps)
     - 1.488 (147.7 / 99.2 ps)
     - 9.74 / 10.62
     - 6.80 / 7.51
   * - ss
     - 1.215 (174.0 / 143.2 ps)
     - 1.362 (192.5 / 141.4 ps)
     - 13.95 / 15.25
     - 7.98 / 8.81
   * - ff
     - 1.462 (108.3 / 74.0 ps)
     - 1.645 (121.0 / 73.5 ps)
     - 8.86 / 9.67
     - 5.62 / 6.10

Note that the mismatch draws follow the device list, so after the new devices each sample has
other draws and the sample numbers before and after do not correspond. The new worst ss span over
the old worst denominator (192.5 over 143.2 ps) is still 1.34. The denominator comes from the
coarse taps in the fine bench, each loaded by the mux's tap input inverter, so a change of that
inverter moves it and the ratio must be rechecked.

At ss and 800 MHz the power-up was set by the tap's phase when the selects first reached it. The
idle count needed two rising edges of idle_clock with no window and asserted 545 ps after the
second one (2.28 ns). The selects then reached tap 0 at 2.87 ns (position) and 3.09 ns (group),
after tap 0 had risen at 2.89 ns. Group node 0, which floats at the rail while no position is
selected, fell late, and the first high pulse at ``out`` was 443 ps, under the 500 ps that the
bench takes as full width. The power-up therefore ended at the next rising edge, 4.88 ns
(3.82 cycles). A select that lands while the tap is low does no better, because the group node is
still at the rail when the tap rises (the short first pulse of the gate bench). Only a select
during the tap's previous high phase (1.64 to 2.26 ns) discharges the group node in time.

We changed the idle detect alone:

- The count is a rising and then a falling edge of idle_clock, three latch stages in place of
  four, which ends half a period sooner.
- The first stage samples ``out`` delayed by six cells (copies of ``tap_mux_delay`` from
  ``quiet_clear``) rather than the supply, so in normal running the count sees out's high time
  plus the window's two cells less six cells, short of the half period it needs.
- The last stage is an nfet stack on idle2 and idle_clockb with a weak keeper. It pulls
  ``idle_n`` low straight from the falling clock edge, about 300 ps sooner at ss than a latch and
  buffer.
- The latches are clocked from idle_clockb and idleclk, one inverter apart, and the first two
  clock inverters have twice the pfet width.

At ss and 800 MHz ``idle_n`` now falls at 1.23 ns, the selects reach tap 0 at 1.74 ns (position)
and 1.96 ns (group), group node 0 is discharged before tap 0 falls, and the first full-width rising
edge is at 3.63 ns. The quiet detect, the select enable, the window and the data path are as they
were, and the power-up bench only drops the removed latch from its start state.

.. list-table::
   :header-rows: 1

   * - Corner
     - 800 MHz, before / after (cycles)
     - 500 MHz, before / after (cycles)
   * - tt
     - 2.61 / 1.60
     - 2.38 / 1.38
   * - ss
     - 3.82 / 2.82
     - 2.56 / 1.56
   * - ff
     - 2.43 / 1.40
     - 2.27 / 1.27

These come from ``signoff sim signoff/cahdel.toml powerup --corner tt`` (and ss, ff, schematic).
The idle count's margin in normal running was read from a copy of the power-up deck run for
20 periods at code 0. From the delayed ``out`` rising to the window opening took at most 126 ps
at ss and 365 ps at ff at 800 MHz, against a half period of 625 ps that the count needs, and
450 ps at ss and 500 MHz against 1000 ps, and ``idle_n`` never moved. That margin does not
depend on the phase of idle_clock. The scratch deck is not in the repository.

The other rows that these changes touch were rerun at tt, ss and ff (``signoff sim ... line``,
``gate`` and ``powerup``, ``-j 1``, schematic):

- ``line``: range margin 3353, 5415 and 2076 ps (3339, 5396 and 2064 before), code-0 delay
  1036, 1475 and 749 ps (1024, 1459 and 740), line supply 2.80, 2.22 and 3.18 mW (2.75, 2.21 and
  3.05).
- ``gate``: the leaf comes back at coarse 0 at every corner. The narrowest phase is 42.3, 31.4 and
  45.3 % (42.3, 31.9 and 45.2), so the ss miss on the pending list moved by 0.45 points, about
  6 ps. The cause was not traced.

The fine line's rising and falling delays at one code now differ more under mismatch. The fine
bench's worst sample gives 18.0, 35.0 and 13.6 ps at tt, ss and ff, against 13.1, 21.9 and
11.4 ps before, which the leaf's duty work has to take into account. The loop's power row was not
rerun.

A copy of the power-up deck at ss and 800 MHz with the code latches starting at 45 (group 5,
position 2), so that position and group both wait for the code latches, gave 2.72 cycles.

CPU minutes (user) of these runs at tt, ss and ff: ``fine`` 9.1, 9.2 and 9.5 for ten samples,
``line`` 3.3, 2.8 and 3.0, ``gate`` 3.1, 2.2 and 3.9, ``powerup`` 2.5, 2.3 and 3.2.

Drawn fine line
---------------

The first drawing had a placer and a track router of its own, put each device on its own
diffusion island (6756 um²), and carried 94 to 108 fF on each latch clock against 5.7 fF
estimated; its extracted line loaded no code at tt (Design review, finding 39, and finding 45 for what
the drawing below met).
``layout/fine_line.py`` now draws the block by coordinates, as the floorplan sketch in
``circuits/fine_line.spice`` sets it, with klayout.db. Each row is a run of CMOS columns: a pfet
over its nfet on one gate column, series devices sharing diffusion with no contact, neighbours on
one net sharing their contact, and each row mirrored against the next so that they share a rail
and its tap. A terminal rises on li to its net's met1 track between the diffusions. From the
bottom, the rows hold fa units 0 to 3, fa units 4 to 7, the clock generator's first half with
stage A, its second half with stage B and the output buffer, fb units 4 to 7 and fb units 0 to 3.
A unit is a bit's two latches and its enable inverter. The four clocks run along each unit row as
met1 rails, fed from met2 trunks at the input end, and each enable runs on met2 to a met3 jog beside
its stage. The script checks its own met1 tracks and met2 for touching nets before it writes the
GDS. The block is 66.7 by 52.4 um (3539 um²).

``signoff run signoff/fine_line.toml`` gives 0 errors in the kit's KLayout deck and in Magic's
rules, an LVS match with the schematic, which holds no wire load any more, and the extraction
(capacitance only) that both configurations simulate. Capacitance of each net from ``signoff
extract`` at tt, against the estimates the schematic held before:

.. list-table::
   :header-rows: 1

   * - Net (fF)
     - estimate
     - first drawing
     - as drawn
   * - ``in``, ``mid``, ``stage_b``
     - 5.9, 6.9, 5.9
     - 17.7, 20.5, 8.9
     - 18.0, 20.6, 7.8
   * - ``pass``, ``passb``, ``open``, ``openb``
     - 5.7 each
     - 48.1, 47.1, 57.1, 63.1
     - 51.1, 48.8, 58.5, 65.8
   * - enables ``en``, ``enb``
     - 2.4 (fb only)
     - 7.3 to 15.6, 4.7 to 12.4
     - 7.5 to 17.3, 4.6 to 13.6

The clocks are 9 to 12 times their estimate. A unit is 15.3 um long, 8 um of which are the
keepers' 4 um long devices, so each clock rail runs four rows of 66.7 um, and adjacent clock
rails first coupled 20 fF between pass and open; the rails now alternate with the latches' own
tracks. The estimates were raised to the drawing and the clock drivers resized on the schematic
first: the open, pass and passb drivers from 4.2/2.1 to 8.4/4.2 um, openb's NAND as two stacks,
and the passn NAND's nfet stack from 1.68 to 2.52 um. The fine bench then gave 12.9, 17.4 and
11.2 ps for the largest step and 184, 238 and 149 ps of span at tt, ss and ff (``signoff sim
signoff/cahdel.toml fine --samples 0``, schematic with the drawn loads). Its run stops at 29.6 ns
in place of 29 ns, because at ss the code-0 edge after the gated cycles now lands at 29.02 ns.

The drawn line's row (``fine_step_max_drawn``, at most 20 ps under mismatch) took five drawings.
Each figure is the worst of ten samples a corner at ss (``signoff sim signoff/fine_line.toml
fine --corner tt,ss,ff``, extracted).

1. The first drawing with the resized drivers: 20.3 to 25.1 ps, 10 of 30 samples over.
2. The MOS loads on ``mid`` and ``stage_b`` removed, since the wiring now loads both nodes: 19.3
   to 24.0 ps, 7 over, and a smallest step of 3.4 ps. The code-1 rising edge took fb7's new enable
   late: fb7's unit sat at the far end of the outer row, with 15.5 fF on its enable.
3. The strongest bits' units moved to the rows beside the stages, bit 7 nearest section 7, and
   their jogs nearest the stage row (fb7's enable 7.5 fF): 17.1 to 21.2 ps, 1 over.
4. Stage A's always-on nfet widened from 1.44 to 1.9 um and stage B's always-on pfet from 1.31 to
   1.7 um: 13.2 to 15.0 ps, but the rising edges were then faster than the falling ones by 66 to
   114 ps.
5. 1.65 and 1.5 um: 14.8 to 17.8 ps at ss, 11.5 to 13.6 ps at tt and 9.1 to 10.6 ps at ff, with a
   span of 151 to 165, 191 to 210 and 126 to 134 ps. Rising and falling delays differ by 11 to
   61 ps at ss, 14 to 47 at tt and 13 to 36 at ff over the codes (``rise_fall_diff_ps``), where the
   schematic with its estimated loads gave 15.9 ps at ss.

``signoff run signoff/fine_line.toml`` passes with these (SIGNOFF PASS, 5.7 minutes of CPU, the
fine bench's 30 runs included). Its fault, ``fine_section_width.patch``, draws stage A's section 3
with 0.52 um nfets in place of 0.42 um, and LVS refuses the layout.

Drawn fine line back in the loop
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With ``fine_line`` given its layout in ``signoff/cahdel.toml``, ``signoff sim`` at tt of
``fine``, ``line``, ``powerup`` and ``twins`` met every row (largest step 13.6 ps, range margin
3280 ps, power-up 2.6 cycles, twin duties −1.5 and 2.6 ps), and so did ``loop``, ``latency`` and
``gate`` but for the leaf's duty: 54.2 % against 47 to 53 %. The drawn line's rising delay led
its falling delay by 7 to 40 ps. The first output inverter's nfet, 4 um for a low switching
point, is now 2.5 um, and rising and falling delays stay within 10 ps of each other at tt, ss
and ff at every code (fine bench on the extraction, no mismatch; the largest step did not move).
The leaf's duty is then 52.0 % at tt (``signoff sim`` of ``loop``, extracted fine line).

``tap_mux_phase`` is missed at tt: −6.3 ps against 0 (1.8 ps on the schematic line). The mux's
output, which drives the fine line's input, now carries 18 fF of drawn wire and the resized
clock generator's gates. Its normal low phase grew from about 583 to 593 ps while the low phase
that a group step down at position 7 shortens stays at 501 to 503 ps, so the shortening is 16 ps
more than a coarse step where it was 8. The low phases drift by about 12 ps over the run in both
(582 to 600 ps here, 577 to 594 before), and the median sets the rule's normal width. A run at an
8 ps step limit in place of 25 ps gave −6.0 ps, so the miss is not the time step. Records, each
``signoff sim`` of ``tapmux`` at tt on copies of the tree:

- the mux's output stages 1.5 times (xob1 1.26/1.89, xob2 3.3/4.89 um): −2.1 ps, but out high
  50.9 ps over half a period (limit 50) and the leaf's duty 55.4 %;
- xob2 alone at 3.3/3.26, 3.6/4.2, 3.0/3.26, 4.4/6.5 and 3.6/6.0 um, with xob1 at 1.26/1.89 or
  1.68/2.52 um: −5.6, −3.9, −6.9, −2.7 and −1.6 ps, the last two with out high 58 and 61 ps over;
- the passn NAND back to its sizes before the drawing, with the mux at 1.5 times: −3.0 ps;
- the resized fine line's devices without its wiring (schematic, no layout key): −1.3 ps.

So the resized devices alone take the margin below zero, and the wiring takes a further 5 ps.
Reading each tap-to-out delay around the group step down from 40 to 39 (tapmux wave at tt):
before the drawing the new path's first rising edge took 404.6 ps against 397 to 404 ps for the
edges after it; on the drawn line it takes 416.0 ps against 420 to 425 ps, so the first edge of
the new path now comes 4 to 9 ps early, and the cycle after it, still loaded, is the slowest.
That step falls in a cycle that loads the fine line, whose clock generator then swings openb
(65.8 fF), ready and passn beside ``in``; the extraction couples 1.65 fF from ``in`` to openb,
0.62 to ready and 2.0 to mid. These couplings are not the cause: the extracted netlist with
``in``'s couplings to openb, or to openb, ready, mid, load and passn, put to ground on both sides
gave −7.0 and −6.9 ps, and the same netlist unchanged −6.3 ps (``tapmux`` at tt with the netlist
given to signoff in place of the layout, on copies of the tree). What moves the first edge of the
new path is still open.
The fix was to take the drawn line's load off the mux. The fine line now buffers its input:
``in`` drives one inverter of 1.0/2.0 um (1.1 fF of wire), whose inverter of 2.5/5.0 um drives
``inx``, the net that stage A and the clock generator see, beside stage A. On that lighter load
the mux's out was high 61 ps over half a period (limit 50), so its output nfet (xob2) went from
2.2 to 2.6, 3.2 and 3.6 um: a phase margin of 1.8, 0.0 and 0.3 ps and out high 56, 49 and 45 ps
over (``tapmux`` at tt, extracted). At 3.6 um the leaf was high 53.3 %, so the fine line's first
output inverter's nfet went from 2.5 to 2.0 and 1.6 um: 52.5 and 51.6 % (``loop`` at tt). The
line keeps 1.6 um. With these, ``signoff run signoff/fine_line.toml`` passes (largest step 17.4 ps
at ss under mismatch), and at tt the loop bench meets every row (skew 0.3 ps, dither 10.3 ps,
power 8.5 mW, model agreement 6.9 %, twin error 1.2 ps, leaf high 51.6 %). The phase margin of
0.3 ps at tt is thin; ss and ff were left to the CI run.

The clean-clone run of ``.ci/run`` on commit 9be1e82 (branch of the drawn line) passed
``signoff/fine_line.toml`` (SIGNOFF PASS, both faults caught), but in the models configuration
``tapmux`` gave a phase margin of −0.39, 0.01 and −2.66 ps at tt, ss and ff and out high 44.7,
16.9 and 54.1 ps over half a period, so ``tap_mux_phase`` misses at tt and ff and
``tap_mux_high_time`` at ff. The loop's leaf was high 51.6 % at tt and 52.6 % at ff and the gate's
narrowest phase 47.1, 45.4 and 46.0 %. The models configuration ended SIGNOFF FAIL, with those
two rows and ``carry_shift`` at ss (4.2 fine steps against 2, latency bench's carry run) among its
failures; the carry was not traced. Read row by row, that run also left lock, skew, dither and
model agreement without a value at ss (``loop``: feedback never moved), the drift rows without a
value (``drift`` at ss, 1.71 V and −40 °C: fine codes 0, 8 and 16 did not move the leaf), and
``supply_jitter`` without a value at ff (the ripple bench's fine code change fell 142 ps from a
``line_out`` edge, 150 ps needed) and at 69.6 ps at ss, where the 500 MHz lock fell two periods out.

Code loading on the drawn line
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

We reran the failing decks of that CI run with ngspice and signoff's start-up settings, with the
extraction swapped for each change below. Every figure in this section comes from such a rerun,
on the extracted line, unless it names a ``signoff`` run.

- At ss, 1.71 V and −40 °C the mux's ``out`` is high for only 477 of 1250 ps at coarse 0, and
  ``inx`` for 460 ps. The first rank opened only while ``inx`` was high and the second rank was
  closed, and the second rank closed 315 ps after ``inx`` rose (ready 113 ps, openb 202 ps), so
  ``passn`` fell to 0.63 V for 100 ps and no code ever loaded.
- At ss and 125 °C the borrow's coarse step down shortens ``inx``'s low phase to 513 ps, while
  the second rank took 645 ps from ``inx``'s fall to the enables (ready 134, openb 170, open 130,
  latch and enable 211 ps). One fbk edge came 90 ps early, 4.2 fine steps beyond either phase.

The clock generator was rebuilt around both.

- The first rank is transparent whenever ``load`` is high and the second rank is closed
  (``passn`` = NAND of ``openb`` and ``load``), so it no longer needs ``in``'s high phase.
- The second rank's window is a small NAND of ``inx`` and ``load``, whose output drives the
  ``open`` rail driver and ``open`` drives the ``openb`` driver. ``ready`` and the ``mid`` input
  are gone, so an enable may change while the falling edge is in the stages, which moves only
  that falling edge.
- The second rank's pass gates (1.28/1.68 um), output inverters and enable inverters (1.68/3.36
  um) and rail drivers (12.6/6.3 um) are 1.5 to 2 times the first rank's. The unit rows'
  nfets grew from 0.84 to 1.28 um for the pass gates, and the block to 69.3 by 55.3 um (3835 um²
  by signoff's figure). The stage rows fill only the left half of their width.

With these the carry run at ss gives 0.86 and 0.90 fine steps beyond the old or new phase for the
carry and the borrow (limit 2), where the enables settle 39 ps before ``inx`` falls and the
enable inverters' outputs 26 ps after it. The second of these moves only the pfet enables of
stage A while its output rises, and is the thinnest margin in the block.

Leaf duty and forward delay
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The drawn line is slower than the schematic's, and the leaf's high time spreads more over the
corners. The 500 MHz lock at ss needs the forward delay at coarse 0 under about 1884 ps, so that
coarse 0 and 1 both read late before the sweep accepts a transition. The ripple bench's phase run
gave 1848 ps on the schematic line, and 1981 ps with the line's first rebuild, which moved the
lock one period out and doubled the supply jitter. We took the two-inverter input buffer and the
two-inverter output buffer down to one inverter each, and set the sizes by the open-loop leaf of
the twins deck (coarse 0, 800 MHz) and its ``line_out`` to leaf delay at ss.

.. list-table::
   :header-rows: 1

   * - Fine line and mux output
     - leaf high, tt / ss / ff (%)
     - ``line_out`` to leaf at ss (ps)
   * - two-inverter buffers, first inverter 1/2 um, out1 pfet 1.26 um
     - 52.4 / 48.9 / 53.6
     - 890
   * - same, out1 pfet 1.68 um
     - 50.8 / 46.6 / 52.3
     -
   * - first inverter 2/4 um, output nfet 2.5 um
     - 51.0 / 48.1 / 51.6
     - 818
   * - one input inverter 5/2.5 um, one output inverter 3/1.5 um
     - 52.8 / 50.0 / 53.3
     - 716
   * - second rank resized, output pfet 2.25 um
     - 51.3 / 48.1 / 52.0
     - 735
   * - input inverter 7.5/3.75 um, output pfet 3 um
     - 51.6 / 49.0 / 51.9
     - 693

The ripple bench at ss gave a forward delay of 1892 ps at coarse 0 with the fifth row
(``signoff sim`` of ``ripple``), still two periods at lock, and the last row is the line as
built. The mux's out1 pfet went from 1.26 to 1.68 um because ``out`` was high 54 ps over half a
period at ff. With the last row, ``tapmux`` gave a narrowest phase margin of 0.8, 1.4 and 2.2 ps
and ``out`` high 16.8, −20.1 and 29.7 ps over half a period at tt, ss and ff.

The phase margins sit within the bench's time resolution. Its 25 ps step limit puts few points on
an edge, and the same runs at a 5 ps limit, on the line before the input inverter change, gave
phase margins of −1.6, 4.4 and −1.6 ps where the 25 ps runs gave 2.4, 0.1 and 3.5 ps, and ``out``
high 9 ps longer at ff. The rule is met at the bench's own step, and the finer runs are listed in
``signoff/pending``.

``signoff run -j 7 signoff/cahdel.toml`` on commit 284b207 of this branch ran beside other
simulations and ran the machine out of memory, so the kernel killed several of its ngspice runs
and most rows got no value. The runs that finished gave the following.

- ``ripple``: one period at lock at every corner, forward delay at coarse 0 of 1367, 1870 and
  1026 ps and supply jitter of 32.3, 35.9 and 27.0 ps at tt, ss and ff.
- ``loop`` at tt: locked, skew 1.9 ps, leaf high 51.7 %, twin error 0.2 ps, model error 6.9 %.
- ``tapmux``: phase margin −0.34 ps at tt (missed) and 2.15 ps at ss, ``out`` high 15.7 and
  −20.7 ps over half a period.
- ``loop`` at ss: feedback never moved.
- ``signoff run signoff/fine_line.toml`` passed (largest drawn step 14.8 ps at ss, both faults
  caught).

Load pulse at the mux output
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The check run at ss was rerun with the fine line's inputs, enables and output saved (``check``
deck of the ``loop`` bench, extracted line of commit 284b207, outside signoff with its start-up
settings). The fine line's own delay stepped cleanly: its rising delay from ``line_out`` went
from 400.7 to 388.7 ps on one edge and its falling delay from 403.3 to 394.2 ps. But ``line_out``
itself is 5 to 7 ps late on the three edges of every ``load`` pulse, every eight cycles, with or
without a new code, and a new code reaches the fine line on the first of those three edges. A step
that shortens the line therefore shows at fbk as −6.4 ps on that edge and the rest three edges
later, when the pulse ends, so no single edge moved by half a fine step (6.2 ps). A step that
lengthens it adds to the pulse, which is why the same check passed on the schematic line, where
fbk jumped by 23 ps and fell back 10 ps over the following edges.

The pulse is a real disturbance of the forward path, a few picoseconds once per update, and stays
within the dither row. The check run now compares each fbk offset with the one at the same place
in the first update, edges 3 to 10, before any code has reached fbk, so the pulse cancels
(``first_moved_edge`` with a pattern). On the clean-clone CI runs of commit 9d8f0cc (schematic
line) it finds the same edges as before at tt, ss and ff (20, 21 and 20), and on the drawn line at
ss edge 21, a latency of 6 edges. With it the ``loop`` bench at ss on the drawn line (rerun outside
signoff with its corner's settings, extracted line) locked, with a skew of 0.6 ps, dither of
14.6 ps, power of 7.77 mW, model error of 9.0 %, a twin error of 0.02 ps and the leaf high 48.6 %.

Drawn line in the loop
~~~~~~~~~~~~~~~~~~~~~~

``signoff run -j 3 signoff/cahdel.toml`` on commit 71775b8 of the drawn line's branch, with the
check run's new comparison, the old code delay estimates and the extracted line in every bench,
was stopped after 68 minutes to free the machine for the clean-clone CI run, so its drift,
twins, power-up, logic and fault checks and latency at tt and ff never finished. The benches that
finished gave the following.

.. list-table::
   :header-rows: 1

   * - Figure (extracted fine line)
     - tt
     - ss
     - ff
   * - ``loop``: locked, skew (ps), dither (ps pp)
     - yes, 1.9, 11.5
     - yes, 0.6, 14.6
     - yes, −1.7, 17.3
   * - ``loop``: power (mW), model error (%), latency (edges)
     - 8.67, 6.9, 5
     - 7.77, 9.0, 6
     - 9.76, 0.3, 5
   * - ``loop``: twin error (ps), leaf high (%)
     - 0.25, 51.7
     - 0.02, 48.6
     - 0.04, 52.2
   * - ``ripple``: supply jitter (ps), periods at lock, code 0 forward delay (ps)
     - 32.3, 1, 1367
     - 35.9, 1, 1870
     - 27.0, 1, 1026
   * - ``tapmux``: phase margin (ps), out high less half a period (ps)
     - −0.34, 15.7
     - 2.15, −20.7
     - 0.87, 29.4
   * - ``gate``: narrowest leaf phase (%)
     - 47.0
     - 46.2
     - 46.4
   * - ``blocks``: return and receiver twin errors (ps), cold lock and relock (cycles, model)
     - −1.4, 1.8, 328, 112
     - −2.3, 1.7, 288, 136
     - −0.8, 0.8, 376, 168
   * - ``latency``: margin to refd edge 7 (ns), carry beyond either phase (fine steps)
     -
     - 1.18, 0.41
     -

The clean-clone run of ``.ci/run`` on commit f888fd2, which adds the routed controller's code
delay and the noise bench to this line, gave the same figures within 0.6 ps on the loop rows
(skew 1.3, 0.9 and −1.5 ps, dither 11.7, 14.9 and 17.2 ps), a latency margin of 2.46, 1.18 and
2.48 ns and random jitter of 0.70, 0.93 and 0.46 ps at tt, ss and ff. Its models configuration
ended SIGNOFF OPEN with 34 of 36 spec items met, the two misses on the pending list, and both of
its faults caught, in 330.4 minutes of CPU and 99.8 minutes wall for both configurations.

``tap_mux_phase`` is the one row missed, at tt by 0.34 ps. It stays on the pending list with the
attempts recorded above, and the drawn line replaces the schematic line in the loop on the main
line. The ``noise`` bench on the drawn line at tt (``signoff sim``, commit 35b9329, extracted)
gave 0.699 ps rms, the fine line's share 0.146 ps.

Circuit faults
--------------

Two circuit slips are kept as faults under tests/faults/, each applied by signoff to a copy of the
project and rerun on its row at every corner.

- ``dummy_repeater_size.patch`` leaves the dummy segment's repeater at size 1 while the return
  repeater is size 2. ``return_twin_duty`` moves from −2.6 to 21.8 ps at ss (``blocks``).
- ``fine_section7_width.patch`` draws stage A's section 7 with 2.06 um nfets in place of 1.03 um
  in both the schematic and the layout script, so LVS still matches. The largest fine step moved
  to 20.3 to 30.2 ps at tt and ss (``fine_step_max``, extracted, ``signoff sim`` of ``fine`` on a
  patched copy) before the input inverter grew to 7.5/3.75 um. In the clean-clone CI run on commit
  f888fd2 the patched line's largest step was 15.2 ps against 14.8 ps as built, so the row no longer
  catches it, and the case is listed in ``signoff/pending``. It replaces ``fine_stage_load_width.patch``, which widened stage B's fixed MOS
  load and caught ``drift_skew`` (19.9 to 38.9 ps at tt), because the drawn line has no MOS load:
  its wiring loads both stages.

A first model fault, stage A's section 3 with its enable pair swapped, was tried and dropped. It
makes one fine step negative, the ``blocks`` bench then refuses the fine table, and signoff counts
a row without a value as not moved from pass to fail (clean-clone CI run on commit 9788908).

Controller flow
---------------

dll_ctrl goes through the kit's stock OpenROAD flow (platform sky130hd) to a routed block with the
``flow`` bench (``python3 -m cahdel.flow``, ``make flow``). The script copies ``flow/dll_ctrl`` and
the RTL into its run folder, runs the flow on two cores with repair at both Liberty corners
(``CORNERS = slow fast``, 0.1 ns of hold margin, ``OR_SEED`` 7), and then times the routed block in
one OpenROAD session for each corner. Each session loads that corner's Liberty alone, extracts the
layout with the kit's matching RC rules and reads the committed SDC again. The typical corner is
timed on the same routed block but takes no part in the repair. It gives the loop decks their tt
code delay.

.. list-table::
   :header-rows: 1

   * - Corner
     - Liberty
     - RC rules
   * - slow
     - sky130_fd_sc_hd__ss_100C_1v60
     - rules.openrcx.sky130A.max.calibre
   * - fast
     - sky130_fd_sc_hd__ff_n40C_1v95
     - rules.openrcx.sky130A.min.calibre
   * - typical
     - sky130_fd_sc_hd__tt_025C_1v80
     - rules.openrcx.sky130A.nom.calibre

The SDC puts a 5 % derate, early and late, on cells and nets, and 50 ps of uncertainty on
clk_ctl. Every budget counts from clk at the controller's port.

.. list-table::
   :header-rows: 1

   * - Ports
     - Budget
   * - ``clk``
     - clk_ctl, 10 ns (refd / 8 at 800 MHz)
   * - ``ref_late``
     - changes at most 9.38 ns and at least 8.75 ns (7 T) after the edge
   * - ``coarse``, ``fine_a``, ``fine_b``, ``line_on``
     - arrive within 1.7 ns of the edge, 10 fF load
   * - ``reg_we``, ``reg_addr``, ``reg_wdata``, ``reg_rdata``, ``lock``, ``lost``, ``range_error``
     - 2 ns (20 % of the period) on the host's side
   * - ``rst_n``, ``standby``
     - one period to their synchronisers, no hold check

The decision is launched on refd's falling edge and not from the controller's tree, so its budget
counts from the port and the tree adds to its setup, as in the architecture's loop timing. The advance
of 0.62 ns is the smaller of 0.5 T and the 621 to 633 ps that the ``blocks`` bench measures from
the ``ref_late`` change to clk_ctl. The codes are held to 1.7 ns, the loop decks' own estimate of
clock tree and clock to output at ss when the SDC was written. The decks now take the flow's
figures, and the line needs less than that budget (Code timing at the line, below).

The flow settings beyond the kit's defaults came from trial runs.

- The kit's full-adder cells are left out of synthesis (``ADDER_MAP_FILE`` empty) and ABC aims
  at 1 ns. In the first RTL the history count had become a ripple chain of adder cells on the
  lock path, which ABC cannot restructure, and the worst slack at slow went from −4.31 to
  −3.54 ns. A trial run of the current RTL with the kit's defaults placed a repair buffer
  between a ``coarse`` flop and its pin, and ``coarse`` left clk 1.89 ns after the edge at slow
  rather than 1.72 ns.
- The slang frontend keeps the module hierarchy (``SYNTH_SLANG_ARGS``), so that
  ``decision_select`` keeps its ``keep_hierarchy`` through synthesis (see below).
- The core margin is 4 um. With 1 um the router spent 7.7 minutes on two met3 spacing faults
  between ``fine_b`` pins and the VDD grid at the die edge.
- The core is filled to 50 % (``PLACE_DENSITY`` 0.65) rather than 35 %. The shorter wires gain
  20 ps of setup at slow.
- Only the input ports get buffers (``BUFFER_PORTS_ARGS``). The codes and ``line_on`` leave
  straight from their flops, about 0.2 ns sooner at slow. ``ref_late`` keeps its input buffer.
  Without it the port itself drove 17 loads and the decision missed by 0.57 ns at slow.

The first bench run, on commit 330c226, missed setup by 3.551 ns at slow and 0.720 ns at fast.
``ref_late`` reached 58 registers through the reversal against ``previous_late``, the agreement
count, the acceleration compare, the fine step and the section thermometer, nine logic cells and
two buffers that took 4.80 ns at slow, where the 0.62 ns advance and the 0.85 ns clock tree leave
1.25 ns. No flow setting recovers that, so the RTL was changed.

- dll_ctrl works out every next value twice, once for each decision, from registered state
  alone, in one ``always_comb`` loop of two passes. The code reset is folded into both passes,
  so no reset gate follows the select.
- ``decision_select`` then lets ``ref_late`` choose between the two passes in one inverting mux
  per bit, in front of 56 flops. It takes both values inverted so that ABC maps it to the kit's
  ``mux2i``, whose select is about twice as fast as the plain mux's at slow (0.25 to 0.33 ns
  against 0.40 to 0.72 ns). ``previous_late`` takes ``ref_late`` straight.
- ``resume``, ``fill_done``, ``wait_left``, ``line_on`` and the restart request do not depend on
  the decision and do not pass through the select.
- Synthesis undoes the change on a flat netlist. Yosys turned the codes into enable flops whose
  enable came from ``ref_late`` through three buffers and two logic cells, and the unplaced
  netlist missed by 3.06 ns at slow with an ideal clock. The kept module stops this.

The function is unchanged. Yosys proved the new RTL equal to that of commit 330c226: both
designs read with ``read_slang`` and flattened, their asynchronous resets made synchronous
(``async2sync``), then ``equiv_make``, ``equiv_simple`` and ``equiv_induct`` on all 128 matched
register and output bits, with the old next-value wires left out of the matching since they
carry one pass's value in the new RTL. The logic bench (no failure, no unknown reset bit), the
sweep test and the gate bench at tt pass on it.

The bench on commit eb9eeeb (``signoff sim signoff/cahdel.toml flow``) routed with no violation
and no antenna fault, in 9.6 minutes of CPU and 7.7 minutes of wall time. A trial run of the same
RTL and settings gave the same figures.

.. list-table::
   :header-rows: 1

   * - Figure (ns)
     - slow, 330c226
     - slow, eb9eeeb
     - fast, 330c226
     - fast, eb9eeeb
   * - Worst setup slack
     - −3.551
     - −0.161
     - −0.720
     - 0.435
   * - Worst setup slack from ``ref_late``
     - −3.551
     - 0.071
     - −0.720
     - 0.436
   * - Worst hold slack
     - 0.294
     - 0.278
     - 0.103
     - 0.091
   * - Clock latency at the registers
     - 0.844 to 0.954
     - 0.835 to 0.933
     - 0.323 to 0.367
     - 0.319 to 0.358
   * - clk to ``coarse``, ``fine_a`` and ``fine_b``
     - 1.628 to 1.872
     - 1.450 to 1.715
     - 0.572 to 0.659
     - 0.521 to 0.599
   * - clk to ``line_on``
     - 2.004
     - 1.811
     - not read
     - 0.630

The block holds 1261 cells in 9198 um² on a die of 136.8 by 136.8 um: 101 flip-flops, 56 select
muxes, 781 other logic cells and inverters, 91 port, repair and hold buffers, 10 clock buffers
with 5 clock inverters, one tie cell and 216 tap cells. The worst decision path at slow runs
through the input buffer, one more buffer and the select in 1.18 ns, against 0.84 ns of tree at
its flop. Paths between registers now meet with 0.65 ns to spare at slow (2.29 ns before), since
the repair leaves paths that meet on small cells, and the host ports with 0.37 ns.

The fast setup row passes. The slow one misses on the code outputs alone.

- ``line_on`` leaves its flop 0.89 ns after clk on a falling edge at slow, the fastest of the
  kit's flops with an asynchronous reset, and arrives 1.81 ns after clk with 0.93 ns of tree.
  The 1.7 ns budget needs a tree of at most 0.76 ns at that flop. The codes leave 1.45 to
  1.72 ns after clk, ``coarse`` last because its flops also drive the next-value logic. So
  ``load`` at ss rises about 1.1 ns after the codes settle rather than 1.2 ns.
- The tree cannot simply be shorter. The decision has 71 ps to spare with 0.84 ns of tree at its
  flop, so a common tree 0.17 ns shorter moves the miss onto ``ref_late``. Meeting both needs an
  earlier clock at ``line_on`` and the code flops than at the rest, and the stock clock tree
  synthesis balances all 101 flops with no setting for that.
- The slow Liberty is at 1.60 V and 100 °C and the fast at 1.95 V and −40 °C, against 1.71 V and
  125 °C and 1.89 V and −40 °C at the transistor corners. At fast the codes and ``line_on``
  leave 0.52 to 0.63 ns after clk against the 0.5 ns that the decks then took.

The bench on commit bfdedd7 also reads ``line_on`` in the output tables and times the typical
corner. Its slow and fast figures are those of commit eb9eeeb to the last printed digit
(9.4 minutes of CPU, 7.3 minutes of wall time). Every figure below includes the SDC's 5 %
derate, late for the latest arrival and early for the earliest.

.. list-table::
   :header-rows: 1

   * - Figure on commit bfdedd7 (ns)
     - slow
     - typical
     - fast
   * - Worst setup slack
     - −0.161
     - 0.335
     - 0.435
   * - Worst hold slack
     - 0.278
     - 0.147
     - 0.091
   * - Clock latency at the registers
     - 0.835 to 0.933
     - 0.472 to 0.529
     - 0.319 to 0.358
   * - clk to ``coarse``, ``fine_a`` and ``fine_b``
     - 1.450 to 1.715
     - 0.788 to 0.913
     - 0.521 to 0.599
   * - clk to ``line_on``
     - 1.559 to 1.811
     - 0.842 to 0.957
     - 0.557 to 0.630

The loop decks now delay the codes and ``line_on`` by the latest of these arrivals, 1811 ps at ss,
957 ps at tt and 630 ps at ff (``CODE_DELAY_PS``), in place of the estimates of 1700, 800 and
500 ps (finding 29). ``line_on`` is the latest output at every corner. The typical Liberty matches
the tt transistor corner (1.80 V, 25 °C). The slow one is 0.11 V lower and 25 °C cooler than ss,
and the fast one 0.06 V higher than ff at the same temperature, so the ss figure errs late and the
ff figure early.

Code timing at the line
~~~~~~~~~~~~~~~~~~~~~~~

This is an analysis of the capture and loading timing, read from the waveforms of the ``latency``
bench at ss on commit 3d7d7fa (schematic, 1811 ps of code delay), with no deck of its own. The
codes must have settled at the tap mux and the fine line before ``load`` rises, since from then on
a cycle of ``out`` can take them. ``load`` is registered on refd's falling edge in cycle 2 after
the update.

.. list-table::
   :header-rows: 1

   * - At ss, after the update's refd edge (ns)
     - 800 MHz
     - 500 MHz
   * - clk_ctl rises
     - 0.61
     - 0.61
   * - code bits at the line, after the kit buffers
     - 2.62 to 2.63
     - 2.64
   * - ``load`` rises
     - 3.69 to 3.70
     - 5.57

``load`` therefore rises 3.09 ns after clk_ctl at 800 MHz and 4.96 ns at 500 MHz, so 800 MHz sets
the figure. The kit buffer and the code bus take 0.20 to 0.22 ns after the controller's pins. The
codes must therefore arrive within about 2.87 ns of clk at the controller's pins, less the mux's
select decode (a buffered NAND3 on each position line), which was not measured on its own.

The routed codes arrive 1.715 ns after clk at slow, which leaves about 1.15 ns for the decode, and
in the bench's waveforms ``load`` rose 1.06 to 1.07 ns after the last code bit. The SDC's 1.7 ns
budget is therefore about 1.2 ns tighter than loading needs, and the 65 ps by which the codes miss
it with the clock uncertainty does not reach the line.

``line_on`` has no such deadline. Its fall at reset comes from the asynchronous reset, a whole
update before the code register takes its reset value, and at standby the codes are held while
it changes. The line gate samples it on the reference with a master that regenerates all the
time (Line gate), so its arrival inside the update does not matter to the cycle. Its 1.811 ns at
slow, which sets the slow setup miss, is a miss against the SDC's grouping of ``line_on`` with the
codes and not against the line.

Full spine
----------

The full spine is four repeaters, each at the head of 1 mm of 2 um met4 (``wire_1mm``), split at
the far end into two leaves of 64 kit flops each (``circuits/spine.spice``). The far tap of leaf a
starts the return path, four repeaters on 1 mm of minimum met4 each (``circuits/return_path.spice``),
and the dummy is the same subcircuit driven by ``refr``. ``circuits/spine_loop_full.spice`` is the
plant with the single segment's ports. With ``CAHDEL_SPINE=full`` in a bench's environment,
``prepare`` swaps it in for the single segment in every deck that holds that segment (through
``dll_core`` or on its own, with the heads of the return and dummy paths where a forward-path deck
writes them out) and stops on a deck that holds a segment in any other form. The benches
``spine``, ``ripple_spine``, ``latency_spine`` and ``loop_spine`` run the twins, ripple, latency
and loop benches through it (``make spine``), and ``loop_full_spine`` the whole closed loop
(``make loop-corners-spine``). No row names their figures, so ``signoff run`` does not run them:
the rows still judge the single segment, and the full spine stays on the pending list until its
runs meet them. The ``leaves`` bench, which the stretch row ``leaf_skew`` names, runs in CI.

Sizing
~~~~~~

Copies of a deck with the four segments, both leaves of kit flops and the return and dummy paths
behind a two-inverter source, run outside signoff at the corners' settings (schematic, not kept
in the repository), gave these figures. Delays run from the spine's input to the far leaf's tap
and power is the DLL supply's at tt and 800 MHz, flops' own power apart:

.. list-table::
   :header-rows: 1

   * - Spine repeater, wire spacing
     - spine and leaves at tt, ss (ps)
     - return path at tt, ss (ps)
     - power: spine and leaves, return, dummy (mW)
   * - size 4, taper 4, 1.2 um (the single segment's)
     - 689, 903
     - not run
     - not run
   * - size 8, taper 3, 1.2 um
     - 516, 668
     - 1063, not run
     - 6.25, 2.33, 2.35
   * - size 8, taper 3, 3 um
     - 476, 615
     - 905, 1257
     - 5.69, 1.78, 1.80
   * - size 4, taper 4, 3 um (built)
     - 614, 806
     - 906, 1257
     - 4.63, 1.78, 1.80

Three more hazards moved the choice:

- Supply jitter. At ss the 500 MHz lock lies at two periods whatever the spine's size, so the
  spine's speed does not reach the row. The ripple bench's phase run through the spine of size 8
  put ``ref_in`` to ``line_in`` (receiver and gate) at 301 ps, the first coarse cell at 112 ps,
  the tap mux at 746 ps and the fine line, spine and leaf at 1089 ps, 2248 ps in all, where one
  period needs under about 1.88 ns. The spine can give back about 200 ps; the rest must come from
  the mux and the line ahead of it.
- Power. The twins deck through the spine of size 8 on 1.2 um spacing drew 17.31 mW at tt and
  coarse 0 without the controller, against 15 mW for the row. Wider spacing on all three 4 mm
  runs and the single segment's repeater size bring it to 14.51 mW (``spine`` bench below). The
  line, mux, fine line, receivers, detector and dividers take about 6.4 mW of that, and the
  single segment's twins deck 9.75 mW in all.
- Latency at ss. ``latency_spine`` at ss with the spine of size 8 on 3 um spacing gave a margin of
  −0.047 ns at 800 MHz (fine step 0.082 ns), the moved fbk edge at refd edge 7 as before. With the
  return path and dummy at size 4 and a taper of 4 (694 ps against 1257 ps at ss) the margin was
  −0.090 ns, since at lock fbk sits on the refd grid and a shorter return path only moves the
  lock code: the first moved edge stays at edge 7 until the path from ``load`` to fbk loses most
  of a period. That return path also put its 9 um input on ``refr`` and raised the receiver twin
  error to 16.6 ps at ss (twins deck), so it was not kept.

The built spine keeps the single segment's repeater sizes and puts 3 um between each 4 mm run and
its neighbours.

Runs through the full spine
~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/cahdel.toml spine ripple_spine latency_spine loop_spine leaves --corner
tt,ss,ff -j 3`` on the built spine (extracted fine line, the rest schematic), and ``loop_spine``
alone after a change that let its fine-step decks through, with up to four simulations at once
and nothing else on the machine. The twins deck at ff was stopped after 75 minutes of CPU,
where its operating point and transient through the full spine had not ended:

.. list-table::
   :header-rows: 1

   * - Figure (bench)
     - tt
     - ss
     - ff
   * - forward delay at code 0, from ``ref_in`` to the far leaf (``ripple_spine`` phase run)
     - 1731.5 ps
     - 2350.8 ps
     - 1303.7 ps
   * - 500 MHz lock, periods; supply jitter, pp (``ripple_spine``; row 45 ps)
     - 1; 32.8 ps
     - 2; **68.9 ps, missed**
     - 1; 27.6 ps
   * - latency margin at 800 and 500 MHz, moved fbk edge (``latency_spine``; row 0.3 ns)
     - no figure: the placement run's operating point met a singular matrix
     - **−0.090 ns, missed**; 2.081 ns; edge 7
     - 1.256 ns; 4.107 ns; edge 6
   * - carry beyond either phase, lost edges (``latency_spine``; row 2 fine steps)
     - no figure
     - 1.29; 0
     - 0.32; 0
   * - twins deck at coarse 0: leaf high, return and receiver twin errors (``spine``)
     - 52.5 %; −1.17, 2.76 ps
     - 49.5 %; −2.35, 1.72 ps
     - stopped after 75 minutes without a figure
   * - twins deck: DLL supply without the controller, flops' own clock power (``spine``)
     - 14.51 mW; 1.75 mW
     - 13.00 mW; 1.54 mW
     - stopped
   * - loop, two runs: locked, skew, dither, model error (``loop_spine``)
     - yes; −0.22 ps; 11.3 ps; 15.6 %
     - yes; 0.44 ps; 26.1 ps; 9.8 %
     - yes; 0.79 ps; 8.5 ps; 8.4 %
   * - loop check run: twin error, leaf high (row 47 to 53 %), power (row 15 mW at tt)
     - 1.23 ps; **53.03 %, missed**; 13.91 mW
     - 0.20 ps; 50.10 %; 12.75 mW
     - 0.45 ps; **53.47 %, missed**; 15.16 mW
   * - loop duty run: locked skew moved by a 48 and a 52 % reference (row 3 ps)
     - 0.47, 0.43 ps
     - **6.38, 4.48 ps, missed**
     - 0.52, 0.80 ps
   * - leaf-to-leaf skew, worst of 10 samples (``leaves``; stretch row 20 ps)
     - 1.78 ps
     - 2.50 ps
     - 1.21 ps
   * - CPU of ``spine``, ``ripple_spine``, ``latency_spine``, ``loop_spine`` (minutes)
     - 4.2, 5.8, no figure, 14.6
     - 5.1, 7.9, 12.9, 15.4
     - over 75 (stopped), 24.7, 43.1, 43.7

Through the full spine the loop locks at tt, ss and ff with skew, dither, model agreement, twin error
and power inside their rows, and the carry and borrow of the latency runs at ss and ff keep every
edge. Four rows that the single segment
meets are missed:

- Supply jitter at ss, 68.9 ps pp against 45: the 500 MHz lock lies at two periods. Three
  recorded attempts gave 69.0 ps (the side branch's spine, size 4 on 1.2 um spacing), 69.0 ps (size
  8 with a taper of 3, 1.2 um, code 0 at 2248 ps) and 68.9 ps (the built spine, code 0 at 2351 ps).
  One period needs the forward delay at code 0 under about 1.88 ns at ss; the tap mux's 746 ps is
  the largest part, so the next step is a shorter path through the mux, not the spine.
- Latency at ss, best −0.047 ns against 0.3 ns at 800 MHz (spine of size 8 on 3 um), −0.090 ns on
  the built spine and −0.090 ns with a faster return path: the first moved fbk edge is refd edge 7
  in all three. By the loading timing (Code timing at the line) the code would have to leave the
  mux about a period earlier, where the routed controller's codes settle 1.81 ns after clk_ctl at
  ss and ``load`` waits for cycle 2, or the path from the mux to fbk would have to lose most of a
  period. This is analysis; neither was run.
- The leaf's high time at tt and ff, 53.03 and 53.47 % against 53 %: four repeaters and the leaf
  driver each stretch the high phase a little. One attempt, this run.
- The locked skew moved by a 48 % reference at ss, 6.38 ps against 3 ps (4.48 ps at 52 %): the
  4 mm return path and dummy now carry different duty cycles over four segments each, and the
  refd and fbk edges move apart. One attempt, this run.

The latency run at tt stopped on ngspice's note of a singular matrix at the mux's group node
``group2`` in the placement run's first operating point, which dynamic gmin stepping then
resolved; the bench treats the note as a fault, so it gave no figure. The single segment's
placement run does not meet it.

Supply jitter, slow and cold
----------------------------

Supply jitter must hold at every corner, and slow transistors at 1.71 V and −40 °C bind it. The
``ripple`` bench there (``signoff sim signoff/cahdel.toml ripple --corner ss --at temp=-40``,
extracted fine line, the rest schematic) gives 54.6 ps pp against 45 at the 500 MHz lock of
coarse 2 and fine 0, one period, the lock that the controller's sweep reaches on the bench's own
tables. The whole loop was not run at this corner. The row
``supply_jitter_cold`` judges it in CI, and it stays on the pending list.

At the lock the forward path is one period of CMOS stages whatever the code, and at this corner
both device types have the least gate overdrive of the range (thresholds of about 0.85 V for the
nfet and 0.79 V for the pfet at 1.71 V). We split the path by holding the lock code open loop with
the supply at 1.71 V ± 9 mV, static, in copies of the ripple deck run outside signoff with the
corner's models (not kept in the repository). The sum gives 54.7 ps for 18 mV, so the ripple acts
as a slow change of supply:

.. list-table::
   :header-rows: 1

   * - Block, coarse 2 and fine 1
     - delay (ps)
     - supply gain (ps per mV)
   * - receiver
     - 217
     - 0.24
   * - line gate
     - 99
     - 0.16
   * - coarse cells 0 to 2
     - 342
     - 0.41
   * - tap mux, tap to ``out``
     - 743
     - 1.37
   * - fine line
     - 288
     - 0.41
   * - spine repeater and wire
     - 170
     - 0.22
   * - leaf driver and trunk
     - 148
     - 0.23

The coarse cells follow the supply at 1.2 ps per mV per ns, and the loop fills any delay taken
out of the other blocks with them, so 2 ns of coarse cells alone would give 43 ps. The mux runs at
1.85 ps per mV per ns, and 2.5 from a group node to its buffer's output, where the node rises
slowly through its pass gate. A block helps only where it follows the supply less closely than the
coarse cells. We estimate the figure at the lock from the gain at code 0 and fine 8, plus the
coarse cells' 1.2 ps per mV per ns for the rest of the period, and read the forward delay at code 0
at ss and 125 °C. For the one-period lock at 500 MHz code 1 must still read late there, and it
adds only 50 ps to code 0 through the mux (below), so code 0 must stay under about 1950 ps (1870 ps
as built). As built, code 0 gives 1953 ps and 3.07 ps per mV at −40 °C.

- Low-Vt devices throughout the receiver, line gate, tap drivers, pass gates, group and output
  buffers, spine repeater and leaf driver, with the pfets at the kit's 0.35 um least length and
  1.3 times the width: 1998 ps and 2.19 ps per mV at −40 °C, about 40 ps at the lock, but
  2313 ps at code 0 at 125 °C. The 500 MHz lock at ss would then fall two periods out, which
  doubles its jitter.
- Wider standard devices in the mux (pass-gate pfets 2.5 times, tap-driver and buffer pfets 1.5
  times): 1833 ps and 2.70 ps per mV, about 52 ps at the lock, and 1780 ps at 125 °C. Low-Vt
  pass-gate pfets alone at 1.5 times: 1920 ps and 2.80 ps per mV, about 52 ps, and 1885 ps at
  125 °C.
- Low-Vt pfets at 1.5 times in the line gate and the mux's pass gates, and at 1.5 and 2 times in
  its drivers and buffers, with low-Vt nfets in the receiver, gate, tap drivers, repeater and leaf
  driver: 1852 and 1830 ps, 2.24 and 2.18 ps per mV, about 43.5 and 43 ps at the lock, but 2027
  and 2020 ps at code 0 at 125 °C, so two periods at ss. Low-Vt nfets alone gave 1887 ps and 2.92
  ps per mV, about 55 ps.

The kit's low-Vt pfet conducts as well as the standard one at −40 °C (threshold 0.55 V against
0.79 V), but its 0.35 um channel makes a stage about a third slower at 125 °C (68 against 51 ps
in an inverter chain at ss), and the ss forward delay at code 0 has about 80 ps to spare. Summed
block by block from these runs, the low-Vt changes that fit in those 80 ps (tap drivers, pass
gates, the mux's output inverter and the line gate) give about 50 ps, which is analysis, not a
run. None of the three attempts was kept. The delay the rest add at 125 °C must come out of the
path first, with fewer stages ahead of the fine line, as the full spine also needs (Full spine).

The bench first put this lock two periods out (coarse 18, 98.4 ps), since its lock rule took
code 0's delay through the mux as that of every code. Tap driver 0 also drives the timing pass
gates of codes 0 to 2, so the mux is 87.5 ps slower at code 0 than tap 0 predicts, and code 1
read early in the model where it reads late in the loop. The phase run now reads that excess as
the delay from tap 0 to group 0 less that from tap 15 to group 1, and takes it off codes 1 and
up. Its fine code changes also moved from 1.38 to 1.46 ns after the reference edge, because
``line_out`` rises 1.25 ns after it at this corner and the change fell 118 ps from that edge.
With both changes the bench gives 33.3, 37.4 and 28.3 ps at tt, ss and ff (code 0's excess 55.7,
65.6 and 50.3 ps), against 32.3, 35.9 and 27.0 ps with the earlier lock rule, each at one period.

CPU by bench
------------

The clean-clone run of ``.ci/run`` on commit 3d50d37 took 31.3 minutes and 102.9 minutes of CPU in
all (100.6 user and 2.3 system, ``/usr/bin/time``), pip, pytest and the three faults included, with
``signoff run -j 4`` and three whole-loop runs sharing the machine. The run on commit ec990d7, with
eight simulations at a time and no other load, took 191 minutes of CPU. The benches were shortened
between them: the fine bench runs its sweep and the coarse taps in two decks, the fine deck holds a
10 ps step, the twin deck is its own bench so its fault reruns only it, the ripple bench runs on the
forward path, the duty run sits inside the loop bench, the loop decks lump the leaf's flops, the
gate run ends at 37 cycles, power-up at eight periods, the line bench drops its code 62 run, and
the drift end runs end sooner. Eight simulations at once also share the memory bandwidth, which
raised each run's CPU by about a third, so CI runs four at a time.

.. list-table::
   :header-rows: 1

   * - Bench (CI run on 3d50d37, minutes)
     - tt
     - ss
     - ff
   * - ``fine``, ten samples (wall time)
     - 2.4
     - 2.3
     - 2.5
   * - ``line``, ``powerup``, ``twins`` (wall time)
     - 2.8, 1.7, 1.3
     - 2.6, 1.6, 1.2
     - 2.8, 2.4, 2.1
   * - ``blocks`` (wall time)
     - 1.7
     - 1.6
     - 1.9
   * - ``loop`` with the duty run (printed CPU)
     - 7.8
     - 7.1
     - 9.9
   * - ``gate``, ``latency`` (printed CPU)
     - 2.7, 3.8
     - 2.1, 3.3
     - 3.3, 5.2
   * - ``drift``, ``ripple`` (printed CPU)
     - 2.3, 2.2
     - 2.3, 2.1
     - 2.3, 2.7
   * - ``loop_full`` (outside CI, 7 ps)
     - 30.0
     - 23.7
     - 34.6

The ``tapmux`` bench at 800 MHz took 285, 237 and 466 s of CPU at tt, ss and ff with other simulations running beside it, and 650 and 500 MHz together about twice that, so CI runs 800 MHz and ``make tapmux`` adds the other two. The code walk (``make tapmux-walk``) was not run on this mux.

The clean-clone run of ``.ci/run`` on commit 06580e3, the first on the rebuilt tap mux to finish
(SIGNOFF OPEN, exit 0), took 66.7 minutes and 218.5 minutes of CPU in all (215.4 user and 3.2
system, ``/usr/bin/time``), with up to twelve other simulations of the fine line's drawing
beside it for much of the run, so its figures run high by an amount that was not measured. The
benches' printed CPU, in minutes at tt, ss and ff:

.. list-table::
   :header-rows: 1

   * - Bench (CI run on 06580e3, printed CPU, minutes)
     - tt
     - ss
     - ff
   * - ``loop`` (check, duty and settling runs with the open-loop tables)
     - 13.7
     - 14.6
     - 21.8
   * - ``latency`` (placement, two step runs, carry run)
     - 10.0
     - 8.5
     - 16.3
   * - ``ripple``, ``drift``
     - 5.1, 5.0
     - 5.9, 4.7
     - 9.4, 4.7
   * - ``gate``, ``tapmux``
     - 3.5, 4.1
     - 3.2, 3.4
     - 5.7, 6.5

These six benches alone took 147 minutes. The run is over the 120 minutes of CPU a CI run may
take, and ``loop`` and ``latency`` at ff are over the 15 minutes a bench may take at one corner;
``cpu_budget`` stays in ``signoff/pending``. The mux grew from 1001 to 1725 transistors of the
2776 in the DLL core, and each ngspice run of the core spends about 20 to 30 s of CPU expanding
the kit's device subcircuits before it starts (``rusage`` on a drift end run: 21.8 s of expansion
and 8.5 s of parsing against 35.9 s of transient), a cost that grows faster than the instance
count. ngspice's ``bypass`` option saved 3 % on that run, and looser ``vntol`` and ``abstol`` or
``chgtol`` and ``trtol`` saved nothing, so neither is used.

The clean-clone run of ``.ci/run`` on commit 32aadb3, alone on the machine, took 64.3 minutes and
254.7 minutes of CPU in all (250.1 user and 4.7 system, ``/usr/bin/time``; SIGNOFF OPEN, exit 0).
The spec check took 52 minutes, and the fault reruns 10 minutes beside the fine line's
configuration. The project's commands give their printed CPU. The benches that signoff runs
itself print none, so the table gives their wall time instead, from the times of the files in
their run folders. Each of those is one ngspice run in one thread.

.. list-table::
   :header-rows: 1

   * - Bench (CI run on 32aadb3, minutes)
     - tt
     - ss
     - ff
   * - ``loop`` (printed CPU)
     - 11.5
     - 10.9
     - 25.6
   * - ``latency`` (printed CPU)
     - 8.8
     - 8.0
     - 22.5
   * - ``noise`` (printed CPU)
     - 6.7
     - 6.5
     - 12.0
   * - ``ripple``, and at ss and −40 °C (printed CPU)
     - 3.8
     - 3.6, 3.8
     - 7.4
   * - ``drift``, ``gate``, ``tapmux`` (printed CPU)
     - 3.9, 4.1, 3.3
     - 3.8, 3.2, 2.8
     - 4.4, 6.0, 5.8
   * - ``line``, ``powerup``, ``twins`` (wall time)
     - 5.1, 2.5, 2.8
     - 4.6, 2.5, 2.3
     - 5.3, 4.2, 5.7
   * - ``blocks``; ``fine`` and ``leaves``, ten samples each (wall time)
     - 1.5; 2.4, 0.2
     - 1.5; 2.1, 0.2
     - 1.8; 2.7, 0.2

``flow`` printed 7.2 minutes of CPU. ``loop`` and ``latency`` at ff, and ``noise`` at ff by
0.04 minutes, are over the 12 minutes a bench may take at one corner. The run is over the 180
minutes of CPU that a run may take and the 45 minutes of wall time that it should take on 8 cores,
so ``cpu_budget`` stays in ``signoff/pending``.
