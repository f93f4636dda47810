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
  CPU budget plans, and the transistor run keeps them.
- The transistor run starts at a code the tables place about one fine step from the crossing,
  runs 25 reference cycles and two controller updates, and judges the second: the divider count,
  the sign of the correction against the detector's own phase, the refd edge at which fbk moves,
  the skew and the power. The tables' placement is off by up to 30 ps there (see "Whole
  transistor loop against the two runs"), so the skew is taken as the leaf's error less the
  detector's phase in that run, plus the detector's mean phase in lock from the settling run.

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

The first mux's code latches were open while ``out`` was high, so a code that changed inside
their closing aperture selected a wrong tap for one cycle (one in 126 changes at tt and ss). The
codes now load only in an ``out`` cycle that samples ``load``, which capture raises two cycles
after the update, so no code moves near an aperture. The power-up bench starts the mux with every
select latch at 0, ``out`` high and the idle node charged.

Tap-mux aperture at ss
----------------------

The walk of the coarse code 0 to 63 and back at 800 MHz (``make tapmux``) added 80 output edges
at ss. Static-code runs of the schematic at ss and 800 MHz give the cause: the select latches
opened 1260 ps after the old tap fell (697 ps of mux path, two delay cells and the enable chain),
10 ps after that tap's next falling edge, where the neighbouring tap lands one cell (115 ps) away.
A switch is safe only from one cell after the tap inverter's edge to one cell before the next half
period, 323 to 718 ps after the tap falls at ss and 800 MHz, so a window timed at a fixed delay
from ``out`` cannot serve 500 to 800 MHz at every corner. Three redesigns were tried; none is on
main, and ``tap_mux_code_aperture`` stays pending.

1. Two halves with ping-pong switching at the second level: the selected minimum tap inverter
   then drives both halves' group nodes, its output swung only 0.04 to 1.2 V at ss, and ``out``
   stopped. Dropped.
2. Position latches per row, each row's window timed from its own group node and gated by the
   load sample while ``out`` is high, and the group window timed from ``merge``. Short walks
   (800 MHz, code 28 to 40 and back, 24 updates) added 3 edges at ss and 2 at tt. A row not in
   use opens its window at any time against the load sample, so it can miss an update, and a
   later group step then selects a tap two cells away; that is the cause the third form removes,
   inferred from its design and its result, not traced in a waveform.
3. As 2, with the position latches of every row not in use held open. The same short walks
   (branch ``tap-mux-row-windows``, generated by ``benches/walk.py`` there) gave no extra edge at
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
line from its own buffer rather than the mux, gives 8.5 ps. Placing the tables from settled edges
and measuring the fine steps through the mux are still to do. The item is on the pending list.

Supply ripple
-------------

The ``ripple`` bench holds the line and spine at the 500 MHz lock code and puts 18 mV peak to peak
of 10 MHz sine on the DLL supply. Every block of the core and the controller's output cells sit on
that supply, while the reference source and the leaf's flops do not. The leaf's flop clock pins
are lumped as in the loop's settling run.

The bench finds the lock code at each corner from its own runs:

- the fine bench's deck, for the fine table at the spine repeater,
- a 12 ns run of the core at coarse 0 and fine 8, which gives the detector phase (the mean of
  its settled edges), the forward delay and every tap's edge in the running line,
- the model's controller from reset with MIN_COARSE 0, on the detector phase that these give at
  every code.

The ripple run then holds that code. Each rising leaf edge is paired with the ref_in edge that
launched it, and the figure is the peak-to-peak of their difference over the edges launched from
4.25 ns on, 52 ns in all. The delay is longest for the edge launched about 2 ns before the
supply's trough, so a trough at 7 ns puts both delay extremes inside the window, and the run ends
at 58.7 ns instead of covering a whole ripple period. A run of the same length without ripple
(``make ripple``, outside CI) separates the ripple from the line's own pattern.

Figures of ``make ripple`` (the ``ripple_quiet`` bench, schematic) on the branch's circuits. The
CPU is that of the CI bench alone, the run's total less the run without ripple, with other
simulations sharing the machine. An earlier run of the same ff decks took 4.9 minutes. The
specification's limit is 45 ps.

.. list-table::
   :header-rows: 1

   * - Corner
     - Lock code (coarse, fine)
     - Periods at lock
     - Jitter pp (ps)
     - Without ripple pp (ps)
     - CPU (minutes)
   * - tt
     - 8, 5
     - 1
     - 36.2
     - 3.3
     - 4.5
   * - ss
     - 1, 8
     - 1
     - 40.1
     - 5.3
     - 4.1
   * - ff
     - 16, 4
     - 1
     - 30.9
     - 2.9
     - 6.4

We note the following about these runs:

- The run without ripple is not flat. Each code load, once every eight reference cycles, moves
  the next two leaf edges (by about 5 ps at ss), and that pattern is part of the figure.
- The step limit matters. At the loop decks' 25 ps limit the tt figure was 40.2 ps, where 20, 15,
  10 and 4 ps limits gave 39.2, 36.3, 36.4 and 36.3 ps (the 4 ps run with the default
  tolerances). The 25 ps limit also lengthened the forward delay by about 30 ps. The bench uses
  15 ps. These were copies of the tt ripple deck at coarse 8 and fine 3, not kept in the
  repository.
- At ff both gmin stepping methods fail on the start state's ``.ic`` and only source stepping
  finds the operating point, which cost about 1.5 minutes of CPU a run. The ff runs go to source
  stepping at once. Source stepping alone fails at ss, so the other corners keep the usual
  sequence. Leaving the fine latches' first rank out of the ``.ic`` let gmin stepping converge
  at ff, but the runs without ripple then gave 54 ps at ff and 127 ps at ss, so the start state
  is kept whole.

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

The second is not repaired. At ss the narrowest phase is still 31.9 %, the first pulse after the
gate reopens. A copy of the line deck at ss with code 0, eight 800 MHz pulses, a 12.5 ns quiet gap
and eight more shows the cause. The tap inverter's weak pull-up leaves group node 0 at 1.17 V
before each rising tap edge in steady running, but at the 1.71 V rail after the quiet gap, so the
first fall starts 0.54 V higher. The mux output's first pulse is 445 ps against 555 ps after it,
from taps that carry 635 ps.

A long-channel keeper (0.42/1 um pfet from each groupb to its group node) was tried in that deck
and not kept. The node still reached only 1.16 V, and the keeper's fight shortened the mux output's
pulses to 375 ps first and 525 ps steady. The forward path's high time is to be rebalanced for the
leaf's duty (design review finding 25), and the first pulse goes with that work. The item is on the
pending list. The scratch decks are not in the repository.

CPU by bench
------------

CPU minutes of one corner, on the 8-core machine these runs were made on. The clean-clone run of
``.ci/run`` on commit 649232f, which the README's results come from, took 17.8 minutes and 94.7
minutes of CPU in all (93.2 user and 1.5 system), pip and pytest included, with no other simulation
on the machine. The commits after it changed the logic bench's plant files, the MIN_COARSE table
and the documents. signoff does not report CPU by bench, so the rows come from single-bench runs of
the same circuits, named in the last column, mostly with other simulations sharing the machine. The
``loop`` and ``gate`` rows also give what the benches printed in that CI run.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss
     - ff
     - Run
   * - ``fine``, one mismatch sample (CI runs ten a corner)
     - 0.9
     - 0.7
     - 0.9
     - ``signoff sim ... fine -j 3``, ten samples a corner
   * - ``line``
     - 3.7
     -
     -
     - ``signoff sim ... line --corner tt``
   * - ``powerup``
     - 2.4
     - 2.4
     - 2.4
     - ``signoff sim ... powerup --corner tt,ss,ff``, 7.3 minutes for the three
   * - ``blocks``
     - 2.4
     - 2.4
     - 2.4
     - ``signoff sim ... blocks --corner tt,ss,ff``, 7.1 minutes for the three
   * - ``loop``
     - 8.0
     - 5.8
     - 10.7
     - ``signoff sim ... loop`` at each corner before the line gate; in the last CI run its
       transistor run took 4.8, 3.8 and 5.8 minutes and its settling run 0.7, 0.5 and 0.9
   * - ``gate``
     - 3.2
     - 2.8
     - 4.7
     - the transistor run alone, as printed in the CI run; 3.1, 2.7 and 4.3 in
       ``signoff sim ... gate --corner tt,ss,ff -j 3`` on the same circuits
   * - ``logic`` (no corners)
     - 0.3
     -
     -
     - ``signoff sim ... logic``, 16 s of CPU for the 49 cases and the reset test
   * - ``loop_full`` (outside CI)
     - 30.3
     -
     -
     - ``make loop``
   * - ``tapmux`` (outside CI)
     - over 20
     - over 20
     - 49
     - ``make tapmux``, 800 MHz walk

Summed over CI's benches, samples and corners this is about 90 minutes, inside the 120 that a
whole run may take, and the clean-clone run's 94.7 minutes in all agree with it. The ``line`` bench at ss and ff, and the 500 MHz walk, were not timed alone.
The tap-mux walks are the reason they run by hand: at 800 MHz one corner exceeds the 15 minutes
that a CI bench may take.
