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
       clock. The flow's SDC is open (no flow yet).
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
       until the new lock. ``blocks`` bench ``relock_cycles`` runs from the standby exit to the
       new ``lock``.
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
     - Open until the controller's flow runs. The loop, gate and latency benches keep the
       estimates (``CODE_DELAY_PS``), and the latency row is rerun with the flow's figures.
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
       temperature range, where a carry moves the leaf by up to about 1.6 fine steps.
     - ``loop`` bench prints every carry's leaf jump.
   * - 34
     - The tap mux's high-time rule and a 40 % narrowest-phase rule cannot both hold at ss,
       because a −1 step shortens the low phase by one coarse step.
     - rule conflict
     - High time within 50 ps of half a period, and a ±1 step shortens a phase by at most one
       coarse step plus 10 ps.
     - Open. ``tapmux`` row, when the aperture work returns.
