Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked concrete
cases through it by reading and arithmetic, with the kit's Liberty and layer figures, and reported
only faults they could show. The plan was then fixed. A second review read the plan after the
first closed loop, and a third read the changes that followed. A fourth read the repaired loop
and its CI run, measured its waveforms, and then read the plan's changes once more (findings 25
to 34). The table keeps each finding, its fix and the test or run that covers it. A finding whose
part is not built yet is marked open.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The 8 × 8 tap mux glitches at group boundaries. At ss and 800 MHz, code 7 to 8 lifts
       ``out`` by about 0.55 V through charge sharing with the group node that follows tap 15,
       and binary steps such as 011 to 100 pass taps up to four away.
     - glitches the leaf clock
     - Odd groups are wired in reverse, so a ±1 step moves one select level. The decoded selects
       are latched in a window that opens two cells after ``out`` falls. As built, the window
       stays open until ``out`` rises. The code latches ahead of the decode close when ``out``
       falls, so the selects move once, at the opening. The code latches open only in a cycle
       that loads (finding 12), so no code changes inside their aperture.
     - ``tapmux`` and ``tapmux500`` benches (``make tapmux``): every adjacent code pair both ways
       at 800 and 500 MHz at tt, ss and ff, counting output edges and the narrowest pulse, and
       checking that the output follows the code (``tracked_step_ps``).
   * - 2
     - The sweep never starts when code 0 samples early (tt at 500 MHz, forward delay 900 ps
       below T/2): ``ref_late`` stays 0 and neither lock nor ``range_error`` is set.
     - blocks cold lock
     - The sweep steps on every update. The first early sample after two late ones holds the code
       for one update, and a second early sample accepts it.
     - ``tests/test_sweep.py``: start phases across the whole period at 500 and 800 MHz, with
       code 0 early and late.
   * - 3
     - Acceleration re-arms after its own overshoot and cycles at 75 ps pp (124 ps at ss) while
       lock stays asserted.
     - dither, false lock
     - Acceleration is armed only on standby exit and on loss of lock, and the first reversal
       disarms it.
     - ``logic`` bench, ``relock_*`` cases at every corner and both frequencies: drifts of 0 to
       150 ps in 5 ps steps, dither after relock within two fine steps; the ``loss_*`` cases arm
       it on a loss of lock. Model tests in ``tests/test_model.py``.
   * - 4
     - The hold check of the decision left out the controller's clock tree. At ss and 800 MHz the
       controller samples about 0.9 ns after refd rises, past the capture change at 0.78 ns.
     - costs margin, can block lock
     - The decision is re-registered once per update on refd's falling edge in the eighth cycle
       (finding 31), which leaves 0.5 T of setup before clk_ctl, with the dividers' delay and the
       controller's clock tree on top, and 7.5 T of hold.
     - ``divider`` block deck prints ``capture_setup_ps`` and ``capture_hold_ps``, and the
       ``loop_full`` bench prints the setup and hold margin of ``ref_late`` at the controller
       clock. The flow's SDC holds the same budget, which the controller meets at both Liberty
       corners with ``ref_late`` selecting last (design notes, Controller flow).
   * - 5
     - Twin stages saw unlike input edges (22 ps at the return repeater, 18 ps at the receiver
       copy, 30 to 55 ps of aperture shift at refd).
     - skew
     - Two receiver copies on fbk and one on refd, input edges of each twin pair matched within
       8 ps, ref_in driven with a fixed 60 ps edge through 200 Ω.
     - ``blocks`` bench prints each twin pair's delay error and input edges (finding 15);
       ``skew`` row of the loop.
   * - 6
     - A three-inverter receiver compares unlike edges, so a 49/51 % reference moves the leaf by
       twice the duty error.
     - skew
     - The receiver is non-inverting.
     - Project row ``duty_cycle`` (at most 3 ps), from a duty run inside the ``loop`` bench: the
       loop at the check run's code with ref_in stepped from 50 to 48 and 52 %, at a 7 ps step
       limit. The first form, a separate bench at the loop decks' 25 ps limit, gave 5.2, 4.3 and
       3.1 ps, which was the step limit's error and not the duty cycle (design notes, "Reference
       duty cycle").
   * - 7
     - Standby before the first lock ends in a false range error.
     - lock after standby
     - Standby returns to the state it left.
     - ``logic`` bench, ``standby_*`` cases at every corner: standby entered in the sweep, in
       tracking and during a relock, each resuming the state it left with no ``range_error``.
   * - 8
     - A long spine can never raise ``range_error``.
     - logic bench
     - Partly taken. ``range_error`` marks what the line cannot cancel (drift beyond either end,
       a period beyond the span, a stuck detector, a dead return path).
     - ``logic`` bench: ``spine_grows_*`` and ``spine_shrinks_*`` (drift past either end of
       the line after lock), ``period_beyond_span_*`` and ``stuck_0``, ``stuck_1`` (a detector
       stuck at either level) all end in ``range_error``.
   * - 9
     - The coarse-step floor followed the range row, but the sweep needs 62 steps ≥ T.
     - margin
     - Floor T/62 = 32.3 ps (budget 36 ps), forward delay bound T − 3 coarse steps at ss.
     - ``line`` bench prints ``sweep_margin_ps``; the model's cold lock covers all start phases.
   * - 10
     - The CPU budget assumed the 10 ps cap sets the time step; with 128 line nodes it stays near
       4 ps.
     - CI time
     - Run length sized from the first deck's measured time.
     - ``loop`` bench prints its CPU time; the figures are in the design notes ("Loop deck run time").
   * - 11
     - The tap mux could power up with every group select at 0 and ``out`` resting high. No gate
       conducts, no select window opens, the code is never loaded and the sweep ends in
       ``range_error``.
     - no clock at the leaf
     - The idle detector bleeds within a few periods without edges and turns every code and
       select latch transparent, so the reset code selects a tap. The rule is a tap within four
       reference cycles from any latch state.
     - ``powerup`` bench at tt, ss and ff: all select latches at 0, ``out`` high and the idle
       node charged, then the reference; project row ``tap_mux_power_up``.
   * - 12
     - New codes could arrive while the retiming latches close, because the codes move at a fixed
       time from refd while the latch windows follow ``out``. At 31 to 32 every bit changes, and a
       carry could load coarse one cycle before fine.
     - a runt or a wrong tap for one cycle
     - capture registers ``load`` on a falling refd edge two cycles after the update. The mux
       samples it on ``out`` and opens its code latches, and hands the same sample to both fine
       stages, so coarse and fine load on one edge and never while a code moves.
     - ``tapmux`` and ``tapmux500`` benches (``make tapmux``): the code walks 0 to 63 and back
       with ``load`` from capture's own circuit and running dividers, at 800 and 500 MHz and
       every corner. A walk takes over 20 minutes of CPU a corner, so it runs outside CI and the
       item stays on the pending list until its result is recorded.
   * - 13
     - A lock near coarse 0 is lost when the supply or temperature drifts within range (ss at
       750 MHz locks at coarse 2, and a drop to 1.71 V runs off code 0).
     - leaf outside 30 ps, false ``range_error``
     - MIN_COARSE: the sweep passes over transitions below it, set by the drift budget.
     - ``logic`` bench, ``drift_*`` cases at every corner and both frequencies: lock at one end
       of the supply and temperature range, a slow ramp to the other end and back with
       MIN_COARSE from its plant files, no ``range_error`` and the leaf within 30 ps
       throughout (worst 16.3 ps, ff at 500 MHz); ``min_coarse_*`` cases. The ``drift`` bench
       (rows ``drift_range`` and ``drift_skew``) does the same on line runs at the four ends of
       the ranges at each process, at every band edge, with the band table made from those same
       runs: no ``range_error`` at any corner and at most 22.6 ps of skew while locked (ff).
   * - 14
     - Restart and manual codes jump the coarse code on a running clock, and the mux is
       glitch-free only for steps of one.
     - a short period at the leaf
     - The coarse code moves one step an update in every mode; restart and manual writes walk.
     - ``logic`` bench: ``restart``, ``restart_in_standby``, ``restart_at_exit``,
       ``restart_at_first_wait``, ``restart_at_last_wait``, ``manual`` and
       ``manual_disabled``. Every update of every case fails if coarse moves by more than one
       or a sweep starts above 0.
   * - 15
     - The reference pin's edge cannot match its twin within 8 ps at every corner, because the
       pin edge is fixed and the twin's scales with the corner.
     - static skew
     - The edge rule is replaced. rx has a low edge sensitivity (at most 0.15 ps/ps), and each
       twin pair's delay error with its real edges stays within 6 ps at every corner.
     - ``blocks`` bench (block deck ``spine``) prints both pairs' errors and the skew moved by a
       40 and a 100 ps pin edge at every corner; ``skew`` row.
   * - 16
     - ``lock`` stays high after standby while the leaf is 100 ps off.
     - a misaligned clock with lock asserted
     - Standby entry clears ``lock`` without setting ``lost``; four new reversals assert it again.
     - ``logic`` bench, ``relock_*`` and ``standby_*`` cases: ``lock`` low from standby entry
       until the new lock. ``blocks`` bench ``relock_cycles`` runs from the update that leaves
       standby, after the pin's synchroniser, to the new ``lock``.
   * - 17
     - The fine steps were measured at the fine line's own output, while the spine repeater's
       delay moves with stage B's output edge. The ss loop showed 20 to 27 ps at every stage-B
       step, where the fine bench gave 11.5 ps.
     - fine step row, model placement
     - A fixed buffer inside fine_line keeps the edge into the spine independent of the code. The
       sections are graded on the steps at the repeater's output, and the model's tables come
       from that measure.
     - ``fine`` bench measures at the repeater output; the ``loop`` bench prints the largest
       step the loop shows and the leaf phase of every code interval beside the model's.
   * - 18
     - The blocks carried no estimated wire loads inside them.
     - every delay figure
     - A floorplan sketch and the capacitance of every net longer than about 10 µm in each block
       file.
     - ``line``, ``fine``, ``blocks`` and ``loop`` rerun with them.
   * - 19
     - The carry jumped the leaf against the loop's request, because ``carry_codes`` was fixed at
       11 while one coarse step was about 6.5 fine steps at the leaf.
     - recovery time, relock margin
     - ``CARRY_CODES`` is a register whose reset value is one coarse step in fine steps at the
       leaf, as the benches measure it at tt, and the model uses the same value.
     - ``loop`` bench prints the leaf's jump at every carry and borrow; cocotb test of the
       register.
   * - 20
     - A fixed MIN_COARSE of 13 passes over the one-period lock at 500 MHz and doubles the path,
       so ripple jitter exceeds 45 ps.
     - supply jitter
     - MIN_COARSE is written with the frequency, default 0, and the datasheet gives it by band.
     - ``logic`` bench ``min_coarse_*`` and ``drift_*`` cases, which print the periods at lock.
       The ripple bench prints them too, one period at tt, ss and ff.
   * - 21
     - Loading codes in cycles 3 to 5 adds an update of latency at ss with the full spine.
     - dither, sweep, model
     - ``load`` at the earliest cycle after the codes settle (cycle 2). The transistor run in
       the ``loop`` bench measures the refd edge at which fbk first moves, and the model takes
       its latency from it.
     - ``loop`` bench, ``latency_edges`` at every corner.
   * - 22
     - A decode of the ripple dividers glitches as they wrap and could open the latches while
       the codes move.
     - a wrong tap
     - ``load`` is registered on a falling refd edge, like ``ref_late``.
     - ``tapmux`` bench with ``load`` from capture's own circuit.
   * - 23
     - The CPU budget could not hold with every bench the plan adds, and the loop deck's time
       left no legal form for it.
     - CI time
     - CI judges the loop in the two-run form. The whole transistor loop is a make target, and
       the design notes keep a table of CPU by bench and corner.
     - Design notes, "CPU by bench"; CI time of each landing.
   * - 24
     - Reset jumps the coarse code on a running clock.
     - a short period at the leaf
     - Reset and standby hold the line input low through a gate that opens on a low reference
       phase after the mux has loaded its code. The code register moves at the second clk edge
       in reset, a whole update after the gate has closed, and the mux takes a code while its
       output stays low.
     - ``gate`` bench at tt, ss and ff: a reset on the running clock from coarse 40, counting the
       leaf's edges and its narrowest phase (project row ``line_gate_phase``, at least 40 %).
       The gate cuts no phase, and the leaf comes back at coarse 0. The tap mux's short first
       pulse after a quiet line (31.9 % at ss) was repaired with finding 25; the logic bench's
       ``reset`` case holds the codes until the second clk edge in reset.
   * - 25
     - The twin pairs hold at equal duty cycles but not at the ones the loop gives them. At ss the
       forward path shortens the high phase by about 80 ps, and the size-1 return segment, which
       does not settle in a half period, turns that into −11.5 ps of the −13.9 ps skew.
     - static skew
     - The leaf's high time within 50 ± 3 % of the period, and the whole return and dummy pair at
       most 3 ps at the loop's own duty difference.
     - ``loop`` bench at tt, ss and ff: ``leaf_duty`` (``leaf_high_pct``, 47 to 53 %) and
       ``twin_skew`` (within 6 ps) rows. The mux's data path and the return and dummy repeaters
       were rebuilt (design notes, "Forward duty and twins").
   * - 26
     - The two-run form cannot show a table error, because its line comes from the model's own
       tables. The whole transistor loop at tt recovered in 139 cycles against the model's 104.
     - model agreement
     - Tables from settled edges and from steps measured through the mux and repeater; the whole
       loop's agreement is held too.
     - Open. Tables read at each update's decision edge, with the fine steps taken through the
       mux, fine line and spine, were built and taken back out: ``make loop`` at tt with them
       recovered in 163.2 cycles against the model's 120 (26.5 %), and in the merged tree they put
       the ff loop 31.4 % off the model. The loop deck reads 30 to 40 ps earlier than the
       open-loop deck at the same code, a gap not yet isolated (design notes, "Tables from settled
       edges"). ``loop_full_agreement`` on the pending list.
   * - 27
     - The tap mux's select window, timed from ``out``, opens after the next tap edge at ss and
       800 MHz, and the walk added 80 edges there.
     - glitches the leaf clock
     - Position windows per row from the row's own group node, the group step in the window of
       the row in use, a short walk of each kind of step in CI.
     - Open. ``tap_mux_code_aperture`` on the pending list, with three recorded redesigns.
   * - 28
     - The fine span (1.215 against 1.2 at ss) and power-up (3.82 against 4 cycles at ss) have
       almost no margin.
     - fine span, power-up rows
     - MOS loads on both fine stages scale every step by about 10 % with the grading kept. The
       idle count ends on a falling reference edge, counts only from six cells after ``out``
       rises, and sets its output straight from that edge.
     - ``fine`` rows at every corner, worst span 1.362 and largest step 15.25 ps at ss;
       ``powerup`` row, 2.82 cycles at ss (schematic).
   * - 29
     - The loop decks assume the controller's clock tree and clock-to-output from the kit's
       Liberty.
     - code timing margin
     - The controller flow's figures replace the estimates.
     - The ``flow`` bench reports the clock tree and the latest code and ``line_on`` arrival at
       the slow, typical and fast Liberty, and the loop, gate and latency benches take them
       (``CODE_DELAY_PS``, 1811, 957 and 630 ps at ss, tt and ff from the flow bench on commit
       bfdedd7). The ``latency`` row, rerun with them at every corner on commit 3d7d7fa, gave
       2.48, 1.20 and 2.49 ns (schematic, design notes, Decision edge and latency).
   * - 30
     - A per-segment duty rule does not scale to four return segments, whose errors add in one
       direction (12.5 ps at ss).
     - static skew, power
     - The rule is set on the whole pair and on the leaf's duty, with a project row on the loop's
       ``twin_skew_ps``.
     - ``twin_skew`` row of the ``loop`` bench, and the ``twins`` bench, which drives the return
       path from the leaf and the dummy from the receiver of one open-loop run
       (``return_twin_duty`` and ``rx_twin_duty`` rows, within 6 ps). The spine block deck prints
       the return segment's delay per ps of duty cycle. The four-segment spine is not built.
   * - 31
     - With the full spine the decision at refd edge 6 sees the code of two updates back at ss and
       800 MHz.
     - relock time, dither
     - Decision at refd edge 7, re-registered at 7.5 T, with fbk moving at least 0.3 ns earlier.
     - Built on the one-segment loop: capture takes edge 7 and the model evaluates at 7 T. The
       ``latency`` row gives 1.24 and 1.25 ns at tt and ff. At ss the coarse step reaches fbk at
       refd edge 7 itself, one edge after the fine step, because the new select misses the next
       tap edge (finding 27), so the row is pending there. To be run again with the full spine.
   * - 32
     - The whole-loop agreement was held at tt only.
     - model agreement
     - ``make loop-corners`` records it at every corner, a miss on the pending list.
     - Open. Only ``make loop-corners`` can close it, and it runs after the merged circuits
       settle. ``loop_full_agreement`` stays on the pending list until then.
   * - 33
     - One CARRY_CODES value cannot equal one coarse step at every corner.
     - carry jump
     - The reset value is 9, the ratio at tt since the fine steps grew by about 10 % (it was 10).
       The ratio is 9.5 and 8.5 at ss and ff, and 7.4 to 10.0 over the ends of the supply and
       temperature range, where a carry moves the leaf by up to about 1.6 fine steps. Between coarse 0
       and 1 the step through the mux is much shorter, so the leaf moves by several fine steps.
     - ``loop`` bench prints every carry's leaf jump.
   * - 34
     - The tap mux's high-time rule and a 40 % narrowest-phase rule cannot both hold at ss,
       because a −1 step shortens the low phase by one coarse step.
     - rule conflict
     - High time within 50 ps of half a period, and a ±1 step shortens a phase by at most one
       coarse step plus 10 ps.
     - Open. ``tapmux`` row, when the aperture work returns.

Review after the controller, corners and first drawing
------------------------------------------------------

After the controller landed, CI was run on a clean clone, the tap mux and a carry were measured in
copies of the latency deck at tt, ss, ff and the ss crossing at 1.71 V and −40 °C, the first
drawing of the fine line was taken through DRC, LVS and extraction, and a twin deck was rerun with
the kit's flops (findings 35 to 41). The specification and the changed plan were then read once
more, and cases were worked through them (findings 42 to 44).

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 35
     - A −1 coarse step within a row loses an ``out`` pulse at ss and 800 MHz. From code 28 to 27
       the leaf stays high for 1.77 ns, and a borrow at ss does the same. The position decode,
       which muxes the code by c3 through pass gates and has slow tails, settles 280 to 360 ps
       after its j lines and so after the select enable has opened. The old select turns off
       while the group node is still falling, the new one turns on 112 to 210 ps later, and the
       group node's 119 ps low pulse does not pass the group buffers. Measured in copies of the
       latency deck at ss, at step limits of 25 and 7 ps.
     - a lost pulse at the leaf
     - The position decode settles before the window opens. The switch lands inside the interval
       in which both taps at its level are low, with the guard of finding 43, and a static
       timing table shows this before any walk is run.
     - ``tapmux`` bench, a short run of every kind of coarse step at 500, 650 and 800 MHz in CI
       that counts ``out`` edges and checks the phase rule of finding 34. Timing table in the
       design notes ("Tap-mux switch timing").
   * - 36
     - The coarse step reaches ``out`` one edge after the fine step at every corner, because the
       fine line loads in the ``out`` cycle that sampled ``load`` and the selects switch a cycle
       later. For that one edge each carry moves the leaf by −82, −108 and −65 ps at tt, ss and
       ff, and each borrow by +85, +117 and +64 ps, which is past the 70 ps dither limit at tt
       and ss. No bench showed it. The settling run's behavioural line switches both on one
       edge, the check run never carries, and the latency bench steps one kind at a time.
       Measured in copies of the latency deck, with the carry and the borrow driven from a copy
       of the code stepper.
     - a leaf jump at every carry and borrow
     - Coarse and fine land on one ``out`` edge. In the first form the fine line's latches waited
       for the cycle in which the selects switch, which finding 42 rejects. The selects now
       switch in the cycle in which the fine line loads.
     - The latency bench will run a carry and a borrow on transistors at every corner, with
       every leaf edge present and the largest leaf edge shift within two fine steps of the
       requested shift.
   * - 37
     - At ss, 1.71 V and −40 °C no code loads at 800 MHz. ``out`` is high for 505 to 517 ps
       (41 %), the code enable (``out`` high with the window closed) peaks at 1.25 V for 110 ps,
       and its buffered copy never rises. The leaf is high for 38 % of the period.
     - no code loads at the crossing
     - The code enable has a fixed width that does not depend on ``out``, and ``out``'s high
       time meets the rule of finding 34 at the crossings as well.
     - Crossings run (``make crossings``). The latency bench and the ``tapmux`` short run are
       taken once at this crossing and recorded in the design notes.
   * - 38
     - The window timed from ``out`` misses at every corner and not only at ss. At tt and ff the
       position switch happens with both taps high, after the next edge has entered the mux,
       which is the one-edge lag of finding 36. At ff the group step from 7 to 8 switched 7 ps
       before the group node rose and moved that edge by part of a step. Somewhere between 500
       and 800 MHz the opening crosses the taps' rising edges, and no run covers that band. The
       misses were measured at 800 MHz, and the band is an estimate.
     - glitches the leaf clock
     - Every switch is timed from the level of the taps themselves (the row in use, or the line
       a fixed number of cells ahead), and none from ``merge`` or ``out``.
     - Timing table in the design notes ("Tap-mux switch timing") at 500, 650 and 800 MHz, and
       the ``tapmux`` short runs at the same three frequencies.
   * - 39
     - The first drawing of the fine line does not work once extracted. Each latch clock
       (``pass``, ``passb``, ``open``, ``openb``) carries 94 to 108 fF against the 5.7 fF
       estimate, from 385 to 395 µm of met2 and met3 across nine rows, and ``in`` and ``mid``
       carry 41 and 75 fF against 5.9 and 6.9 fF. At tt the first-rank latches never open, so
       every extracted step is 0 ps. With the clocks set back to the estimate, the extra load on
       the stages still gives steps of 6.6 to 35.1 ps. The drawing comes from a small
       netlist-driven placer and router with one device to each diffusion island (6756 µm²).
       DRC fails only on 22 supply via2 pads, and LVS matches a schematic without its wire
       capacitors.
     - every fine step
     - Redrawn by coordinates after the floorplan sketch of the schematic, with the stages in
       the middle, the latches on four clock rails in rank order, p over n with shared
       diffusion, and mirrored rows (3539 µm²). The clocks still carry 49 to 66 fF, since each
       rail runs four unit rows, so their estimates were raised to the drawing and their drivers
       doubled on the schematic first (finding 45).
     - ``signoff/fine_line.toml`` (DRC, LVS, extraction and ``fine_step_max_drawn``) and the
       fine rows of the models configuration on the extracted view (design notes, "Drawn fine
       line").
   * - 40
     - The loop's check run lumps the leaf's flops into their pin capacitance. A twin deck with
       the kit's 64 flops, driven like the loop's forward path with ref_in at a 75 ps edge,
       gives twin errors of −4.8, −7.4 and −3.8 ps at tt, ss and ff, where the check run gives
       1.2, −0.9 and 0.4 ps. The duty dependence of finding 25 no longer shows in that deck (at
       most 1.1 ps between 50 % and 43.5 %).
     - static skew
     - Not yet built. The twin row is to be taken once per corner with the kit's flops on the
       leaves of the full spine, which does not exist yet.
     - Open. ``twin_skew`` with the flops of both leaves, once the full spine is built.
   * - 41
     - The model gives the coarse and fine steps one latency, taken from the fine step, while the
       coarse step lands one edge later (at ss on the decision edge itself). Cold lock, relock
       and drift at ss in the model rest on a latency the transistors do not have. This was read
       in the model and the loop bench, and its effect is estimated, not run.
     - model agreement
     - Once finding 36 is repaired, both steps land on one edge and the model takes that
       latency.
     - Open. The latency row stays open until then, and the blocks and drift rows are rerun
       after it.
   * - 42
     - The first fix for finding 36 let the fine step wait for the coarse step's later edge. With
       the full spine at ss and 800 MHz, ``load`` rises 3.7 ns after the update and the mux
       samples it on the next ``out`` edge (E0, 3.7 to 4.95 ns). Both codes would pass over the
       following edge (E1) and leave on E2 (6.2 to 7.45 ns), and the 3 ns on to fbk lands at
       refd edge 8 on every update. The decision at edge 7 would then see the code of two
       updates back, with relock in 248 to 296 cycles against 256 and dither of three steps.
       The settling run's behavioural line takes the code on E1 and would not show this.
     - relock time, dither
     - The coarse step leaves on E1 with the fine step. The selects are decoded from the code bus
       before ``load`` and switched in the taps' window of the E0 cycle.
     - Latency bench with the full spine once it is built, and the carry and borrow runs of
       finding 36.
   * - 43
     - The safe interval in the timing table had no guard. Its start (116 ps at ss) is the new
       tap's mid-rail crossing for a +1 step, and its end left out the earlier rise of the
       new tap for a −1 step. A switch one cell after the group node passed the table with
       120 ps to spare, yet in the worst mismatch sample (coarse step of 143 ps at ss) it lands
       on the new tap's falling edge.
     - glitches the leaf clock
     - Bounds are set for each step direction from the new tap's own edge at its 20 and 80 %
       points, with the largest mismatched coarse step and 30 ps to spare. At ss and 800 MHz a
       window that serves both directions then runs from about 200 to 420 ps after the old tap
       falls.
     - Timing table in the design notes ("Tap-mux switch timing").
   * - 44
     - Timing every switch from tap edges removes the quiet load path. In a reset from coarse 40
       the gate holds the line low, so no tap or ``out`` edge carries code 0 to the selects or
       loads the fine line. When ``line_on`` rises the line restarts at 40, and the next
       ``load`` jumps it to 0. This is the old failure of the gate bench (a 27 % leaf phase at
       ff).
     - a short period at the leaf
     - The quiet and idle paths stay as exceptions to tap timing. Two ``idle_clock`` edges with
       ``out`` low make the code and select latches transparent and load the fine line. A reset
       from coarse 40 with the line gated is one of the step kinds in the timing table.
     - Gate row (``line_gate_phase``) and the timing table in the design notes ("Tap-mux switch
       timing").
   * - 45
     - The drawn line's loads move its steps. With the clocks at the drawing and the drivers
       doubled, the extracted line's largest step at ss under mismatch is 25.1 ps against 20:
       the wiring adds about 14 fF to ``mid``, and the fb7 unit at the far end of its row
       carries 15.5 fF on its enable, so the code-1 rising edge takes its new enable late.
     - fine step, and through it dither and the carry's jump
     - The stages lose their MOS loads, the strongest bits' units sit beside the stages with
       the shortest enables, and the always-on devices of the rising edge are widened (stage A
       nfet 1.44 to 1.65 um, stage B pfet 1.31 to 1.5 um). The largest step at ss is 17.8 ps;
       rising and falling delays then differ by up to 61 ps at ss.
     - ``fine_step_max_drawn`` and ``fine_step_max`` on the extracted view, and the leaf's duty
       in the loop bench.
   * - 46
     - With slow transistors at 1.71 V and −40 °C the one-period 500 MHz lock gives 54.6 ps of
       supply jitter against 45.
     - supply jitter
     - None yet. Low-Vt pfets push the 125 °C lock to two periods (design notes).
     - ``supply_jitter_cold``, pending.
